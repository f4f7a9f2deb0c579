# Design failures

Each failure met while bringing up the first circuit, with its cause and the fix now in the design.

## Start-up sink outran the sense copy
The first start-up sensed current with a PMOS copy of VG against an NMOS sink (W 0.42, L 20) whose gate sat on PWRUP. With the full supply on its gate the sink took 1.3 uA, more than the sense copy gave, so SU stayed low, the injector stayed on and the loop settled with 3.4 uA in the branches. Fix: the sink's gate moved off PWRUP (see the next entry).

## Operating point found the zero-current state
With the sink turned into an NGATE copy, SU floated in the zero-current state, the sense copy's leakage pulled it up and the injector turned off. ngspice's operating point then settled with VG at 1.73 V and no current. Fix: the sink's gate is VG, so SU is an inverter of VG. VG near VDD turns the injector on, and in normal operation VG is 0.3 to 0.65 V, far below the sink's threshold.

## Model bin with a negative Pclm
An nfet_01v8 of W 0.42 and L 20 stopped ngspice at the slow corner ("Pclm = -0.0043 is not positive"). Fix: W 0.5, L 20, which falls in a sound bin at every corner.

## OTA gain and systematic offset
The pfet_01v8_lvt pair at L 0.35 has an intrinsic gain near 10, and the first loop had 12 dB of DC loop gain. The tail was one W 9 device and the driver and loads were W 2, L 4 at different drain voltages, so the load current and the driver current differed by 6% and NGATE sat 0.8 mV from the load diode. That left 0.84 mV across the OTA inputs, which chopping cannot remove because its sign follows the loop, not the chopper. Fix: the tail is two branch-source units, the loads, driver and NGATE copies are W 16, L 4 in weak inversion, and the offset at tt fell to 48 uV at 27 C (42 to 56 uV over -40 to 125 C).

## OTA input pair in triode at fast, 125 C
With the pair's body on its source, the low-Vt pair at fast and 125 C needed only 0.08 V of source-gate voltage, and its drains sat on the 0.50 V load, 0.09 V below the tail. The OTA had no gain and the loop gain fell below 0 dB. Fix: the pair's body is tied to VDD, which raises its threshold and leaves 0.24 V across it.

## Phase margin of 45 degrees
With Cc at 3 pF the loop crossed near 850 kHz, and the VG node (about 1.5 pF of gate on 11 uS) put a pole near 1.1 MHz. The margin was 45 degrees at tt and 43 at slow. Fix: Cc is 5 pF (50 um square of MIM) and the start-up sense copy is smaller, which gives 57 to 62 degrees at every corner.

## OTA offset of 6 mV sigma
With W 8, L 0.35 the pair's offset was about 6.5 mV sigma in six tt_mm samples, and the two chopper states of one sample differed in frequency by up to 31%. The average stayed within 1% because chopping cancels it, but one test-mode window sees one state. Fix: W 32 (11 um2 a device), which halved the offset in the same six samples.

## Measure levels in a control block
The osc bench wrote `val={vdd/2}` inside `.control`, where ngspice does not expand parameters, so every period measure failed. Fix: the half-supply level is passed in with `.csparam`.

## Time reversal in the Icarus shim
In the conversion bench, ngspice rejected time steps after Icarus had already advanced, and the Icarus shim printed "time reversal" errors. signoff voids a run on such a line. The logic ran at 1 ps precision, and a rejected step of up to 2 ns was more than one tick. Fix: the logic's precision is 1 ns and the benches with d_cosim step at most 1 ns, so a rejected step never exceeds one tick.

## Conversion bench ended before DONE
The conversion bench first stopped at 175 us. The reset synchroniser and the START synchroniser each take two CLK edges, so PWRUP rose only on the fifth CLK rise (124 us) and DONE came at 231 us. Fix: the bench runs to 236 us. The idle part costs little.

