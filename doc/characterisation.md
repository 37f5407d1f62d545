# Characterisation of the cells at tt

## Method

`huceff char` simulates each cell of `cells/cells.toml` at the corner tt_025C_1v80 with ngspice and the kit's combined models (section `tt`). The thresholds, the slew derate, the units and the operating conditions come from the header of the kit's Liberty for that corner, so delays run from 50 to 50 percent and slews from 20 to 80 percent with a derate of 1. The input is a straight full-swing ramp of slew / 0.6, and the load is an ideal capacitor on the output.

The arcs and their side states are derived from each cell's function. inv_x1, inv_x8 and nand3_x2 have one side state per arc, so each of their arcs is one `timing` group without `when`. Each arc of aoi22_x1 has three side states (for A1 to Y, A2 high and B1 B2 at 00, 01 or 10). Each state gets a conditional group with `when` in Liberty syntax, `sdf_cond` in Verilog syntax and the state's `timing_sense`, and beside them a default group without `when` holds, per table point, the largest delay and the largest slew over the states. The points of a cell are run in chunks, one ngspice session per chunk on one thread, and every result line carries a key of arc, output edge, side state, slew and load. The plot of each point is destroyed once its line is printed.

Each point's time step limit is 1/200 of an estimate of its output edge. The estimate takes 12 kOhm times the load and 2 fF, plus 5 percent of the ramp and 5 ps. A cell stronger than x2 divides the 12 kOhm by its drive, which gives inv_x8 1.5 kOhm. The stop time is the ramp, three such output times and 0.25 ns.

Input capacitance is the charge drawn from the driving source over the whole transient divided by vdd, at the middle slew of the index and the smallest load, taken as the largest over the arcs and states of that pin for each input edge. `capacitance` is the mean of the rise and fall values.

A point fails when its output ends more than 1 percent of vdd from its rail at the stop time, when a measurement is missing or when its ngspice session exits non-zero. A failed point is run again with twice the stop time, up to the retry count, and a point that still fails leaves its cell unwritten. No point of the runs below failed after its retries. In each run of aoi22_x1, 107 output rise points at the two largest loads (37.5 and 88.8 fF) ended within 1.5 percent of the rail and were run again. Their pull-up is two pfets in series, whose resistance comes close to the 12 kOhm of the estimate, so three output times fall short of settling within 1 percent.

A cell whose points all simulate is written to a staging folder, read back and compared with its twin. Only a cell that passes is copied into `build/lib/tt_025C_1v80/`. Numbers are written at six significant digits, and index values carry no more, so the written index is the simulated one. Each pin has `max_transition` at the largest slew of the index, each output `max_capacitance` at the largest load, the cell a `cell_footprint` of its name without the drive suffix, and the supply pins their `related_bias_pin`.

## Runs

Each figure below names the run that made it. The runs were made on a machine with 8 cores. C2 and G2 ran on cores 0 and 1, while T2, G6 and S1 ran one after the other on cores 2 to 7, and then a CI run of commit 8d20e6e. R1 and T1 were made for the first two cells on the commits named, and their cells' decks have not changed since. R2 refined aoi22_x1 on commit cbf8dab, whose later changes leave that cell's decks as they were. R3 refined inv_x8 on commit 34dd828, before the last change of that cell's step limit, and G6 judged its grid afresh. The other runs were made on commit a76904c.

