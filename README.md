# imad

imad (Interface-trap Model Aged Delay) is a delay calculator for the IHP SG13G2 standard cells. It predicts how the NBTI threshold shift of the low-voltage pMOS moves cell delay and flip-flop timing, and writes fresh and aged Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs on the kit's cell netlists, and every ageing parameter from the statistical-mechanics NBTI model of Statistical mechanics based model for negative bias temperature instability induced degradation (J. Appl. Phys. 97, 2005).

Today imad characterises sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_buf_8, sg13g2_mux2_1, sg13g2_xor2_1 and the flip-flop sg13g2_dfrbp_1 at slow_1p08V_125C and typ_1p20V_25C, each on its own refined kit index, and writes their fresh Liberty; at typ_1p20V_25C the CI set (`imad run --set ci`) characterises sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_buf_8 and sg13g2_dfrbp_1, to keep within its transient budget, and the release set every cell. The select arcs of sg13g2_mux2_1 and both pins of sg13g2_xor2_1 are conditional arcs, one for each sense, and B1 of sg13g2_a21oi_2 has one for each side state, as the kit's Verilog gives its paths, each with `when` and `sdf_cond`. The flip-flop has its clock and reset arcs and setup, hold, recovery, removal and pulse-width tables found by bisection to 2 ps (doc/flipflop.rst). For slow_1p08V_125C_worst10y imad computes the NBTI threshold shift of every pMOS, writes aged netlists with a source in series with each pMOS gate, proves the applied shift with an Id-Vg device check, and writes the aged Liberty of the seven combinational cells from a sensitivity model that is judged against direct aged runs at unseen points (the CI set ages six of them there, all but sg13g2_xor2_1, to end within 60 minutes on 2 cores). Each pMOS that moves an arc is an axis of the model with its own curve, so any vector of shifts from 0 to s_max is answered, whatever the duty of each pMOS (doc/axis_model.rst). The flip-flop's aged delay and slew come from a diagonal model of its own, every pMOS at one shift, which answers any stress with one duty for all its pMOS and refuses a duty of one instance that differs; its energy, pins and constraints are measured on its aged netlist at the profile's shifts (doc/flipflop.rst). `imad delay` gives the aged delay and slew of one arc for a stress from the same models. It also fits Eq. 10 to time series. `imad paths` maps designs/paths onto every written library with Yosys and compares OpenSTA's arrival on register-to-register paths, each queried by its pins and edges, with ngspice runs of the mapped design at transistor level, within 10 % (doc/paths.rst). The release corners are not built yet. `signoff/pending` lists every part that is still open.

## Commands

Both commands set up a fresh machine by themselves (a virtual environment in `.venv` with the packages of `pyproject.toml`):

```
make run     # the main job: imad run --set ci, Liberty in build/lib/
make test    # unit tests, imad run, the benchmark, two imad delay calls with their direct runs, imad device, imad fit, both signoff runs, imad paths, the open items
```

| verb | does |
|---|---|
| `imad run --set ci` | NBTI shifts, fresh tables and Liberty, then the aged corner: sensitivities, aged tables, validation and Liberty |
| `imad age --corner C` | aged tables of an aged corner (`--cached` reuses the sensitivity files; `--rewrite` only rewrites the delay and slew tables from them, with no ngspice run) |
| `imad validate --corner C` | unseen points and the derate check (`build/reports/aged_delay.md`, `build/reports/misses.csv`); `--points FILE` scores another draw into `build/reports/score_<name>/` |
| `imad benchmark --corner C --profile P` | aged tables of another profile and one `imad delay` query from the cached sensitivities alone, against the transients of direct runs |
| `imad delay --cell ... --arc ... --edge ... --slew S --load L` | fresh and aged delay and slew of one arc for a stress (below) |
| `imad nbti` | pMOS shifts (`build/<corner>/shifts.csv`) and the NBTI report (`build/reports/nbti.md`), with the oxide field of Eq. 12 beside that of a gate-charge deck on the kit's PSP model |
| `imad device --corner C --profile P` | Id-Vg check of the shift inside the netlist writer's sg13g2_inv_1 (`build/reports/device.md`) |
| `imad fit` | Eq. 10 fitting study on Table III (`build/reports/fit.md`), or one series with `--series FILE.csv` |
| `imad grid --corner C` | refines the delay index of every arc on the fresh netlist and at s_max (`data/grids/<corner>.toml`) |
| `imad characterise`, `imad liberty` | one corner's tables, and its Liberty from cached tables |
| `imad run` (flip-flop) | sg13g2_dfrbp_1 at each fresh corner and, at the aged corner, its delay and slew from its diagonal model and the rest measured on its aged netlist, with `build/reports/constraints.md` (every constraint table fresh against aged) |
| `imad paths` | maps designs/paths onto every written library of the set (`build/paths/<corner>/mapped.v`) and compares OpenSTA's path arrivals with ngspice (`build/reports/paths.md`) |
| `imad pending` | checks and prints `signoff/pending`, and with `--built` compares the misses of those corners |

