Axis model of the aged delay
============================

The sensitivity model (imad/sensitivity.py) predicts the aged delay and slew of an arc edge for any vector of pMOS shifts, each from 0 to s_max independently. Each pMOS that survives screening is an axis of its own, with its own curve in its own shift. What the axes leave out, the pMOS acting together, is measured on the diagonal, where every pMOS takes the same shift, and spread over the pairs of kept pMOS. The group model before it mixed the shifts of a group into one effective shift, which cannot follow series pMOS with unequal shifts (M2 of the design review) and refused legal vectors (M3). Figures are from the probe run 20261220T171604Z at slow_1p08V_125C unless named.

Model
-----

For one arc, input edge and figure (delay or slew) at a grid point of the arc's own index, with shifts ``s_i``:

``D(s) = D0 + sum over kept i of F_i(s_i) + w(s)·R(m)``

- ``D0`` is the fresh value.
- ``F_i`` is the movement of pMOS i alone: the quadratic through zero and its movements alone at 2 s_max/3 and s_max, every other pMOS fresh. Where an arc edge keeps one pMOS, ``F_i`` is the cubic through zero and the three uniform levels instead, and no lone runs are made.
- ``U(m)`` is the cubic through the fresh value and the uniform levels, every pMOS at s_max/3, 2 s_max/3 and s_max. ``R`` is the cubic through zero and the residuals ``R_k = U(m_k) − D0 − sum of F_i(m_k)`` at the three levels. It holds every joint effect on the diagonal: the cross terms of every pair and triple, and the screened pMOS.
- ``m`` is the mean shift of the kept pMOS, and ``w(s)`` is the mean of ``s_i·s_j`` over the pairs of kept pMOS, divided by ``m²`` (zero where every kept shift is zero). It is one on the diagonal and zero on every axis, and lies between the two elsewhere, because the mean pair product never exceeds ``m²``.

On the diagonal ``D`` is exactly the uniform cubic, so a profile with one duty for every pMOS (worst10y) gets the cubic through the uniform levels at every grid point, as before. With one pMOS shifted it is that pMOS's own curve. Each pair's share of the joint term is ``s_i·s_j`` over the summed pair products, so a pair with one unstressed pMOS gets none. Each axis carries its own sign, so pMOS that move a figure in opposite directions (sg13g2_buf_8 X rise: the output pMOS slows X, the first-stage pMOS speeds it) need nothing special, and no shift vector in the domain is refused.

Domain and range check
----------------------

The domain is every vector whose shifts each lie from 0 to s_max. Every shift is checked before any table is computed, for every pMOS of the cell including screened ones, and one outside is refused with the pMOS and its shift named. No quantity of the model depends on the grid point, so the check holds at the query's own slew and load. s_max is the largest shift of any profile of the corner and of the validation stresses (duty 0 to 1, 1.08 to 1.32 V, 25 to 125 C, 0.1 to 10 years), plus 10 %, rounded up to 10 mV: 230 mV at slow_1p08V_125C. A stress of ``imad delay`` outside that box (up to 1.65 V and 200 C) whose shift passes s_max is refused.

Side states
-----------

Each arc edge is modelled in the side state it was characterised in fresh. Where the kit's Verilog gives a path a condition for each side state (sg13g2_a21oi_2 B1), each state is an arc of its own with its `when`, because the states switch different pMOS into the pull-up path: with A1 low and A2 high, XP0 alone at 230 mV slows the B1 rising output by 261.6 ps at 0.3294 ns and 129.6 fF, where the state with A1 high and A2 low does not move (A1 of the design review). sg13g2_mux2_1 A0->X and A1->X have no condition, as in the kit, so OpenSTA applies each of their tables with the other data pin low and high. Their fresh tables hold the larger delay and the larger slew over the two states at each grid point, and the cell file keeps each state's own tables beside them. The model holds every legal side state of such an arc, each with its own fresh table, uniform levels, screening and lone levels, and at each grid point the aged delay and the aged slew are each the largest over the states, because ageing can change which state is slower (with every pMOS at 230 mV the other state is 3.5 % slower at 2.5074 ns and 1 fF, and its slew 13 % larger, N2 of the design review) and two states can tie in delay while their slews differ by 13 %. The derate of such an arc is over the written fresh table, the larger of the states. The unseen points, the derate check and ``imad delay --direct`` run every legal state and judge against the largest delay and slew.

