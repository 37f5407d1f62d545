# huceff

huceff is a stage-delay calculator for NLDM libraries with effective-capacitance loads. One C++17 library serves two programs. The characteriser runs ngspice on our own sky130 cells and writes Liberty. The calculator reads Liberty, a gate-level Verilog netlist, SPEF and a small SDC, reduces each net to a pi model, finds one effective capacitance per stage and propagates arrival times and slews.

Both halves are checked against transistor-level ngspice runs, the kit's shipped tables and OpenSTA reading the same files. The question behind the work is whether one lookup-plus-Ceff pass holds against transistor-level paths on resistive nets. Every number in a model or a report comes from our own ngspice runs. No table is copied from a shipped library, and a failed run never gets a default.

## Design

`huceff char` renders ngspice decks from `templates/` for the cells in `cells/` and runs them in a pool of workers. Each cell's delay, slew and internal energy tables, its pin capacitances and its leakage per input state are written to one Liberty file per corner, with the header items taken from the kit's Liberty for that corner. `huceff twin` compares our tables with those of each cell's twin in the kit, and `signoff run` compares them with fresh ngspice runs on and off the grid.

```
kit Liberty header ──┐
cells/*.sp + cells.toml ─► huceff char ─► build/lib/<corner>/<cell>.lib ─► signoff run
templates/*.sp ──────┘                               │
                                                     └─► huceff twin (median against the twins)

netlist.v + design.spef + design.sdc + *.lib ─► huceff time ─► stage report, SDF
```

On the calculator side `huceff time` reads the written libraries with a netlist, its SPEF and SDC. Its stage delays are compared with an ngspice run of the same path and with OpenSTA reading the same files.

## Set-up and use

Two commands do all the work. Both install the missing apt packages of the build (through `sudo` when not run as root), check the tools below and build with CMake into `build/`.

