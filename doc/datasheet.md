# peltick datasheet

peltick is a temperature-to-count sensor macro for SKY130. A bandgap core makes a PTAT current and
a CTAT voltage from one 1:8 pair of PNPs. The current charges a MIM capacitor up to the voltage,
where the comparator hands the current to a second capacitor, held empty until then, and the
first one is reset while the second ramps. The oscillator runs faster as the die gets warmer. The
control logic powers the analog part for one reference-clock period of settling, counts
oscillator edges over the next two periods and powers down again, so no analog branch draws
current between readings. Between the two count periods CHOP swaps the bandgap OTA's inputs, the
comparator's load, and the ramp's current source between one branch source and the ramp copy,
which averages their offsets and mismatch out of COUNT to first order. One conversion gives a 12-bit COUNT
of about 184 at 27 C (typical, sign-off, efda2e9). A production tester stores one gain factor for each part, and the
temperature is read through a fixed typical curve.

```
 VDD, VSS ---+----------------------------------------------+
             |   peltick_analog                             |
             |   bandgap core, chopped OTA, mirror          |
   PWRUP --->|      | I_PTAT            | V_CTAT            |
   CHOP  --->|      v                   v                   |
             |   C_T A, C_T B --> comparator --> toggle, swap ----> OSC
             +----------------------------------------------+      |
                                                                   v
 CLK, RESETN, START, TESTEN, GATE --> peltick_ctrl --> COUNT[11:0], DONE, TESTOUT
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | | 1.7 to 1.9 V, one supply for the analog part and the logic |
| VSS | supply | | ground |
| CLK | input | CLK | 32.768 kHz reference clock; it must run through every conversion |
| RESETN | input | asynchronous | reset, active low; clears the logic and powers the analog part down at once; must be held low while VDD ramps up |
| START | input | asynchronous | a rising edge requests one conversion; START clocks a flip-flop, so it must be glitch-free (pulses of 1 us are simulated) |
| TESTEN | input | asynchronous | test mode: the analog part stays on and GATE sets the count window |
| GATE | input | asynchronous | count window in test mode; ignored otherwise |
| COUNT[11:0] | output | OSC | last result, valid while DONE is high; saturates at 4095 |
| DONE | output | CLK, OSC and START | high from the end of a conversion (or of a test window) until the next START edge (or GATE rise, or TESTEN falling) |
| TESTOUT | output | OSC | oscillator divided by 16 in test mode, low otherwise; shows the present CHOP state only |

PWRUP, CHOP and OSC are internal nets between peltick_ctrl and peltick_analog.

DONE is combined from flip-flops on both CLK edges, on OSC and on START, so it is asynchronous
to every clock of the host. It must pass a two-stage synchroniser in the host's clock domain,
and COUNT is read once the synchronised DONE is high. COUNT never changes while DONE is high.
In test mode COUNT and DONE change on the same OSC edge, which the synchroniser's extra stage
covers.

RESETN must be held low while VDD ramps up and until VDD is within its range, because the
flip-flops power up in unknown states. It may be released with CLK running or stopped.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V |
| die temperature | -40 | 27 | 125 | C |
| CLK frequency | 32.735 | 32.768 | 32.801 | kHz |
| CLK duty cycle | 30 | 50 | 70 | % |
| GATE high time in test mode | 10 | 500 | 4095 / f_osc | us |
| GATE low time in test mode | 6 | | | us |

GATE windows of 10 us (transistor benches) and 0.5 ms (model records) are the ones simulated;
the upper bound keeps COUNT below its saturation at 4095.

The count window is two CLK periods, so an error in CLK's frequency enters every reading as a
gain error, while the trim uses the tester's own time base. The curve's slope is 0.516 to
0.590% per C, so 0.1% of CLK error (the range above) reads as 0.17 C at -40 C and up to 0.19 C
at 75 C. A watch crystal of 100 ppm costs 0.02 C. The logic needs the high phase of CLK to last
at least five OSC periods, because COUNT is loaded in the OSC domain between the rising CLK edge that
closes the window and the falling edge that lowers PWRUP. At the slowest oscillator that the
benches have seen (1.16 MHz, one CHOP state of a mismatch sample at slow and -40 C in the
sign-off of 6efdd83) that is 4.3 us, and a 30% duty cycle leaves 9.2 us.

## Electrical characteristics

Typical is the tt corner (1.8 V, 27 C). Minimum and maximum are taken over the four corners of
the sign-off (tt; slow, ss at 1.7 V and -40 C with high R and C; fast, ff at 1.9 V and 125 C
with low R and C; fs_cold, fs at 1.9 V and -40 C with high R and C, where start-up is slowest)
and, where the row says so, over ten fixed-seed mismatch samples at each corner. Three rows are
judged by the specification at one corner only, and their minimum and maximum still span the
four corners,
from the same benches: the frequency at 27 C comes from the tempco bench at 27 C with each
corner's process, passives and supply, and both currents from the oscillator bench at each
corner's own temperature. "Extracted core" means peltick_bgr as drawn and extracted
(capacitance only) with peltick_comp and peltick_ramp on their schematics; "model" means the
real-number model with the RTL.

<!-- electrical begin: generated by doc/results.py -->
| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| oscillator frequency, 27 C | 2.337 | 3.02 | 4.018 | MHz | extracted core |
| error after one-point trim, settled frequency | 0.0169 | 0.0169 | 0.2896 | C | extracted core |
| the same, ten mismatch samples a corner | 0.0426 |  | 0.9912 | C | extracted core |
| error before trim (reported, never binding) | 0.0111 | 0.0111 | 53.78 | C | extracted core |
| comparator delay | 3.076 | 3.557 | 4.353 | ns | extracted core |
| start-up, PWRUP to I_PTAT within 2% | 1.045 | 1.548 | 1.817 | us | extracted core |
| bandgap loop phase margin, both CHOP states | 66.61 | 66.61 | 73.03 | deg | extracted core |
| analog current, powered down | 0.6099 | 0.7292 | 3.959 | nA | extracted core |
| analog current, converting | 23.95 | 36.12 | 54.27 | uA | extracted core |
| energy a conversion, analog part | 4.478 | 6.945 | 11.01 | nJ | extracted core |
| test-mode COUNT against f x 10 us | 0.1349 | 0.2013 | 0.9715 | count | extracted core, logic in d_cosim |
| conversion COUNT against f x 2 CLK periods | 0.188 | 0.319 | 0.461 | count | extracted core, logic in d_cosim |
| model COUNT against the transistors' | 0.1761 | 0.3604 | 0.5277 | % | model against extracted core |
| reading error after the tester's trim, one conversion | 1.16 | 1.16 | 1.48 | C | model |
| settled error after the tester's trim | 0.17 | 0.17 | 0.35 | C | model |

Every row but the last two is from sign-off, efda2e9; the last two are worst absolute values over -40 to 125 C in 1 C steps at each corner, from make records on efda2e9. The sign-off runs the oscillator bench only at tt and fast, so both currents and the energy at slow and fs_cold are from a signoff sim of the osc bench on efda2e9.
<!-- electrical end -->

A reading error is the error of a temperature read from one conversion's COUNT after the
tester's trim, and it holds the count quantisation. The settled error after trim is the part
from the analog circuit alone.

## Conversion timing

```
 START   __/‾\_____________________________________________________________________
 CLK     _|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__
 PWRUP   _____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
 CHOP    ____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________
 window  ____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________
 DONE    ‾‾\__________________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 COUNT   ==old=================================================X=====new============
              |<- 2 to 3 T ->|<-   T   ->|<-   T   ->|<-   T   ->|T/2|
                             settling      CHOP high   CHOP low
