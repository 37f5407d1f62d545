# Interconnect: SPEF, RC networks and pi models

## Design

`huceff net SPEF --lib LIB... [--net NAME] [--edge rise|fall]` reads a SPEF file and the Liberty files of its cells, builds the RC network of every net and prints its capacitances, the moments of its driving-point admittance, its pi model and the Elmore delay to each receiver.

The reader in `src/spef/` is a flex scanner and a bison parser, as the Liberty reader is. It takes the header items of IEEE 1481 with the units, `*NAME_MAP`, `*POWER_NETS`, `*GROUND_NETS`, `*PORTS` and `*D_NET` with `*CONN`, `*CAP`, `*RES` and `*INDUC`. It applies the units on reading, so every value of the model is in farad, ohm, henry or second, and it expands the name map. Names keep their escapes, so that the writer gives them back as read. Any construct it does not take, such as `*R_NET` or `*D_PNET`, is an error naming it, and every error carries the file and line. The writer in the same folder writes a model in its header's units without a name map, and what it writes reads back equal.

`src/rc/net_builder.cpp` turns one `*D_NET` into a network.

| part | rule |
|---|---|
| driver | the `*CONN` pin of direction O, or the port of direction I; none or two is an error naming the net |
| shorts | a resistor below 1 mOhm merges its two nodes |
| lumped net | a net without `*RES` is one node and is flagged |
| coupling | a coupling capacitor is grounded with factor one on the net's own node, and the net is flagged |
| receivers | each `*I` receiver's Liberty capacitance, from its `*D` cell, for the chosen edge (`rise_capacitance` or `fall_capacitance`, else `capacitance`); a cell or pin in no Liberty given is an error naming it |
| driver pin | its own Liberty capacitance, where the cell gives one (three-state outputs) |
| reach | a pin or node that no resistor path joins to the driver is an error naming the net and the pin |

`src/rc/network.cpp` solves the conductance matrix of the nodes other than the driver with Eigen's sparse Cholesky factorisation, once per net, and takes the transfer moments m1 to m3 of every node from it. The admittance moments are y1 = ΣC, y2 = ΣC·m1 and y3 = ΣC·m2. Trees and meshes take the same path. The pi model of O'Brien and Savarino follows as C2 = y2²/y3, R = −y3²/y2³ and C1 = y1 − C2. Where R or C2 is not positive, where C2 is below 1e-6 of y1, or where C2 exceeds y1 by more than a share of 1e-12, the net is lumped (C1 = y1) and the printout gives the reason. The Elmore delay to a receiver is −m1.

The printout gives values in the SPEF's own units and names them in its first line.

| line | contents |
|---|---|
| `net NAME` | the net as the SPEF names it |
| `wire W pin P total T` | capacitances of the net's capacitors, of its pins and their sum |
| `y1 Y1 y2 Y2 y3 Y3` | admittance moments, in capacitance, capacitance times time and capacitance times time squared |
| `pi C1 C1 R R C2 C2` | the pi model |
| `flags ...` | lumped, pi model lumped with its reason, coupling capacitors grounded, shorts merged, or none |
| `elmore PIN D` | one line per receiver |

## Checks

Each kind of figure is compared once with a closed form or a second calculation.

| figure | compared with | test |
|---|---|---|
| y1, y2, y3 and the pi model | one R and one C, where y1 = C, y2 = −R·C², y3 = R²·C³ and the pi model is C1 = 0, R, C2 = C; and a two-segment ladder in closed form, whose pi model is C1 = 4.4386 fF, R = 358.53 Ohm and C2 = 22.561 fF | `RcMoments.OneResistorOneCapacitor`, `RcMoments.TwoSegmentLadder` |
| Elmore delay | the sum of R times downstream C on a tree of three branches (2.02, 5.45 and 1.38 ps), and ngspice driving the same tree with a step, integrating 1 − v at each receiver | `RcMoments.ElmoreDelayOfABranchingTree`, `RcMoments.ElmoreDelayAgainstNgspice` |
| mesh | parallel resistors, a ring and a balanced bridge against their series-parallel equivalents | `RcMoments.ParallelResistorsMatchTheirEquivalent`, `RcMoments.RingMatchesItsEquivalent`, `RcMoments.BalancedBridgeMatchesItsLadder` |
| total capacitance | OpenSTA's pin and wire capacitance of every net of the routed fixture, within 0.1 percent | `scripts/net-check` in `make test`, `NetCheckScript.FixtureAgreesWithOpenSta` |
| pi model | OpenSTA's `dmp_ceff_elmore` pi model of every net that a cell drives in the routed fixture, at both output edges, within 1 percent | `scripts/net-check` in `make test`, `NetCheckScript.FixtureAgreesWithOpenSta` |

