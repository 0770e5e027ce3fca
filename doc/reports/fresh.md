# Fresh characterisation

These figures come from run 20261220T183205Z (`imad run --set ci` on 8 workers in the working tree of the axis-model change, whose fresh steps equal the committed code; the run stopped at the transient budget after the aged model's runs, and the fresh libraries were already written) and from the `signoff run signoff/fresh.toml` that followed it on the same libraries. sg13g2_a21oi_2 B1->Y is now three conditional arcs (A1 of the design review), so the figures differ from those of run 20261220T134601Z in that cell only.

We characterise sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_buf_8, sg13g2_mux2_1 and sg13g2_xor2_1 at typ_1p20V_25C and slow_1p08V_125C. Every arc starts on its own cell's 7x7 kit index (loads to 0.3 pF, 0.6 pF for sg13g2_a21oi_2 and 2.4 pF for sg13g2_buf_8) plus the midpoints that `imad grid` inserted (data/grids), and the energy tables sit on the same kit index, measured in the delay transients at those points. The histograms of the error against the kit's tables are written by `imad histograms` to build/reports/kit_error.md.

| corner | kit median error (signoff reference) | signoff arcs | transients | ngspice CPU |
|---|---|---|---|---|
| typ_1p20V_25C | 3.88 % | pass | 4,864 | 471 s |
| slow_1p08V_125C | 3.34 % | pass | 4,500 | 455 s |

Signoff's arcs check passed all 411 items of both corners (delay and slew on and between grid points, capacitance, leakage and energy), its logic check all 28 and its reference check both corners.

The median of each cell, recomputed from signoff's reference CSV (the median of all cells equals signoff's own figure). The sg13g2_mux2_1 row is from release run 20261222T062129Z, whose A0->X and A1->X tables hold the larger of both side states (Conditional arcs, below); the other rows came out the same in that run:

| cell | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| sg13g2_inv_1 | 7.65 % | 5.30 % |
| sg13g2_nand2_1 | 5.57 % | 4.09 % |
| sg13g2_nand3_1 | 3.66 % | 3.12 % |
| sg13g2_a21oi_2 | 5.59 % | 5.04 % |
| sg13g2_buf_8 | 6.00 % | 5.65 % |
| sg13g2_mux2_1 | 1.59 % | 1.41 % |
| sg13g2_xor2_1 | 1.73 % | 1.51 % |

## Conditional arcs

The select pin of sg13g2_mux2_1 and both pins of sg13g2_xor2_1 have one arc for each sense, each with `when` and `sdf_cond` and the side state its `when` names: S->X positive_unate when `!A0&A1` and negative_unate when `A0&!A1`, A->X positive_unate when `!B` and negative_unate when `B`, and B->X likewise on A. B1 of sg13g2_a21oi_2 has one negative_unate arc for each side state, as the kit's Verilog gives its paths: when `A1&!A2`, `!A1&A2` and `!A1&!A2`. A0->X and A1->X are positive_unate with S passing the pin and have no condition, as in the kit's Verilog, so OpenSTA applies each of their tables with the other data pin low and high. Each table holds the larger delay and the larger slew over the two states at every grid point: which state is slower changes across the grid, and the state of the larger delay is not always that of the larger slew (with one state alone the tables missed the other by up to 7 % in delay and 29 % in slew, H1 of the design review). `imad sides` runs both states at the grid's corners, at 6 points per arc edge drawn between grid values and at 8 fixed rows (tests/cases/side_points.csv) against the written tables. In release run 20261222T062129Z its worst row was 0.31 of the bound of 5 % or 2 ps at typ_1p20V_25C and 0.34 at slow_1p08V_125C, both on a slew of A1->X; the kit medians of the cell were 1.59 % and 1.41 % there. Signoff compares each conditional arc with the kit's arc of the same condition. No default arc is written beside the conditional ones; OpenSTA times a path through each of them by its input and output edge with no case analysis (`tests/test_liberty.py`).

The Verilog model of sg13g2_mux2_1 instantiates the primitive ihp_mux2 of the kit's UDP file, so both signoff configurations name that file beside the cell Verilog.

## Grids

The grids of sg13g2_a21oi_2 come from runs 20261220T182439Z (slow_1p08V_125C, 10,124 transients) and 20261220T182659Z (typ_1p20V_25C, 11,380 transients); A1->Y and A2->Y kept their earlier indices, and B1->Y[A1&!A2] that of the single B1 arc. The worst final midpoint miss of the two new arcs is 0.96 of the limit (aged cell_fall of B1->Y[!A1&A2] at typ_1p20V_25C). The grids of sg13g2_mux2_1 and sg13g2_xor2_1 come from runs 20261220T124807Z (typ_1p20V_25C, 10,736 transients) and 20261220T124809Z (slow_1p08V_125C, 10,480 transients), which ran before the stop level and vertex ramp of B8 and B9. Their indices hold 7 to 12 slews and 8 to 10 loads, no arc needed insertions past the limit, and the worst final midpoint miss of any of their arcs is 0.75 of the 5 %/2 ps limit (sg13g2_xor2_1 B->X[A] at typ_1p20V_25C); every arc's figures are in data/grids.

## Cost of a transient

Run 20261220T134601Z took 4,178 s of ngspice CPU for 40,966 transients, 0.10 s each on average. The fresh tables took 801 s of CPU for both corners and all seven cells; before the stop level, the energy from the delay transients and the vertex ramp (B8 and B9 of the design review), the five cells before sg13g2_mux2_1 alone took 1,444 s (run 20261220T094629Z). The CPU of a run on 8 workers varies by about 10 % from run to run here. The flip-flop costs below were measured on the machine of 2026-12-19, about 2.5 times faster than this one, with decks written for the measurement that are not part of imad yet, and before B8 and B9.

| transient | CPU |
|---|---|
| sg13g2_dfrbp_1 CLK to Q, 49-point deck at the slow corner, started with .ic | 0.29 s |
| sg13g2_dfrbp_1 CLK to Q, 49-point deck at the slow corner, two clock edges | 0.65 to 0.72 s |
