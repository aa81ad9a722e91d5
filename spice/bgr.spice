* Tafra bandgap core with error amplifier, start-up and core-up detector

.subckt bgr VDD VSS PD PDB VBG IBUF CORE_OK
xcore VDD VSS PD PDB vr vg va ta tb VBG IBUF bgr_core
xamp VDD vr VSS PD vg ta tb vg nb bgr_amp
xstart VDD VSS PD PDB vr vg va VBG nb CORE_OK bgr_startup
.ends bgr
