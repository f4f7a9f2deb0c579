Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it
by hand. A second reading of the plan and the specification added cases S1 to S4. Each
finding below names the case that fails, the fix that the design now carries (or why it
has none) and the bench or run that covers it. The figures of the runs are in
``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - critical
     - With CHOP high the OTA inputs and the diode-connected load were swapped but OTAOUT
       stayed on one drain, so in that state it sat on the diode node. The first stage lost
       its gain and its sign, and the loop lost control of I_PTAT.
     - A third switch set in peltick_ota puts OTAOUT on the drain that is not
       diode-connected in both states.
     - loop bench in both states, phase_margin takes the worse one; osc bench prints the
       frequency of each state.
   * - R2
     - critical
     - A threshold mismatch between the two branch sources adds a constant to delta-VBE
       outside the chopper (about 0.65 C per mV), and a weak-inversion ramp copy gives an
       error that goes as 1/T and survives the trim.
     - The branch sources are swapped on CHOP after their cascodes. Branch sources and the
       ramp copy are 4.5 um by 9 um (40.5 um2) at about 0.27 V overdrive.
     - trim_error_mismatch; the 10-sample tempco runs at tt with and without the swap.
   * - R3
     - critical
     - At slow, 1.7 V, -40 C the ramp climbs about 1.2 mV/ns, the PTAT tails lose a third
       of their current and a heavy first-stage node gave about 7 ns of comparator delay.
     - The comparator takes about 28 uA at 27 C with over 80% in its first stage, a clamped
       first-stage node near 22 fF and an input pair sized for 2.8 mV of offset sigma (4.9 mV
       for the whole comparator in 11 tt samples, scratch runs).
     - comparator_delay at every corner; active_current at tt.
   * - R4
     - critical
     - A model built from I_PTAT, V_CTAT and the comparator delay alone misses the
       capacitance that the comparator, the drains and the wires add to VC, and the reset
       interval, so it reads 5 to 10% high.
     - The model takes the effective ramp capacitance and the reset interval from the same
       corner's runs.
     - model_agreement at every corner, through the model bench (benches/model.py); pytest
       cases with a synthetic ramp of known slope, delay and reset width.
   * - R5
     - major
     - At fast, 1.9 V, 125 C minimum inverters in the delay chain, OSC buffer and local
       complements leak tens of nA each.
     - Every CMOS stage in peltick_analog uses L of 0.5 um or more or sits behind a
       PWRUP-switched device, and its input is held at a rail while powered down.
     - idle_current at fast from the osc bench, with the real chain and kit buffers.
   * - R6
     - major
     - A linear table evaluated only at its own nodes hides interpolation error (about
       1.3 C at 105 C).
     - The typical curve is a cubic in T of ln f/f(27 C), fitted to thirteen typical
       temperatures. Only -40 and 125 C are also tempco temperatures, and 27 C is not a fit
       point, so tempco at tt reads the curve between its nodes.
     - tempco at tt prints the fit residual; ``make records`` reads the model in 1 C steps.
   * - R7
     - major
     - At slow and -40 C one count is 1.85 C (``make records``), which the trim_error row
       (from settled frequency) cannot see.
     - The analog error budget is held to 3.5 C. S1 below changes how the reading is
       averaged.
     - conversion at slow; ``make records`` gives the reading error with COUNT quantisation
       at every degree and corner.
   * - R8
     - major
     - CHOP toggled on every clock edge inside a test-mode GATE, so a window saw one state
       or a toggle transient.
     - In test mode CHOP toggles only after a synchronised GATE fall.
     - logic_bench; testmode bench, whose GATE lies wholly in one state.
   * - R9
     - major
     - GATE counted the start-up burst when it rose with TESTEN, TESTEN falling mid-GATE
       stopped the oscillator with the counter enabled, and TESTOUT could be left high.
     - The GATE path is armed one CLK period after PWRUP rises, TESTEN falling holds PWRUP
       until the OSC domain has closed the window, and TESTOUT is gated by the
       synchronised TESTEN with its divider cleared outside test mode.
     - logic_bench sequences; the testmode bench raises GATE before TESTEN.
   * - R10
     - major
     - A 1 us START pulse was missed by a 30.5 us clock, and a stale DONE handed back the
       old COUNT.
     - An asynchronous set flip-flop catches the START edge and clears DONE at once.
     - logic_bench with short START pulses at many clock phases, START held across DONE and
       START during a conversion.
   * - R11
     - major
     - Separate tempco transients and faults that rerun mismatch rows took CI past
       30 minutes.
     - One ngspice process a tempco point loops over the temperatures, each from its
       operating point with CHOP toggled inside it.
     - CPU seconds per oscillator period and per bench from the full sign-off run.
   * - R12
     - major
     - R1 at the low resistor corner shifts V_EB by about 5.5 mV, which leaves 0.9 C after
       trim.
     - The budget carries 0.9 C for it.
     - trim_error at fast and slow.
   * - S1
     - major
     - A conversion starts the oscillator from reset one clock period before the window,
       so every conversion sees the same phase and averaging does not dither the last
       count. With one count of trim error at 27 C and one in the reading, the total can
       pass 5 C.
     - The tester's trim reads four test-mode GATE windows of 0.5 ms, two in each chopper
       state, and the budget carries one full count a reading. The datasheet gives the
       procedure.
     - ``make records`` runs the tester's windows through the model with the RTL at each
       corner and reads every degree from one conversion.
   * - S2
     - major
     - The tempco bench took its trim from a 27 C run at the corner's own supply, so a
       frequency shift with supply was absorbed into the gain factor.
     - tempco first simulates 27 C at 1.8 V with the same process and mismatch draw, takes
       k from it, and then evaluates all eight temperatures at the corner's supply.
     - trim_error and trim_error_mismatch at slow (1.7 V) and fast (1.9 V).
   * - S3
     - major
     - Test mode defined no point at which COUNT is valid, nor a minimum GATE low time, so
       a tester could read a running counter or skip a chopper state.
     - COUNT is loaded in the OSC domain after each synchronised GATE fall and DONE marks
       it. The minimum GATE low time is 6 us, which covers the synchroniser and 5 us of
       settling after the CHOP toggle.
     - logic_bench with consecutive 10 us GATE windows; testmode bench.
   * - S4
     - minor
     - A START edge during a conversion left it open whether DONE should rise at the end
       of that conversion.
     - DONE stays low from any START edge until the conversion that serves it ends. An
       edge in the settling period is served by the running conversion, whose window
       opens after it; an edge in the window or the hold ends that conversion without
       DONE and starts another.
     - logic_bench.

