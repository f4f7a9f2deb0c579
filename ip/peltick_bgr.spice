* peltick_bgr: core, chopped OTA and mirror

.include peltick_core.spice
.include peltick_ota.spice
.include peltick_mirror.spice

.subckt peltick_bgr VDD VSS PWRUP CHOP OTAOUT NGATE VCTAT IPTAT VGC
* 1.7 to 1.9 V, I_PTAT 1.6 uA; at 27 C VCTAT 0.69 V, VGC 0.72 V

* local complements, long L against leakage at 125 C
xipn pwrupb PWRUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xipp pwrupb PWRUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xicn chopb  CHOP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xicp chopb  CHOP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

xcore VDD VSS PWRUP pwrupb CHOP chopb vg vcp NGATE ve1 vr ve2 VGC su sr src peltick_core
xota  VDD VSS pwrupb CHOP chopb ve1 vr OTAOUT NGATE vg VGC peltick_ota
xmir  VDD VSS PWRUP NGATE vg vcp IPTAT VGC sr src peltick_mirror

* V_CTAT filter, 0.1 us, keeps comparator kickback off Q1
xrf ve1 VCTAT VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcf VCTAT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
