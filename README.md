# imad

imad (Interface-trap Model Aged Delay) predicts how the NBTI threshold shift of the IHP SG13G2 low-voltage pMOS moves cell delay, output slew and flip-flop timing, and writes fresh and aged Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs on the kit's cell netlists, and every ageing parameter from the statistical-mechanics NBTI model of Statistical mechanics based model for negative bias temperature instability induced degradation (J. Appl. Phys. 97, 2005).

## Running it

```
make run     # the release set: every built cell at every built corner, fresh and aged, its timed paths and its sign-off
make test    # what CI runs: unit tests and the fixed CI sample of the release set, with every accuracy gate and fault
```

Both commands set up a fresh machine by themselves (a virtual environment in `.venv` with the packages of `pyproject.toml`). They need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, and the tools below on the path.

`make run` writes one Liberty file a corner to `build/lib/<corner>.lib`, the reports to `build/reports/` (aged delay and unseen points, constraints, timed paths, NBTI shifts, the kit comparison with its histograms) and the sign-off of both release configurations to `build/signoff/`. On 6 cores of this host it took about 15 minutes (917 s) for commit 709e12f, whose `imad run --set release` is run 20261222T062129Z (doc/reports/release.md).

`make test` builds the CI sample named in `data/corners.toml` and prints at its end what it checked and what only the release run covers (`imad sample`). On 2 cores of this host with an empty HOME, `.ci/run` took 26 minutes (1,573 s) for commit 709e12f, whose `imad run --set ci` is run 20261222T062148Z (35,319 transients, 2,646 s of ngspice CPU), while the release run held the other 6 cores for its first 15 minutes. That is within the 48 minutes that leave a fifth of the specification's 60 to spare. The host is about twice as fast per transient as the one on which commits 7da489c and b99d15e took 49 and 56 minutes.

## What is built

| cell | typ_1p20V_25C, fresh | slow_1p08V_125C, fresh | slow_1p08V_125C_worst10y, aged |
|---|---|---|---|
| sg13g2_inv_1 | CI sample, 7.65 % | CI sample, 5.30 % | CI sample, 0.29 |
| sg13g2_nand2_1 | CI sample, 5.57 % | CI sample, 4.09 % | CI sample, 0.24 |
| sg13g2_nand3_1 | CI sample, 3.66 % | CI sample, 3.12 % | CI sample, 0.33 |
| sg13g2_a21oi_2 | CI sample, 5.59 % | CI sample, 5.04 % | release only, 0.50 |
| sg13g2_mux2_1 | CI sample, 1.59 % | CI sample, 1.41 % | CI sample, 0.62 on the arcs written; A0->X left out at 1.03 |
| sg13g2_xor2_1 | CI sample, 1.73 % | CI sample, 1.51 % | release only, 0.42 |
| sg13g2_buf_8 | CI sample, 6.00 % | CI sample, 5.65 % | CI sample, 0.28 |
| sg13g2_dfrbp_1 | CI sample, 1.63 % | CI sample, 1.74 % | CI sample on the diagonal, 0.32; per-pMOS axes release only, 0.70 |

