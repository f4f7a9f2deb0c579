* peltick test mode: COUNT over 10 us GATE windows with the logic in d_cosim
.include $ROOT/ip/peltick_analog.spice
.include $ROOT/benches/ctrl_cosim.spice

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* 32.768 kHz clock, first rise at 2 us; the reset and START synchronisers put PWRUP on its sixth rise (124 us)
vclk clk 0 pulse(0 {vdd} 2u 1n 1n 15.2578u 30.5176u)
vrst resetn 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.6u 0 0.601u {vdd})
vstart start 0 0
* GATE is already high when TESTEN rises and must be ignored until it rises again
vtest testen 0 pwl(0 0 1u 0 1.001u {vdd})
vgate gate 0 pwl(0 0 0.8u 0 0.801u {vdd} 6u {vdd} 6.001u 0 170u 0 170.001u {vdd} 180u {vdd} 180.001u 0 190u 0 190.001u {vdd} 200u {vdd} 200.001u 0)

xctrl vdl 0 clk resetn start testen gate osc pwrup chop done testout
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 peltick_ctrl_cosim
xana vdd 0 pwrup chop osc peltick_analog

* estimate: DONE route
cdone done 0 5f

.control
save v(osc) v(chop) v(gate) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 1n 204u
let osc = v(osc)
let chop = v(chop)
let gate = v(gate)
let done = v(done)
let count0 = v(count0)
let count1 = v(count1)
let count2 = v(count2)
let count3 = v(count3)
let count4 = v(count4)
let count5 = v(count5)
let count6 = v(count6)
let count7 = v(count7)
let count8 = v(count8)
let count9 = v(count9)
let count10 = v(count10)
let count11 = v(count11)
set wr_singlescale
set wr_vecnames
wrdata count.dat osc chop gate done count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
rusage time
.endc
.end