| command | what it does after the build |
|---|---|
| `make` | characterises the cells at tt into `build/lib/tt_025C_1v80/`, lists the written files, prints the twin medians and writes the monotonicity findings of our and the twins' tables to `reports/monotonicity_tt.md` |
| `make test` | runs the unit tests (the lookup and the seed's and2_0 figure beside OpenSTA among them), characterises afresh on the committed grid, simulates the committed probe sample and the pinned probes of every cell afresh and judges each probe against the specification's limit, compares with the twins, maps three small designs (an adder, a parity tree and a select) onto our cells with Yosys's default `abc -liberty` script for the input drive and output load that OpenSTA times them with, proves them equal to their source and times them with OpenSTA, compares the total capacitance and the pi model of every net of the routed fixture `tests/fixtures/accumulator/` between `huceff net` and OpenSTA (`scripts/net-check`), runs `signoff run signoff/huceff_sky130.toml`, bins the errors of signoff's delay and slew items and of the twin comparison per arc class into `reports/histograms_tt.md` (plots in `build/histograms/`), prints the ccache hits of its fault builds and prints `signoff/pending`, failing when a row names an accuracy check |

`make test` runs every step after the build even after one fails, and it fails if any step failed. When the build fails, no other step runs. `make test` then prints `signoff/pending` as the file stands and fails, because the check of its accuracy rows needs the built `huceff`. Each step prints its wall time. `JOBS` sets the parallel jobs of the build and of the characterisation, and it defaults to the number of cores. CI runs `.ci/run`, which calls `make test` with an empty home folder.

The machine must have these tools, which the build does not install:

| tool | use |
|---|---|
| ngspice 45 | characterisation and transistor-level path runs |
| OpenSTA (`sta`) | reading our Liberty, timing the mapped designs and the seed's and2_0 arc |
| Yosys with ABC | mapping the test designs onto our cells |
| `signoff` | the project's sign-off command |
| sky130A under `$PDK_ROOT` | models, twin netlists, Liberty headers and LEF, and the shipped tt Liberty of the seed's figure |
| the flow's platforms under `$FLOW_HOME` | the reader test, which reads every Liberty file of the kits and the flow beside OpenSTA's list of the files it refuses |

Only a last `signoff` line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that only items listed in `signoff/pending` failed.

## Table lookup

`huceff lookup` looks one arc's table up at an input slew and a load, given in the library's own time and capacitance units. It prints the value, the four table entries with their weights and a flag per axis that says whether the point lay below or above the index.

The lookup maps the slew and the load onto the table's own variables, so a template with `variable_1 : total_output_net_capacitance` is read as well as the usual order. It interpolates bilinearly inside the index and extrapolates linearly from the edge interval outside it. An axis of one point is constant, a one-dimensional table is looked up on its variable alone, and a `scalar` table gives its single value.

```
huceff lookup LIB CELL --from PIN --to PIN --table cell_rise --slew S --load C [--when COND]
```

On our test table `tests/cases/nldm/four_corners.lib`, a point a quarter into the first interval of each axis gives the following.

```
$ huceff lookup tests/cases/nldm/four_corners.lib usual --from A --to Y --table cell_rise --slew 0.15 --load 0.003
usual A to Y cell_rise (slew_by_load, tests/cases/nldm/four_corners.lib:25)
slew 0.15 (1ns), load 0.003 (1pf)
value 0.1203125
entry index_1[0] = 0.1, index_2[0] = 0.002: value 0.1, weight 0.562500
entry index_1[0] = 0.1, index_2[1] = 0.006: value 0.15, weight 0.187500
entry index_1[1] = 0.3, index_2[0] = 0.002: value 0.13, weight 0.187500
entry index_1[1] = 0.3, index_2[1] = 0.006: value 0.185, weight 0.062500
extrapolation: slew none, load none
```

On the kit's tt Liberty, read where it lies, the `cell_rise` of `sky130_fd_sc_hd__and2_0` from A to X at 0.0716 ns and 0.0100 pF is 0.1906 ns. The unit test `SeedFigure.OpenStaMatchesHuceffOnTheArc` runs `sta/arc_figures.tcl` on `tests/cases/seed/` and compares OpenSTA's delay and slew of both edges of this arc with ours to 0.0001 ns.

An arc with several timing groups takes the group without `when`, or the first one whose `when` holds in the same states as `--when` (so `--when 'A&B'` finds a group written `B&A`). The reader refuses two timing groups of one pin, related pin, timing type and sense whose conditions hold in the same states, however written, and names both places. Where groups without `when` differ in timing type or sense, the lookup refuses the arc and names each group's type and place. A missing cell, pin, arc, table or condition is an error that names it, and so are a library without `time_unit` or `capacitive_load_unit`, a NaN or negative slew or load, a value that is not finite, an index that is not strictly increasing and a value count that does not match the indexes, each with the table's file and line.

`make benchmark` times the lookup and compares the whole-process time of our Liberty reader with OpenSTA's. `doc/performance.md` gives the figures.

## Nets

`huceff net` reads a SPEF file with the Liberty files of its cells and prints, for every net, its wire and pin capacitance, the moments y1 to y3 of its driving-point admittance, its pi model and the Elmore delay to each receiver, in the SPEF's units. `doc/interconnect.md` describes the reader, the network and the checks.

```
huceff net SPEF --lib LIB... [--net NAME] [--edge rise|fall] [--against STA_PRINTOUT] [--against-pi STA_PRINTOUT]
```

## Grids and the probe sample

The grids in `cells/grids.toml` come from `huceff char --refine`, which starts from each twin's index and adds points where the refinement sweep misses. The full grid check `huceff char --check-grid all` repeats that sweep on the committed grids, judges every probe against the specification's limit and writes a probe sample of each checked cell to `cells/probes.toml`. Per table the sample holds the four probes of largest share of the limit and the centre of the last slew and load interval. Each cell's entry also holds the index it was drawn on and a SHA-256 digest of the netlist, the transient deck templates (`chunk.sp`, `point.sp` and `spiceinit`, not the leakage deck), the model file with its section, every file that section reaches through `.include`, `.inc` and `.lib` lines, and the rendered decks of every grid point, which carry each point's time step and stop time.

A default group holds the largest state at each grid point, so where two states change order inside a grid cell, its interpolation lies above the larger interpolated state. The sweeps and centres need not pass the place where that gap is largest. In every grid cell whose four corners have no common largest state, the refinement and the full check therefore find the largest gap on a mesh of 16 steps per side, from the grid values alone, and simulate the states there as one more probe of the default group (a crossing). The refinement adds a crossing's slew, load or both, along the axes on which its states change order.

`cells/pinned_probes.toml` holds points where an earlier check missed the specification's limit. No grid check rewrites it. The refinement, the full check and the probe check below simulate and judge every pinned probe, and past its budget the refinement bisects the grid cell of a pinned probe that misses, on the axes of the cell's crossing or on both.

`make test` runs `huceff char --check-probes`, which simulates the sample afresh and judges each probe through the table lookup on the grid values of the last characterisation run. It also simulates and judges the pinned probes. It fails, naming the cell, when the cell has no entry or when the entry's index or digest differs from the cell's now. A change of grid, deck, models or netlist therefore needs a new full check, whose `cells/probes.toml` is committed with the change. The probe sessions run in `build/char/<corner>/probes/`, apart from the cells' job folders.

## Results

Each run writes its Liberty to `build/lib/<corner>/<cell>.lib` and keeps the ngspice decks and logs in `build/char/<corner>/<cell>/`. Numbers are written at six significant digits, as in the kit's Liberty, and the grid's index values carry no more digits than that, so the written index is the simulated one. Each output pin has `max_capacitance` at the largest load characterised, and every pin has `max_transition` at the largest slew of the index. An arc with several side states, as in aoi22_x1, has one `timing` group per state with `when` and `sdf_cond`, and a default group without `when` that holds the largest delay and slew over the states at each table point.

The mapping test merges the written cells of a corner into `build/lib/<corner>/merged/huceff_<corner>.lib` with `huceff merge`, as flows merge their libraries for Yosys. ABC's Liberty mapper needs nand2_x1 and buf_x1. Where either is missing from a corner's folder and a row of `signoff/pending` leaves it out (`plan:cells:CELL`, or `huceff_sky130:liberty:CELL/CORNER/present` for a cell whose model misses), the test maps with `abc -g` over the gates present instead, and otherwise it fails. `huceff pending --absent CELL --corner CORNER` names such a row. Signoff does not read the merged file. Short reports (medians, histograms, findings) go to `reports/`, and the mapped designs with their Yosys and OpenSTA logs go to `build/mapping/`.

The characterisation results and the runs that produced them are described in `doc/characterisation.md`.

## Repository layout

| path | contents |
|---|---|
| `src/liberty/` | flex/bison Liberty reader, library model, Boolean functions and when conditions, Liberty writer, library merge |
| `src/nldm/` | table lookup and arc selection |
| `src/char/` | deck rendering, worker pool, measurement reader, run steps, grid refinement, staging, twin comparison |
| `src/kit/` | readers for the kit's SPICE and LEF, and the device comparison with a twin |
| `src/checks/` | the pending list reader and its accuracy rule |
| `src/common/` | text and number helpers shared by every part |
| `src/app/` | the `huceff` command and its subcommands |
| `templates/` | ngspice deck templates |
| `cells/` | our cell netlists (`<cell>.sp`), `cells.toml`, the committed grids `grids.toml`, their probe sample `probes.toml` and the pinned probes `pinned_probes.toml` |
| `lib/` | small committed Liberty samples, each marked as generated and by which command |
| `sta/` | Tcl scripts for OpenSTA |
| `scripts/` | package set-up, tool check, step timer and the mapping test |
| `signoff/` | `huceff_sky130.toml`, the locked `huceff_sky130.limits.toml`, `pending` |
| `tests/unit/` | GoogleTest suites |
| `tests/bench/` | Google Benchmark timings, run by `make benchmark` |
| `tests/cases/` | inputs we write ourselves (nets, paths, SDC, garbled files, mapping designs) |
| `tests/fixtures/` | files taken from elsewhere (none from the kit's Liberty) |
| `tests/faults/` | deliberate test bugs as patches |
| `doc/` | design notes and results with the run that made them |
| `reports/` | short generated reports |
| `.ci/run` | the CI entry, calling `make test` |

The SPEF reader, RC reduction, Ceff, timing and path parts of the design are not built yet. `signoff/pending` lists each of them.

Kit files are read where they lie under `$PDK_ROOT` and are never copied into the repository.
