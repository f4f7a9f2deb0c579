Review runs
===========

These are the runs that the design review asked for, first of the whole circuit on its
schematic and then of the drawn core. Each table says which run made it. A run outside CI is
``signoff sim`` (or the make target named) on a commit's circuit, one ngspice thread a run.
Runs on the "extracted core" simulate peltick_bgr as Magic extracted it from
``layout/peltick_bgr.py`` (from 10eecf6 on, less its shorted dummies), with peltick_comp and
peltick_ramp on their schematics. "3f3d865 schematic" is the netlists of that commit with the
estimated wire loads that the same commit removed.

Two-capacitor ramp (C6, D6)
---------------------------

The period of the one-shot ramp carried 10 to 11 ns that do not scale with the ramp: 3.3 ns of
comparator delay and 7 to 9 ns from TRIP until the reset had emptied C_T and the ramp was back
on its line. With low passives the ramp is short and that time weighs more at the hot end, with
high passives less, and the trim cannot take out the rotation. The ramp now has two
capacitors. TRIP toggles a flip-flop, and non-overlapping phases hand the ramp current and the
comparator's input to the other capacitor, which has been held empty for a whole period. The
reset leaves the period, and the charge that VC and IPTAT carry to the threshold comes back to
the next capacitor each period, so the comparator's input charge no longer adds to C_eff.

``make period-terms`` on d17b64c, against the one-shot ramp on 72c30b2 (the table of C1 below):

==========================  ==========  ==========  ==========  ==========
term                        tt          tt          res, cap    res, cap
                            72c30b2     d17b64c     low         high
==========================  ==========  ==========  ==========  ==========
ln f(125 C)/f(27 C)         0.51069     0.52419     -0.00141    +0.00051
added time at 27 C          10.30 ns    3.89 ns     3.52 ns     4.15 ns
==========================  ==========  ==========  ==========  ==========

The passive corners' columns give the difference from tt in ln f(125 C)/f(27 C): -0.00141
and +0.00051 against -0.00421 and +0.00270 before, or -0.27 and +0.10 C at 1 C per 0.0052.
What is left of the added time is the comparator delay (3.0 to 3.9 ns) and the switch-over
(0.4 ns from TRIP to the select edge).

``make crossings`` (tempco, nominal) on d17b64c, with the typical curve of d17b64c:

==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
crossing                    -40 C  -10 C  10 C   27 C   45 C   70 C   100 C  125 C  worst  settling
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
ff, 1.7 V, res, cap low     -0.20  -0.21  -0.25  -0.28  -0.31  -0.36  -0.44  -0.52  0.52   0.003%
ff, 1.7 V, res, cap high    -0.24  -0.23  -0.23  -0.21  -0.19  -0.15  -0.10  -0.07  0.24   0.003%
ff, 1.9 V, res, cap high    +0.13  +0.16  +0.17  +0.20  +0.23  +0.30  +0.36  +0.42  0.42   0.013%
ss, 1.9 V, res, cap high    +0.17  +0.19  +0.19  +0.21  +0.22  +0.26  +0.29  +0.32  0.32   0.012%
ss, 1.7 V, res, cap low     -0.37  -0.27  -0.29  -0.32  -0.37  -0.45  -0.57  -0.68  0.68   0.004%
tt, res, cap low            +0.07  +0.07  +0.03  0.00   -0.03  -0.08  -0.16  -0.23  0.23   0.006%
tt, res, cap high           -0.03  -0.02  -0.01  0.00   +0.02  +0.05  +0.10  +0.13  0.13   0.002%
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========

Every crossing is within the 1 C aim, against 2.12 C at worst on 6efdd83 (the table of E2
below). Most of what remains is a constant of about 0.2 C at 1.7 and 1.9 V, which is the
supply between the trim at 1.8 V and the reading. The nominal errors after trim at CI's corners
(``signoff sim signoff/peltick.toml tempco --samples 0`` on d17b64c) are 0.014, 0.302, 0.288
and 0.243 C at tt, slow, fast and fs_cold, against 0.009, 0.499, 0.582 and 0.297 C in the
sign-off of 6efdd83.

The short benches of ``make crossings`` on 8823994 (the circuit of d17b64c with the comparator
bench's pairing of each trip with the crossing before it): comparator delay 3.77 ns at ss,
1.7 V, 125 C, 3.10 ns at ff, 1.9 V, -40 C and 3.60 ns there with high passives; start-up 1.48,
1.39 and 1.45 us; phase margin 70.9, 62.5 and 71.4 degrees.

Each capacitor is held in reset for the whole period in which the other ramps. The oscillator
bench prints the shorter of the two reset times (phase above mid-supply) and the larger of the
two levels at which they are let go (``signoff sim signoff/peltick.toml osc`` at the four
corners on a9e0ae3, and the oscillator bench of ``make crossings`` at three crossings on
8823994, whose circuit is the same at trtol=3):

=============================  =========  =========  =========  =========
point                          reset      release    f          active
=============================  =========  =========  =========  =========
tt                             330.6 ns   -1.23 mV   3.020 MHz  36.1 uA
slow                           619.2 ns   -1.02 mV   1.613 MHz  24.6 uA
fast                           147.0 ns   -1.48 mV   6.783 MHz  54.2 uA
fs_cold                        623.3 ns   -1.15 mV   1.603 MHz  24.0 uA
ss, 1.7 V, 125 C               250.9 ns   -1.00 mV   3.976 MHz  40.7 uA
ff, 1.9 V, -40 C               362.4 ns   -1.50 mV   2.756 MHz  32.8 uA
ff, 1.9 V, -40 C, high R, C    626.1 ns   -1.16 mV   1.596 MHz  24.4 uA
=============================  =========  =========  =========  =========

The release level is below VSS because the reset switch's channel charge leaves through the
capacitor as it opens; it is a fixed part of the start voltage, which the model holds. The
one-shot's 0.46 ns pulse at ff, 1.9 V, -40 C of D6 is gone with it.

The sign-off of a9e0ae3 (``make test`` on a fresh clone, trtol=2 and the first state counted
from 4 us) gives errors after trim of 0.017, 0.308, 0.284 and 0.244 C at tt, slow, fast and
fs_cold, and 0.09 to 1.13, 0.26 to 1.35, 0.37 to 1.35 and 0.34 to 1.36 C over their ten
samples each, against 1.71 C at worst on 6efdd83. Ten samples at ff, 1.9 V with high passives
(``make budget`` on a9e0ae3) give 0.24 to 1.43 C, against 0.98 to 3.17 C on 6efdd83. Summed at
one temperature on one part, the budget of one reading now reaches 4.40 C (fs_cold sample 10
at -40 C: settled 1.36 C, one count 1.68 C, settling 0.47 C, noise 0.30 C, fixed 0.58 C), and
4.34 C at the crossing; the sum of the worst terms anywhere is 4.57 C. The reading_budget case
has left ``signoff/pending``. The settling, noise and fixed terms are the constants of E2 from
runs on 6efdd83.

Before the tempco bench, the shape was first judged with a short deck that took f at -40, 27
and 125 C in one CHOP state and held ln f(T)/f(27 C at 1.8 V) against tt. On the one-shot ramp
of 528fd19 it read the crossings within 0.05 C of ``make crossings`` (2.17 C at ff, 1.9 V,
high passives); on the first two-capacitor ramp it read 0.63 C at worst.

Mismatch beyond the chopper (C8)
--------------------------------

Each device group's mismatch was run alone on the one-shot circuit of 528fd19, at tt and fast
with CI's ten seeds, on the tempco bench's trim point, -40 C and 125 C. The kit draws every
device's mismatch from one random stream, so the groups were kept apart on copies of the kit's
model files in which each instance's draw is multiplied by a gate of 0 or 1: every number is
still drawn, and each device keeps its own draw whatever the others do. With every gate at 1
the runs give CI's sample 1 to the last digit, with every gate at 0 the nominal, and the sum of
the groups is within about 0.1 C of the whole draw in every sample. Errors are after trim, less
the nominal error, in C; the split is the CHOP split (chop_offset_pct), rms over the samples:

==================================  ===========  ===========  ===========  ===========  ================
group                               tt, -40 C    tt, 125 C    fast, -40 C  fast, 125 C  split, tt, 27 C
                                    rms (worst)  rms (worst)  rms (worst)  rms (worst)
==================================  ===========  ===========  ===========  ===========  ================
ramp copy (xmr, xmrc)               0.29 (0.54)  0.27 (0.50)  0.27 (0.51)  0.25 (0.47)  0
PNPs                                0.21 (0.34)  0.23 (0.37)  0.21 (0.37)  0.23 (0.37)  0
branch sources (xmba, xmbb)         0.18 (0.37)  0.17 (0.35)  0.18 (0.36)  0.15 (0.32)  1.6%
comparator mirror and load          0.10 (0.21)  0.21 (0.38)  0.11 (0.18)  0.21 (0.40)  0
comparator input pair               0.05 (0.09)  0.16 (0.23)  0.05 (0.07)  0.15 (0.22)  0
comparator, other devices           0.03 (0.08)  0.09 (0.16)  0.03 (0.07)  0.08 (0.14)  0
OTA input pair                      0.05 (0.10)  0.03 (0.07)  0.03 (0.06)  0.04 (0.08)  17.7%
OTA load, driver and tail           0.01 (0.03)  0.07 (0.12)  0.02 (0.04)  0.11 (0.23)  3.5%
branch cascodes                     0.01 (0.02)  0.01 (0.01)  0.01 (0.02)  0.01 (0.02)  0.05%
R1 segments                         0.01 (0.02)  0.02 (0.03)  0.01 (0.01)  0.02 (0.04)  0
the rest                            0.03 (0.07)  0.03 (0.06)  0.03 (0.05)  0.09 (0.18)  0
whole draw                          0.53 (1.09)  0.65 (1.20)  0.79 (1.71)  0.78 (1.70)
==================================  ===========  ===========  ===========  ===========  ================

The largest single term is the ramp copy, which no chopper reaches, then the PNPs. Taken as
one block the comparator gives 0.12 C rms at -40 C and 0.29 C at 125 C, where it ties with the
ramp copy. The CHOP split of 16 to 25% rms is nearly all the OTA's input pair (23% at -40 C,
12.6% at 125 C), with the OTA's load 3.5 to 4.8% and the branch sources 1.2 to 2.1%; the
chopper takes the pair's part out of the count, and it adds 0.03 to 0.05 C after trim.

