# Stages of the timed paths

Every path error of the release paths run is positive, and the worst reaches +7.14 %. We placed the stage errors of the worst path of each library, and of two longer paths through sg13g2_buf_8, in three steps:

- (a) the cell alone, a straight ramp of OpenSTA's input slew on its input and a linear capacitor of OpenSTA's load on its output, against the library's table at that slew and load (the table's own error),
- (b) the same ramp into the cell inside the whole mapped design, so that it drives its real fanout gates with their side pins as in the path (the pin capacitance, with the effective load as the capacitor of (a) that gives the delay of (b)),
- (c) the previous stage's real waveform from the path run in place of the ramp (the NLDM ramp).

Between (b) and (c) we also ran a ramp of the real waveform's own 20 to 80 % slew, which splits the ramp term into the slew value that OpenSTA propagates and the shape of the waveform. The last term is (c) against the stage in the path run, which is within 0.05 ps in every stage, so the three steps and the split hold the whole stage error.

## Runs

| run | command | what it gave |
|---|---|---|
| 20261221T122021Z | `imad run --set release` | the libraries (the release report) |
| 20261221T152704Z | `imad paths --set release` | the path and stage tables |
| 20261221T152936Z | `python -m imad.stagestudy --set release` | the worst case of each library |
| 20261221T153645Z | `python -m imad.stagestudy --case slow_1p08V_125C/p1_fall --case slow_1p08V_125C_worst10y/p2_rise` | the two paths through sg13g2_buf_8 |
| 20261221T153445Z, 20261221T154309Z | `imad paths --set ci` (`make paths`) | passed both times, worst +7.14 % |

Every study run is at a largest step of 2 ps, so its path arrival differs from the paths run's (10 ps) by at most 0.6 ps. Times are in ps, loads in fF.

## Worst paths

| library | case | OpenSTA | ngspice | error |
|---|---|---|---|---|
| typ_1p20V_25C | p10_fall | 272.9 | 259.0 | +13.9 ps, +5.37 % |
| slow_1p08V_125C | p10_fall | 412.0 | 390.9 | +21.1 ps, +5.40 % |
| slow_1p08V_125C_worst10y | p9_rise | 665.1 | 620.7 | +44.4 ps, +7.15 % |

| library | stage | arc | load | effective load | OpenSTA | alone (a) | real fanout (b) | real waveform (c) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | _29_ sg13g2_dfrbp_1 | CLK->Q fall | 15.85 | 11.05 | 231.2 | 231.0 | 220.0 | 220.0 |
| typ_1p20V_25C | _21_ sg13g2_a21oi_2 | B1->Y[!A1&A2] rise | 1.72 | 1.10 | 41.7 | 41.8 | 39.4 | 39.0 |
| slow_1p08V_125C | _29_ sg13g2_dfrbp_1 | CLK->Q fall | 14.97 | 10.42 | 345.8 | 345.7 | 328.4 | 328.4 |
| slow_1p08V_125C | _21_ sg13g2_a21oi_2 | B1->Y[!A1&A2] rise | 1.63 | 1.05 | 66.2 | 66.8 | 63.3 | 62.6 |
| slow_1p08V_125C_worst10y | _41_ sg13g2_dfrbp_1 | CLK->Q rise | 16.38 | 11.65 | 594.2 | 590.3 | 551.2 | 551.2 |
| slow_1p08V_125C_worst10y | _30_ sg13g2_a21oi_2 | B1->Y[!A1&!A2] fall | 1.59 | 1.07 | 71.0 | 72.2 | 68.5 | 69.5 |

