Tafra noise of the core, filter and buffer in the macro

.include ../spice/tafra_analog.spice

* SOLVER
* KLU breaks .noise, so Sparse solves, with a shunt on every node for the operating point.
.option rshunt=1e12

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd} ac 1
vlow low 0 0
rpd low pd 1k
rfshort low fshort 1k

* MACRO
xdut vdd 0 pd fshort vref core_ok tafra_analog

* AC HOLDS
* Altered to 1 F in the run that holds the node at AC ground, so that only the blocks after it
* reach the output. At 1e-24 F they are open.
choldvbg xdut.vbg 0 1e-24
choldvf xdut.vf 0 1e-24

.control
op

* FILTER
let rf_ohm = @n.xdut.xflt.xr1.nr1[r_ac]
let cf_f = @c.xdut.xflt.xc1.c1[capacitance]
echo "rf_ohm = $&rf_ohm"
echo "cf_f = $&cf_f"

* CORE AT VBG
noise v(xdut.vbg) vdd dec 50 1k 25meg

* FILTER AT VF, VBG HELD
alter choldvbg = 1
noise v(xdut.vf) vdd dec 50 1k 25meg

* BUFFER AT VREF, VF HELD
alter choldvbg = 1e-24
alter choldvf = 1
noise v(vref) vdd dec 50 1k 25meg

setplot noise5
set wr_singlescale
set wr_vecnames
let core = noise1.onoise_spectrum
let filter = noise3.onoise_spectrum
let buffer = noise5.onoise_spectrum
wrdata model_noise.txt core filter buffer
.endc

.end