The review found the following sound, and the benches bear it out: the frequency at
typical, V_CTAT between 0.50 and 0.81 V, the loop's polarity through the NMOS driver, OTA
and mirror headroom at slow and cold, the ramp top against the cascoded mirror, the reset
residue, the window synchroniser, the counter's range and offset cancellation by chopping.

Review of the first circuit
---------------------------

The first whole circuit met every transistor row, and was then read again and run outside CI
at the crossings that the specification's ranges allow, before its core was drawn. The cases
below are margins and shape errors that extraction, a tester or a customer's supply would
expose. C2 also changed the OTA, so its new topology went through the same kind of reading:
headroom at slow, 1.7 V, -40 C, the new pole of the driver cascode, and power-down of every new
branch. The figures are in ``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - major
     - The shape of f(T) moved with process, supply and passives, so a one-point gain trim
       left up to 1.94 C at 125 C (ff, 1.7 V, res and cap low). The core's I_PTAT/V_CTAT kept
       its shape. About 10 ns a period spent in the comparator delay and the reset did not
       scale with the ramp, and the reset waited for the comparator to release.
     - The reset is a one-shot of three chain delays from TRIP, so the ramp restarts while the
       comparator recovers, and C2 took out most of the supply term at fast. Out of reach after
       three attempts: 1.18 C remains at ff, 1.7 V, low passives, against the 1 C aim.
     - ``make crossings`` and ``make period-terms``; the tempco rows at every corner.
   * - C2
     - major
     - At ff, 125 C, 1.7 V the loop gain fell to 11.8 dB with 0.17 V across the OTA pair, and
       the OTA's systematic offset swung from +112 to -67 uV between 1.7 and 1.9 V, which
       moved the reading at fast by up to 1.2 C.
     - Low-Vt NMOS load and driver, both cascoded from one bias line vb fed by a VGC copy, so
       the driver's drain sits at the load's voltage; two R1 segments in series with Cc.
     - loop bench at every corner and at ff, 125 C, 1.7 V; tempco at fast with both supply ends.
   * - C3
     - major
     - The worst of ten tt samples of the loop bench gave 49.5 degrees before any extracted
       wiring.
     - The zero resistor in series with Cc adds about 18 degrees.
     - loop bench with ten tt samples on the extracted core.
   * - C4
     - minor
     - The 2 us start-up goal was missed at tt (2.71 us) and slow (3.49 us).
     - Three injector units lift NGATE in time at slow; Cc stays at 5 pF.
     - startup at every corner; three attempts in ``doc/failures.md``.
   * - C5
     - minor
     - Every tempco transient began from ngspice's transient fallback of the operating point,
       and the test-mode deck repeated the body of the conversion deck.
     - Each temperature starts powered down with a real PWRUP edge through the kit buffer, and a
       fallback now fails the run. Both count decks include ``benches/macro.spice``.
     - tempco at every corner; the sweep's pytest cases.