| library | stage | error | table | pin capacitance | ramp slew | ramp shape |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | _29_ CLK->Q | +11.2 | +0.2 | +11.0 | 0.0 | 0.0 |
| typ_1p20V_25C | _21_ B1->Y | +2.7 | -0.2 | +2.4 | +1.6 | -1.1 |
| slow_1p08V_125C | _29_ CLK->Q | +17.5 | +0.1 | +17.3 | 0.0 | 0.0 |
| slow_1p08V_125C | _21_ B1->Y | +3.6 | -0.6 | +3.4 | +3.2 | -2.4 |
| slow_1p08V_125C_worst10y | _41_ CLK->Q | +42.9 | +3.8 | +39.1 | 0.0 | 0.0 |
| slow_1p08V_125C_worst10y | _30_ B1->Y | +1.5 | -1.2 | +3.7 | -0.9 | -0.1 |

The clock is an ideal ramp in both tools, so the launch register has no ramp term. Its whole error is the load: the four or three gates on Q load it like 0.70 to 0.71 of the summed Liberty pin capacitance, and the capture register's D pin like 0.64 to 0.68 of its own.

## Paths through sg13g2_buf_8

| library | case | OpenSTA | ngspice | error | table | pin capacitance | ramp slew | ramp shape |
|---|---|---|---|---|---|---|---|---|
| slow_1p08V_125C | p1_fall | 678.1 | 668.9 | +9.2 ps, +1.37 % | -1.3 | +32.2 | +5.0 | -26.7 |
| slow_1p08V_125C_worst10y | p2_rise | 1261.8 | 1257.6 | +4.2 ps, +0.33 % | +1.4 | +65.3 | +27.8 | -90.3 |

| library | stage | arc | error | table | pin capacitance | ramp slew | ramp shape | effective load share |
|---|---|---|---|---|---|---|---|---|
| slow_1p08V_125C | _24_ sg13g2_dfrbp_1 | CLK->Q fall | +11.3 | +0.1 | +11.1 | 0.0 | 0.0 | 0.76 |
| slow_1p08V_125C | _17_ sg13g2_nand2_1 | B->Y rise | +9.6 | 0.0 | +15.4 | +4.5 | -10.3 | 0.72 |
| slow_1p08V_125C | _18_ sg13g2_buf_8 | A->X rise | -10.7 | -1.1 | +1.8 | +2.0 | -13.5 | 0.69 |
| slow_1p08V_125C | _19_ sg13g2_mux2_1 | A1->X rise | -1.0 | -0.4 | +3.9 | -1.5 | -3.0 | 0.66 |
| slow_1p08V_125C_worst10y | _36_ sg13g2_dfrbp_1 | CLK->Q rise | +18.5 | +3.1 | +15.4 | 0.0 | 0.0 | 0.78 |
| slow_1p08V_125C_worst10y | _21_ sg13g2_nand2_1 | B->Y fall | +20.7 | -0.1 | +31.0 | +3.9 | -14.1 | 0.74 |
| slow_1p08V_125C_worst10y | _25_ sg13g2_buf_8 | A->X fall | -28.1 | -1.7 | +2.4 | +16.9 | -45.8 | 0.70 |
| slow_1p08V_125C_worst10y | _26_ sg13g2_inv_1 | A->Y rise | +0.7 | +0.1 | +8.6 | -5.2 | -2.8 | 0.71 |
| slow_1p08V_125C_worst10y | _27_ sg13g2_nand3_1 | C->Y fall | -2.2 | -0.1 | +2.6 | +1.2 | -6.0 | 0.92 |
| slow_1p08V_125C_worst10y | _28_ sg13g2_nand2_1 | B->Y rise | -5.5 | 0.0 | +5.3 | +11.0 | -21.8 | 0.62 |

Here the two large terms cancel. sg13g2_nand2_1 into the input of sg13g2_buf_8 passes its 50 % point early, because the load is light up to there, and then ends in a long tail while the buffer's first stage switches and its Miller charge flows. OpenSTA gives the nand2 too much load and the buffer too fast an input, so the two stage errors of opposite sign sum to +1.4 % and +0.3 % over the path.

## Causes