```

| event | time |
|---|---|
| DONE falls | at the START edge |
| PWRUP rises | on the third rising CLK edge after the START edge |
| count window | from T to 3T after PWRUP rises, CHOP high in the first period and low in the second |
| COUNT loaded, then DONE rises and PWRUP falls | 3.5 T after PWRUP rises (106.8 us) |
| START edge to DONE, idle | 5.5 to 6.5 T (168 to 198 us) |
| START edge to DONE, worst | 7.5 T (229 us), for an edge just after the count window opens |

COUNT is the number of oscillator edges between the CLK edges that open and close the window,
so it equals f_osc times 2T to within one count. It may be read from DONE rising until the next
START edge, and it holds its value until the next result is loaded.

A START edge in the settling period is served by the running conversion. An edge during the
count window, or in the half period after it, lets that conversion end without DONE, and a new
conversion follows at once, so DONE always rises for a result counted after the last edge. The
worst case is an edge just after the window opens. The running conversion ends 3 T later and
the new one takes 4.5 T more, so DONE rises 7.5 T after the edge. START held high starts
nothing more. RESETN low aborts everything at once, with COUNT cleared.

CLK must run through a conversion. If it stops, the logic waits with the analog part on and
finishes once CLK resumes. A stop inside the window gives a longer window, with one CHOP state
counted longer than the other, so that COUNT is not a valid reading.

## Test-mode timing

```
 TESTEN  __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 PWRUP   ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 GATE    _________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾
 CHOP    __________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
 DONE    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________/‾‾‾‾‾‾\_____________/‾‾‾‾‾‾\___
 COUNT   ==========================================X===window 0=========X==window 1=
         |<- at least 5 T (153 us) ->|              |<-6us->|
