# Performance of the table lookup and the Liberty and SPEF readers

## Design

We time two things, the table lookup `huceff::nldm::Lookup` and the whole `huceff liberty read` process against OpenSTA reading the same file. Both are benchmarks and not timed tests. They print figures and fail only when a command fails, a tool or file is missing, or the arguments are wrong, never because a figure is slow. `make benchmark` builds the project and runs both, and `make test` runs neither.

### Lookup benchmark

`build/bin/lookup_benchmark` is built from `tests/bench/lookup_benchmark.cpp` with Google Benchmark. It builds square tables of 7 and 20 points per axis in code. The slew index runs geometrically from 0.01 to 1.5 and the load index from 0.0005 to 0.5, and the values come from a smooth function that rises in both. No table is taken from a kit library.

| benchmark | what one iteration does |
|---|---|
| `lookup_at/size:N` | one `Lookup::at(slew, load)` on the N x N table, its result passed to `benchmark::DoNotOptimize` |
| `lookup_construct/size:N` | one `Lookup` built from the N x N table, which checks the table |

The points of `lookup_at` are 4096 pairs drawn once from a fixed seed, log-uniform from 0.8 times the first to 1.2 times the last index point of each axis. They fall into every interval of the geometric index, and a few fall outside and extrapolate. Each iteration takes the next pair, so the branch predictor does not see one point. Each benchmark runs five times, and we quote the median of the five.

The Debian build of Google Benchmark prints "Library was built as DEBUG". The warning is about the benchmark library itself, and our code is built as Release.

### Reader comparison