| run | command | workers |
|---|---|---|
| R1 | `huceff char --refine -j8 --out build-r1/char --lib-dir build-r1/lib` on commit 5ab2d1c, with `cells/grids.toml` removed first so that refinement starts from the twins' index | 8 |
| R2 | `huceff char --refine inv_x8 aoi22_x1 -j8 --out build-r2/char --lib-dir build-r2/lib`, with neither cell in `cells/grids.toml` | 8 |
| R3 | `huceff char --refine inv_x8 -j8 --out build-r3/char --lib-dir build-r3/lib`, with inv_x8 removed from `cells/grids.toml` | 8 |
| C8 | `huceff char -j8` | 8 |
| C2 | `huceff char -j2 --out build-c2/char --lib-dir build-c2/lib` on cores 0 and 1 | 2 |
| G6 | `huceff char --check-grid all -j6` after C8, on cores 2 to 7 during C2 | 6 |
| G2 | `huceff char --check-grid all -j2 --out build-c2/char --lib-dir build-c2/lib` after C2, on cores 0 and 1 | 2 |
| T1 | `huceff char -j3 --step-scale 0.5` of inv_x1 and nand3_x2 on commit 72ed87f, compared with that commit's C8 | 3 |
| T2 | `huceff char -j6 --step-scale 0.5 inv_x8 aoi22_x1 --out build-t2/char --lib-dir build-t2/lib` on cores 2 to 7, compared with C8 | 6 |
| S1 | `signoff run signoff/huceff_sky130.toml` on the libraries of C8 | signoff's own |
| W1 | `huceff twin` with the command line of `reports/twin_tt.md`, on the libraries of C8 | 1 |

## Sign-off

Run S1 ended with `SIGNOFF PASS huceff_sky130`. The checks `lock`, `rebuilt`, `liberty`, `logic`, `arcs` and `faults` passed, and `reference`, `spec` and `goals` had nothing to judge. `reference` compares kit cells by name only, so our cells are compared with their twins by `huceff twin` instead.

signoff's `arcs` check compares each delay and slew table with ngspice at one grid point and at one point between grid points, each chosen by signoff, within 5 percent or 2 ps, whichever is larger. It judges every conditional group of aoi22_x1 in its own state and every default group against the slowest state. The table below gives, per cell, the largest error over its items.

| cell | delay and slew items | largest error | item | table | ngspice |
|---|---|---|---|---|---|
| inv_x1 | 8 | -1.23 % | slew A-Y rise, between points | 98.94 ps | 100.2 ps |
| nand3_x2 | 24 | +1.99 % | slew B-Y rise, between points | 38.37 ps | 37.62 ps |
| inv_x8 | 8 | -1.33 % | slew A-Y rise, between points | 511.6 ps | 518.5 ps |
| aoi22_x1 | 128 | -1.63 % | delay B2-Y fall of the default group, between points | 82.63 ps | 81.78 to 84.00 ps over the states |

The capacitance items compare within a factor of 1.35 only. Signoff's charge over the swing, over the states it tried, against our value, was as follows.

| pin | ours | signoff |
|---|---|---|
| inv_x1 A | 2.143 fF | 2.141 to 2.143 fF |
| nand3_x2 A, B, C | 4.285, 4.188, 4.178 fF | 3.027 to 4.284, 3.142 to 4.216, 3.769 to 4.209 fF |
| inv_x8 A | 17.14 fF | 17.13 fF |
| aoi22_x1 A1, A2, B1, B2 | 2.123, 2.075, 2.143, 2.094 fF | 1.514 to 2.127, 1.885 to 2.084, 1.397 to 2.143, 1.405 to 2.108 fF |

Two faults of `signoff/huceff_sky130.toml` are for the `arcs` check, and both were caught there. The third, `lookup_index_transposed`, failed its lookup test with "four-corner table misread".

| fault | caught by | table | ngspice | error | allowed |
|---|---|---|---|---|---|
| `nand3_rise_fall_exchanged` | `arcs:nand3_x2/tt/delay/A-Y/fall` at 650.7 ps and 91.69 fF | 524.2 ps | 582.8 ps | -10.1 % | 29.1 ps |
| `aoi22_pull_down_length_doubled` | `arcs:aoi22_x1/tt/delay/A1-Y@A2&!B1&!B2/fall` at 10 ps and 88.82 fF | 510.1 ps | 634.1 ps | -19.6 % | 31.7 ps |

