# peltick control logic

peltick_ctrl (rtl/peltick_ctrl.sv) runs the conversion. It powers the analog part up, lets the bandgap settle for one CLK period, counts oscillator edges for two CLK periods with the chopper in each state for one of them, and then powers down and raises DONE. In test mode it keeps the analog part on and lets the tester's GATE set the count window instead.

The logic has four clock domains. The FSM runs on the rising edge of CLK (32.768 kHz, T = 30.52 us), a few half-period steps run on its falling edge, the counter and everything tied to the window run on OSC, and START clocks its own capture flip-flop. OSC only runs while PWRUP is high, so the logic never lets PWRUP fall while the counter is enabled.

## Ports

| port | dir | description |
|---|---|---|
| clk | in | 32.768 kHz reference clock |
| resetn | in | asynchronous reset, active low |
| start | in | a rising edge requests a conversion |
| testen | in | test mode |
| gate | in | count window in test mode, asynchronous |
| osc | in | oscillator from peltick_analog |
| count[11:0] | out | last result, saturates at 4095 |
| done | out | COUNT is valid |
| testout | out | OSC divided by 16 in test mode, low otherwise |
| pwrup | out | analog power-up, through a kit buffer to peltick_analog |
| chop | out | chopper state, through a kit buffer to peltick_analog |

COUNT is only valid while DONE is high. It changes only while DONE is low and holds its value until the next result is loaded.

## Normal conversion

A rising edge of START sets the request flip-flop at once, and DONE falls in the same instant. The request reaches the FSM through two flip-flops, so PWRUP rises on the third rising CLK edge after the START edge. From there the timing is fixed:

| time after PWRUP rises | event |
|---|---|
| 0 | PWRUP high, CHOP low, bandgap settles |
| T/2 | request cleared |
| T | count window opens, CHOP high |
| 2T | CHOP low |
| 3T | count window closes |
| 3T + a few OSC periods | COUNT loaded |
| 3.5T (106.8 us) | PWRUP low and DONE high |

The window enable crosses into the OSC domain through two flip-flops. Both ends of the window pass the same two stages, so COUNT is exactly the number of OSC rising edges between the CLK edges at T and 3T. It differs from f_osc x 2T by at most one count, which at 3 MHz means 183 or 184. PWRUP stays high for half a period after the window closes so that the OSC domain sees the enable fall and loads COUNT before the oscillator stops. We load COUNT in the OSC domain as soon as the window has closed there, because test mode needs the same register loaded from OSC, and the counter is already frozen at that point.

A whole conversion takes between 5.5 and 6.5 CLK periods (168 to 198 us) from the START edge to DONE.

## When DONE rises

DONE is low from every START edge until the conversion that serves that edge has ended. A START edge is served by the first conversion whose count window opens after it, so a result is never older than the request.

- An edge while idle starts a conversion.
- An edge in the settling period is served by the running conversion, because its window has not opened yet. The request flip-flop is cleared in the second half of the settling period, so an edge that comes while it is held clear is still served correctly.
- An edge during the count window or in the half period after it makes that conversion end without DONE. A new conversion starts on the next CLK edges and raises DONE when it ends.
- START held high across DONE starts nothing more. Only a new rising edge does.

## Test mode

TESTEN reaches the FSM through two flip-flops. PWRUP then stays high for as long as TESTEN does, and CHOP starts low. The GATE path is armed only after PWRUP has been high for one CLK period, so the oscillator's start-up never lands in a window. The first GATE must therefore rise at least 5 CLK periods (153 us) after TESTEN rises. A GATE that is already high when the path is armed is ignored until it has fallen and risen again.

GATE is synchronised into the OSC domain, and a window opens on each synchronised rising edge. Both ends of a window are delayed by three OSC periods, so COUNT is the number of OSC rising edges while GATE was high, within one count of f_osc x t_GATE (31 for a 10 us GATE at 3.1 MHz).

| event | timing |
|---|---|
| DONE falls | 2 to 4 OSC periods after GATE rises |
| first edge counted | 3 to 5 OSC periods after GATE rises |
| CHOP toggles | 2 to 4 OSC periods after GATE falls |
| COUNT loaded and DONE rises | 3 to 5 OSC periods after GATE falls |
| minimum GATE low time | 6 us |

