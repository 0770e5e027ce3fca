Design review
=============

The architecture was tested on paper by working concrete failing cases through it, and each case that could be shown changed the plan. The tables below keep each case with its severity, its fix and the test or run that covers it.

Findings on the architecture
----------------------------

These are findings R1 to R11 of the design review of the architecture, in our own words. imad characterises fresh libraries of sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_buf_8, sg13g2_mux2_1 and sg13g2_xor2_1 at typ_1p20V_25C and slow_1p08V_125C, computes NBTI shifts, writes aged netlists that the device check proves, and runs the fitting study.
It also writes the aged library of the same seven cells at slow_1p08V_125C_worst10y from the axis model, in which each kept pMOS has its own shift axis (doc/axis_model.rst), and judges it at unseen points over every shift vector from 0 to s_max. sg13g2_dfrbp_1, constraints and timed paths are not built yet, so the checks that guard them do not exist yet and are named as the architecture plans them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The CI set did not fit its budget. A 13×13 midpoint lattice an arc on fresh and aged tables, aged constraints and one bisection step a deck came to 5,400 to 6,500 CPU s, or 45 to 54 minutes of ngspice on 2 cores.
     - high
     - ``imad grid`` refines the grid once and the result is committed per corner. Bisection steps are batched over a table's entries, and aged constraints start ±300 ps around the fresh value. A fixed transient budget sized for 40 minutes on 2 cores fails any run past it.
     - Every run's manifest holds its transient count and the transients and CPU of each cell, and ``imad run --set ci`` fails past the fixed budget in data/budget.toml. The grids are committed in data/grids. ``.ci/run`` on 2 cores from a clean clone took 519 s with 11,150 transients (run 20261219T214428Z) on the machine of 2026-12-19. On this machine a transient costs about 2.5 times as much. With the group model, sg13g2_buf_8 aged and the lower group levels of M1, ``.ci/run`` on 2 cores took 2,346 s for 24,110 transients (run 20261220T100935Z), With sg13g2_mux2_1 and sg13g2_xor2_1, and delay transients that stop once measured (B8, B9), ``.ci/run`` on 2 cores took 2,157 s for 40,966 transients and 3,843 s of ngspice CPU (run 20261220T140428Z, commit 92b41ed), and the budget is now 44,000 with the cost of each cell and step in data/budget.toml. sg13g2_dfrbp_1 is not built yet (G5).
   * - R2
     - The device sweep used its own Id-Vg deck, so a netlist writer that put the sources on nMOS gates or reversed their nodes still passed, and every later check compared the aged netlist with itself.
     - high
     - ``imad device`` passes sg13g2_inv_1 through the netlist writer with the shift computed by the NBTI model, and checks the pMOS Vt shift against it and the nMOS Vt against fresh.
     - ``imad device`` in CI (sg13g2_inv_1 through the netlist writer at slow_1p08V_125C with the worst10y shift and forced shifts of 10, 50, 100 mV and s_max), ``tests/test_device.py``, and the nmos_shift and shift_sign fault entries of the signoff configuration.
   * - R3
     - Interface-trap occupancy in Eq. 11 of *Statistical mechanics based model for negative bias temperature instability induced degradation* falls with temperature, so 1.2 V at 85 C shifts the pMOS by about 190 mV against about 165 mV at 1.32 V and 125 C. This fall comes from using the εint and H(0) of Table II, which the paper fits at 125 C only, from 25 to 200 C. The one stack that the paper fits at two temperatures, SiON (17 Å)/W, has εint of 0.22 eV at 25 C and 0.17 eV at 125 C. The fall, and with it the worst10y stress temperature of 90 C (199.1 mV against 171.0 mV at 125 C), is therefore an extrapolation and not a measured result. Unseen points near 85 C, duty 1 and 10 years reach about 208 mV, above the 190 mV uniform level.
     - medium
     - worst10y takes the stress temperature of largest shift. s_max covers every profile and the validation box plus 10 % (about 230 mV), the model refuses a shift outside 0 to s_max, and the device check runs up to s_max. The NBTI report, data/reference_paper.toml and the test of the search state the extrapolation.
     - The temperature search in the NBTI report of ``imad nbti``, whose table marks every stress above 125 C, and ``tests/test_nbti.py`` (the search picks the largest shift with unequal shifts in both orders). ``tests/test_sensitivity.py`` refuses a shift 1 mV past s_max and 1 mV below 0.
   * - R4
     - The load's CV² was also subtracted on falling outputs, so sg13g2_inv_1 falling into 300 fF at 1.08 V gave a fall_power near −349 fJ, outside signoff's energy comparison at every load.
     - medium
     - CV² is subtracted only on a rising output, where VDD charges the load.
     - tests/test_energy.py compares the energy of one inverter transition, rising and falling, at one point with a separate integration of the supply current, subtracting CV² only on the rising output. Signoff's arcs check covers the energy items.
   * - R5
     - Aged tables were written from the prediction directly, so swapping the rise and fall derates of the mux changed only a report and no check failed.
     - medium
     - The aged table is the fresh table times a derate table. An own check compares the written aged delay and slew (fresh table times written derate) of every arc with a direct aged run, within 2 % of the magnitude of the direct value, at the grid point where swapping the rise and fall derates would move an aged delay most (L4 below).
     - The derate check of ``imad validate`` in CI, for every arc of the built cells (72 rows, worst +0.16 %, sg13g2_a21oi_2 A1->Y rise_transition, run 20261220T134601Z), and the two mux_derate_swap fault entries of signoff/aged.toml. The fault swaps the derates of sg13g2_mux2_1 S->X[!A0&A1], whose rise and fall delay derates differ most (by up to 1.27). The derate check then writes cell_rise 1.5784 ns against 2.5869 ns from a direct aged run (−39.0 %) and cell_fall +64.2 %, and signoff's aged arcs check finds fall_transition 999.6 ps against 559 ps at 1.263 ns and 108 fF (+78.8 %, 27.9 ps allowed).
   * - R6
     - At 2.507 ns input slew a full ramp lasts 4.18 ns, so a 2 ns bracket on the CLK or RESET_B pulse width fails at both ends and the passing side to be written does not exist.
     - high
     - Brackets are sized from the slews. Both ends are simulated before halving and must differ, and the 2 ps second simulation covers every constraint kind.
     - Own tests of a bracket with two failing ends, and the 2 ps second simulation. Neither exists yet.
   * - R7
     - The NBTI model accepted stresses where it means nothing. At −40 C the extrapolated β is near 0.04 and a colder stress ages more, and at 0 V Eq. 12 still finds 2.5 MV/cm from Vfb alone and gives about 144 mV.
     - medium
     - The model accepts 25 to 200 C, 0.9 to 1.65 V and duty 0 to 1 and raises outside them. Duty 0 gives no shift.
     - ``tests/test_nbti.py``: a case just past each end of the three ranges, each end itself, and duty 0.
   * - R8
     - A listed miss of a release corner was absent from a CI run's misses, and the comparison read it as a listed miss that no longer misses, which broke every later CI run.
     - medium
     - Misses are keyed by corner and compared only for the corners the run built. Rows of other corners print as not run.
     - ``tests/test_validate.py`` (a listed miss of an unbuilt corner is printed as not run), and ``imad pending --built`` in CI.
   * - R9
     - With an aged buf_8 arc left out, OpenSTA timed the capture pin through another path, which was then compared with the transistor-level run of the buf_8 path.
     - medium
     - Each path is timed with ``report_checks -through`` on its own pins, and a path through an omitted arc is untimed and listed by name.
     - ``imad paths`` with one arc removed. It does not exist yet.
   * - R10
     - On the nand3 A rise arc only XP0 conducts, and a first-order model put shift vectors of (54, 107, 107) mV and (206, 141, 141) mV 6.9 % and 5.3 % fast. Derivatives interpolated in log load came out up to 83 % high between sub-grid loads.
     - high
     - The prediction is ``D_u(s_eff)``, where ``s_eff`` weights each shift by its pMOS's share of the summed derivative, and the shares are nearly flat in slew and load. Where pMOS move a figure in opposite directions the group model replaced this (S1 below), and the axis model (doc/axis_model.rst) replaced the group model.
     - ``imad validate`` in CI on the 120 drawn unseen points of the five built cells and six fixed cases, each with its own shift vector (worst ratio to the bound 0.47, sg13g2_a21oi_2 B1->Y rise slew, run 20261220T094629Z), and ``tests/test_sensitivity.py``.
   * - R11
     - A path through a21oi_2 B1 was characterised with A1=1 and A2=0, the slowest state, but after reset the vector search could choose A1=A2=0, which is 20 to 30 % faster in that stage and uses up the 10 % path bound.
     - high
     - The vector search sets every side input to the state its arc was characterised at, and a path whose states cannot be reached is listed.
     - ``imad paths``. It does not exist yet.

Findings while building
-----------------------

