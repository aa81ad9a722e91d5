Tafra wake-up from power-down with the sequencer in d_cosim

.include ../spice/tafra_seq_cosim.spice
.include ../spice/tafra.spice
.include kick_load.inc

* Sparse keeps a pivot order that stalls the hot corners on the HBT self-heating nodes, so KLU solves.
.option klu

.param reference=0
* The ADC converts from READY on; the reference kicks from its operating point.
.param kicks_from_ready=1
.param release=0.2u

* The macro's clock can run apart from the ADC's 20 MS/s phases. The run then ends as much later
* than at 20 MHz as READY does, 78 clock periods, so that as many kicks follow READY.
.param clock_frequency=20e6
.param stop={8u + 78 * (1 / clock_frequency - 50n)}
.csparam stop={stop}

* The operating point of the reference fails at the slow corner without a shunt on every node, and
* with the extracted core also unless gmin stepping goes first.
.option rshunt=1e12 noopiter

* The configuration's reltol of 1e-4 about doubles the time points at each kick and clock edge,
* so this bench runs at ngspice's default of 1e-3, which moves none of its figures by more than
* 1 % of the limit.
.option reltol=1e-3

* SUPPLY
vdd vdd 0 {vdd}

* MACRO, OR THE REFERENCE WITH THE SHORT HELD OPEN
* The macro's clock has a source of its own, at the bench clock's frequency unless a run moves it.
* The reference has no such source: at 18 and 25 MHz its edges, out of step with the kicks, left the
* reference's last five kicks 7 to 13 uV apart, so it never counted as settled.
.if (reference == 0)
vseq seq_source 0 pulse(0 {vdd} 0 200p 200p {0.5 / clock_frequency - 200p} {1 / clock_frequency})
rseq seq_source seq_clk 50
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rpd pd_source pd 1k
xdut vdd 0 pd seq_clk vref ready tafra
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

* WAKE-UP
* The run starts from zero (uic) because the operating point in power-down does
* not converge with the d_cosim bridges present. Every node at 0 V is also the
* state after a long power-down, with the filter capacitor and decoupling empty.
save v(vref) v(ready) v(pd) v(phk) v(vdd) i(vdd) v(xdut.fshort) v(xdut.xana.vf) v(xdut.xana.vbg)
tran 5n $&stop uic
wrdata wake.txt v(vref) v(ready) v(pd) v(phk) v(vdd) i(vdd)

* FILTER RESIDUE
* VF swings by a few tenths of a mV within nanoseconds as the short opens, so a reading at that
* instant depends on the time steps. The residue is read 100 ns later, long before Rf Cf moves it.
let half = v(vdd)[0] / 2
let vf_error = v(xdut.xana.vf) - v(xdut.xana.vbg)
meas tran t_open when v(xdut.fshort)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
let t_residue = t_open + 100e-9
meas tran vf_err_open find vf_error at=$&t_residue
meas tran vf_err_ready find vf_error at=$&t_ready
let vf_err_open_mv = vf_err_open * 1e3
let vf_err_ready_mv = vf_err_ready * 1e3
print vf_err_open_mv vf_err_ready_mv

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
