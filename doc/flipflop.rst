Flip-flop characterisation
==========================

sg13g2_dfrbp_1 is characterised by ``imad/flipflop.py`` on the kit's netlist at each fresh corner and on the
aged netlist at each aged corner. The cell's function (``ff (IQ, IQN)``, clocked on CLK, next state D, clear
``!RESET_B``) is read from the kit's Verilog view, which instantiates the UDP ``ihp_dff_r``.

Benches
-------

A delay bench starts the cell in a known state without an earlier clock edge. The storage nodes of the kit's
netlist are set by ``.ic`` from the input levels and the stored Q: net5 (Q) and net2 hold the slave latch, net4
and net6 the master. A master that is open (CLK low) holds D and RESET_B, a closed one holds Q, and RESET_B low
clears both. Every deck also reports the output level before the first edge, and a bench whose output does not
start within 0.5 % of VDD of its rail fails the run.

A constraint bench starts where a running clock cycle leaves every node, not where a DC solution puts it
(below).

Inputs are straight ramps whose 20 to 80 % time is the table slew, as for the combinational cells. Only the
output that a table times is loaded: loading Q_N as well moved the aged CLK to Q rise by 35 ps at 0.3 pF and
slow_1p08V_125C.

Arcs
----

.. list-table::
   :header-rows: 1

   * - arc
     - Liberty
     - bench
   * - CLK to Q and Q_N
     - ``rising_edge``, ``non_unate``, cell_rise and cell_fall
     - RESET_B high, D at the level that Q takes, Q starting at the other level
   * - RESET_B to Q
     - ``clear``, ``positive_unate``, cell_fall
     - Q starting high, run with CLK low and with CLK high
   * - RESET_B to Q_N
     - ``preset``, ``negative_unate``, cell_rise
     - as RESET_B to Q

The reset arcs have no condition, and their slowest side state changes over the grid: at slow_1p08V_125C
RESET_B to Q_N is slower with CLK low at 18.6 ps and 1 fF (313.6 against 305.7 ps) and with CLK high at
2.5074 ns and 1 fF (1,003.5 against 821.0 ps). Each is run with CLK low and with CLK high, each with the level of D
that gives the larger summed delay at the four corners of the grid, and its tables hold the larger delay and
the larger slew at each point. D moved these delays by at most 0.6 ps at those corners.

The delay index of every arc starts on the kit's 7x7 index and is refined by ``imad grid`` with the same rules
as a combinational arc, on the tables above (runs 20261220T231154Z at slow_1p08V_125C and 20261220T231623Z at
typ_1p20V_25C). Internal energy comes from the delay transients at the points of the kit's power index.

Constraints
-----------

Every constraint table is on the kit's 4x4 index (0.0186, 0.51636, 1.263 and 2.5074 ns), the constrained pin's
slew on the first axis and the related pin's on the second. The pulse widths are one-dimensional in the pulsed
pin's slew. The offset is measured between the input threshold crossings.

.. list-table::
   :header-rows: 1

   * - table
     - bench
     - passes when
   * - D ``setup_rising`` rise and fall
     - D changes the offset before CLK rises, Q starts at the other level
     - Q takes the new D in time
   * - D ``hold_rising`` rise and fall
     - D changes the offset after CLK rises, Q starts opposite to the old D
     - Q takes the old D in time and keeps it
   * - RESET_B ``recovery_rising``
     - RESET_B rises the offset before CLK rises, D high, Q cleared
     - Q rises in time
   * - RESET_B ``removal_rising``
     - RESET_B rises the offset after CLK rises, D high, Q cleared
     - Q never leaves 10 % of VDD
   * - CLK ``min_pulse_width`` rise
     - a high CLK pulse, D high, Q low
     - Q rises in time and stays high
   * - CLK ``min_pulse_width`` fall
     - a low CLK pulse from CLK high, once with D high (Q and the master low) and once with D low (both high)
     - Q takes D in time after the pulse and keeps it
   * - RESET_B ``min_pulse_width`` fall
     - a low RESET_B pulse, D high, Q high, once with CLK low and once with CLK high
     - Q falls in time and stays low

