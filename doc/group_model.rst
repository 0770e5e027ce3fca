Group model of the aged delay
=============================

This note describes the group model of the sensitivity model (imad/sensitivity.py) as built. One effective shift stands for every pMOS of a figure only where they all move it the same way; the group model takes over where they do not. Even where they do, one effective shift misses for series pMOS whose shifts differ far more than the validation box allows (imad:sensitivity:unequal_shifts in signoff/pending). Figures are from run 20261220T094629Z at slow_1p08V_125C unless named.

Why one effective shift fails
-----------------------------

Before the group model the aged delay of one arc, edge and figure (delay or slew) at a grid point was ``D_u(s_eff)``. ``D_u`` is the cubic through the fresh value and three uniform levels (every pMOS at s_max/3, 2 s_max/3 and s_max), and ``s_eff = sum(w_i * s_i)`` with ``w_i`` each pMOS's share of the summed derivative, taken from ±20 mV steps around s_max/2 on a 3×3 sub-grid. Where two devices move the figure in opposite directions the shares diverge. sg13g2_buf_8 A->X rise at slow_1p08V_125C has shares of +57.8 and −56.8 at 2.5074 ns and 64.8 fF (a load of a hand probe, not of the cell's own index), so shift vectors of (195, 0) and (0, 195) mV give effective shifts of about 11,300 and −11,100 mV, far outside the fitted 0 to 230 mV. On the cell's own sub-grid the opposing share of its delay is 2.76.

Classification
--------------

