* peltick oscillator: frequency in each chopper state, active and idle current
.include $ROOT/ip/peltick_analog.spice

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vpw pwin 0 pwl(0 0 0.1u 0 0.101u {vdd} 17u {vdd} 17.001u 0)
vch chin 0 pwl(0 0 9u 0 9.001u {vdd})
xbp pwin 0 0 vdl vdl pwrup sky130_fd_sc_hd__buf_2
xbc chin 0 0 vdl vdl chop sky130_fd_sc_hd__buf_2

xana vdd 0 pwrup chop osc peltick_analog
.csparam vhalf={vdd/2}

.control
save v(osc) i(vdd) v(xana.xramp.phasea) v(xana.xramp.phaseb) v(xana.xramp.ca) v(xana.xramp.cb)
tran 5n 39u

* four periods in each state, after start-up (5 us at slow) and after the CHOP toggle
meas tran per0 trig v(osc) val=$&vhalf td=5u rise=1 targ v(osc) val=$&vhalf td=5u rise=5
meas tran per1 trig v(osc) val=$&vhalf td=12u rise=1 targ v(osc) val=$&vhalf td=12u rise=5
meas tran iact avg i(vdd) from=5u to=16u
meas tran iidle avg i(vdd) from=37u to=39u

* each capacitor's reset: how long it is held, and what it holds when let go
meas tran reseta_on when v(xana.xramp.phaseb)=$&vhalf rise=1 td=5u
meas tran reseta_off when v(xana.xramp.phaseb)=$&vhalf fall=1 td=$&reseta_on
meas tran resetb_on when v(xana.xramp.phasea)=$&vhalf rise=1 td=5u
meas tran resetb_off when v(xana.xramp.phasea)=$&vhalf fall=1 td=$&resetb_on
let reseta = reseta_off - reseta_on
let resetb = resetb_off - resetb_on
meas tran releasea find v(xana.xramp.ca) when v(xana.xramp.phaseb)=$&vhalf fall=1 td=5u
meas tran releaseb find v(xana.xramp.cb) when v(xana.xramp.phasea)=$&vhalf fall=1 td=5u

let freq_chop0_mhz = 4/per0/1e6
let freq_chop1_mhz = 4/per1/1e6
let freq_mhz = (freq_chop0_mhz+freq_chop1_mhz)/2
let chop_split_pct = 100*(freq_chop1_mhz-freq_chop0_mhz)/freq_mhz
let active_ua = -iact*1e6
let idle_na = -iidle*1e9
let reset_ns = min(reseta, resetb)*1e9
let release_mv = max(abs(releasea), abs(releaseb))*1e3
print freq_chop0_mhz freq_chop1_mhz freq_mhz chop_split_pct active_ua idle_na reset_ns release_mv
rusage time
.endc
.end
