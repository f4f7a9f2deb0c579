* peltick timing ramp

.subckt peltick_ramp VDD VSS PWRUP VC TRIP OSC

* timing capacitor, four units of 186 fF
XCunit1 VC VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCunit2 VC VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCunit3 VC VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCunit4 VC VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5

* reset and power-down switches
XMreset VC reset VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 100 ohm, 0.08 ns with C_T, so a 1 ns pulse empties it
XMshort VC powerdown VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds VC at VSS while powered down

* PWRUP complement
XMpdp powerdown PWRUP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage
XMpdn powerdown PWRUP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage

* Reset one-shot. TRIP starts a pulse of three chain delays, NOR(delay1, delay4), so the reset no
* longer waits for the comparator to release and the ramp restarts while the comparator recovers.
* TRIP is held low in power-down, so every stage input sits at a rail.
XMdelay1p delay1 TRIP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on TRIP
XMdelay1n delay1 TRIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on TRIP
XMdelay2p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelay2n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdelay3p delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelay3n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdelay4p delay4 delay3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelay4n delay4 delay3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnora norx delay1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up drives the reset gate
XMnorb reset delay4 norx VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up drives the reset gate
XMnorc reset delay1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnord reset delay4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OSC buffer, high while TRIP is
XMosc1p oscbuffer delay2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage
XMosc1n oscbuffer delay2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 for leakage
XMosc2p OSC oscbuffer VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage
XMosc2n OSC oscbuffer VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 for leakage

* estimated wire loads
Cwirevc VC VSS 10f $ estimate, VC wiring to the comparator and the current mirror
Cwirereset reset VSS 2f $ estimate, reset gate line
Cwireosc OSC VSS 5f $ estimate, OSC wiring and the logic input

.ends peltick_ramp