Every step below is per arc, edge and figure, on the derivatives at the nine sub-grid points (positions 0, 3 and 6 of the cell's 7×7 kit index).

- Screening. A pMOS whose absolute derivative is under 1 % of the sum of all absolute derivatives at all nine points is dropped, before any split (C2 of the design review). Dropped devices are reported.
- Flat points. A point is flat when shifting every device by s_max could move the figure by under 0.5 % or under 0.5 ps, judged on the sum of absolute derivatives, so two devices that cancel are not flat.
- Opposing share. The largest, over points that are not flat, of the summed absolute derivatives that oppose the signed sum, over the magnitude of that sum.
- One group. A figure whose opposing share is at most 10 %, or that is flat at all nine points, keeps one group with signed shares. Its effective shift is checked against 0 to s_max at every grid point. s_max is 1.1 times the largest shift of any profile or unseen point, so the check passes for every vector inside the validation box, but it refuses a legal vector whose dominant pMOS is unstressed (the row imad:sensitivity:signed_refusal of signoff/pending).
- Groups. Otherwise a device's sign is read at points that are not flat and where it holds at least 1 % of the summed absolute derivative. Devices of one sign form the slowing group or the speeding group, and a device read with both signs forms a group of its own (C3). A kept device never read above 1 % follows the sign of its summed derivative. Shares are taken inside a group only: each device's derivative along the group's sign over the group's sum, clipped at zero, or equal shares at a flat point. A group's effective shift therefore lies between its smallest and largest device shift.

Classified groups of the built cells (run 20261220T134601Z; + a slowing group, - a speeding group, +- a device of both signs, s one group with signed shares; a folded device is named after the groups, M4 of the design review):

.. list-table::
   :header-rows: 1

   * - cell and arc
     - table
     - screened
     - opposing share
     - groups
     - largest share in a group
   * - sg13g2_inv_1 A->Y
     - cell_fall
     - none
     - 0.0 %
     - (XP0)s
     - 1.000
   * - sg13g2_inv_1 A->Y
     - fall_transition
     - none
     - 0.0 %
     - (XP0)s
     - 1.000
   * - sg13g2_inv_1 A->Y
     - cell_rise
     - none
     - 0.0 %
     - (XP0)s
     - 1.000
   * - sg13g2_inv_1 A->Y
     - rise_transition
     - none
     - 0.0 %
     - (XP0)s
     - 1.000
   * - sg13g2_nand3_1 A->Y
     - cell_fall
     - none
     - 88.5 %
     - (XP1, XP2)- (XP0)+-
     - 1.000
   * - sg13g2_nand3_1 A->Y
     - fall_transition
     - none
     - 2.3 %
     - (XP0, XP1, XP2)s
     - 1.023
   * - sg13g2_nand3_1 A->Y
     - cell_rise
     - XP1, XP2
     - 0.8 %
     - (XP0)s
     - 1.000
   * - sg13g2_nand3_1 A->Y
     - rise_transition
     - none
     - 200.8 %
     - (XP0)+ (XP1, XP2)-
     - 1.000
   * - sg13g2_nand3_1 B->Y
     - cell_fall
     - none
     - 28.3 %
     - (XP0, XP2)- (XP1)+-
     - 1.000
   * - sg13g2_nand3_1 B->Y
     - fall_transition
     - none
     - 2.2 %
     - (XP0, XP1, XP2)s
     - 1.022
   * - sg13g2_nand3_1 B->Y
     - cell_rise
     - XP0, XP2
     - 0.6 %
     - (XP1)s
     - 1.000
   * - sg13g2_nand3_1 B->Y
     - rise_transition
     - none
     - 1.3 %
     - (XP0, XP1, XP2)s
     - 1.013
   * - sg13g2_nand3_1 C->Y
     - cell_fall
     - none
     - 24.8 %
     - (XP0, XP1)- (XP2)+-
     - 1.000
   * - sg13g2_nand3_1 C->Y
     - fall_transition
     - none
     - 13.5 %
     - (XP0, XP1)- (XP2)+-
     - 1.000
   * - sg13g2_nand3_1 C->Y
     - cell_rise
     - XP0, XP1
     - 0.5 %
     - (XP2)s
     - 1.000
   * - sg13g2_nand3_1 C->Y
     - rise_transition
     - none
     - 1.4 %
     - (XP0, XP1, XP2)s
     - 1.014
   * - sg13g2_nand2_1 A->Y
     - cell_fall
     - none
     - 19.0 %
     - (XP1)- (XP0)+-
     - 1.000
   * - sg13g2_nand2_1 A->Y
     - fall_transition
     - none
     - 19.8 %
     - (XP0)+ (XP1)-
     - 1.000
   * - sg13g2_nand2_1 A->Y
     - cell_rise
     - XP1
     - 0.5 %
     - (XP0)s
     - 1.000
   * - sg13g2_nand2_1 A->Y
     - rise_transition
     - none
     - 18.0 %
     - (XP0)+ (XP1)-
     - 1.000
   * - sg13g2_nand2_1 B->Y
     - cell_fall
     - none
     - 13.5 %
     - (XP0)- (XP1)+-
     - 1.000
   * - sg13g2_nand2_1 B->Y
     - fall_transition
     - none
     - 2.3 %
     - (XP1, XP0)s
     - 1.023
   * - sg13g2_nand2_1 B->Y
     - cell_rise
     - XP0
     - 0.3 %
     - (XP1)s
     - 1.000
   * - sg13g2_nand2_1 B->Y
     - rise_transition
     - none
     - 0.7 %
     - (XP1, XP0)s
     - 1.007
   * - sg13g2_a21oi_2 A1->Y
     - cell_fall
     - none
     - 9.0 %
     - (XP2, XP1, XP0)s
     - 1.070
   * - sg13g2_a21oi_2 A1->Y
     - fall_transition
     - none
     - 121.2 %
     - (XP2, XP1)- (XP0)+-
     - 1.000
   * - sg13g2_a21oi_2 A1->Y
     - cell_rise
     - XP1
     - 0.0 %
     - (XP2, XP0)s
     - 0.955
   * - sg13g2_a21oi_2 A1->Y
     - rise_transition
     - none
     - 88.4 %
     - (XP1)- (XP2)+- (XP0)+-
     - 1.000
   * - sg13g2_a21oi_2 A2->Y
     - cell_fall
     - none
     - 23.8 %
     - (XP2, XP0)- (XP1)+-
     - 1.000
   * - sg13g2_a21oi_2 A2->Y
     - fall_transition
     - none
     - 339.9 %
     - (XP2, XP0)- (XP1)+-
     - 1.000
   * - sg13g2_a21oi_2 A2->Y
     - cell_rise
     - XP0
     - 0.0 %
     - (XP2, XP1)s
     - 0.951
   * - sg13g2_a21oi_2 A2->Y
     - rise_transition
     - none
     - 24.6 %
     - (XP0)- (XP2)+- (XP1)+-
     - 1.000
   * - sg13g2_a21oi_2 B1->Y
     - cell_fall
     - XP0
     - 4.5 %
     - (XP2, XP1)s
     - 1.045
   * - sg13g2_a21oi_2 B1->Y
     - fall_transition
     - XP0
     - 7.2 %
     - (XP2, XP1)s
     - 1.072
   * - sg13g2_a21oi_2 B1->Y
     - cell_rise
     - XP0
     - 0.0 %
     - (XP2, XP1)s
     - 0.966
   * - sg13g2_a21oi_2 B1->Y
     - rise_transition
     - XP0
     - 0.0 %
     - (XP2, XP1)s
     - 0.961
   * - sg13g2_buf_8 A->X
     - cell_rise
     - none
     - 276.2 %
     - (XP1)+ (XP0)-
     - 1.000
   * - sg13g2_buf_8 A->X
     - rise_transition
     - none
     - 24.8 %
     - (XP0)+ (XP1)+-
     - 1.000
   * - sg13g2_buf_8 A->X
     - cell_fall
     - none
     - 8.2 %
     - (XP1, XP0)s
     - 1.082
   * - sg13g2_buf_8 A->X
     - fall_transition
     - none
     - 13.4 %
     - (XP0)+ (XP1)+-
     - 1.000
   * - sg13g2_mux2_1 A0->X
     - cell_rise
     - XP1, XP0, XP3
     - 386.3 %
     - (XP5)+ (XP4, XP2)-
     - 1.000
   * - sg13g2_mux2_1 A0->X
     - rise_transition
     - XP1, XP0, XP3
     - 43.1 %
     - (XP2)+ (XP5)+- (XP4)+-
     - 1.000
   * - sg13g2_mux2_1 A0->X
     - cell_fall
     - XP4, XP0, XP3
     - 3.1 %
     - (XP1, XP5, XP2)s
     - 0.972
   * - sg13g2_mux2_1 A0->X
     - fall_transition
     - XP4, XP0, XP3
     - 9.5 %
     - (XP1, XP5, XP2)s
     - 0.666
   * - sg13g2_mux2_1 A1->X
     - cell_rise
     - XP1, XP0, XP3
     - 386.5 %
     - (XP5)+ (XP4, XP2)-
     - 1.000
   * - sg13g2_mux2_1 A1->X
     - rise_transition
     - XP1, XP0, XP3
     - 42.6 %
     - (XP4)+ (XP5)+- (XP2)+-
     - 1.000
   * - sg13g2_mux2_1 A1->X
     - cell_fall
     - XP1, XP0, XP2
     - 3.0 %
     - (XP5, XP4, XP3)s
     - 0.971
   * - sg13g2_mux2_1 A1->X
     - fall_transition
     - XP1, XP0, XP2
     - 9.3 %
     - (XP5, XP4, XP3)s
     - 0.660
   * - sg13g2_mux2_1 S->X[A0&!A1]
     - cell_fall
     - XP1, XP2
     - 233.0 %
     - (XP4, XP3)+ (XP5, XP0)-
     - 1.000
   * - sg13g2_mux2_1 S->X[A0&!A1]
     - fall_transition
     - none
     - 9.5 %
     - (XP1, XP5, XP4, XP0, XP3, XP2)s
     - 0.667
   * - sg13g2_mux2_1 S->X[A0&!A1]
     - cell_rise
     - XP1, XP2
     - 10.2 %
     - (XP5, XP0)+ (XP4, XP3)-
     - 0.966
   * - sg13g2_mux2_1 S->X[A0&!A1]
     - rise_transition
     - XP1, XP3, XP2
     - 4.1 %
     - (XP5, XP4, XP0)s
     - 1.033
   * - sg13g2_mux2_1 S->X[!A0&A1]
     - cell_rise
     - XP4, XP0, XP3
     - 469.2 %
     - (XP5)+ (XP2)- (XP1)+-
     - 1.000
   * - sg13g2_mux2_1 S->X[!A0&A1]
     - rise_transition
     - XP4, XP0, XP3
     - 3.6 %
     - (XP1, XP5, XP2)s
     - 1.034
   * - sg13g2_mux2_1 S->X[!A0&A1]
     - cell_fall
     - XP4, XP0, XP3
     - 2.8 %
     - (XP1, XP5, XP2)s
     - 0.953
   * - sg13g2_mux2_1 S->X[!A0&A1]
     - fall_transition
     - XP0
     - 9.8 %
     - (XP1, XP5, XP4, XP3, XP2)s
     - 0.909
   * - sg13g2_xor2_1 A->X[B]
     - cell_fall
     - XP0, XP1
     - 26.3 %
     - (XP4, XP3)- (XP2)+-
     - 1.000
   * - sg13g2_xor2_1 A->X[B]
     - fall_transition
     - XP0, XP1
     - 664.9 %
     - (XP4, XP3)- (XP2)+-
     - 1.000
   * - sg13g2_xor2_1 A->X[B]
     - cell_rise
     - XP0, XP1, XP4
     - 0.0 %
     - (XP2, XP3)s
     - 0.947
   * - sg13g2_xor2_1 A->X[B]
     - rise_transition
     - XP0, XP1
     - 11.9 %
     - (XP2)+ (XP4)- (XP3)+-
     - 1.000
   * - sg13g2_xor2_1 A->X[!B]
     - cell_rise
     - XP2
     - 564.7 %
     - (XP4, XP3)+ (XP0, XP1)-
     - 1.000
   * - sg13g2_xor2_1 A->X[!B]
     - rise_transition
     - XP2
     - 2.3 %
     - (XP0, XP1, XP4, XP3)s
     - 0.644
   * - sg13g2_xor2_1 A->X[!B]
     - cell_fall
     - XP2, XP4
     - 4.3 %
     - (XP0, XP1, XP3)s
     - 0.976
   * - sg13g2_xor2_1 A->X[!B]
     - fall_transition
     - XP4
     - 105.4 %
     - (XP0)+ (XP2, XP3)- (XP1)+-, XP3 of both signs folded
     - 1.000
   * - sg13g2_xor2_1 B->X[A]
     - cell_fall
     - XP0, XP1
     - 11.4 %
     - (XP2, XP3)- (XP4)+-
     - 1.000
   * - sg13g2_xor2_1 B->X[A]
     - fall_transition
     - XP0, XP1
     - 176.8 %
     - (XP2, XP3)- (XP4)+-
     - 1.000
   * - sg13g2_xor2_1 B->X[A]
     - cell_rise
     - XP0, XP1, XP2
     - 0.7 %
     - (XP4, XP3)s
     - 0.951
   * - sg13g2_xor2_1 B->X[A]
     - rise_transition
     - XP0, XP1
     - 53.6 %
     - (XP2)- (XP4)+- (XP3)+-
     - 1.000
   * - sg13g2_xor2_1 B->X[!A]
     - cell_rise
     - XP0, XP4
     - 3190.8 %
     - (XP2, XP3)+ (XP1)-
     - 1.000
   * - sg13g2_xor2_1 B->X[!A]
     - rise_transition
     - XP0, XP4
     - 5.4 %
     - (XP1, XP2, XP3)s
     - 0.693
   * - sg13g2_xor2_1 B->X[!A]
     - cell_fall
     - XP2, XP4
     - 4.9 %
     - (XP0, XP1, XP3)s
     - 0.984
   * - sg13g2_xor2_1 B->X[!A]
     - fall_transition
     - XP2, XP4
     - 45.9 %
     - (XP0)+ (XP1)+- (XP3)+-
     - 1.000

Surface
-------

For groups with effective shifts ``a``, ``b`` (and ``c``) the figure at a grid point is

``D = D0 + F_A(a) + F_B(b) [+ F_C(c)] + sum over pairs of X(a, b) [+ w(a, b, c)·T((a + b + c)/3)]``

- ``F_g`` is the cubic through zero and the group's movement alone (the group at s_max/3, 2 s_max/3 and s_max, every other pMOS fresh).
- On the diagonal ``X(m, m)`` is ``C(m)``, the cubic through zero and the pair's cross residuals ``r_k`` at the levels: for two groups the uniform level less the fresh value and both groups alone, for three groups the pair at ``m_k`` with the third group fresh. Off the diagonal it is ``w(a, b)·C((a + b)/2)`` with ``w = n^n·(product of the shifts)/(sum of the shifts)^n``, which is one on the diagonal and zero on every axis. So fresh plus the groups plus ``C`` is the cubic through the uniform levels themselves, and a uniform shift vector (one duty for every pMOS, as worst10y has) gets exactly the uniform cubic of the single-group model.
- Joint runs at (s_max, s_max/3) and (s_max/3, s_max) give the residuals ``P`` and ``Q`` beyond that, and ``X`` gains ``a·b/(s_max²/3)·((P − Q)/2·u + (P + Q)/2·u²)`` with ``u = (a − b)/(2 s_max/3)``, which is zero on the diagonal and the axes. The fresh, single-group and diagonal levels all lie on ``a·b·(a − b) = 0``, so these joint runs are what fix the antisymmetric part (C1).
- For three groups the uniform levels leave a residual beyond the pairs, taken as ``w(a, b, c)·T`` with ``T`` the cubic through zero and those residuals, so the triple diagonal is the uniform cubic too.
- The model is exact on a made-up figure of this form and equals the uniform cubic on the diagonal (``tests/test_sensitivity.py``). It differs there from the sum of the groups' separate movements.
- The first build took ``X(m, m) = m²·q(m)`` with ``q`` the quadratic through ``r_k / m_k²``. That passes through the uniform levels but is of fourth degree between them, and where two groups move a figure by large opposite amounts it strayed from the uniform cubic: signoff's aged arcs check found sg13g2_a21oi_2 A2->Y rise_transition at 329.4 ps and 12.45 fF 8.0 % above ngspice and at 640.8 ps 10.1 % below (B7 of the design review).

Where each level runs
---------------------

- Uniform levels run on the arc's whole refined grid, as before, so the diagonal of every surface is exact at every grid point.
- Each group alone runs at all three levels on the cell's 7×7 kit index, which every refined index contains. The joint runs, and the pair levels of three-group figures, run on the 3×3 sub-grid.
- At refined values between kit values each ``F_g`` is interpolated directly from the group's own lattice, never as a ratio to the net uniform movement, which crosses zero (G1). A kit interval takes the refined values inside it into the group's lattice when some group movement changes across it by more than 2 % of the smaller fresh value at its ends or 1 ps (G2). There s_max always runs. The two lower levels are the movement at s_max times the ratio of the level's movement to it, interpolated over the kit lattice (``sensitivity.lower_levels``), except at points where that ratio cannot be trusted, where they run too (``sensitivity.unsure_points``, M1 of the design review): the spread of a level's ratio over the kit points around the point, times the movement at s_max there, passes 2 % of the fresh value or 1 ps, or s_max moves under 0.5 ps at one of those kit points.
- The residuals P, Q (and the pair residuals of three groups) are divided by the pair's movement at s_max, ``|F_A(s_max)| + |F_B(s_max)| + 0.5 ps``, at their sub-grid point, interpolated bilinearly over the sub-grid, and multiplied by the same movement at the grid point.

The G2 rule takes nearly every refined value, because a group's movement at s_max is usually larger than the insertion bound. Running all three levels at every refined point cost 4,338 transients and 739 s of ngspice CPU in the first build (run 20261220T080205Z). s_max alone there, with the lower levels scaled, cost 1,446 transients, but the scaled levels were wrong wherever a group's movement is small or changes sign (M1). With the unsure points run as well, run 20261220T094629Z spent 1,446 and 1,958 transients, and the fixed sg13g2_buf_8 row is at 0.18 of the bound.

Run count against the budget
----------------------------

The first build was counted before it went into CI, in run 20261220T080205Z (8 workers): the group levels on the kit index and the joint and pair runs took 4,620 transients, and the refined group levels 4,338 at all three levels, on top of 7,908 for the uniform levels and steps. With sg13g2_mux2_1 and sg13g2_xor2_1, whose 32 figures (arc, edge, delay or slew) read two groups in 10 and three in 7, and after delay transients began to stop once the output has passed its thresholds (B8 and B9 of the design review), run 20261220T134601Z took:

.. list-table::
   :header-rows: 1

   * - step at slow_1p08V_125C
     - transients
     - ngspice CPU
     - of which sg13g2_mux2_1 and sg13g2_xor2_1
   * - uniform levels and lone-device steps
     - 13,854
     - 1,232 s
     - 5,946 transients, 789 s
   * - group levels on the kit index, joint points and pair levels
     - 10,854
     - 1,098 s
     - 6,234 transients, 795 s
   * - group levels at refined values (s_max)
     - 2,860
     - 299 s
     - 1,414 transients, 195 s
   * - lower group levels at unsure refined points
     - 3,248
     - 330 s
     - 1,284 transients, 189 s

The whole CI set took 40,966 transients and 4,178 s of ngspice CPU on 6 workers, and ``.ci/run`` on 2 cores 2,157 s with 3,843 s of ngspice CPU (run 20261220T140428Z). The same five cells before sg13g2_mux2_1 had taken 24,110 transients and 5,290 s (run 20261220T094629Z), and ``.ci/run`` of them on 2 cores 2,346 s (run 20261220T100935Z). The budget in data/budget.toml is 44,000, with the cost of each cell and step. sg13g2_dfrbp_1 is costed against it when it is built (G5).

Review
------

One reviewer who had only the specification and the design worked sg13g2_buf_8, sg13g2_nand3_1 and sg13g2_inv_1 cases through it in about 10,200 ngspice transients of its own at slow_1p08V_125C before it was built. Its findings G1 to G10 are entered in the design review with their cases, fixes and covering tests.
