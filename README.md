# peltick

peltick is a duty-cycled temperature sensor macro for SKY130. A bandgap core with a 1:8 pair of
PNPs gives a PTAT current and a CTAT voltage. The current charges a MIM capacitor up to the
voltage, a comparator resets the capacitor, and so the oscillator runs faster as the die gets
warmer: about 1.9 MHz at -40 C, 2.7 MHz at 27 C and 4.6 MHz at 125 C (typical, from the
typical curve made on the extracted core). The control
logic powers the analog part up for one period of the 32.768 kHz clock, counts oscillator
edges over the next two periods and powers down again, so the macro draws no analog current
between readings. The OTA and both branch sources of the bandgap are chopped: the two count
periods see opposite signs of their offsets, and the count averages them away.

```
                    +----------------------- peltick_analog -------------------------+
                    |                                                                |
 PWRUP, CHOP  ----->|  peltick_bgr                      peltick_comp   peltick_ramp  |
 (kit buffers)      |  core: Q1, 8 x Q2, R1      VCTAT   +--------+ TRIP  delay     |
                    |  chopped OTA, mirror  ------------>| -      |------>chain --+  |
                    |                         IPTAT  VC  |        |              |  |
                    |                       ------------>| +      |   C_T   reset<+  |--> OSC
                    |                         VGC bias ->|        |   (MIM)         |
                    +----------------------------------------------------------------+
                                                                                   |
 CLK, RESETN, START, TESTEN, GATE --> peltick_ctrl (SystemVerilog) <---------------+
                                      --> COUNT[11:0], DONE, TESTOUT, PWRUP, CHOP
```

## Results

| row | limit | result | corner | source | run |
|---|---|---|---|---|---|
| frequency at 27 C, 1.8 V | 2.08 to 3.47 MHz | 2.744 MHz (2.738 MHz on 0ad2603) | tt | extracted core | CI, 12d5006 |
| error after one-point trim | 5 C (stretch 2 C) | 0.62 C (tt 0.01, slow 0.50) | fast | extracted core | CI, 12d5006 |
| error after trim, 10 mismatch samples | 5 C | 1.21 C (tt 0.13 to 0.66, slow 0.20 to 1.06, fast 0.32 to 1.21) | fast, sample 1 | extracted core | CI, 12d5006 |
| comparator delay | 5 ns | 4.23 ns (tt 3.39, fast 2.91) | slow | extracted core | CI, 12d5006 |
| start-up to 2% of I_PTAT | 5 us (stretch 2 us) | 2.07 us (tt 1.66, fast 1.12) | slow | extracted core | outside CI, 0ad2603 |
| loop phase margin, both chopper states | 45 deg | 65.3 deg (slow 69.0, fast 67.0) | tt | extracted core | CI, 12d5006 |
| idle current, 125 C, 1.9 V | 200 nA | 3.1 nA | fast | extracted core | CI, 12d5006 |
| active current at 27 C, 1.8 V | 50 uA | 36.2 uA | tt | extracted core | CI, 12d5006 |
| test-mode count, 10 us GATE | 1 count | 0.55 count | tt | extracted core, logic in d_cosim | CI, 12d5006 |
| conversion, START to DONE | 1 count | 0.52 count | tt | extracted core, logic in d_cosim | CI, 12d5006 |
| conversion at every corner | 1 count | 0.52 count (least 0.10) | tt | extracted core, logic in d_cosim | CI, 12d5006 |
| logic bench and reset test | 0 failures | 0 | Icarus | RTL | CI, 12d5006 |
| peltick_bgr DRC, LVS, extraction | clean, match | clean in both decks, 80 devices and 9 ports match | | layout | `signoff run signoff/peltick_bgr.toml`, 0ad2603 |
| model agreement | 2% | not built | | | pending |
| logic flow slack and violations | 0 ns, 0 | not built | | | pending |

