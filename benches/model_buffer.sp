Tafra buffer small-signal parameters in the macro

.include ../spice/tafra_analog.spice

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

* MACRO
xdut vdd 0 pd fshort vref core_ok tafra_analog

* AC DRIVES AND HOLDS
* A hold is a 0 V source in series with a capacitor that is altered to 1 F in the runs that hold
* its node at AC ground, so the source reads the node's current. At 1e-24 F it is open.
iout 0 vref dc 0 ac 1
istage 0 xdut.xbuf.stage1 dc 0 ac 0
vholdout vref holdout 0
choldout holdout 0 1e-24
vholdstage xdut.xbuf.stage1 holdstage 0
choldstage holdstage 0 1e-24

.control
save v(vref) v(xdut.xbuf.stage1) i(vholdout) i(vholdstage) @n.xdut.xbuf.xm15.nsg13_lv_nmos[gds] @c.xdut.xbuf.xc1.c1[capacitance]
op

* OPERATING POINT
let vref_dc = v(vref)
let rz_ohm = 1/@n.xdut.xbuf.xm15.nsg13_lv_nmos[gds]
let cc_f = @c.xdut.xbuf.xc1.c1[capacitance]
echo "vref_dc = $&vref_dc"
echo "rz_ohm = $&rz_ohm"
echo "cc_f = $&cc_f"

* CLOSED LOOP
ac dec 50 1k 1g

* STAGE1 DRIVEN, VREF HELD
alter iout acmag=0
alter istage acmag=1
alter choldout = 1
ac dec 50 1k 1g

* VREF DRIVEN, STAGE1 HELD
alter iout acmag=1
alter istage acmag=0
alter choldout = 1e-24
alter choldstage = 1
ac dec 50 1k 1g

set wr_singlescale
set wr_vecnames
let zout = ac1.v(vref)
let stage_v = ac2.v(xdut.xbuf.stage1)
let vref_hold_i = ac2.i(vholdout)
let vref_v = ac3.v(vref)
let stage_hold_i = ac3.i(vholdstage)
wrdata model_buffer.txt real(zout) imag(zout) real(stage_v) imag(stage_v) real(vref_hold_i) imag(vref_hold_i) real(vref_v) imag(vref_v) real(stage_hold_i) imag(stage_hold_i)
.endc

.end
