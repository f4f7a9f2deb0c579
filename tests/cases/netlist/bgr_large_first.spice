* branch device first, smaller ones after it
.subckt peltick_bgr VDD VSS PWRUP CHOP OTAOUT NGATE VCTAT IPTAT VGC
xmba sa vg VDD VDD sky130_fd_pr__pfet_01v8 w = 4.5 l = 9 ad=1.31 as=1.31 pd=9.58 ps=9.58
xsmall b vg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xinv pwrupb PWRUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