Review of the signed-off circuit
--------------------------------

The circuit that first ended ``SIGNOFF PASS`` in both configurations was read again as a chip
team would receive it: netlists, waveforms and mismatch runs, the datasheet against the RTL,
the logic in Icarus, and crossings that CI does not run. No circuit fault broke a row. The
cases below are what a new user, a tester or an integrator would have met.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - major
     - ``make conversion``, the README's first command, stopped on a fresh clone because it
       did not build the extracted core that its bench simulates.
     - The target depends on the layout and its extraction.
     - ``.ci/run`` runs ``make conversion`` on the clean checkout before ``make test``.
   * - D2
     - major
     - TESTEN low for under about three CLK periods and then high again left the FSM in
       TEST_EXIT with PWRUP on, GATE disarmed and DONE low for as long as TESTEN stayed
       high, and a stopped OSC left only RESETN to end the exit.
     - TEST_EXIT returns to TEST_SETTLE when TESTEN is seen high again. After four CLK
       periods without the OSC domain going quiet, TEST_CLEAR clears that domain (COUNT
       aside) with PWRUP still high, so PWRUP falls within 8 CLK periods of TESTEN.
     - logic_bench: TESTEN low for 0.5, 1, 2, 3 and 4 CLK periods, each followed by two GATE
       windows that must give results, and OSC stopped in test mode, which must reach IDLE
       within 8 CLK periods (55 failures on the old RTL, none now); the flow rows on the new
       RTL.
   * - D4
     - major
     - tempco counted each CHOP state over one or two periods from 3.5 us after PWRUP and
       1.5 us after the toggle, and nothing showed that the frequency had settled. At ff,
       1.9 V, high passives and -40 C the CHOP-low state was still starting up, which read as
       a 0.96% CHOP split and moved that point's error after trim from -0.65 to -1.46 C.
     - Every counted state compares its frequency over the second half of its periods with
       the first half and fails the run beyond 0.05%, with the worst printed as
       settling_pct. The first state is counted from 6 us (that crossing settles by 5.2 us),
       four periods a state.
     - settling_pct in every tempco run of CI (worst 0.030% in CI, b23f577); pytest cases
       with drifting and settled records in both orders; ``make crossings``, where the old
       timing reads 2.15% and fails.
   * - D5
     - major
     - The datasheet gave one-corner figures as minimum and maximum, let a tester trim from
       TESTOUT, left DONE's domains, the sampling of COUNT, START, CLK, RESETN and the test-mode
       exit unstated, had no noise, insertion or CLK term in its budget, and carried stale
       lines (one count at slow, the model's defaults, the curve's points, the bridge
       threshold, the PWRUP edge in the count decks, the crossings of 5a0dfb2).
     - The electrical table spans the three corners in every row, from the benches that print
       each figure; the pins, timing, trim and budget sections say what a chip team needs; the
       budget gains a measured conversion term, a noise estimate, the insertion temperature
       and CLK; the layout picture has a scale bar, part outlines and the drawn area.
     - ``doc/results.py`` from the CI run; ``make conversions`` (ten conversions, within one
       count, settling up to 0.134 counts); ``make noise`` (0.041 to 0.060 counts sigma);
       ``make crossings`` on 7eb44c5, which also found start-up at ff, 1.9 V, -40 C with high
       passives over 5 us in mismatch samples (pending).

