# peltick datasheet

peltick is a temperature-to-count sensor macro for SKY130. A bandgap core makes a PTAT current and
a CTAT voltage from one 1:8 pair of PNPs. The current charges a MIM capacitor up to the voltage,
a comparator resets the capacitor, and so the oscillator runs faster as the die gets warmer. The
control logic powers the analog part for one reference-clock period of settling, counts
oscillator edges over the next two periods and powers down again, so no analog branch draws
current between readings. The bandgap's OTA and branch sources are chopped between the two
count periods, which averages their offsets out of COUNT. One conversion gives a 12-bit COUNT
of about 167 at 27 C. A production tester stores one gain factor for each part, and the
temperature is read through a fixed typical curve.

![block diagram](../README.md#peltick)

```
 VDD, VSS ---+----------------------------------------------+
             |   peltick_analog                             |
             |   bandgap core, chopped OTA, mirror          |
   PWRUP --->|      | I_PTAT            | V_CTAT            |
   CHOP  --->|      v                   v                   |
             |   C_T ramp ------> comparator --> reset one-shot --> OSC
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
| RESETN | input | asynchronous | reset, active low; clears the logic and powers the analog part down at once |
| START | input | asynchronous | a rising edge requests one conversion; any width above 10 ns |
| TESTEN | input | asynchronous | test mode: the analog part stays on and GATE sets the count window |
| GATE | input | asynchronous | count window in test mode; ignored otherwise |
| COUNT[11:0] | output | OSC | last result, valid while DONE is high; saturates at 4095 |
| DONE | output | CLK and OSC | high from the end of a conversion (or of a test window) until the next START edge (or GATE rise) |
| TESTOUT | output | OSC | oscillator divided by 16 in test mode, low otherwise |

PWRUP, CHOP and OSC are internal nets between peltick_ctrl and peltick_analog.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V |
| die temperature | -40 | 27 | 125 | C |
| CLK frequency | | 32.768 | | kHz |
| GATE high time in test mode | 10 | 500 | 4095 / f_osc | us |
| GATE low time in test mode | 6 | | | us |

## Electrical characteristics

Typical is the tt corner (1.8 V, 27 C). Minimum and maximum are taken over the three corners of
the sign-off (tt; ss, 1.7 V, -40 C, high R and C; ff, 1.9 V, 125 C, low R and C) and, where the
row says so, over ten fixed-seed mismatch samples at each corner. "Extracted core" means
peltick_bgr as drawn and extracted (capacitance only) with peltick_comp and peltick_ramp on
their schematics; "model" means the real-number model with the RTL.

RESULTS_TABLE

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
| START edge to DONE | 5.5 to 6.5 T (168 to 198 us) |

COUNT is the number of oscillator edges between the CLK edges that open and close the window,
so it equals f_osc times 2T to within one count. It may be read from DONE rising until the next
START edge, and it holds its value until the next result is loaded.

A START edge in the settling period is served by the running conversion. An edge during the
count window, or in the half period after it, lets that conversion end without DONE, and a new
conversion follows at once, so DONE always rises for a result counted after the last edge. START
held high starts nothing more. RESETN low aborts everything at once, with COUNT cleared.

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

Each window's COUNT is the number of oscillator edges while GATE was high, within one count of
f_osc times the GATE width, and it is read after DONE rises. The first window after TESTEN rises
sees CHOP low, and CHOP toggles after every window, so consecutive windows see opposite chopper
states. A GATE that is already high when the path is armed is ignored until it falls and rises
again. TESTEN falling inside a GATE closes the window without a result. TESTOUT runs at f_osc /
16 while TESTEN is high, for a tester that counts it instead.

## Trim at the tester

Each part is trimmed once, at one insertion temperature, and one number is stored off-chip.

1. Hold the die at the insertion temperature T0, which the handler knows to better than the
   accuracy wanted (27 C is the design's trim point). Supply 1.8 V and run CLK.
2. Raise TESTEN and wait at least 5 CLK periods (153 us).
3. Apply an even number N of GATE windows of t_G = 0.5 ms each (N = 4 is the design case), with
   at least 6 us low between them. Read COUNT after each DONE rise. The windows alternate
   between the two CHOP states, and only an even number cancels the chopped offsets.
4. Take f_T0 = (COUNT_1 + ... + COUNT_N) / (N t_G). At 27 C a window holds about 1370 counts,
   so four windows resolve f to 0.02% (0.04 C).
5. Compute the gain factor k = f_T0 / f_typ(T0), with f_typ from the typical curve below, and
   store k off-chip (16 bits of fraction are ample). Drop TESTEN.

## Reading a temperature

1. Give START a rising edge and wait for DONE. For a reading, average four conversions:
   their random start phase dithers the last count.
2. Take f = COUNT_mean x 32768 / 2 (the window is two CLK periods).
3. Solve ln(f / (k f_27)) = c0 + c1 T + c2 T^2 + c3 T^3 for T in -40 to 125 C. The curve rises
   monotonically, so two or three Newton steps from T = 27 + ln(f / (k f_27)) / c1 converge.

The typical curve, fitted to a typical transistor sweep of the extracted core at 13
temperatures (tt, 1.8 V); it reads back its own points within CURVE_RESIDUAL C:

| coefficient | value |
|---|---|
CURVE_TABLE

For example, COUNT = 167 with k = 1 gives f = 2.736 MHz and T = 26.8 C. One count is about
COUNT_STEP, so a single conversion's quantisation adds up to one count to the error budget.

## Current and energy

CURRENT_TEXT

## Plots

![typical f(T)](typical_curve.png)

![error after trim over temperature, every corner and mismatch sample](trim_error.png)

![reading error of the model in 1 C steps](reading_error.png)

![peltick_bgr layout](peltick_bgr_layout.png)

## Limitations

LIMITATIONS_TEXT