```

| event | time |
|---|---|
| first GATE rise | at least 5 CLK periods (153 us) after TESTEN rises |
| DONE falls | 2 to 4 OSC periods after GATE rises |
| COUNT loaded, DONE rises | 3 to 5 OSC periods after GATE falls |
| CHOP toggles | 2 to 4 OSC periods after GATE falls |
| GATE low time | at least 6 us, for the bandgap to settle after the CHOP toggle |
| PWRUP falls after TESTEN falls | within 6 CLK periods (183 us), or 8 (244 us) if OSC has stopped |
| TESTEN low time that always ends test mode | 4 CLK periods (122 us), or 5 if OSC has stopped |

Each window's COUNT is the number of oscillator edges while GATE was high, within one count of
f_osc times the GATE width, and it is read after DONE rises. The first window after TESTEN rises
sees CHOP low, and CHOP toggles after every window, so consecutive windows see opposite chopper
states. A GATE that is already high when the path is armed is ignored until it falls and rises
again. TESTEN falling inside a GATE closes the window without a result if GATE is still
high 3 CLK periods and one OSC period (92 us) later, because the GATE path is disarmed 2 to 3
CLK periods after TESTEN falls. A GATE that falls before the disarm ends its window as usual,
loads COUNT and raises DONE until the path is disarmed. TESTOUT runs at f_osc /
16 while TESTEN is high. It follows the present CHOP state only, so it serves to see that the
oscillator runs, not to trim.

DONE in test mode belongs to the GATE windows. It falls when PWRUP rises after TESTEN, falls
again when each window opens and rises when that window's COUNT is loaded. When the GATE path
is disarmed, 2 to 3 CLK periods after TESTEN falls, DONE goes low and stays low until the next
conversion ends, while COUNT keeps the result of the last window that closed before the
disarm. No minimum TESTEN low time is needed. A low that fewer than
four rising CLK edges see leaves test mode on: the logic goes back through one CLK period of
settling with PWRUP high throughout, CHOP starts low again, and the first GATE must then rise
at least 5 CLK periods after TESTEN rose again. If OSC has stopped in test mode, the logic
gives up waiting for it after four CLK periods, clears the OSC side and lowers PWRUP.

## Trim at the tester

Each part is trimmed once, at one insertion temperature, and one number is stored off-chip.

1. Hold the die at the insertion temperature T0, which the handler knows to better than the
   accuracy wanted (27 C is the design's trim point). Supply 1.8 V, run CLK, hold RESETN high
   and keep START quiet for the whole trim, because a START edge in test mode is held and
   served by a conversion once TESTEN falls.
2. Raise TESTEN and wait at least 5 CLK periods (153 us).
3. Apply an even number N of GATE windows of t_G = 0.5 ms each (N = 4 is the design case), with
   at least 6 us low between them. Read COUNT after each DONE rise. The windows alternate
   between the two CHOP states, and only an even number cancels the chopped offsets.
4. Take f_T0 = (COUNT_1 + ... + COUNT_N) / (N t_G). At 27 C a window holds about 1514 counts
   (typical, make records on efda2e9), so four windows resolve f to 0.02% (0.04 C).
5. Compute the gain factor k = f_T0 / f_typ(T0), where
   f_typ(T0) = f_27 exp(c0 + c1 T0 + c2 T0^2 + c3 T0^3) with the coefficients of the typical
   curve below (f_typ(27 C) = f_27), and store k off-chip (16 bits of fraction are ample).
   Drop TESTEN.

The trim must read COUNT over an even number of equal GATE windows. TESTOUT shows the oscillator
in the present CHOP state only, and with mismatch the two states differ by up to 52% (a
mismatch sample at slow and -40 C in the sign-off of efda2e9), so a trim from TESTOUT alone would misread
the part by tens of degrees.

## Reading a temperature

1. Give START a rising edge and wait for DONE, then read COUNT.
2. Take f = COUNT x 32768 / 2 (the window is two CLK periods).
3. Solve ln(f / (k f_27)) = c0 + c1 T + c2 T^2 + c3 T^3 for T in -40 to 125 C. The curve rises
   monotonically, so two or three Newton steps from T = 27 + ln(f / (k f_27)) / c1 converge.

The typical curve is a cubic fitted to a typical transistor sweep of the extracted core at 13
temperatures (tt, 1.8 V): -40, -28, -18, 0, 18, 35, 53, 62, 80, 90, 108, 117 and 125 C. It
is zero at 27 C, which is not one of its points, and it reads back its own points within
0.0092 C (`make curve` on efda2e9, `model/typical_curve.csv`). The values below are those of
the csv:

| coefficient | value |
|---|---|
| c0 | -0.14743864242659654 |
| c1 | 0.0055540764167741445 |
| c2 | -4.005214065348733e-06 |
| c3 | 2.0239812393135762e-08 |
| f_27 | 3020332.9852836854 Hz |

For example, COUNT = 184 with k = 1 gives f = 3.0147 MHz and T = 26.65 C, and COUNT = 185 gives
27.66 C. One count is about 1.0 C at 27 C at typical, 1.7 C at slow and -40 C and 0.44 C at fast and
125 C (make records on efda2e9). Every conversion starts the oscillator from PWRUP one CLK period before the window,
so its phase in the window is set by the start-up and is not random. Averaging conversions
therefore does not dither the last count, and the error budget carries one full count a
reading.

### Error budget of one reading

A reading is taken at one temperature on one part, so its terms are summed there. The settled
error after trim is that of the part's corner and mismatch sample at that temperature, and the
terms that are counts (one count of COUNT, a conversion's settling and the noise) are taken at
that temperature's count size, which is largest at the cold end, where the oscillator is
slowest. The table gives each term at the point where the sum is worst, and the worst of each
term anywhere, whose sum is a looser bound that mixes the hot end's settled error with the cold
end's count.

| term | at the worst point | worst anywhere | from |
|---|---|---|---|
| settled error after trim | 0.85 C | 0.99 C | extracted core, the sign-off's forty samples and ten at ff, 1.9 V, high R and C, make budget on efda2e9 |
| the tester's GATE-window trim against a settled-frequency trim | 0.05 C | 0.05 C | model, make records on 6efdd83 |
| one count of COUNT | 1.70 C | 1.72 C | the curve's slope at the point's frequency |
| a conversion's settling after its CHOP toggles, 0.31 counts | 0.53 C | 0.53 C | make conversions on 6efdd83, extracted core |
| noise, three sigma of 0.060 counts | 0.31 C | 0.31 C | estimate from .noise, make noise on 6efdd83 |
| CLK within 100 ppm | 0.02 C | 0.02 C | the curve's slope |
| insertion temperature known within 0.5 C | 0.51 C | 0.51 C | the curve's slope |
| sum | 3.96 C | 4.14 C | against the specification's 5 C |

The worst point is fs_cold's tenth mismatch sample at -40 C, where one count is largest. Ten
samples at ff, 1.9 V with high resistors and capacitors, a crossing outside the sign-off's
corners, reach 3.96 C as well (`make budget` on efda2e9). Over the sign-off's four corners alone the
sum of the worst terms anywhere is 4.14 C too. The terms that are not circuit figures of efda2e9 (the
tester's trim, settling and noise) come from runs on 6efdd83, before the two-capacitor ramp.

A conversion counts each CHOP state right after its toggle, and the state that follows a
toggle starts away from its settled frequency. Against the settled frequencies of the same
mismatch sample that costs up to 0.196 counts in twenty conversions at slow whose CHOP splits
reach 45%, and the budget scales that to the 52% split of the sign-off's samples (review runs).
The noise is an estimate from `.noise` of the bandgap and the comparator, because ngspice's
devices are silent in a transient. The bandgap's flicker noise over the two-period window sets
it, at 0.041 to 0.060 counts sigma (0.041 to 0.063 C), and the comparator's jitter adds under
0.005 counts. The budget takes the worst corner's 0.060 counts everywhere, so at slow and
-40 C, where three sigma is 0.23 C, it is pessimistic. A handler error of dT0 at the insertion
temperature passes into every reading as 0.90 dT0 (at -40 C) to 1.025 dT0 (at 75 C), through
the ratio of the curve's slopes, so the term scales with the handler's accuracy. The CLK term
is the same gain error for CLK's frequency.

The model's own reading error, settled error and count together, is 1.48 C at worst over every
degree and the four corners (make records on efda2e9), inside the sum at those corners. Each
conversion against its own settled frequencies in the review runs was within one count (worst
+0.63 counts, 1.19 C, at slow).

## Current and energy

The analog part draws current only while PWRUP is high, which is 3.5 CLK periods (106.8 us)
a conversion.

| corner | converting | energy a conversion | one conversion a second, on average | powered down |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 36.1 uA | 6.9 nJ | 3.9 nA | 0.73 nA |
| slow, 1.7 V, -40 C | 24.7 uA | 4.5 nJ | 2.6 nA | 0.61 nA |
| fast, 1.9 V, 125 C | 54.3 uA | 11.0 nJ | 5.8 nA | 4.0 nA |
| fs_cold, 1.9 V, -40 C | 24.0 uA | 4.9 nJ | 2.6 nA | 0.62 nA |

The current rises with temperature because the bandgap's branches are PTAT and the
comparator's bias follows them. The powered-down current is worst at fast, 125 C and 1.9 V
(the specification's condition for leakage). The logic's own switching current was not
simulated, and the figures hold the analog part alone (`signoff sim signoff/peltick.toml osc`
on the extracted core of efda2e9 at each corner's own temperature).

## Frequency over temperature

| temperature | tt | slow | fast | fs_cold |
|---|---|---|---|---|
| -40 C | 2.071 | 1.614 | 2.756 | 1.603 |
| 27 C | 3.020 | 2.354 | 4.018 | 2.337 |
| 125 C | 5.100 | 3.976 | 6.780 | 3.945 |

The frequencies are the settled oscillator frequency (MHz) at each corner's own supply, from
the tempco bench on the extracted core (sign-off, efda2e9), and COUNT is about f x 61.04 us. One
count is worth more at the cold end, where the oscillator is slowest.

## Plots

![typical f(T)](typical_curve.png)

![error after trim over temperature, every corner and mismatch sample](trim_error.png)

![reading error of the model in 1 C steps](reading_error.png)

## Layout

peltick_bgr (the bandgap core with its OTA and mirror) is drawn on 135.6 by 154.0 um, an area
of 20876 um2 in signoff's figures of the drawn core (sign-off, efda2e9). The picture shows its three parts: the PNP
array with R1 and the V_CTAT filter capacitor, the OTA with its NMOS array and the 5 pF Cc
below it, and the PMOS branch sources with their cascodes, the swap of branch b and the ramp copy
under the cascodes, bias and start-up.
peltick_comp and peltick_ramp are not drawn yet.

![peltick_bgr layout, with its parts outlined and a 20 um scale bar](peltick_bgr_layout.png)

## Limitations

- CLK must run through every conversion, and a conversion whose window saw CLK stop gives no
  valid reading (see Conversion timing).
- Only peltick_bgr (core, OTA and mirror) is drawn and extracted. The comparator and the ramp
  are simulated on their schematics with estimated wire loads.
- Only the comparator's load is chopped. Its input pair and second stage stay in COUNT (3.9 mV
  sigma of offset at tt, `make comp-offset` on efda2e9), and so do the PNPs' mismatch and branch
  a's mismatch against the two sources that swap. A comparator chopped at its inputs kicked the
  bandgap at each swap of the ramp capacitors and was not taken.
- The comparator delay row is judged at the nominal corners. In mismatch samples the time from
  V_CTAT's crossing to TRIP read -0.5 to 10.7 ns (five samples each at slow and fs_cold), because
  it holds the sample's offset in one CHOP state; the delay from each sample's own threshold was
  not measured (review runs; listed in `signoff/pending`).
- The simulations set ngspice's trtol to 2. At 3 or more the transient can pass over a whole
  TRIP pulse and toggle the capacitor select with no OSC edge.
- Magic's extraction adds each MIM capacitor's plate overlap again as wiring capacitance. No
  frequency row depends on an extracted MIM, and the loop's phase margin at tt read 63.8
  degrees with both duplicates taken out against 65.3 with them (the core of 72c30b2). This stands as a tool row in
  the pending list.
- Mismatch samples read up to 0.99 C after trim at the sign-off's corners and 0.85 C at ff,
  1.9 V with high resistors and capacitors (sign-off and `make budget` on efda2e9), inside the
  design's own 1 C aim with little room. Twenty fresh samples (seed 77) at slow and fast read
  0.22 to 0.81 C (review runs). The nominal crossings of the specification's
  ranges are within 0.64 C (`make crossings` on efda2e9, review runs).
- Start-up meets the specification's 5 us and the 2 us stretch goal at the four corners of the
  sign-off (1.05 to 1.82 us, sign-off of efda2e9) and in 30 mismatch samples each at fs_cold
  and at ff, 1.9 V, -40 C with high passives (at most 1.63 us, `make startup-samples` on
  6efdd83, before the two-capacitor ramp). Over every process, passive corner, supply end and
  temperature end it took at most 2.19 us (ss, 1.9 V, -40 C, high passives; `make crossings` on
  efda2e9), which misses the stretch goal there only.
- Mismatch is covered by ten fixed-seed samples at each corner, not by a statistical yield
  figure.
- ngspice's devices are silent in a transient, so no transistor figure here holds thermal or
  flicker noise. The noise term of the error budget is an estimate from `.noise` with the
  bandgap in one CHOP state, which gives the chopper no credit for the OTA's flicker noise.
- The model's constants hold for one corner and supply each. The records fit them as cubics
  in temperature between eight simulated temperatures.
- The trim is one gain factor at one temperature. A second trim point is not part of this
  release.
