* peltick_ota: chopped PMOS-input OTA, cascoded NMOS load and driver, VG diode

.subckt peltick_ota VDD VSS PWRUPB CHOP CHOPB INP INM OTAOUT NGATE VG VGC
* 1.7 to 1.9 V, 1.6 uA a branch; at 27 C tail 1.03 V, NGATE 0.45 V, vb 0.65 V, cascode sources 0.17 V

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

* NMOS load: low-Vt, so the pair keeps 0.25 V across it at fast, 125 C, 1.7 V
xmnl nl ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmnr nr ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* load cascodes: the diode is taken above them, so the pair drains stay at one VGS
xmkl dl vb nl VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmkr dr vb nr VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* load chopper: diode on the left when CHOP is low
xdl ng CHOPB dl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdr ng CHOP  dr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output chopper: OTAOUT always on the drain that is not the diode
xor OTAOUT CHOPB dr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xol OTAOUT CHOP  dl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dominant pole on OTAOUT, about 5 pF
* Two R1 segments (17 kohm) in series put a zero near 1.9 MHz, which adds about 18 deg of margin at tt.
xcc cz VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrza OTAOUT rz VSS sky130_fd_pr__res_high_po w=1.41 l=35.8
xrzb rz cz VSS sky130_fd_pr__res_high_po w=1.41 l=35.8

* VG driver: same devices and cascode as the load, PMOS diode as one branch source
* The cascode holds the driver drain at the load's 0.17 V, so VG no longer moves the driver current with VDD.
xmd  nd NGATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmkd VG vb nd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmdd VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=9 ad=1.31 as=1.31 pd=9.58 ps=9.58

* cascode bias: a VGC copy into two standard-Vt copy units in series
* vb is fed from VGC rather than VG, because each VG gate lowers the VG pole.
xmvb vb VGC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv1 vb vb vm VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmv2 vm vb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* power-down
xmpo OTAOUT PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpl2 ng PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb vb PWRUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
