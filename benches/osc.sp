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
save v(osc) i(vdd)
tran 5n 39u

* four periods in each state, after start-up (5 us at slow) and after the CHOP toggle
meas tran per0 trig v(osc) val=$&vhalf td=5u rise=1 targ v(osc) val=$&vhalf td=5u rise=5
meas tran per1 trig v(osc) val=$&vhalf td=12u rise=1 targ v(osc) val=$&vhalf td=12u rise=5
meas tran iact avg i(vdd) from=5u to=16u
meas tran iidle avg i(vdd) from=37u to=39u

let freq_chop0_mhz = 4/per0/1e6
let freq_chop1_mhz = 4/per1/1e6
let freq_mhz = (freq_chop0_mhz+freq_chop1_mhz)/2
let chop_split_pct = 100*(freq_chop1_mhz-freq_chop0_mhz)/freq_mhz
let active_ua = -iact*1e6
let idle_na = -iidle*1e9
print freq_chop0_mhz freq_chop1_mhz freq_mhz chop_split_pct active_ua idle_na
rusage time
.endc
.end