The comparator was then chopped like the OTA, its inputs and its mirror's diode swapped on
CHOP by low-Vt transmission gates (W 4 um at the inputs), which kept the comparator delay at
4.36 ns at slow. On the one-shot circuit its own term fell from 0.35 to 0.08 C rms at 125 C,
and CI's samples went from 1.20 to 0.98 C at tt and from 1.71 to 1.64 C at fast at worst
(``signoff sim signoff/peltick.toml tempco --samples 10`` at tt and fast). With the
two-capacitor ramp the swap of the capacitors then kicked I_PTAT by 4.5% at fs_cold (the
design failures), so the comparator's inputs stay unchopped; the second attempt below chops its
load alone.

Comparator load chopped (C8, second attempt)
--------------------------------------------

``make comp-offset`` runs peltick_comp alone at DC (``review/comp_offset.sp``: V_CTAT's 0.69 V on
INM, INP swept through it, one VGC diode on 1.6 uA) in 100 samples (seed 21) at tt, 27 C. The
unchopped comparator of d488671 in the same deck, without CHOP, gave 4.63 mV sigma of offset. With
its NMOS mirror's diode swapped on CHOP (four low-Vt switches on the load's drains, none on INP or
INM) the two states read 4.57 and 5.00 mV sigma and their mean 3.92 mV (efda2e9). The load's part,
half the difference of the states, is about 2.8 mV sigma.

What is left is the pair (about 3.1 mV, from a run with the pair made 100 times larger) and the
second stage. At the trip the clamp still conducts, and the first stage's gain from INP to node
first is only 4.3 at tt, 4.1 at slow and 5.0 at fast (DC, nominal), so the threshold of XMgain and
the clamp's levels reach the input divided by about 4 (about 3 mV sigma). Sizes that cut these
terms cost comparator delay, whose limit is 5 ns. Thirty samples (seed 11) and the comparator bench
at slow, each with the load chopped:

===========================================  ============  ===========  ==============
variant                                      offset sigma  gain at the  delay at slow
                                             (mV, mean)    trip, slow   (ns)
===========================================  ============  ===========  ==============
as taken                                     4.64          4.1          4.36
XMgain W 4, L 1 and its replica W 2, L 1     4.03          4.6          5.40
XMgain W 3, L 0.75 and its replica to match  4.15          4.6          5.01
input pair W 60 (was 30)                     3.77          4.6          4.86
both of the two above                        3.16          5.1          5.75
clamp's shift device W 9 (was 2.25)          3.16                       8.67
the same and the pair at L 2                 2.34                       9.61
===========================================  ============  ===========  ==============

The thirty-sample sigmas carry about 13% of sampling error, and the kit draws every device's
mismatch from one stream, so a netlist with other devices draws other numbers for the same seed.
Only the chopped load was taken: delay 3.56, 4.36, 3.08 and 3.91 ns at tt, slow, fast and fs_cold
(3.45, 4.28, 2.97 and 3.77 before; CHOP high gives 4.36 ns at slow too), and start-up at fs_cold
unchanged at 1.15 us. On the core of d488671, ``signoff sim signoff/peltick.toml tempco`` with CI's
seeds gave forty samples within 1.18 C (rms 0.64 C), four of them above 1 C:

=========  =========  ============  =========
corner     nominal    samples       rms
=========  =========  ============  =========
tt         0.024      0.15 to 0.91  0.50
slow       0.289      0.34 to 1.07  0.68
fast       0.292      0.30 to 1.17  0.64
fs_cold    0.233      0.29 to 1.18  0.73
=========  =========  ============  =========

Ramp copy and branch b swapped (C8, third attempt)
--------------------------------------------------

The ramp copy was the largest term. It cannot join the OTA's two-state swap of VE1 and VR, but it can
change places with the branch source that feeds VR: the ramp then runs on branch b's current in
one count period and on the copy's in the other, and branch a feeds VE1 at all times. To first
order a source's error e enters the ramp current as e(ramp) - e(VR) + (e(VE1) - e(VR)) / ln 8, so
the count keeps (e(a) - (e(b) + e(copy)) / 2) / ln 8 of it, against e(copy) - (e(a) + e(b)) / 2
with the old branch swap. ``make bgr-mismatch`` runs peltick_bgr alone on its schematic
(``review/bgr_mismatch.sp``: I_PTAT into 0.35 V over V_CTAT, both CHOP states, at -40, 27 and
125 C) in 100 samples (seed 41); ``review/bgr_mismatch.py`` trims the ratio at 27 C and turns what is
left into C with the typical curve's slope. This is the bandgap's and the ramp copy's part of the
error after trim, without the comparator and the ramp. The same deck on each core:

==================================================  =========  ==========
core                                                rms (C)    worst (C)
==================================================  =========  ==========
d488671: branch sources swapped after the cascodes  0.439      1.56
copy and branch b swapped after the cascodes        0.312      0.75
swapped under the cascodes (W 1, L 0.5 PMOS)        0.303      0.90
swapped under the cascodes, efda2e9                 0.306      0.71
==================================================  =========  ==========

