# Release set of commit 709e12f

`make run` on a clean clone of commit 709e12f with 6 ngspice workers on 6 cores (`IMAD_JOBS=6`, cores 2 to 7, while `.ci/run` held the other two) built every built cell at every built corner: typ_1p20V_25C and slow_1p08V_125C fresh, and slow_1p08V_125C_worst10y aged. The other release corners (fast_1p32V_m40C, typ_1p20V_25C_typ10y and fast_1p32V_m40C_worst10y) are not built yet, and their configurations' `present` rows stand in `signoff/pending`. The whole `make run` took 917 s with the set-up of its virtual environment, on a host about twice as fast per transient as that of the release before (run 20261221T190026Z took 9,159 s of ngspice CPU for 62,052 transients).

| step | run | transients | ngspice CPU (s) | wall (s) |
|---|---|---|---|---|
| `imad run --set release` | 20261222T062129Z | 60,684 | 4,380 | 824 |
| `imad paths --set release` | 20261222T063514Z | 58 | 97 | 24 |
| `imad delay --direct` (`make release-delay`) | 20261222T063612Z | 1 | 0 | |

New in this release: the fresh tables of sg13g2_mux2_1 A0->X and A1->X hold the larger delay and the larger slew over the other data pin low and high at each grid point, because OpenSTA applies each of them in both states (H1 of the design review). Their grids were refined again over both states (data/grids, runs 20261222T061625Z and 20261222T061624Z). `imad sides` runs both states at the grid's corners, at 6 points per arc edge drawn between grid values and at 8 fixed rows, against the written tables; in this run its worst row was 0.31 of the bound of 5 % or 2 ps at typ_1p20V_25C (A1->X fall slew, −1.53 % at 1.51945 ns and 2.31 fF) and 0.34 at slow_1p08V_125C (A1->X rise slew, −1.72 % at 2.1605 ns and 1.89 fF). With one state alone the same check missed by up to 7.0 % in delay and 28.9 % in slew. The model no longer runs the other state's fresh lattice, since the fresh run holds it, so the run took 1,368 transients fewer than the release before. Every other cell's tables, medians, unseen points and constraints came out as in that release.

## Sign-off

Both release configurations are OPEN, and every open item is a release corner that is not built yet. Each verdict line as `signoff run` printed it:

```
signoff 1.6c: release-fresh (models, ihp-sg13g2); logs in build/signoff/release-fresh
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
OPEN  liberty      56 of 57 items passed, 1 s
        fail fast_1p32V_m40C/present: corner fast_1p32V_m40C has no lib, so nothing is judged at it [open: not built yet: release corner; no refined grid (data/grids), no tables and no library]
        note: corners with no lib: fast_1p32V_m40C
PASS  reference    2 of 2 items passed, 2 s
        note: corner typ_1p20V_25C: constraints, whose definitions vary, are 5% from the kit's at the median and are not judged here
        note: corner slow_1p08V_125C: constraints, whose definitions vary, are 6% from the kit's at the median and are not judged here
PASS  logic        36 of 36 items passed, 5 s
PASS  arcs         495 of 495 items passed, 18 s
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance, leakage, energy
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF OPEN release-fresh (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults

signoff 1.6c: release-aged (models, ihp-sg13g2); logs in build/signoff/release-aged
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   reference    corner slow_1p08V_125C_worst10y was not compared: every pMOS threshold is shifted by NBTI after 10 years of stress at 1.32 V and duty 0.5, at the stress temperature of largest shift, so the kit's fresh tables are no reference; no table was compared with the kit's
PASS  lock         2 of 2 items passed, 0 s
OPEN  liberty      28 of 30 items passed, 0 s
        fail typ_1p20V_25C_typ10y/present: corner typ_1p20V_25C_typ10y has no lib, so nothing is judged at it [open: not built yet: release corner; no aged tables and no library]
        fail fast_1p32V_m40C_worst10y/present: corner fast_1p32V_m40C_worst10y has no lib, so nothing is judged at it [open: not built yet: release corner; its fresh corner fast_1p32V_m40C is not built]
        note: arcs that the library leaves out: sg13g2_mux2_1 (A0 rise to X rise, A0 fall to X fall)
        note: corners with no lib: typ_1p20V_25C_typ10y, fast_1p32V_m40C_worst10y
PASS  logic        18 of 18 items passed, 5 s
        note: run with the configured netlist: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_buf_8, sg13g2_dfrbp_1
PASS  arcs         241 of 241 items passed, 12 s
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance, leakage, energy
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF OPEN release-aged (not signed off): 3 passed; open: liberty; not applicable: reference, spec, rebuilt, goals, faults
```

## Kit medians

