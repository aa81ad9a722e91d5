Tafra analog blocks on a 1 ms supply ramp with PD low

.include ../spice/tafra_analog.spice

.param ramp_time=1e-3
.csparam ramp_time={ramp_time}

* Sparse keeps a pivot order that stalls the hot corners on the HBT self-heating nodes, so KLU solves.
.option klu

* SUPPLY RAMP AND CONTROLS
* The short is held closed from the ramping supply, as the sequencer holds it until well after core_ok.
vsupply supply 0 pwl(0 0 {ramp_time} {vdd})
rsupply supply vdd 1
vlow low 0 0
rpd low pd 1k
rfshort vdd fshort 1k

xdut vdd 0 pd fshort vref core_ok tafra_analog

.control
save v(vdd) v(vref) v(core_ok)
let t_end = ramp_time + 10e-6
tran 0.5u $&t_end

* CORE_OK AGAINST THE RAMPING SUPPLY
* The offset keeps the near-zero start of the ramp, where both are noise, from counting as a rise.
let ok_level = v(core_ok) - 0.5 * v(vdd) - 0.2
meas tran t_ok when ok_level=0 rise=1
meas tran vdd_ok_v find v(vdd) at=t_ok
meas tran vref_ok find v(vref) at=t_ok
* VREF's final value is taken 10 us after the ramp, once the ramp's displacement currents have gone.
meas tran vref_end find v(vref) at=$&t_end
* A dip is looked for from 1 us after the rise, clear of the edge itself.
let t_after = t_ok + 1e-6
meas tran ok_min min ok_level from=$&t_after to=$&t_end
let err_mv = 1e3 * abs(vref_ok - vref_end)
let t_ok_us = 1e6 * t_ok
let vref_end_v = vref_end
let ok_dips = ok_min lt 0
print err_mv vdd_ok_v t_ok_us vref_end_v ok_dips
.endc

.end