Our own twin gate does not catch the nand3_x2 swap. The faulty build's write-only run inside S1 gives a twin median of 17.81 percent for nand3_x2, because the rise and fall errors against the twin are spread alike. The aoi22_x1 fault changes only the netlist that signoff simulates, so our tables stay as they are and only signoff can see it.

## Twin medians

Run W1 compared every delay and slew entry at the twin's index points with the twin's shipped tables. Our default groups of aoi22_x1 are compared with the twin's groups, which are not split by state. `reports/twin_tt.md` holds the median of every table.

| cell | twin | entries | median |
|---|---|---|---|
| inv_x1 | sky130_fd_sc_hd__inv_1 | 196 | 7.12 % |
| nand3_x2 | sky130_fd_sc_hd__nand3_2 | 588 | 17.83 % |
| inv_x8 | sky130_fd_sc_hd__inv_8 | 196 | 24.50 % |
| aoi22_x1 | sky130_fd_sc_hd__a22oi_1 | 784 | 20.32 % |

Every cell passes the specification's 25 percent. Our rise delays are the furthest from the twins' because our pull-up uses the standard-threshold pfet in place of the twin's high-threshold one. The largest table medians are the `cell_rise` tables, 38.89 percent for inv_x8 and 30.17 to 32.41 percent for the four arcs of aoi22_x1. inv_x8 passes with the least margin, and its median did not move when its step limit was refined.

## Grid and refinement

Refinement starts from each twin's 7 by 7 index. Each round simulates the index, sweeps along three lines per axis at four times the index density and probes the centre of every grid cell, then adds the one point of largest miss over the refinement tolerance of 1 percent or 0.5 ps. Each axis may gain three points over the twin's index, half of the six rounds. When the budget is spent and a probe still misses the specification's limit of 5 percent or 2 ps, up to two more rounds add one point each at the worst such probe. A cell already in `cells/grids.toml` refines from its committed grid, so a fresh refinement removes the cell's entry first. R1 was made before the rounds past the budget existed, and G6 shows that its cells need none.

| run | cell | candidates after round 1 | after round 6 | largest after round 6, in allowed errors | rounds past the budget | final index |
|---|---|---|---|---|---|---|
| R1 | inv_x1 | 263 | 304 | 4.25 | none needed | 10 by 10 |
| R1 | nand3_x2 | 679 | 659 | 3.36 | none needed | 10 by 10 |
| R2 | aoi22_x1 | 3025 | 2511 | 3.40 | none | 10 by 10 |
| R3 | inv_x8 | 207 | 274 | 6.13 | one, adding the load 476 fF | 10 by 11 |

After its budget, inv_x8 still missed the specification's limit by 1.10 times on `cell_fall` between the loads of 290 and 1036 fF at the slowest slew. R2 gave inv_x8 the same rounds and the same grid before the change of its step limit. aoi22_x1 keeps the twin's largest load of 88.8 fF, and inv_x8 the twin's 1036 fF.

The refinement tolerance is not met within the budget, and `signoff/pending` holds this as `miss:refinement:tolerance`. Run G6 repeated the sweeps and centres on the committed grids and judged every probe of every written table on its own, the conditional and default groups of aoi22_x1 included.

| cell | table probes | over 1 % and 0.5 ps | worst, in allowed errors | largest share of the specification's limit |
|---|---|---|---|---|
| inv_x1 | 972 | 211 | 4.08 | 0.82 |
| nand3_x2 | 2916 | 401 | 3.28 | 0.67 |
| inv_x8 | 1044 | 248 | 4.24 | 0.85 |
| aoi22_x1 | 15552 | 1604 | 3.27 | 0.65 |

