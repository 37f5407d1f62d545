# Characterisation of inv_x1 and nand3_x2 at tt

## Method

`huceff char` simulates each cell of `cells/cells.toml` at the corner tt_025C_1v80 with ngspice and the kit's combined models (section `tt`). The thresholds, the slew derate, the units and the operating conditions come from the header of the kit's Liberty for that corner, so delays run from 50 to 50 percent and slews from 20 to 80 percent with a derate of 1. The input is a straight full-swing ramp of slew / 0.6, and the load is an ideal capacitor on the output.

The arcs and their side states are derived from each cell's function. Both of our first cells have one side state per arc, so each arc is one `timing` group without `when`. The points of a cell are run in chunks, one ngspice session per chunk on one thread, and every result line carries a key of arc, output edge, side state, slew and load. Each point's time step limit is 1/200 of an estimate of its output edge, and the plot of each point is destroyed once its line is printed.

Input capacitance is the charge drawn from the driving source over the whole transient divided by vdd, at the middle slew of the index and the smallest load, taken as the largest over the arcs and states of that pin for each input edge. `capacitance` is the mean of the rise and fall values.

A point fails when its output ends more than 1 percent of vdd from its rail at the stop time, when a measurement is missing or when its ngspice session exits non-zero. A failed point is run again with twice the stop time, up to the retry count, and a point that still fails leaves its cell unwritten. No point of the runs below failed.

A cell whose points all simulate is written to a staging folder, read back and compared with its twin. Only a cell that passes is copied into `build/lib/tt_025C_1v80/`. Numbers are written at six significant digits, and index values carry no more, so the written index is the simulated one. Each pin has `max_transition` at the largest slew of the index, each output `max_capacitance` at the largest load, the cell a `cell_footprint` of its name without the drive suffix, and the supply pins their `related_bias_pin`.

## Runs

Each figure below names the run that made it. Run R1 was made on commit 5ab2d1c and the others on commit 72ed87f, whose later changes touch only the Liberty reader's checks, on a machine with 8 cores. R1, C8 and G8 had the machine to themselves. C2 and G2 ran on cores 0 and 1 while T1 used cores 2 to 4, and S1 ran on cores 2 to 7 during G2.

| run | command | workers |
|---|---|---|
| R1 | `huceff char --refine -j8 --out build-r1/char --lib-dir build-r1/lib`, with `cells/grids.toml` removed first so that refinement starts from the twins' index | 8 |
| C8 | `huceff char -j8` | 8 |
| C2 | `huceff char -j2 --out build-c2/char --lib-dir build-c2/lib` | 2 |
| G8 | `huceff char --check-grid all -j8` after C8 | 8 |
| G2 | `huceff char --check-grid all -j2 --out build-c2/char --lib-dir build-c2/lib` after C2 | 2 |
| T1 | `huceff char -j3 --step-scale 0.5 --out build-t1/char --lib-dir build-t1/lib`, compared with C8 | 3 |
| S1 | `signoff run signoff/huceff_sky130.toml` on the libraries of C8 | signoff's own |
| W1 | `huceff twin` with the command line of `reports/twin_tt.md`, on the libraries of C8 | 1 |

## Sign-off

Run S1 ended with `SIGNOFF PASS huceff_sky130`. The checks `lock`, `rebuilt`, `liberty`, `logic`, `arcs` and `faults` passed, and `reference`, `spec` and `goals` had nothing to judge. `reference` compares kit cells by name only, so our cells are compared with their twins by `huceff twin` instead.

Every `arcs` item of S1 is below, with slews in ps and loads in fF at the point signoff chose, and delays and slews in ps. The tolerance is 5 percent or 2 ps, whichever is larger. Signoff's between points fell on centres of our grid cells.