The ranges include one OSC period for a synchroniser that resolves late.

CHOP toggles only after a GATE fall that closes a window, so consecutive windows see opposite chopper states and a tester averages an even number of windows. The first window after TESTEN rises sees CHOP low. The minimum low time gives the bandgap 5 us to settle after the toggle. A window opens no earlier than 3 OSC periods after GATE rises and CHOP can toggle as late as 4 OSC periods after GATE falls, so the low time must be 5 us plus one OSC period, which is 5.5 us at 2.08 MHz. COUNT can be read from DONE rising until the next GATE rises.

TESTOUT is the synchronised TESTEN AND bit 3 of a 4-bit OSC divider, which is held clear outside test mode. It is low after every conversion and whenever the logic is not in test mode.

DONE in test mode belongs to the GATE windows. It falls when a window opens and rises when that window's result is in COUNT, as in the table above. It also falls when the GATE path is disarmed at the start of an exit, and at once on a START edge, like in normal operation.

### Leaving test mode

When the FSM sees TESTEN low it disarms the GATE path, which closes any open window without loading COUNT and takes CHOP and DONE low. It then waits for the OSC domain to report that the window is closed and the divider is clear before it drops PWRUP. With OSC running, PWRUP falls on the sixth rising CLK edge after TESTEN falls, so within 6 CLK periods (183 us).

If TESTEN rises again before PWRUP has fallen, the FSM goes back through the one-period settling state and re-arms the GATE path. CHOP starts low again and DONE stays low until the next window ends. The first GATE then needs the same 5 CLK periods after TESTEN rises as on entry. What a low pulse on TESTEN does depends on how many rising CLK edges sample it:

| rising CLK edges that see TESTEN low | effect |
|---|---|
| none (possible below 1 CLK period) | test mode carries on, only the TESTOUT divider restarts |
| 1 to 3 | test mode is re-armed with PWRUP high throughout |
| 4 or more | test mode ends and PWRUP falls |

No minimum low time is needed for correct operation. A low of less than 3 CLK periods never ends test mode, and one of at least 4 CLK periods (122 us) always does, while one in between can go either way depending on its phase to CLK.

A stopped OSC never reports, because the OSC domain cannot move. The FSM therefore gives up after four CLK periods in the exit and clears the OSC domain for one period with PWRUP still high, so CHOP, DONE and TESTOUT fall before PWRUP does. COUNT keeps the last result. PWRUP then falls on the eighth rising CLK edge after TESTEN falls, so within 8 CLK periods (244 us). The clear is released only after two OSC edges, so whatever the stopped OSC left half done is gone before the next conversion or test mode counts. With OSC stopped, TESTEN must stay low for 5 CLK periods to leave test mode, and TESTOUT holds its last level until the clear.

## Mode changes

TESTEN rising during a conversion aborts it without DONE. If the window was open, it stays open for one more CLK period with the conversion flag already down, so the OSC domain knows that the partial count is not a result and leaves COUNT alone. The aborted request is dropped. START edges that come in test mode are held and served by a conversion once test mode ends.

TESTEN falling closes an open window without loading COUNT only if GATE is still high when the GATE path is disarmed, 2 to 3 CLK periods after TESTEN falls. A GATE still high 3 CLK periods and one OSC period (92 us) after TESTEN falls therefore gives no result, and DONE stays low. A GATE that falls before the disarm ends its window as usual, loads COUNT and raises DONE until the path is disarmed.

## Stopped CLK

The FSM has no timeout, so a CLK that stops during a conversion freezes it where it is, with PWRUP high and the oscillator running. When CLK resumes, the conversion carries on from the same step and DONE rises once, as PWRUP falls. COUNT is still the number of OSC edges between the CLK edges that open and close the window.

| CLK stopped in | effect |
|---|---|
| settling period | the window opens later |
| count window | the window and the CHOP state in it last longer, and COUNT grows with them |
| half period before DONE | DONE rises later, COUNT is already loaded |

