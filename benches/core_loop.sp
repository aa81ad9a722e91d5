Tafra bandgap core loop, broken at the error amplifier output

.param vac=1 iac=0

* The loop is broken between the amplifier output and the gate line, which the drawn core joins
* in one net, so this bench runs the core's schematic leaves.
.include ../build/xschem/bgr_core.spice
.include ../build/xschem/bgr_amp.spice
.include ../build/xschem/bgr_startup.spice

* SUPPLY AND POWER-DOWN
vdd vdd 0 {vdd}
vlow low 0 0
rpd low pd 1k
xpdb pdb pd vdd 0 sg13g2_inv_2
xpdi pdi pdb vdd 0 sg13g2_inv_2

* CORE WITH THE LOOP BROKEN
* The three leaves are wired as in bgr, except that the amplifier output (out) reaches the gate line (vg) only through the probe.
xcore vdd 0 pdi pdb vr vg va ta tb vbg ibuf bgr_core
xamp vdd vr 0 pdi vg ta tb out nb bgr_amp
xstart vdd 0 pdi pdb vr vg va vbg nb ok bgr_startup
vprobe out vg dc 0 ac {vac}
iprobe 0 vg dc 0 ac {iac}

* LOADS
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xwvbg vbg 0 cparasitic c=20f
xwibuf ibuf 0 cparasitic c=40f

.control
save vprobe#branch v(out) v(vg)

* voltage injection
ac dec 40 10 1g
let vx1 = v(out)
let vy1 = v(vg)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1g
let ip2 = vprobe#branch

* Middlebrook double injection
let tv = -ac1.vx1/ac1.vy1
let ti = -ip2/(ip2 + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = loop_db[0]
print pm_deg ugf_mhz dc_gain_db
.endc

.end