`make grid` refines the delay index of every arc and rewrites `data/grids/<corner>.toml`, which is committed. Each arc starts on its cell's own 7x7 kit index and gains midpoints where bilinear interpolation misses a simulated midpoint by more than 2 % or 1 ps, on the fresh netlist or with every pMOS at s_max, at most 3 an axis for each. A final midpoint miss past 5 % or 2 ps stops `imad grid` with an error and writes no grid. Every run writes `build/runs/<run id>/manifest.json` with the commit, corners, cells, tool and kit versions, seeds, and the transient count and ngspice CPU time of each step. `imad run --set ci` fails past the transient budget in `data/budget.toml`. `IMAD_JOBS` sets the number of ngspice workers (default: one per core).

## Aged delay of one arc

`imad delay` answers the first question of a timing engineer from the cached model of the last `imad run`, with no ngspice run: the fresh and aged delay and slew of one arc at one input slew and load, for a stress given as voltage, temperature, lifetime and the duty of each pMOS (or a profile file with `--profile`). The values are interpolated bilinearly in the tables that the library writes, as OpenSTA reads them, and a slew or load outside the written index is refused. `--json` prints the same as one object, and `--direct` also runs the point in ngspice and fails past 5 % or 2 ps. `make test` runs this call (here the cache of run 20261220T185903Z and the direct run 20261220T191754Z). Each figure gives the side state it is taken in and the movement of each kept pMOS at the query's slew and load, with the joint term of the pMOS together. Here only XP0 moves the rising output, so the shifts of XP1 and XP2 are screened out (doc/axis_model.rst). An arc that validation left out of the aged library is refused with its measured error, and sg13g2_dfrbp_1 is answered only for one duty on all its pMOS, because its model holds every pMOS at one shift.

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
| `decks/` | ngspice deck templates (delay, capacitance, leakage, energy, constraint trials, flip-flop leakage, Id-Vg, gate charge, timed path) |
| `designs/paths/` | the register-to-register design that `imad paths` maps and times |
| `sta/` | the OpenSTA script of the timed paths |
| `templates/` | the Liberty template |
| `data/` | corners, the transient budget and the refined grids |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (our own inputs, including the unseen points and their generator), `faults/` (planted test bugs) |
| `doc/` | the design review, the axis model, the flip-flop method, the timed paths and short reports |

## Measurement conventions

The thresholds, slew derate and units are the kit's Liberty header of the same corner. An input is a straight ramp whose 20 to 80 % time is the table slew (the whole ramp is slew/0.6), written with a vertex at every tenth of it so that ngspice places a time point there. The largest time step is a tenth of the expected output edge (5 ns/pF, scaled down for an output stage wider than that of sg13g2_inv_1) or 20 ps, whichever is smaller; the capacitance deck, whose ramp has no inner vertices, also keeps it under a twentieth of the ramp. A delay transient stops once its output has passed halfway from the last measured threshold to the rail (90 % rising, 10 % falling), which leaves its delay and slew unchanged; a transient at a point of the kit's power index runs to the end of its energy window and measures the internal energy too. Side inputs take the legal state of the largest delay at the grid's four corners. Ageing can change that state, so the aged model of an arc without a condition (sg13g2_mux2_1 A0->X and A1->X) holds every legal side state and takes the largest delay and the largest slew over them at each grid point. A conditional arc (the select pin of sg13g2_mux2_1, both pins of sg13g2_xor2_1, B1 of sg13g2_a21oi_2) carries `when` and `sdf_cond`, and its only side state is the one its `when` names; no default arc is written beside it, because OpenSTA times a path through each conditional arc by its input and output edge with no case analysis (`tests/test_liberty.py`). Pin capacitance is charge over swing. Leakage is the power from every source in each input state. Internal energy is the supply energy of a transition less leakage, and less the load's CV² only on a rising output.

An aged table is the fresh table times a derate table. At each grid point the model adds to the fresh value the movement of each kept pMOS alone (a quadratic through its runs alone at 2 s_max/3 and s_max, or the cubic through the uniform levels where an arc edge keeps one pMOS) and the joint effect of the pMOS together, which the uniform levels (every pMOS at s_max/3, 2 s_max/3 and s_max) measure on the diagonal and which is spread over the pairs of kept pMOS by the product of their shifts. A pMOS is kept where its movement alone at s_max is at least 1 % of the summed movements and 0.5 ps at some point of a 3x3 sub-grid of the kit index. s_max is the largest shift of the corner's profiles and of the validation stresses, plus 10 %, rounded up to 10 mV (230 mV at slow_1p08V_125C), and a shift outside 0 to s_max is refused. Energy, capacitance and leakage of an aged library are measured on the aged netlists. The stress time of each pMOS is its duty times the lifetime, our assumption, because the NBTI reference paper covers DC stress only.