## Trim error of 3.5 C at slow and fast
The first whole circuit met trim_error at tt (0.04 C) but gave 3.6 C at slow and 3.3 C at fast, with 4.6 C in one fast mismatch sample. Operating points of the bandgap alone showed that I_PTAT/V_CTAT kept its shape across corners (0.2 C at most), so the error came from the oscillator. The comparator's input device on VC sat in deep triode while VC was low, because its drain (the NMOS diode node, 0.65 to 0.70 V) was above its gate by more than a threshold. The ramp had to charge that channel every cycle: the INP port showed 110 fF (slow) to 180 fF (fast) at VC = 0, falling to 3 fF above 0.4 V, and the charge drawn up to the trip ranged from 4 fC (slow, -40 C) to 58 fC (fast, 125 C). That charge acts as a shift of the threshold that differs between corners, and a threshold shift changes the slope of ln f(T). Fix: the comparator's input pair has its n-well on VDD and its NMOS load is low-Vt, which keep the device out of triode, the gain stage is low-Vt to trip at the lower first-stage level, and the two middle stages of the delay chain are at L 0.5 instead of 1, which shortens the time added every period. In the tempco runs that found it, the error fell to 0.5 C at slow and 0.7 C at fast, and to 1.4 C in the worst of 10 mismatch samples at each corner.

## Loop bench operating point
With the oscillator running, the loop bench's operating point had no solution and ngspice fell back to a transient, so the small-signal loop was taken around whatever state that left. Fix: the loop bench holds VC at 0.35 V through a source, so the comparator rests in its waiting state and the operating point converges.

## OTA load made low-Vt alone
Making only the NMOS load, the driver and the NGATE copies low-Vt raised the loop gain at fast, 125 C, 1.7 V from 11.8 to 17.2 dB, but the OTA offset at 1.9 V grew to -131 uV. The driver's drain (VG, 0.60 V) now sat even further above the 0.39 V load diode. Fix: the load and the driver are cascoded from one bias line vb, so the driver's drain sits at the load's 0.17 V. The offset at fast, 125 C now moves by 5 uV between 1.7 and 1.9 V, against 179 uV before.

## Phase margin lost to the cascodes
The cascode node under the driver added a pole and cost about 6 degrees (47.8 at tt, 48.3 at fast). Fix: two R1 segments (about 17 kohm) in series with Cc put a zero near 1.9 MHz, which gives 65.9 degrees at tt and 63.9 in the worst of ten tt samples on the schematic. This replaces the margin figures of the entry "Phase margin of 45 degrees" above.

## Start-up: smaller Cc
With Cc cut to 40 by 40 um (3.2 pF), start-up at slow took 2.42 us against 2.35 us with 5 pF. NGATE reached the driver threshold sooner, but the current overshot by 272% and undershot by 51%, because the zero had moved up to 2.9 MHz. Fix: Cc stays at 5 pF.

## Start-up: two injectors and the smaller Cc
2.09 us at slow. The extra ringing of the 3.2 pF loop used up most of what the faster injection gained. Fix: keep 5 pF and strengthen the injector alone.

## Start-up: two injectors
1.91 us at slow, only 5% inside the 2 us goal. One injector had taken 1 us to lift NGATE from VSS to the driver threshold. Fix: three injector units, which give 1.76 us at slow, 1.41 us at tt and 0.96 us at fast on the schematic and carry below 0.1 pA once the loop runs.

## Met3 beside the V_CTAT capacitor
The first top-level wiring took each pad up to met3 and ran met3 into the channel. At the bipolar part's pad column that met3 came within 0.6 um of the filter capacitor's bottom plate, which breaks capm.2b and capm.11 (1.2 and 1.34 um). Fix: stubs leave the pads on met2 and only rise to met4 at the channel tracks.

## A channel stub across a part's inner wiring
With every channel stub on met2, LVS found ve1 merged into VSS. The VSS stubs start at pads set back 1.1 um from the MOS parts' left edges and crossed the parts' own met2 wiring on the way out. Fix: those two stubs run on met3 over the parts, and only pads on a part's very edge leave on met2.

