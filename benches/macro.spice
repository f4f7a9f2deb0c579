* peltick macro for the conversion and test-mode benches, with the record that count_post.py reads
* Each deck adds START, TESTEN, GATE and its .tran card.

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* 32.768 kHz clock, first rise at 2 us; the reset and START synchronisers put PWRUP on its fifth rise (124 us)
vclk clk 0 pulse(0 {vdd} 2u 1n 1n 15.2578u 30.5176u)
vrst resetn 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.6u 0 0.601u {vdd})

xctrl vdl 0 clk resetn start testen gate osc pwrup chop done testout
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 peltick_ctrl_cosim
xana vdd 0 pwrup chop osc peltick_analog

* estimate: DONE route
cdone done 0 5f

.save v(osc) v(chop) v(gate) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)

.control
run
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