A stop inside the window gives a COUNT that is no longer f_osc x 2T and that weights one chopper state more than the other (about 458 counts instead of 183 for a 3 period stop at 3 MHz). A reading is therefore only valid if CLK runs through the window.

## Reset

RESETN low clears every flip-flop at once. PWRUP, CHOP, DONE and TESTOUT go low and COUNT goes to zero, and START edges are ignored. Each clock domain leaves reset through its own two-stage synchroniser, so the FSM resumes on the second CLK edge after RESETN rises and the OSC domain on its second OSC edge. The flip-flops clear on the falling edge of RESETN in simulation, so a testbench must drive RESETN high before it pulls it low.

## Clock crossings

| signal | from | to | scheme |
|---|---|---|---|
| START request | START | CLK | set flip-flop, two stages |
| TESTEN | pin | CLK, OSC | two stages, three in OSC for TESTOUT |
| window, conversion flag, GATE arm | CLK | OSC | two stages each, changed at least one CLK period apart |
| GATE | pin | OSC | two stages |
| OSC busy | OSC | CLK | two stages |
| OSC domain clear after an exit time-out | CLK | OSC | asynchronous clear, released after two OSC edges |
| request clear | CLK falling | START | asynchronous clear, gated by the settling state |

## Verification

benches/logic_tb.sv is a self-checking Icarus testbench around the real-number model of peltick_analog (model/peltick_analog.sv), which drives OSC. benches/logic.sh runs it twice and prints the sum of the failures as `failures = N`. The whole bench takes about 10 s.

The bench holds a bank of model instances at 2.08, 2.5, 3, 3.47 and 5 MHz (CHOP low), with eight start delays for each rate that step through one OSC period. Every conversion takes a random one of them, so OSC starts at a random phase of CLK. CHOP high runs the PTAT current 1% above CHOP low in the first run and 1% below it in the second, which also has its own seed and start delays.

| run | seed | CHOP-high current | start delays |
|---|---|---|---|
| chop_fast | 24601 | +1% | 0.088 us + k/8 OSC periods |
| chop_slow | 8191 | -1% | 0.088 us + (k + 0.5)/8 OSC periods |

Each COUNT is checked against the expected count, which is the CHOP-high time of the window at the CHOP-high frequency plus the rest at the CHOP-low frequency, within one count. It must also equal the edges that the synchronised window saw and the OSC edges between the window ends. The bench covers 1 us START pulses at many CLK phases, START held high, START at each point of a conversion, RESETN during a conversion and in test mode, consecutive GATE windows at the minimum low time at 2.08, 3 and 5 MHz, saturation, GATE high before arming, TESTEN falling inside a GATE that stays high until PWRUP has fallen and TESTEN rising inside a conversion. TESTEN is also taken low in test mode for 0.5, 1, 2, 3 and 4 CLK periods, and the two GATE windows after it rises again must each give a right COUNT and a DONE. For a stopped OSC, the selected model is powered down behind PWRUP in test mode, just after a TESTOUT fall and with CHOP high after one window. PWRUP must then fall within 8 CLK periods of TESTEN falling, with CHOP, DONE and TESTOUT low, and a conversion and a test-mode series with OSC running again must follow. CLK is also held for 3 periods at six points of a conversion (high as PWRUP rises, low while the request clears, low with CHOP high, high as CHOP falls, low before the window closes and high before DONE), with a START edge inside the first two stops.

Any unknown output counts as a failure from the first reset onward, in reset as well. The outputs are checked on every change and sampled every 50 ns.

Both ends of a window pass the same synchroniser depth, so a shorter synchroniser leaves every count right in a zero-delay simulation. The bench therefore checks the counter enable as well. It may change only on an OSC edge, and no sooner than the second OSC edge after the window, the GATE arm or GATE changed. The planted fault tests/faults/window_synchroniser_first_stage.patch takes the enable from the first stage of the window synchroniser, and only this check catches it.

benches/ctrl_cosim.spice puts the same RTL into ngspice through d_cosim for the transistor benches. Its inputs pass adc bridges with the threshold at half the supply (VDD/2), and PWRUP and CHOP reach the analog part through sky130_fd_sc_hd__buf_2 cells powered from VDDL.