Signoff's median error of every written delay and slew against the kit's tables of the same corner is 3.62 % at typ_1p20V_25C and 3.06 % at slow_1p08V_125C (the specification's bound for plain netlists is 25 %). The medians of each cell below come from signoff's reference CSVs, delay and slew entries only.

| cell | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| sg13g2_inv_1 | 7.65 % | 5.30 % |
| sg13g2_nand2_1 | 5.57 % | 4.09 % |
| sg13g2_nand3_1 | 3.66 % | 3.12 % |
| sg13g2_a21oi_2 | 5.59 % | 5.04 % |
| sg13g2_mux2_1 | 1.59 % | 1.41 % |
| sg13g2_xor2_1 | 1.73 % | 1.51 % |
| sg13g2_buf_8 | 6.00 % | 5.65 % |
| sg13g2_dfrbp_1 | 1.63 % | 1.74 % |

## Unseen points at slow_1p08V_125C_worst10y

430 points (the committed draw and the fixed rows) were run directly in ngspice, each for delay and slew, 168 of them on sg13g2_dfrbp_1. The worst point of each cell, as a share of the bound of 5 % or 2 ps:

| cell | worst | arc and figure | slew (ns) | load (pF) | error |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.29 | A->Y fall delay | 2.19358 | 0.0295638 | −1.44 % (−10.66 ps) |
| sg13g2_nand2_1 | 0.24 | B->Y fall delay | 0.38207 | 0.00722517 | −1.19 % (−2.70 ps) |
| sg13g2_nand3_1 | 0.33 | B->Y rise slew | 0.394269 | 0.0131745 | +1.66 % (+3.53 ps) |
| sg13g2_a21oi_2 | 0.50 | A1->Y rise slew, fixed row | 0.25 | 0.0015 | +2.52 % (+1.40 ps) |
| sg13g2_mux2_1 | 1.03 | A0->X fall slew, fixed row | 0.513484 | 0.00246205 | +5.17 % (+3.44 ps) |
| sg13g2_xor2_1 | 0.42 | B->X[!A] rise slew, fixed row | 2.0 | 0.005 | −2.08 % (−4.13 ps) |
| sg13g2_buf_8 | 0.28 | A->X rise delay | 2.02425 | 0.00571434 | −1.42 % (−5.94 ps) |
| sg13g2_dfrbp_1 | 0.70 | CLK->Q_N rise slew, drawn off the diagonal | 1.72686 | 0.00440885 | +3.52 % (+3.19 ps) |

sg13g2_mux2_1 A0->X misses, so that arc is left out of the aged library, the cell is marked `dont_use`, and the miss is a row of `signoff/pending`. The worst arc written is sg13g2_mux2_1 A1->X fall slew at 0.868509 ns and 2.87552 fF, −3.10 % (−3.25 ps, 0.62 of the bound). All 92 rows of the derate check passed.

The flip-flop's points by kind, worst as a share of the bound:

| points | worst delay | worst slew |
|---|---|---|
| on the diagonal (36) | 0.30, CLK->Q fall, −1.50 % | 0.32, RESET_B->Q fall, +1.61 % (+0.91 ps) |
| over the whole domain (36) | 0.50, CLK->Q_N rise, −2.48 % (−15.84 ps) | 0.70, CLK->Q_N rise, +3.52 % (+3.19 ps) |
| profile rows (96) | 0.47, CLK->Q_N fall, −2.36 % (−15.39 ps) | 0.59, RESET_B->Q_N rise, −2.97 % (−2.71 ps) |

`make release-delay` asked `imad delay` for sg13g2_dfrbp_1 CLK->Q fall at 1.9 ns and 4 fF, with the clock devices at duty 0.5, the data and latch devices at 0.9 and the reset devices at 0, at 1.2 V, 60 C and 3 years. The answer was −1.66 % in delay (−11.07 ps) and +0.38 % in slew (+0.15 ps) from the direct run 20261222T063612Z.

## Timed paths

| library | compared paths | edge cases | untimed | unreachable | worst error |
|---|---|---|---|---|---|
| typ_1p20V_25C | 11 | 22 | 0 | 4 | +5.15 % |
| slow_1p08V_125C | 11 | 20 | 0 | 7 | +5.32 % |
| slow_1p08V_125C_worst10y | 8 | 16 | 0 | 0 | +7.14 % |

The aged library's mapping uses no sg13g2_mux2_1, because the cell is `dont_use` there, so ABC mapped the design differently and its worst path is sg13g2_a21oi_2 B1->Y[!A1&!A2] with the output rising (0.66512 ns in OpenSTA against 0.62077 ns in ngspice). Every path error of the run is positive. Two paths through sg13g2_mux2_1 at typ_1p20V_25C moved with its tables: p1_rise through A1->X from +1.91 to +3.09 % and p15_fall through A0->X from +2.49 to +4.00 %. Their mux stage runs at 1.7 fF with the other data pin in the state of the larger summed delay at the grid's corners, while the table there holds the other state, slower by up to 7 % at the smallest loads; the A1->X stage of p1_rise is +8.2 % (+7.9 ps). The netlist mapped onto the fresh slow_1p08V_125C library, 19 instances, linked under the aged library with no OpenSTA warning; its paths through A0 of sg13g2_mux2_1 go untimed there, because the aged library leaves out A0->X, and the link check does not catch that.

Every stage of every compared path is in the paths report. The worst path of each library was placed stage by stage in doc/reports/stages.md: the launch flip-flop's CLK->Q carries most of each error (+11.2, +17.5 and +42.9 ps), and nearly all of it is the pin capacitance of the gates on Q, which signoff's charge over the whole swing puts above the load that they present up to the driver's 50 % crossing (row imad:pin_capacitance).

## Constraints

The second simulation of one entry of every table, swept on its own bench, came within these bounds of the written value in this run (it fails past 2 ps):

| netlist | tables | written - swept (ps) |
|---|---|---|
| typ_1p20V_25C | 11 | -0.08 to +0.77 |
| slow_1p08V_125C | 11 | -0.11 to +0.67 |
| slow_1p08V_125C_worst10y | 11 | +0.20 to +0.87 |

Every constraint value of the three netlists equals that of release 20261221T160708Z. doc/reports/constraints.md keeps the change of each kind from run 20261221T122021Z to that release, generated by `imad constraints --before` from the two builds.