Where a table has two benches, each is bisected and the larger value of each entry is written. With CLK high a
reset must pass the closed master, which needs about 1.4 times the pulse of CLK low at 2.5074 ns, and the low
CLK pulse needs D low at fast slews and D high at slow ones. The high CLK pulse keeps D high, the worse level
at 0.0186 and 2.5074 ns.

"In time" means that the output has passed half of VDD at its relaxed delay plus 10 %, timed from the CLK
rising edge (from the RESET_B falling edge for the RESET_B pulse). The relaxed delay comes from a trial far on
the passing side. The output must also end within 10 % of VDD of its rail. A removal trial has no output edge,
so no pushout rule applies to it. The 10 % pushout rule holds for hold and pulse width as well as for setup and
recovery, because the last passing point of a plain hold bisection delays Q by 120 to 131 % at
slow_1p08V_125C, and OpenSTA would time that edge with the relaxed delay.

A pulse narrower than its ramp turns back before the far rail, as a real one does, so a pulse width can be
smaller than its ramp. The trial load on Q is the first load of the delay index (1 fF).

A trial ends 0.2 ns after the latest of three times: the output's limit, the end of the last ramp, and the last
input crossing plus the relaxed delay. A removal trial, which has no relaxed delay, and every relaxed trial end
2 ns after the last ramp. Near its boundary a latch resolves slowly, so the window can decide a trial there:
ending removal trials 2 ns instead of 3 ns after the last ramp moved the aged removal values by up to 1.3 ps,
and the shorter window of the other trials moved recovery and pulse-width values by up to 1.8 ps (runs
20261220T234420Z and 20261221T001933Z), within the 2 ps bound.

Start state
-----------

Two stack nodes float while CLK is low: net9, between XN5 and XN6 in the master's clocked feedback, and net12,
between XN10 and XN11 in the slave's. Their charge is what the last clock cycle left, and it sets how fast the
latch it feeds gives way, so a bench that starts them from a DC solution is optimistic. With D low and Q high
at slow_1p08V_125C a DC solution puts net9 at +0.05 V, where a clock cycle leaves it at -0.17 V. An independent
bench written from the kit's netlist found nine entries of the slow_1p08V_125C tables of run 20261221T083332Z
up to 9.4 ps optimistic. We placed the difference as follows:

- A sweep of the offset through each written value on our own bench (run 20261221T150639Z) put the 10 %
  pushout within 3 ps of the written value, so the bisection agreed with its bench and the bench was the cause.
- Moving the relaxed trial from 1 ns to 1.5 and 3 ns beyond both half ramps moved no relaxed delay by more
  than 0.05 ps, and a first edge 3 ns after the start in place of 50 ps moved nothing.
- A clock cycle ahead of the trial, with D at the stored level and then moving to its own level 2 ns before
  the trial (run 20261221T151646Z), moved every entry to within 1.1 ps of the independent bench. A gap of 16 ns
  in place of 2 ns (run 20261221T151851Z) moved hold by 1.3 to 2.3 ps back, as net9 leaks towards its DC
  level.

Every constraint trial therefore starts from the state that one clock cycle leaves. The latches hold the
output level by ``.ic``, CLK rises at 0.5 ns and (for a bench that starts with CLK low) falls 2 ns later, and
1 ns after the last clock edge D moves to its own level and RESET_B, high through the cycle, falls where the
bench starts in reset. The bench ends 2 ns later. This start cycle is run once for each start state of the
tables, and the voltage of every internal node and of Q and Q_N at its end is the ``.ic`` of every trial from
that state, so a trial still begins 50 ps before its first edge. Copying the nodes this way gave boundaries
within 0.6 ps of running the cycle inside every trial, which took 1.9 times the CPU (runs 20261221T152906Z and
20261221T154152Z, at a 20 ps step).

The recovery table holds for this start state: one clock cycle with RESET_B high, then RESET_B falls, and the
trial comes 2 ns later. On a chip the clock usually runs while RESET_B is low, which leaves the flip-flop in
another state, and a flip-flop whose clock runs while RESET_B is low can need more recovery than the table gives.
imad does not tabulate that start state.

Bisection
---------

Each entry is bracketed, both ends are simulated, and the bracket is halved until it is at most 1 ps wide. The
passing end is written. Every step runs the open entries of all tables whose benches start from the same
state in one deck, each trial altering all three inputs (a pin that does not move is a one-vertex PWL at its
level).