## Ramp edge coupled into the branch nodes
With the core extracted, start-up at slow never settled within 2%, because the voltage across R1 dipped by 2.1% for about 1 ns at every ramp reset. The IPTAT line ran on met2 beside the da and db drops and across the ve1 and vr tracks, and its 0.8 V reset edge coupled about 0.14 fF into ve1 and 0.06 fF into vr. vr carries only tens of fF, so that was about 1 mV. Decoupling VGC at the comparator or VCP in the core did not change the dip. First fix: IPTAT left the cascode on met3 to the right, which cut the dip to 1.9%. But that met3 ran straight over the drain and sources of xmcb, and once the reset one-shot sharpened the edge the dip was back at 2.1% and the CI run of 12d5006 missed start-up at slow. Fix: IPTAT climbs on met4 over the ramp copy's own column and leaves above the part. The coupling into db and sb fell from about 0.1 fF to below 0.03 fF, the dip is 0.46%, and start-up is 1.66, 2.07 and 1.12 us at tt, slow and fast.

## Shape of f(T) moved with the passives and the supply
After the one-point trim, the crossings of passives against transistors left up to 1.6 C at 125 C (ff, 1.7 V, res and cap low, on the extracted core). Splitting the period into its terms (`make period-terms`) showed that the core's I_PTAT/V_CTAT kept its shape within 0.06 C and the ramp within 0.17 C. The 10.3 ns that every period spent in the comparator delay (3.4 ns) and in the reset (6.9 ns) did not scale with the ramp, and it gave 0.63 C of the 0.81 C at tt with low passives. The reset lasted until the comparator had released, so its length followed the comparator and the supply. Three attempts, each from `make crossings` or the same tempco runs, against a typical curve of the same circuit:
- The circuit after the OTA change (supply term at fast mostly gone) left 1.60 C at ff, 1.7 V, low passives and 1.11 C at ss, 1.7 V, low passives, with 0.80 C at tt with low passives.
- A reset one-shot from TRIP, NOR(delay1, delay4), with the three pulse stages at L = 1, cut tt with low passives to 0.63 C but raised the 1.7 V crossings to 1.98 and 1.55 C: the slow L = 1 stages made the pulse, and so the period, depend more on the supply.
- The same one-shot with L = 0.5 pulse stages (a pulse of about 1 ns) and the reset switch doubled to W = 8 gave 1.18 C at ff and 1.15 C at ss, both at 1.7 V with low passives, judged against a tt run of the same circuit at the same temperatures. This is the design now. The 1 C aim is still missed at those two crossings; the rest of the error is the comparator delay and the supply dependence of the chain, which a two-capacitor ramp that hides the reset, or a delay that tracks the ramp, would take out.

## Model read 2.3% fast
The first model bench at tt gave a model count of 171 against 167.15 from the transistors. Each ramp starts about 16 mV below ground, because the 8 um reset switch pushes its channel charge onto C_T as it opens, and the climb back to zero took 8.3 ns of every 365 ns period that the model did not have. First fix: the reset interval ran from TRIP until VC climbed back through zero, which is where the model's empty C_T starts; it now runs to where the mid-ramp line crosses zero (next entry). Where VC stays above zero the switch has left charge behind, which stays outside the model on purpose, so a weak reset switch shows as a model miss (planted fault reset_switch). With that first fix the model agreed within 0.50, 0.06 and 1.31% at tt, slow and fast.

## Transient steps of 1 and 2 ns
The conversion, test-mode and oscillator decks ran with a 1 ns maximum step and the tempco and model sweeps with 2 ns, so the 124 us of power-down before a conversion alone cost 124,000 steps. The CI run of 12d5006 took 51 min 44 s against the 30 minute aim. Fix: 5 ns maximum steps, with ngspice's truncation error still setting the steps at the edges. The oscillator bench at tt moved from 2.73834 to 2.73870 MHz (0.013%, about 0.03 C) and took 35 instead of 77 s; a conversion at tt took 419 instead of 808 s, a tempco point at tt 261 instead of 369 s, and start-up at slow stayed at 2.07 us. The comparator bench keeps its 0.2 ns step, because at 0.5 ns its delay at slow read 4.215 against 4.234 ns. The typical curve was made again at the new step.

