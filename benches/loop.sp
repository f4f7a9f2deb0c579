* peltick loop gain, broken between OTAOUT and NGATE, both chopper states
.include $ROOT/ip/peltick_analog.spice

.param vac=1 iac=0 chopv=0
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vpw pwin 0 {vdd}
vch chin 0 {chopv*vdd}
xbp pwin 0 0 vdl vdl pwrup sky130_fd_sc_hd__buf_2
xbc chin 0 0 vdl vdl chop sky130_fd_sc_hd__buf_2

* bandgap with its real loads: comparator and ramp
* IPTAT and VC are held mid-ramp so the oscillator rests and the operating point has a solution.
xbgr  vdd 0 pwrup chop otaout ngate vctat iptat vgc peltick_bgr
xcomp vdd 0 pwrup chop vc vctat vgc trip peltick_comp
xramp vdd 0 pwrup iptat vc trip osc peltick_ramp
vvc iptat 0 0.35
vhold vc 0 0.35

* Tian probe
vinj ngate otaout dc 0 ac {vac}
iinj 0 ngate dc 0 ac {iac}

.control
set num_threads=1
ac dec 20 100 1e9
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 1e9
alterparam chopv=1
alterparam vac=1
alterparam iac=0
reset
ac dec 20 100 1e9
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 1e9

let t0 = -1/(1-1/(2*(ac1.i(vinj)*ac2.v(ngate)-ac1.v(ngate)*ac2.i(vinj))+ac1.v(ngate)+ac2.i(vinj)))
let t1 = -1/(1-1/(2*(ac3.i(vinj)*ac4.v(ngate)-ac3.v(ngate)*ac4.i(vinj))+ac3.v(ngate)+ac4.i(vinj)))
let mag0 = db(t0)
let mag1 = db(t1)
let ph0 = 180/pi*cph(t0)
let ph1 = 180/pi*cph(t1)
meas ac ugf0 when mag0=0 fall=1
meas ac ugf1 when mag1=0 fall=1
meas ac phu0 find ph0 when mag0=0 fall=1
meas ac phu1 find ph1 when mag1=0 fall=1

* chop low, then chop high; the row takes the worst
let gain0_db = mag0[0]
let gain1_db = mag1[0]
let ugf0_khz = ugf0/1e3
let ugf1_khz = ugf1/1e3
let pm0_deg = 180+phu0
let pm1_deg = 180+phu1
print gain0_db gain1_db ugf0_khz ugf1_khz pm0_deg pm1_deg
let pm_deg = pm0_deg
print pm_deg
let pm_deg = pm1_deg
print pm_deg
rusage time
.endc
.end
