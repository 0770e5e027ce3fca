Timed paths
===========

``imad paths`` proves the written libraries at path level: Yosys maps a small design onto each library,
OpenSTA times its register-to-register paths, and ngspice runs the same paths at transistor level, fresh on the
kit's subcircuits and aged on the aged netlists. Each path's data arrival at the capture pin, from the launching
clock edge, must agree within 10 % (the specification's bound for whole timed paths).

Design and mapping
------------------

``designs/paths/paths.v`` holds a launch bank of five registers loaded from the inputs and a capture bank of
five registers fed through small cones of logic: an exclusive or, two selections, an and-or-invert, a
three-input nand and a nand whose output fans out three times. Every side input of a cone comes from the launch
bank, so a vector can hold it in either state while one launch bit toggles. Yosys runs ``synth -flatten
-noabc``, ``dfflibmap`` and ``abc -liberty`` with Yosys's default ABC script for a Liberty library less
``scorr`` and ``dretime`` (on the combinational network that abc is given they only print a warning), and with
ABC's fanout buffering of every internal net that drives more than two pins (``buffer -N 2``), which puts
sg13g2_buf_8 on a register-to-register path. The mapped netlist (``build/paths/<corner>/mapped.v``, a generated
file that says so) must use every cell of its library that is not marked ``dont_use`` and no generic cell, and
the Yosys log must hold no warning or error line; any of these fails the run. A cell is marked ``dont_use`` where
an arc of it is left out of an aged library, because yosys-abc stopped with status B on a cell whose input pin
had no arc; ABC leaves it out, and no path need pass it.

ABC reads a Liberty table only where its template has as many index values as the table (yosys-abc asserts it
in ``Scl_LibertyScanTable``), and every table of the refined grids carries its own index, so the library writer
gives each shape a template of its own (``delay_template_7x9`` and so on). ABC also needs a buffer and a
two-input gate, so every library of the CI sample holds sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_8
(``data/corners.toml``).

Fresh netlists under aged libraries
-----------------------------------

A user maps a design onto the fresh library and times the same netlist under the aged one. For each aged corner
whose fresh corner is timed, ``imad paths`` (imad/linkcheck.py) maps designs/paths onto the fresh library, links
that netlist under the aged library in OpenSTA, and fails on any warning or error line, on an instance without a
Liberty cell (a black box) and on an instance count that differs from the mapped netlist's. In the release set a
cell of the fresh library that the aged library lacks fails by itself. In the CI set the aged sample holds fewer
cells than the fresh one, so the fresh library is first cut to the aged sample's cells and the cells left out are
printed as covered by the release run only.

A netlist that links this way is not fully timed under the aged library. An arc that the aged library leaves out
(sg13g2_mux2_1 A0->X, listed in signoff/pending) is missing from it, so every path through A0 of sg13g2_mux2_1 in
a netlist mapped onto the fresh library goes untimed: OpenSTA prints no warning and ends such a path
unconstrained at the mux's A0 pin. The link check looks only for warnings, black boxes and the instance count,
so it does not catch it.

Paths and vectors
-----------------

Every register-to-register path of the mapped netlist is enumerated, one path for each choice of conditional
arc on it (the select pin of sg13g2_mux2_1, both pins of sg13g2_xor2_1, B1 of sg13g2_a21oi_2). A path has two
edge combinations, the launch register's output rising or falling, and the senses of its arcs give every other
pin's edge. Each side pin must hold the state its arc was characterised in: the arc's ``when`` for a
conditional arc, its one side state otherwise. The tables of sg13g2_mux2_1 A0->X and A1->X hold the larger delay
and slew with the other data pin low and high; a path through them holds that pin in the state of the larger
summed delay at the grid's four corners for the input edge, so OpenSTA can time such a stage slower than the
path run where the other state is slower.

The vector is found by exhaustive logic simulation of the mapped design, with the cell functions of the
library: all states of the ten registers and five inputs at once, each net an integer whose bit k is its level
in state k, before the clock edge and after it. A state qualifies where every path net moves as its edge says
and every side net has its level both before and after the edge; of these the state in which fewest registers
toggle is taken. A path edge combination with no such state is listed as unreachable and never compared in
another state.

Paths are chosen, each next the one that adds the most cells and conditional arcs not yet passed, until they
pass every cell and conditional arc that a reachable path passes, and at least six paths. Fewer than six
compared paths on a library fail the run, and so does a combinational cell or conditional arc of the library
that no compared path passes; untimed and unreachable paths do not count.

OpenSTA
-------

``sta/paths.tcl`` reads the library and the mapped netlist, makes ``clk`` a propagated clock with a
0.0966 ns input transition and sets no wire load and no output load. Each edge combination is one
``report_checks`` from the launch register's CLK pin to the capture register's D pin with ``-rise_through`` or
``-fall_through`` on every pin between them, so a path whose arc is left out of the library comes back as "No
paths found" and is listed as untimed by name; it is never replaced by another path to the same endpoint. The
side pins of the path's conditional arcs are held by ``set_case_analysis`` while it is timed, because the three
B1 arcs of sg13g2_a21oi_2 share their edges and OpenSTA would otherwise time the slowest of them. The report
must list the path's own pins with their edges, or the run fails.

ngspice
-------

``decks/path.sp.j2`` runs the whole mapped design: the kit's subcircuits (fresh) or the aged netlists of the
corner, the clock as one rising ramp of the same 0.0966 ns slew, reset and the inputs at their vector's levels,
every register from ``.ic`` levels of its latch nodes in the vector's state, and every other net from a
``.nodeset`` at its logic level (without it ngspice needed gmin stepping for the operating point, 2.5 s of a
run). Every path net must start within 5 % of VDD of the level its vector gives. The arrival is the time from
the clock's 50 % crossing to the capture pin's. The largest step is 10 ps: on one path 2 ps moved the arrival
of 669 ps by 0.65 ps.

Stages
------

Each compared case also gets a stage table: the launch register's clock-to-output arc and every cell on the
path, with OpenSTA's input slew, load and delay from its report (``-fields {slew cap input_pins}``) against the
delay of the same stage in the path run. The path deck measures the crossing of every stage's output net from the
clock's threshold, so an ngspice stage runs from its input net's crossing to its output net's (input and output
thresholds must be equal, which the kit's 50 % are). A stage line that is missing, has other numbers than its
columns or gives a delay that is not the difference of its times fails the run, and so do stages that do not sum
to the case's arrival within one unit of the report's last digit for each stage and the arrival.

``python -m imad.stagestudy`` places the stage errors of the worst compared case of each library (or of the
cases named by ``--case library/case``) from ``build/reports/paths.json``. For every stage it runs the cell alone
with a ramp of OpenSTA's slew into a capacitor of OpenSTA's load (and at 0.8 and 1.2 of it, for the effective
load), then the whole design with that one input pin cut from its net and driven by the ramp, by a ramp of the
real waveform's slew and by the real waveform from a run of the path at a 2 ps step. It writes
``build/reports/stages.md``. The findings are in the report Stages of the timed paths (doc/reports).

Figures
-------

The figures of the release paths run 20261221T192910Z are in ``doc/reports/paths.md``, generated by
``imad paths --set release``: every compared path with its pins and edges, OpenSTA's and ngspice's arrivals and
the error, every stage of every compared path, the untimed and unreachable paths, the aged over fresh ratio of
each path from both tools, and the time each tool took.
