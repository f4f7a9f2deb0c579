* no PMOS in the bandgap, so any MOSFET below the top serves
.subckt peltick_bgr VDD VSS PWRUP CHOP OTAOUT NGATE VCTAT IPTAT VGC
xmn a NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=1 as=1 pd=1 ps=1
.ends