Screening
---------

Each pMOS of a cell with more than one runs alone at s_max on the 3×3 sub-grid (positions 0, 3 and 6 of the cell's 7×7 kit index). For each figure, a pMOS is kept where its movement at some sub-grid point is at least 1 % of the summed absolute movements of all pMOS there and at least 0.5 ps. Where no pMOS passes, the one of largest summed movement is kept, so every figure has an axis. An arc edge keeps the union of its delay and slew figures' pMOS, and both figures use that set. A screened pMOS's shift is ignored, and the unseen points judge that. Kept pMOS of the built cells (run 20261220T185903Z):

.. list-table::
   :header-rows: 1

   * - cell
     - arc edges and kept pMOS
   * - sg13g2_inv_1
     - A->Y both edges: XP0
   * - sg13g2_nand2_1
     - A->Y: XP0; B->Y: XP1 (both edges)
   * - sg13g2_nand3_1
     - A->Y: XP0; B->Y: XP1; C->Y rise: XP0, XP1, XP2; C->Y fall: XP2
   * - sg13g2_a21oi_2
     - A1->Y: XP0, XP2; A2->Y and B1->Y[A1&!A2]: XP1, XP2; B1->Y[!A1&A2]: XP0, XP2; B1->Y[!A1&!A2]: all three (both edges)
   * - sg13g2_buf_8
     - A->X both edges: XP0, XP1
   * - sg13g2_mux2_1
     - 3 to 5 of its 6 pMOS on every arc edge and side state
   * - sg13g2_xor2_1
     - 2 to 4 of its 5 pMOS on every arc edge

Where each level runs
---------------------

.. list-table::
   :header-rows: 1

   * - runs
     - where
     - for
   * - fresh table
     - the arc's refined grid
     - every arc edge (the fresh corner's own characterisation)
   * - uniform levels at s_max/3, 2 s_max/3 and s_max
     - the arc's refined grid
     - every arc edge
   * - each pMOS alone at s_max
     - the 3×3 sub-grid
     - cells with two or more pMOS (screening)
   * - each kept pMOS alone at 2 s_max/3 and s_max
     - the arc's refined grid (s_max reuses the sub-grid runs)
     - arc edges that keep two or more pMOS

Lone movements are never interpolated over a coarser lattice or taken as a ratio of another movement. On the kit's 7×7 lattice, bilinear interpolation of a lone movement onto the refined grid put the sg13g2_inv_1 A rising fall delay 2.77 times the bound off at an unseen point, and a ratio of a lone movement to the uniform movement is undefined wherever opposing pMOS cancel: the summed absolute movement over the net uniform movement reaches 5.7 on sg13g2_buf_8 A->X rise and 52 on sg13g2_xor2_1 B->X[!A] rise.

Cost at slow_1p08V_125C
-----------------------

Counted before building from the kept pMOS and the refined grids of the probe, the seven cells came to 26,472 transients. The first build (run 20261220T174340Z) took 25,824, because the s_max lone runs reuse the sub-grid points of screening. The three conditional B1 arcs of sg13g2_a21oi_2 (A1 of the design review) and the second side state of sg13g2_mux2_1 A0->X and A1->X (N2) then added 10,530. Run 20261220T185903Z (8 workers):

.. list-table::
   :header-rows: 1

   * - cell
     - uniform levels and screening
     - lone levels
     - ngspice CPU of both
   * - sg13g2_inv_1
     - 792
     - 0
     - 30 s
   * - sg13g2_nand2_1
     - 1,452
     - 0
     - 79 s
   * - sg13g2_nand3_1
     - 2,202
     - 633
     - 222 s
   * - sg13g2_a21oi_2
     - 4,410
     - 5,946
     - 947 s
   * - sg13g2_buf_8
     - 636
     - 764
     - 80 s
   * - sg13g2_mux2_1
     - 4,604
     - 8,351
     - 1,776 s
   * - sg13g2_xor2_1
     - 2,526
     - 4,038
     - 971 s
   * - all seven
     - 16,622
     - 19,732
     - 4,105 s

The group model took 30,816 transients and 2,958 s for the same step with one B1 arc and one mux side state (run 20261220T134601Z). The whole CI set is 48,042 transients, against 40,966 before (data/budget.toml). sg13g2_dfrbp_1 has 17 pMOS. Its screening keeps 9 of them on the CLK arcs and 9 on the RESET_B arcs, 4 to 8 on each arc edge and side state, and its model with those axes costs 8,278 transients at slow_1p08V_125C, with 2,425 s of ngspice CPU in probe run 20261221T184804Z and 2,112 s in release run 20261221T190026Z, past the CI budget (A2 and E1 of the design review). The release set builds them on uniform levels at s_max/2 and s_max; the CI set builds those uniform levels alone, a diagonal model that answers one shift for every pMOS (doc/flipflop.rst, Aged corner).

Why this and not the plan's joint points
----------------------------------------

The plan asked for cubic axes through s_max/3, 2 s_max/3 and s_max, pair cross terms from joint points off the axes on the 3×3 sub-grid, interpolated over the grid as a fraction of the summed single-axis movement, and a triple term from the uniform levels. The probe ran every pMOS alone at all three levels and every level uniform on every refined grid of the seven built cells, every pair at (s_max, s_max/3), (s_max/3, s_max), (s_max, s_max) and (2 s_max/3, 2 s_max/3) on the sub-grid, and 432 direct points with random slews, loads and shift vectors (12 an arc edge, half with duties of 0 or 1 at probability 0.25 each, half uniform over the domain), in 61,188 transients. Against the larger of 5 % and 2 ps:

.. list-table::
   :header-rows: 1

   * - model
     - worst over the 432 points
     - worst including every lone level and joint point
   * - cubic axes, no joint term
     - 0.73 (sg13g2_inv_1 A rising, delay)
     - 3.56 (sg13g2_a21oi_2 B1 rising delay, XP1 and XP2 at s_max, 2.5074 ns and 1.7 fF)
   * - cubic axes, sub-grid pair terms from (s_max, s_max/3) and (s_max/3, s_max)
     - 1.48 (sg13g2_mux2_1 A0 rising slew)
     - 
   * - cubic axes, the same with (s_max, s_max) as well
     - 1.53 (sg13g2_mux2_1 A1 rising slew)
     - 
   * - cubic axes, diagonal residual spread over pairs
     - 0.73
     - 0.82 (sg13g2_xor2_1 B->X[!A] rise slew, XP1 and XP3 at s_max)
   * - quadratic axes (2 s_max/3, s_max), diagonal residual spread over pairs
     - 0.73
     - 0.88 (the same point)

The joint effect is concentrated at slow input slews and light loads (up to 167 % of the fresh sg13g2_a21oi_2 B1 rising delay at s_max), between the sub-grid points, so a sub-grid term interpolated as a fraction misses where it matters and adds error elsewhere. The uniform levels measure the joint effect on the diagonal at every grid point, and they run anyway. Spreading it over the pairs by the product of their shifts held every joint point off the diagonal that the probe ran. A pair weight taken from a joint run at (s_max, s_max) on the sub-grid did no better on the joint points it had not seen (0.80 against 0.80 for equal weights). A quadratic axis through 2 s_max/3 and s_max saves a third of the lone runs and held every lone level at s_max/3 within 0.78 of the bound.

Checks
------

- The unseen points of tests/cases/unseen_points.csv (seed 20261220): six for each arc edge, half as stresses with each pMOS at duty 0 with probability 0.25, at 1 with 0.25, else uniform, and half as shift vectors uniform from 0 to s_max for each pMOS. Each arc edge has points of both kinds in the last interval of each axis and one vector with a pMOS at 0 and another above 0.8 s_max. The fixed rows of tests/cases/unseen_fixed.csv hold the cases of M2, M3, A1 and N2 of the design review.
- The derate check of every arc at the worst10y vector, and signoff's aged arcs check of the written library.
- tests/test_sensitivity.py: a made-up three-axis figure of the model's form reproduced off the shift levels and in the last interval of the slew and load axes, vectors with one pMOS at 0 and another at s_max, screening just past each limit, shifts just past each end of the domain, and the largest side state taken at each point.

One reviewer who had only the specification and this note worked the sg13g2_a21oi_2 series stack, the sg13g2_buf_8 stages, sg13g2_mux2_1 with six pMOS, the flip-flop's screening and the CI budget through it before it was built. Its findings A1 to A4 are in the design review with their fixes.