In the ngspice test on commit 464656b, the integral differed from −m1 by −0.0050, −0.0018 and −0.0080 percent at the three receivers, against the test's bound of 0.5 percent.

OpenSTA sums the pin capacitance of each edge over a net and keeps the larger sum, and it counts a coupling capacitor in the net whose `*CAP` lists it. `sta/net_capacitance.tcl` prints its pin, wire and total capacitance of every net after `read_spef`, the upper figures of each range that `report_net` prints (as `report_net -digits 7` showed on nets `_000_` and `net30` of the fixture), and `huceff net --against` compares each net's total with ours, built at both edges and taking the pin sum of the edge that OpenSTA keeps. A net differing by more than 0.1 percent, one of ours that OpenSTA does not list, or one that OpenSTA gives wire capacitance and we lack, fails the check. SPEF escapes are removed before names are compared.

`sta/dcalc_pi.tcl` selects `dmp_ceff_elmore` before `read_spef` and prints OpenSTA's pi model and Ceff of every net that a cell output drives, one line per output edge, in farad and ohm. For each edge it runs `report_dcalc -digits 10` from the first input pin by name with an arc to that edge and takes the first arc of that edge. OpenSTA's C2 is our C1 at the driver, and its C1 is our far C2. `huceff net --against-pi` builds each net at the edge of the line, so that the receivers take that edge's pin capacitance, and compares C1, R and C2 within 1 percent each. C1 is compared relative to the larger of itself and 1 percent of OpenSTA's C1 + C2, because on a net whose load is mostly far it is the small difference of two moment terms. A net or edge that only one side lists, a net whose driver differs, and a net driven by a cell without a timing arc fail the check. Nets without parasitics in OpenSTA are counted and left aside. Ceff is printed but not compared, as our stage solve is not wired to the nets yet.

## Routed fixture

`tests/fixtures/accumulator/` holds an eight-bit accumulator of our own, placed and routed on sky130hd by the flow on this machine, with its netlist, constraints and SPEF. Its README gives the commands and the tools' versions. The SPEF holds 175 nets, every one with resistors and 167 with coupling capacitors. Run N1 below gave every net a pi model, none lumped, with totals from 0.215 to 105.3 fF, R from 15.3 to 71.5 Ohm and Elmore delays from 0.0018 to 8.04 ps over 313 receivers. Run N2 compared all 175 nets with OpenSTA, and the largest difference was −0.000035 percent, on net `sample_q[6]`, at the seven digits that the Tcl script prints. Run N3 compared the 328 pi models of the 164 nets that cells drive, leaving aside five nets without a `*D_NET`. The largest differences were −0.000049 percent on C1 (net `_069_`, fall), −0.000011 percent on R (`_013_`, rise) and −0.000015 percent on C2 (`_097_`, fall), and OpenSTA's Ceff/Ctotal ranged from 0.951 (`net30`, fall) to 0.99998 (`count[3]`, fall).

| run | command |
|---|---|
| N1 | `huceff net tests/fixtures/accumulator/6_final.spef --lib` with the kit's tt Liberty of sky130_fd_sc_hd, on commit 19fd512 |
| N2 | `scripts/net-check` on the same commit |
| N3 | `scripts/net-check` on commit 68ddd53, with the pi model comparison |

## Effective capacitance and wire delay

