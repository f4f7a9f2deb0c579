* peltick timing ramp: two capacitors in turn

.subckt peltick_ramp VDD VSS PWRUP IPTAT VC TRIP OSC

* timing capacitors, four units of 186 fF each
XCa1 ca VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCa2 ca VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCa3 ca VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCa4 ca VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCb1 cb VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCb2 cb VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCb3 cb VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XCb4 cb VSS sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5

* Each TRIP hands the ramp current and the comparator to the other capacitor, which has been
* held empty for a whole period, so the reset takes no time out of the period. VC and IPTAT
* come back to the threshold every period, so the charge of their own capacitance returns too.

* ramp current steering
* The NMOS has no drive left at the top of the ramp at ss, 1.7 V, -40 C, so the PMOS is low-Vt.
* An off PMOS has its gate at VDD, above both ends, so it does not leak at 125 C.
XMian IPTAT phasea ca VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L against leakage into the idle capacitor
XMiap IPTAT phaseab ca VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibn IPTAT phaseb cb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L against leakage into the idle capacitor
XMibp IPTAT phasebb cb VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator input select, low-Vt PMOS for the top of the ramp as in the steering
XMvan VC phasea ca VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvap VC phaseab ca VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbn VC phaseb cb VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbp VC phasebb cb VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resets, held for the whole idle period: at least 140 ns, against a time constant of a few ns
XMra ca phaseb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrb cb phasea VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsa ca powerdown VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phasea is high in power-down

* PWRUP complement
XMpdp powerdown PWRUP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage
XMpdn powerdown PWRUP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage

* toggle on the rise of TRIP: master open while TRIP is low, slave while it is high
XMclk1p clockb TRIP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclk1n clockb TRIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclk2p clock clockb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclk2n clock clockb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMminn selectb clockb master VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMminp selectb clock master VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmoutp mastero master VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmoutn mastero master VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfb1p masterf mastero VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmfb1n masterf mastero VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfbn masterf clock master VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfbp masterf clockb master VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsinn mastero clock slave VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsinp mastero clockb slave VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* select is cleared in power-down, which leaves capacitor A in charge
XMsnor1 snor slave VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsnor2 select powerdown snor VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsnor3 select slave VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsnor4 select powerdown VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfb1p selectb select VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsfb1n selectb select VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfbn selectb clockb slave VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfbp selectb clock slave VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* non-overlapping phases: a phase rises only after the other's PMOS switch is off
XManor1 phasea_pu select VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XManor2 phasea phasebd phasea_pu VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XManor3 phasea select VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XManor4 phasea phasebd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbnor1 phaseb_pu selectb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbnor2 phaseb phasead phaseb_pu VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbnor3 phaseb selectb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbnor4 phaseb phasead VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMainv1p phaseab phasea VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMainv1n phaseab phasea VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMainv2p phasead phaseab VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMainv2n phasead phaseab VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbinv1p phasebb phaseb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbinv1n phasebb phaseb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbinv2p phasebd phasebb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbinv2n phasebd phasebb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OSC buffer, high while TRIP is
XMosc1p oscbuffer TRIP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage
XMosc1n oscbuffer TRIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 for leakage
XMosc2p OSC oscbuffer VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage
XMosc2n OSC oscbuffer VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 for leakage

* estimated wire loads
Cwirevc VC VSS 5f $ estimate, select switches to the comparator
Cwireca ca VSS 5f $ estimate, capacitor A to its switches
Cwirecb cb VSS 5f $ estimate, capacitor B to its switches
Cwireosc OSC VSS 5f $ estimate, OSC wiring and the logic input

.ends peltick_ramp
