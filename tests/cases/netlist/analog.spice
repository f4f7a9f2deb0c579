* two-level hierarchy for the mismatch probe
.subckt peltick_analog VDD VSS PWRUP CHOP OSC
xbgr VDD VSS PWRUP CHOP ngate ngate vctat vc vgc peltick_bgr
xramp VDD VSS PWRUP vc trip OSC peltick_ramp
.ends

.subckt peltick_ramp VDD VSS PWRUP VC TRIP OSC
xbig OSC TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=100 ad=1 as=1 pd=1 ps=1
.ends
