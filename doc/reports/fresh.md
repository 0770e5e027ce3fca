# Fresh characterisation

These figures come from run 20261220T090028Z (`make test` in the working tree of the commit that adds the group model, 8 workers) and from the `signoff run signoff/fresh.toml` that followed it on the same build. The delay and slew tables equal those of run 20261220T021945Z in every digit; the power tables of sg13g2_a21oi_2 and sg13g2_buf_8 moved slightly, because a transient now stops earlier for a wide output stage (B6 of the design review).

We characterise sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_2 and sg13g2_buf_8 at typ_1p20V_25C and slow_1p08V_125C. Every arc starts on its own cell's 7x7 kit index (loads to 0.3 pF, 0.6 pF for sg13g2_a21oi_2 and 2.4 pF for sg13g2_buf_8) plus the midpoints that `imad grid` inserted (data/grids), and the energy tables sit on the same kit index. The histograms of the error against the kit's tables are written by `imad histograms` to build/reports/kit_error.md.

| corner | kit median error (signoff reference) | signoff arcs | transients | ngspice CPU |
|---|---|---|---|---|
| typ_1p20V_25C | 5.13 % | pass | 3,666 | 794 s |
| slow_1p08V_125C | 4.23 % | pass | 3,360 | 748 s |

Signoff's arcs check passed all 224 items of both corners (delay and slew on and between grid points, capacitance, leakage and energy), and its logic check all 20.

The median of each cell, recomputed from signoff's reference CSV (the median of all cells equals signoff's own figure):

| cell | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| sg13g2_inv_1 | 7.71 % | 5.35 % |
| sg13g2_nand2_1 | 5.57 % | 4.09 % |
| sg13g2_nand3_1 | 3.66 % | 3.12 % |
| sg13g2_a21oi_2 | 5.02 % | 4.61 % |
| sg13g2_buf_8 | 5.99 % | 5.67 % |

The worst final midpoint miss of each arc after refinement is in data/grids. For sg13g2_buf_8 A->X it is 1.07 (fresh) and 0.97 (aged at s_max) times the 2 %/1 ps insertion bound at slow_1p08V_125C, and 1.13 and 1.38 at typ_1p20V_25C, which is 0.43 to 0.55 of the 5 %/2 ps limit.

## Cost of a transient

Run 20261220T090028Z took 5,194 s of ngspice CPU for 22,152 transients, 0.234 s each on average, with model loading, the energy decks and the group levels of the aged corner included. The stop time of a transient now follows the width of the output stage (B6), so sg13g2_buf_8 at 2.4 pF stops at 37 ns instead of 145 ns. The CPU of a run on 8 workers varies by about 10 % from run to run here: the same steps took 5,068 s in run 20261220T084241Z. The machine of 2026-12-19 ran the same decks about 2.5 times faster. The flip-flop costs below were measured on that machine with decks written for the measurement, which are not part of imad yet.

| transient | CPU |
|---|---|
| sg13g2_dfrbp_1 CLK to Q, 49-point deck at the slow corner, started with .ic | 0.29 s |
| sg13g2_dfrbp_1 CLK to Q, 49-point deck at the slow corner, two clock edges | 0.65 to 0.72 s |
