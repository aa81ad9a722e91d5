Tafra buffer loop gain with bench decoupling

.include ../spice/bgr.spice

.param cdec=100p
.param cside='sqrt(cdec/1.5e-3)'

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vlow low 0 0
rpd low pd 1k
xpdb pdb pd vdd 0 sg13g2_inv_2
xpdi pdi pdb vdd 0 sg13g2_inv_2
xshb shb pd vdd 0 sg13g2_inv_1
xsh sh shb vdd 0 sg13g2_inv_1

* CORE AND FILTER
* The buffer takes its bias current and input from the real core, so both follow the corner as in the macro.
xbgr vdd 0 pdi pdb vbg ibuf core_ok bgr
xflt vdd 0 vbg vf sh shb pdi vref_filter

* BUFFER AND DECOUPLING
xdut vdd 0 pdi pdb vf fb ibuf vref vref_buf
xcdec vref 0 cap_cmim w={cside} l={cside} m=1

* WIRE LOADS
xwvbg vbg 0 cparasitic c=20f
xwvf vf 0 cparasitic c=30f
xwibuf ibuf 0 cparasitic c=40f

* The operating point of the core and buffer fails at the slow corner without a shunt on every node,
* and its first direct Newton step reaches NaN at ss, -20 C with fast passives, so gmin stepping goes first.
* At sf, 1.14 V and -20 C the extracted core also needs a guess at the reference.
.option rshunt=1e12 noopiter
.nodeset v(vref)=0.6 v(vbg)=0.6 v(vf)=0.6
* Sparse keeps a pivot order that stalls on the extracted core's HBT nodes, so KLU solves.
.option klu

* TIAN PROBE
* The voltage source keeps FB at VREF for the operating point and both injections share it.
vprobe vref fb dc 0 ac 1
iprobe 0 vref dc 0 ac 0

.control
save all @n.xdut.xm7.nsg13_lv_nmos[gm] @c.xdut.xc1.c1[capacitance] @n.xdut.xm12.nsg13_lv_pmos[gm] @n.xdut.xm15.nsg13_lv_nmos[gds] @n.xdut.xm15.nsg13_lv_nmos[vgs] @n.xdut.xm15.nsg13_lv_nmos[vth] @n.xdut.xm15.nsg13_lv_nmos[vds]
op

* OPERATING POINT
let vref_v = v(vref)
let vbg_v = v(vbg)
echo "vref_v = $&vref_v"
echo "vbg_v = $&vbg_v"

* NULLING RESISTOR AT THE OPERATING POINT
let gm2 = @n.xdut.xm12.nsg13_lv_pmos[gm]
let rz_ohm = 1/@n.xdut.xm15.nsg13_lv_nmos[gds]
let rz_gm2 = rz_ohm*gm2
let rz_kohm = 1e-3*rz_ohm
let gm2_ms = 1e3*gm2
let rz_vov_mv = 1e3*(@n.xdut.xm15.nsg13_lv_nmos[vgs]-@n.xdut.xm15.nsg13_lv_nmos[vth])
let rz_vds_mv = 1e3*abs(@n.xdut.xm15.nsg13_lv_nmos[vds])
echo "rz_gm2 = $&rz_gm2"
echo "rz_kohm = $&rz_kohm"
echo "gm2_ms = $&gm2_ms"
echo "rz_vov_mv = $&rz_vov_mv"
echo "rz_vds_mv = $&rz_vds_mv"

* MILLER BANDWIDTH
let gbw_mhz = 1e-6*@n.xdut.xm7.nsg13_lv_nmos[gm]/(2*pi*@c.xdut.xc1.c1[capacitance])
echo "gbw_mhz = $&gbw_mhz"

* LOOP GAIN
ac dec 100 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 1g
let v1 = ac1.v(vref)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(vref)
let i2 = ac2.i(vprobe)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
let ugf_mhz = 1e-6*ugf_hz
let dc_gain_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