**Pin capacitance.** This is the library's error and the largest term of every path. A pin capacitance is the charge into the input over a full swing divided by VDD (the capacitance deck at the first slew and load of the cell's index). That charge includes the Miller charge through the gate-drain overlap, which flows while the fanout gate's own output switches, after the driving stage has passed its 50 % point. Effective loads were 0.62 to 0.78 of the Liberty sum in every stage except the nand3 C stage (0.92), and the launch register is the stage that shows it most, because nothing offsets it there. On the aged p9_rise the load term is +39.1 ps of the +42.9 ps of CLK->Q.

To find a measurement that gives the effective load, we ran the capacitance deck's swing once more by hand on the fresh netlists at slow_1p08V_125C (a script that is not committed, 14 transients at a 0.5 ps step). Each run integrated the input charge only up to the input's 50 % crossing and divided it by half the swing:

| pin | full swing, as written | to 50 %, 18.6 ps ramp | to 50 %, 100 ps ramp |
|---|---|---|---|
| sg13g2_mux2_1 S, falling | 5.09 | 3.97 | 4.16 |
| sg13g2_nand3_1 A, falling | 3.56 | 2.23 | 2.41 |
| sg13g2_a21oi_2 B1, falling | 6.34 | 4.07 | 4.42 |
| fanout of _29_ Q in slow_1p08V_125C p10_fall | 14.97 (Liberty 14.97) | 10.27 | 10.99 |
| sg13g2_dfrbp_1 D, rising | 1.63 | 1.03 | 1.12 |

The study measured 10.42 fF for that fanout and 1.05 fF for the D pin. The charge to 50 % at the first slew of the index is within 1.6 % of both, and the full swing is 44 % and 55 % above them. We propose that `capacitance_deck` and `pin_capacitance` (imad/characterise.py) measure each edge's capacitance as the input charge from the start of the swing to the input threshold, over the threshold's part of the swing. The flip-flop's pins take the same deck through `flipflop.capacitance_decks`, so imad/flipflop.py needs no change. This is not applied. Signoff's arcs check compares each pin capacitance with its own charge over the whole swing within a factor of 1.35, and the charge to 50 % is 1.28 to 1.58 times below that, so the repair needs a definition of our own declared to signoff in place of its comparison and a check of our own that stands in for it. The row imad:pin_capacitance of signoff/pending holds it open. From the terms above, the launch register's error would fall to the table term (0.1 to 3.8 ps) and the worst path from +7.15 % to about +0.3 %. Paths through sg13g2_buf_8 would then be left with the ramp shape term, which the load term offsets today: the aged p2_rise would move to between -61 and -89 ps (-4.9 to -7.1 %), depending on how much of the ramp slew term goes with the load, still within the bound of 10 %.

**Tables.** The table terms are -1.7 to +3.8 ps. The fresh tables match a direct run within 1.1 ps and the aged combinational tables within 1.7 ps. The aged sg13g2_dfrbp_1 CLK->Q tables are high by 3.8 ps (0.65 %) at 16.38 fF and 3.1 ps at 8.25 fF, which is the error of its diagonal model and within the unseen bound. At the table's own step (about 10 ps) a direct run moves by at most 0.4 ps, so the step adds nothing.

**NLDM ramp.** The ramp shape term is the NLDM approximation itself and we keep it. It is -0.1 to -2.4 ps in the worst paths, -3.0 to -13.5 ps per stage on p1_fall and -2.8 to -45.8 ps on the aged p2_rise, where the input of sg13g2_buf_8 has the longest tail. The ramp slew term is mostly the pin capacitance carried into the next stage, because the driver's transition table is read at the Liberty load: OpenSTA's slew is above the real one on the stage after a heavily loaded net.

The issue's figures for aged p9_rise (+5.34 %, CLK->Q 577.5 ps at 14.4 fF) do not match run 20261221T152704Z, where p9_rise is +7.14 % and CLK->Q 594.2 ps at 16.38 fF. We did not find the run that gave them.
