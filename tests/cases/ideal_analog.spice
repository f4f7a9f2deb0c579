* ideal stand-in for peltick_analog and the kit buffer: f = 3 MHz (1 + 0.005 (T - 27)), 1% higher with CHOP high
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
ebuf X VGND A VGND 1
.ends
.subckt peltick_analog VDD VSS PWRUP CHOP OSC
rprobe PWRUP VSS 1meg
bosc OSC VSS v = v(VDD, VSS) * (0.5 + 0.5 * tanh(5 * sin(2 * pi * 3e6 * (1 + 0.005 * (temper - 27)) * (1 + 0.01 * v(CHOP, VSS) / v(VDD, VSS)) * time)))
.ends
