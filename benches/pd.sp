Tafra power-down current with the sequencer as kit gates

.include ../build/gates/tafra_seq_gates.spice
.include ../spice/tafra.spice

* The default sparse solver: with KLU the second operating point failed once the filter's
* discharge device pulled VBG to 0 V in power-down.

* The operating point in power-down converges at the fast corner with the extracted core only
* with a shunt on every node and gmin stepping first.
.option rshunt=1e12 noopiter

* The bench runs at ngspice's default reltol of 1e-3 rather than the configuration's 1e-4, which
* would cost about a quarter more CPU and moves the current by under 1 % of its limit.
.option reltol=1e-3

.param vref_start=0 vref_at_supply=0

* SUPPLY, CLOCK AND POWER-DOWN
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclk clk_source clk 50
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

xdut vdd 0 pd clk vref ready tafra

* VREF floats in power-down, so it is set to 0 V, 0.6 V and VDD in turn. An operating point with
* VREF held there does not converge at fast, so the run starts from the free operating point and a
* switch sets VREF from 10 to 110 ns, then lets it float.
vset vref_set 0 {vref_at_supply ? vdd : vref_start}
sset vref_set vref set_on 0 vref_switch
vseton set_on 0 pwl(0 0 10n 0 11n 1 110n 1 111n 0)
.model vref_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.control
save i(vdd) v(vref)

alterparam vref_start=0
reset
tran 5n 3u
meas tran idd_0v_early avg i(vdd) from=1u to=2u
meas tran idd_0v avg i(vdd) from=2u to=3u
set idd_0v = "$&idd_0v"
set idd_0v_early = "$&idd_0v_early"

alterparam vref_start=0.6
reset
tran 5n 3u
meas tran idd_mid_early avg i(vdd) from=1u to=2u
meas tran idd_mid avg i(vdd) from=2u to=3u
set idd_mid = "$&idd_mid"
set idd_mid_early = "$&idd_mid_early"

alterparam vref_at_supply=1
reset
tran 5n 3u
meas tran idd_vdd_early avg i(vdd) from=1u to=2u
meas tran idd_vdd avg i(vdd) from=2u to=3u
set idd_vdd = "$&idd_vdd"
set idd_vdd_early = "$&idd_vdd_early"

* WORST CASE
* The source current flows into the source, so the supply current is its negative.
let idd_0v_na = -1e9 * $idd_0v
let idd_mid_na = -1e9 * $idd_mid
let idd_vdd_na = -1e9 * $idd_vdd
let idd_na = idd_0v_na
if idd_mid_na > idd_na
  let idd_na = idd_mid_na
end
if idd_vdd_na > idd_na
  let idd_na = idd_vdd_na
end
* The current one microsecond earlier shows that the run has settled.
let early_0v_na = -1e9 * $idd_0v_early
let early_mid_na = -1e9 * $idd_mid_early
let early_vdd_na = -1e9 * $idd_vdd_early
print early_0v_na early_mid_na early_vdd_na
print idd_0v_na idd_mid_na idd_vdd_na idd_na
.endc

.end