The worst probes of nand3_x2 lie on the load sweeps between 92 and 260 fF, where cell_rise bends by 3.3 percent. Those of inv_x1 are cell centres between 0.65 and 1.5 ns of slew and 25 and 68 fF of load. The worst of inv_x8 is the `cell_fall` centre at 202 ps and 59 fF, and that of aoi22_x1 the B1 `cell_fall` centre at 863 ps and 26.6 fF in the state A2 and B2 high. `huceff char --check-grid` fails when any probe misses the specification's limit, and CI runs it on every cell of `cells/cells.toml`.

## Time step study

Runs T1 and T2 repeated the cells with the time step limit halved and were compared with the results of the main run on the same index points.

| run | cell | values compared | largest change | where |
|---|---|---|---|---|
| T1 | inv_x1 | 400 | 0.088 % | A-Y fall delay at 1.5 ns and 0.5 fF |
| T1 | nand3_x2 | 1200 | 0.098 % | C-Y rise delay at 10 ps and 91.7 fF |
| T2 | inv_x8 | 440 | 0.1002 % | A-Y fall delay at 651 ps and 0.5 fF, 3.862 against 3.858 ps |
| T2 | aoi22_x1 | 4800 | 0.058 % | A1-Y fall delay when A2 high and B1 B2 low, at 23 ps and 0.5 fF |

The change of inv_x8 lies at our own bound of 0.1 percent, on a delay of 3.9 ps at the slowest slew and the smallest load, and `signoff/pending` holds it as `miss:time-step:inv_x8`. Before the step limit followed the drive, the same comparison of inv_x8 on commit 1ac2109 moved its fall slew at 651 ps and 1036 fF by 0.42 percent, because the 12 kOhm estimate made the step a large share of that cell's fast edge. Dividing the estimate by half the drive on commit 34dd828 still moved the fall delay at 23 ps and 1036 fF by 0.12 percent. The values of C8 differ from those of 1ac2109 by up to 0.65 percent. A coarser step was not studied.

## Cost

The cost of a point is the time between two result lines of one session. The model load is the time to the first result line less a median point. A run cuts each cell's points into chunks, one ngspice session each. It cuts the cell whose chunk is longest again and again while each chunk keeps points for at least twice the model load, up to twice as many chunks as workers or the number of cells plus the number of workers, whichever is more, and it keeps the split with the shortest estimated wall time on the run's workers.

| run | cell | points | median per point | largest per point | jobs |
|---|---|---|---|---|---|
| C2 | inv_x1 | 200 | 0.073 s | 0.145 s | one of 23.1 s |
| C2 | nand3_x2 | 600 | 0.218 s | 0.654 s | one of 166.1 s |
| C2 | inv_x8 | 220 | 0.448 s | 1.228 s | one of 116.2 s |
| C2 | aoi22_x1 | 2400 | 0.187 s | 0.493 s | two of 268.2 s and 272.0 s |
| C8 | inv_x1 | 200 | 0.062 s | 0.133 s | one of 18.0 s |
| C8 | nand3_x2 | 600 | 0.153 s | 0.636 s | two of 61.8 s and 62.5 s |
| C8 | inv_x8 | 220 | 0.288 s | 0.879 s | one of 77.9 s |
| C8 | aoi22_x1 | 2400 | 0.138 s | 0.438 s | five of 85.4 s to 92.5 s |

The costs of aoi22_x1 include its 107 points that ran a second time. C2 ran beside T2 and G6, and its median points cost 36 to 56 percent more than those of C8, which had the machine to itself.

| step | 2 workers | 8 workers |
|---|---|---|
| characterisation of four cells (C2, C8) | 434.7 s | 93.0 s |
| grid check of four cells (G2, G6 on 6 workers) | 1085.1 s | 397.7 s |