- The four corner entries of a table (the two ends of a pulse width) start from their slews: from minus the two
  ramps and 0.5 ns to the two ramps and 1 ns, or for a pulse from 1 ps to twice the ramps and 2 ns.
- The other entries start 16 ps either side of a bilinear prediction from the corner entries in the square roots
  of the slews. Their relaxed delay is taken from a corner entry with the same related slew, or from a trial of
  its own.
- An end that does not hold moves out by twice the half width, doubling each time, at most 6 times. Past that,
  or past 30 halvings, the entry is an error and nothing is written.
- One entry of every table (the second constrained slew and the third related slew) is simulated again 1 ps
  above its written value, which must pass, and 1 ps below, which must fail. A failure stops the run.

The trials run with a 10 ps largest step and ngspice's default tolerances. At a 20 ps step the boundary of an
entry whose pushout grows slowly with the offset moved by up to 2 ps (recovery at 1.263 and 0.0186 ns: 610.5 ps
at 20 ps, 611.9 ps at 10 ps and 612.7 ps at 5 ps, runs 20261221T152906Z, 20261221T153742Z and
20261221T153313Z), and ``reltol=1e-4`` moved nothing. The arcs keep the step rule of the combinational decks.

Second simulation
-----------------

One entry of every table is simulated again on a bench of its own (``imad/constraintcheck.py``,
``decks/constraint_sweep.sp.j2``), and the run fails where it differs from the written value by more than the
2 ps bound. Each trial is one transient that runs the clock cycle itself, with no node copied, then the
table's edges. Five trials 2 ps apart straddle the written value, the relaxed trial lies 1.5 ns beyond both half
ramps, the step is 5 ps, and the delay is measured at every trial, so the boundary where the output turns 10 %
late is interpolated between the two trials about it. For removal the figure is the highest level of Q against
10 % of VDD. It shares with the bisection only the definition: the pushout rule, the load, the thresholds and
the start cycle.

At slow_1p08V_125C (run 20261221T154706Z) the written value of the proof entry of every table came within
-0.24 to +0.68 ps of the sweep, and the nine entries of the independent bench within 1.6 ps of it:

.. list-table::
   :header-rows: 1

   * - table
     - D or RESET_B slew (ns)
     - CLK slew (ns)
     - before (ps)
     - written (ps)
     - swept (ps)
     - independent bench (ps)
   * - setup D rise
     - 1.263
     - 0.51636
     - 473.0
     - 471.96
     - 471.53
     - 471.4
   * - setup D rise
     - 0.51636
     - 1.263
     - 224.0
     - 224.10
     - 224.13
     - 224.0
   * - setup D fall
     - 2.5074
     - 0.51636
     - 707.1
     - 712.26
     - 712.11
     - 712.6
   * - setup D fall
     - 1.263
     - 1.263
     - 340.9
     - 344.62
     - 344.06
     - 344.0
   * - hold D rise
     - 0.0186
     - 2.5074
     - 72.0
     - 77.44
     - 77.53
     - 77.5
   * - hold D rise
     - 1.263
     - 2.5074
     - -243.1
     - -233.80
     - -234.15
     - -234.5
   * - hold D fall
     - 1.263
     - 1.263
     - -189.9
     - -179.61
     - -179.38
     - -180.5
   * - hold D fall
     - 1.263
     - 0.51636
     - -264.8
     - -257.77
     - -257.96
     - -259.3
   * - recovery RESET_B rise
     - 1.263
     - 0.0186
     - 613.0
     - 612.62
     - 611.98
     - 613.8

The "before" column is run 20261221T122021Z, the last release. The proof entries of run 20261221T154706Z and
the released tables of every corner are in ``doc/reports/constraints.md``.

Aged corner
-----------

The flip-flop's aged delay and slew come from the axis model of the combinational cells (doc/axis_model.rst),
built in the same run by imad/flopmodel.py: the fresh value, each kept pMOS alone as an axis of its own, and the
joint effect measured on the diagonal spread over the pairs of kept pMOS by the product of their shifts. Its
uniform levels are every pMOS at s_max/2 and s_max, the quadratic through halves. That quadratic differs from
the cubic through thirds by at most 1.5 % over 0 to s_max and 0.49 % at the worst10y shift (run
20261221T033642Z), and it costs 1,036 transients instead of 1,554. On the diagonal the model is exactly the
uniform quadratic, so the worst10y library, whose profile gives every pMOS one duty, is the same as before.