| item | slew | load | table | ngspice | error % |
|---|---|---|---|---|---|
| inv_x1 delay A-Y fall | 10 | 2.45 | 17.16 | 17.16 | +0.02 |
| inv_x1 slew A-Y fall | 10 | 2.45 | 12.59 | 12.63 | -0.36 |
| inv_x1 delay A-Y fall between | 374.4 | 124.6 | 549.28 | 549.16 | +0.02 |
| inv_x1 slew A-Y fall between | 374.4 | 124.6 | 536.64 | 530.44 | +1.17 |
| inv_x1 delay A-Y rise | 650.7 | 3.565 | 141.84 | 141.96 | -0.09 |
| inv_x1 slew A-Y rise | 650.7 | 3.565 | 137.22 | 137.82 | -0.44 |
| inv_x1 delay A-Y rise between | 558.6 | 1.893 | 98.59 | 99.55 | -0.97 |
| inv_x1 slew A-Y rise between | 558.6 | 1.893 | 98.94 | 100.17 | -1.23 |
| nand3_x2 delay A-Y fall | 650.7 | 91.69 | 582.91 | 582.83 | +0.01 |
| nand3_x2 slew A-Y fall | 650.7 | 91.69 | 513.59 | 515.33 | -0.34 |
| nand3_x2 delay A-Y fall between | 1288 | 5.866 | 151.54 | 153.48 | -1.26 |
| nand3_x2 slew A-Y fall between | 1288 | 5.866 | 198.49 | 200.54 | -1.02 |
| nand3_x2 delay A-Y rise | 23.05 | 260 | 736.18 | 738.97 | -0.38 |
| nand3_x2 slew A-Y rise | 23.05 | 260 | 1070.06 | 1072.64 | -0.24 |
| nand3_x2 delay A-Y rise between | 87.8 | 76.85 | 258.15 | 258.44 | -0.11 |
| nand3_x2 slew A-Y rise between | 87.8 | 76.85 | 322.14 | 322.59 | -0.14 |
| nand3_x2 delay B-Y fall | 23.05 | 11.4 | 73.32 | 73.35 | -0.04 |
| nand3_x2 slew B-Y fall | 23.05 | 11.4 | 71.32 | 71.44 | -0.17 |
| nand3_x2 delay B-Y fall between | 242.4 | 2.719 | 74.68 | 75.60 | -1.21 |
| nand3_x2 slew B-Y fall between | 242.4 | 2.719 | 53.36 | 53.83 | -0.87 |
| nand3_x2 delay B-Y rise | 202.4 | 62.01 | 268.38 | 268.40 | -0.00 |
| nand3_x2 slew B-Y rise | 202.4 | 62.01 | 268.03 | 268.39 | -0.14 |
| nand3_x2 delay B-Y rise between | 38.09 | 5.866 | 47.70 | 47.62 | +0.16 |
| nand3_x2 slew B-Y rise between | 38.09 | 5.866 | 38.37 | 37.62 | +1.99 |
| nand3_x2 delay C-Y fall | 1075 | 11.4 | 189.38 | 189.27 | +0.06 |
| nand3_x2 slew C-Y fall | 1075 | 11.4 | 176.41 | 177.04 | -0.36 |
| nand3_x2 delay C-Y fall between | 38.09 | 76.85 | 329.04 | 329.35 | -0.10 |
| nand3_x2 slew C-Y fall between | 38.09 | 76.85 | 405.01 | 405.92 | -0.22 |
| nand3_x2 delay C-Y rise | 650.7 | 91.69 | 536.65 | 536.71 | -0.01 |
| nand3_x2 slew C-Y rise | 650.7 | 91.69 | 445.66 | 446.27 | -0.14 |
| nand3_x2 delay C-Y rise between | 558.6 | 2.719 | 137.28 | 138.16 | -0.64 |
| nand3_x2 slew C-Y rise between | 558.6 | 2.719 | 110.31 | 111.83 | -1.36 |

The capacitance items compare within a factor of 1.35 only. Signoff gave 2.141 to 2.143 fF for inv_x1 A against our 2.143 fF, and 3.027 to 4.284 fF, 3.142 to 4.216 fF and 3.769 to 4.209 fF for nand3_x2 A, B and C against our 4.285, 4.188 and 4.178 fF.