Review of the start-up at every corner
--------------------------------------

The tempco bench's settled-state check found a start-up over 5 us at a cold fast crossing, and
the kit's fs process at 1.9 V, -40 C with high passives then gave 5.33 us without mismatch. That
point is now the lock's fourth corner, fs_cold, at which every row that runs at every corner is
judged, trim_error_mismatch with its ten samples too. The start-up was traced on node waveforms
of the extracted core there, and the datasheet's error budget was read against the crossings of
the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - E1
     - critical
     - At fs_cold the three injector units charged Cc directly through NGATE while the
       inverter that releases them watched VG, which carries about 2 pF of source gates on one
       branch current. NGATE overshot to 0.87 V against 0.52 V, the branch current peaked at ten
       times its final value and then collapsed to a sixth of it with the injector off, and the
       OTA climbed back over Cc on a tail of about 0.3 uA: 5.33 us nominal, and 17 of 30
       mismatch samples over 5 us (3.88 to 7.94 us). The 2 us stretch was missed at slow
       (2.071 us, C7 of the next review).
     - The sense PMOS of the inverter is on VGC, which follows NGATE within tens of
       nanoseconds, and its NMOS stays on VG, so SU stays low while the driver's copy runs ahead
       of the branch current and goes low again if VG rises. While SU is low, five injector
       units lift NGATE, an NMOS sink of about one branch current pulls VG down, and a PMOS
       precharges VE1 and with it the V_CTAT filter, which Q1 clamps near V_CTAT. The sink's gate
       is SU inverted and held low in power-down. Every start-up device is off once the loop runs,
       and the start-up bench prints the injector's current, which must stay under 1 pA.
     - startup_time and startup_time_stretch at the four corners: 1.56, 1.80, 1.10 and
       1.15 us; ``make startup-samples`` (30 samples each at fs_cold and at the cold fast crossing,
       1.02 to 1.63 us); the start-up sweep over every process, supply end, temperature end
       and passive corner in the review runs; idle_current, phase_margin and comparator_delay
       at every corner.
   * - E2
     - major
     - The datasheet's budget of one reading (4.07 C against 5 C) took its settled term from
       CI's corners alone and added the worst of each term wherever it fell. With ten mismatch
       samples at ff, 1.9 V with high passives the settled error after trim reaches 3.17 C at
       125 C, and the same sum of worst terms is 6.55 C. The noise term at slow was 0.19 C
       instead of 0.23 C, and the settling term came from samples whose CHOP split reached 36%
       against CI's 47%.
     - The budget is summed at one temperature on one part, the way a reading is taken, with
       the counted terms at that temperature's count size (``review/budget.py``, ``make
       budget``), and the sum of worst terms is given beside it. Settling comes from twenty
       conversions at slow whose splits reach 45%, scaled to CI's 47%. At CI's corners and
       samples the sum reaches 4.54 C. At the crossing it reaches 4.99 C in one of ten samples,
       with no margin, so a reading there can miss 5 C: the datasheet says so under its
       limitations, and the case stands in ``signoff/pending`` until the oscillator's shape and
       mismatch terms are cut.
     - ``make budget`` on 6efdd83 (the sign-off of 6efdd83 and ten samples at the crossing);
       ``make conversions`` samples of draws 5 and 6 at slow; ``make crossings`` on 6efdd83.

Review of the oscillator accuracy
---------------------------------

