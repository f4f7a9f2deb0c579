* peltick_mirror: cascoded ramp copy (swapped with branch b on CHOP in peltick_core), cascode bias, comparator bias line

.subckt peltick_mirror VDD VSS PWRUP NGATE VG VCP IPTAT VGC SR SRC
* 1.7 to 1.9 V, 1.6 uA ramp copy; at 27 C VCP 0.79 V, VGC 0.72 V

* ramp copy: same device and drain voltage as the branch sources
xmr  SR VG  VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58
xmrc IPTAT VCP SRC VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58

* cascode bias: a narrow low-Vt diode on half the current sets about 0.35 V across the sources
* The NGATE copies here are low-Vt like the OTA load they copy.
xmcb VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcn VCP NGATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* comparator bias line: its own diode, so comparator kickback never reaches VG
xmgb VGC VGC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgn VGC NGATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* power-down
xmpg VGC PWRUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