The fresh figure is the median error of the cell's delay and slew entries against the kit's own tables of that corner (signoff's reference CSV). The aged figure is the worst unseen point of the cell, a direct aged ngspice run against what OpenSTA reads from the aged table, as a share of the bound of 5 % or 2 ps. Every figure is from the release run 20261222T062129Z of commit 709e12f and the signoff runs after it (doc/reports/release.md). The flip-flop's aged figure is given twice: 0.32 at its unseen points with every pMOS at one shift, which the CI set's diagonal model answers, and 0.70 over the whole shift domain and the profile rows, which the release set's per-pMOS axes answer. The figures of sg13g2_mux2_1 moved when its A0->X and A1->X tables came to hold the larger of both states of the other data pin; every other figure came out the same as in the release run 20261221T190026Z before it. The release corners fast_1p32V_m40C, typ_1p20V_25C_typ10y and fast_1p32V_m40C_worst10y are not built yet, and `signoff/pending` lists them with every other open item.

Every cell is characterised on its own refined kit index. The select arcs of sg13g2_mux2_1, both pins of sg13g2_xor2_1 and B1 of sg13g2_a21oi_2 are conditional arcs, one for each side state, with `when` and `sdf_cond` as the kit's Verilog gives them. The flip-flop has its clock and reset arcs and setup, hold, recovery, removal and pulse-width tables found by bisection to 1 ps from the state that a running clock cycle leaves, and one entry of every table is swept again on a bench of its own, which fails the run past 2 ps (doc/flipflop.rst). The aged corner computes the NBTI shift of every pMOS, writes aged netlists with a source in series with each pMOS gate, proves the applied shift with an Id-Vg device check, and takes the aged delay and slew of the combinational cells from a sensitivity model in which each pMOS that moves an arc is an axis of its own (doc/axis_model.rst). The flip-flop's aged delay and slew come from the same axis model, built by the release set; the CI set builds its uniform levels alone, a diagonal model that answers one shift for every pMOS, because the axes do not fit its budget (doc/flipflop.rst). Its energy, pins and constraints are measured on its aged netlist. An arc whose model misses the unseen points is left out of the aged library, its cell is marked `dont_use` so that ABC still maps the library and OpenSTA still times the cell's other arcs, and `signoff/pending` names it with its error. `imad paths` maps designs/paths onto every written library, compares OpenSTA's register-to-register arrivals with ngspice runs of the mapped design within 10 % (doc/paths.rst), and links the netlist mapped onto each fresh library under its aged library with no warning. That link does not make such a netlist fully timed: the aged library leaves out sg13g2_mux2_1 A0->X, so under it every path through A0 of sg13g2_mux2_1 in a netlist mapped onto the fresh library goes untimed, OpenSTA prints no warning and ends the path unconstrained at that pin, and the link check, which looks only for warnings, black boxes and the instance count, does not catch it. Only a `signoff run` whose last line reads SIGNOFF PASS signs a library off; SIGNOFF OPEN means that everything that failed is a row of `signoff/pending`.

## Commands

| verb | does |
|---|---|
| `imad run --set release` | the release set (`make run`): NBTI shifts, fresh tables and Liberty of every fresh corner, then each aged corner's sensitivities, aged tables, validation and Liberty |
| `imad run --set ci` | the same for the CI sample of `data/corners.toml`, within the transient budget of `data/budget.toml` |
| `imad sample` | prints the CI sample and what only the release run covers |
| `imad sides --corner C` | every legal side state of each arc without a condition (sg13g2_mux2_1 A0->X and A1->X) run at the grid's corners and at the points of `tests/cases/side_points.csv`, the larger delay and slew held to 5 % or 2 ps against the fresh tables of the last run (`build/reports/side_check_C.csv`); `imad run` runs it after every fresh corner's tables |
| `imad age --corner C` | aged tables of an aged corner (`--cached` reuses the sensitivity files; `--rewrite` only rewrites the delay and slew tables from them, with no ngspice run; `--set ci` builds the flip-flop's diagonal model in place of the release set's axes) |
| `imad validate --corner C` | unseen points and the derate check (`build/reports/aged_delay.md`, `build/reports/misses.csv`); `--points FILE` scores another draw into `build/reports/score_<name>/` |
| `imad benchmark --corner C --profile P` | aged tables of another profile from the cached sensitivities alone, against the transients of direct runs, and one `imad delay` query timed alone and as a whole command (below) |
| `imad delay --cell ... --arc ... --edge ... --slew S --load L` | fresh and aged delay and slew of one arc for a stress (below) |
| `imad nbti` | pMOS shifts (`build/<corner>/shifts.csv`) and the NBTI report (`build/reports/nbti.md`), with the oxide field of Eq. 12 beside that of a gate-charge deck on the kit's PSP model |
| `imad device --corner C --profile P` | Id-Vg check of the shift inside the netlist writer's sg13g2_inv_1 (`build/reports/device.md`) |
| `imad fit` | Eq. 10 fitting study on Table III (`build/reports/fit.md`), or one series with `--series FILE.csv` |
| `imad grid --corner C` | refines the delay index of every arc on the fresh netlist and at s_max (`data/grids/<corner>.toml`) |
| `imad characterise`, `imad liberty` | one corner's tables, and its Liberty from cached tables |
| `imad paths --set S` | maps designs/paths onto every written library of the set (`build/paths/<corner>/mapped.v`), compares OpenSTA's path arrivals and each stage of them with ngspice (`build/reports/paths.md`) and links each fresh mapping under its aged library |
| `python -m imad.stagestudy` | places each stage error of the worst timed path of each library: the table, the pin capacitance and the ramp (`build/reports/stages.md`) |
| `python -m imad.layoutstudy` | judges cheaper layouts of the flip-flop's lone levels against the release build's full one, from its sensitivity file and unseen points, with no ngspice run (`build/reports/layouts.md`) |
| `imad constraints --before DIR --before-run ID --run ID` | the flip-flop's constraint report with the change of every kind from the build in DIR (`build/reports/constraints.md`) |
| `imad histograms --set S` | histograms of the fresh tables' error against the kit's, from signoff's reference CSVs (`build/reports/kit_error.md`) |
| `imad pending` | checks and prints `signoff/pending`, and with `--built` compares the misses of those corners |

`make grid` refines the delay index of every arc and rewrites `data/grids/<corner>.toml`, which is committed. Each arc starts on its cell's own 7x7 kit index and gains midpoints where bilinear interpolation misses a simulated midpoint by more than 2 % or 1 ps, on the fresh netlist or with every pMOS at s_max, at most 3 an axis for each. A final midpoint miss past 5 % or 2 ps stops `imad grid` with an error and writes no grid. Every run writes `build/runs/<run id>/manifest.json` with the commit, corners, cells, tool and kit versions, seeds, and the transient count and ngspice CPU time of each step. `IMAD_JOBS` sets the number of ngspice workers (default: one per core).

## Aged delay of one arc

`imad delay` answers the first question of a timing engineer from the cached model of the last `imad run`, with no ngspice run: the fresh and aged delay and slew of one arc at one input slew and load, for a stress given as voltage, temperature, lifetime and the duty of each pMOS (or a profile file with `--profile`). The values are interpolated bilinearly in the tables that the library writes, as OpenSTA reads them, and a slew or load outside the written index is refused. `--json` prints the same as one object, and `--direct` also runs the point in ngspice and fails past 5 % or 2 ps. `make test` runs this call (here the cache of the release run 20261221T122021Z and the direct run 20261221T124523Z). Each figure gives the side state it is taken in and the movement of each kept pMOS at the query's slew and load, with the joint term of the pMOS together. Here only XP0 moves the rising output, so the shifts of XP1 and XP2 are screened out (doc/axis_model.rst). An unknown cell is refused with the built cells named, a pin pair of several arcs with its `--when` choices, a number that is not finite in one line, and an arc edge that validation left out of the aged library with its measured error. sg13g2_dfrbp_1 is answered for any duty of each pMOS from the cache of a release run (`make run` asks one such query and judges it with `--direct`); the cache of a CI run holds its diagonal model, which answers one duty for all its pMOS and refuses any other with that reason.

```
$ imad delay --cell sg13g2_nand3_1 --arc "A->Y" --edge rise --slew 0.8 --load 0.05 \
      --voltage 1.3 --temperature 80 --years 5 --duty 0.5 --duty-of XP0=0.9 --duty-of XP1=0.2 --direct
sg13g2_nand3_1 A->Y, output rise, 0.8 ns and 0.05 pF at slow_1p08V_125C
stress 1.3 V, 80 C, 5 years

pMOS      duty  shift (mV)  Eox (MV/cm)    tau (s)    beta  dVmax (mV)
XP0        0.9      193.00        6.368   1.51e+07  0.2871      226.75
XP1        0.2      160.92        6.368   1.51e+07  0.2871      226.75
XP2        0.5      181.38        6.368   1.51e+07  0.2871      226.75

                    fresh (ns)   aged (ns)   derate
cell_rise              0.59347     0.88545   1.4920
rise_transition        0.41670     0.59192   1.4205

cell_rise movements in side state B&C: XP0 +291.98 ps; joint +0.00 ps, screened XP1, XP2
rise_transition movements in side state B&C: XP0 +175.21 ps; joint +0.00 ps, screened XP1, XP2

- The stress time of each pMOS is its duty times the lifetime. This is our assumption, because the NBTI reference paper treats DC stress only.
- Eq. 12 gives a higher oxide field than the kit's PSP model, so the shifts are upper estimates.
- Delay and slew are interpolated bilinearly in the written tables, as OpenSTA does.
direct aged run, delay: 0.88479 ns, answer +0.07 % (+0.66 ps)
direct aged run, slew: 0.58558 ns, answer +1.08 % (+6.33 ps)
```

An answer reads the cell's tables and sensitivity file once and evaluates the model only at the four grid points around the query, which are all that the interpolation reads. `imad benchmark` times one answer (the first arc of the first cached cell, rising output, in the last interval of both axes, at the profile's stress) and fails when it takes more than 20 ms of CPU. It then runs the same query as a whole `imad delay --json` command, checks that the command gives the same aged delay, and reports its wall and CPU time with start-up included. Both figures go to `build/reports/benchmark_<corner>_<profile>.json`. With the cache of run 20261221T122021Z, `make benchmark` on one core of this host timed the answer of sg13g2_inv_1 at 7 to 14 ms of CPU and the whole command at 0.9 to 1.7 s of wall time over twelve runs, as the load of other jobs on the host varied. Most of the command's start-up is the import of scipy.optimize, whose `brentq` solves Eq. 12 for the stress of every query. liberty-parser and jinja2 are imported only by the commands that write or read Liberty and decks.

