* peltick_analog: bandgap, comparator and ramp

.subckt peltick_analog VDD VSS PWRUP CHOP OSC
xbgr  VDD VSS PWRUP CHOP ngate ngate vctat iptat vgc peltick_bgr
xcomp VDD VSS PWRUP CHOP vc vctat vgc trip peltick_comp
xramp VDD VSS PWRUP iptat vc trip OSC peltick_ramp
.ends