The fault `nand3_rise_fall_exchanged` was caught by `arcs:nand3_x2/tt/delay/A-Y/fall`, where the swapped table gave 524.2 ps against 582.8 ps from ngspice (-10.1 percent, 29.1 ps allowed). Our own twin gate does not catch this swap. The faulty build's write-only run inside S1 gave a twin median of 17.81 percent for nand3_x2, because the rise and fall errors against the twin are spread alike.

## Twin medians

Run W1 compared every delay and slew entry at the twin's index points with the twin's shipped tables. `reports/twin_tt.md` holds the full table.

| cell | twin | entries | median |
|---|---|---|---|
| inv_x1 | sky130_fd_sc_hd__inv_1 | 196 | 7.12 % |
| nand3_x2 | sky130_fd_sc_hd__nand3_2 | 588 | 17.83 % |

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| inv_x1 | A to Y | 13.66 % | 10.10 % | 2.35 % | 6.49 % |
| nand3_x2 | A to Y | 28.04 % | 9.40 % | 16.71 % | 11.58 % |
| nand3_x2 | B to Y | 30.59 % | 11.72 % | 18.31 % | 11.62 % |
| nand3_x2 | C to Y | 25.20 % | 14.54 % | 13.45 % | 10.19 % |

Our rise delays are the furthest from the twins' because our pull-up uses the standard-threshold pfet in place of the twin's high-threshold one.

## Grid and refinement

Run R1 started from each twin's 7 by 7 index and took six rounds per cell. Each round simulates the index, sweeps along three lines per axis at four times the index density and probes the centre of every grid cell, then adds the one point of largest miss. Each axis may gain three points over the twin's index, half of the six rounds. Both cells ended at 10 by 10, written to `cells/grids.toml`. The points are those of the grid before this revision, with the midpoints now rounded to six significant digits.

| cell | refinement candidates over 1 % and 0.5 ps after round 1 | after round 6 | largest after round 6, in allowed errors |
|---|---|---|---|
| inv_x1 | 263 | 304 | 4.25 |
| nand3_x2 | 679 | 659 | 3.36 |

The refinement tolerance of 1 percent or 0.5 ps is not met within the budget, and `signoff/pending` holds this as `miss:refinement:tolerance`. Run G8 repeated the sweeps and centres on the committed grids and judged every probe of every written table on its own.

| cell | table probes | over 1 % and 0.5 ps | worst, in allowed errors | largest share of the specification's limit |
|---|---|---|---|---|
| inv_x1 | 972 | 211 | 4.08 | 0.82 |
| nand3_x2 | 2916 | 401 | 3.28 | 0.67 |

The specification's limit is 5 percent or 2 ps. The worst probes of nand3_x2 lie on the load sweeps between 92 and 260 fF, where cell_rise bends by 3.3 percent. Those of inv_x1 are cell centres between 0.65 and 1.5 ns of slew and 25 and 68 fF of load. `huceff char --check-grid` fails when any probe misses the specification's limit, and CI runs it on every cell of `cells/cells.toml`.

## Time step study

Run T1 repeated both cells with the time step limit halved (1/400 of the output edge estimate) and was compared with the results of C8 on the same 100 index points per arc and edge.

| cell | values compared | largest change | where |
|---|---|---|---|
| inv_x1 | 400 | 0.088 % | A-Y fall delay at 1.5 ns and 0.5 fF |
| nand3_x2 | 1200 | 0.098 % | C-Y rise delay at 10 ps and 91.7 fF |

No value moved by more than 0.1 percent, so the limit of 1/200 stands. A coarser step was not studied in a run of this revision.

## Cost

The cost of a point is the time between two result lines of one session. The model load is the time to the first result line less a median point. A run cuts each cell's points into chunks, one ngspice session each. It cuts the cell whose chunk is longest again and again, up to twice as many chunks as workers and while each chunk keeps points for at least twice the model load, and it keeps the split with the shortest estimated wall time on the run's workers.

