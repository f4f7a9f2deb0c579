Review runs
===========

These are the runs that the design review asked of the first whole circuit. Unless a line says
otherwise, every figure comes from one CI run, ``bash .ci/run`` on a clean clone of commit
e6bac23 (8 cores, empty HOME), which ran ``signoff run signoff/peltick.toml`` whole. All figures
are from the schematic: transistors with estimated wire loads, since no block is drawn yet.

Loop in both chopper states (R1)
--------------------------------

The loop bench breaks the loop between OTAOUT and NGATE with a Tian probe, with the comparator
and ramp as load and VC held at 0.35 V.

======  ===========  ==========  ==========  ==========
corner  chop state   loop gain   crossover   margin
======  ===========  ==========  ==========  ==========
tt      low, high    22.3 dB     748 kHz     54.0 deg
slow    low, high    25.6 dB     582 kHz     57.7 deg
fast    low, high    13.5 dB     794 kHz     63.2 deg
======  ===========  ==========  ==========  ==========

Without mismatch the two states are mirror images, and they agree to the printed digits. The
loop gain is low because the L = 0.35 um low-Vt pair has an intrinsic gain near 10; the
systematic offset this leaves across the OTA inputs is 39 uV at tt and 27 C (operating points,
scratch), and it is not removed by chopping.

Branch swap against mismatch (R2)
---------------------------------

``make review`` runs tempco at tt over 10 mismatch samples twice: on the design, and on a copy
with ``tests/cases/review/no_branch_swap.patch`` applied, which holds the branch sources in their
CHOP-low places. The table is from ``make review`` on commit fc6965a, whose circuit and curve
are those of e6bac23.

=====================  ===================  ==================
tt, 10 samples         with the swap        without the swap
=====================  ===================  ==================
error after trim       0.16 to 0.75 C       0.06 to 1.31 C
sigma after trim       0.16 C               0.38 C
error before trim      0.29 to 2.64 C       0.61 to 7.10 C
sigma before trim      0.73 C               1.91 C
=====================  ===================  ==================

The same pair of runs on the circuit of commit 161b648, before the comparator change, gave
0.21 to 1.09 C with the swap and 0.05 to 1.41 C without it (sigma 0.32 and 0.46 C).

Supply between trim and use (S2)
--------------------------------

tempco trims at 27 C and 1.8 V and then reads at the corner's own supply. At 27 C the frequency
moves from 2.16051 MHz at 1.8 V to 2.15624 MHz at 1.7 V (slow) and from 3.59486 to 3.60210 MHz
at 1.9 V (fast), about 0.2% for 100 mV, which reads as -0.37 C and +0.38 C. These are part of
the trim_error figures of the CI run (0.47 C at slow and 0.73 C at fast at their worst
temperature).

Comparator delay and active current (R3)
----------------------------------------

The comparator delay is 3.15 ns at slow (2.72 ns at tt, 2.46 ns at fast), against 5 ns. The
active current at tt is 38.8 uA, against 50 uA.

Idle current at fast (R5)
-------------------------

With PWRUP low for 20 us, through the real kit buffers, delay chain and local inverters, the
analog supply draws 2.2 nA at fast (1.9 V, 125 C), against 200 nA.

Curve residual (R6)
-------------------

The typical curve is a cubic in T of ln f/f(27 C), fitted to 13 typical temperatures. Its
residual is 0.013 C, and the tempco bench at tt, which evaluates the curve at eight
temperatures of which only -40, 27 and 125 C are fit points, finds 0.02 C after trim.

Frequency of each chopper state
-------------------------------

======  =============  ==============  ==========
corner  CHOP low       CHOP high       split
======  =============  ==============  ==========
tt      2.73935 MHz    2.73931 MHz     -0.001%
slow    1.48270 MHz    1.48270 MHz     0.001%
fast    5.97249 MHz    5.97251 MHz     0.0003%
======  =============  ==============  ==========

The slow line is from ``make review`` on commit fc6965a (CI runs the osc bench at tt and fast
only). With mismatch the states split by
far more: over 10 samples at tt the tempco bench saw the two states differ by up to 66% at
-40 C with the first OTA pair (W 8 um), and by up to 32% after it was widened to 32 um. The
count averages the two states.

CPU time (R11)
--------------

The CI run took 14 min 38 s of wall time and 66 CPU minutes on 8 cores. ngspice's analysis time
for one run of each deck, and the tempco figures that its script prints:

==========  =========================  =====================================
bench       CPU seconds, one run        notes
==========  =========================  =====================================
osc         37 (tt), 58 (fast)          39 us, about 46 periods at tt
comp        50 to 72                    10 us with a 0.2 ns step
loop        0.5 to 1                    four AC sweeps
startup     6 to 16                     12 us
conversion  247 to 338                  236 us, the logic in d_cosim
testmode    189 to 293                  204 us, the logic in d_cosim
tempco      93 to 108 a point           0.33 to 0.38 s a period, 33 points
==========  =========================  =====================================

The plan assumed 0.3 s of CPU a period; tempco sees 0.33 to 0.38 s, and the conversion and
test-mode benches spend most of their time in the oscillator's 100 to 170 us of running.
