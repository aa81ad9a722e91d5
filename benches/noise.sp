Tafra VREF noise with the filter short open

.include ../spice/tafra_analog.spice

* The operating point of the analog top level with the extracted core needs a shunt on every node.
* KLU would be faster but breaks .noise, so Sparse solves here.
.option rshunt=1e12

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd} ac 1
vlow low 0 0
rpd low pd 1k
rfshort low fshort 1k

xdut vdd 0 pd fshort vref core_ok tafra_analog

.control
noise v(vref) vdd dec 50 1k 20meg
setplot noise2
let vref_uvrms = 1e6*onoise_total
echo "vref_uvrms = $&vref_uvrms"
setplot noise1
let vref_1khz_nv = 1e9*onoise_spectrum[0]
let vref_20mhz_nv = 1e9*onoise_spectrum[length(onoise_spectrum)-1]
echo "vref_1khz_nv = $&vref_1khz_nv"
echo "vref_20mhz_nv = $&vref_20mhz_nv"
.endc

.end