A reset arc's table is the larger of its two clock levels at each point, as it is fresh. Each clock level has
its own fresh table, screening, kept pMOS and lone levels. The aged library is the fresh table times the derate
of that table at the profile's shifts.

The release set builds the axes. The CI set builds the uniform levels alone, a diagonal model (``flop_axes`` in
data/corners.toml, E1 of the design review). A diagonal model answers only shift vectors whose 17 pMOS share one
shift. ``imad delay`` on a CI build refuses a duty of one instance that differs from the rest, and names the
release set. Validation of a diagonal model judges its unseen points on the diagonal and prints the others as
release only.

Screening and kept pMOS
~~~~~~~~~~~~~~~~~~~~~~~

Screening works as on the combinational cells. Each of the 17 pMOS runs alone at s_max on the 3x3 sub-grid of
the kit's index, in every arc edge and side state: 1,224 transients. Each kept pMOS then runs alone at 2 s_max/3
and s_max on the whole grid. Kept at slow_1p08V_125C (probe run 20261221T184804Z; release run 20261221T190026Z
built the same model):

.. list-table::
   :header-rows: 1

   * - arc edge
     - side state
     - kept pMOS
   * - CLK->Q rise
     - D high, RESET_B high
     - XP14, XP2, XP3, XP8, XP9, XP16
   * - CLK->Q fall
     - D low, RESET_B high
     - XP11, XP12, XP14, XP2, XP3, XP9, XP16, XP15
   * - CLK->Q_N rise
     - D low, RESET_B high
     - XP11, XP12, XP14, XP2, XP3, XP9, XP15
   * - CLK->Q_N fall
     - D high, RESET_B high
     - XP14, XP2, XP3, XP8, XP9, XP15
   * - RESET_B->Q fall
     - CLK low, D high
     - XP11, XP13, XP14, XP16, XP15
   * - RESET_B->Q fall
     - CLK high, D low
     - XP14, XP5, XP6, XP7, XP9, XP16, XP15
   * - RESET_B->Q_N rise
     - CLK low, D high
     - XP11, XP13, XP14, XP15
   * - RESET_B->Q_N rise
     - CLK high, D low
     - XP13, XP14, XP5, XP6, XP7, XP9, XP15

The CLK arcs keep 9 pMOS between them: XP2, XP3, XP8, XP9, XP11, XP12, XP14, XP15 and XP16. The RESET_B arcs
keep 9 as well, 4 to 7 in each side state: XP5, XP6, XP7, XP9, XP11, XP13, XP14, XP15 and XP16. XP0, XP1, XP4 and
XP10 are kept on no arc edge, and their shifts are ignored.

Layout of the lone levels
~~~~~~~~~~~~~~~~~~~~~~~~~

The probe ran every kept pMOS alone at both lone levels on the whole grid: 8,278 transients and 2,425 s of
ngspice CPU with the uniform levels and screening. The lone levels alone were 6,018 transients. Cheaper layouts
were judged against it with ``python -m imad.layoutstudy`` (imad/layoutstudy.py), which runs no ngspice. It
rebuilds every lone table from the runs that a layout would make, and measures two things:

- the rebuilt value against the measured one at every grid point and lone level, as a share of the bound of 5 %
  or 2 ps of the measured value;
- the unseen points of the whole domain and the profile rows below, predicted again with the rebuilt tables,
  against the same direct runs.

The figures are from the model and validation of release run 20261221T190026Z, which equal those of the probe.
The study's report is ``doc/reports/layouts.md``.

.. list-table::
   :header-rows: 1

   * - layout
     - lone transients
     - worst lone value, share of the bound
     - worst unseen point, share of the bound
   * - every kept pMOS on the whole grid (built)
     - 6,018
     - 0
     - 0.70
   * - each lone level at the first, middle and last load, linear in load between
     - 1,764
     - 1.62 (XP14, RESET_B->Q_N rise slew, CLK low)
     - 0.84
   * - the output pMOS XP14 and XP16 on the whole grid, the others at the first and last load
     - 2,240
     - 1.36 (XP8, CLK->Q_N fall slew)
     - 0.55
   * - linear axes, no run at 2 s_max/3
     - 2,784
     - 2.08 (XP14, CLK->Q_N rise slew)
     - 2.76 (RESET_B->Q_N rise slew, −13.8 % at 1.62 ns and 261 fF)

