Tafra bandgap core drift from -20 to 85 C at 1.2 V

.include ../spice/bgr.spice

* CORE AT 1.2 V
* Drift is specified at 1.2 V at every process corner, so this copy holds its supply there.
vfixed fixed 0 1.2
xfixed fixed vbg ibuf core_at_supply
xfload vbg ibuf 0 core_load

* CORE AT THE CORNER'S SUPPLY
* A second copy gives the drift at the corner's own supply for the datasheet.
vcorner corner 0 {vdd}
xcorner corner vbg_corner ibuf_corner core_at_supply
xcload vbg_corner ibuf_corner 0 core_load

.subckt core_at_supply VDD VBG IBUF
vlow low 0 0
rpd low pd 1k
xpdb pdb pd VDD 0 sg13g2_inv_2
xpdi pdi pdb VDD 0 sg13g2_inv_2
xbgr VDD 0 pdi pdb VBG IBUF ok bgr
.ends core_at_supply

* LOADS
* The filter's resistor and capacitor and the buffer's bias diode are the core's next stage.
.subckt core_load VBG IBUF VSS
xrf VBG vf VSS rppd w=0.5u l=485.8u b=11 m=1
xcf vf VSS cap_cmim w=57.68u l=57.68u m=1
xibuf IBUF IBUF VSS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
.ends core_load

.control
save v(vbg) v(vbg_corner)
dc temp -20 85 1
let span = 105
let vbg = v(vbg)
let vbg_corner = v(vbg_corner)
let ppm_per_c = (vecmax(vbg) - vecmin(vbg)) / (mean(vbg) * span) * 1e6
let vbg_mean_v = mean(vbg)
let corner_ppm_per_c = (vecmax(vbg_corner) - vecmin(vbg_corner)) / (mean(vbg_corner) * span) * 1e6
print ppm_per_c vbg_mean_v corner_ppm_per_c
.endc

.end
