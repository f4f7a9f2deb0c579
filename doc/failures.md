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
The conversion bench first stopped at 175 us. The reset synchroniser and the START synchroniser each take two CLK edges, so PWRUP rose only on the sixth CLK rise (124 us) and DONE came at 231 us. Fix: the bench runs to 236 us. The idle part costs little.

## Trim error of 3.5 C at slow and fast
The first whole circuit met trim_error at tt (0.04 C) but gave 3.6 C at slow and 3.3 C at fast, with 4.6 C in one fast mismatch sample. Operating points of the bandgap alone showed that I_PTAT/V_CTAT kept its shape across corners (0.2 C at most), so the error came from the oscillator. The comparator's input device on VC sat in deep triode while VC was low, because its drain (the NMOS diode node, 0.65 to 0.70 V) was above its gate by more than a threshold. The ramp had to charge that channel every cycle: the INP port showed 110 fF (slow) to 180 fF (fast) at VC = 0, falling to 3 fF above 0.4 V, and the charge drawn up to the trip ranged from 4 fC (slow, -40 C) to 58 fC (fast, 125 C). That charge acts as a shift of the threshold that differs between corners, and a threshold shift changes the slope of ln f(T). Fix: the comparator's input pair has its n-well on VDD and its NMOS load is low-Vt, which keep the device out of triode, the gain stage is low-Vt to trip at the lower first-stage level, and the two middle stages of the delay chain are at L 0.5 instead of 1, which shortens the time added every period. In the tempco runs that found it, the error fell to 0.5 C at slow and 0.7 C at fast, and to 1.4 C in the worst of 10 mismatch samples at each corner.

## Loop bench operating point
With the oscillator running, the loop bench's operating point had no solution and ngspice fell back to a transient, so the small-signal loop was taken around whatever state that left. Fix: the loop bench holds VC at 0.35 V through a source, so the comparator rests in its waiting state and the operating point converges.