These cases came up in our own runs and changed the design. The figures are from ngspice at slow_1p08V_125C.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A quadratic ``D_u(s)`` through s_max/2 and s_max put the sg13g2_inv_1 fall delay at 2.5074 ns and 1 fF 0.8 ps high at the worst10y shift (18.4 against 17.7 ps), because the delay falls twelvefold over s_max there. The written derate missed the direct one by 4.5 %, past the 2 % of the derate check.
     - medium
     - Three uniform levels at s_max/3, 2 s_max/3 and s_max, and a cubic through them and the fresh value. The same point then misses by 0.24 ps, and the derate check by 1.3 %.
     - The derate check of ``imad validate`` in CI.
   * - B2
     - On edges that the pMOS hardly move (the falling output of sg13g2_nand3_1 A to Y) the shares are ratios of simulation noise, such as 10.1, -4.6 and -4.6, and the effective shift can leave 0 to s_max.
     - medium
     - Where shifting every pMOS by s_max moves the edge by under 0.5 % or under 0.5 ps, the shares are equal, so the effective shift is the mean shift and the error is bounded by that movement.
     - ``tests/test_sensitivity.py`` and ``imad validate``.
   * - B3
     - Internal energy was divided by VDD times the capacitance unit instead of the energy unit, so every power table was 1/VDD of its value (15 % low at 1.2 V). Signoff's rough energy comparison still passed.
     - medium
     - The table is written in the capacitance unit times the voltage unit squared.
     - ``tests/test_energy.py`` compares the written table value with a second integration of the supply current.
   * - B4
     - With the aged table refined at s_max under its own count of 3 insertions an axis (C5 below), sg13g2_inv_1 A->Y cell_fall still missed a midpoint by 2.02 times the 5 %/2 ps limit at slow_1p08V_125C. At s_max and 2.5074 ns the aged fall delay rises from 1.6 ps at 1 fF to 95.7 ps at 2.4 fF and 170.4 ps at 3.8 fF, and all three aged load insertions had already gone into the first kit interval. sg13g2_a21oi_2 B1->Y then missed at a cell centre (1.11 times the limit), where two edge misses of about 1 ps each added up while each edge passed.
     - medium
     - After the counts are spent, ``imad grid`` inserts up to 3 more midpoints an axis wherever a midpoint still misses 5 % or 2 ps, and past that limit a cell centre counts for the axis whose neighbouring edge midpoints miss more. A miss that remains is an error and no grid is written.
     - ``tests/test_grid.py`` (a limit miss split once the counts are spent, a centre attributed in both orders, a final miss just past the limit raises). The committed grids of runs 20261220T015154Z (slow_1p08V_125C) and 20261220T020603Z (typ_1p20V_25C) record every final ratio.
   * - B5
     - The time step of a delay transient followed the input ramp and an output-edge estimate made for sg13g2_inv_1, so at slow ramps it was about 100 ps. The 20 to 80 % slew of sg13g2_buf_8 at slow_1p08V_125C, 1.65 ns and 0.2 to 0.26 pF then scattered by up to 50 ps (15 %) about a smooth curve, and at typ_1p20V_25C near 0.23 ns and 30 fF by ±3 ps of 60 ps. The worst midpoint ratio of 2.58 of the first sg13g2_buf_8 trial grid, and the grid that first failed with a final miss of 1.47 times the limit, came from this scatter and not from the cell.
     - medium
     - The step is at most 20 ps, and the expected output edge is scaled by the sg13g2_inv_1 nMOS width over the smaller of the summed pMOS and nMOS widths on the output node. With 20 ps the sg13g2_buf_8 slew is smooth and within 1.4 ps of a 5 ps step, and on sg13g2_inv_1 it moved the slow-corner slews by at most 0.42 % (6.4 ps) at no cost in CPU. Every grid was refined again with the new step.
     - ``tests/test_characterise.py`` (the step follows the ramp, the output edge and the cap, a wider output stage takes a finer step, an output node without an nMOS is refused) and the committed grids, where sg13g2_buf_8 converges.
   * - B6
     - The stop time of a transient was 60 ns/pF for every cell, so sg13g2_buf_8 at 2.4 pF ran 145 ns of 20 ps steps while its output settles within about 20 ns. In the first group-model build (run 20261220T080205Z) the group levels took 0.43 s of ngspice CPU a transient, against 0.25 s for the rest. A stop scaled by the full width ratio left aged sg13g2_a21oi_2 at 0.6 pF at 0.977 of VDD at the end of the energy window, because the summed output width does not see its series pMOS.
     - medium
     - The stop follows the same width ratio as the step, with twice the margin (60 ns/pF times twice the reference width over the output width, at most 60 ns/pF). The delay and slew tables of sg13g2_buf_8 at slow_1p08V_125C did not change in any digit, and its power tables moved by at most 0.65 %. The energy-window check still fails a transient that has not settled.
     - ``tests/test_characterise.py`` (the stop at the reference width, at 5.92 µm and at twice the reference width) and the energy-window check of every energy transient in CI.
   * - B7
     - The first group-model build (run 20261220T083003Z) joined two groups on the diagonal with ``m²·q(m)``, ``q`` the quadratic through the cross residuals over ``m_k²``. That meets the uniform levels but is of fourth degree between them. At the uniform worst10y vector (199.1 mV on every pMOS) the three-group sg13g2_a21oi_2 A2 falling rise_transition then strayed from the uniform cubic, and signoff's aged arcs check failed it at 329.4 ps and 12.45 fF (226.5 ps against 209.7 ps from ngspice, +8.0 %) and at 640.8 ps (202.7 against 225.4 ps, −10.1 %). Our unseen points and derate check did not catch it, because none lay at that slew and load.
     - high
     - On the diagonal each pair's cross term is the cubic through zero and its residuals, faded towards the axes by ``n^n·product/sum^n``, and the triple term likewise, so a uniform vector gives exactly the cubic through the uniform levels.
     - ``tests/test_sensitivity.py`` (two and three groups equal the uniform cubic on the diagonal at 30, 100 and 199.1 mV; the first build's form fails that test) and signoff's aged arcs check in CI (113 of 113 after the fix, run 20261220T085802Z with the cached sensitivities).
   * - B8
     - sg13g2_mux2_1 and sg13g2_xor2_1 did not fit the CI budget. Their fresh tables at slow_1p08V_125C on the 7×7 kit index took 0.39 and 0.29 s of ngspice CPU a transient (run 20261220T125723Z), against 0.1 to 0.28 s for the built cells, and the aged model of a two-stage cell costs about 870 transients an arc edge (sg13g2_buf_8 in run 20261220T094629Z). Their 16 arc edges would have added about an hour on 2 cores to the 44 minutes of the CI set. Every delay transient ran to the stop time that the energy window needs: a 25-point sg13g2_mux2_1 deck at the fastest input slew ran 750 to 12,324 time steps of 1.55 ps, most of them after the output had settled. The energy tables also ran transients of their own on the kit index, which every refined grid holds.
     - high
     - A delay transient stops once its output has passed halfway from the last measured threshold to the rail (``stop when`` in the deck), so its time points, delay and slew are those of the whole window. The transient at a point of the kit's power index runs the whole window and also measures the supply charge, so the fresh corners run no energy decks. That mux2 deck took 4.1 s of CPU instead of 14.4 s with equal delays and slews. The fresh tables of the five built cells at typ_1p20V_25C took 2,686 transients and 267 s of CPU instead of 3,642 and 758 s (run 20261220T130351Z), and every delay, slew, energy and capacitance value came out equal to the last digit. Only the aged corner, whose delay tables come from the model, still runs energy decks.
     - ``tests/test_energy.py`` (a point stopped early and the same point run to the end give the same delay and slew, in both edges; the energy of the delay deck at a power point against a second integration of the supply current; the stop level at 90 % rising and 10 % falling), ``tests/test_characterise.py`` (the power index mapped into the delay grid, a power value off the grid refused), and the transient count and CPU of each step in every manifest.
   * - B9
     - The step of every delay and energy transient was at most a twentieth of the input ramp over the whole window, to resolve the ramp. At the fastest slew (18.6 ps, a 31 ps ramp) that is 1.55 ps, also long after the input has settled, so transients at points of the power index, which run to the end of the energy window, stayed slow after B8: the 25-point sg13g2_mux2_1 A0 rising deck at slow_1p08V_125C took 11.4 s of CPU.
     - medium
     - The input ramp carries a vertex at every tenth of its length, where ngspice places a time point, and the step no longer follows the ramp: it is a tenth of the expected output edge or 20 ps, whichever is smaller. The capacitance deck keeps the ramp term, because its ramp has no inner vertices. Against a run at a quarter of the old step (at most 2 ps), the worst delay or slew difference over four 25-point decks was 0.76 of the larger of 1 % and 0.5 ps with the vertices and 0.78 with the old step (sg13g2_inv_1, sg13g2_buf_8, sg13g2_a21oi_2 and sg13g2_mux2_1 at slow_1p08V_125C); the mux2 deck took 3.6 s instead of 11.4 s, the inv_1 deck 0.7 s instead of 2.6 s. Unlike B8 this moves the tables by fractions of a picosecond, so the grids were not refined again; the signoff arcs check and the unseen points judge the new tables.
     - ``tests/test_characterise.py`` (the step follows the output edge and the cap, not the ramp), ``tests/test_energy.py`` (a vertex at every tenth of the ramp; the energy against a second integration of the supply current), signoff's fresh and aged arcs checks and the unseen points in CI.

Review of the first aged library
--------------------------------

A review of the first aged library (commit da1c395) measured the written libraries against our own decks and an independent implementation of Eqs. 9 to 12. L1 to L7 are its findings. The changed plan was reviewed once more, and C1 to C5 of that review are built here, C1 and C3 with the group model. Figures are from run 20261220T021945Z at slow_1p08V_125C_worst10y unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - sg13g2_inv_1 A rise to Y fall with every pMOS at 199.10 mV. In the last interval of both axes the aged table's corners were 94.1, 197.4, 17.6 and 179.6 ps. At 1.885 ns and 2.4 fF a direct aged run gave 136.9 ps and the table interpolated to 122.2 ps (−10.7 %), while the fresh table missed by −3.2 %. The grid had been refined on the fresh netlist only.
     - high
     - ``imad grid`` simulates every midpoint on the fresh netlist and with every pMOS at s_max, and the worse of the two tables decides each insertion. Each table has its own count, a miss past the limit gains more points (B4), every final ratio is written to the grid file, and a final miss past 5 % or 2 ps is an error.
     - ``tests/test_grid.py``, the committed grids (worst final midpoint miss 0.86 of the limit for the aged tables at slow_1p08V_125C, 1.00 at typ_1p20V_25C, and 0.56 for the fresh tables at both corners), and the case's point as a fixed row of ``tests/cases/unseen_fixed.csv``. That row now predicts 136.67 ps against 136.89 ps (−0.16 %), because 2.4 fF has become a grid value of this arc.
   * - L2
     - The unseen-points gate judged bilinear(fresh) × bilinear(derate), while OpenSTA interpolates the aged table itself. At the point of L1 the two gave 119.5 and 122.2 ps.
     - high
     - The prediction at an unseen point is bilinear interpolation in the aged table that the model writes for that point's own shift vector.
     - ``tests/test_validate.py`` interpolates a product table whose corners all differ, off the grid in both axes and in the last interval, and shows that the product of separate interpolations differs. ``imad validate`` in CI (worst ratio 0.53, sg13g2_a21oi_2 A2->Y rise slew −2.64 %).
   * - L3
     - The unseen points of an arc edge need not reach the last interval of either axis, where L1 missed.
     - medium
     - The generator places the first of each arc edge's six points in the last interval of both axes and the next two in the last interval of one axis each. ``imad validate --points FILE`` scores another draw into a folder of its own.
     - ``tests/test_unseen.py`` checks the committed list (seed 20261219) for both last intervals of every arc edge and that the generator repeats it.
   * - L4
     - The derate check compared ``abs(written − direct) <= 0.02 * direct``, which fails every negative direct value (−0.0428 against −0.0428), and it ran where the rise and fall derates differ most, which was where the fresh delay crosses zero (sg13g2_a21oi_2 B1->Y cell_fall at 2.5074 ns and 1 fF). sg13g2_a21oi_2 B1->Y was left out of the aged library on both edges, although a direct aged run puts its rise delay 60 to 90 % above fresh.
     - high
     - The check compares the written aged delay and slew with a direct aged run, relative to the magnitude of the direct value, at the grid point where swapping the rise and fall delay derates would move an aged delay most (fresh delay times derate difference).
     - ``tests/test_validate.py`` (negative values in both orders, a case just past 2 % of each sign, a near-zero fresh delay the point rule must not pick, an empty table). In CI all 36 rows pass (worst +0.16 %), and sg13g2_a21oi_2 B1->Y is back in the aged library, so signoff's aged arcs check has 100 items where it had 92.
   * - L5
     - With shares of 3.37 and −2.37 and shifts of (200, 20) mV the effective shift is 627 mV, past s_max, and the cubic is extrapolated without an error. With (20, 200) mV it is −407 mV. The flat-point rule sums signed derivatives, so +0.05 and −0.05 ns/V count as a flat edge although 200 mV on one device moves it by 10 ps. sg13g2_a21oi_2 A1->Y and A2->Y fall_transition reach 121 % and 237 % opposing share.
     - high
     - The group model (up to commit f502257) split such a figure into a slowing and a speeding group with shares inside each, so both vectors are modelled and neither leaves 0 to s_max. Flatness is judged on the sum of absolute derivatives. A figure of opposing share up to 10 % keeps one signed group, whose effective shift is still refused outside 0 to s_max.
     - ``tests/test_sensitivity.py``: the shares 3.37 and −2.37 form two groups in either order, a made-up two-group figure is reproduced at (200, 20) and (20, 200) mV, and +0.05 and −0.05 ns/V is not flat. Both cases passed their first run and the row imad:sensitivity:groups has left signoff/pending.
   * - L6
     - Statements were false or stale. The pending row of the group model gave 28 % as the largest opposing share and said every built arc passed, while the same run reported 121 % and 237 % and left sg13g2_a21oi_2 B1 out. R5 gave a derate figure of the old check, R10 counted 48 points of two cells, and the README and this document named two cells. The README listed a tests/fixtures folder that does not exist, and the flatness docstring said "and" where the code has "or".
     - medium
     - Each statement is rewritten from run 20261220T021945Z.
     - This table, R5 and R10, the README and signoff/pending.
   * - L7
     - Eq. 12 gives 6.39 MV/cm at ss, 1.32 V and 90 C, where a gate-charge ramp on the kit's PSP model gives about 4.45 MV/cm. The 90 C worst temperature follows from Table II's 125 C fit used from 25 to 200 C. The kit's PSP card states the pMOS gate and well doping, which data/reference_paper.toml called unstated. κox and κpoly were cited as printed in Sec. III, 150 C was not named as lying above the kit's corners, and the 1/β figures checked no code.
     - medium
     - ``imad nbti`` runs a quasi-static gate-charge deck of a 10 µm × 10 µm sg13_lv_pmos from the card's flat band to the stress voltage and reports both fields and the shift of each (at ss 4.42 MV/cm and 177.67 mV against 6.39 MV/cm and 199.10 mV, at tt 4.22 MV/cm and 163.78 mV against 188.59 mV), so the written shifts are upper estimates. The card's npo, flat band and nsubo are cited with their effect on the shift (nsubo alone +14.7 mV at ss). The standard permittivities and the rows above 125 C are marked, and ``imad fit`` fits the slope of ln τ against ln Eox through the model's own τ.
     - ``tests/test_gatecharge.py`` (the deck on an ideal capacitor against Q = CV, a garbled record), ``tests/test_nbti.py`` and ``tests/test_fit.py`` (slope −1/β at 50 and 90 C within 1e-6, a copy with exponent −β fails).
   * - C2
     - Screening inside a group never drops a device that is alone in its group (sg13g2_nand3_1 A->Y rise, XP1 and XP2 at 0.8 % opposing share would each hold a group of their own).
     - medium
     - A pMOS is dropped when its absolute derivative is under 1 % of the sum of all absolute derivatives at every sub-grid point, before any split by sign.
     - ``tests/test_sensitivity.py``: a device with 13 % of the signed sum but 0.78 % of the absolute sum is dropped, and an opposing device at 0.98 % is dropped while one at 1.02 % is kept.
   * - C1
     - Fresh, single-group and diagonal levels all lie on s_a·s_b·(s_a − s_b) = 0, so a cubic surface through them cannot fix the cross term, and a full joint lattice on every grid point for every two-group edge takes CI past 60 minutes on 2 cores.
     - high
     - Joint runs at (s_max, s_max/3) and (s_max/3, s_max) on the 3×3 sub-grid give the odd and even parts of the cross term off the diagonal, divided by the pair's movement and interpolated over the grid. The runs were counted against the budget on the first build (the group model's note, up to commit f502257).
     - ``tests/test_sensitivity.py`` (a made-up figure with a cross term odd in a − b is reproduced, and it differs from the sum of separate movements), and ``imad validate`` in CI on every two- and three-group figure (run 20261220T094629Z).
   * - C3
     - sg13g2_a21oi_2 A1->Y rise has no opposing share on cell_rise and 85.7 % on rise_transition, so groups must be per figure, and a device whose sign changes across the sub-grid must not be given a clipped share.
     - medium
     - Groups are classified for each arc, edge and figure apart, and a device read with both signs is a group of its own.
     - ``tests/test_sensitivity.py`` (a device of both signs alone; the cached sg13g2_a21oi_2 A1 falling rise_transition gives three groups), and the fixed unseen row at 1.32 V, 60 C, 10 years with duty 1 on XP0 (171.0 mV) and 0.05 on XP1 and XP2 (104.3 mV) (run 20261220T094629Z: delay −1.06 %, slew +2.18 %, ratio 0.44).
   * - C4
     - OpenSTA extrapolates linearly past the last index value, and the written tables stopped at 300 fF while the kit's sg13g2_a21oi_2 index runs to 600 fF (sg13g2_buf_8 to 2.4 pF).
     - medium
     - Each cell takes the kit's own 7×7 index of that cell from the kit's Liberty, only the index and never a value, and its output pin's max_capacitance is the last load of that index. ``imad delay`` refuses a slew or load outside the arc's written index and prints the index.
     - ``tests/test_kit.py`` (sg13g2_a21oi_2 to 600 fF, a cell with two indices and a cell with no delay table are refused) and ``tests/test_delay.py`` (a case just past each end of both axes). The written sg13g2_a21oi_2 tables run to 0.6 pF.
   * - C5
     - Every slow-corner arc already ended above the 2 %/1 ps insertion ratio (1.41 to 1.81) and sg13g2_inv_1 had used all 3 load insertions, so taking the worse of the fresh and aged tables under the same count changed nothing.
     - low
     - The aged table has its own count of 3 an axis, every final ratio is reported, and a final miss past 5 % or 2 ps is an error.
     - ``tests/test_grid.py`` (the worse table decides and is charged in both orders, the aged count runs on when the fresh one is spent, the error) and the report of ``imad grid``.

