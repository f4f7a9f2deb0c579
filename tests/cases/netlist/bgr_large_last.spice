* local inverter first, branch device last
.include core_large_last.spice
.subckt peltick_bgr VDD VSS PWRUP CHOP OTAOUT NGATE VCTAT IPTAT VGC
xinv pwrupb PWRUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcore VDD VSS PWRUP vg NGATE peltick_core
.ends