## Tools

| tool | use |
|---|---|
| Python 3.11 | imad itself, with numpy, scipy, lmfit, pandas, liberty-parser, jinja2, matplotlib and pytest from PyPI |
| ngspice 45 | every deck, in batch mode, one thread a run |
| OpenSTA (`sta`) | reads every written Liberty file and times the paths of designs/paths |
| Yosys | reads every written Liberty file and maps designs/paths onto it (dfflibmap, abc -liberty) |
| IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` | models (`cornerMOSlv.lib`, PSP through the kit's `.spiceinit`), cell netlists, Verilog, LEF and the Liberty headers |
| `signoff` | the project's sign-off of every written library |

Every package that the specification names is served, so none is replaced. Only a `signoff run` whose last line reads SIGNOFF PASS signs a library off. SIGNOFF OPEN means that everything that failed is a row of `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `imad/` | the package: kit access, decks and runs, process pool, characteriser, grid refinement, NBTI model, netlist writer, device check, sensitivity model, validation, fitting, Liberty writer, timed paths |
| `profiles/` | mission profiles (worst10y, typ10y) |
| `decks/` | ngspice deck templates (delay, capacitance, leakage, energy, constraint start state, trials and sweep, flip-flop leakage, Id-Vg, gate charge, timed path) |
| `designs/paths/` | the register-to-register design that `imad paths` maps and times |
| `sta/` | the OpenSTA script of the timed paths |
| `templates/` | the Liberty template |
| `data/` | corners, the transient budget and the refined grids |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (our own inputs, including the unseen points and their generator), `faults/` (planted test bugs) |
| `doc/` | the design review, the axis model, the flip-flop method, the timed paths and short reports |

