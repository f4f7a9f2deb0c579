* peltick two-stage comparator

.subckt peltick_comp VDD VSS PWRUP CHOP INP INM VGC OUT

* first stage
* The pair's n-well sits on VDD and the NMOS load is low-Vt. Both keep the device on INP out of triode while
* VC starts its ramp at VSS, so the ramp no longer charges a channel whose size changes with process corner.
* The fixed well also keeps the tail's swing from coupling into VCTAT.
XMtail tail VGC VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=1 nf=15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 15 copies of VGC, 24 uA at 27 C
XMinp mirror INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=4 ad=4.35 as=6.525 pd=30 ps=46.16 $ 2.8 mV pair sigma, L=1 keeps the drain small
XMinm first INM tail VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=4 ad=4.35 as=6.525 pd=30 ps=46.16 $ matches XMinp
XMmirror dm mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low Vgs holds node mirror below the INP device's triode edge
XMload dl mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches XMmirror

* load chopper: CHOP swaps which load device is the diode, so the load's offset changes sign between the two
* count periods and cancels in their sum. The switches sit on the drains, away from INP and INM.
XMs0m dm chopb mirror VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 uA drops under 10 mV
XMs0l dl chopb first VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
XMs1m dm CHOP first VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
XMs1l dl CHOP mirror VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
XMcp chopb CHOP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ local complement, long L for leakage
XMcn chopb CHOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same

* Clamp on the first-stage output. XMclamp draws its current from the tail, not from VDD, so the clamp costs no
* supply current. While INP is below INM it holds node first about 0.15 V under the trip point of XMgain.
* At the trip it still conducts, which holds the first stage's gain near 4 there: the trip point of XMgain then
* reaches the input divided by 4, about as much offset as the pair gives. A narrower clamp raises that gain but
* doubles the delay at slow (review runs, mismatch beyond the chopper).
XMclamp first clamp tail VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=2 ad=0.2175 as=0.435 pd=1.5 ps=4.16 $ small, to keep node first light
XMclampbias clamp VGC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one copy of VGC
XMshift clamp clamp replica VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ sets the wait below the trip point
XMreplica replica replica VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XMgain at its trip current density

* second stage
XMgain second first VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate on node first, low-Vt to trip near the low-Vt mirror level
XMsource second VGC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8 ps=17.16 $ two copies of VGC, 3.2 uA at 27 C

* output inverter
XMoutp OUT second VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up for the trip edge, L=0.5 for leakage
XMoutn OUT second VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, raises the threshold

* power-down
XMpdp powerdown PWRUP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage
XMpdn powerdown PWRUP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage
XMholdfirst first powerdown VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on node first
XMholdsecond second PWRUP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds OUT low

* estimated wire loads
Cwirefirst first VSS 1f $ estimate, local first-stage wiring
Cwireout OUT VSS 5f $ estimate, TRIP wiring to the delay chain

.ends peltick_comp