The first form used the old swap's place after the cascodes and failed start-up (the design
failures: the off switch between IPTAT and VR's cascode carried IPTAT's step at each capacitor
swap onto VR). Under the cascodes the four switches are low-Vt PMOS in the drawn swap's place
(``layout/bgr_sources.py``; DRC, LVS and extraction clean); the voltage across R1 stays within
-0.8 to +0.7% after start-up at fs_cold and slow, start-up takes 1.17 us at fs_cold and 1.82 us at
slow, and the loop's phase margin is 66.6, 70.1, 68.4 and 73.0 degrees at tt, slow, fast and
fs_cold (signoff sim on efda2e9). With the chopped comparator load as well, CI's forty samples
(``signoff sim signoff/peltick.toml tempco`` on efda2e9's circuit, before its typical curve was
remade) all fell within 1 C:

=========  =========  ============  =========
corner     nominal    samples       rms
=========  =========  ============  =========
tt         0.020      0.04 to 0.82  0.43
slow       0.284      0.27 to 1.00  0.57
fast       0.279      0.27 to 0.98  0.57
fs_cold    0.233      0.23 to 0.86  0.54
=========  =========  ============  =========

The sign-off of efda2e9 (README, results) gives the same rows with the remade curve: nominal
0.017, 0.290, 0.276 and 0.236 C, and samples within 0.81, 0.99, 0.98 and 0.85 C at tt, slow, fast
and fs_cold (rms 0.43, 0.57, 0.57 and 0.54 C; 0.53 C over all forty, against 0.64 C with the
chopped comparator load alone). The spread of the untrimmed error fell as much: 0.60 C sigma at
tt (worst 1.84 C) against 0.91 C (worst 3.53 C). The CHOP split of a sample now holds the copy's mismatch against branch b as
well, and reaches 52% (slow, sample 6, -40 C). ``make budget`` on efda2e9 takes the conversion's
settling scaled to that split (0.31 counts) and sums one reading's error to 3.96 C at worst (fs_cold,
sample 10, -40 C, and the same at the tenth sample at ff, 1.9 V, high passives), and the worst
terms anywhere to 4.14 C, against 4.40 and 4.57 C on a9e0ae3. Its ten samples at ff, 1.9 V with
high passives read 0.28 to 0.85 C after trim. Twenty samples of another draw, which no design step
looked at before (``signoff sim signoff/peltick.toml tempco --corner slow,fast --samples 10
--seed 77`` on efda2e9's circuit), read 0.22 to 0.81 C at slow and 0.26 to 0.57 C at fast (rms
0.47 and 0.44 C); that run took 9 min 3 s and 59 CPU minutes.

``make crossings`` on efda2e9 (nominal, extracted core):

=====================  ===========  =========
crossing               d17b64c      efda2e9
=====================  ===========  =========
ff, 1.7 V, low R, C    0.52         0.50
ff, 1.7 V, high R, C   0.24         0.24
ff, 1.9 V, high R, C   0.42         0.42
ss, 1.9 V, high R, C   0.32         0.31
ss, 1.7 V, low R, C    0.68         0.64
tt, low R, C           0.23         0.24
tt, high R, C          0.13         0.14
=====================  ===========  =========

Every crossing stays within 1 C. The short benches at the three crossings of that run: comparator
delay 3.20 to 3.86 ns, start-up 1.39 to 1.51 us, phase margin 63.3 to 72.1 degrees, reset held
251 to 626 ns and released 1.0 to 1.5 mV below VSS. The start-up sweep over every process and
passive corner at both supply and temperature ends (40 points) took 2.19 us at worst (ss, 1.9 V,
-40 C, high passives; 2.17 us on 6efdd83), outside the lock's corners, and at most 1.83 us
elsewhere. ``make crossings`` took 9 min 0 s and 36 CPU minutes, the sign-off running beside it for the last four.

