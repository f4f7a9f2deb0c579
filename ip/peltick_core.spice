* peltick_core: 1:8 PNP core, branch source and ramp copy swapped on CHOP, start-up

.subckt peltick_core VDD VSS PWRUP PWRUPB CHOP CHOPB VG VCP NGATE VE1 VR VE2 VGC SU SR SRC
* 1.7 to 1.9 V, 1.6 uA a branch; at 27 C VE1 0.69 V, VG 0.46 V, sources 0.38 V below VDD

* Q1 alone, Q2 as eight devices so each draws its own mismatch
xq1  VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, four equal segments of about 8.5 kohm, 34 kohm for 1.58 uA at 27 C
xr1a VR   r1ab VSS sky130_fd_pr__res_high_po w=1.41 l=35.8
xr1b r1ab r1bc VSS sky130_fd_pr__res_high_po w=1.41 l=35.8
xr1c r1bc r1cd VSS sky130_fd_pr__res_high_po w=1.41 l=35.8
xr1d r1cd VE2  VSS sky130_fd_pr__res_high_po w=1.41 l=35.8

* branch sources: strong inversion (overdrive near 0.3 V) and 40 um2 each against 1/T mismatch
xmba sa VG VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58
xmbb sb VG VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58

* cascodes: low-Vt, so VCP stays above ground at slow, 1.7 V, -40 C
xmca VE1 VCP sa VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xmcb VR VCP svr VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58

* Branch a feeds VE1 at all times. Branch b's source and the ramp copy's (SR, from peltick_mirror) change
* places on CHOP between the VR cascode and the ramp's cascode (SRC), so the ramp runs on b's current in one
* count period and on the copy's in the other. The copy's mismatch against the R1 branch then cancels in the
* count, and what is left is a's mismatch against the mean of b and the copy, divided by ln 8. The swap sits
* under the cascodes, so the ramp's steps at IPTAT reach VR only through two cascodes. Low-Vt PMOS at the
* sources' 1.4 V need no NMOS half.
xsb1 sb  CHOP  svr VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb2 sb  CHOPB SRC VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsr1 SR  CHOPB svr VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsr2 SR  CHOP  SRC VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* start-up: SU is low while VG stays high against VGC. The sense PMOS sees VGC and the NMOS sees VG.
* VGC follows NGATE within tens of nanoseconds, so the injector lets go before NGATE overshoots,
* and it comes back if VG is still high. VG itself is pulled down while SU is low, because its
* 2 pF of source gates would otherwise slew on the driver current alone.
xmss SU   VGC    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmsk SU   VG     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsr SU   PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsh sh   PWRUPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NGATE injector, five units: NGATE reaches the driver threshold in 0.4 us at slow, -40 C
xmsi1 NGATE SU sh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi2 NGATE SU sh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi3 NGATE SU sh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi4 NGATE SU sh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi5 NGATE SU sh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VG sink: about one branch current, so VG lands near its final value and not at the onset
* sub is SU inverted and held low in power-down, when VG is pulled to VDD.
xmsbp sub  SU     sh  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsbn sub  SU     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsbr sub  PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsg  VG   sub    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VE1 precharge: Q1 clamps it near V_CTAT, so the filter capacitor is charged before the
* loop runs instead of by a branch current that the loop holds back until it is charged
xmsv VE1  SU     sh  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down: VG and VCP to VDD, NGATE to VSS
xmpg VG    PWRUP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc VCP   PWRUP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpn NGATE PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
