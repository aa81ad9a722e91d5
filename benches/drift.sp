Tafra reference drift from -20 to 85 C at 1.2 V

.include ../spice/tafra_analog.spice

* A shunt on every node, and on the extracted core gmin stepping first and a guess at the
* reference. The default sparse solver: KLU, taken first because sparse stalled on an earlier
* core's temperature sweep, failed the operating point at slow once the filter gained its
* power-down discharge device, and sparse finishes at tt, slow and fast.
.option rshunt=1e12 noopiter
.nodeset v(vref)=0.6 v(xdut.vbg)=0.6 v(xdut.vf)=0.6

* SUPPLY AND CONTROLS
* The supply is held at 1.2 V at every corner because drift is specified at that voltage.
vdd vdd 0 1.2
vlow low 0 0
rpd low pd 1k
rfshort low fshort 1k

xdut vdd 0 pd fshort vref ok tafra_analog

.control
save v(vref) v(xdut.vbg)
* The sweep starts hot because the operating point at the slow corner and -20 C does not converge
* on the extracted core. Each colder point continues from the one before.
dc temp 85 -20 -1
let span = 105
let vref = v(vref)
let vbg = v(xdut.vbg)
let ppm_per_c = (vecmax(vref) - vecmin(vref)) / (mean(vref) * span) * 1e6
let vbg_ppm_per_c = (vecmax(vbg) - vecmin(vbg)) / (mean(vbg) * span) * 1e6
let vref_mean_v = mean(vref)
let vbg_mean_v = mean(vbg)
wrdata drift.txt vref vbg
print ppm_per_c vbg_ppm_per_c vref_mean_v vbg_mean_v
.endc

.end
