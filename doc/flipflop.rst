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

The flip-flop's aged delay and slew come from a diagonal sensitivity model, built in the same run. Every
arc edge and side state is run on its grid with every pMOS at s_max/2 and s_max, and the aged table at a shift
m is the fresh table plus the quadratic through the three levels at m, at every grid point and in every
side state; a reset arc's table is the larger of its two clock levels at each point, as it is fresh. The aged
library is the fresh table times the derate of that table at the profile's shift. The model answers only
shift vectors whose 17 pMOS share one shift, which is what a stress with one duty for every pMOS gives (both
profiles of the release): it holds no axis of its own for any pMOS, because screening kept 9 of them on the CLK
arcs and their lone levels would cost about 9 x 2 x 518 transients at slow_1p08V_125C (A2 of the third
review). The first build (run 20261221T033642Z) ran the cubic of the combinational cells through thirds of
s_max; the quadratic through halves differs from it by at most 1.5 % over 0 to s_max and 0.49 % at the worst10y
shift on those levels, and costs 1,036 transients instead of 1,554. ``imad delay`` answers the cell for any
voltage, temperature, lifetime and duty, and refuses a duty of one instance that differs from the rest with a
clear error; ``signoff/pending`` keeps a row for unequal shifts.
The unseen points of the cell (36, six on each arc edge, drawn after those of the combinational cells with the
same seed) hold every pMOS at one duty or one shift over the whole range, and the derate check runs each arc at
its grid point of largest aged movement (a reset arc has one output edge, so there is no rise and fall swap to
weigh). With the quadratic (model run 20261221T051408Z, validation run 20261221T051914Z) the cell's unseen
points came within 0.32 of the bound of 5 % or 2 ps (RESET_B->Q fall slew, +1.61 % or +0.91 ps at 0.419 ns and
7.3 fF; the largest delay error -1.50 % or -11.0 ps, CLK->Q fall) and the derate check within 1.02 %.

Energy, pin capacitance, leakage and the constraints are measured on the aged netlist at the profile's shifts:
the energy at the points of the kit's power index in the side states of the fresh corner, and the constraints
from brackets 40 ps either side of the fresh values (the other entries about the fresh value plus the predicted
change). The constraint tables of both netlists are in ``doc/reports/constraints.md``.
