Tafra bandgap core start-up on a supply ramp

.include ../spice/bgr.spice

* Sparse keeps a pivot order that stalls the hot corners on the HBT self-heating nodes, so KLU solves.
.option klu

.param ramp=1e-3
.csparam ramp={ramp}

* SUPPLY RAMP AND CONTROLS
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vlow low 0 0
rpd low pd 1k
xpdb pdb pd vdd 0 sg13g2_inv_2
xpdi pdi pdb vdd 0 sg13g2_inv_2
rfshort low fshort 1k
xshb shb fshort vdd 0 sg13g2_inv_1
xsh sh shb vdd 0 sg13g2_inv_1

* CORE AND FILTER
xbgr vdd 0 pdi pdb vbg ibuf ok bgr
xflt vdd 0 vbg vf sh shb pdi vref_filter

* LOADS
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xwvbg vbg 0 cparasitic c=20f
xwvf vf 0 cparasitic c=30f
xwibuf ibuf 0 cparasitic c=40f
xwok ok 0 cparasitic c=10f

.control
save v(vdd) v(vbg) v(ok)
let t_end = ramp + 20e-6
let t_step = t_end / 5000
tran $&t_step $&t_end
meas tran vbg_v find v(vbg) at=$&t_end
meas tran ok_v find v(ok) at=$&t_end
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vdd_ok_v find v(vdd) when v(ok)=$&half rise=1
meas tran ok_delay_s trig at=$&ramp targ v(ok) val=$&half rise=1
.endc

.end
