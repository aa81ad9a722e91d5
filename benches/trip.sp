Tafra supply detector trip points on a slow supply sweep

.include ../spice/bgr.spice

* SUPPLY AND CONTROLS
* The supply powers up to 1.32 V, falls slowly through the falling trip and then rises through the
* rising trip, so the detector keeps its state across the hysteresis.
.param t_up=50u t_hold=30u t_slope=800u v_top=1.32 v_bottom=0.95
.csparam t_start_down={t_up + t_hold}
.csparam t_bottom={t_up + t_hold + t_slope}
.csparam t_end={t_up + t_hold + 2 * t_slope}
vsupply supply 0 pwl(0 0 {t_up} {v_top} {t_up + t_hold} {v_top} {t_up + t_hold + t_slope} {v_bottom} {t_up + t_hold + 2 * t_slope} {v_top})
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
xflt vdd 0 vbg vf sh shb vref_filter

* LOADS
xibuf ibuf ibuf 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xwvbg vbg 0 cparasitic c=20f
xwvf vf 0 cparasitic c=30f
xwibuf ibuf 0 cparasitic c=40f
xwok ok 0 cparasitic c=10f

* At some mismatch seeds the operating point that starts a falling DC sweep landed on a false
* solution of the core, so the trip points come from a slow transient (0.46 mV/us).
.option klu

.control
save v(vdd) v(ok) v(vbg)
tran 0.5u $&t_end 0 0.5u
let ok_frac = v(ok) / v(vdd)
meas tran fall_v find v(vdd) when ok_frac=0.5 fall=last from=$&t_start_down to=$&t_bottom
meas tran rise_v find v(vdd) when ok_frac=0.5 rise=last from=$&t_bottom to=$&t_end
meas tran t_rise when ok_frac=0.5 rise=last from=$&t_bottom to=$&t_end
meas tran vbg_rise_v find v(vbg) at=t_rise
let hysteresis_mv = (rise_v - fall_v) * 1e3
print hysteresis_mv
.endc

.end