## Measurement conventions

The thresholds, slew derate and units are the kit's Liberty header of the same corner. An input is a straight ramp whose 20 to 80 % time is the table slew (the whole ramp is slew/0.6), written with a vertex at every tenth of it so that ngspice places a time point there. The largest time step is a tenth of the expected output edge (5 ns/pF, scaled down for an output stage wider than that of sg13g2_inv_1) or 20 ps, whichever is smaller; the capacitance deck, whose ramp has no inner vertices, also keeps it under a twentieth of the ramp. A delay transient stops once its output has passed halfway from the last measured threshold to the rail (90 % rising, 10 % falling), which leaves its delay and slew unchanged; a transient at a point of the kit's power index runs to the end of its energy window and measures the internal energy too. An arc without a condition that has more than one legal side state (sg13g2_mux2_1 A0->X and A1->X, with the other data pin low or high) runs in each of them, because OpenSTA applies its table in every one: its fresh tables, the midpoints that `imad grid` judges, its aged model and every direct run that judges them take the larger delay and the larger slew over the states at each point, and `imad sides` holds the fresh tables to 5 % or 2 ps against every state at the grid's corners and between grid points. Its energy, its input's pin capacitance and a timed path's vector use the state of the larger summed delay at the grid's four corners. A conditional arc (the select pin of sg13g2_mux2_1, both pins of sg13g2_xor2_1, B1 of sg13g2_a21oi_2) carries `when` and `sdf_cond`, and its only side state is the one its `when` names; no default arc is written beside it, because OpenSTA times a path through each conditional arc by its input and output edge with no case analysis (`tests/test_liberty.py`). Pin capacitance is charge over swing, as signoff measures it; the real fanout loads a driver like 0.62 to 0.78 of it up to the driver's 50 % crossing (doc/reports/stages.md, row imad:pin_capacitance). Leakage is the power from every source in each input state. Internal energy is the supply energy of a transition less leakage, and less the load's CV² only on a rising output.

An aged table is the fresh table times a derate table. At each grid point the model adds to the fresh value the movement of each kept pMOS alone (a quadratic through its runs alone at 2 s_max/3 and s_max, or the cubic through the uniform levels where an arc edge keeps one pMOS) and the joint effect of the pMOS together, which the uniform levels (every pMOS at s_max/3, 2 s_max/3 and s_max) measure on the diagonal and which is spread over the pairs of kept pMOS by the product of their shifts. A pMOS is kept where its movement alone at s_max is at least 1 % of the summed movements and 0.5 ps at some point of a 3x3 sub-grid of the kit index. s_max is the largest shift of the corner's profiles and of the validation stresses, plus 10 %, rounded up to 10 mV (230 mV at slow_1p08V_125C), and a shift outside 0 to s_max is refused. Energy, capacitance and leakage of an aged library are measured on the aged netlists. The stress time of each pMOS is its duty times the lifetime, our assumption, because the NBTI reference paper covers DC stress only.
