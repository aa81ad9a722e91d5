Tafra reference spread, settled from power-up

.include ../spice/tafra_analog.spice

* Sparse keeps a pivot order that stalls the hot corners on the HBT self-heating nodes, so KLU solves.
.option klu

* SUPPLY RAMP AND CONTROLS
* The filter short is held closed for the first 20 us, as the sequencer does, so that VF settles in a short run.
vdd vdd 0 pwl(0 0 5u {vdd})
vlow low 0 0
rpd low pd 1k
vfshort fshort_source 0 pwl(0 0 5u {vdd} 20u {vdd} 20.01u 0)
rfshort fshort_source fshort 1k

xdut vdd 0 pd fshort vref ok tafra_analog

.control
save v(vref) v(xdut.vbg) v(ok)
tran 20n 40u
meas tran vref_v find v(vref) at=40u
meas tran vbg_v find v(xdut.vbg) at=40u
meas tran ok_v find v(ok) at=40u
.endc

.end