G2 ran six jobs, three of aoi22_x1 of 442.5 s to 449.6 s, nand3_x2 in one of 373.3 s, inv_x8 in one of 265.3 s and inv_x1 in one of 37.5 s. Their 2014 s of work need at least 1007 s on two workers. The cost model of `huceff char` puts an inv_x8 point at 0.25 s against the 0.43 s measured at its finer step, so inv_x8 ran last and one worker was idle for the last 155 s. Before a large cell could be cut beyond twice the workers, the four cells made four chunks at two workers, and the one chunk of aoi22_x1's 2400 points took 493.9 s of a 494.2 s run on commit 662e7b3. The model load took a median of 7.0 s in C2 and 6.4 s in C8.

The characterisation step of CI has 12 minutes on two cores. The four cells of C2 took 845 s of work in five jobs. mux2_x1 and xor2_x1 add 1200 and 800 points, which at the cost model of `huceff char` (0.20 and 0.18 s per point for 12 and 10 devices) come to about 380 s, so the six cells should take about 1225 s of work, about 10.2 minutes on two workers. That leaves under two minutes of the budget, and the two cells' real point costs, with their internal stage, are not known yet. The medians of nand3_x2, inv_x8 and aoi22_x1 cost over our own budget of 0.15 s per point, on which the CI time budget rests, and `signoff/pending` holds this as `miss:cost:point-seconds`. The grid check has no budget beyond our own 2 minutes for nand3_x2, and `signoff/pending` holds its cost as `miss:cost:grid-check`.

## Fault builds

signoff builds each C++ fault in a copy of the project. The copy builds in `build-fault/` at the copy's root, at the depth of `build/`, and the ccache launcher takes the source root as its base folder, so the copy reuses the main build's objects and compiles only the patched file and the lookup test. We timed `signoff run signoff/huceff_sky130.toml --only faults` after `make` on fresh clones of commits 787eeb4 and 59ad45b, on two cores (`taskset -c 0,1`) with an empty home folder, as CI runs it.

| commit | faults step | ccache misses | ccache hits |
|---|---|---|---|
| 787eeb4, before | 172 s | 34 | 7 |
| 59ad45b, after | 27 s | 4 | 37 |

The aoi22_x1 fault needs no build. Its patch doubles the length of the nfet gated by A1 in `cells/aoi22_x1.sp`, and signoff simulates the changed netlist against our unchanged tables.

## Pin capacitance from the model cards

The gate charge of inv_x1 over one swing can be estimated from the model cards of the combined tt models. The nfet has toxe 4.148 nm (8.33 fF/um²), the pfet 4.23 nm (8.16 fF/um²). With the channel width and length reduced by `wint` and `dlc`, the channel areas give 0.66 fF for the nfet (0.606 by 0.130 um) and 1.26 fF for the pfet (0.985 by 0.156 um). The overlap capacitances `cgso` and `cgdo` add 0.32 fF for the nfet and 0.11 fF for the pfet. The sum is 2.34 fF against 2.143 fF from run C8, a ratio of 0.92. A factor of 2 or a rise and fall exchange would show. inv_x8 has eight such pairs, and its 17.14 fF in C8 is 8.0 times inv_x1's.

## CI on 2 cores

A run of `.ci/run` on a fresh clone of commit 1a417ba, limited to two cores with `taskset -c 0,1` and with an empty home folder (so ccache started empty), passed with `SIGNOFF PASS`. The other cores were idle but for one short compile. Its 401 ctest cases passed.

| step | wall time |
|---|---|
| install-deps, require-tools, configure | 1.2 s |
| build | 200.1 s |
| unit-tests | 20.3 s |
| characterise, four cells | 419.3 s |
| refinement-check, four cells | 989.6 s |
| twin and mapping | 1.3 s |
| signoff, with the fault builds | 27.6 s |

The whole run took 27 minutes 40 seconds of the 60 minutes of the CI limit. The faults check took 23 s of the signoff step. With mux2_x1 and xor2_x1, the characterisation step should grow by about 3 minutes (see "Cost"), and the refinement check by their 20 arc, edge and state combinations of 243 probes each, about 4900 points or 8 minutes on two cores at 0.2 s a point. The run would then take about 39 minutes.
