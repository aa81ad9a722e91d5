Tafra kick settling with the filter short open

.include ../spice/tafra_analog.spice
.include kick_load.inc

* The kick load runs from the start.
.param kicks_from_ready=0

* Sparse keeps a pivot order that stalls the hot corners on the HBT self-heating nodes, so KLU solves.
.option klu

* The configuration's reltol of 1e-4 about doubles the time points at each kick and clock edge,
* so this bench runs at ngspice's default of 1e-3, which moves none of its figures by more than
* 1 % of the limit.
.option reltol=1e-3

* The operating point of the whole macro fails at the slow corner without a shunt on every node,
* and on the extracted core at the cold crossings also without gmin stepping first and a guess at
* the reference.
.option rshunt=1e12 noopiter
.nodeset v(vref)=0.6 v(xdut.vbg)=0.6 v(xdut.vf)=0.6

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vlow low 0 0
rpd low pd 1k
rfshort low fshort 1k

* MACRO
xdut vdd 0 pd fshort vref core_ok tafra_analog

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(phk)
tran 2n 3.6u
wrdata kick.txt v(vref) v(phk)
.endc

.end
