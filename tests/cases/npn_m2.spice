* bgr with one Q2 unit written with m=2, so four lines stand for five units
.subckt bgr VDD VSS PD PDB VBG IBUF CORE_OK
X0 va va VSS VSS npn13g2 nx=1
X1 xcore_ve xcore_ve VSS VSS npn13g2 nx=1
X2 xcore_ve xcore_ve VSS VSS npn13g2 nx=1
X3 VSS VSS VSS VSS npn13g2 nx=1
X4 va va VSS VSS npn13g2 nx=1
X5 xcore_ve xcore_ve VSS VSS npn13g2 nx=1 m=2
X6 xcore_ve xcore_ve VSS VSS npn13g2
+ nx=1
X7 VSS VSS VSS VSS npn13g2 nx=1
Xstart_XQR xstart_det va VSS VSS npn13g2 nx=1
X8 xcore_ve VSS VSS rppd l=9.87u w=2u
.ends
