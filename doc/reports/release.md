# Release set of commit 0d72b68

`make run` on a clean clone of commit 0d72b68 with 8 ngspice workers on 8 cores (`IMAD_JOBS=8`) built every built cell at every built corner: typ_1p20V_25C and slow_1p08V_125C fresh, and slow_1p08V_125C_worst10y aged. The other release corners (fast_1p32V_m40C, typ_1p20V_25C_typ10y and fast_1p32V_m40C_worst10y) are not built yet, and their configurations' `present` rows stand in `signoff/pending`. The whole `make run` took 1,102 s after the set-up of its virtual environment.

| step | run | transients | ngspice CPU (s) | wall (s) |
|---|---|---|---|---|
| `imad run --set release` | 20261221T122021Z | 54,065 | 6,332 | 991 |
| `imad paths --set release` | 20261221T123655Z | 58 | 171 | 36 |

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
PASS  reference    2 of 2 items passed, 7 s
        note: corner typ_1p20V_25C: constraints, whose definitions vary, are 5% from the kit's at the median and are not judged here
        note: corner slow_1p08V_125C: constraints, whose definitions vary, are 6% from the kit's at the median and are not judged here
PASS  logic        36 of 36 items passed, 11 s
PASS  arcs         495 of 495 items passed, 35 s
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
PASS  logic        18 of 18 items passed, 10 s
        note: run with the configured netlist: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_buf_8, sg13g2_dfrbp_1
PASS  arcs         241 of 241 items passed, 25 s
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance, leakage, energy
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF OPEN release-aged (not signed off): 3 passed; open: liberty; not applicable: reference, spec, rebuilt, goals, faults
```

## Kit medians

Signoff's median error of every written delay and slew against the kit's tables of the same corner is 3.62 % at typ_1p20V_25C and 3.14 % at slow_1p08V_125C (the specification's bound for plain netlists is 25 %). The medians of each cell below come from signoff's reference CSVs, delay and slew entries only.

| cell | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| sg13g2_inv_1 | 7.65 % | 5.30 % |
| sg13g2_nand2_1 | 5.57 % | 4.09 % |
| sg13g2_nand3_1 | 3.66 % | 3.12 % |
| sg13g2_a21oi_2 | 5.59 % | 5.04 % |
| sg13g2_mux2_1 | 1.60 % | 1.64 % |
| sg13g2_xor2_1 | 1.73 % | 1.51 % |
| sg13g2_buf_8 | 6.00 % | 5.65 % |
| sg13g2_dfrbp_1 | 1.63 % | 1.74 % |

## Unseen points at slow_1p08V_125C_worst10y

298 points (the committed draw and the fixed rows) were run directly in ngspice, each for delay and slew. The worst point of each cell, as a share of the bound of 5 % or 2 ps:

| cell | worst | arc and figure | slew (ns) | load (pF) | error |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.29 | A->Y fall delay | 2.19358 | 0.0295638 | −1.44 % (−10.66 ps) |
| sg13g2_nand2_1 | 0.24 | B->Y fall delay | 0.38207 | 0.00722517 | −1.19 % (−2.70 ps) |
| sg13g2_nand3_1 | 0.33 | B->Y rise slew | 0.394269 | 0.0131745 | +1.66 % (+3.53 ps) |
| sg13g2_a21oi_2 | 0.50 | A1->Y rise slew, fixed row | 0.25 | 0.0015 | +2.52 % (+1.40 ps) |
| sg13g2_mux2_1 | 1.03 | A0->X fall slew, fixed row | 0.513484 | 0.00246205 | +5.17 % (+3.44 ps) |
| sg13g2_xor2_1 | 0.42 | B->X[!A] rise slew, fixed row | 2.0 | 0.005 | −2.08 % (−4.13 ps) |
| sg13g2_buf_8 | 0.28 | A->X rise delay | 2.02425 | 0.00571434 | −1.42 % (−5.94 ps) |
| sg13g2_dfrbp_1 | 0.32 | RESET_B->Q fall slew | 0.418861 | 0.00728826 | +1.61 % (+0.91 ps) |

sg13g2_mux2_1 A0->X misses, so that arc is left out of the aged library, the cell is marked `dont_use`, and the miss is a row of `signoff/pending`. The worst arc written is sg13g2_mux2_1 A1->X fall slew at 0.868509 ns and 2.87552 fF, −2.67 % (−2.80 ps, 0.53 of the bound). All 93 rows of the derate check passed.

## Timed paths

| library | compared paths | edge cases | untimed | unreachable | worst error |
|---|---|---|---|---|---|
| typ_1p20V_25C | 11 | 22 | 0 | 4 | +5.15 % |
| slow_1p08V_125C | 11 | 20 | 0 | 7 | +5.32 % |
| slow_1p08V_125C_worst10y | 8 | 16 | 0 | 0 | +7.14 % |

The aged library's mapping uses no sg13g2_mux2_1, because the cell is `dont_use` there, so ABC mapped the design differently and its worst path is sg13g2_a21oi_2 B1->Y[!A1&!A2] with the output rising (0.66512 ns in OpenSTA against 0.62077 ns in ngspice). Every path error of the run is positive. The netlist mapped onto the fresh slow_1p08V_125C library, 19 instances, linked under the aged library with no OpenSTA warning.