Review of the group model design
--------------------------------

The group model (doc/group_model.rst up to commit f502257, since replaced by the axis model) was reviewed before it was built by one reviewer who had only the specification and the design note. It ran about 10,200 transients of its own at slow_1p08V_125C on sg13g2_buf_8, sg13g2_nand3_1 and sg13g2_inv_1, with unequal shift vectors from (195, 0) to (209, 209) mV. It did not look at a21oi_2, nand2_1, the buf_8 fall edge or the typ corner. The group model is now built; the covering tests and runs below exist unless a row says otherwise. Figures are from run 20261220T094629Z.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - At refined points the note took each group's movement as the net uniform movement times a ratio interpolated from the kit index. At (2.5074 ns, 187.2 fF) the net movement at 2 s_max/3 is −2.13 ps against −89.56 and +85.51 ps for the two groups alone, so the ratios are +42.1 and −40.2. sg13g2_buf_8 A->X rise with (195, 0) mV then predicted 1014.7 ps at (1.78 ns, 187.2 fF) against 504.4 ps direct, and 188.5 against 448.2 ps at (2.5074 ns, 64.8 fF). The rule missed the bound in 10 of 82 off-index cases for delay and 11 for slew, direct interpolation in 0 and 3.
     - high
     - Each group's own movement is interpolated over the group's lattice and never divided by the net movement.
     - ``tests/test_sensitivity.py`` (a made-up two- and three-group figure whose movements interpolate exactly is reproduced off the lattice in both axes and in the last interval), and the fixed sg13g2_buf_8 rows of ``tests/cases/unseen_fixed.csv`` at 2.3 ns and 64.8 fF, between refined loads, with one pMOS shifted alone (run 20261220T094629Z: only the output pMOS at 199.1 mV, delay −0.35 % and slew +0.92 %; only the first-stage pMOS, delay −0.94 % and slew −0.52 %; worst ratio 0.19).
   * - G2
     - Group levels on the kit index alone are too coarse in the first load interval of sg13g2_buf_8 (1 to 187.2 fF) for the slew. The output pMOS alone at s_max and 1.78 ns moves the slew by −3.1 ps at 1 fF and +144 ps at 187.2 fF, and (0, 195) mV at 64.8 fF missed by +18.0 ps against a bound of 7.8 ps at 2.5074 ns.
     - medium
     - A kit interval takes the refined values inside it into the group lattice where a group's movement changes across it by more than 2 % or 1 ps. s_max runs there, and the lower levels follow it as a ratio interpolated over the kit lattice except where that ratio cannot be trusted, where they run too (M1 below). On the first build's data the fixed row with only the first-stage pMOS shifted missed by +11.38 % of its slew (ratio 2.28) without the refined values, passed at 0.78 with s_max alone there, and at 0.18 with all three levels there (the group model's note, up to commit f502257).
     - The same fixed rows (slew figure), ``tests/test_sensitivity.py`` (the lattice takes refined values just past 2 % and 1 ps in either order and in the last interval; the lower levels reproduce a bilinear ratio off the kit lattice; a kit point that does not move takes the level's share).
   * - G3
     - The example of +57.8 and −56.8 sits at 64.8 fF, which is not a load of the sg13g2_buf_8 index (0.001 to 2.4 pF). The reviewer suspected that the sub-grid came from the library template.
     - medium
     - The sub-grid comes from each cell's own kit index (C4), so sg13g2_buf_8's sub-grid loads are 0.001, 0.5184 and 2.4 pF. The note names the example as a hand probe and gives the opposing share on the cell's own sub-grid (2.76).
     - ``tests/test_kit.py`` reads sg13g2_a21oi_2's own index and checks sg13g2_buf_8's sub-grid slews and loads.
   * - G4
     - Shares of +57.8 and −56.8 with (195, 0) and (0, 195) mV give effective shifts of 11,271 and −11,076 mV, not the 455 and −260 mV the note gave.
     - low
     - The note's numbers are corrected.
     - This note and the design note.
   * - G5
     - The note said both layouts pass the budget, but 22,700 and 18,600 transients both exceed 18,000. At 0.215 s a transient, the four cells that remain would take the CI set to about 36,000 transients and 64 minutes on 2 cores, by the reviewer's reasoning from the built cells' cost, before signoff runs.
     - high
     - The CI set is chosen with a measured cost per cell and step: every manifest now holds the transients and ngspice CPU of each cell in each step, and data/budget.toml carries that table. A transient's stop time now follows the output stage's width as its step does (B6), which cut the group levels' CPU by about half.
     - The transient budget in every CI run and the cost table in data/budget.toml. sg13g2_mux2_1 and sg13g2_xor2_1 did not fit until B8 and B9 cut the CPU of a transient; with them ``.ci/run`` on 2 cores took 2,157 s (run 20261220T140428Z). sg13g2_dfrbp_1 is not built yet; whether it fits is measured when it is built.
   * - G6
     - The joint-point count mixed per-figure and per-arc counts and left out the pair diagonals of three-group figures (162 transients).
     - low
     - Runs are counted per arc and edge, and every run is counted by the budget.
     - The manifest of every run (run 20261220T094629Z: 7,908 transients for levels and steps, 4,620 for group levels on the kit index with joint and pair runs, 1,446 at refined values and 1,958 for the lower levels at unsure points).
   * - G7
     - The range check can refuse a legal vector. sg13g2_nand3_1 A->Y fall slew at (0.6408 ns, 1 fF) has shares of 1.054, −0.027 and −0.027, so (0, 195, 195) mV gives −10.5 mV, while the direct slew (157.59 ps) is within 0.5 ps of fresh.
     - medium
     - Only a figure of opposing share at most 10 % keeps signed shares, and for it s_max (1.1 times the largest legal shift) covers every legal vector. Every other figure takes groups with shares inside a group, whose effective shifts cannot leave 0 to s_max. Clamping is not taken.
     - ``tests/test_sensitivity.py`` (opposing shares just under and just past 10 % in both orders; an effective shift 0.1 mV past either end refused in one signed group). No drawn or fixed unseen point was refused.
   * - G8
     - Signs read on the sub-grid miss changes between its points. sg13g2_nand3_1 A->Y rise slew, XP0 at 1 fF, is positive at the three sub-grid slews but −0.0148 ps/mV at 0.174 ns. The sign of the sg13g2_inv_1 fall delay change also flips along the shift at (0.174 ns, 1 fF), −0.50 ps at 76.7 mV and +0.26 ps at 230 mV.
     - low
     - No point failed, because the devices were alone or dominant. Both points are fixed unseen rows.
     - ``tests/cases/unseen_fixed.csv`` (run 20261220T094629Z: sg13g2_nand3_1 −0.10 % delay and +0.18 % slew, sg13g2_inv_1 0.00 % and −0.01 %).
   * - G9
     - The note's opposing share of 2.21 for sg13g2_nand3_1 A->Y rise slew was not reproduced (the reviewer found 0.045 at the sub-grid points, about 1.5 only at 0.3294 ns off the sub-grid).
     - low
     - The classification is product code and is pinned on derivatives copied from a sensitivity file. At 0.3294 ns and 1 fF XP0 has 0.00167 ns/V against −0.000575 for XP1 and XP2, a point that is not flat by the 0.5 ps rule, so the opposing share is 2.21.
     - ``tests/test_sensitivity.py`` (sg13g2_nand3_1 A falling rise_transition, sg13g2_a21oi_2 A1 falling rise_transition and sg13g2_buf_8 A rising cell_rise from run 20261220T080205Z).
   * - G10
     - The note's second open question looked at the cross term at (s_max, 0), where a·b·g is zero.
     - low
     - The question is withdrawn. The near-corner vectors (209, 20) and (20, 209) mV stayed within 0.05 (delay) and 0.52 (slew) of the bound with the cross term interpolated from the sub-grid.
     - None.

Review of the built group model
-------------------------------

Once the group model was built (commit 2ccde0d), one reviewer read imad/sensitivity.py against its design note and ran 133 ngspice transients of its own at slow_1p08V_125C, with shift vectors outside the diagonal and outside the validation box (duty 0 on some pMOS). It did not look at the typ corner, the Liberty output or the cells not built. M1 is fixed. M2 and M3 stood open in signoff/pending until the axis model replaced the group model. M4 came up again when sg13g2_mux2_1 and sg13g2_xor2_1 were built, and is handled by folding (its row below).

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - At refined lattice points only s_max ran, and the two lower levels followed it as a ratio interpolated over the kit lattice. Where a group's movement at s_max is small or changes sign at a kit point those ratios ran from −0.22 to 2.1. sg13g2_nand3_1 A falling rise_transition at 0.3294 ns and 12.2 fF with XP0 alone at 76.7 mV was predicted at 199.95 ps against 145.76 ps direct (+37.2 %), sg13g2_buf_8 A rising rise_transition at 0.6408 ns and 94.1 fF with XP1 alone at 153.3 mV +36.9 %, and ``imad delay`` on that buf_8 point with XP0 at duty 0 +29.0 %. The fixed unseen rows lie on the diagonal or where the ratio is smooth, so validation did not see it.
     - high
     - The lower levels also run at every refined point where the spread of a level's ratio over the kit points around it, times the movement at s_max there, passes 2 % of the fresh value or 1 ps, or where s_max moves under 0.5 ps at such a kit point (``sensitivity.unsure_points``). In run 20261220T094629Z that is 1,958 transients.
     - ``tests/test_sensitivity.py`` (a spread just past and just under the bound in both orders, a kit point that does not move, measured values replacing the ratio). Rescored offline on the reviewer's own direct runs, the worst case of a group figure is at 0.27 of the bound after the fix (sg13g2_buf_8 A rising rise_transition at 1.8852 ns and 24.3 fF with XP1 alone at 209 mV); this reuses the reviewer's cases, so it is not an unseen test.
   * - M2
     - One effective shift misses for series pMOS whose shifts are very unequal, even where every pMOS moves the figure the same way. sg13g2_a21oi_2 A1 falling cell_rise (one group of XP2 and XP0) at 0.0966 ns and 46.8 fF with XP0, XP1 and XP2 at 0, 0 and 209 mV is 381.81 ps against 449.51 ps direct (−15.1 %), B1 falling rise_transition at the same point −15.2 %, and A2 falling cell_rise with (20, 20, 209) mV −6 to −8 %. Such vectors need a duty near 0, outside the validation box of 0.05 to 1, and ``imad delay`` answers them without an error. A probe of sg13g2_mux2_1 and sg13g2_xor2_1 (run 20261220T140521Z: 1.32 V, 90 C, 10 years, one pMOS at duty 0 or alone at duty 1, at 0.5 ns and 50 fF and at 2 ns and 5 fF, 308 direct transients, a script outside the repository) found 28 of 616 figures past 5 % and 2 ps, the worst sg13g2_xor2_1 B->X[!A] rise_transition at 2 ns and 5 fF with XP1 at duty 0 (−20.9 %), and sg13g2_mux2_1 S->X[!A0&A1] rise_transition with only XP5 stressed (−10.2 %).
     - high
     - The axis model gives each kept pMOS its own curve, and the unseen points cover every shift vector from 0 to s_max (D1 and D2 below).
     - The fixed rows of tests/cases/unseen_fixed.csv: the sg13g2_a21oi_2 A1 falling cell_rise at (0, 0, 209) mV is +0.29 %, B1 falling rise_transition +0.35 %, sg13g2_xor2_1 B->X[!A] rise_transition with XP1 at duty 0 −2.08 % and with only XP3 stressed +1.22 % (run 20261220T175649Z). The row imad:sensitivity:unequal_shifts has left signoff/pending.
   * - M3
     - A figure of one signed group (opposing share up to 10 %) refuses a legal vector whose dominant pMOS is unstressed. sg13g2_buf_8 A falling with XP0 at duty 0 gives an effective shift of −13.5 mV, and XP1 at 215 mV with XP0 at 0 passes s_max. ``imad delay`` stops with an error there, and a profile with a duty of 0 would stop ``imad age``. The probe of run 20261220T140521Z had 44 of its 352 sg13g2_mux2_1 and sg13g2_xor2_1 queries refused, such as sg13g2_xor2_1 B->X[!A] rise_transition with only XP3 stressed (an effective shift of −11.3 mV).
     - medium
     - The axis model forms no effective shift. Every shift is checked against 0 to s_max itself, and each axis carries its own sign (D3 below).
     - The fixed rows of sg13g2_buf_8 A falling with XP0 at duty 0 (+0.10 % slew) and with XP1 at 215 mV and XP0 at 0 (+0.19 %), run 20261220T175649Z, and ``tests/test_sensitivity.py`` (0.1 mV past either end refused, just inside answered). The row imad:sensitivity:signed_refusal has left signoff/pending.
   * - M4
     - The classification can return more than three groups (two sign groups and several devices of both signs), but the pair levels run only for exactly three, and the model refuses more than three. The first build with sg13g2_mux2_1 and sg13g2_xor2_1 (run 20261220T131023Z) stopped there: sg13g2_mux2_1 S->X[!A0&A1] fall_transition read (XP4, XP2)+ (XP3)- (XP1)+- (XP5)+-, and sg13g2_xor2_1 A->X[!B] fall_transition (XP0)+ (XP2)- (XP1)+- (XP3)+-. In run 20261220T134601Z, after the step change of B9, the mux2 figure's opposing share came to 0.10, at the limit of one signed group, and it kept one group; the xor2 figure still reads four.
     - medium
     - Past three groups the device of both signs with the least summed absolute derivative over the sub-grid joins the group of its summed sign, until three groups remain, and the aged report names it as folded. Where it opposes that sign its share is clipped to zero, so the unseen points and the derate check of those arcs judge the fold. In run 20261220T134601Z XP3 of sg13g2_xor2_1 A->X[!B] fall_transition is folded into the speeding group, and the arc's worst unseen fall slew error is at most 0.1 of the bound.
     - ``tests/test_sensitivity.py`` (a fourth group folds the lesser device of both signs, in both orders of the magnitudes, three groups fold nothing, and the surface still refuses four groups), and the unseen points of both arcs.

Second review
-------------

A second review of the architecture found cases S1 to S4 by reading the architecture and the specification, and it simulated nothing.
We ran ngspice probes at slow_1p08V_125C (ss, 1.08 V, 125 C) for S1 and S3 with straight input ramps and one thread a deck.
The S1 probe placed a gate offset source in series with each pMOS of sg13g2_buf_8 and took central differences at 115 mV on both devices with a 20 mV half step, and a 0.2 ps time step agreed with a 1 ps run within 0.03 ps.
The S3 probe drove sg13g2_dfrbp_1 with 18.6 ps slews into 23.4 fF and took the relaxed delay with D moved 2 ns after the clock edge. Each rule below is held by a row of the pending list until the part it governs is built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 24 18 9

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - One effective shift cannot model a cell whose pMOS shifts move delay in opposite directions, because the shares diverge where their summed derivative crosses zero. sg13g2_buf_8 is the example, and the mux, xor and flip-flop share the structure. Our probe confirms it in part. On A rising the output pMOS XP1 always slows X and the input pMOS XP0 always speeds it up, and the sum crosses zero between 1.263 and 2.5074 ns of input slew at 1 fF and at 64.8 fF (near 1.83 and 2.46 ns). At 2.5074 ns and 64.8 fF the sum is −0.0078 ps/mV and the shares are +57.8 and −56.8. The case does not hold at 2.5074 ns and 300 fF, where the output pMOS still dominates (share +1.94), nor on A falling, where XP0 dominates everywhere (share 1.03 to 1.08). Output slew crosses zero only at 0.3294 ns and 1 fF on X falling, where the whole change is 0.04 ps over 40 mV.
     - high
     - The sensitivity model splits each arc's pMOS devices into those that slow it and those that speed it up, fits delay and slew over the two group shifts, and applies shares only within a group.
     - ``imad validate`` on sg13g2_buf_8 with unequal shifts: 12 drawn points and two fixed rows with one pMOS shifted alone (worst ratio 0.23, run 20261220T094629Z), and on the 16 arc edges of sg13g2_mux2_1 and sg13g2_xor2_1 with 96 drawn points (worst ratio 0.32, sg13g2_mux2_1 S->X[A0&!A1] rise slew +1.59 %, run 20261220T134601Z). The flip-flop arcs are not built yet.
     - built for the seven built cells, first with the group model and now with the axis model, whose axes carry their own signs; open for the flip-flop
   * - S2
     - The timed-path gate can pass with no path compared, for example when every path is untimed or unreachable.
     - high
     - Each library needs at least six compared paths, not counting untimed or unreachable ones, and CI fails below that.
     - ``imad paths`` in CI. It does not exist yet.
     - not built yet
   * - S3
     - Hold, removal and pulse width fail only when the stored value is lost, so bisection writes them at the metastable limit, where nothing bounds the clock-to-output delay. Our probe confirms it. At the last passing point of a 2 ps grid the delay is 119.9 % (hold, storing 1), 130.7 % (hold, storing 0), 433.0 % (CLK pulse, storing 1) and 51.0 % (CLK pulse, storing 0) above relaxed, and the 10 % growth points lie 10 to 48 ps short of those limits. In the three cases that fail without a glitch, finer bisection raised the delay to 2.3 to 2.6 ns with no sign of a bound.
     - high
     - Hold, removal and pulse-width trials also fail when the clock-to-output delay exceeds its relaxed value by more than 10 %, as setup does.
     - Constraint tests on sg13g2_dfrbp_1 hold and CLK pulse width at the slow corner. They do not exist yet.
     - not built yet
   * - S4
     - Timing a path by its pins alone does not show which conditional arc OpenSTA used, so a missing arc of xor2 A to X (B=0 or B=1) or of mux S to X is covered by its sibling and nothing fails.
     - medium
     - Each path is defined by pins and edges, queried with ``-rise_through`` and ``-fall_through`` and driven with the same edges in ngspice, and every edge combination the path allows is compared.
     - ``imad paths`` with one conditional arc of xor2 removed. It does not exist yet.
     - not built yet

Third round: the axis model
---------------------------

A review of main at f502257 drew 120 ``imad delay`` queries over every legal stress and ran each directly in ngspice. 2 missed and 13 legal stresses were refused, and every failure had a pMOS at duty 0, which the unseen points never drew. D1 to D3 are its findings. The group model was replaced by the axis model of doc/axis_model.rst, in which each kept pMOS has its own shift axis, after a probe of the candidate layouts (run 20261220T171604Z, 61,188 transients at slow_1p08V_125C).

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The unseen points drew duties from 0.05 to 1 only, so every shift vector stayed within about a factor of 2. sg13g2_xor2_1 A->X[B] rise delay with three of five pMOS at duty 0 came out 6.1 % fast.
     - high
     - Half of the unseen points are stresses with each pMOS at duty 0 or 1 with probability 0.25 each, from 1.08 to 1.32 V, and half are shift vectors uniform from 0 to s_max for each pMOS. Every arc edge has points of both kinds in the last interval of each axis and one vector with a pMOS at 0 and another above 0.8 s_max.
     - ``tests/test_unseen.py`` checks the committed list (seed 20261220) for those properties, and ``imad validate`` in CI judges it.
   * - D2
     - A linear mix of shifts cannot follow series pMOS. sg13g2_a21oi_2 A1->Y cell_rise at (0, 0, 209) mV was 15.1 % fast.
     - high
     - Each kept pMOS is an axis with its own curve, and the joint effect measured on the diagonal is spread over the pairs by the product of their shifts.
     - ``tests/test_sensitivity.py`` (a made-up three-axis figure with a joint term, off the grid and in the last interval), and the fixed unseen rows of M2.
   * - D3
     - A query at 0.53 ns and 0.261 pF was refused for an effective shift computed at a table corner.
     - medium
     - No effective shift is formed. Every shift is checked against 0 to s_max itself, for every pMOS of the cell.
     - ``tests/test_sensitivity.py`` (a shift 0.1 mV past either end refused, a screened pMOS included, and one just inside answered).

Before it was built, one reviewer who had only the specification and doc/axis_model.rst worked the cases below through it, with about 550 ngspice transients of its own at slow_1p08V_125C and its own implementation of the model's formula. The sg13g2_a21oi_2 series stack at (0, 0, 209) mV came to 0.06 of the bound, sg13g2_buf_8 with its stages moving X in opposite directions to at most 0.43 over ten vectors, and sg13g2_mux2_1 A0->X, which keeps 4 of its 6 pMOS, to at most 0.64 over seven vectors. On sg13g2_dfrbp_1 the screening keeps 9 of its 17 pMOS on the CLK arcs and 5 on the RESET_B arcs. A1 to A4 are its findings. N1 and N2 came up in our own runs while the model was built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - sg13g2_a21oi_2 B1->Y was one arc held at A1 high and A2 low, where XP1 is in the pull-up path and XP0 is not. With A1 low and A2 high XP0 is in the path instead, and with XP0 alone at 230 mV the B1 rising output delay at 0.3294 ns and 129.6 fF grew from 742.3 to 1,003.9 ps, 5.2 times the bound, where the written arc did not move.
     - high
     - The kit's Verilog gives the B1 path a condition for each side state, and each becomes an arc of its own with its `when` (B1->Y[A1&!A2], B1->Y[!A1&A2], B1->Y[!A1&!A2]), as the select pin of the mux already was. OpenSTA times a path through the slowest of them with no case analysis. The grids of the two new arcs were refined at both corners (runs 20261220T182439Z and 20261220T182659Z).
     - ``tests/test_logic.py`` (conditional paths of the Verilog split an arc, and conditions that do not match the sensitising states fail), the fixed unseen rows of both cases at the reviewer's point and off the grid at 0.42 ns and 0.1 pF with 215 and 12 mV (+0.23 % delay and +0.40 % slew at most, run 20261220T201336Z), and signoff's logic and liberty checks of the conditional arcs.
   * - A2
     - sg13g2_dfrbp_1 does not fit the CI budget with this model. With 14 lone axes at 0.65 s a transient, its aged delay model alone takes 1,282 s of ngspice CPU on its bare 7×7 index and 2,519 s on a refined grid, and its fresh corners with constraints 1,250 to 1,540 s, so CI would end at 59 to 72 minutes on 2 cores with nothing left for its aged constraints.
     - high
     - In the CI set the flip-flop has no lone axes. Its model there is diagonal: every arc edge and side state on its grid with every pMOS at s_max/2 and s_max, 1,036 transients at slow_1p08V_125C, so it answers stresses with one duty for every pMOS, and ``imad delay`` on a CI build refuses a duty of one instance that differs. The release set builds its per-pMOS axes (doc/flipflop.rst, Aged corner): 8,278 transients and 2,425 s of ngspice CPU at slow_1p08V_125C in probe run 20261221T184804Z. Its constraints, energy, capacitance and leakage are measured on the aged netlist at the profile's shifts. The CI set keeps sg13g2_inv_1, sg13g2_nand3_1 and the flip-flop at typ_1p20V_25C (doc/flipflop.rst), and sg13g2_nand2_1 and sg13g2_buf_8 as well since the timed paths (P2). Every deck now alters its input edges and load in place instead of resetting the circuit, which re-parsed the models for every point: a flip-flop deck of 16 transients took 1.92 instead of 4.42 s and an sg13g2_nand2_1 delay deck 0.87 instead of 1.07 s, with the same records in every printed digit.
     - The transient budget and the cost table in data/budget.toml, ``.ci/run`` timed on 2 cores with the flip-flop, the flip-flop's unseen points and derate check, ``tests/test_delay.py`` (a duty of one instance refused by the diagonal model), and ``tests/test_flopmodel.py`` with the release run's unseen points over the whole domain for the axes.
   * - A3
     - A bench with two input edges can measure the second edge before the output has settled from the first. At s_max aged slews reach 2.1 times fresh (sg13g2_xor2_1 X rise into 0.3 pF: 3.8 to 8.0 ns), and the reviewer's own first bench measured a fall delay of 814.4 ps instead of 1,229.5 ps.
     - medium
     - Every small-cell delay deck has one input edge and starts from its DC operating point, so none is exposed. The flip-flop's benches need no earlier edge: their latch nodes start by ``.ic`` in the state the bench needs, and a run whose output is not within 0.5 % of VDD of its rail before the first edge stops the build.
     - ``tests/test_flipflop.py`` (a bench 0.6 % off its rail is an error) and every flip-flop deck, which reports the output before its first edge.
   * - A4
     - The cost table said the s_max lone runs reuse the sub-grid points of screening, but counted them in full (sg13g2_a21oi_2 2,928 against 2,820).
     - low
     - The table in doc/axis_model.rst now gives the transients of the build's manifest.
     - The manifest of every run, by cell and step.
   * - N1
     - A delay transient stopped once its output had passed 10 % or 90 % of VDD. sg13g2_a21oi_2 B1->Y[!A1&!A2] rising at typ_1p20V_25C, 2.5074 ns and 1 fF with every pMOS at s_max finishes its output edge while B1 is still below its 50 % threshold, so the transient stopped before the delay's trigger and the deck failed in ``imad grid``.
     - medium
     - The transient stops only once the input has also passed its threshold. A point whose output passes after its input stops at the same time point as before, so no table moved.
     - ``tests/test_energy.py``: that point stopped early and run to the end give the same negative delay and the same slew.
   * - N2
     - sg13g2_mux2_1 A0->X and A1->X have no condition in the kit's Verilog, so each keeps the other data pin in its slowest state fresh. Ageing can change which state is slowest: A0 rising at 2.5074 ns and 1 fF keeps A1 low (8 % slower fresh), but with every pMOS at 230 mV the state with A1 high is 3.5 % slower in delay (probe run 20261220T182508Z, 168 transients), and its slew is 13.2 % larger than that of the kept state, 2.64 times the bound (run 20261220T185415Z).
     - high
     - The arcs stay unconditional as in the kit. The model holds each legal side state of such an arc, and at each grid point the aged delay and the aged slew are each the largest over the states. The slew of the slowest state alone is ill-defined: at 0.31 ns and 16.8 fF A0 falling, with the shifts of an unseen point, the two states' delays differ by 0.01 ps and their slews by 13 %. The unseen points, the derate check and ``imad delay --direct`` run every legal state and take the largest delay and the largest slew as the direct values.
     - ``tests/test_sensitivity.py`` (each figure's largest state taken at each point, in both orders, a tie keeping the first), ``tests/test_validate.py`` (the largest run picked for each figure in both orders), and fixed unseen rows at that point with every pMOS at 230 mV and with XP1 and XP2 alone, and off the grid at 2.2 ns and 1.3 fF with every pMOS at 215 mV (−0.74 % delay and −0.93 % slew, run 20261220T201336Z).

Fourth round: the flip-flop
---------------------------

The flip-flop method of doc/flipflop.rst was reviewed before its first CI run by one reviewer who had only the specification and that note. It built its own benches on the kit's netlist and ran about 470 s of ngspice CPU at slow_1p08V_125C and typ_1p20V_25C. Every ``.ic`` start state was consistent and stable, pass and fail changed once along every offset and width swept, and no passing pulse left a latch node off its rail. F1 to F5 are its findings. N3 to N6 came up in our own runs: N3 and N4 in run 20261220T224653Z, the first CI set with the flip-flop, N5 in the runs it names, and N6 in the first run of the flip-flop's diagonal model; the model itself was not reviewed.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The RESET_B pulse width was run with CLK low only. With CLK high the reset must pass the closed master: at slow_1p08V_125C and 2.5074 ns the bench gave about 905 ps, while with CLK high every pulse up to 1,050 ps left Q high and about 1,275 ps was needed (1.41 times). At 0.51636 ns a 450 ps pulse did not clear Q with CLK high.
     - high
     - The table is bisected with CLK low and with CLK high, and the larger value of each entry is written.
     - ``tests/test_flipflop.py`` (both clock levels run, the larger of two benches written in both orders), and the second simulation of both benches in every run.
   * - F2
     - The low CLK pulse was run with D high only. At slow_1p08V_125C and 0.0186 ns D low needs about 241 ps against 221 ps, and at 221 ps its delay is 37 to 50 % past relaxed; at 2.5074 ns D high is the worse.
     - medium
     - The table is bisected with D high and with D low, and the larger value is written. The high CLK pulse keeps D high, the worse level at both slews the reviewer ran.
     - As F1.
   * - F3
     - Trials with a 200 ps largest step, ``trtol=1`` and ``reltol=1e-4`` put the RESET_B pulse boundary at 2.5074 ns 4.3 ps short of a run with a 2 ps step; one trial's delay was 6.3 ps short.
     - medium
     - Trials keep the 20 ps largest step of the delay decks and ngspice's default tolerances. On that trial the delay came within 0.01 ps of the 2 ps step (988.50 against 988.51 ps), in 15 % of its CPU time.
     - doc/flipflop.rst, and the second simulation 2 ps either side of one entry of every bench in every run.
   * - F4
     - In the reviewer's decks, several cells in one transient moved the same hold trial by 6 ps of delay with the other entries, so a pass or fail 2 ps from the boundary depended on the deck.
     - medium
     - None needed: imad runs each trial as a transient of its own after ``reset``. A hold deck of four trials of run 20261220T224653Z gave the same records in every digit for each trial run alone. The hold values near 0 ps (-3.8 ps at 0.51636 and 1.263 ns) leave signoff's check 30 % short of them within its own noise, which is signoff's to judge.
     - The comparison above, run outside the repository.
   * - F5
     - An aged bracket 40 ps either side of the fresh value misses the pulse widths at 2.5074 ns by over 1 ns (905 ps fresh, over 2,000 ps aged), so it widens 4 to 5 of its 6 times.
     - low
     - Kept: the widening is bounded by count and costs about 5 trials on those entries, fewer than a wider start costs on every other entry.
     - The trial count of every entry in the cell's file, and the run's transient budget.
   * - N3
     - signoff's arcs check missed RESET_B->Q_N rise between points by 6.3 % at 135.3 ps and 17.8 fF (456.7 against 487.4 ps). The side state had been chosen once, CLK high, but CLK low is slower at fast slews (313.6 against 305.7 ps at 18.6 ps and 1 fF) and CLK high at slow ones (1,003.5 against 821.0 ps at 2.5074 ns).
     - high
     - Each reset arc is run with CLK low and with CLK high, each with the D of the larger summed delay, and the table holds the larger delay and the larger slew at each point. D moved these delays by at most 0.6 ps at the grid's corners. The grid of the reset arcs was refined again on those tables.
     - ``tests/test_flipflop.py`` (the larger delay and slew taken in both orders, side states run at different points refused), and signoff's arcs check.
   * - N4
     - Loading Q_N as well as Q moved the aged CLK to Q rise by 35 ps at 0.3 pF and slow_1p08V_125C, so three transients a point (both outputs loaded) would time each output against the wrong load.
     - medium
     - Only the timed output is loaded: six transients a point.
     - doc/flipflop.rst.
   * - N5
     - A trial window decides a trial whose latch resolves slowly. Removal trials that end 2 ns instead of 3 ns after the last ramp moved the aged removal values by up to 1.3 ps, and recovery and pulse-width values moved by up to 1.8 ps with the shorter window of the other trials (run 20261220T234420Z against 20261221T001933Z).
     - low
     - Kept, because every move is within the 2 ps bound and the second simulations hold. The windows are given in doc/flipflop.rst.
     - The second simulation of one entry of every bench in every run, and signoff's check of the cell at each constraint and 30 % short of it.
   * - N6
     - The first run of the flip-flop's diagonal model (run 20261221T033642Z) wrote the reset arcs too slow: RESET_B->Q fall at 2.5074 ns and 1 fF 2,156.4 ps against 1,817.9 ps direct (+18.6 %), and its unseen points 10.6 % at worst. The derate divided the aged table, the larger of the two clock levels, by the first level's own fresh table (CLK low, 896.9 ps), while the written fresh table is the larger of the two (CLK high, 1,063.9 ps).
     - high
     - A model entry may hold the fresh table that the library writes, and the derate divides by it; the flip-flop's entries hold it. With the cache of that run completed so, the derate check of the reset arcs came within 0.13 % and their unseen points within 0.77 % (run 20261221T035839Z), and signoff's aged checks passed.
     - ``tests/test_flipflop.py`` (the derate of a reset arc whose states differ is over the larger state), the derate check and the unseen points, which caught it.

Fifth round: timed paths
------------------------

The timed paths of doc/paths.rst were built in the working tree against the libraries of run
20261221T033642Z; nobody else reviewed them. P1 to P4 came up in our own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Yosys read every written library, but ABC stopped on it: yosys-abc asserts in ``Scl_LibertyScanTable`` that a table has as many index values as its template, and every refined table carries its own index under the one 7x7 ``delay_template``.
     - high
     - Each table shape has a template of its own (``delay_template_7x9`` and so on), its index from the first table of that shape.
     - ``tests/test_liberty.py`` (every delay table names the template of its shape), and ``imad paths`` in CI, which maps onto every written library.
   * - P2
     - The CI set at typ_1p20V_25C (sg13g2_inv_1, sg13g2_nand3_1, the flip-flop) could not be mapped: ABC refuses a library of two combinational cell classes, and with sg13g2_nand2_1 added but no buffer yosys-abc stopped with status B.
     - high
     - The CI set there holds sg13g2_nand2_1 and sg13g2_buf_8 as well.
     - ``imad paths`` in CI, which fails on a mapping error or an unused cell.
   * - P3
     - The three B1 arcs of sg13g2_a21oi_2 are all negative unate, so a query by edges alone times the slowest of them whatever state A1 and A2 hold, against an ngspice run in one state.
     - medium
     - The side pins of a path's conditional arcs are held by ``set_case_analysis`` while the path is timed; the three B1 paths then differ in OpenSTA as in ngspice (p9 to p11 of run 20261221T043046Z).
     - ``sta/paths.tcl``, and the report's B1 rows.
   * - P4
     - The operating point of a path run needed gmin stepping, 2.5 s of a 7 s run.
     - low
     - Every net that no source drives starts from a ``.nodeset`` at its logic level; a run took 2.3 s of CPU, of which about 1.1 s is the operating point.
     - The run's manifest.
   * - P5
     - In CI, with TMPDIR set to a folder of the run, Yosys 0.69 blocked after yosys-abc had written its result and printed its YOSYS_ABC_DONE sentinel, reading the pipe from yosys-abc until ``imad paths`` stopped it after 300 s (CI run of commit 77e5ef6); from a shorter folder and with the default temporary folder it finished in 0.3 s.
     - high
     - ``imad paths`` leaves TMPDIR as it is. Three runs of ``imad paths`` in the environment of CI then finished.
     - ``.ci/run``, where a Yosys run that does not finish within 300 s fails the mapping.
   * - P6
     - With the diagonal model of the flip-flop, the timed paths and sg13g2_nand2_1 and sg13g2_buf_8 at typ_1p20V_25C, ``.ci/run`` on 2 cores was on course for more than 60 minutes: CI run 20261221T041410Z of the model alone took 57.5 minutes (5,883 s of ngspice CPU), and a reference flip-flop deck ran 1.7 to 1.9 times slower on this host in the hours after than before.
     - high
     - Constraint trials of one latch state share a deck, unseen points of one arc edge share a deck, and the flip-flop's levels run at halves of s_max (all three with the same records or within the figures given in doc/flipflop.rst). The CI set ages every built cell but sg13g2_xor2_1 at slow_1p08V_125C_worst10y, which saves 866 s of CPU; the release set ages it, and a row of signoff/pending names it.
     - ``.ci/run`` timed on 2 cores, and data/budget.toml.


Sixth round: the product and its sample
---------------------------------------

The review of main at d7ceeb4 found that the CI budget had been deciding what users get: ``make run`` built the CI set, whose aged library held no sg13g2_xor2_1, and a design mapped onto the fresh slow_1p08V_125C library left 126 pins untimed under the aged one. The plan now makes the release set the product and CI a fixed sample of it. E1 to E5 are the findings of the reviewer who worked cases through that plan; K1 to K3 came from the review of d7ceeb4 itself.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The cheapest sample that ages every kind with the flip-flop's per-pMOS axes came to about 5,800 s of ngspice CPU at 0.3 s a flip-flop transient, 48 minutes on 2 cores before signoff and paths, and the release set with the axes to 50 to 67 minutes on 8 cores.
     - high
     - ``.ci/run`` must end within 48 minutes on 2 cores of an idle host. A part that does not fit has its gate in the release run, and CI prints it as release-only (``imad sample``). The aged sample leaves sg13g2_a21oi_2 and sg13g2_xor2_1 to the release run, because their models took 1,364 s of CPU in release run 20261221T103239Z. The flip-flop's axes are not built yet (signoff/pending).
     - ``.ci/run`` timed on 2 cores, data/budget.toml, and doc/reports/release.md. The release set took 18 minutes on 8 cores (run 20261221T122021Z). ``.ci/run`` of commit 0604faa on 2 cores took 53 minutes (run 20261221T124255Z), past the 48, and that figure stands in signoff/pending: sg13g2_dfrbp_1 and sg13g2_mux2_1 took 78 % of its ngspice CPU, and neither can leave the sample, which must hold the flip-flop and the mux fault.
   * - E2
     - ABC refused sg13g2_inv_1 with sg13g2_nand3_1, and stopped with status B without a buffer, so a library of two or three cells cannot be mapped.
     - high
     - Every library that CI writes holds at least sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_8. The libraries with the flip-flop get register-to-register paths.
     - ``tests/test_corners.py`` (each CI corner's sample holds the three), and ``imad paths`` on every library of the run.
   * - E3
     - The release configurations were to include the CI locks, which hold neither typ_1p20V_25C_typ10y nor fast_1p32V_m40C_worst10y, and a configuration judges every listed cell at each of its corners, so three typ cells stood open.
     - high
     - signoff/release-fresh.toml and signoff/release-aged.toml include the release locks. One cell list holds across the corners of a lock, and the CI fresh sample is every cell at both CI fresh corners. A release corner that is not built stands in signoff/pending as its configuration's ``liberty:CORNER/present`` row.
     - ``signoff lock``, and ``tests/test_corners.py`` (each configuration names exactly its set's cells at its corners).
   * - E4
     - sg13g2_IOPadIn's only hv pMOS has its source on the 1.08 V core supply, and sg13g2_IOPadOut4mA's own subcircuit holds no transistor line, so the IO cells would be aged at the wrong supply or not at all.
     - medium
     - The pad cells are flattened, and each pMOS takes its own |Vgs| at each state's DC point and its own card's oxide.
     - Not built yet: the hv devices are the next release (row imad:next:hv_devices), and the issue that builds them covers this row.
   * - E5
     - A mux2_1 used as an exclusive or (A1 = !A0) with every probability at 0.5 stresses XP2 a quarter of the time, and independent inputs give three eighths.
     - low
     - A cell on its own takes independent inputs and says so. An instance of a mapped design takes the joint state frequencies of its logic simulation.
     - Not built yet: the issues that build the duties from signal probabilities and the aged SDF cover this row.
   * - K1
     - A netlist mapped onto the fresh slow_1p08V_125C library was timed under the aged library that ``make run`` wrote, which held no sg13g2_xor2_1. OpenSTA made every xor2_1 a black box (Warning 198) and left 126 pins untimed, so the aged worst setup slack read −2.06 ns against −2.91 ns.
     - high
     - ``make run`` builds every built cell at every built corner. ``imad paths`` maps designs/paths onto the fresh library of each corner pair, links it under the aged library and fails on any OpenSTA warning, a black box or a lost instance. In the CI set the fresh library is first cut to the cells of the aged sample, and the cells left out are printed as release-only.
     - ``tests/test_linkcheck.py`` (a netlist with a cell missing from the aged library fails by name), and ``imad paths`` in CI and in the release run.
   * - K2
     - ``imad delay --voltage nan`` and ``--temperature nan`` ended in a scipy traceback, and ``--years inf`` was answered.
     - medium
     - Every number of ``imad delay`` and of a profile is refused in one line unless it is finite. An unknown cell is refused with the built cells named, and a pin pair of several arcs names its ``--when`` choices.
     - ``tests/test_delay.py`` and ``tests/test_profile.py``.
   * - K3
     - A new draw of the unseen-point generator (seed 6262, 277 points) left sg13g2_mux2_1 A0->X fall slew at 0.513484 ns and 2.46205 fF +5.17 % (+3.44 ps) from the direct run. Direct runs of each pMOS alone at that point gave the excess as the XP2 movement (+2.65 ps), the XP4 movement (+0.74 ps) and the joint term (+1.45 ps). At s_max and 1 fF, XP2 alone moves the fall slew by 13.2 ps at 0.3294 ns and 1.7 ps at 0.6408 ns with A1 low, and the grid is refined on the fresh and uniform tables only, in the characterised side state (A1 high).
     - medium
     - The point is a fixed unseen row. The arc is left out of the aged library and stands in signoff/pending with its error, and the cell is marked ``dont_use``: without the arc, yosys-abc stopped with status B on the aged library (release run 20261221T115045Z), and OpenSTA still times the cell's other arcs in a netlist mapped onto the fresh library. A trial of ``imad grid`` that also judged each pMOS alone, every legal side state and the worst shift vector at s_max between grid points (runs 20261221T105416Z, 20261221T111129Z and 20261221T111802Z) left this interval at 0.72 of the limit, because the lone movement bends most at 2/3 s_max (0.6 ps direct against 3.0 ps interpolated at 0.4851 ns), so it was not kept.
     - tests/cases/unseen_fixed.csv, ``imad validate``, ``imad pending --built``, and ``tests/test_liberty.py`` (a cell that loses an arc is read by OpenSTA with no warning and found as dont_use).

Seventh round: constraints, stages and the query
------------------------------------------------

The review of the release run 20261221T083332Z compared constraints with an independent bench written from the kit's netlist, placed the stage errors of a held-out path deck, and timed ``imad delay``. G1 to G3 are its findings. G4 came up in our own runs while G1 was repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Nine entries of the slow_1p08V_125C constraint tables lay from -9.4 to +1.6 ps off the independent bench, every hold entry and the setup of D falling on the optimistic side. Our benches started from a DC solution with the latch nodes set by ``.ic``, which puts the floating stack nodes net9 and net12 where no running clock leaves them.
     - high
     - Every constraint trial starts from the node voltages at the end of one clock cycle, copied into ``.ic`` (doc/flipflop.rst, Start state). The trials run at a 10 ps step and are bisected to 1 ps, because at 20 ps the boundary of a shallow entry moved by 2 ps.
     - The second simulation of every table in every run (G4), and ``tests/test_flipflop.py`` (the start cycle ends in each table's state, a missing node or an output off its level fails).
   * - G2
     - The proof of a constraint ran on the bisection's own bench 2 ps either side of one entry, which cannot see a difference of definition.
     - high
     - ``imad/constraintcheck.py`` sweeps one entry of every table on a bench of its own (no node copied, the clock cycle in every transient, five trials 2 ps apart, a 5 ps step) and fails the run past 2 ps.
     - ``tests/test_constraintcheck.py`` (a difference just past 2 ps in both directions, a sweep whose boundary lies outside it, an output that does not settle, a missing trial).
   * - G3
     - Every path error of the release was positive. The held-out stage errors reached +9.0 % (sg13g2_nand2_1) and -8.7 % (sg13g2_buf_8) and cancelled over the path.
     - medium
     - The paths report gives every stage of every compared path, and ``python -m imad.stagestudy`` places each stage error of the worst paths in the table, the pin capacitance and the ramp (doc/reports/stages.md). The pin capacitance is signoff's charge over the whole swing, and the real fanout loads a driver like 0.62 to 0.78 of it up to the driver's 50 % crossing.
     - ``tests/test_stages.py``. The pin capacitance is not repaired: a definition of our own would sit 1.28 to 1.58 times below signoff's, past its factor of 1.35, and stands in signoff/pending as imad:pin_capacitance.
   * - G4
     - With the start cycle in place, the sweep still missed two reset pulse widths by 2.4 and 3.4 ps while running without ``.ic``: the operating point then chose the stored level, net12 started at 0.73 V where a held Q leaves 0.91 V, and the reset through the slave came 12 ps earlier.
     - medium
     - Both benches hold the output level in the latches before the clock cycle writes it again, so the start state is defined by the cycle alone.
     - The second simulation, which then came within -0.24 to +0.68 ps of every written value at slow_1p08V_125C (run 20261221T154706Z).

Eighth round: review of the libraries
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - id
     - failing case
     - severity
     - repair
     - test
   * - H1
     - Fresh sg13g2_mux2_1 A0->X and A1->X tables, built with the other data pin in one state, missed the other by up to 7 % (delay) and 29 % (slew).
     - high
     - Every legal state runs; tables and grid take the larger.
     - ``imad sides``
   * - H2
     - Under the aged library, fresh-mapped paths through mux A0 go untimed without warning; recovery assumes a clock stopped during reset.
     - medium
     - README, doc/paths.rst, signoff/pending and doc/flipflop.rst say so.
     - none; documents only
