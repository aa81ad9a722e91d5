* Tafra analog blocks with power-down drivers and estimated wire loads

.include bgr.spice

.subckt tafra_analog VDD VSS PD FSHORT VREF CORE_OK

* POWER-DOWN DRIVERS
xpdb pdb PD VDD VSS sg13g2_inv_2
xpdi pdi pdb VDD VSS sg13g2_inv_2

* FILTER SHORT DRIVERS
xshb shb FSHORT VDD VSS sg13g2_inv_1
xsh sh shb VDD VSS sg13g2_inv_1

* BLOCKS
xbgr VDD VSS pdi pdb vbg ibuf core_ok_int bgr
xflt VDD VSS vbg vf sh shb pdi vref_filter
xbuf VDD VSS pdi pdb vf VREF ibuf VREF vref_buf
xdec VREF VSS vref_decap
xok CORE_OK core_ok_int VDD VSS sg13g2_buf_1

* WIRE LOADS
* Estimated from the floorplan: core beside the filter, buffer beside the decoupling array.
xwvbg vbg VSS cparasitic c=20f
xwvf vf VSS cparasitic c=30f
xwibuf ibuf VSS cparasitic c=40f
xwvref VREF VSS cparasitic c=150f
xwpdi pdi VSS cparasitic c=30f
xwpdb pdb VSS cparasitic c=30f
xwsh sh VSS cparasitic c=15f
xwshb shb VSS cparasitic c=15f
xwok core_ok_int VSS cparasitic c=10f

.ends tafra_analog