The numerical parts of one stage are built as a library. The stage command, the stage cases, their ngspice playback and the comparison with OpenSTA's Ceff are not built yet, and `signoff/pending` holds them.

`src/ceff/ceff.h` fits a Thevenin driver at a trial load C: Rd is the secant slope of the arc's slew table over [C/1.2, 1.2·C] divided by ln((1 − l)/(1 − u)), one-sided below the top of the load index, capped at 0.98·S(C)/(ln((1 − l)/(1 − u))·C) and floored at zero, each with a flag. The ramp's duration gives the table slew through Rd into C, and its start the table delay. The driver's response into the pi model is taken in closed form. F(C) is C1 + C2·v2/v1 at the pin's 50 percent time, and Ceff solves F(C) = C by Brent's method on [C1, Ctotal] to 0.01 percent of Ceff, failing after 30 evaluations by default. The solver never evaluates F at the ends, whose signs are known, and where an interpolation points past three quarters of the way to an end without a value, the next point lies one tolerance inside it.

`src/rc/wire.h` fits each receiver's transfer to m1, m2 and m3 as the [1/2] Padé form. It takes the single Elmore pole with a flag where |m1² − m2| ≤ 1e-6·m1² (a one-resistor net has m2 = m1²), or where the poles are complex or not negative, and it merges two time constants within 1e-5 of their sum into a double pole, because an exact double pole comes out complex from rounding. The receiver waveform is the exact response of each pole to the piecewise-linear pin waveform, sampled until linear interpolation is within 1e-6 of the swing. The wire delay is the receiver's 50 percent time less the pin's, and the slew handed on is (t_u − t_50)·(u − l)/(u − 0.5).

| figure | compared with | test |
|---|---|---|
| F(C) with Rd = 0 | C1 + C2·(1 − (2τ/T)·(1 − e^(−T/(2τ)))), 25.39976 fF at the test's point | `ChargeRatio.RampFormulaWithoutRd` |
| F(C) with Rd | a fourth-order Runge-Kutta integration of the same circuit on three pi models, within 1e-5 | `ChargeRatio.MatchesIntegrationWithRd` |
| Ceff | Ctotal on a lumped net and as R falls, C1 as R grows; an F needing exactly 13 evaluations passes at 13 and fails at 12 | `SolveCeff.LumpedNetIsCtotalWithoutASolve`, `SolveCeff.TendsToCtotalAsRFallsAndToC1AsRGrows`, `FallingRoot.EvaluationLimitIsAParameter` |
| Rd | 4.2 ns/pF over ln 4 (3.029660 kOhm) and over ln 9 for 10 and 90 percent; the cap at 1.01 and 0.99 times its edge; the floor on slopes of ∓0.0001 ns/pF | `Thevenin.RdIsTheSlewSlopeOverTheThresholdLog`, `Thevenin.CappedWhereNoRampFits`, `Thevenin.FlooredOnAFallingSlope` |
| slew handed on | a ramp's own slew, 2τ·ln(5/2) on a single pole (18.325816 against 18.325815 ps), and 2τ·ln 5 with 10 and 90 percent | `HandedOnSlew.RampGivesItsOwnSlew`, `HandedOnSlew.SinglePoleExponential` |
| wire delay | ln 2 times the Elmore delay on one resistor (13.862981 against 13.862944 ps), and a two-pole ladder's step response in closed form within 2e-6 | `WireDelay.OneResistorStepIsLn2TimesElmore`, `WireDelay.TwoPoleLadderAgainstItsStepResponse` |

The figures above come from runs of these tests on commits 4b43c35 and bc60f85.

## Limits

The reader takes one corner: values joined by the delimiter, as OpenRCX writes for several corners, are refused, and so are `*N` node coordinates. A SPEF cut off right after a whole `*END` reads without error in our reader and in OpenSTA, because the format has no end marker.

The pi model comparison cannot run on a design with tie cells, whose nets have a driver without a timing arc. On a net without resistance OpenSTA puts the whole load in its far capacitor with Rpi = 0, while ours lumps it at the driver, so the comparison would fail such a net although both describe the same capacitor. The fixture has neither.