The pMOS before the output stage move the internal delay nearly alike at every load. They also move the slew at
the output stage's input, which that stage turns into a delay and slew that depend on the load. On CLK->Q_N fall,
XP8 pulls net4 up and XP9 passes it to net5, the gate of the output stage XP14 and XN14. Interpolated in load,
the lone slew of XP8 misses by 1.36 of the bound. The 0.55 of the third layout on the unseen points means only
that none of the drawn points lies where such a single movement peaks. No layout probed held every lone value.
The cheapest, at the first, middle and last load, would still add its 1,764 lone runs and the 1,224 of screening
to the diagonal model: about 870 s of ngspice CPU at the probe's 0.29 s a transient, in a CI run that then
took 49 to 56 minutes against 48. The built layout is therefore the full one, and it runs in the release run.

Checks
~~~~~~

The unseen points of the flip-flop (tests/cases/unseen_points.csv) are of two kinds:

- Six points on each arc edge hold every pMOS at one duty or one shift, as before. A diagonal model answers
  these.
- Six more on each arc edge are drawn as those of the combinational cells are, after all the others with the
  same seed:
  - stresses with each pMOS at duty 0 with probability 0.25, at 1 with 0.25, else uniform;
  - shift vectors uniform from 0 to s_max for each pMOS;
  - points of both kinds in the last interval of each axis;
  - one vector with a pMOS at 0 and another above 0.8 s_max.

The fixed rows of tests/cases/unseen_fixed.csv hold the profiles that a flip-flop meets:

- the clock devices (gates on CLK, clkneg or clkpos: XP2, XP3, XP4, XP6, XP9, XP11) at duty 0.5;
- the data and latch devices (gates on D, the latch nodes and the output nodes: XP1, XP5, XP8, XP10, XP12, XP14,
  XP15, XP16) at 0.1 and at 0.9;
- the reset devices (XP0, XP7, XP13) at 0 and 1.

Each of the four profiles runs on every arc edge at two stresses and two points. The stresses are 1.32 V, 125 C
and 10 years, near saturation, and 1.2 V, 60 C and 3 years, where duty 0.1 gives 90.2 mV and 0.9 gives 136.1 mV.
The points are 1.9 ns at 3 fF and 0.25 ns at 250 fF.

With the built layout (model run 20261221T184804Z, validation run 20261221T185754Z at slow_1p08V_125C_worst10y),
the worst error of each figure, as a share of the bound:

.. list-table::
   :header-rows: 1

   * - points
     - worst delay
     - worst slew
   * - on the diagonal (36)
     - 0.30, CLK->Q fall, −1.50 %
     - 0.32, RESET_B->Q fall, +1.61 % (+0.91 ps)
   * - over the whole domain (36)
     - 0.50, CLK->Q_N rise, −2.48 % (−15.8 ps at 1.73 ns and 4.4 fF)
     - 0.70, CLK->Q_N rise, +3.52 % (+3.19 ps at the same point)
   * - profile rows (96)
     - 0.47, CLK->Q_N fall, −2.36 % (−15.4 ps at 1.9 ns and 3 fF)
     - 0.59, RESET_B->Q_N rise, −2.97 % (−2.71 ps at 1.9 ns and 3 fF)

The derate check of that run came within 1.02 %. ``make run`` also asks ``imad delay`` for CLK->Q fall with the
clock devices at 0.5, the data and latch devices at 0.9 and the reset devices at 0, at 1.2 V, 60 C and 3 years,
and judges it with ``--direct``. On the probe's model it answered −1.66 % in delay and +0.38 % in slew.
tests/test_flopmodel.py checks the layout and the model on made-up runs: which pMOS screening keeps, where each
lone level runs, and what the model answers for one pMOS alone, on the diagonal and between.

Energy, pin capacitance, leakage and the constraints are measured on the aged netlist at the profile's shifts:
the energy at the points of the kit's power index in the side states of the fresh corner, and the constraints
from brackets 40 ps either side of the fresh values (the other entries about the fresh value plus the predicted
change). The constraint tables of both netlists are in ``doc/reports/constraints.md``.
