Tafra supply rejection at VBG, VF and VREF

.include ../spice/tafra_analog.spice

* The operating point of the whole analog top level needs a shunt on every node, and on the
* extracted core at the cold crossings also gmin stepping first and a guess at the reference.
.option rshunt=1e12 noopiter
.nodeset v(vref)=0.6 v(xdut.vbg)=0.6 v(xdut.vf)=0.6
* The default sparse solver: with KLU the operating point at slow failed once the filter gained
* its power-down discharge device.

* SUPPLY WITH RIPPLE
vsupply supply 0 {vdd} ac 1
rsupply supply vdd 1

* CONTROLS
vlow low 0 0
rpd low pd 1k
rfshort low fshort 1k

xdut vdd 0 pd fshort vref core_ok tafra_analog

.control
save v(vdd) v(vref) v(xdut.vbg) v(xdut.vf)
ac dec 20 1 1meg
let vref_db = -db(v(vref)/v(vdd))
let vbg_db = -db(v(xdut.vbg)/v(vdd))
let vf_db = -db(v(xdut.vf)/v(vdd))
wrdata psrr.txt vref_db vf_db vbg_db
let worst_db = vecmin(vref_db)
let vbg_worst_db = vecmin(vbg_db)
let vf_worst_db = vecmin(vf_db)
let at_1mhz_db = vref_db[length(vref_db)-1]
echo "worst_db = $&worst_db"
echo "vbg_worst_db = $&vbg_worst_db"
echo "vf_worst_db = $&vf_worst_db"
echo "at_1mhz_db = $&at_1mhz_db"
.endc

.end
