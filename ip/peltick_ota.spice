* peltick_ota: chopped PMOS-input OTA, NMOS driver and VG diode

.subckt peltick_ota VDD VSS PWRUPB CHOP CHOPB INP INM OTAOUT NGATE VG

* tail: two branch-source units, so half the tail matches the driver current
xmta tail VG VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58
xmtb tail VG VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58

* input chopper: CHOP low puts INP on the left device
xil1 INP CHOPB gl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xil2 INP CHOP  gl VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir1 INM CHOPB gr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir2 INM CHOP  gr VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxl1 INM CHOP  gl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxl2 INM CHOPB gl VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxr1 INP CHOP  gr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxr2 INP CHOPB gr VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair: minimum L of the low-Vt device, 11 um2 each for about 3 mV offset sigma
xmpl dl gl tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xmpr dr gr tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6

* NMOS load, same size as the driver so NGATE sits at the diode voltage
xmnl dl ng VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmnr dr ng VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* load chopper: diode on the left when CHOP is low
xdl ng CHOPB dl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdr ng CHOP  dr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output chopper: OTAOUT always on the drain that is not the diode
xor OTAOUT CHOPB dr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xol OTAOUT CHOP  dl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dominant pole on OTAOUT, about 5 pF, below the VG pole near 1.1 MHz
xcc OTAOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* VG driver: NMOS as the load devices, PMOS diode as one branch source
xmd  VG NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmdd VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58

* power-down
xmpo OTAOUT PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpl2 ng PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring estimates
cwo OTAOUT VSS 10f
cwt tail VSS 10f
.ends
