.subckt peltick_core VDD VSS PWRUP VG NGATE
xmn a NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=1 as=1 pd=1 ps=1
xsmall b VG VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xmba sa VG VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58
.ends
