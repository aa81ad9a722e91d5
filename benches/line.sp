Tafra DC line regulation of VBG, the filter and the buffer

.include ../spice/tafra_analog.spice

.param line_low=1.03
.csparam line_low={line_low}

* The operating point of the whole macro fails at the slow corner without a shunt on every node.
.option rshunt=1e12
* Sparse keeps a pivot order that stalls on the extracted core's HBT nodes, so KLU solves.
.option klu

* SUPPLY AND CONTROLS
* The bench sets its own supply: the sweep runs from 1.32 V down to line_low whatever the corner's VDD.
vdd vdd 0 {vdd}
vlow low 0 0
rpd low pd 1k
rfshort low fshort 1k

xdut vdd 0 pd fshort vref core_ok tafra_analog

.control
save v(vdd) v(vref) v(xdut.vbg) v(xdut.vf)
dc vdd 1.32 $&line_low -5m

* EXCURSIONS OVER THE SPAN
let supply = v(vdd)
let vbg = v(xdut.vbg)
let filter = v(xdut.vf) - v(xdut.vbg)
let buffer = v(vref) - v(xdut.vf)
let vref = v(vref)
let vbg_mv = 1e3*(vecmax(vbg) - vecmin(vbg))
let filter_mv = 1e3*(vecmax(filter) - vecmin(filter))
let buffer_mv = 1e3*(vecmax(buffer) - vecmin(buffer))
let vref_mv = 1e3*(vecmax(vref) - vecmin(vref))
echo "vbg_mv = $&vbg_mv"
echo "filter_mv = $&filter_mv"
echo "buffer_mv = $&buffer_mv"
echo "vref_mv = $&vref_mv"

* END-TO-END SLOPES
let last = length(supply) - 1
let span = supply[0] - supply[last]
let vbg_slope_mv_per_v = 1e3*(vbg[0] - vbg[last])/span
let buffer_slope_mv_per_v = 1e3*(buffer[0] - buffer[last])/span
let vref_slope_mv_per_v = 1e3*(vref[0] - vref[last])/span
let low_v = supply[last]
echo "vbg_slope_mv_per_v = $&vbg_slope_mv_per_v"
echo "buffer_slope_mv_per_v = $&buffer_slope_mv_per_v"
echo "vref_slope_mv_per_v = $&vref_slope_mv_per_v"
echo "low_v = $&low_v"
.endc

.end
