Design review
=============

The architecture was tested on paper by working concrete failing cases through it, and each case that could be shown changed the plan. The tables below keep each case with its severity, its fix and the test or run that covers it.

Findings on the architecture
----------------------------

These are findings R1 to R11 of the design review of the architecture, in our own words. imad characterises fresh libraries of sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand3_1 and sg13g2_a21oi_2 at typ_1p20V_25C and slow_1p08V_125C, computes NBTI shifts, writes aged netlists that the device check proves, and runs the fitting study.
It also writes the aged library of slow_1p08V_125C_worst10y from the sensitivity model and judges it at unseen points. The other four cells, constraints and timed paths are not built yet, so the checks that guard them do not exist yet and are named as the architecture plans them.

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
     - Every run's manifest holds its transient count, and ``imad run --set ci`` fails past the fixed budget of 18,000 in data/budget.toml. The grids are committed in data/grids. ``.ci/run`` on 2 cores from a clean clone took 519 s with 11,150 transients (run 20261219T214428Z).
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
     - The aged table is the fresh table times a derate table. An own check compares the written rise and fall derates of every arc with direct fresh and aged runs at the grid point where they differ most, within 2 %.
     - The derate check of ``imad validate`` in CI, for every arc of the built cells (worst 1.28 %, sg13g2_inv_1 cell_fall). The mux fault entry does not exist yet, because sg13g2_mux2_1 is not built.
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
     - The prediction is ``D_u(s_eff)``, where ``s_eff`` weights each shift by its pMOS's share of the summed derivative, and the shares are nearly flat in slew and load. S1 below changes this for arcs with opposing devices.
     - ``imad validate`` in CI on the 48 fixed unseen points of sg13g2_inv_1 and sg13g2_nand3_1, each with its own shift vector, and ``tests/test_sensitivity.py``.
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
     - ``imad validate`` on the buf_8, mux, xor and flip-flop arcs with unequal shifts. It does not exist yet.
     - not built yet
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
