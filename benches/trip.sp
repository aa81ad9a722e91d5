Tafra supply detector trip points by DC sweep of the supply up and down

.include ../spice/bgr.spice

* The operating point at 0.9 V fails on the extracted core unless KLU solves and gmin stepping goes first.
.option klu noopiter

* SUPPLY AND CONTROLS
* One DC sweep of vpath takes the supply from 0.9 V up to 1.32 V and back down, so each point
* continues from the one before and the detector keeps its state across the hysteresis.
vpath path 0 0
bsupply supply 0 v = 0.9 + 0.42 * (1 - abs(1 - v(path)))
rsupply supply vdd 1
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

* A second DC sweep falling from 1.32 V started from a false operating point of the core at some
* mismatch seeds, so both directions share one sweep.
.control
save v(vdd) v(ok) v(vbg)
dc vpath 0 2 1m
let ok_frac = v(ok) / v(vdd)
meas dc rise_v find v(vdd) when ok_frac=0.5 rise=last from=0 to=1
meas dc vbg_rise_v find v(vbg) when ok_frac=0.5 rise=last from=0 to=1
meas dc fall_v find v(vdd) when ok_frac=0.5 fall=last from=1 to=2
let hysteresis_mv = (rise_v - fall_v) * 1e3
print hysteresis_mv
.endc

.end
