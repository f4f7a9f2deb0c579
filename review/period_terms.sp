* peltick oscillator period split into its terms at -40, 27 and 125 C
.include $ROOT/ip/peltick_analog.spice

* peltick_analog with a zero-volt source in the IPTAT line, so the ramp current can be read
.subckt analog_probe VDD VSS PWRUP CHOP OSC
xbgr  VDD VSS PWRUP CHOP ngate ngate vctat iptat vgc peltick_bgr
vammeter iptat iramp 0
xcomp VDD VSS PWRUP CHOP vc vctat vgc trip peltick_comp
xramp VDD VSS PWRUP iramp vc trip OSC peltick_ramp
.ends

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vpw pwin 0 pwl(0 0 0.1u 0 0.101u {vdd})
vch chin 0 0
xbp pwin 0 0 vdl vdl pwrup sky130_fd_sc_hd__buf_2
xbc chin 0 0 vdl vdl chop sky130_fd_sc_hd__buf_2
xana vdd 0 pwrup chop osc analog_probe

.control
save v(xana.vc) v(xana.vctat) v(xana.trip) i(v.xana.vammeter) v(xana.xramp.select)
set wr_singlescale
set wr_vecnames
option temp=-40
tran 0.1n 9u 6u
let vc = v(xana.vc)
let vctat = v(xana.vctat)
let trip = v(xana.trip)
let iramp = i(v.xana.vammeter)
let select = v(xana.xramp.select)
wrdata terms_-40.dat vc vctat trip iramp select
destroy all

option temp=27
tran 0.1n 9u 6u
let vc = v(xana.vc)
let vctat = v(xana.vctat)
let trip = v(xana.trip)
let iramp = i(v.xana.vammeter)
let select = v(xana.xramp.select)
wrdata terms_27.dat vc vctat trip iramp select
destroy all

option temp=125
tran 0.1n 9u 6u
let vc = v(xana.vc)
let vctat = v(xana.vctat)
let trip = v(xana.trip)
let iramp = i(v.xana.vammeter)
let select = v(xana.xramp.select)
wrdata terms_125.dat vc vctat trip iramp select
destroy all
.endc
.end