| run | cell | points | median per point | largest per point | jobs |
|---|---|---|---|---|---|
| C2 | inv_x1 | 200 | 0.047 s | 0.106 s | one of 15.8 s |
| C2 | nand3_x2 | 600 | 0.188 s | 0.684 s | two of 74.0 s and 75.4 s |
| C8 | inv_x1 | 200 | 0.059 s | 0.143 s | one of 20.1 s |
| C8 | nand3_x2 | 600 | 0.200 s | 0.667 s | seven of 25.9 s to 30.3 s |

| step | 2 workers | 8 workers |
|---|---|---|
| characterisation of both cells (C2, C8) | 90.2 s | 30.7 s |
| grid check of both cells (G2, G8) | 196.0 s | 67.3 s |

The model load took a median of 6.8 s in C2 and 6.5 s in C8. Before the chunks were sized from the worker count, the runs C2 and C8 of the previous revision of this file made three jobs at either count and took 99.4 s and 81.4 s. At two workers the split is the same as before, two chunks of nand3_x2 and one of inv_x1.

The median point of nand3_x2 costs 0.19 s in C2, over the 0.15 s on which the plan's CI budget rests, and `signoff/pending` holds this as `miss:cost:point-seconds`. At this cost the roughly 5,400 points of the six planned cells would take about 9 minutes on 2 cores, still inside the 12 minutes of that step. The plan gives the grid check 2 minutes on 2 cores for nand3_x2 alone. In G2 the nand3_x2 sweeps took 155 s and 156 s in two jobs, and `signoff/pending` holds this as `miss:cost:grid-check`.

## Fault builds

signoff builds each C++ fault in a copy of the project. The copy now builds in `build-fault/` at the copy's root, at the depth of `build/`, and the ccache launcher takes the source root as its base folder, so the copy reuses the main build's objects and compiles only the patched file and the lookup test. We timed `signoff run signoff/huceff_sky130.toml --only faults` after `make` on fresh clones of commits 787eeb4 and 59ad45b, on two cores (`taskset -c 0,1`) with an empty home folder, as CI runs it.

| commit | faults step | ccache misses | ccache hits |
|---|---|---|---|
| 787eeb4, before | 172 s | 34 | 7 |
| 59ad45b, after | 27 s | 4 | 37 |

## Pin capacitance from the model cards

The gate charge of inv_x1 over one swing can be estimated from the model cards of the combined tt models. The nfet has toxe 4.148 nm (8.33 fF/um²), the pfet 4.23 nm (8.16 fF/um²). With the channel width and length reduced by `wint` and `dlc`, the channel areas give 0.66 fF for the nfet (0.606 by 0.130 um) and 1.26 fF for the pfet (0.985 by 0.156 um). The overlap capacitances `cgso` and `cgdo` add 0.32 fF for the nfet and 0.11 fF for the pfet. The sum is 2.34 fF against 2.143 fF from run C8, a ratio of 0.92. A factor of 2 or a rise and fall exchange would show.

## CI on 2 cores

A run of `.ci/run` on a fresh clone of commit 0a9e0de, limited to two cores with `taskset -c 0,1` and with an empty home folder (so ccache started empty), passed with `SIGNOFF PASS` and these step times.

| step | wall time |
|---|---|
| install-deps, require-tools, configure | 0.9 s |
| build | 141.6 s |
| unit-tests | 17.9 s |
| characterise | 80.4 s |
| refinement-check of both cells | 197.7 s |
| twin and mapping | 1.2 s |
| signoff (with the fault builds) | 19.2 s |

The whole run took 7 minutes 39 seconds, well inside the 60 minutes of the CI limit. The faults check took 16 s of the signoff step. The nand3_x2 fault build missed ccache on its patched file alone (28 of 29 hits), and the lookup fault build on its patched file and the lookup test, whose source folder is compiled in (9 of 11 hits).
