# Characterisation of the cells at tt

## Method

`huceff char` simulates each cell of `cells/cells.toml` at the corner tt_025C_1v80 with ngspice and the kit's combined models (section `tt`). The thresholds, the slew derate, the units and the operating conditions come from the header of the kit's Liberty for that corner, so delays run from 50 to 50 percent and slews from 20 to 80 percent with a derate of 1. The input is a straight full-swing ramp of slew / 0.6, and the load is an ideal capacitor on the output.

The arcs and their side states are derived from each cell's function. inv_x1, inv_x8, nand3_x2, nand2_x1 and buf_x1 have one side state per arc, so each of their arcs is one `timing` group without `when`. Each arc of aoi22_x1 has three side states (for A1 to Y, A2 high and B1 B2 at 00, 01 or 10), and each arc of mux2_x1 and xor2_x1 has two. Each state gets a conditional group with `when` in Liberty syntax, `sdf_cond` in Verilog syntax and the state's `timing_sense`, and beside them a default group without `when` holds, per table point, the largest delay and the largest slew over the states. A0 and A1 of mux2_x1 are positive in both their states. S of mux2_x1 is positive with A0 low and A1 high and negative the other way round, and A of xor2_x1 is positive with B low and negative with B high, and B likewise. Their default groups are `non_unate`, and each entry of `cell_rise` is then the larger of the two input edges that raise the output, each simulated in its own state. The points of a cell are run in chunks, one ngspice session per chunk on one thread, and every result line carries a key of arc, output edge, side state, slew and load. The plot of each point is destroyed once its line is printed.

Each point sets the pwl of every input source and the value of the load capacitor with `alter`, and its `tran` computes a fresh operating point from them, so the points need no `reset`. A held side input's pwl starts at its level. The ramp's end is written with twelve digits, so that the ramp is exactly the index slew over 0.6.

Each point's time step limit is 1/200 of an estimate of its output edge. The estimate takes 12 kOhm times the load and 2 fF, plus 5 percent of the ramp and 5 ps. A cell stronger than x2 divides the 12 kOhm by its drive, which gives inv_x8 1.5 kOhm. The stop time is the ramp, three such output times and 0.25 ns.

buf_x1 and xor2_x1 have two stages and mux2_x1 three, from S through its select inverter. We count the stages of every cell from its netlist, over groups of devices joined by drain or source, and a stage lies one deeper than the deepest stage among its gates. Each internal stage adds an edge estimate of 12 kOhm times 4 fF, for the node's own diffusion and the next stage's gates, plus the same share of the ramp and 5 ps. The step follows the faster of the output and internal edges, and the stop time adds three internal times of 48 ps per internal stage. At the fastest slew and a load of 0.2 pF, buf_x1's internal node a_n falls from 80 to 20 percent in 10.5 ps and rises in 19.9 ps, about 39 and 74 steps of the 0.269 ps limit, where one stage's estimate would give a step of 12 ps (`Sessions.StepCoversTheInternalEdgeOfTwoStages`). The output can only settle within 1 percent of its rail once the internal node has switched, so the settle check at the stop time covers both stages.

Input capacitance is the charge drawn from the driving source over the whole transient divided by vdd, at the middle slew of the index and the smallest load, taken as the largest over the arcs and states of that pin for each input edge. `capacitance` is the mean of the rise and fall values.

Leakage is the power drawn from the supply that feeds VPWR and VPB, which the decks tie together, at the operating point of each input state. One ngspice session per cell, rendered from `templates/leakage.sp`, sets the inputs with `alter` and runs `op` once per state. Each state gets a `leakage_power` group with its `when`, and `cell_leakage_power` is their mean, in the header's `leakage_power_unit`. The leakage deck sets the junction gmin to 1e-18 S. At ngspice's default of 1e-12 S the shunt across the drain junction of an off nfet carries more current than the nfet leaks.