## Tempco points still too long
With 5 ns steps a tempco point still took 240 s of CPU at tt, and the 33 points alone would fill 17 minutes of the 8 cores. Each temperature settled for 5.4 us after PWRUP and 2 us after the CHOP toggle, and counted four periods in each state. Counting two periods from 3.4 us after PWRUP and 1.5 us after the toggle cut a point to 180 s at tt and 138 s at slow. Against the longer timing, at tt and slow, no frequency moved by more than 0.007% and no error after trim by more than 0.014 C (`signoff sim ... tempco` on copies of 23994d5). The typical curve was made again with the same timing.

## Tempco samples below the counting window
The CI run of 6c72d97 ended `SIGNOFF FAIL` because seven of the thirty mismatch points of trim_error_mismatch gave no value. At slow and -40 C the oscillator runs at 1.49 MHz, 0.75 times the sweep's design frequency, and with two periods a state and no slack below that (least equal to periods) a sample whose CHOP-low state ran a little slower left only two rising edges in the window. Fix: a state is measured from as few as one whole period, which reaches down to 0.47 times the design frequency. In a settled simulation one period gives the same frequency as two to within 0.005% (tt and slow, against the four-period timing).

## Model read 1% fast at the fast corner
After the fix above the model still read 1.2% fast at fast and 0.4% at tt. Two terms were missing. The comparator's kickback ripples the filtered V_CTAT, and where the ramp meets it V_CTAT stands 1.1 mV (slow), 2.6 mV (tt) and 5.5 mV (fast) above its mean, so the ramp must climb that much further. And the mirror output recovers for a few nanoseconds after each reset, so the first millivolts of the ramp are slow. Fix: the bench measures that ripple at the crossing as the model's threshold offset (V_OFFSET), and where VC dipped below zero the reset interval runs to where the mid-ramp line crosses zero. The model then agreed within 0.094, 0.063 and 0.061% (CI, 74b57c8), and a reset switch that leaves charge on C_T (VC never below zero) still shows as a miss.

## Linearity record read -88 C
The first `make records` failed at tt and fast with a reading 130 C off. Each model constant had been fitted as a cubic in temperature, T_START too, and the cubic of a start time of about 0.1 us went negative between the nodes, so the model's oscillator started late and the count fell by half. Fix: T_START is the median of the simulated temperatures, and the model stops with an error when a current, voltage or capacitance is not positive or a time is negative.

## Test mode stuck in its exit
A TESTEN low of one CLK period left the FSM in TEST_EXIT with PWRUP high, GATE disarmed and DONE low for as long as TESTEN stayed high: TEST_EXIT left only on osc_quiet, and osc_busy held the synchronised TESTEN, which was high again. A stopped OSC never cleared osc_busy either, so only RESETN ended that exit, and the frozen OSC-domain flip-flops (GATE arm, open window, CHOP and DONE of test mode) would have acted on the next OSC start. Fix: TEST_EXIT goes back to TEST_SETTLE when TESTEN is seen high again, and after four CLK periods without osc_quiet it passes TEST_CLEAR, which clears the OSC domain (COUNT aside) with PWRUP still high and releases it after two OSC edges. The logic bench had 55 failures on the old RTL with the new cases and none after.

## OSC domain cleared in every IDLE
A first version of that fix held the OSC domain in its clear whenever the FSM was idle. A conversion that saw TESTEN at the end of its window passes through IDLE on its way into test mode, and the clear restarted the TESTOUT divider there, so the logic bench saw TESTOUT periods of 24 to 27 OSC edges. Fix: only TEST_CLEAR clears the OSC domain.

