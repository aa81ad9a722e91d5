Tafra power-down current with the sequencer as kit gates

.include ../build/gates/tafra_seq_gates.spice
.include ../spice/tafra.spice

* Sparse keeps a pivot order that stalls the hot corners on the HBT self-heating nodes, so KLU solves.
.option klu

* The operating point in power-down does not converge at the fast corner with the extracted core,
* so each run starts from zero (uic) and the current is taken after 1 us of settling.
.option rshunt=1e12

.param vref_start=0 vref_at_supply=0

* SUPPLY, CLOCK AND POWER-DOWN
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclk clk_source clk 50
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

xdut vdd 0 pd clk vref ready tafra

* VREF floats in power-down, so it is started at 0 V, 0.6 V and VDD in turn.
.ic v(vref)={vref_at_supply ? vdd : vref_start}

.control
save i(vdd) v(vref)

alterparam vref_start=0
reset
tran 5n 2u uic
meas tran idd_0v avg i(vdd) from=1u to=2u
set idd_0v = "$&idd_0v"

alterparam vref_start=0.6
reset
tran 5n 2u uic
meas tran idd_mid avg i(vdd) from=1u to=2u
set idd_mid = "$&idd_mid"

alterparam vref_at_supply=1
reset
tran 5n 2u uic
meas tran idd_vdd avg i(vdd) from=1u to=2u
set idd_vdd = "$&idd_vdd"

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
print idd_0v_na idd_mid_na idd_vdd_na idd_na
.endc

.end