"CI, 12d5006" is `bash .ci/run` on a clean clone of commit 12d5006 with an empty HOME on 8
cores. It took 51 min 44 s (318 CPU minutes) against the 30 minute aim, because the extracted
core costs about 0.9 s of CPU an oscillator period against 0.3 s for the schematic. That run
ended `SIGNOFF FAIL` on one row: start-up at slow never settled within 2%, because the IPTAT
line coupled each ramp reset into the branch nodes. Commit 0ad2603 reroutes IPTAT, and its
start-up figures above come from `signoff sim signoff/peltick.toml startup` at tt, slow and
fast on that commit; `signoff run signoff/peltick_bgr.toml` on 0ad2603 ended `SIGNOFF PASS`.
Every other figure is from the 12d5006 run, whose drawn core differs from 0ad2603 only in the
IPTAT route (frequency 2.744 against 2.738 MHz, margin 65.31 against 65.30 degrees).

"Extracted core" means peltick_bgr as drawn and extracted by Magic (capacitance only), with
peltick_comp and peltick_ramp on their schematics; signoff's lines call such rows "on the
schematic" because two of the three cells are. The start-up stretch goal is missed at slow
(2.07 us), and the trim-error stretch goal is met everywhere. The schematic figures beside
these, the crossings and the CPU times are in `doc/review_runs.rst`.

## Using it

Two commands do the set-up and the checks on a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make conversion` | builds the logic and runs one whole conversion at typical, START to DONE, and prints COUNT |
| `make test` | builds everything, runs the Python tests and `signoff run` on each configuration in `signoff/` |

`signoff` is the sign-off tool this project needs; it is installed on the project's machines
and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. While
rows stand in `signoff/pending` the run ends with `SIGNOFF OPEN`, which is not a sign-off.

Other targets: `make layout` draws the core (`build/gds/peltick_bgr.gds`, never committed) and
extracts it for the benches, `make layout-plot` remakes `doc/peltick_bgr_layout.png` from that
GDS, `make curve` remakes the typical curve (`model/typical_curve.csv`, generated by
`benches/curve.py` from the extracted core), and `make review`, `make crossings` and
`make period-terms` repeat the review runs kept outside CI.

## The drawn core

peltick_bgr (core, OTA and mirror) is drawn by `layout/peltick_bgr.py`, which places three parts:
the PNP array with R1 and the V_CTAT filter (`layout/bgr_bipolar.py`), the PMOS sources with
their cascodes, branch swap, bias and start-up (`layout/bgr_sources.py`), and the OTA with its
NMOS array, choppers and Cc (`layout/bgr_ota.py`). The eight Q2 sit around Q1 in the kit's fixed
PNP cell, the VG sources and the OTA pair are common-centroid with dummies, and R1 has dummy
strips at both ends. `signoff/peltick_bgr.toml` checks it in the kit's KLayout deck, Magic and
netgen, and the macro's configuration simulates its extraction in every bench, with the shorted
dummies left out of the simulated netlist (`layout/drop_dummies.py`).

![peltick_bgr layout](doc/peltick_bgr_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | the analog blocks, one hand-written SPICE subcircuit a file |
| `layout/` | the klayout.db script of the drawn core, its three parts and the plot |
| `rtl/` | `peltick_ctrl.sv`, the conversion and test-mode logic |
| `benches/` | ngspice decks and command benches that signoff runs, and their post scripts |
| `peltick_measure/` | measurement code (edges, frequency, settling, the typical curve and the trim) |
| `model/` | the typical curve, generated |
| `signoff/` | the locked limits, the macro's and the drawn core's configurations, the pending list |
| `review/` | configuration and decks of the review runs kept outside CI |
| `tests/` | pytest cases and their inputs, and the planted faults (`tests/faults/`) |
| `doc/` | control logic, design review, review runs and design failures |

## Open items

`signoff/pending` lists every row that is not met and every part not built yet. CI prints it
before it runs anything.