`scripts/read-benchmark [RUNS]` times the two commands below on `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (12.8 MB), read where it lies. The Tcl file holds only `read_liberty FILE` and is written to a temporary folder that the script removes.

| side | command |
|---|---|
| huceff | `build/bin/huceff liberty read FILE` |
| OpenSTA | `sta -no_init -no_splash -exit TCL` |

Each side is a whole process, so start-up, reading, building the library model and exit all count. The script first runs each command once untimed. It then runs RUNS pairs (15 by default), with huceff first in odd pairs and sta first in even ones. The clock is bash's `EPOCHREALTIME`, which has microsecond resolution and starts no process inside the timed span. For each pair the script prints both wall times and the ratio of sta time to huceff time, and at the end the median of each time and the median ratio. A non-zero exit of either command stops the script with exit status 1 and shows that command's output. A missing `huceff`, `sta` or library file also gives status 1, and a RUNS below 1 or not a number gives the usage message and status 2.

## Reader changes

We profiled `huceff liberty read` on the tt file with `perf record` and `valgrind --tool=callgrind` and kept three changes in `src/liberty/`.

1. The scanner never backs up. Flex then drops the bookkeeping of the last accepting state from its inner loop, which runs once per byte. Rules for a lone backslash, an unterminated comment or string, a word or number followed by an open bracket, and `e+` without digits were added for this. They hand back the same tokens and errors as the rules before (`flex -b` reports no backing up).
2. The numbers of an `index_N` or `values` string are parsed in one pass. `std::from_chars` runs from each entry, and the entry is whole when it stops at a comma, a blank or the end. Before, each entry was delimited first, trimmed and then parsed, and the commas were counted to size the vector. The numbers now gather in a scratch vector that keeps its capacity, and each table takes one exact copy.
3. The parser collects the attributes and child groups of each open group in a vector per depth and moves them into the group when it closes. Each group then holds them in one allocation of the exact size, and the vectors no longer grow step by step.

The tree, the model, the error messages and their places are unchanged. All 64 tests of `build/bin/unit_tests --gtest_filter='Liberty*'` pass, and `huceff liberty roundtrip` on the tt file reports 0 differences. We also dumped the tree, the tables and the errors of the reader before and after the changes with a driver kept outside the repository, for the 813 Liberty files under `$PDK_ROOT`, the 9 files of `tests/cases/liberty` and 20 000 generated small inputs, most of them malformed. The dumps were identical.

We also tried counting the commas with `memchr` instead of `std::count`. It saved a little, and change 2 then made the count unnecessary. The linear search for a cell defined twice, together with all other work of `build_library` outside the cells, takes 0.2 percent of the instructions of run V1 for the 428 cells of the tt file, so we left it.

What remains is mostly the cost of the data model. Every `Location` holds its own copy of the file name and every attribute value its own string, so a read makes several hundred thousand small heap blocks and frees them again. Run P1 below puts 29 percent of the samples in the C library, mostly `malloc` and `free`, 16 percent in the kernel, mostly handling page faults, 20 percent in the scanner, 10 percent in `std::from_chars` and 7 percent in the parser.

## Results

All runs were made on one machine with 8 cores (Intel Xeon at 2.0 GHz, a virtual machine), with gcc 12.4 at `-O3`, Google Benchmark 1.9.1 and OpenSTA 3.1.0. Builds and ngspice jobs of our own shared the machine during every run but M1, which ran on an otherwise idle machine.

| run | command | reader |
|---|---|---|
| B1 | `scripts/read-benchmark 41` | before the changes |
| A1 | `scripts/read-benchmark 41` | after the changes |
| M1 | `make benchmark` | after the changes |
| V0 | `valgrind --tool=callgrind build/bin/huceff liberty read FILE` | before the changes |
| V1 | the same as V0 | after the changes |
| V2 | the same as V0 | on commit 72ed87f, with the checks of the first cells' review |
| V3 | the same as V0 | on commit db6559e, with the checks of the four cells' review |
| H0 | `valgrind build/bin/huceff liberty read FILE` | before the changes |
| H1 | the same as H0 | after the changes |
| P1 | `perf record -F 20000 build/bin/huceff liberty read FILE` | after the changes |

| figure | value | run |
|---|---|---|
| `Lookup::at` on 7x7, median ns per call | 120 | M1 |
| `Lookup::at` on 20x20, median ns per call | 163 | M1 |
| `Lookup` construction from 7x7, median ns | 632 | M1 |
| `Lookup` construction from 20x20, median ns | 1096 | M1 |
| median ratio sta / huceff over 41 pairs, before | 2.11 | B1 |
| median ratio sta / huceff over 41 pairs, after | 2.44 | A1 |
| median ratio sta / huceff over 15 pairs, after | 2.49 | M1 |
| instructions of one `huceff liberty read`, before | 896 million | V0 |
| instructions of one `huceff liberty read`, after | 717 million | V1 |
| instructions of one `huceff liberty read`, with the later checks | 735 million | V2 |
| instructions of one `huceff liberty read`, with the checks of units, places, enumerations and repeated arcs | 759 million | V3 |
| heap allocations of one `huceff liberty read`, before | 488 254 | H0 |
| heap allocations of one `huceff liberty read`, after | 439 202 | H1 |

We aim for our reader to be at least twice as fast as OpenSTA's on this file. The median ratio met that aim in runs A1 and M1, and narrowly in B1 before the reader changes.

The instruction and allocation counts do not depend on other load, and they show the changes removing a fifth of the instructions. The later checks of index numbers, group levels, repeated attributes and the pin names of expressions add 2.5 percent (V2). The checks of units, attribute places, enumerated values, related pins, sdf_cond and repeated arcs add 3.3 percent more (V3). The wall times do depend on it. Within M1 the five repetitions of `lookup_at` on 20x20 have a coefficient of variation of 14 percent, and those of `lookup_construct` 16 to 23 percent. Before M1, with points drawn from another seed, ten runs of `lookup_benchmark` gave medians of `lookup_at` from 120 to 215 ns on 20x20. Four 15-pair runs of `scripts/read-benchmark` before M1, two before and two after the reader changes, gave median ratios from 2.08 to 2.36. A single lookup figure above may be off by up to a factor of two, and a single median ratio by about a tenth.

## SPEF reading

With the build of commit 19fd512, we timed the SPEF reading. The routed accumulator of `tests/fixtures/accumulator/` holds 175 nets in 95 kB of SPEF, and no larger SPEF is on this machine. We timed whole processes in pairs, A and B in turn, each pinned to core 4, with one warm-up run and 15 counted pairs each. With the SPEF, A is `huceff net tests/fixtures/accumulator/6_final.spef --lib FILE` with the tt file, which reads the Liberty and the SPEF and prints the moments and pi model of every net, and B is `sta -no_init -no_splash -exit TCL` with a Tcl file that reads the same Liberty, the fixture's Verilog, links and runs `read_spef`. Without the SPEF, A is `huceff liberty read FILE` and B the same Tcl file without `read_spef`.

| run | pairs | huceff median | sta median | median ratio huceff / sta |
|---|---|---|---|---|
| SP1, with the SPEF | 15 | 0.380 s | 0.838 s | 0.459 |
| SP2, without the SPEF | 15 | 0.368 s | 0.819 s | 0.471 |

Reading the 12.8 MB Liberty file takes nearly all of both processes. The SPEF adds 0.012 s to ours and 0.019 s to OpenSTA's at the medians, less than the spread of either run, so this fixture cannot rank the two SPEF readers.

## What the runs did not control

- Other load on the machine, and the host under the virtual machine, which changed the speed from run to run as shown above.
- The file cache. The untimed first run brings the tt file into the page cache, but nothing keeps it there and no run dropped the cache.
- The CPU frequency and the core each process ran on.
- The work each side does. OpenSTA builds its own library model, which is not the same as ours, so the ratio compares two whole reads and not two equal tasks.
