Group model of the aged delay
=============================

This note is the design of the group model that replaces the single effective shift of the sensitivity model. It is not built yet. The row imad:sensitivity:groups of signoff/pending holds it open.

Why one effective shift fails
-----------------------------

Today the aged delay of one arc, edge and figure (delay or slew) at a grid point is ``D_u(s_eff)``. ``D_u`` is the cubic through the fresh value and three uniform levels (every pMOS at s_max/3, 2 s_max/3 and s_max), and ``s_eff = sum(w_i * s_i)`` with ``w_i`` each pMOS's share of the summed derivative, taken from ±20 mV steps around s_max/2 on a 3×3 sub-grid. Where two devices move the figure in opposite directions the shares diverge. sg13g2_buf_8 A->X rise at slow_1p08V_125C has shares of +57.8 and −56.8 at 2.5074 ns and 64.8 fF (a load of a hand probe, not of the cell's own index), so shift vectors of (195, 0) and (0, 195) mV give effective shifts of about 11,300 and −11,100 mV, far outside the fitted 0 to 230 mV. On the cell's own sub-grid the largest opposing share is 2.76, at 2.5074 ns and 1 fF (shares +3.76 and −2.76). The model now refuses an effective shift outside 0 to s_max, so such a vector raises an error instead of extrapolating the cubic.

We classified the derivatives of the built cells with a probe script (not product code) on the sensitivity cache of run 20261220T011039Z (slow_1p08V_125C, s_max 230 mV). A sub-grid point is flat when s_max times the sum of the absolute derivatives is under 0.5 % of the fresh value or under 0.5 ps. A device's sign is read only at points that are not flat and where its absolute derivative is at least 1 % of the sum. The opposing share is the largest, over points that are not flat, of the summed absolute derivatives that oppose the signed sum, over the magnitude of that sum.

.. list-table::
   :header-rows: 1

   * - figure
     - opposing share
     - groups by sign (a device of both signs alone)
   * - sg13g2_nand3_1 A->Y fall delay
     - 0.88
     - (XP1, XP2), (XP0)
   * - sg13g2_nand3_1 A->Y rise slew
     - 2.21
     - (XP0), (XP1, XP2)
   * - sg13g2_nand3_1 B->Y fall delay, C->Y fall delay and slew
     - 0.14 to 0.28
     - two groups each
   * - sg13g2_nand2_1 A->Y fall delay and slew, rise slew, B->Y fall delay
     - 0.14 to 0.19
     - (XP0), (XP1)
   * - sg13g2_a21oi_2 A1->Y fall slew
     - 1.56
     - (XP2, XP1), (XP0)
   * - sg13g2_a21oi_2 A2->Y fall delay and slew
     - 0.24 and 3.21
     - (XP2, XP0), (XP1)
   * - sg13g2_a21oi_2 A1->Y and A2->Y rise slew
     - 0.86 and 0.24
     - three groups, each device alone
   * - the other 22 figures
     - 0.10 or less
     - one

So 14 of the 36 figures of the built cells need more than one group, two of them three. The sign-changing device is almost always the switching pMOS of an output-fall edge, which speeds the fall at slow slews (it turns off earlier) and slows it at fast ones.

Design
------

Every step below is per arc, edge and figure.

- Screening. A pMOS whose absolute derivative is under 1 % of the sum of all absolute derivatives at all nine sub-grid points is dropped, before any split. The dropped devices are reported.
- Flat points. A sub-grid point is flat when shifting every device by s_max would move the figure by under 0.5 % or under 0.5 ps, judged on the sum of absolute derivatives. A figure flat at all nine points keeps one group with equal shares.
- Groups. Devices of one sign at every point that is not flat form the slowing group or the speeding group, and a device of both signs forms a group of its own. Shares are taken inside a group only, so each is positive and a group's effective shift lies between its smallest and largest shift.
- One group with signed shares. A figure whose opposing share is at most 10 % keeps one group with signed shares, and the model checks its effective shift itself against 0 to s_max. Because s_max is 1.1 times the largest shift of any profile or unseen point, the check passes for every vector whose smallest shift is at least one eleventh of its largest, and it can refuse a legal vector outside that (G7 below).
- Levels. The uniform levels on the full grid stay, because they give the diagonal of every multi-group surface. Each group is also shifted alone at s_max/3, 2 s_max/3 and s_max, on the cell's 7×7 kit index (a subset of every refined index) rather than the full grid, to fit the budget below.
- Cross term. For two groups the surface is ``D(a, b) = D0 + F_A(a) + F_B(b) + a·b·g(a, b)``, where ``F_A`` and ``F_B`` are the cubics through the group-alone levels and ``g`` is fitted from the diagonal and from joint points off it. The diagonal (the uniform levels) gives ``g`` along ``a = b``. Joint points at (s_max, s_max/3) and (s_max/3, s_max) run on the 3×3 sub-grid only, because the fresh, single-group and diagonal levels all lie on ``a·b·(a − b) = 0`` and leave the antisymmetric part undetermined. The off-diagonal part of ``g``, divided by the total first-order movement ``s_max · sum(|d_i|)`` at its sub-grid point, is interpolated over the grid as the shares are.
- Refined points. At index values that the kit index lacks, each ``F_g`` is interpolated directly from the kit index, never as a ratio to the net uniform movement, which crosses zero between kit points (G1). Where the group movement changes by more than the bound across an interval, the group levels also run at that interval's refined values (G2).
- Three groups. Pairwise cross terms only, with the pair diagonals on the sub-grid. A figure whose three-group surface misses the unseen points is left out of the aged library and listed.
- Prediction. Each group's effective shift is the share-weighted sum of its devices' shifts and must lie in 0 to s_max. The aged table is the fresh table times the derate ``D(s) / D0``, as today.

Run count against the budget
----------------------------

The counts below are for slow_1p08V_125C with the grids of run 20261220T005110Z and the cells built today. Run 20261220T011039Z took 14,715 transients for the whole CI set, 7,236 of them for the sensitivities, at 0.215 s of ngspice CPU each on this machine. The budget is 18,000.

.. list-table::
   :header-rows: 1

   * - layout of the group levels
     - extra transients
     - CI transients
   * - every group alone on the full refined grid
     - 8,010
     - about 22,700
   * - every group alone on the 7×7 kit index, joint points on the sub-grid, one group where the opposing share is at most 10 %
     - 3,528 and 324
     - about 18,600

Both layouts exceed the budget already with the cells built today, and neither leaves room in the budget for sg13g2_buf_8, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_dfrbp_1. The CI set must then drop cells from the typ_1p20V_25C corner (about 1,700 transients for sg13g2_nand2_1 and sg13g2_a21oi_2), or the budget and the time it stands for must be measured again on the machine that runs CI.

Review
------

One reviewer who had only the specification and this note worked sg13g2_buf_8, sg13g2_nand3_1 and sg13g2_inv_1 cases through it in about 10,200 ngspice transients of its own at slow_1p08V_125C. Its findings G1 to G10 are entered in the design review with their cases, and the design above already carries the fixes of G1, G2 and G4. The review found the measured group surfaces good: at the 49 kit points of sg13g2_buf_8 with every level measured, the worst error was 0.031 of the unseen bound for delay and 0.094 for slew, the off-diagonal cross term interpolated from the sub-grid stayed within 0.05 and 0.52, and the two-group sg13g2_nand3_1 A->Y fall delay within 0.14 at refined points. The budget (G5) decides what can be built: the four cells that remain will not fit 60 minutes on 2 cores at the measured cost unless the CI sample is cut and chosen explicitly.
