Tafra isolated kick from an emptied sampling capacitor

.include ../spice/tafra_analog.spice
.include kick_load.inc

* The load holds its capacitor empty until the first falling clock edge after READY rises, dumps
* it from 25.5 to 47.5 ns, kicks once from 50.5 to 72.5 ns, and holds it empty again once READY
* falls at 74 ns, before the next dump.
.param kicks_from_ready=1

* SOLVER
* The kick bench's settings: KLU, a shunt on every node, gmin stepping first and a guess at the
* reference, without which the macro's operating point fails at the slow corner.
.option klu rshunt=1e12 noopiter
.nodeset v(vref)=0.6 v(xdut.vbg)=0.6 v(xdut.vf)=0.6

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vlow low 0 0
rpd low pd 1k
rfshort low fshort 1k
vready ready_source 0 pwl(0 0 10n 0 10.2n {vdd} 73.8n {vdd} 74n 0)
rready ready_source ready 50

* MACRO
xdut vdd 0 pd fshort vref core_ok tafra_analog

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(phk) v(xk.top)
tran 0.1n 250n
let cs_f = @c.xk.xcs.c1[capacitance]
echo "cs_f = $&cs_f"
wrdata model_kick.txt v(vref) v(phk) v(xk.top)
.endc

.end