The count and model rows at the same three crossings (``signoff sim review/crossings.toml model
testmode conversion`` on efda2e9's circuit; ``make crossings`` now runs them too): model agreement 0.13, 0.47 and 0.62%, test-mode COUNT within 0.24, 0.44 and 0.04 count, and
conversion COUNT within 0.34, 0.18 and 0.38 count of f times the window at ss, 1.7 V, 125 C, ff,
1.9 V, -40 C and ff, 1.9 V, -40 C with high passives. Five samples of a fresh draw (seed 91) at
slow and fs_cold of the short benches: start-up 1.69 to 1.80 us and 1.08 to 1.16 us, and phase
margin 68.2 to 72.0 and 71.2 to 75.1 degrees. The comparator bench in those samples reads -0.5 to
10.7 ns from V_CTAT's crossing to TRIP, against 4.35 and 3.90 ns nominal: with CHOP held low the
sample's offset in that state (about 4.6 mV sigma, ``make comp-offset``) moves the trip by about
3.5 ns a sigma along slow's ramp, and the bench does not separate it from the delay. The delay
from each sample's own threshold was not measured; the miss stands in ``signoff/pending``.

Start-up at every corner (E1)
-----------------------------

The start-up of 6efdd83 releases its injector on the VGC copy of NGATE, pulls VG down with a
sink of about one branch current and precharges VE1 while it injects (design review, E1). The
start-up bench, nominal, on the extracted core:

==================================  =========  =========  =========  =========
circuit                             tt         slow       fast       fs_cold
==================================  =========  =========  =========  =========
1dee9a2, three-corner CI and the    1.656 us   2.071 us   1.117 us   5.33 us
four-corner lock
6efdd83, sign-off of 6efdd83        1.556 us   1.802 us   1.104 us   1.154 us
==================================  =========  =========  =========  =========

The injector's current at the end of each run is at most 0.01 pA at these corners and at most
0.022 pA over the sweep below (the bench fails above 1 pA). With mismatch, ``make
startup-samples`` runs 30 samples each at fs_cold and at the cold fast crossing (ff, 1.9 V,
-40 C, high R and C, ``review/crossings.toml``), with the draw STARTUP_DRAW = 16 in both runs:

======================  ==========  ======================  =========  =========
point                   circuit     start-up                over 5 us  over 2 us
======================  ==========  ======================  =========  =========
fs_cold                 1dee9a2     3.88 to 7.94 us         17         30
fs_cold                 6efdd83     1.02 to 1.45 us         0          0
ff, 1.9 V, -40 C, high  1dee9a2     2.96 to 5.95 us         7          30
ff, 1.9 V, -40 C, high  6efdd83     1.10 to 1.63 us         0          0
======================  ==========  ======================  =========  =========

Each run of 30 samples took about 4 CPU minutes. The start-up was also swept over every process
of the kit (tt, ff, ss, sf, fs), both passive corners, both supply ends and both temperature
ends on 6efdd83 (``signoff sim review/crossings.toml startup`` over the ten process and passive
corners with ``--at vdd=1.7,1.9 --at temp=-40,125``, 40 runs, 8.5 CPU minutes, which ``make
crossings`` now runs too):

===============  ============  ============  ============  ============
process,         1.7 V, -40 C  1.9 V, -40 C  1.7 V, 125 C  1.9 V, 125 C
passives
===============  ============  ============  ============  ============
tt, low          1.49 us       1.38 us       1.35 us       1.26 us
tt, high         1.68 us       1.35 us       1.49 us       0.94 us
ff, low          1.43 us       1.39 us       1.15 us       1.10 us
ff, high         1.34 us       1.45 us       1.40 us       0.85 us
ss, low          1.83 us       1.40 us       1.41 us       1.29 us
ss, high         1.80 us       2.17 us       1.48 us       1.26 us
sf, low          1.49 us       1.32 us       1.35 us       1.23 us
sf, high         1.61 us       1.80 us       1.05 us       1.21 us
fs, low          1.52 us       1.48 us       1.67 us       1.66 us
fs, high         1.64 us       1.15 us       1.77 us       1.19 us
===============  ============  ============  ============  ============

Every point meets the specification's 5 us with more than twice the margin. The 2 us stretch
goal is met at every corner of the lock and missed at one crossing, ss at 1.9 V and -40 C with
high passives (2.17 us). The other short benches at the crossings of the last section, on
6efdd83: start-up 1.48, 1.39 and 1.45 us, comparator delay 3.70, 3.05 and 3.54 ns, and phase
margin 70.9, 62.5 and 71.4 degrees at ss 1.7 V 125 C, ff 1.9 V -40 C and ff 1.9 V -40 C with
high passives (``make crossings`` on 6efdd83).

With CHOP high through the start-up (the bench's CHOP source at VDD, on a copy of 6efdd83) the
four corners read 1.557, 1.803, 1.108 and 1.160 us, within 6 ns of CHOP low. A fresh draw of ten
tempco samples at each of the four corners (``signoff sim signoff/peltick.toml tempco --samples
10 --seed 7`` on 6efdd83, 68 CPU minutes) gave 0.12 to 1.07 C (tt), 0.31 to 1.13 C (slow),
0.32 to 1.46 C (fast) and 0.31 to 1.11 C (fs_cold) after trim, with every state settled (worst
drift 0.036%), and ``review/budget.py`` over that draw sums to 4.36 C at worst (slow, -40 C).

The new devices moved Magic's numbering of the extracted devices, and ngspice draws each
device's mismatch in netlist order, so the fixed seeds of CI now draw other samples than on
1dee9a2 (the VG sink is the fifth device of the extraction, and the first, which tempco
probes, kept its draw). At fast the ten samples of trim_error_mismatch read 0.31 to 1.21 C on
1dee9a2 and 0.30 to 1.71 C on 6efdd83, while the nominal point moved only from 0.587 to 0.582 C
(``signoff sim signoff/peltick.toml tempco --corner fast`` on 1dee9a2, and the sign-off of
6efdd83). The CHOP split of CI's samples now reaches 47% (slow, sample 2, -40 C).

Crossings and the reading budget (E2)
-------------------------------------

``make crossings`` on 6efdd83, nominal, with the typical curve of 7eb44c5 (the new start-up
does not move the settled oscillator: the nominal errors at CI's corners moved by 0.01 C at
most). Each figure is the error after trim at that temperature, in C, and the last column is
the largest drift of a counted state:

==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
crossing                    -40 C  -10 C  10 C   27 C   45 C   70 C   100 C  125 C  worst  settling
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
ff, 1.7 V, res, cap low     +0.33  +0.22  -0.03  -0.24  -0.40  -0.58  -0.85  -1.17  1.17   0.018%
ff, 1.7 V, res, cap high    -0.94  -0.99  -0.74  -0.32  +0.23  +0.88  +1.46  +1.73  1.73   0.014%
ff, 1.9 V, res, cap high    -0.64  -0.57  -0.14  +0.38  +0.89  +1.49  +1.95  +2.12  2.12   0.013%
ss, 1.9 V, res, cap high    +0.06  +0.11  +0.17  +0.21  +0.30  +0.44  +0.64  +0.85  0.85   0.011%
ss, 1.7 V, res, cap low     +0.18  +0.12  -0.01  -0.17  -0.29  -0.52  -0.84  -1.14  1.14   0.013%
tt, res, cap low            +0.39  +0.24  +0.10  0.00   -0.16  -0.37  -0.66  -0.96  0.96   0.013%
tt, res, cap high           -0.42  -0.22  -0.13  0.00   +0.11  +0.27  +0.47  +0.65  0.65   0.009%
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========

The worst crossing is again ff at 1.9 V with high passives. Ten mismatch samples there (``make
budget``, ``signoff sim review/crossings.toml tempco --corner ff_1v9_rchigh --samples 10``,
22 CPU minutes) give 0.98 to 3.17 C after trim, each worst at 125 C but one (sample 10 at
100 C); six of the ten miss the 2 C stretch goal and all meet the specification's 5 C.

A reading is taken at one temperature on one part, so the budget sums its terms there
(``review/budget.py``): the settled error after trim of that corner or sample at that
temperature, one count of COUNT plus the conversion's settling (0.28 counts) and three sigma
of noise (3 x 0.060 counts), each at the count size of that temperature and frequency, and the
tester's trim, CLK and insertion terms (0.58 C). The settling term is the worst of twenty
conversions at slow (``signoff sim review/conversions.toml conversion_settled --corner slow
--samples 10`` with draws 5 and 6 on 6efdd83). Their CHOP splits reach 45%, every COUNT is
within one count of (f_high + f_low) T (worst +0.63 counts), and the settling reaches 0.196
counts at a 33% split and 0.142 counts at 45%. Scaled linearly to the 47% of CI's samples the
worst becomes 0.28 counts, which the budget takes. The noise sigma is the worst corner's (0.060
counts at fast), which at slow and -40 C is pessimistic: there 0.041 counts sigma gives 0.23 C
at three sigma.

==========================================  ===================  ================
runs                                        worst sum at one     sum of the worst
                                            temperature          terms anywhere
==========================================  ===================  ================
sign-off of 6efdd83: four corners, ten      4.54 C (slow,        5.07 C
samples each                                sample 2, -40 C)
the seven crossings above, nominal          4.28 C (ff, 1.7 V,   5.46 C
                                            high, -40 C)
the sign-off and ten samples at ff, 1.9 V,  4.99 C (sample 2,    6.55 C
high passives                               125 C)
==========================================  ===================  ================

At the crossing's sample 2 the terms are 3.17 C settled, 0.85 C for one count, 0.24 C of
settling, 0.15 C of noise and 0.58 C fixed. That leaves no margin to the specification's 5 C,
so another draw at that crossing can give a reading outside it. The case stands in
``signoff/pending`` (reading_budget) until the oscillator's shape of f(T) and its mismatch
beyond the chopper are cut.

Crossings on the signed-off circuit (D5)
----------------------------------------

``make crossings`` on 7eb44c5 (the circuit of b427d3c, the settled-state tempco timing and the
typical curve made again with it), nominal. tempco trims at 27 C and 1.8 V and reads at the
crossing's supply; each figure is the error after trim at that temperature, in C, and the
last column is the largest drift of a counted state (all far inside the 0.05% bound).

==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
crossing                    -40 C  -10 C  10 C   27 C   45 C   70 C   100 C  125 C  worst  settling
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========
ff, 1.7 V, res, cap low     +0.35  +0.23  -0.02  -0.24  -0.39  -0.57  -0.85  -1.17  1.17   0.016%
ff, 1.7 V, res, cap high    -0.94  -1.00  -0.74  -0.32  +0.21  +0.88  +1.47  +1.73  1.73   0.023%
ff, 1.9 V, res, cap high    -0.65  -0.58  -0.15  +0.37  +0.89  +1.48  +1.95  +2.12  2.12   0.012%
ss, 1.9 V, res, cap high    +0.07  +0.11  +0.17  +0.21  +0.31  +0.44  +0.65  +0.86  0.86   0.009%
ss, 1.7 V, res, cap low     +0.18  +0.11  -0.01  -0.18  -0.29  -0.52  -0.84  -1.14  1.14   0.017%
tt, res, cap low            +0.39  +0.25  +0.10  0.00   -0.15  -0.36  -0.65  -0.95  0.95   0.007%
tt, res, cap high           -0.40  -0.21  -0.12  0.00   +0.11  +0.28  +0.49  +0.65  0.65   0.010%
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====  ========

Every crossing is inside the specification's 5 C. The 2 C stretch goal is missed at ff, 1.9 V
with high passives (2.12 C at 125 C), and the design's own 1 C aim at four crossings. Both
fast crossings with high passives rotate the curve the other way from the low-passive ones,
and ff at 1.7 V with high passives has grown from 0.51 C on 10eecf6 to 1.73 C. It was not run
on 5a0dfb2, whose one-shot reset was judged at the low-passive crossings only, so which change
since 10eecf6 moved it has not been run apart. The old timing
read the ff, 1.9 V, high-passive point at -40 C as -1.46 C, because its CHOP-low state was
still starting up (design failures). Each crossing took 86 to 133 CPU seconds.

The short benches at the other crossings, on the same commit:

==============================  ==============  ==============  ==========================
bench                           ss, 1.7 V,      ff, 1.9 V,      ff, 1.9 V, -40 C,
                                125 C, high     -40 C, low      res, cap high
==============================  ==============  ==============  ==========================
comparator delay                3.70 ns         3.05 ns         3.53 ns
start-up, nominal               1.59 us         2.15 us         4.03 us
start-up, 40 mismatch samples   not run         not run         2.29 to 7.04 us
phase margin                    70.6 deg        62.2 deg        71.1 deg
==============================  ==============  ==============  ==========================

The last column is the start-up case that the settled-state check found in tempco. There the
start-up kick leaves VG about 155 mV high, and the OTA's tail, a copy of the still low branch
current, slews NGATE across Cc for about 3.3 us. With mismatch (``signoff sim
review/crossings.toml startup --corner ff_cold_1v9_rchigh``, 10 samples of seed 3 and 30 of
seed 4) 8 of the 30 samples of seed 4 miss the specification's 5 us (5.05 to 7.04 us), and the
worst of seed 3 is 4.72 us. The three corners of CI meet the row with margin (2.07 us at slow).
This crossing stays open in ``signoff/pending`` until the start-up is mended.

One conversion against the settled frequency (D5)
-------------------------------------------------

``make conversions`` runs the conversion deck, START to DONE with the logic in d_cosim, and
``review/conversion_settled.py`` measures in the same run the frequency of each CHOP state
over the second half of its CLK period, where it has settled (its two halves agree within
3.3 ppm in every run). Expected is (f_high + f_low) T. "Settling" is the count that the
oscillator's own edges give over the window less the expected count, which is the part that
the CHOP toggles at both ends of the window leave, without the quantisation of COUNT. The run
is on the extracted core with the circuit of 78ac1b3, nominal and four mismatch samples (seed
5, samples 50001 to 50004) at tt and slow; the errors in C use the typical curve's slope at the
corner's temperature (0.529% per C at 27 C, 0.590% at -40 C).

======  =======  =====  =======  =======  ========  ======  =======  ========
corner  sample   COUNT  f_high   f_low    expected  error   in C     settling
======  =======  =====  =======  =======  ========  ======  =======  ========
tt      nominal  167    2.73917  2.73917  167.186   -0.186  -0.21 C  -0.022
tt      50001    167    2.42792  3.05032  167.182   -0.182  -0.21 C  -0.134
tt      50002    168    2.75005  2.73042  167.251   +0.749  +0.85 C  +0.000
tt      50003    164    2.45428  2.93444  164.451   -0.451  -0.52 C  -0.102
tt      50004    168    2.52297  2.98436  168.071   -0.071  -0.08 C  -0.097
slow    nominal  91     1.49026  1.49027  90.959    +0.041  +0.08 C  -0.021
slow    50001    91     1.26019  1.71161  90.692    +0.308  +0.58 C  -0.105
slow    50002    91     1.50870  1.49105  91.545    -0.545  -1.01 C  -0.015
slow    50003    89     1.28709  1.63590  89.203    -0.202  -0.39 C  -0.127
slow    50004    92     1.33356  1.67723  91.882    +0.118  +0.22 C  -0.107
======  =======  =====  =======  =======  ========  ======  =======  ========

Frequencies are in MHz. Every error is inside one count, as the quantisation allows. The
settling term grows with the CHOP split, up to -0.134 counts (0.15 C at tt, 0.24 C at slow in
C of that corner's count), because the state that follows each toggle starts away from its
settled frequency. The nominal runs leave -0.02 counts. The whole record took 22 CPU minutes
(about 2 CPU minutes a conversion).

Reading noise (D5)
------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
noise of a reading is an estimate from ``.noise`` (``make noise``, ``review/noise_analog.sp``
and ``review/noise.py``, on the circuit of 78ac1b3). The bandgap is powered up with CHOP low,
loaded by the comparator and the ramp with VC held at 0.35 V, and the relative frequency noise
is formed as dI/I - dV/V from the noise of I_PTAT into the ramp and of the filtered V_CTAT, so
their correlation is kept. The count is a sum over two CLK periods, so that spectrum is
weighted by ``|sinc(f 2T)|^2`` (a noise bandwidth of 8.19 kHz) from 10 Hz up. What lies below
10 Hz is drift between conversions and is left out. The comparator, biased at its trip point,
gives its input noise over its own bandwidth, which becomes a jitter per period of sigma_v over
the ramp slope. Each ramp restarts from a trip, so the jitter of the periods adds up over the
window. A lone res_high_po resistor gives exactly its thermal noise in the same deck, so the
poly resistors are noisy in ``.noise``.

========================  =======  ========  ==========  ==========
figure                    tt 27 C  tt -40 C  slow -40 C  fast 125 C
========================  =======  ========  ==========  ==========
V_CTAT at 1 kHz, nV/rtHz  181      192       180         180
V_CTAT, window            14.7 uV  15.6 uV   14.6 uV     14.6 uV
I_PTAT, window            477 pA   493 pA    423 pA      553 pA
sigma f/f, window         281 ppm  370 ppm   360 ppm     215 ppm
comparator, rms input     137 uV   130 uV    132 uV      147 uV
jitter a period           72 ps    85 ps     86 ps       64 ps
sigma of COUNT            0.047    0.043     0.041       0.060
sigma in C                0.053 C  0.063 C   0.061 C     0.041 C
========================  =======  ========  ==========  ==========

The bandgap's flicker noise sets the figure; the comparator adds 0.003 counts or less. The
count figures take f and the count length from the typical curve at the corner's temperature,
which is a little pessimistic at slow. Three sigma is below 0.19 C at every corner. The
estimate holds the bandgap in one CHOP state, so it does not take credit for the chopper's
removal of the OTA's flicker noise, and the .noise record took 16 CPU minutes.

Model and the routed logic
--------------------------

The model bench (``benches/model.py``) simulates the three leaves with the ramp current
probed, both CHOP states, and takes the model's constants from that run: I_PTAT into VC where
the ramp is half way up, V_CTAT, the ripple that the comparator's kickback leaves on V_CTAT
where the ramp meets it (the threshold offset), C_eff from the mid-ramp slope, the comparator
delay, and the reset interval from TRIP to where the mid-ramp line crosses zero. The model then
runs one conversion with the RTL in Icarus, and its COUNT is held against the transistors'
frequency in each CHOP state times one CLK period each. Figures from the CI run of 74b57c8 (``bash .ci/run`` on a clean clone, empty HOME):

======  ========  ========  =======  ========  =======  =======  =====  ==================
corner  I_PTAT    V_CTAT    offset   C_eff     delay    reset    COUNT  transistors' COUNT
======  ========  ========  =======  ========  =======  =======  =====  ==================
tt      1.578 uA  0.6918 V  2.56 mV  801.9 fF  3.33 ns  8.83 ns  167    167.16 (0.094%)
slow    1.133 uA  0.8099 V  1.07 mV  919.6 fF  4.15 ns  7.44 ns  91     90.94 (0.063%)
fast    2.319 uA  0.5079 V  5.47 mV  708.3 fF  2.88 ns  8.16 ns  363    363.22 (0.061%)
======  ========  ========  =======  ========  =======  =======  =====  ==================

I_PTAT and V_CTAT are the CHOP-low values. The model's frequency in each CHOP state is within
0.17% of the transistors' at every corner.

Before the threshold offset was in the model it read 0.4 to 1.2% fast (the kickback lifts
V_CTAT by 1 to 5.5 mV just as the ramp arrives), and before the reset interval ran to the
mid-ramp line it read 2.3% fast (design failures). The planted fault reset_switch (a 2 um reset
switch) gave 25.6% at tt in a ``signoff sim`` of the bench.

With the two-capacitor ramp the model's ramp starts from V_START, the charge that VC and the
switches hand to the next capacitor, and the reset interval gives way to the switch-over,
from TRIP to where VC leaves its lowest value. The current is the mean over the mid-ramp span.
Figures from the sign-off of a9e0ae3:

=======  ========  ========  =======  =======  ========  =======  =======  =====  ==================
corner   I_PTAT    V_CTAT    offset   V_START  C_eff     delay    switch   COUNT  transistors' COUNT
=======  ========  ========  =======  =======  ========  =======  =======  =====  ==================
tt       1.584 uA  0.6918 V  2.52 mV  61.4 mV  814.3 fF  3.43 ns  1.39 ns  185    184.33 (0.361%)
slow     1.120 uA  0.8099 V  1.06 mV  64.8 mV  920.1 fF  4.23 ns  1.05 ns  99     98.45 (0.560%)
fast     2.333 uA  0.5079 V  5.23 mV  54.7 mV  722.7 fF  2.96 ns  1.73 ns  415    413.97 (0.249%)
fs_cold  1.113 uA  0.8102 V  1.22 mV  61.9 mV  914.6 fF  3.73 ns  0.46 ns  98     97.83 (0.168%)
=======  ========  ========  =======  =======  ========  =======  =======  =====  ==================

The planted fault on the ramp is now its current steering drawn as NMOS switches alone, which
bends the top of the ramp at slow: the model reads 3.3% there in a ``signoff sim`` of the bench
on 24e6d0f, and 0.28% at tt.

The flow script takes peltick_ctrl through the stock OpenROAD flow on sky130hd with the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate. In the same CI run its worst setup slack
was 77.14 ns (slow; 79.15 ns fast), its worst hold slack 0.109 ns (fast; 0.153 ns slow), both
on reset removal checks of the OSC reset pipe, and the routed design had no routing or
antenna violations. OSC is constrained at 10 MHz, against 5.95 MHz at fast and 125 C. One run
takes about 3.5 minutes of wall time on two threads. With the test-mode exit of 78ac1b3
(TEST_CLEAR and its OSC-side clear) the CI run of b23f577 gave 77.163 ns of setup slack, 0.095 ns
of hold slack and no violations.

Reading error over temperature (records)
----------------------------------------

``make records`` runs ``review/linearity.py`` at each corner (run on 7eb44c5, with the typical
curve and the settled-state timing of that commit; the first run, on 74b57c8, is in the last
two columns). It simulates the
leaves at eight temperatures and at 27 C and 1.8 V, fits each model constant as a cubic in
temperature, and trims the way the datasheet says: four test-mode GATE windows of 0.5 ms at
27 C and 1.8 V, two in each CHOP state, through the model with the RTL. It then reads one
conversion at every degree from -40 to 125 C through the typical curve.

======  ===========  =======  ===========  ===========  =============  ==========  ===========  ===========
corner  one reading  settled  tester trim  COUNT at     C a count at   model at    one reading  settled
                                           -40 / 125 C  -40 / 125 C    the nodes   on 74b57c8   on 74b57c8
======  ===========  =======  ===========  ===========  =============  ==========  ===========  ===========
tt      1.25 C       0.12 C   0.019 C      115 / 279    1.47 / 0.68 C  0.21%       1.25 C       0.15 C
slow    1.84 C       0.52 C   0.055 C      91 / 221     1.85 / 0.85 C  0.26%       1.88 C       0.49 C
fast    1.27 C       0.76 C   -0.024 C     152 / 363    1.12 / 0.52 C  0.45%       1.65 C       0.76 C
======  ===========  =======  ===========  ===========  =============  ==========  ===========  ===========

``make records`` on 6efdd83, with fs_cold added, gave one reading 1.38 / 1.60 / 1.48 / 1.74 C,
settled 0.12 / 0.42 / 0.78 / 0.39 C and tester trim 0.021 / -0.031 / -0.051 / 0.007 C at tt /
slow / fast / fs_cold, with 91 / 219 counts and 1.86 / 0.86 C a count at -40 / 125 C at fs_cold
(7.3 CPU minutes). These differ from the figures of 7eb44c5 by up to 0.24 C one reading and
0.10 C settled. The new start-up moves the oscillator's phase in the window, which sets each
reading's quantisation, but which change since 7eb44c5 moved the settled figures was not run
apart.

Every figure is inside the specification's 5 C, and one reading stays inside the 2 C stretch
goal too. "Tester trim" is the error that the four GATE windows leave at 27 C against a trim
from the settled frequency.

"Settled" is the model's own frequency read through the trim, with no count quantisation;
"one reading" is one conversion's COUNT. The conversion starts the oscillator at a phase that
follows from its start-up, not at random, so the quantisation error of a reading wanders with
temperature between zero and one count. The model matches the transistors at the eight
simulated temperatures to within the figure in the last column. The settled errors agree with
tempco's figures from the transistors within about 0.2 C; the difference is the model's fit
and the tester's trim at the corner's process.

CPU time
--------

The new-user trial on a fresh clone of efda2e9 (empty HOME, 8 cores): the README's first command
took 3 min 26 s and printed COUNT 184, and ``make test`` then took 33 min 27 s of wall time and
151 CPU minutes (150.1 user, 1.2 system), with ``make crossings``, ``make comp-offset``, ``make
bgr-mismatch``, ``make records`` and the oscillator bench at four corners running beside it on the
same cores. It ended ``SIGNOFF PASS`` for both configurations with every planted fault caught.
``make comp-offset`` took 11 min 11 s and 43 CPU minutes, and ``make bgr-mismatch`` 2 min 8 s and
8 CPU minutes.
The CI run of f9fb732 (``bash .ci/run`` on a clean clone, empty HOME, 8 cores, nothing else
running) took 26 min 57 s of wall time and 148 CPU minutes (146.6 user, 1.2 system; spec 1239 s,
faults 120 s), ended ``SIGNOFF PASS`` for both configurations with every planted fault caught,
and gave the sign-off figures of efda2e9 to the last printed digit.
On 95d5aaf, whose CI benches are those of 9089a52 (CI run of 144 CPU minutes, 142.9 user,
1.2 system), the README's first command on a fresh clone took 3 min 58 s and 237 CPU seconds
and printed COUNT 184, and ``make test`` then took 26 min 37 s of wall time and 162 CPU minutes
(161.0 user, 1.4 system) with nothing beside it. The CI run that followed on a clean clone
(empty HOME, 8 cores, nothing else running) took 37 min 42 s and 208 CPU minutes (206.3 user,
1.8 system; spec 1782 s against 1435 s in that ``make test``, faults 168 s, the Python tests 46 s
against 33 s) and ended ``SIGNOFF PASS`` for both configurations with every planted fault
caught. The CI run of fe7a543, which changes only these records, took 36 min 50 s and 205 CPU
minutes. The conversion bench at tt alone then took 280 CPU seconds with an empty HOME and 292
with the usual one, more than the whole first command had taken before, so the host was slower
during both CI runs and the empty HOME is not the cause.

The two-capacitor ramp costs more to simulate: its flip-flop and phase generator switch every
period, and trtol=2 shortens the steps around each TRIP. A tempco run at tt took 26 s against
17.5 s for the one-shot ramp in the same deck on one host, and the whole tempco set of the
sign-off 119 CPU minutes at trtol=3 (8823994) against 70 on 6efdd83. Counting the first state
from 4 us instead of 6 us takes back about 15% of it. ``make test`` on a fresh clone of
a9e0ae3 (the new-user trial, with ``make budget``, ``make records`` and the oscillator bench
running beside it on the same 8 cores) took 31 min of wall time and 169 CPU minutes (167.8
user, 1.4 system) and ended ``SIGNOFF PASS`` for both configurations; the README's first
command took 4 min 4 s before it. The CI run of 9c59622 (``bash .ci/run`` on a clean clone,
empty HOME, 8 cores, nothing else running) took 27 min 53 s of wall time and 153 CPU minutes
(151.6 user, 1.2 system), ended ``SIGNOFF PASS`` for both configurations with every planted
fault caught, and gave the sign-off figures of a9e0ae3 to the last printed digit.

With the fourth corner, ``make signoff`` on 6efdd83 (``signoff run`` on both configurations side
by side, 8 cores) took 16 min 3 s of wall time and 101 CPU minutes, and ended ``SIGNOFF PASS``
for both. The 44 tempco points (four corners, each nominal and ten samples) are most of it.
The CI run of 44d5e8c (``bash .ci/run`` on a clean clone, empty HOME, 8 cores, the README's
first command and then ``make test``) took 18 min 55 s of wall time and 105 CPU minutes (103.7
user, 1.2 system), ended ``SIGNOFF PASS`` for both configurations with every planted fault
caught, and gave every figure of that sign-off to the last printed digit. On a two-core machine
the same work would take about 55 minutes of wall time.
The CI run of 98301e8 (the same kind of run, after the review mends, which also give the core's
own configuration its fs_cold corner) took 21 min 51 s and 118 CPU minutes (116.7 user, 1.3
system), ended ``SIGNOFF PASS`` for both configurations with every planted fault caught, and
again gave every figure of the sign-off of 6efdd83. On two cores that is about an hour of wall
time, inside CI's two hours.

The CI run of b23f577 (``bash .ci/run`` on a clean clone, empty HOME, 8 cores, the README's
first command and then ``make test``) took 17 min 26 s of wall time and 87 CPU minutes, and
ended ``SIGNOFF PASS`` for both configurations. The 33 tempco points took 72 to 137 CPU seconds
each and 54 CPU minutes in all, with the settled-state timing (6 us before the first state,
four periods a state). The same timing took a tempco point at tt from 74 to 95 to 101 CPU
seconds in runs outside CI on one host, so it costs about a third more than the old timing. The
planted faults took 92 s, and the first command 2 min 36 s before ``make test``. On a two-core
machine the same work would take about 45 minutes of wall time. The same CI run on 3241479
(documents and the tests' shared record writer changed) gave the same figures, ended
``SIGNOFF PASS`` for both configurations and took 16 min 41 s and 84 CPU minutes.

The CI run of 74b57c8 took 41 min 19 s of wall time and 247 CPU minutes on 8 cores, against
the 30 minute aim. Signoff started the benches in the order of the specification's rows, so
the 33 tempco points (217 to 382 CPU seconds each, 158 CPU minutes in all) filled the cores for
the first 19 minutes. The conversion and test-mode benches only started then, and the
conversion at fast, which simulates 640 oscillator periods after the 124 us wait for the
synchronisers, took 13 minutes alone. The planted faults added 3.7 minutes at the end, most of
it the comparator fault's three comparator runs.

The earlier CI run of 6c72d97, with the same benches but two-period tempco states that left
seven mismatch points without a value, took 32 minutes and 188 CPU minutes. The same decks
took 30 to 50% more CPU in the run of 74b57c8 (the oscillator bench at tt 92 against 66 s),
so the machine's speed varies between runs by about as much as the steps below saved:

====================================  ==========================================================
change                                effect, CPU seconds
====================================  ==========================================================
5 ns steps (1 and 2 ns before)        conversion at tt 808 to 419, tempco point at tt 369 to 261
tempco timing (3.4 us, two periods)   tempco point at tt 242 to 180, at slow 212 to 137
comparator bench settles 4 us, not 6  comparator at slow 203 to 162
reltol 1e-3 in the count decks        test mode at fast 540 to 507, not taken
====================================  ==========================================================

The CI run of a16f5cf, whose sources differ from 74b57c8 in the documents and in one row
less in ``signoff/pending`` (the datasheet's, which it wrote), gave the same
figures, ended ``SIGNOFF PASS`` for both configurations and took 28 min 49 s and 167 CPU
minutes (spec 1488 s, faults 192 s), inside the aim. With the host at its slower speed the
same work takes about 41 minutes.

What is left is the extracted core's cost, about 0.8 s of CPU an oscillator period against
0.3 s on the schematic. Magic extracts each finger as a device (125 MOSFETs in 59 groups of parallel fingers);
merging parallel fingers would cut the device count by half but puts
one mismatch draw and one width bin where the layout has sixteen, so it was left out. On a
slow host day the 30 minute aim is missed.

Schematic and extracted core
----------------------------

The extracted figures are from the CI run of 12d5006 (``bash .ci/run`` on a clean clone, empty
HOME), except start-up, which is ``signoff sim`` on 0ad2603 after the IPTAT reroute. The
schematic figures are ``signoff sim --schematic`` on 0ad2603, with no estimated wire loads left
in peltick_bgr. Both tempco columns are judged against the typical curve of the extracted core.

==============================  ======================  ============================
row                             schematic               extracted core
==============================  ======================  ============================
frequency at 27 C, tt           2.758 MHz               2.744 MHz (2.738 on 0ad2603)
start-up, tt / slow / fast      1.39 / 1.74 / 0.94 us   1.66 / 2.07 / 1.12 us
phase margin, tt / slow / fast  66.8 / 70.9 / 66.5 deg  65.3 / 69.0 / 67.0 deg
trim error, tt / slow / fast    0.21 / 0.40 / 0.90 C    0.01 / 0.50 / 0.62 C
==============================  ======================  ============================

The drawn core lowers the frequency by 0.5 to 0.7% and slows start-up by about 20%. The ten
mismatch samples at each corner on the extracted core (CI, 12d5006) give a trim error of 0.13
to 0.66 C at tt, 0.20 to 1.06 C at slow and 0.32 to 1.21 C at fast. That CI run took 51 min
44 s and 318 CPU minutes; tempco took 300 to 500 CPU seconds a point.

Crossings (C1)
--------------

tempco trims at 27 C and 1.8 V and reads at the crossing's supply. Each column is the largest
error after trim over the eight temperatures, against a typical curve made from the same
circuit. The first column is the schematic of d35a2d4 before the OTA change. The others are on
the extracted core: ``make crossings`` on the circuit of 72c30b2 (the OTA change, reset as
before), ``make crossings`` on 10eecf6 (reset one-shot with L = 1 stages), and tempco runs of
``review/crossings.toml`` on the circuit of 5a0dfb2 (one-shot with L = 0.5 stages), judged
against a tt run of that circuit at the same temperatures because its curve was not yet made.

========================  =======  =======  =======  =======
crossing                  d35a2d4  72c30b2  10eecf6  5a0dfb2
========================  =======  =======  =======  =======
ff, 1.7 V, res, cap low   1.94 C   1.60 C   1.98 C   1.18 C
ff, 1.7 V, res, cap high  not run  0.54 C   0.51 C   not run
ss, 1.9 V, res, cap high  0.97 C   0.85 C   0.91 C   not run
ss, 1.7 V, res, cap low   1.22 C   1.11 C   1.55 C   1.15 C
tt, res, cap low          0.84 C   0.80 C   0.63 C   not run
tt, res, cap high         0.56 C   0.52 C   0.38 C   not run
========================  =======  =======  =======  =======

The 1 C aim is met at four of the six crossings and missed at the two that combine low
passives with 1.7 V (1.18 and 1.15 C on 5a0dfb2). The short benches at the other crossings, on
10eecf6: comparator delay 3.70 ns at ss, 1.7 V, 125 C and 3.05 ns at ff, 1.9 V, -40 C; start-up
1.59 and 2.65 us; phase margin 70.6 and 62.2 degrees.

Period terms (C1)
-----------------

``make period-terms`` on the circuit of 72c30b2 splits each period of the extracted core into
the ramp (reset release to the crossing of V_CTAT), the comparator delay and the rest up to the
next release, at -40, 27 and 125 C. In ln f(125 C)/f(27 C), against the typical corner:

=========================  ========  ============  =============
term                       tt        res, cap low  res, cap high
=========================  ========  ============  =============
whole period               0.51069   -0.00421      +0.00270
ramp alone                 0.52777   -0.00090      +0.00026
I_PTAT/V_CTAT of the core  0.52870   -0.00033      +0.00025
added time at 27 C         10.30 ns  9.35 ns       10.97 ns
=========================  ========  ============  =============

One C is about 0.0052 in ln f at the hot end. With low passives the shape moves by 0.81 C, of
which 0.63 C comes from the added time (comparator delay 3.4 ns, reset 6.9 ns at 27 C), 0.11 C
from the rest of the ramp and 0.06 C from the core.

Loop (C2, C3)
-------------

The loop bench, before (schematic of d35a2d4 with estimated wire loads) and after the OTA change
(the netlists of 3f3d865 with the estimated wire loads that the same commit then removed). The
offset is v(ve1) - v(vr) from an operating point with VC held.

================================  =================  =================
run                               d35a2d4            3f3d865
================================  =================  =================
loop gain, ff, 125 C, 1.7 V       11.8 dB            17.7 dB
loop gain and margin, tt          22.3 dB, 54.0 deg  24.5 dB, 65.9 deg
margin, slow / fast               57.7 / 63.2 deg    70.1 / 65.6 deg
worst of ten tt samples           49.5 deg           63.9 deg
OTA offset, ff, 125 C, 1.7 V      +111.7 uV          +4.2 uV
OTA offset, ff, 125 C, 1.9 V      -67.1 uV           -1.1 uV
reading, fast, 1.7 against 1.9V   -0.81 to -1.22 C   -0.61 to -0.86 C
headroom of branch sources, slow  81 mV              89 mV
================================  =================  =================

On the extracted core of 72c30b2 the margin is 65.3 deg at tt, 69.0 at slow and 67.0 at fast,
and the ten tt samples give 63.1 to 68.2 degrees.

Start-up (C4)
-------------

======  =================  =================  =================
corner  d35a2d4 schematic  3f3d865 schematic  72c30b2 extracted
======  =================  =================  =================
tt      2.71 us            1.41 us            1.66 us
slow    3.49 us            1.76 us            2.07 us
fast    1.90 us            0.96 us            1.12 us
======  =================  =================  =================

On the extracted core the voltage across R1 dips by about 1.9% for 1 ns at every ramp reset
(``doc/failures.md``, "Ramp edge coupled into the branch nodes"), which is what keeps slow above
2 us.

The MIM plates
--------------

Magic adds the plate overlap of each MIM as wiring capacitance on top of the cap_mim_m3_1
device: 47.6 fF beside the V_CTAT filter capacitor and 223 fF beside Cc. With both taken out of
the extraction of 72c30b2, the loop bench gives 63.8 deg at tt against 65.3 deg with
them. No frequency row depends on an extracted MIM, because C_T is in the schematic ramp. The
pending list keeps this as a 'tool:' row.

CPU time on the extracted core
------------------------------

The extracted core has 188 devices, 40 of them shorted dummies, and 345 capacitors. With the
dummies left out, ``make curve`` on 5a0dfb2 took 0.90 s of CPU an oscillator period (33 s a
temperature), against 0.30 s on the schematic.

First circuit (schematic, e6bac23)
----------------------------------

The sections from here on are the runs of the first circuit. Unless a line says otherwise, every figure comes from one CI run, ``bash .ci/run`` on a clean clone of commit
e6bac23 (8 cores, empty HOME), which ran ``signoff run signoff/peltick.toml`` whole. All figures
are from the schematic: transistors with estimated wire loads, since no block is drawn yet.

Loop in both chopper states (R1)
--------------------------------

The loop bench breaks the loop between OTAOUT and NGATE with a Tian probe, with the comparator
and ramp as load and VC held at 0.35 V.

======  ==========  =========  =========  ========
corner  chop state  loop gain  crossover  margin
======  ==========  =========  =========  ========
tt      low, high   22.3 dB    748 kHz    54.0 deg
slow    low, high   25.6 dB    582 kHz    57.7 deg
fast    low, high   13.5 dB    794 kHz    63.2 deg
======  ==========  =========  =========  ========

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

=================  ==============  ================
tt, 10 samples     with the swap   without the swap
=================  ==============  ================
error after trim   0.16 to 0.75 C  0.06 to 1.31 C
sigma after trim   0.16 C          0.38 C
error before trim  0.29 to 2.64 C  0.61 to 7.10 C
sigma before trim  0.73 C          1.91 C
=================  ==============  ================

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
temperatures of which only -40 and 125 C are fit points (27 C is not one), finds 0.02 C
after trim.

Frequency of each chopper state
-------------------------------

======  ===========  ===========  =======
corner  CHOP low     CHOP high    split
======  ===========  ===========  =======
tt      2.73935 MHz  2.73931 MHz  -0.001%
slow    1.48270 MHz  1.48270 MHz  0.001%
fast    5.97249 MHz  5.97251 MHz  0.0003%
======  ===========  ===========  =======

The slow line is from ``make review`` on commit fc6965a (CI runs the osc bench at tt and fast
only). With mismatch the states split by
far more: over 10 samples at tt the tempco bench saw the two states differ by up to 66% at
-40 C with the first OTA pair (W 8 um), and by up to 32% after it was widened to 32 um. The
count averages the two states.

CPU time (R11)
--------------

The CI run took 14 min 38 s of wall time and 66 CPU minutes on 8 cores. ngspice's analysis time
for one run of each deck, and the tempco figures that its script prints:

==========  ====================  ==================================
bench       CPU seconds, one run  notes
==========  ====================  ==================================
osc         37 (tt), 58 (fast)    39 us, about 46 periods at tt
comp        50 to 72              10 us with a 0.2 ns step
loop        0.5 to 1              four AC sweeps
startup     6 to 16               12 us
conversion  247 to 338            236 us, the logic in d_cosim
testmode    189 to 293            204 us, the logic in d_cosim
tempco      93 to 108 a point     0.33 to 0.38 s a period, 33 points
==========  ====================  ==================================

The plan assumed 0.3 s of CPU a period; tempco sees 0.33 to 0.38 s, and the conversion and
test-mode benches spend most of their time in the oscillator's 100 to 170 us of running.
