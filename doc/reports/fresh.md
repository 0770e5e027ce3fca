# Fresh characterisation

These figures come from run 20261219T214428Z (`imad run --set ci` in `.ci/run` on a clean clone, 2 cores) and from the `signoff run signoff/fresh.toml` that followed it on the same build.

We characterise sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1 and sg13g2_a21oi_2 at typ_1p20V_25C and slow_1p08V_125C. Delay and slew tables sit on the kit's 7x7 index plus the midpoints that `imad grid` inserted (data/grids), energy tables on the kit's index. The histograms of the error against the kit's tables are written by `imad histograms` to build/reports/kit_error.md.

| corner | kit median error (signoff reference) | signoff arcs | transients | ngspice CPU |
|---|---|---|---|---|
| typ_1p20V_25C | 4.08 % | pass | 2,530 | 195 s |
| slow_1p08V_125C | 3.45 % | pass | 2,380 | 176 s |

Signoff's arcs check passed all 198 items of both corners (delay and slew on and between grid points, capacitance, leakage and energy), and its logic check all 16.

## Cost of a transient

Measured on one core of this machine, net of model loading (about 0.19 s a deck):

| transient | CPU |
|---|---|
| sg13g2_nand3_1, one edge, batched delay deck of the slow corner (20 decks, 468 transients) | 0.090 s |
| sg13g2_dfrbp_1 CLK to Q, 49-point deck at the slow corner, started with .ic | 0.29 s |
| sg13g2_dfrbp_1 CLK to Q, 49-point deck at the slow corner, two clock edges | 0.65 to 0.72 s |

The flip-flop decks were written for this measurement and are not part of imad yet. The CI transient budget in data/budget.toml (18,000) was fixed from these costs.
