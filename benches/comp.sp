peltick comparator delay in the running oscillator
.include $ROOT/ip/peltick_analog.spice

.param vdd=1.8
.param tsettle=4u
.param tstop=8u
.csparam settle={tsettle}

* supplies
Vdd VDD 0 {vdd}
Vlogic VDDL 0 {vdd}

* PWRUP rises at 100 ns and CHOP stays low
Vpwrup pwrup_in 0 PULSE(0 {vdd} 100n 1n 1n 1 2)
Vchop chop_in 0 PULSE(0 {vdd} 1 1n 1n 1 2)
xbufpwrup pwrup_in 0 0 VDDL VDDL PWRUP sky130_fd_sc_hd__buf_2
xbufchop chop_in 0 0 VDDL VDDL CHOP sky130_fd_sc_hd__buf_2

xana VDD 0 PWRUP CHOP OSC peltick_analog

.tran 0.2n {tstop} 0 0.2n

.control
run
meas tran supply find v(VDD) at=$&settle
let half = supply / 2
let overdrive = v(xana.vc) - v(xana.vctat)

* Counting starts at a release of the comparator. Each trip pairs with the last crossing in the
* 30 ns before it, because VC can ring across V_CTAT as the capacitors swap.
meas tran release when v(xana.trip)=$&half fall=1 td=$&settle

* worst of four cycles
let cycle = 1
while cycle <= 4
  meas tran trip when v(xana.trip)=$&half rise=$&cycle td=$&release
  let window = trip - 30e-9
  meas tran crossing when overdrive=0 rise=1 td=$&window
  let delay = (trip - crossing) * 1e9
  if cycle = 1
    let worst = delay
  end
  if delay > worst
    let worst = delay
  end
  let cycle = cycle + 1
end
echo "delay_ns = $&worst"
rusage time
.endc

.end