With the start-up mended at every corner, the error after trim was read against its causes:
the shape of f(T) at the crossings of the specification's ranges, one device group's mismatch
at a time, the reset of C_T at every corner, and the start-up stretch goal.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C6
     - major
     - The one-shot ramp added 10 to 11 ns to every period that does not scale with the ramp
       (comparator delay 3.3 ns, then 7 to 9 ns until the reset had emptied C_T and the ramp was
       back on its line), and the comparator's input drew a charge from VC that grows with
       temperature at fast. Low passives shorten the ramp and high passives lengthen it, so the
       curve rotated: 2.12 C after trim at ff, 1.9 V with high passives, and 0.96 to 1.73 C at
       four more crossings.
     - Two timing capacitors in turn. TRIP toggles a flip-flop whose non-overlapping phases
       hand the ramp current and the comparator's input to the other capacitor, which has been
       held empty for a whole period, so the reset leaves the period. VC and IPTAT come back to
       the threshold every period, so their charge returns to the next capacitor and the
       comparator's input charge leaves C_eff. The added time is now 3.5 to 4.3 ns, nearly all
       comparator delay. The model gains the start voltage and the switch-over in place of the
       reset interval.
     - ``make crossings`` on d17b64c: every crossing within 0.68 C (ss, 1.7 V, low passives);
       ``make period-terms`` on d17b64c; trim_error at the four corners (0.31 C at worst,
       sign-off, a9e0ae3).
   * - C7
     - minor
     - The 2 us start-up stretch goal was missed at slow (2.071 us).
     - Met since the start-up rework of E1 (1.80 us at slow). The two-capacitor ramp and the
       swap of branch b and the ramp copy do not move it: 1.55, 1.82, 1.05 and 1.17 us at tt,
       slow, fast and fs_cold (sign-off, efda2e9). The crossing at ss, 1.9 V, -40 C with high
       passives takes 2.19 us (2.17 us on 6efdd83), outside the lock's corners.
     - startup_time_stretch at the four corners; the start-up benches and the 40-point start-up
       sweep of ``make crossings`` on efda2e9 (1.39 to 1.51 us at its three crossings).
   * - C8
     - major
     - Chopping leaves the comparator's offset, the ramp copy's mismatch against the branch
       sources and the PNPs' mismatch in the count. With one device group's mismatch at a time
       (CI's ten seeds at tt and fast on 528fd19), the ramp copy gives 0.27 to 0.29 C rms after
       trim, the PNPs 0.21 to 0.23 C, the comparator 0.12 C at -40 C and 0.29 C at 125 C, the
       branch sources 0.15 to 0.18 C and the rest under 0.12 C each. The 16% rms CHOP split is
       the OTA's input pair (17.5% of it at 27 C), which the chopper removes from the count.
     - Fixed in the third of three attempts. First, a comparator chopped like the OTA cut its
       own term to 0.08 C rms, but each swap of the ramp capacitors then kicked I_PTAT by 4.5% at
       fs_cold and the start-up row failed, so it was not taken. Second, the comparator's NMOS
       mirror swaps its diode on CHOP (switches on the load's drains only): the offset fell from
       4.63 to 3.92 mV sigma, with 0.1 ns more delay; the pair and the second stage, which the
       clamped first stage's gain of about 4 passes on, are what is left, and larger devices
       there cost up to 1.4 ns of delay at slow. With it alone CI's samples reached 1.18 C.
       Third, branch b's source and the ramp copy change places on CHOP under the cascodes of
       the drawn core, so the ramp runs on each in turn and the copy's mismatch leaves the
       count; branch a's mismatch against their mean is left, divided by ln 8. The bandgap's
       part fell from 0.44 to 0.31 C rms in 100 samples. Swapped after the cascodes instead, the
       same idea kicked VR at every capacitor swap and failed start-up.
     - trim_error_mismatch at the four corners: forty samples within 0.99 C (sign-off,
       efda2e9), against 1.36 C on a9e0ae3; ``make comp-offset`` and ``make bgr-mismatch`` on
       efda2e9; ``make crossings`` on efda2e9 (every crossing within 0.64 C); the review runs'
       sections on the three attempts; the failure notes on the chopped comparator and on the
       swap after the cascodes.
   * - D6
     - minor
     - The one-shot's reset pulse was 0.46 ns at ff, 1.9 V, -40 C against the 1 ns its comment
       claimed, which a drawn reset line would have shortened further.
     - Each capacitor is held in reset for the whole period in which the other one ramps: at
       least 147 ns (fast), and it is let go at 1.0 to 1.5 mV below VSS (the reset switch's own
       charge). The oscillator bench prints both at every corner it runs.
     - reset_ns and release_mv of the oscillator bench at the four corners (a9e0ae3) and at
       three crossings (8823994).
   * - D7
     - minor
     - The curve table held 7eb44c5's values, not efda2e9's csv, and TESTEN falling inside a
       GATE was said never to load COUNT.
     - Table typed from the csv. The sentences name the disarm.
     - No test.
