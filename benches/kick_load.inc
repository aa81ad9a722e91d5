* ADC sampling load on VREF at 20 MS/s, with the bench clock that runs the macro
* Needs the nodes vdd and vref; gives clk and phk, the kick phase that marks each kick.

.subckt kick_load VDD VSS KICK_IN DUMP_IN VREF PHK

* SWITCH DRIVERS
xkickb kickb KICK_IN VDD VSS sg13g2_inv_2
xkick PHK kickb VDD VSS sg13g2_inv_2
xdump dump DUMP_IN VDD VSS sg13g2_inv_1

* SAMPLING CAPACITOR AND SWITCHES
* 18.26 um square of cap_cmim is 0.5 pF at 1.5 fF/um2.
xcs top VSS cap_cmim w=18.26u l=18.26u
xmd top dump VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmkn top PHK VREF VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmkp top kickb VREF VDD sg13_lv_pmos w=8u l=0.13u ng=2

.ends kick_load

* BENCH CLOCK AND PHASES
* The ADC's phase generator gives non-overlapping phases: VREF is kicked from 0.5 to 22.5 ns
* of each period and the capacitor is emptied from 25.5 to 47.5 ns.
* The capacitor floats at the operating point, so the first kick waits for the first dump at 50.5 ns.
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclk clk_source clk 50
vkick kick_source 0 pulse(0 {vdd} 50.5n 200p 200p 21.8n 50n)
rkick kick_source kick_in 50
vdump dump_source 0 pulse({vdd} 0 25.5n 200p 200p 21.8n 50n)
rdump dump_source dump_in 50

* The benches with the sequencer set kicks_from_ready: the ADC then starts converting at the first
* falling clock edge after READY rises, outside the kick phase, and stops when READY falls; its
* sampling capacitor is emptied only while it converts. The others kick from the start.
.if (kicks_from_ready == 1)
xkclk kick_clkb clk vdd 0 sg13g2_inv_1
xkrun kick_run kick_run_n kick_clkb vdd ready vdd 0 sg13g2_dfrbp_1
xkgate kick_on kick_in kick_run vdd 0 sg13g2_and2_1
xkdump dump_on dump_in kick_run vdd 0 sg13g2_and2_1
xk vdd 0 kick_on dump_on vref phk kick_load
.else
xk vdd 0 kick_in dump_in vref phk kick_load
.endif
