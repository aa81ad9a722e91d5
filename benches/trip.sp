Tafra supply detector trip points by DC sweep of the supply

.include ../spice/bgr.spice

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vlow low 0 0
rpd low pd 1k
xpdb pdb pd vdd 0 sg13g2_inv_2
xpdi pdi pdb vdd 0 sg13g2_inv_2
rfshort low fshort 1k
xshb shb fshort vdd 0 sg13g2_inv_1
xsh sh shb vdd 0 sg13g2_inv_1

* CORE AND FILTER
xbgr vdd 0 pdi pdb vbg ibuf ok bgr
xflt vdd 0 vbg vf sh shb vref_filter

* LOADS
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xwvbg vbg 0 cparasitic c=20f
xwvf vf 0 cparasitic c=30f
xwibuf ibuf 0 cparasitic c=40f
xwok ok 0 cparasitic c=10f

* Each sweep starts from its own operating point, so the rising sweep starts with the supply low
* and the falling one with it high, and each point continues from the one before across the hysteresis.
.control
save v(vdd) v(ok) v(vbg)

dc vdd 0.9 1.32 0.5m
let ok_frac = v(ok) / v(vdd)
meas dc rise_v find v(vdd) when ok_frac=0.5 rise=1
meas dc vbg_rise_v find v(vbg) when ok_frac=0.5 rise=1

dc vdd 1.32 0.9 -0.5m
let ok_frac = v(ok) / v(vdd)
meas dc fall_v find v(vdd) when ok_frac=0.5 fall=1

let hysteresis_mv = (dc1.rise_v - fall_v) * 1e3
print hysteresis_mv
.endc

.end
