Tafra mode changes with the sequencer in d_cosim

.include ../spice/tafra_seq_cosim.spice
.include ../spice/tafra.spice
.include kick_load.inc

* Sparse keeps a pivot order that stalls the hot corners on the HBT self-heating nodes, so KLU solves.
.option klu

* The operating point of the reference fails at the slow corner without a shunt on every node.
.option rshunt=1e12 noopiter

.param case={mode}
.param reference=0
* The ADC converts from READY on; the reference kicks from its operating point.
.param kicks_from_ready=1
.param stop=15.5u
.csparam stop={stop}

* SUPPLY
* Mode 3 dips the supply to 1.0 V for 2 us while READY is high. The bench clock and
* kick phases keep their swing, as they come from the ADC's own supply.
.if (case == 3)
vdd vdd 0 pwl(0 {vdd} 5u {vdd} 5.1u 1.0 7.1u 1.0 7.2u {vdd})
.else
vdd vdd 0 {vdd}
.endif

* POWER-DOWN
* Mode 1 powers down for 1 us after a settled period with VREF still charged. Mode 2
* asserts PD for 100 ns at 2 us into a wake.
.if (case == 1)
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0)
.elseif (case == 2)
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 2.2u 0 2.201u {vdd} 2.3u {vdd} 2.301u 0)
.else
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
.endif
rpd pd_source pd 1k

* MACRO, OR THE REFERENCE WITH THE SHORT HELD OPEN
.if (reference == 0)
xdut vdd 0 pd clk vref ready tafra
.else
xdut vdd 0 0 0 vref core_ok tafra_analog
.endif

* The reference's operating point at the slow corner needs these guesses on the extracted core.
.nodeset v(vref)=0.6 v(xdut.vbg)=0.6 v(xdut.vf)=0.6

.control
* With any XSPICE device ngspice lowers trtol from its default of 7 to 1 for the whole circuit,
* which about doubles the time points. The other transient benches run at the default.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=15

* MODE CHANGE
* The run starts from zero (uic), as the wake bench does.
save v(vref) v(ready) v(pd) v(phk) v(vdd) i(vdd)
tran 5n $&stop uic
wrdata modes.txt v(vref) v(ready) v(pd) v(phk) v(vdd) i(vdd)

* KICKED STEADY STATE
destroy all
alterparam reference=1
alterparam kicks_from_ready=0
reset
save v(vref) v(phk)
tran 5n 1u
wrdata wake_ref.txt v(vref) v(phk)
.endc

.end