## Tempco counted a start-up that had not settled
At ff, 1.9 V with high resistors and capacitors and -40 C, tempco read a CHOP split of 0.96% that was no split at all: the CHOP-low state, counted from 3.5 us after PWRUP over one or two periods, was still starting up. The start-up kick leaves VG about 155 mV high, the OTA's tail copies the still low branch current and slews NGATE across Cc at 25 to 40 mV/us for about 3.3 us, and the first period within 0.02% of the final frequency starts 5.2 us after PWRUP. That point's error after trim read -1.46 C instead of -0.65 C, and nothing in the bench could show it. Fix: every counted state now compares the frequency over the second half of its periods with the first half and fails the run beyond 0.05% (a settled state reads up to 0.030% from the simulator's edge timing alone). The first state is counted from 6 us, four periods a state, down to two for a slow mismatch sample. The old timing reads 2.15% at that crossing and fails.

## Start-up over 5 us at a cold fast crossing
The settled-state check led to the start-up bench at ff, 1.9 V, -40 C with high resistors and capacitors, a crossing outside CI. Nominal start-up there is 4.03 us, and 8 of 30 mismatch samples take 5.05 to 7.04 us, past the specification's 5 us. The cause is the slew above: the OTA's tail current is a copy of the branch current that it is still raising, so NGATE climbs across the 5 pF Cc slowly. The same start-up took 5.33 us nominal at fs, 1.9 V, -40 C with high passives, which then became the lock's fourth corner, fs_cold. The mechanism and its fix are in the next entries.

## Injector released on the slow node
The injector sensed VG, and VG carries about 2 pF of long-L source gates on one branch current. At fs_cold the three injector units pushed about 13 uA into NGATE, which charged Cc directly, and VG moved only after the driver current was far past its final value. NGATE overshot to 0.87 V against 0.52 V, the branch current peaked at ten times its final value, the OTA drove NGATE back below its final value, and the current collapsed to a sixth of its final value with SU still high. The OTA then climbed back over Cc on a tail of about 0.3 uA. Before the fix (`make startup-samples` on 1dee9a2, draw 16) 17 of 30 samples at fs_cold and 7 of 30 at the cold fast crossing took over 5 us. Fix: the last entry below.

## Start-up released on VGC alone
Moving the sense inverter's PMOS to VGC, which follows NGATE within tens of nanoseconds, took the overshoot away, but VG then fell from VDD on the driver current alone, about 1.3 V across 2 pF at 1 uA. Start-up took 3.7 us at fs_cold, 2.5 us at fast and 3.7 us at ss, 1.7 V, 125 C with high passives (on a copy of the extraction with the devices changed, sense W 4, L 1). A VGC copy of the driver's size also left the inverter's NMOS, whose gate was on VGC too, strong against it at ff, 1.9 V, -40 C, where SU stayed at 0.83 V with current in the injector.

## VG pulled down by a PMOS
A PMOS from VG to VSS with its gate on SU stops at one PMOS threshold above ground. At 1.9 V and -40 C that is where the branch sources just begin to conduct, so VG was left at the onset and the driver still had to move it the rest of the way. Variants with this pull-down, on copies of the extraction, gave 1.2 to 2.8 us at fs_cold depending on where the sense inverter switched, a cliff that mismatch would cross. Read against the power-down state, the PMOS would also conduct there, because SU is low and VG is held at VDD, and the start-up bench cannot see that. Fix: an NMOS sink of about one branch current, gated by SU inverted and held off in power-down.

## Filter capacitor charged by a held-back branch current
With NGATE and VG moved quickly, ss at 1.7 V and 125 C with high passives still took 2.6 to 3.3 us. The V_CTAT filter capacitor hangs on VE1, so VE1 lagged VR by up to 0.3 V as the branches came up, the OTA read that as too much current and held NGATE back, and the capacitor then charged on the small current that the loop allowed. Fix: a PMOS from the injector's supply precharges VE1 while SU is low, and Q1 clamps it within a few tens of millivolts of V_CTAT. That crossing now takes 1.48 us.

## Sense inverter with both gates on VG
Keeping both devices of the sense inverter on VG, with the VG sink and precharge added, gave 7.0 us at fs_cold: the injector again ran until VG moved, with the overshoot of the first entry. Fix (the design now): the sense PMOS is on VGC (W 1.5, L 1) and the inverter's NMOS stays on VG, so SU stays low while the driver's copy still runs ahead of the branch current, and goes low again if VG rises. Five injector units, the VG sink (W 0.5, L 20) and the VE1 precharge (W 0.42, L 4) act while SU is low. Start-up on the extracted core is 1.56, 1.80, 1.10 and 1.15 us at tt, slow, fast and fs_cold, and 30 mismatch samples each at fs_cold and at the cold fast crossing take 1.02 to 1.45 us and 1.10 to 1.63 us (`make startup-samples` on 6efdd83, draw 16). The injector carries no current once settled, to the bench's resolution.

## Implant spacing in the redrawn start-up
The first drawing of the new start-up placed the reset NMOS 0.6 um from the long sink and the
two NMOS of the sub inverter 0.6 um apart. Their nsdm implants, each 0.125 um beyond its
diffusion, came 0.35 um apart against the 0.38 um of nsdm.1, which the kit's KLayout deck
flagged at both places. Fix: the sink and the inverter's reset NMOS moved 0.1 um further out.

## Injector current read through an ammeter
The first injector-current figure took the current of a copy of the injector through a 0 V source. The copy's gate and drain follow SU and NGATE, which ripple with every ramp, and their displacement currents of about 55 nA peak left up to 9 pA in a time average, so two mismatch samples read as a leaking injector. Fix: the bench reads the copy's channel current from the device itself, which holds no displacement current, and that is below 0.02 pA at every corner.

## Noise deck without a solution
The first `.noise` deck of the reading-noise record stopped with "Too many iterations without convergence" and "ac input not found": its input sources had no AC value, and the operating point of the powered-up core needs gmin stepping, which ran out of iterations. Fix: the sources carry an AC value and the deck sets `itl1=500 itl2=500`. The comparator's trip search steps the VC sweep coarsely (0.5 mV, then 5 uV), because each sweep point takes gmin stepping again.

## Flip-flop toggled with no TRIP in the simulation
The first two-capacitor ramp took its toggle from the kit's flip-flop (sky130_fd_sc_hd__dfrbp_1). The oscillator bench at tt, with its 5 ns steps, counted 2.02 MHz in one CHOP state against 3.02 MHz in the other. The accepted time points showed the flip-flop toggled and the capacitors swapped within one step of 0.8 ns, with TRIP never above 0.01 V, so the OSC edge and the comparator delay of that period were lost. At steps that long the latch, the comparator and the select switches settle together like a DC solution, and the latch's nodes move less charge than ngspice's chgtol, so the truncation check at its default trtol of 7 accepted the step. A hand-written transmission-gate flip-flop with junction areas did the same. Gear integration resolved every TRIP pulse of that run, but the tempco bench then lost TRIP pulses in four of the ten fs_cold samples and in one at slow (readings down to -111 C, or an unsettled state). trtol=3 resolved all five of those runs again (worst error after trim 1.37 C, every state settled within 0.024%), but ten samples at ff, 1.9 V with high R and C then lost TRIP pulses in two (samples 5 and 8 of CI's seeds, at -40 and -10 C). Fix: every deck that runs the oscillator sets trtol=2 (the configurations' spice options and the sweep decks), which resolved both, for about 15% more CPU than trtol=3. chgtol=1e-16 alone did not, and trtol=1 did at 34% more. The flip-flop stayed hand-written.

## Ramp current read through trapezoidal ringing
With trtol=3 and the trapezoidal rule, the model bench read the ramp current as 1.763 uA with CHOP low and 1.653 uA with CHOP high at tt, with both frequencies equal to 0.003%. The current into the ramp alternated between 1.36 and 1.81 uA from one time point to the next: the IPTAT node is small and sits between the mirror's cascode and the steering switch, and the trapezoidal rule leaves such a node ringing while the charge it delivers stays right. Fix: the ramp terms take the mean current while VC passes from 40% to 60% of V_CTAT, not one time point, and the model agrees within 0.36% at tt.

## Minimum-length PMOS leaking at 125 C
The first two-capacitor ramp drew its logic (flip-flop, phase generator) with L = 0.15 um. The powered-down current at fast (ff, 1.9 V, 125 C) rose from 3.1 nA to 752 nA against the specification's 200 nA. A pfet_01v8 of W = 1 um and L = 0.15 um leaks 193 nA there with its gate at the source, and one of L = 0.25 um 0.03 nA; the NMOS at L = 0.15 um leaks 0.2 nA. Fix: every PMOS of the ramp's logic is L = 0.25 um, and the powered-down current at fast is 4.0 nA.

## Chopped comparator kicking the bandgap
The comparator was chopped like the OTA: transmission gates (low-Vt, W 4 um) swapped VC and V_CTAT between the input devices on CHOP, and two more swapped the mirror's diode and node first, so the pair and load offsets changed sign between the count periods. Comparator delay stayed within 4.4 ns and the model within 0.36%, but each swap of the ramp capacitors now kicked the bandgap: the voltage across R1 dipped by 4.5% at fs_cold and 3.2% at ff, 1.9 V, -40 C for a moment every period, against 0.55% without the chopper. The start-up bench, which wants I_PTAT within 2% of its final value for good, then failed at fs_cold and at both cold fast crossings. The kick comes from VC's fall of about 0.75 V at the swap, which the chopper's switches and their gate lines carry over to V_CTAT. Not taken: the comparator is back to its unchopped form, and its offset stays a mismatch term (review runs, mismatch beyond the chopper).

## Comparator bench paired a trip with a ringing crossing
With trtol=3 and the two-capacitor ramp, the comparator bench read 1239 ns at slow. VC rings across V_CTAT for a fraction of a nanosecond as the capacitors swap, and the bench counted that as the crossing that the next trip belongs to, so it paired each trip with a crossing a period or two early. Fix: each trip is paired with the last crossing in the 30 ns before it (4.28 ns at slow then), and `review/period_terms.py` takes the last crossing before each trip the same way.

## Ramp copy swapped after the cascodes kicked VR
The first form of the swap that puts branch b and the ramp copy on the ramp in turn used the old branch swap's place, after the cascodes: transmission gates joined each cascode's drain to VR or to IPTAT. The off gate between IPTAT and the cascode that fed VR carried IPTAT's step at every swap of the ramp capacitors (about 0.6 V) onto VR. The voltage across R1 then moved by -2.6 to +3.9% every period at fs_cold (schematic core), and the start-up bench, which wants it within 2% for good, never settled. Fix: the swap moved under the cascodes, between the sources' drains and the cascodes' sources, where PMOS switches suffice at 1.4 V. IPTAT's step reaches VR only through two cascodes there, and the voltage across R1 stays within -0.8 to +0.7% after start-up at fs_cold and slow (extracted core, efda2e9).

## Comparator offset through its clamped first stage
With the load chopped, the comparator's offset was still 3.9 mV sigma (`make comp-offset`, efda2e9), and about half of it came from the second stage, not the pair. The clamp that holds node first under the trip point still conducts at the trip, so the first stage's gain from INP to node first is only 4.1 to 5.0 there, and XMgain's threshold and the clamp's levels reach the input divided by about 4. A narrower clamp or larger second-stage devices cut the offset by 10 to 50% but raised the delay at slow to 4.86 to 9.6 ns against the 5 ns limit. Not fixed: the clamp stays as drawn for speed, and the offset that remains is a mismatch term of the review runs.

## Planted fault that applied only with fuzz
The ramp-steering fault patch had been written against an earlier wording of the comments around the steering switches, and `git apply` refused it; it applied only through `patch` with a fuzz of 2, so a later edit near those lines could have moved it onto other devices unseen. Fix: the patch was made again from the present ramp, and it and the comparator fault now apply exactly.