Internal energy comes from the transients of the delay tables. Each point integrates the current of that supply, VPWR and VPB together, over the whole transient. Its energy is that charge times vdd, less the charge the supply put into the load on a rising output (the load times the output's final level, times vdd), less the leakage of the state before the input crosses its delay threshold up to that crossing and of the state after it for the rest of the window. Each arc has `internal_power` groups on its output pin, one per side state with the state's `when` and one default group holding the largest energy per point over the states, like its timing groups. Their `rise_power` and `fall_power` tables sit on a `power_lut_template` with the index of the delay template, in the capacitance unit times the voltage unit squared (pJ).

A point fails when its output ends more than 1 percent of vdd from its rail at the stop time, when a measurement is missing or when its ngspice session exits non-zero. A failed point is run again with twice the stop time, up to the retry count, and a point that still fails leaves its cell unwritten. No point of the runs below failed after its retries. In run C4, 107 output rise points of aoi22_x1 at the two largest loads (37.5 and 88.8 fF) ended short of 1 percent of the rail and were run again. Their pull-up is two pfets in series, whose resistance comes close to the 12 kOhm of the estimate, so three output times fall short of settling within 1 percent.

A cell whose points all simulate is written to a staging folder, read back and compared with its twin. Only a cell that passes is copied into `build/lib/tt_025C_1v80/`. Numbers are written at six significant digits, and index values carry no more, so the written index is the simulated one. Each pin has `max_transition` at the largest slew of the index, each output `max_capacitance` at the largest load, the cell a `cell_footprint` of its name without the drive suffix, and the supply pins their `related_bias_pin`.

## Runs

Each figure below names the run that made it. The runs were made on a machine with 8 cores, most of them while other runs of this revision shared it, so their times carry that load. R1 to R3, T1 and T2 were made on the commits named, before the decks set their points with `alter`. That change moved no written value by more than 0.0018 percent (see "Decks without reset"), and the grids have not changed since, but for the slew 202 ps that R8 added to xor2_x1.

| run | command | workers |
|---|---|---|
| R1 | `huceff char --refine -j8 --out build-r1/char --lib-dir build-r1/lib` on commit 5ab2d1c, with `cells/grids.toml` removed first so that refinement starts from the twins' index | 8 |
| R2 | `huceff char --refine inv_x8 aoi22_x1 -j8 --out build-r2/char --lib-dir build-r2/lib` on commit cbf8dab, with neither cell in `cells/grids.toml` | 8 |
| R3 | `huceff char --refine inv_x8 -j8 --out build-r3/char --lib-dir build-r3/lib` on commit 34dd828, with inv_x8 removed from `cells/grids.toml` | 8 |
| T1 | `huceff char -j3 --step-scale 0.5` of inv_x1 and nand3_x2 on commit 72ed87f, compared with `huceff char -j8` of that commit | 3 |
| T2 | `huceff char -j6 --step-scale 0.5 inv_x8 aoi22_x1` on commit a76904c, compared with `huceff char -j8` of that commit, and the same pair on commits 1ac2109 and 34dd828 | 6 |
| B1, A1, A2, B2 | `huceff char -j2` on cores 2 and 3, in that order, on commits cebf582 (B1, B2), f570958 (A1) and e44353d (A2) | 2 |
| J4 | `huceff char -j4` on cores 2 to 5, on commits cebf582 and e44353d, compared with B1 and A2 | 4 |
| P1, P2 | `huceff char -j1 CELL` for each cell in turn, started together, P1 on commit cebf582 on core 2 and P2 on commit e44353d on core 3 | 1 |
| C4 | `huceff char -j4` on commit 25a6479, on cores 0, 1, 6 and 7 | 4 |
| G4 | `huceff char --check-grid all -j4` after C4, on the same cores, which wrote `cells/probes.toml` | 4 |
| P8 | `huceff char --check-probes -j8` on commit db6559e, after C4 | 8 |
| W1 | `huceff twin` with the command line of `reports/twin_tt.md`, on the staged libraries of C4 | 1 |
| M1 | `scripts/mapping-test` on the libraries of C4, then `sta/map_check.tcl` on its mapped adder4 with the four inverters that drive `sum` changed to inv_x8 | 1 |
| R4 | `huceff char --refine nand2_x1 buf_x1 -j6 --out build-r4/char --lib-dir build-r4/lib` on commit 659680e, with neither cell in `cells/grids.toml` | 6 |
| C5 | `huceff char -j6` on commit 513bcb1, on cores 2 to 7, and C7 the same of buf_x1 alone on commit fdfea36 | 6 |
| G5 | `huceff char --check-grid nand2_x1 buf_x1 -j6` after C5, which wrote their entries of `cells/probes.toml` | 6 |
| P9 | `huceff char --check-probes -j6` after G5 | 6 |
| S2 | `signoff run signoff/huceff_sky130.toml` on the libraries of C5, with the six cells of commit d127d79 | signoff's own |
| T3 | `huceff char -j4 --step-scale 0.5 nand2_x1 buf_x1` on commit d127d79, compared with C5 | 4 |
| P3 | `huceff char -j1 nand2_x1` on core 2 and `huceff char -j1 buf_x1` on core 3, started together on commit d127d79 while T3 ran | 1 |
| T4 | `huceff char -j2 buf_x1`, then the same with `--step-scale 0.5`, on a working copy of commit d127d79 whose output edge estimate for cells of two stages left out the ramp's share, a change not kept | 2 |
| X1 | one ngspice deck of buf_x1's rise at 202 ps and 0.5 fF, run at seven time step limits from 0.01 to 0.226 ps with the default reltol and at three with reltol 1e-4 | 1 |
| W2 | `huceff twin` with the command line of `reports/twin_tt.md`, on the staged libraries of C5 and C7 | 1 |
| M2, M3, M4 | `scripts/mapping-test` on the libraries of C5, with the output load of 5 fF (M2), 50 fF (M3) and 200 fF (M4), and for M3 `sta/map_check.tcl` on its adder4 with the inv_x8 changed to inv_x1 | 1 |
| R5 | `huceff char --refine mux2_x1 xor2_x1 -j6 --out build-r5/char --lib-dir build-r5/lib` on commit 8625dab, with neither cell in `cells/grids.toml` | 6 |
| C8 | `huceff char -j6 mux2_x1 xor2_x1` on commit 8625dab with the grids of R5 | 6 |
| G6 | `huceff char --check-grid mux2_x1 xor2_x1 -j6` after C8, which wrote their entries of `cells/probes.toml` | 6 |
| P10 | `huceff char --check-probes -j5` of all eight cells on commit b2b0f09, after C5 and C8 | 5 |
| S3 | `signoff run signoff/huceff_sky130.toml` on commit b2b0f09, on the libraries of C5 and C8 | signoff's own |
| T5 | `huceff char -j4 --step-scale 0.5 mux2_x1 xor2_x1` on commit c32909d, compared with C8 | 4 |
| P4 | `huceff char -j1 mux2_x1` on core 2 and `huceff char -j1 xor2_x1` on core 3, started together on commit c32909d while T5 ran | 1 |
| X2 | `tests/cases/char/mux2_s_charge.sp` with its models and netlist filled in, one ngspice session | 1 |
| W3 | `huceff twin` with the command line of `reports/twin_tt.md`, on the staged libraries of C5, C7 and C8 | 1 |
| M5 | `scripts/mapping-test` on the libraries of C5 and C8 | 1 |
| M6 | `yosys` with `synth` and `abc -liberty -constr -D 1` on adder4, once on the merged committed libraries without buf_x1 and once without nand2_x1 | 1 |
| F0, F1 | `signoff run signoff/huceff_sky130.toml --only faults` after `make` on fresh clones of commits cebf582 (F0) and 4cc5c48 (F1), on cores 4 and 5, with only PATH, PDK_ROOT, PDK, FLOW_HOME and an empty HOME in the environment | 2 |
| CI0, CI2, CI3, CI6 | `.ci/run` on fresh clones of commits cebf582 (CI0), db6559e (CI2), fdfea36 (CI3) and dc718b2 (CI6), on cores 0 and 1, with the environment of F0 | 2 |
| CI11 | `.ci/run` on a fresh clone of commit c8eaf51, on cores 2 and 3, with the environment of F0 | 2 |
| S1 | the signoff step of CI2, `signoff run signoff/huceff_sky130.toml` | signoff's own |
| E2 | `huceff char -j6` of all eight cells on the working tree that became commit 1149d6d, on cores shared with other runs | 6 |
| S4, S5 | `signoff run signoff/huceff_sky130.toml` on the libraries of E2, S4 before the committed samples had power groups and S5 on commit 1149d6d | signoff's own |
| L1 | `tests/cases/char/leakage_op.sp` with its models and cells folder filled in, one ngspice session | 1 |
| W4 | `huceff twin` with the command line of `reports/twin_tt.md`, on the staged libraries of E2 | 1 |
| H1 | `huceff histograms` with the command line of `reports/histograms_tt.md`, after S5 | 1 |
| N1 | the four monotonicity decks `tests/cases/char/*_delay.sp` and `*_slew.sp` with their models and netlist filled in, one ngspice session each, on cores 2 to 5 | 1 |
| M7 | `scripts/mapping-test` on the libraries of E2, whose `sta/map_check.tcl` ends with `report_power` | 1 |
| C9 | `huceff char -j8` on commit f4af401, on the grids of R1 to R5 | 8 |
| D1 | `huceff char --check-probes xor2_x1 -j2` on commit 8ab2904 after C9, with a pinned file of 225 points of B/X `rise_transition` on a mesh of 16 steps per side over the grid cell from 122 to 282 ps and 2.68 to 6.20 fF | 2 |
| R8 | `huceff char --refine xor2_x1 -j6 --out build-r8/char --lib-dir build-r8/lib` on commit 5e65581, from the grid of R5 | 6 |
| C11 | `huceff char -j4 xor2_x1` on commit 5e65581 with the grid of R8 | 4 |
| G7 | `huceff char --check-grid aoi22_x1 mux2_x1 xor2_x1 -j4` on commit 8ab2904 after C9, which wrote the entries of aoi22_x1 and mux2_x1 in `cells/probes.toml` | 4 |
| G8 | `huceff char --check-grid xor2_x1 -j5` on commit 5e65581 after C11, which wrote its entry | 5 |
| D2 | `huceff char --check-probes xor2_x1 -j5` on commit 5e65581 after G8, on a copy of the results of C11, with a pinned file of the 225 points of D1 and 49 points on a mesh of 8 steps per side over each grid cell where the states of B/X `rise_transition` cross | 5 |
| D3 | `huceff char --check-probes aoi22_x1 -j3` on commit 8ab2904, on a copy of the results of C9, with a pinned file of 49 points on a mesh of 8 steps per side over each of the 16 grid cells where the states of A1/Y or A2/Y `rise_transition` cross | 3 |
| P12 | `huceff char --check-probes -j3` of all eight cells on commit 5e65581, after G8 | 3 |
| T8 | `huceff char -j2 --step-scale 0.5 xor2_x1` on commit 5e65581 with the grid of R8, compared with C11 | 2 |
| P13, P14 | `huceff char -j1 xor2_x1` on commit 5e65581, P13 on the grid of R5 on core 6 and P14 on that of R8 on core 7, started together while G8 and T8 ran | 1 |
| S6 | `signoff run signoff/huceff_sky130.toml` on the libraries of C9 and C11 | signoff's own |
| CI20 | `.ci/run` on a fresh clone of commit b94ddf2 on the eight cores, with the environment of F0 | 8 |

## Sign-off

Runs S1, on the four first cells, S2, on six, and S3, S5 and S6, on all eight, ended with `SIGNOFF PASS huceff_sky130`. S6 ran on the grid of R8 for xor2_x1. S4 failed `rebuilt` alone, because the committed samples did not have the power groups yet. The checks `lock`, `rebuilt`, `liberty`, `logic`, `arcs` and `faults` passed, and `reference`, `spec` and `goals` had nothing to judge. `reference` compares kit cells by name only, so our cells are compared with their twins by `huceff twin` instead.

signoff's `arcs` check compares each delay and slew table with ngspice at one grid point and at one point between grid points, each chosen by signoff, within 5 percent or 2 ps, whichever is larger. It judges every conditional group of aoi22_x1, mux2_x1 and xor2_x1 in its own state and every default group against the slowest state. The table below gives, per cell, the largest error over its items.

| run | cell | delay and slew items | largest error | item | table | ngspice |
|---|---|---|---|---|---|---|---|
| S1 | inv_x1 | 8 | -1.23 % | slew A-Y rise, between points | 98.94 ps | 100.2 ps |
| S1 | nand3_x2 | 24 | +1.99 % | slew B-Y rise, between points | 38.37 ps | 37.62 ps |
| S1 | inv_x8 | 8 | -1.33 % | slew A-Y rise, between points | 511.6 ps | 518.5 ps |
| S1 | aoi22_x1 | 128 | -1.63 % | delay B2-Y fall of the default group, between points | 82.63 ps | 81.78 to 84.00 ps over the states |
| S2 | nand2_x1 | 16 | -1.42 % | delay A-Y rise, between points | 172.4 ps | 174.9 ps |
| S2 | buf_x1 | 8 | -1.53 % | slew A-X rise, between points | 37.11 ps | 37.69 ps |
| S3 | mux2_x1 | 72 | -1.50 % | slew A0-X rise of the default group, between points | 27.73 ps | 22.52 to 28.16 ps over the states |
| S3 | xor2_x1 | 48 | -3.75 % | delay A-X fall when B high, between points | 168.8 ps | 175.4 ps |
| S6 | xor2_x1 | 48 | -3.40 % | delay A-X fall when B high, between points | 131.2 ps | 135.8 ps |

The capacitance items compare within a factor of 1.35 only. Signoff's charge over the swing, over the states it tried, against our value, was as follows, in S1 unless named.

| pin | ours | signoff |
|---|---|---|
| inv_x1 A | 2.143 fF | 2.141 to 2.143 fF |
| nand3_x2 A, B, C | 4.285, 4.188, 4.178 fF | 3.027 to 4.284, 3.142 to 4.216, 3.769 to 4.209 fF |
| inv_x8 A | 17.14 fF | 17.13 fF |
| aoi22_x1 A1, A2, B1, B2 | 2.123, 2.075, 2.143, 2.094 fF | 1.514 to 2.127, 1.885 to 2.084, 1.397 to 2.143, 1.405 to 2.108 fF |
| nand2_x1 A, B | 2.143, 2.094 fF | 1.514 to 2.142, 1.885 to 2.108 fF (S2) |
| buf_x1 A | 1.701 fF | 1.700 to 1.701 fF (S2) |
| mux2_x1 A0, A1, S | 1.107, 1.107, 2.174 fF | 0.7316 to 1.107, 0.7049 to 1.107, 2.062 to 2.082 fF (S3) |
| xor2_x1 A, B | 4.025, 3.524 fF | 3.986 to 4.013, 3.493 to 3.530 fF (S3) |

Two faults of `signoff/huceff_sky130.toml` are for the `arcs` check, and both were caught there in S1, S2 and S3 with the figures below. The third, `lookup_index_transposed`, failed its lookup test with "four-corner table misread".

| fault | caught by | table | ngspice | error | allowed |
|---|---|---|---|---|---|
| `nand3_rise_fall_exchanged` | `arcs:nand3_x2/tt/delay/A-Y/fall` at 650.7 ps and 91.69 fF | 524.2 ps | 582.8 ps | -10.1 % | 29.1 ps |
| `aoi22_pull_down_length_doubled` | `arcs:aoi22_x1/tt/delay/A1-Y@A2&!B1&!B2/fall` at 10 ps and 88.82 fF | 510.1 ps | 634.1 ps | -19.6 % | 31.7 ps |

The nand3_x2 entry names the delay items of that cell (`arcs:nand3_x2/tt/delay/*`) and no single item. Each arc of the committed nand3_x2 table has 10 to 24 of its 100 grid points where the rise and fall delays differ by no more than 5 percent or 2 ps, and signoff chooses the points it judges, so one named item could pass under the fault.

Our own twin gate does not catch the nand3_x2 swap, because the rise and fall errors against the twin are spread alike. The aoi22_x1 fault changes only the netlist that signoff simulates, so our tables stay as they are and only signoff can see it.

## Twin medians

Runs W1, W2 and W3 compared every delay and slew entry at the twin's index points with the twin's shipped tables, and each later run gave the earlier cells the same medians. Our default groups of aoi22_x1, and of A0 and A1 of mux2_x1, are compared with the twin's groups, which are not split by state. The twins of mux2_x1 and xor2_x1 split S, A and B by sense without `when`, so each of their groups is compared with our conditional group of the same sense. `reports/twin_tt.md` holds the median of every table.

| cell | twin | entries | median |
|---|---|---|---|
| inv_x1 | sky130_fd_sc_hd__inv_1 | 196 | 7.12 % |
| nand3_x2 | sky130_fd_sc_hd__nand3_2 | 588 | 17.83 % |
| inv_x8 | sky130_fd_sc_hd__inv_8 | 196 | 24.50 % |
| aoi22_x1 | sky130_fd_sc_hd__a22oi_1 | 784 | 20.32 % |
| nand2_x1 | sky130_fd_sc_hd__nand2_1 | 392 | 9.07 % |
| buf_x1 | sky130_fd_sc_hd__buf_1 | 196 | 18.81 % |
| mux2_x1 | sky130_fd_sc_hd__mux2_1 | 784 | 21.89 % |
| xor2_x1 | sky130_fd_sc_hd__xor2_1 | 784 | 19.72 % |

Every cell passes the specification's 25 percent. Our rise delays are the furthest from the twins' because our pull-up uses the standard-threshold pfet in place of the twin's high-threshold one. The largest table medians are the `cell_rise` tables, 38.89 percent for inv_x8 and 30.17 to 32.41 percent for the four arcs of aoi22_x1. inv_x8 passes with the least margin. In buf_x1 each edge passes through one pull-up, the input stage's for the output fall and the output stage's for the rise. Its `cell_fall` table is the further from the twin, at 28.28 percent against 21.45 percent for `cell_rise`. The `cell_fall` tables of mux2_x1 also lie furthest, 33.47 to 37.85 percent over its arcs and states.

## Leakage and internal energy

Run E2 wrote the leakage of every input state. The table gives the extremes and the mean that `cell_leakage_power` holds.

| cell | states | lowest | highest | `cell_leakage_power` |
|---|---|---|---|---|
| inv_x1 | 2 | 0.2218 pW (!A) | 504.4 pW (A) | 252.3 pW |
| inv_x8 | 2 | 1.773 pW (!A) | 4035 pW (A) | 2019 pW |
| nand2_x1 | 4 | 0.05871 pW (!A&!B) | 1009 pW (A&B) | 252.3 pW |
| nand3_x2 | 8 | 0.1112 pW (!A&!B&!C) | 3027 pW (A&B&C) | 378.6 pW |
| aoi22_x1 | 16 | 0.1175 pW (!A1&!A2&!B1&!B2) | 1009 pW (!A1&!A2&B1&B2) | 266.8 pW |
| buf_x1 | 2 | 337.1 pW in both states | | 337.1 pW |
| mux2_x1 | 8 | 27.87 pW (A0&A1&!S) | 527.3 pW (A0&!A1&S) | 280.4 pW |
| xor2_x1 | 4 | 213.3 pW (A&!B) | 504.9 pW (!A&!B) | 406.8 pW |

The states with high leakage are those whose off devices are standard-threshold pfets, which leak three orders more than the off nfets. Run L1 is a second deck, written apart from `templates/leakage.sp`, that puts inv_x1 and aoi22_x1 on supplies of their own at fixed input levels and prints each supply's current times 1.8 V after one `op`. For inv_x1 with A high it gives 504.4259 pW against our 504.426 pW, and for aoi22_x1 with A1 high and the other inputs low 0.2671363 pW against our 0.267161 pW.

In S5 signoff's `arcs` check simulated the lowest and the highest state of each cell again, and a third state of mux2_x1, and checked that the cell's figure lies among its states'. signoff prints each state at two settings of gmin. At 1e-15 S, the states above 1 pW agreed with ours to 0.1 percent, and the states below 1 pW lay 1.4 to 6.2 percent above ours, the remaining share of the gmin shunt. At signoff's configured gmin the states of lowest leakage read up to 60 times ours (nand3_x2 with all inputs low, 6.716 pW against 0.1112 pW).

The energy hand check takes inv_x1 at the slew 10 ps and the load 0.5 fF from the results of E2. On the output rise, the supply of VPWR and VPB gave 3.65069 fC over the window of 356.7 ps, 6.571242 fJ at 1.8 V. The load took 0.5 fF times 1.8 V times 1.8 V, 1.62 fJ. The leakage was that of A high (504.426 pW) up to the input's crossing at 58.33 ps and that of A low (0.221785 pW) after it, 0.0000295 fJ together. This leaves 4.951213 fJ, and the table's `rise_power` there is 0.00495121 pJ. On the output fall the supply took back 1.21199 fC, which is -2.181582 fJ, and the leakage of A low and then A high adds 0.000150 fJ, so the energy is -2.181732 fJ against the table's -0.00218173 pJ. The supply absorbs charge there because the rising input pulls charge through the pfet's gate capacitance into the supply. With the load subtracted on the wrong edge, the rise would read 6.571 fJ and the fall -3.802 fJ.

signoff's `arcs` check compares each output pin's `rise_power` plus `fall_power` at one point with its own simulation. In S5 all eight were at the slew 10 ps and the load 0.5 fF.

| cell | related pin and group | ours | signoff's ngspice |
|---|---|---|---|
| inv_x1 | A | 2.769 fJ | 2.755 fJ |
| inv_x8 | A | 19.52 fJ | 19.45 fJ |
| nand2_x1 | A | 3.796 fJ | 3.782 fJ |
| nand3_x2 | A | 9.190 fJ | 9.155 fJ |
| aoi22_x1 | B1 when A1&!A2&B2 | 7.732 fJ | 7.765 fJ |
| buf_x1 | A | 10.35 fJ | 10.33 fJ |
| mux2_x1 | A1, default group | 14.85 fJ | 14.23 fJ |
| xor2_x1 | B when A | 8.854 fJ | 8.876 fJ |

signoff judges leakage and energy within a factor of 1.35. Our own bound on them is that comparison together with the hand checks above, and nothing tighter. The default group of mux2_x1 holds the larger energy of its two states, which is why it lies 4.4 percent above the one state that signoff simulated.

OpenSTA reads every written library and the merged one without a warning. In run M7 its `report_power` gave a leakage of 3.184995 nW for parity8 and 2.469887 nW for select4. The sum of `cell_leakage_power` over parity8's one buf_x1 and seven xor2_x1 is 0.337101 + 7 × 0.406842 = 3.184995 nW, and over select4's four buf_x1 and four mux2_x1 is 4 × (0.337101 + 0.280371) = 2.469888 nW. For adder4 OpenSTA gave 9.246164 nW against a sum of 7.968258 nW. OpenSTA weighs each `leakage_power` group by the probability that its `when` holds, and in adder4 14 of the 48 inputs of its nand2_x1 and xor2_x1 cells come from nand2_x1 outputs, which are not high half the time (a nand2_x1 whose inputs are high half the time is high three times in four), so the states of those cells are not equally likely. A calculation outside the repository that propagates these probabilities from inputs at one half through each cell's function, and weighs every state's leakage by the product of its pins' probabilities, gave 9.246164 nW for adder4 and the sums above for the other two. In parity8 and select4 every input of a cell is high half the time, so each cell's weighted leakage is its mean.

## Monotonicity

`huceff twin` also walks every `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` table of ours and of the twins along the slew and along the load, and lists in `reports/monotonicity_tt.md` every step to the next larger index where the value falls by more than 0.01 percent of the larger magnitude of the two. These are findings and fail nothing. Power tables are not judged, because internal energy falls with load as the short-circuit current shrinks. In W4 our tables gave 360 findings and the twins' 457, all along the slew and none along the load. With the slew 202 ps of xor2_x1, run CI20 gave 372 of ours, 106 in delay tables and 266 in slew tables, and `reports/monotonicity_tt.md` is that run's. At the smallest loads a slow input lets the output cross its threshold before the input does, so the delay falls and turns negative as the slew grows, as in the inv_x1 finding below.

Run N1 simulated four findings of our tables again with decks of their own at a tenth of our time step and with reltol 1e-4. Each deck gives both points of its finding.

| finding | our table | N1 |
|---|---|---|
| inv_x1 `cell_fall` at 0.5 fF, slew 1075 to 1500 ps | 7.78076 to -5.54285 ps | 7.76746 to -5.55653 ps |
| nand3_x2 A `fall_transition` at 1.418 fF, slew 10 to 23.05 ps | 20.1971 to 19.9188 ps | 20.1957 to 19.9176 ps |
| xor2_x1 B `rise_transition` when !A at 0.5 fF, slew 53.13 to 87.80 ps | 36.7728 to 34.4343 ps | 36.8010 to 34.4602 ps |
| mux2_x1 S `fall_transition` when A0&!A1 at 1.325 fF, slew 282.3 to 466.5 ps | 27.4667 to 27.4620 ps | 27.4659 to 27.4604 ps |

In the first three the fall is 20 to 1000 times the difference between our table and N1, so these are the cells' behaviour. The mux2_x1 finding falls in both runs, but by 0.0047 and 0.0055 ps, only three to five times the 0.0016 ps by which single values moved between the two settings. Findings near the 0.01 percent threshold are therefore within ngspice's scatter and not shown to be the cell's.

## Histograms

`huceff histograms` runs after `signoff run` in `make test`. It bins the error of every delay and slew item of signoff's `arcs` check against the slowest side state that the group allows, and the error of every twin entry of `huceff twin`, by arc class, delay or slew and output edge, into `reports/histograms_tt.md` with PNG plots in `build/histograms/`. The classes come from each arc's sense and its cell's stage count in the netlist. Negative-unate arcs of one-stage cells are single-stage inverting (inv_x1, inv_x8, nand2_x1, nand3_x2 and aoi22_x1), positive-unate arcs are those of buf_x1 and of A0 and A1 of mux2_x1, and non-unate arcs are those of xor2_x1 and S of mux2_x1. An arc outside these classes, a missing or garbled `report.json`, or a delay or slew item without its figures fails the step. H1 binned 312 signoff items and 3920 twin entries, and CI20 the same counts, whose `reports/histograms_tt.md` is committed. The signoff errors lie between -4 and +2 percent, and the twin errors are mostly negative, as our pull-ups with standard-threshold pfets are faster than the twins'.

## Mapping

`scripts/mapping-test` merges the written cells of the corner and lets Yosys map adder4, parity8 and select4 onto them with its default `abc -liberty` script. ABC gets the input drive of inv_x1, the output load and a delay target of 1 ps through `-constr` and `-D`, and OpenSTA times the result with the same drive and load. Each mapped design must equal its source in a SAT proof, and OpenSTA must read it without a warning and report no max slew, max capacitance or max fanout violation.

| run | output load | design | cells | worst arrival |
|---|---|---|---|---|
| M2 | 5 fF | adder4 | 18 inv_x1, 26 nand2_x1, 2 nand3_x2 | 0.5574 ns |
| M2 | 5 fF | parity8 | 8 inv_x1, 15 nand2_x1, 6 nand3_x2 | 0.3545 ns |
| M3 | 50 fF | adder4 | 1 buf_x1, 17 inv_x1, 1 inv_x8, 26 nand2_x1, 2 nand3_x2 | 0.9042 ns |
| M3 | 50 fF | parity8 | 1 buf_x1, 8 inv_x1, 15 nand2_x1, 6 nand3_x2 | 0.7112 ns |
| M5 | 50 fF | adder4 | 5 buf_x1, 12 nand2_x1, 8 xor2_x1 | 0.9544 ns |
| M5 | 50 fF | parity8 | 1 buf_x1, 7 xor2_x1 | 0.7300 ns |
| M5 | 50 fF | select4 | 4 buf_x1, 4 mux2_x1 | 0.5554 ns |

The test loads the outputs with 50 fF, where ABC places inv_x8 on `sum[3]` of adder4 and buffers `cout`. In M3, `sum[3]` arrives at 0.6779 ns with inv_x8 and at 0.7945 ns with inv_x1 in its place. The worst path ends at `cout` through buf_x1, which has no larger size. At 5 fF ABC places neither, and in run M1 inv_x8 on the four `sum` outputs of adder4 made its worst path slower at that load, 0.9731 against 0.9279 ns. ABC places no aoi22_x1 in any run. M2 and M3 mapped onto the first six cells, and M5 onto all eight. With xor2_x1 and mux2_x1, ABC maps parity8 onto xor2_x1 and select4 onto mux2_x1, and it buffers every output of adder4 with buf_x1 rather than drive it from an inverter, so it places no inv_x8. A unit test keeps the six-cell mapping of M3, with its inv_x8, and another the eight-cell mapping of M5.

In run M6, ABC's Liberty mapper stopped without buf_x1 ("ABC failed with status B" in Yosys), and without nand2_x1 it failed an assertion in `&nf` (status 6). Where either cell is missing from the corner's folder, the test therefore requires a row of `signoff/pending` that leaves it out at that corner, and then maps with `abc -g NAND,AOI4` onto nand2_x1, or nand3_x2 with one input doubled, aoi22_x1 and inv_x1. A missing cell that no row leaves out fails the test, and a row of another check, such as `miss:time-step:buf_x1`, does not leave a cell out.

ABC does not keep to `max_capacitance`. In run M4, with 200 fF on the outputs, it placed buf_x1 on every output although its limit is 130 fF, and the test failed on the max capacitance and max slew violations that OpenSTA reported. Our set has no larger buffer, so loads above 130 fF are out of the mapping test's reach.

## Grid and refinement

Refinement starts from each twin's 7 by 7 index. Each round simulates the index, sweeps along three lines per axis at four times the index density and probes the centre of every grid cell, then adds the one point of largest miss over the refinement tolerance of 1 percent or 0.5 ps. Each axis may gain three points over the twin's index, half of the six rounds. When the budget is spent and a probe still misses the specification's limit of 5 percent or 2 ps, up to two more rounds add one point each at the worst such probe. A cell already in `cells/grids.toml` refines from its committed grid, so a fresh refinement removes the cell's entry first. R1 was made before the rounds past the budget existed, and G4 shows that its cells need none.

A default group holds the larger state at each grid point. Where two states change order inside a grid cell, its bilinear interpolation lies above the larger of the interpolated states, and the sweeps and centres need not pass where that gap is largest. Each round and the full check therefore find, from the grid values alone, the largest gap of every grid cell whose four corners have no common largest state, on a mesh of 16 steps per side, and simulate the states there. This crossing probe is a candidate on the axes along which its states change order. The pinned probes of `cells/pinned_probes.toml` are judged in every round and in the full check as well. Past the budget a pinned probe that misses the specification's limit bisects its grid cell on the axes of the cell's crossing, or on both where its table has none there.

| run | cell | candidates after round 1 | after round 6 | largest after round 6, in allowed errors | rounds past the budget | final index |
|---|---|---|---|---|---|---|
| R1 | inv_x1 | 263 | 304 | 4.25 | none needed | 10 by 10 |
| R1 | nand3_x2 | 679 | 659 | 3.36 | none needed | 10 by 10 |
| R2 | aoi22_x1 | 3025 | 2511 | 3.40 | none | 10 by 10 |
| R3 | inv_x8 | 207 | 274 | 6.13 | one, adding the load 476 fF | 10 by 11 |
| R4 | nand2_x1 | 477 | 473 | 3.77 | none | 10 by 10 |
| R4 | buf_x1 | 99 | 52 | 1.88 | none | 10 by 10 |
| R5 | mux2_x1 | 857 | 265 | 2.12 | none | 10 by 10 |
| R5 | xor2_x1 | 851 | 734 | 4.19 | none | 10 by 10 |

R8 refined xor2_x1 again from the grid of R5, whose budget was spent, with the crossings and the pinned probe of `cells/pinned_probes.toml`. In its first round the pinned probe, B/X `rise_transition` at 170 ps and 5.67 fF, was 1.02 of the specification's limit, and the round added the slew 202 ps, the centre of its grid cell. No probe missed the limit in the second round, which left xor2_x1 with 11 slews by 10 loads.

The largest gap need not be the largest error, because each state's own interpolation error adds to it. On the grid of R5, run D1 simulated the grid cell of the pinned probe (122 to 282 ps, 2.68 to 6.20 fF) on a mesh of 16 steps per side, and 4 of its 225 points were past the limit, the largest 1.016 at 172 ps and 5.76 fF, where its crossing probe at 162 ps and 5.76 fF was 0.87 of it. On the grid of R8, run D2 simulated the same 225 points, and the largest was 0.74 of the limit, at 152 ps and 4.44 fF. D2 also simulated 49 points of each of the 13 grid cells where the states of B/X `rise_transition` cross, on a mesh of 8 steps per side, and the largest was 0.884 of the limit, at 101 ps and 0.99 fF. Run D3 did the same for the 16 crossing grid cells of the A1/Y and A2/Y `rise_transition` of aoi22_x1, whose gaps are that cell's largest, and the largest of its 784 points was 0.302 of the limit. The other crossings of xor2_x1 and aoi22_x1 and those of mux2_x1 were not simulated on a mesh.

After its budget, inv_x8 still missed the specification's limit by 1.10 times on `cell_fall` between the loads of 290 and 1036 fF at the slowest slew. R2 gave inv_x8 the same rounds and the same grid before the change of its step limit. aoi22_x1 keeps the twin's largest load of 88.8 fF, and inv_x8 the twin's 1036 fF.

The refinement tolerance is not met within the budget, and `signoff/pending` holds this as `miss:refinement:tolerance`. Runs G4, G5, G7 and G8, the last full checks of each cell, repeated the sweeps and centres on the committed grids and judged every probe of every written table on its own, the conditional and default groups included. G7 and G8 also judged the crossings of the default groups and the pinned probe. The decks of the first four cells have not changed since G4, as their digests in `cells/probes.toml` show.

| run | cell | table probes | over 1 % and 0.5 ps | worst, in allowed errors | largest share of the specification's limit |
|---|---|---|---|---|---|
| G4 | inv_x1 | 972 | 211 | 4.08 | 0.82 |
| G4 | nand3_x2 | 2916 | 401 | 3.28 | 0.67 |
| G4 | inv_x8 | 1044 | 248 | 4.24 | 0.85 |
| G7 | aoi22_x1 | 15577 | 1606 | 3.27 | 0.65 |
| G5 | nand2_x1 | 1944 | 318 | 3.70 | 0.74 |
| G5 | buf_x1 | 972 | 48 | 1.87 | 0.37 |
| G7 | mux2_x1 | 8807 | 114 | 1.61 | 0.33 |
| G8 | xor2_x1 | 6314 | 600 | 4.05 | 0.91 |

G7 and G8 simulated 25 crossings of aoi22_x1, 59 of mux2_x1 and 49 of xor2_x1, and the largest of each cell was 0.34, 0.17 and 0.91 of the specification's limit. In G8 the pinned probe was 0.56 of the limit.

The worst probes of nand3_x2 lie on the load sweeps between 92 and 260 fF, where cell_rise bends by 3.3 percent. Those of inv_x1 are cell centres between 0.65 and 1.5 ns of slew and 25 and 68 fF of load. The worst of inv_x8 is the `cell_fall` centre at 202 ps and 59 fF, and that of aoi22_x1 the B1 `cell_fall` centre at 863 ps and 26.6 fF in the state A2 and B2 high. The worst of nand2_x1 is the A `cell_fall` centre at 863 ps and 43.7 fF, and that of buf_x1 the `cell_fall` centre at 87.8 ps and 0.69 fF. The worst of mux2_x1 is the A0 `cell_rise` centre at 87.8 ps and 0.91 fF with A1 high and S low, and that of xor2_x1 the crossing of the B `rise_transition` default group at 103 ps and 1.12 fF.

### Probe sample

G4 wrote `cells/probes.toml`, G5 added the entries of nand2_x1 and buf_x1, and G7 and G8 rewrote those of aoi22_x1, mux2_x1 and xor2_x1, whose samples now hold crossings. Per table it holds the four probes of largest share of the specification's limit and the centre of the last slew and load interval, with the index it was drawn on and the digest of the cell's netlist, deck templates, model files and rendered decks. CI simulates this sample afresh with `huceff char --check-probes` and judges it through the table lookup. In runs P8 and CI2 each cell's largest share was the one G4 had seen, and in P9, P10 and P12 each cell had the share of its full check. The table gives the sample of P12, which also judged the pinned probe at 0.563 of the limit (119.107 ps simulated against 122.461 ps interpolated).

| cell | tables | probes | points simulated | largest share |
|---|---|---|---|---|
| inv_x1 | 4 | 19 | 16 | 0.817 |
| nand3_x2 | 12 | 51 | 45 | 0.667 |
| inv_x8 | 4 | 20 | 15 | 0.847 |
| aoi22_x1 | 64 | 320 | 241 | 0.654 |
| nand2_x1 | 8 | 36 | 32 | 0.739 |
| buf_x1 | 4 | 20 | 18 | 0.374 |
| mux2_x1 | 36 | 180 | 121 | 0.334 |
| xor2_x1 | 24 | 117 | 83 | 0.906 |

The probe check took 66.5 s on two workers in CI2 and 82.2 s with six cells in CI3, against our own budget of 3 minutes for that step, and 32.1 s on eight in P8. The full check G4 took 611.3 s on four workers, and CI0 spent 1293.9 s on it on two.

## Time step study

Runs T1, T2, T3 and T5 repeated the cells with the time step limit halved and were compared with the results of the main run on the same index points.

| run | cell | values compared | largest change | where |
|---|---|---|---|---|
| T1 | inv_x1 | 400 | 0.088 % | A-Y fall delay at 1.5 ns and 0.5 fF |
| T1 | nand3_x2 | 1200 | 0.098 % | C-Y rise delay at 10 ps and 91.7 fF |
| T2 | inv_x8 | 440 | 0.1002 % | A-Y fall delay at 651 ps and 0.5 fF, 3.862 against 3.858 ps |
| T2 | aoi22_x1 | 4800 | 0.058 % | A1-Y fall delay when A2 high and B1 B2 low, at 23 ps and 0.5 fF |
| T3 | nand2_x1 | 800 | 0.046 % | B-Y rise delay at 10 ps and 167 fF |
| T3 | buf_x1 | 400 | 0.151 % | A-X rise slew at 122 ps and 0.5 fF, 13.066 against 13.047 ps |
| T5 | mux2_x1 | 3600 | 0.084 % | S-X rise slew when A0 high and A1 low, at 1.5 ns and 0.5 fF |
| T5 | xor2_x1 | 2400 | 0.115 % | A-X rise slew when B low, at 122 ps and 0.5 fF, 26.711 against 26.680 ps |
| T8 | xor2_x1 | 1760 | 0.115 % | the same point as T5, on the grid of R8 |

The change of inv_x8 lies at our own bound of 0.1 percent, on a delay of 3.9 ps at the slowest slew and the smallest load, and `signoff/pending` holds it as `miss:time-step:inv_x8`. On commit 1ac2109, before the step limit followed the drive, T2 moved the fall slew of inv_x8 at 651 ps and 1036 fF by 0.42 percent. On commit 34dd828, with the estimate divided by half the drive, it moved the fall delay at 23 ps and 1036 fF by 0.12 percent. A coarser step was not studied.

T8 compared the delays and slews of the grid of R8, whose new slew of 202 ps moved by 0.104 percent at most. The changes of buf_x1 and xor2_x1 are over our bound, and `signoff/pending` holds them as `miss:time-step:buf_x1` and `miss:time-step:xor2_x1`. Both lie on the output's rise slew at the smallest load and slews from 122 to 466 ps. Run X1 simulated one such point, at 202 ps and 0.5 fF, with step limits of 0.226, 0.175, 0.113, 0.0875, 0.05, 0.025 and 0.01 ps. The slew moved between 15.149 and 15.184 ps with no trend towards the finest step, while with reltol 1e-4 it stayed within 15.176 to 15.182 ps at three of those limits. The change is therefore the scatter of ngspice's default reltol of 0.001 rather than an unresolved edge. In run T4 an output edge estimate without the ramp's share gave buf_x1 a finer step at these points, and halving that step moved the same slew by 0.22 percent, so that change was not kept.

## Decks without reset

Until commit f570958 each point set parameters with `alterparam` and then ran `reset` before its `tran`. Now the points set the sources and the load with `alter` alone. Between runs B1 and A2, 801 of 8484 written values changed in their sixth digit, 795 of them by one unit, and the largest change was 0.0018 percent (inv_x8 `cell_fall` at 1.075 ns and 1.79 fF, -3.28358 against -3.28364 ps). Nearly all of these changes come from the ramp's end, which the old decks summed from a six-digit ramp. Every "Initial Transient Solution" in the logs of A2 equals that of B1, so the first point after a change of side state starts from the same operating point as with `reset`. The two J4 runs gave the same values as B1 and A2, although their chunks differed.

| cell | median per point, P1 | median per point, P2 | CPU time, P1 | CPU time, P2 |
|---|---|---|---|---|
| inv_x1 | 0.057 s | 0.042 s | 17.6 s | 14.5 s |
| nand3_x2 | 0.180 s | 0.142 s | 135.4 s | 114.3 s |
| inv_x8 | 0.361 s | 0.352 s | 93.7 s | 90.1 s |
| aoi22_x1 | 0.232 s | 0.180 s | 644.2 s | 513.3 s |

P1 and P2 ran at the same time on two cores of one machine and saw the same background. The whole runs at two workers used 13 percent less CPU time with the new decks (930 and 961 s in B1 and B2, 820 and 827 s in A1 and A2). inv_x8 gains least, because its finer step makes `tran` nearly all of each point.

## Cost

The cost of a point is the time between two result lines of one session. The model load is the time to the first result line less a median point. A run cuts each cell's points into chunks, one ngspice session each. It cuts the cell whose chunk is longest again and again while each chunk keeps points for at least twice the model load, up to twice as many chunks as workers or the number of cells plus the number of workers, whichever is more, and it keeps the split with the shortest estimated wall time on the run's workers.

| run | cell | points | median per point | largest per point | jobs |
|---|---|---|---|---|---|
| CI2 | inv_x1 | 200 | 0.068 s | 0.161 s | one of 25.5 s |
| CI2 | nand3_x2 | 600 | 0.248 s | 0.958 s | one of 199.2 s |
| CI2 | inv_x8 | 220 | 0.513 s | 1.573 s | one of 141.0 s |
| CI2 | aoi22_x1 | 2400 | 0.205 s | 0.796 s | two of 295.3 s and 312.6 s |
| C4 | inv_x1 | 200 | 0.051 s | 0.242 s | one of 23.9 s |
| C4 | nand3_x2 | 600 | 0.213 s | 1.005 s | two of 84.9 s and 88.1 s |
| C4 | inv_x8 | 220 | 0.441 s | 1.516 s | one of 115.3 s |
| C4 | aoi22_x1 | 2400 | 0.190 s | 0.969 s | four of 151.5 s to 162.2 s |
| CI3 | inv_x1 | 200 | 0.067 s | 0.317 s | one of 26.6 s |
| CI3 | nand3_x2 | 600 | 0.237 s | 1.143 s | one of 189.4 s |
| CI3 | inv_x8 | 220 | 0.511 s | 1.948 s | one of 146.0 s |
| CI3 | aoi22_x1 | 2400 | 0.238 s | 1.397 s | two of 360.5 s and 363.8 s |
| CI3 | nand2_x1 | 400 | 0.107 s | 0.333 s | one of 60.3 s |
| CI3 | buf_x1 | 200 | 0.222 s | 1.722 s | one of 77.3 s |
| P3 | nand2_x1 | 400 | 0.116 s | 0.371 s | one of 62.8 s |
| P3 | buf_x1 | 200 | 0.195 s | 1.312 s | one of 62.1 s |
| P4 | mux2_x1 | 1200 | 0.749 s | 6.085 s | one of 1324.2 s |
| P4 | xor2_x1 | 800 | 0.556 s | 4.471 s | one of 657.7 s |

The costs of aoi22_x1 include its 107 points that ran a second time. C4 characterised the four cells in 271.3 s on four workers, and "CI on 2 cores" gives the time on two. The model load took a median of 10.9 s in CI2 and 6.9 s in C4.

The characterisation step of CI has 14 minutes on two cores for the eight cells of the plan. The six first cells take 10.5 minutes of it in CI3, and mux2_x1 and xor2_x1 alone cost 33 minutes of one core in P4. Their points are dear because the step follows the internal edge, about 0.27 ps at fast slews, while the stop follows the slow output edge at large loads, so that the stop time of a mux2_x1 point in C8 spans 5794 step limits on average and up to 25472, against 1606 and 3550 for inv_x1. In run P4, 32 rise points of xor2_x1 at its largest load of 76.9 fF ran a second time with twice the stop time, as the two series pfets of its pull-up come close to the 12 kOhm of the estimate.

The leakage sessions run after the transients, one per cell on the same workers. In E2 each took 7.6 to 9.3 s, nearly all of it the model load, as the 46 operating points of the eight cells are cheap.

P13 and P14 ran xor2_x1 on the grids of R5 and R8 side by side on one core each, and their medians were 0.637 and 0.613 s per point, so the slew that R8 added did not raise the cost of a point. The medians of inv_x8, aoi22_x1, buf_x1, mux2_x1 and xor2_x1 cost over our own budget of 0.15 s per point, on which the CI time budget rests, and `signoff/pending` holds this as `miss:cost:point-seconds`. The cost model of `huceff char` puts an inv_x8 point at 0.25 s, below its median in every run above, so the estimated wall time of a split can be short for that cell.

## Fault builds

signoff builds each C++ fault in a copy of the project. The copy builds in `build-fault/` at the copy's root, at the depth of `build/`. The ccache launcher in `cmake/ccache.cmake` takes the source root as its base folder and leaves the locale out of the hash, so the copy reuses the main build's objects and compiles only the patched file and `tests/unit/source_dir.cpp`. The locale matters because signoff gives its fault builds `LC_CTYPE=C.UTF-8` when it starts without a locale, as under CI's empty environment, while the main build then has none. `tests/faults/build-fault` prints the hits of each build, and `make test` prints these lines after signoff (step `fault-builds`).

| run | faults check | nand3_x2 build | lookup test, clean copy | lookup test, fault |
|---|---|---|---|---|
| F0 | 266 s | 1 of 29 hits | 0 of 11 hits | 9 of 11 hits |
| F1 | 35 s | 28 of 29 hits | 11 of 12 hits | 10 of 12 hits |

In CI2 the faults check took 20 s of the signoff step. The nand3_x2 fault build hit ccache on 32 of its 33 compiles and the two lookup test builds on 12 and 11 of 13, the misses being each fault's patched file and each lookup copy's `tests/unit/source_dir.cpp`.

The aoi22_x1 fault needs no build. Its patch doubles the length of the nfet gated by A1 in `cells/aoi22_x1.sp`, and signoff simulates the changed netlist against our unchanged tables.

## Pin capacitance from the model cards

The gate charge of inv_x1 over one swing can be estimated from the model cards of the combined tt models. The nfet has toxe 4.148 nm (8.33 fF/um²), the pfet 4.23 nm (8.16 fF/um²). With the channel width and length reduced by `wint` and `dlc`, the channel areas give 0.66 fF for the nfet (0.606 by 0.130 um) and 1.26 fF for the pfet (0.985 by 0.156 um). The overlap capacitances `cgso` and `cgdo` add 0.32 fF for the nfet and 0.11 fF for the pfet. The sum is 2.34 fF against 2.143 fF from run C4, a ratio of 0.92. A factor of 2 or a rise and fall exchange would show. inv_x8 has eight such pairs, and its 17.14 fF in C4 is 8.0 times inv_x1's.

S of mux2_x1 drives the select inverter and two gates of the branches. Run X2 swung S once up and once down at a slew of 0.2 ns, with the output at 0.5 fF, in each of the four states of A0 and A1, and integrated the current of its source over each swing.

| A0 A1 | rise | fall |
|---|---|---|
| 0 0 | 2.083 fF | 2.066 fF |
| 0 1 | 2.180 fF | 2.167 fF |
| 1 0 | 2.075 fF | 2.060 fF |
| 1 1 | 2.076 fF | 2.076 fF |

Our `rise_capacitance` and `fall_capacitance` of S, the largest over its two sensitising states, are 2.179 and 2.169 fF from C8. They match the largest of X2 to 0.1 percent. The states 00 and 11, which we do not simulate for S, draw less.

## CI on 2 cores

CI0, CI2, CI3, CI6 and CI11 ran `.ci/run` on fresh clones limited to two cores, with an empty home folder so that ccache started empty. Each ended with `SIGNOFF PASS`. During CI0, CI3, CI6 and CI11 other runs used the other cores, and during CI2 the machine was quieter. CI0 and CI2 characterised four cells, CI3 six and CI6 and CI11 all eight. CI11 ran on commit c8eaf51 on cores 2 and 3, with leakage, internal energy and the histogram step. In CI6 one unit test failed (`TwinKit.EachTwinAgainstItselfIsExact`, since fixed), so that run failed, and its other steps ran as usual.

| step | CI0 | CI2 | CI3 | CI6 | CI11 |
|---|---|---|---|---|
| install-deps, require-tools, configure | 7.7 s | 1.5 s | 1.2 s | 1.4 s | 1.3 s |
| build (ccache empty) | 251.3 s | 327.8 s | 273.1 s | 318.5 s | 377.2 s |
| unit-tests | 23.1 s | 67.7 s | 75.2 s | 76.9 s | 104.9 s |
| characterise | 468.4 s | 494.9 s | 627.9 s | 1499.7 s | 1742.5 s |
| grid check | 1293.9 s (refinement-check, every probe) | 66.5 s (probe-check, the sample) | 82.2 s (probe-check, the sample) | 150.6 s (probe-check, the sample) | 151.3 s (probe-check, the sample) |
| twin, mapping and histograms | 1.3 s | 1.9 s | 2.2 s | 2.3 s | 3.4 s |
| signoff | 267.9 s (faults 261 s) | 27.4 s (faults 20 s) | 32.9 s (faults 22 s) | 34.0 s (faults 22 s) | 38.8 s |
| total | 38.6 minutes | 16.5 minutes | 18.3 minutes | 34.7 minutes | 40.3 minutes |

Every run stays inside the 60 minutes of the CI limit. In CI11 the flow run and the builds of other work shared the machine's other cores. In CI6 the characterisation took 25 minutes against our own 14, because mux2_x1 ran as one chunk of 1311.3 s on one worker while the other worker took the other seven cells. The cost model of `huceff char` counts devices but not stages, so it prices a mux2_x1 point at 0.20 s against its 0.726 s median there.
