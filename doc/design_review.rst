Design review
=============

This table keeps each failing case found in the design of huceff, with its severity,
the fix or the reason for none, and the test or run that covers it. A part that is not
built yet names the row of ``signoff/pending`` that holds it. The rows R1 to R12 and C1
to C4 are cases worked through the plan before the design, L1 to L5 came from building
the table lookup, F1 to F6 from the review of the first cells, N1 to N4 from building
inv_x8 and aoi22_x1, V1 onwards from the review of the four cells, K1 onwards from adding
nand2_x1 and buf_x1, U1 onwards from adding mux2_x1 and xor2_x1, P1 onwards from
adding leakage, internal energy, histograms and monotonicity findings, S1 onwards from
the SPEF reader, the RC networks and their pi models, W1 onwards from the library of the
Thevenin driver, the Ceff solve and the wire delay, and X1 from the states of a default group
that cross inside a grid cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - Power tables that name the delay ``lu_table_template`` make OpenSTA warn that the
       template is not found, so signoff's ``liberty`` check fails on every cell.
     - high
     - The writer emits a ``power_lut_template`` with the same index for
       ``rise_power`` and ``fall_power``, and it refuses a power table on a delay
       template.
     - ``LibertyWriter.RefusesPowerTableOnDelayTemplate``,
       ``CellLibrary.TablesFromTheirOwnEdge``, and signoff's ``liberty`` check on every
       written cell in run S5 of the characterisation results.
   * - R2
     - A C++ fault rebuilt with ``cmake --build build`` in signoff's copy rebuilds the
       original sources, because the copied CMake cache names the original folders, so
       the fault is never planted.
     - high
     - ``tests/faults/build-fault`` configures a fresh ``build-fault`` at the copy's root,
       at the depth of ``build/``, so that ccache with ``base_dir`` at the source root
       and ``sloppiness=locale`` reuses the main build's objects, and builds only the
       target named. The nand3_x2
       fault then rewrites its Liberty with ``huceff char --write-only``.
     - signoff ``faults``, item ``nand3_rise_fall_exchanged``, which requires a delay
       item of nand3_x2 in signoff's ``arcs`` check (``arcs:nand3_x2/tt/delay/*``) to
       fail once the writer exchanges ``cell_rise`` and ``cell_fall`` of that cell. See
       row V1 and the characterisation results.
   * - R3
     - One non-unate worst case for xor2_x1 B to X, and the worst side state of
       aoi22_x1, are far slower than the state a path with constants sees, so the path
       gate fails and early mode becomes late.
     - high
     - Side states are derived from the function, and a cell with several states gets
       one conditional group per state with ``when`` and ``sdf_cond`` plus a default
       group holding the maximum.
     - Side-state enumeration in ``Arcs.Aoi22ThreeStatesPerArcInOrder``, ``Arcs.Xor2``
       and ``Arcs.Mux2``. The default group's maximum in
       ``Staging/DefaultGroup.LargestDelayAndSlewPerPoint`` (the larger delay and slew in
       either state, and each from a different state),
       ``DefaultGroupInput.MissingPointOfEitherStateThrows`` and
       ``WrittenValue.LargestOfTwoStatesInBothOrders``, and the non-unate default group
       in ``CellLibrary.NonUnateDefaultGroupTakesTheSlowerInputEdge``. aoi22_x1, mux2_x1
       and xor2_x1 are written with their conditional groups and pass signoff's ``arcs``
       items (runs S1 and S3 of the characterisation results). The path cases are not
       built yet (``plan:paths:cases``).
   * - R4
     - Two side states of xor2_x1 cross between index points. Each is nearly linear, so
       per-state sweeps add no point, and the written maximum misses by 6.8 percent.
     - high
     - Refinement judges the written tables, the default group's maximum included.
     - ``Judge.CrossingPlanesGainIndexPoint``, ``WrittenValue.CrossingStatesGainIndexPoint``.
   * - R5
     - CI on 2 cores needs 64 to 76 minutes when every session pays the model load and
       every point runs at a fixed 1 ps step.
     - high
     - Jobs are chunks of a cell's points in one ngspice session, the refined grid is
       committed in ``cells/grids.toml``, and the time step follows the ramp and the
       output edge. Plots are destroyed after each point, which halved the cost of a
       long session.
     - ``.ci/run`` prints each step's wall time. The measured costs are in the
       characterisation results.
   * - R6
     - Histograms read signoff's ``report.json`` before signoff has run, so the file is
       missing on a clean clone or stale on a developer machine.
     - medium
     - The histogram step runs after ``signoff run``, whose every run empties its
       folder first, and fails on a missing or garbled report.
     - ``HistogramSignoff.BrokenReportsFail``,
       ``HistogramCommand.MissingOrGarbledReportFails`` and the clean-clone CI runs.
   * - R7
     - Plain substitution for Ceff on a strongly shielded net needs 76 steps, so a
       well-defined stage fails its guard.
     - high
     - Ceff will be found by a bracketed solver on [C1, Ctotal] with a guard of 30
       evaluations.
     - Not built yet (``plan:ceff:solver``).
   * - R8
     - A zero-ohm ``*RES`` gives an infinite conductance, and a net with no ``*RES`` is
       taken as disconnected.
     - medium
     - Resistances below 1 mOhm merge their nodes, and a net without resistors is one
       lumped node and flagged.
     - ``NetBuilder.ShortMergesItsNodes`` (0.9 and 1.1 mOhm),
       ``NetBuilder.NetWithoutResistorsIsOneNode``, ``RcMoments.LumpedNet``.
   * - R9
     - A ramp at the Ceff slew driving a long wire makes the stage about 23 percent short
       and the receiver slew about 50 percent short.
     - high
     - The driver will be a Thevenin ramp behind Rd, fitted at each trial C and used for
       the receivers too.
     - Not built yet (``plan:ceff:solver``, ``plan:paths:gate``).
   * - R10
     - Path nets of up to 400 fF lie beyond the twins' top loads, so path figures would
       rest on extrapolated lookups.
     - medium
     - The path generator will keep every stage inside its cell's index.
     - Not built yet (``plan:paths:cases``).
   * - R11
     - The shipped tt Liberty holds ``scalar`` tables without a template, and the CCS
       noise files hold ``vector`` tables of three and four dimensions. Of the 68 scalar
       tables of the tt file, 42 are power tables and 26 are transition tables.
     - medium
     - A ``scalar`` table is read as a single value. Groups the typed model does not use
       stay in the attribute tree and are listed as skipped.
     - ``LibertyKit.ReadsEveryShippedLibrary``, ``LibertyKit.TtScalarTablesHoldOneValue``,
       ``LibertyKit.CcsnoiseSkippedListNamesVectorGroups``, and for the lookup
       ``LookupShapes.ScalarTableGivesItsValue``.
   * - R12
     - The plain ``pfet_01v8`` at the twin's widths was expected to push inv_x1's twin
       median to 27 to 30 percent.
     - low
     - None needed. The case was a claim that measurement refuted. Run W1 of the characterisation results gives the twin median of
       inv_x1 over 196 entries, far below that, so the sizes stay as the twins'.
     - ``huceff twin`` in every CI run, ``reports/twin_tt.md``.
   * - C1
     - Inside one grid cell of a default group, two states of 200+60x and 200+60y ps make
       every edge linear, so no sweep along a grid line finds the 15 ps miss at the
       centre.
     - high
     - Refinement also simulates the centre of every grid cell and judges the written
       tables there.
     - ``Judge.CrossingPlanesGainIndexPoint``.
   * - C2
     - Result lines that carry only slew and load let a failed measurement shift the
       results of the other arcs of a chunk onto the wrong arc.
     - high
     - Every line carries a key of arc, edge, side state, slew and load. The reader
       matches by key and rejects an unknown or repeated key, and a missing key is a
       failed point of its own.
     - ``Results.MatchedByKeyWhateverTheOrder``, ``Results.UnknownKeyThrows``,
       ``Results.RepeatedKeyThrows``.
   * - C3
     - A cell that misses the twin median is already in the library when it is judged,
       and a file from an earlier good run stays when a later run fails.
     - high
     - Liberty is written to a staging folder and compared with the twin there. Only a
       passing cell is copied into ``build/lib``, and the older file of a failing cell
       is removed.
     - ``Staging.*`` in ``tests/unit/test_staging.cpp``.
   * - C4
     - A default group is dropped when a conditional group matches under case analysis,
       although a state that only the default covers can still occur, so late mode is
       optimistic.
     - high
     - The default group will be dropped only where the conditional groups cover every
       sensitising state the constants allow.
     - Not built yet (``plan:timing:default-group-coverage``).
   * - L1
     - A template whose ``variable_1`` is ``total_output_net_capacitance`` is looked up
       as if index_1 were the slew, so the load is searched on the slew index and every
       value is wrong without an error.
     - high
     - The lookup maps each table variable to the slew or the load and searches each
       index with its own quantity. A variable that is neither, or both variables
       naming one quantity, is an error with the table's file and line.
     - ``FourCorners.TransposedTemplateGivesTheSameValue``,
       ``LookupCommand.TransposedTableNamesItsOwnIndexes``,
       ``LookupErrors.GarbledTablesFailWithFileAndLine``, and signoff ``faults``, item
       ``lookup_index_transposed``, which plants the swap and runs the ``FourCorners``
       tests.
   * - L2
     - A lookup outside the index extrapolates linearly, which can give a negative slew
       (nonlinear delay model reference, section "Extrapolation is not safe"), and
       nothing would show that it happened.
     - high
     - Every lookup returns a flag per axis, below or above, set only outside the index
       and clear on its end points. ``huceff lookup`` prints both flags.
     - ``LookupFlags.SetBelowAndAboveEachAxisClearInside``,
       ``FourCorners.ExtrapolatedBelowSlewAboveLoad``,
       ``LookupCommand.ExtrapolationIsPrinted``. Counting flagged uses in the timing
       report is not built yet (``plan:timing:propagation``).
   * - L3
     - A ``Lookup`` keeps a pointer to its table, so one built from a temporary table
       reads freed memory. One of our own error bound tests crashed this way.
     - medium
     - The constructor from a temporary table is deleted, so such code does not compile.
     - The build of ``lookup_tests``.
   * - L4
     - OpenSTA's slew on an output pin is the worst over every arc into the pin. With
       and2_0's B left as a port of zero slew, both slews on X came out larger than the
       A arc's own, so a comparison of one arc with huceff would mix in another arc.
     - medium
     - The seed's netlist ties B to ``1'b1``, so OpenSTA disables the B arc by constant
       propagation and the pin slew is the A arc's.
     - ``SeedFigure.OpenStaMatchesHuceffOnTheArc``, ``SeedFigure.ArcScriptFailsWithoutEdge``.
   * - L5
     - A NaN or negative slew or load, an index that is not strictly increasing or a
       value count that does not match the indexes would give a number from whatever
       entries the search lands on.
     - high
     - Each is an error with the table's file and line. The reader refuses the index and
       the value count, and the lookup checks a table built in code the same way.
     - ``LookupErrors.NanOrNegativeArgumentNamesTheTable``,
       ``LookupErrors.GarbledTablesFailWithFileAndLine``,
       ``LookupErrors.TableBuiltInCodeIsCheckedToo``, ``LookupCommand.BadArgumentOrFileFails``.
   * - F1
     - ``--check-grid`` dropped a cell centre from the misses when a sweep through the
       same interval missed by more, and judged only the misses that were left. A sweep
       at 0.91 of the specification's limit hid a centre at 1.10, and the check passed.
     - high
     - Every sweep and centre probe is judged against the specification's limit on its
       own, apart from the choice of refinement candidates, and CI checks the full
       check's probe sample of every cell.
     - ``Limit.CentreJudgedThoughTheRefinementDropsIt``, ``GridCheck.CentreBeyondTheLimitFails``,
       ``Limit.JustPastEachArm``, ``Limit.WorstShareInBothOrders``,
       ``GridCheck.EveryCellInOneRun``.
   * - F2
     - A pending row on an accuracy check passed ``huceff pending`` when its reason
       started with ``tool:``, so an accuracy miss could stand in the list.
     - high
     - An accuracy key fails whatever its reason, with ``*`` in NAME and ITEM matched as
       signoff matches it. A cell left out of the library stands under its ``liberty``
       present key, and ``huceff char`` still prints why it was not written.
     - ``Pending.ToolReasonOnAccuracyRowFlagged``, ``Pending.AccuracyRowsBehindStars``,
       ``PendingCommand.PrintsEveryRowAndNamesTheAccuracyRow``,
       ``Pending.LibraryPresentRowMayStand``, ``Staging.PendingRowExcusesAFailedCell``.
   * - F3
     - An ngspice session that exited with a non-zero status kept the points it had
       printed, so a crashed or aborted run could still give values.
     - high
     - A session that exits non-zero or on a signal fails all its points, and the
       retries run them again.
     - ``Sessions.NonZeroExitFailsItsPoints``.
   * - F4
     - The input charge was integrated to the stop time with no check that the edge had
       ended, so a truncated transient could give a capacitance or a delay.
     - high
     - The deck prints the output's level at the stop time, and a point whose level is
       more than 1 percent of vdd from its rail fails and is run again with twice the
       stop time.
     - ``Results.FinalLevelWithinOnePercentOfTheRail``,
       ``Results.MissingOrGarbledFinalLevelFails``,
       ``Sessions.CutStopTimeFailsTheSettleCheck``.
   * - F5
     - Liberty is written at six significant digits, but refinement put midpoints such
       as 0.2023925 ns into the grid, so the written index would differ from the
       simulated point.
     - low
     - Probe and index values are rounded to six significant digits before they are
       simulated, and the grid file refuses a value with more.
     - ``GridFile.SevenDigitsFail``, and run R1 of the characterisation results, which
       wrote ``cells/grids.toml`` afresh.
   * - F6
     - ``huceff char`` took any row ``NAME:liberty:CELL/CORNER/present`` as leave to skip a
       cell, whatever its NAME. A ``plan:`` row would leave the cell out with exit 0,
       while signoff ignores that row and fails on the missing cell.
     - low
     - Only a row whose NAME matches the library's name in signoff, ``huceff_sky130``,
       with ``*`` allowed, leaves a cell out.
     - ``Pending.CellAbsentOnlyForThisLibrary``.
   * - N1
     - inv_x8's loads reach 1036 fF. After the refinement budget of three points per axis,
       ``cell_fall`` between 290 and 1036 fF still missed the specification's limit by
       1.10 times, so the grid check would fail.
     - high
     - Once the budget is spent, up to two more rounds add a point each at the worst
       probe beyond the specification's limit. inv_x8 gained the load 476 fF.
     - ``Refinement.BudgetMeetsTheLimit``, ``Refinement.OneRoundPastTheBudget``,
       ``Refinement.TwoRoundsPastTheBudgetAtMost``, and runs R3 and G4 of the
       characterisation results.
   * - N2
     - The time step limit came from a 12 kOhm drive estimate for every cell, so
       inv_x8's step was a large share of its fast edge. Halving it moved a slew by
       0.42 percent in run T2 on commit 1ac2109, over our own bound of 0.1 percent.
     - medium
     - Cells stronger than x2 divide the estimate by their drive.
     - ``Deck.StepAndStopFollowTheDrive``, ``CellLibrary.FootprintFromTheDriveSuffix``,
       and run T2 of the characterisation results. Halving the step still moves one
       delay of inv_x8 by 0.1002 percent, listed as ``miss:time-step:inv_x8``.
   * - N3
     - With four cells on two workers, the chunk limit of twice the workers left one
       chunk per cell, and aoi22_x1's 2400 points ran in one session while the other
       worker idled.
     - medium
     - The limit is twice the workers or the cell count plus the worker count,
       whichever is more.
     - ``Chunks.FourCellsOnTwoWorkersCutTheLargest``,
       ``Chunks.NoMoreThanTheCellsAndOneMorePerWorker``, and the characterise step of
       run CI2 of the characterisation results.
   * - N4
     - ABC's ``abc -liberty`` cannot map onto our cells, whose set has no buffer and
       no two-input AND, NAND, OR or NOR gate, and ``abc -g`` picks no drive strength.
     - medium
     - The mapping test maps with ``abc -g NAND,AOI4`` and places the gates as
       nand3_x2, aoi22_x1 and inv_x1. inv_x8 is merged but not placed.
     - ``ScriptMapping.CommittedLibrariesMergeMapAndPass``,
       ``ScriptMapping.WrongAoiFunctionFailsTheProof``, and the pending rows
       ``miss:mapping:abc-liberty`` and ``miss:mapping:inv_x8``.
   * - V1
     - The fault ``nand3_rise_fall_exchanged`` named the ``arcs`` check alone, so it
       passed when any ``arcs`` item of any cell failed.
     - medium
     - The entry names the delay items of nand3_x2, all of which the patch changes. It
       names no single item, because each arc of the committed table has grid points
       where rise and fall differ by less than the specification's limit, and signoff
       chooses its points.
     - signoff ``faults`` in every CI run, and run S1 of the characterisation results.
   * - V2
     - Two timing groups of one arc with the same ``when``, or two default groups, were
       read without a word, and the lookup took the first or refused with no place.
     - high
     - Both are read errors that name both places. The conditions are compared as
       Boolean functions, so ``A&B`` and ``B&A`` are the same condition.
     - ``LibertyModel.TimingGroupsOfOneArcWithOneConditionFail``,
       ``LookupCommand.TwoGroupsWithOneConditionFailAtTheRead``,
       ``LookupCommand.TwoDefaultGroupsAreNamedWithTheirPlaces``, and the cases
       ``TimingSameWhen`` and ``TimingTwoDefaults`` of
       ``LibertyBadFile.FailsWithFileLineAndColumn``.
   * - V3
     - The reader refused 183 Liberty files of the kits and the flow that OpenSTA reads,
       because a simple attribute ended by its line without ``;``.
     - medium
     - A simple attribute may end at the end of its line, as OpenSTA's reader allows.
       A test reads every Liberty file under ``$PDK_ROOT`` and ``$FLOW_HOME/platforms``
       beside the committed list of the files that OpenSTA refuses, which
       ``scripts/liberty-refused`` writes.
     - ``LibertyCorpusShard.ReadsWhatOpenStaReads``, ``LibertyCorpus.*``,
       ``LibertyTree.SimpleAttributeEndsAtLineEnd``,
       ``LibertyTree.LineEndedAttributesReachTheModel``, ``ScriptLibertyRefused.*``.
   * - V4
     - The full grid check took 1229 s of a 38.1 minute CI run on two cores and grows
       with every cell and corner, and a fixed probe sample would pass on old probes
       after a grid, deck or netlist change.
     - high
     - The full check writes the probe sample of each cell with its index and a
       SHA-256 digest of what decides its tables, and CI simulates that sample afresh.
       A missing entry, a changed index or a changed digest fails naming the cell.
     - ``ProbeCheck.*``, ``DeckDigest.*``, ``ProbeChoice.*``, ``ProbeSampleFile.*``,
       and the probe-check step of every CI run.
   * - V5
     - The grid judge interpolated with a bilinear formula of its own beside the
       calculator's lookup.
     - low
     - The probes are judged through the lookup on a table of the grid values.
     - ``ProbeLookup.*``, with the figures of ``Judge.*``, ``Limit.*`` and
       ``GridCheck.*`` unchanged.
   * - V6
     - Under CI's empty environment the nand3_x2 fault build hit ccache on 1 of 29
       compiles and the faults check took 266 s on two cores, because signoff gives
       its fault builds a locale that the main build lacks and ccache hashes it. The
       lookup test also named the copy's absolute path in its flags.
     - medium
     - The launcher leaves the locale out of the hash, the source root of the tests
       lies in a file of its own, and ``make test`` prints the hits of each fault build.
     - ``CcacheLauncher.DeeperCopyWithAnotherLocaleHitsTheMainBuild``,
       ``ScriptFaultBuilds.*``, and runs F0 and F1 of the characterisation results.
   * - K1
     - A deck whose step and stop follow only the output's edge leaves the internal
       node of a two-stage cell unresolved. At 10 ps and 0.2 pF one stage's estimate
       gives buf_x1 a step of 12 ps, against an internal edge of 10.5 ps.
     - high
     - The stage count comes from the netlist. Each internal stage adds an edge of
       12 kOhm times 4 fF, the step follows the faster edge and the stop waits three
       internal times per stage. The output's settle check then covers both stages.
     - ``Stages.*``, ``Deck.SecondStageShortensTheStepAndLengthensTheStop``,
       ``Sessions.StepCoversTheInternalEdgeOfTwoStages``, and run T3 of the
       characterisation results, whose 0.151 % change on buf_x1 is listed as
       ``miss:time-step:buf_x1``.
   * - K2
     - Without buf_x1 or nand2_x1 in the merged library ABC's Liberty mapper stops
       or fails an assertion, so a cell left out and listed would fail CI on ABC and
       not on the listed miss.
     - medium
     - Where either is missing, the mapping test requires a pending row that leaves it
       out at the corner, ``plan:cells:CELL`` or the ``liberty`` row of a cell whose
       model misses, and maps with ``abc -g`` over the gates present. An unlisted
       missing cell fails, and so does one named only by a row of another check.
     - ``Pending.AbsenceKeyFromPlanOrLibertyRow``,
       ``PendingCommand.AbsentNamesTheRowThatLeavesTheCellOut``,
       ``ScriptMapping.ListedMissingBufferMapsWithGatesOntoNand2``,
       ``ScriptMapping.ListedMissingNand2MapsWithGatesOntoNand3``,
       ``ScriptMapping.BothListedMissingMapWithGatesOntoTheFourCells``,
       ``ScriptMapping.UnlistedMissingBufferFails``,
       ``ScriptMapping.MissingOrGarbledPendingListFails``.
   * - K3
     - ABC and OpenSTA could see different drives and loads, and ABC only notes a
       driving cell it cannot find. At 5 fF inv_x8 was slower in run M1, so the test
       would never see ABC size a cell.
     - medium
     - One drive, load and target in the mapping test feed both tools, the log check
       fails on ABC's note, and the outputs carry 50 fF, where ABC places inv_x8.
     - ``ScriptMapping.CommittedLibrariesMergeMapAndPass``,
       ``ScriptMapping.DrivingCellMissingFromTheLibraryFails``,
       ``ScriptMapping.LoadUnitOtherThanPicofaradFails``, and runs M2 and M3 of the
       characterisation results.
   * - K4
     - ABC may let a cell drive more than its ``max_capacitance``. In run M4 of the
       characterisation results it placed buf_x1 on outputs of 0.2 pF, above its
       0.130 pF, and ``report_checks`` does not flag it.
     - medium
     - The timing script reports max slew, capacitance and fanout violators between
       two marker lines, and any line there, or a missing section, fails the test.
     - ``ScriptMapping.DesignRuleViolationFails``,
       ``ScriptMapping.MissingDesignRuleSectionFails``, and run M4, which failed on
       these violations.
   * - U1
     - The default group of a non-unate arc could take its tables from one input edge
       only, or from the state listed first, and so miss the slower edge that raises
       or lowers the output.
     - high
     - The default group holds, per entry, the larger value over the states, each
       state simulated with its own input edge, and carries ``non_unate``.
     - ``CellLibrary.NonUnateDefaultGroupTakesTheSlowerInputEdge`` (the slower state
       at one slew, the other at the next, in both orders), ``Deck.SideStatesOfXor``,
       and signoff's ``arcs`` items of mux2_x1 S and xor2_x1 A and B in run S3.
   * - P1
     - At ngspice's default junction gmin of 1e-12 S, the shunt across an off nfet's
       drain carries more current than the nfet leaks. inv_x1 with A low would leak
       3.462 pW in place of 0.2218 pW.
     - high
     - The leakage deck sets gmin to 1e-18 S. The transient decks keep the default,
       as the shunt's current over a window of a few ns is below 1e-20 J.
     - ``LeakageSession.InverterOnTheKit``, and signoff's leakage items at its two
       settings of gmin in run S5.
   * - P2
     - An output that ends 1 percent short of its rail leaves up to 1 percent of the
       load's charge undelivered, and subtracting the full load charge would then
       make a small internal energy several times too small or negative at large
       loads.
     - medium
     - The load's charge is the load times the output's final level, so only the
       short-circuit tail after the stop is left out.
     - ``InternalEnergy.SupplyLessLoadAndLeakageOfEachSide``, and signoff's energy
       items in run S5.
   * - P3
     - ngspice's ``echo`` spaces out ``&``, so a state echoed by its ``when`` string
       does not read back.
     - medium
     - The deck echoes each state's levels as a string of bits, which the reader
       maps back to the ``when`` string.
     - ``LeakageDeck.SetsEveryInputOfEveryStateBeforeItsOperatingPoint``,
       ``LeakageValues.ReadEveryStateAndFailTheUnreadable``.
   * - P4
     - The energy of a retried point needs the stop time of the session that gave
       its result, which is twice the first one's.
     - medium
     - Each result keeps the stop time and the input's crossing of the session that
       produced it.
     - ``Sessions.ResultsCarryTheWindowOfTheirDeck``, ``KeptResults.RoundTrip``.
   * - P5
     - A monotonicity rule relative to the earlier value misjudges delays that are
       near zero or change sign at slow slews.
     - medium
     - A step is a finding when the value falls by more than 0.01 percent of the
       larger magnitude of the two values.
     - ``Monotonicity.NegativeAndNearZeroValues``,
       ``Monotonicity.DelayCrossingZeroIsFound``.
   * - P6
     - A finding just over 0.01 percent can lie within ngspice's scatter at our step
       and reltol, so it need not be the cell's behaviour.
     - low
     - None. Findings are reported and gate nothing. Three re-simulated findings are
       far above the scatter and a fourth is not.
     - Run N1 of the characterisation results.
   * - P7
     - Classing arcs by their cell's stage count puts mux2_x1 A0 and A1, which pass
       two stages, in a cell counted at three.
     - low
     - The class is positive unate over cells of two or more stages, which holds
       buf_x1 A and mux2_x1 A0 and A1 and no other arc. A negative arc of several
       stages or a positive arc of one stage fails the step.
     - ``HistogramClasses.OurCells``, ``HistogramClasses.ArcOutsideClassesFails``.
   * - S1
     - Where a net's three moments do not give a positive R and C2, or the far
       capacitance is a vanishing or an impossible share of the total, the pi model has
       no meaning.
     - high
     - The pi model is lumped (C1 = y1) with its reason where R or C2 is not positive,
       where C2 is below 1e-6 of y1, or where it is above y1 by more than a share of
       1e-12. C2 above y1 by less is rounding and is set to y1.
     - ``PiModel.RNotPositiveIsLumped``, ``PiModel.C2NotPositiveIsLumped``,
       ``PiModel.FarShareJustPastTheLeastIsLumped``,
       ``PiModel.FarShareAboveOneIsLumpedPastRounding``, ``RcMoments.LumpedNet``.
   * - S2
     - A receiver that no resistor path joins to the driver makes the conductance
       matrix singular, and a solve would give NaN or a wrong delay.
     - high
     - The net builder refuses such a pin, naming the net and the pin, and the moment
       solver refuses any node without a path to the driver before it factorises.
     - ``NetBuilder.UnreachablePinFailsNamingIt``,
       ``RcMoments.NodeWithoutPathToTheDriverThrows``.
   * - S3
     - OpenSTA sums each edge's pin capacitance over the net and keeps the larger sum,
       where the larger value of each pin would be 0.13 percent high on net ``_000_`` of
       the routed fixture, past the 0.1 percent of the comparison.
     - medium
     - ``huceff net --against`` builds each net at both edges and takes the pin sum of
       the edge that OpenSTA's side picks, with the driver pin's own capacitance where
       Liberty gives one.
     - ``NetBuilder.PinCapacitanceOfTheEdge``, ``NetCheckScript.FixtureAgreesWithOpenSta``
       in ``make test``.
   * - S4
     - The SPEF escapes bus bits (``sample_q\[7\]``) where OpenSTA names the net
       ``sample_q[7]``, so eight nets of the fixture did not match by name.
     - medium
     - Names are compared after their escapes are removed.
     - ``SpefNames.UnescapedAsTheNetlistGivesThem``,
       ``NetCheckScript.FixtureAgreesWithOpenSta``.
   * - S5
     - OpenSTA reads, without a warning, a SPEF cut off right after a complete ``*END``.
     - medium
     - None in the readers, as SPEF has no end marker and ours takes such a file too.
       The test of the fixture expects all of its 175 nets, and the comparison fails
       on a net with wire capacitance in OpenSTA that our reading lacks.
     - ``NetCheckScript.FixtureAgreesWithOpenSta``,
       ``NetCheckComparison.MissingAndUnmatchedNetsFail``.
   * - W1
     - An exact double pole (1 + b1·s)/(1 + τ·s)² comes out as two complex poles from
       rounding alone, and two nearly equal poles have residues that grow as one over
       their distance, so such a receiver would fall back to the Elmore pole.
     - medium
     - Two time constants within 1e-5 of their sum are merged into a double pole at
       a1/2, which changes a2 only by the square of that share.
     - ``TransferFit.ExactDoublePole``, ``TransferFit.DoublePoleJustPastEachSide``,
       ``TransferFit.ComplexDoublePoleJustPastEachSide``.
   * - W2
     - A Brent solve that evaluates F at C1 and Ctotal to learn signs that the theory
       already gives spends two evaluations, and integration noise at an end whose F
       lies within the tolerance of C could give the wrong sign.
     - medium
     - The ends are never evaluated. The first step bisects, and where an
       interpolation points past three quarters of the way to an end without a value,
       the next point lies one tolerance inside it. The test nets took 3 to 7
       evaluations.
     - ``FallingRoot.RootWithinToleranceOfAnEnd``, ``SolveCeff.FewEvaluationsAcrossNets``,
       ``FallingRoot.EvaluationLimitIsAParameter``.
   * - S6
     - OpenSTA's pi model line names the near capacitor C2 and the far one C1, the
       reverse of ours, and its near capacitor is a small difference of two moment
       terms on a net whose load is mostly far (0.75 percent of the total on net
       ``_005_`` of the fixture).
     - medium
     - The comparison maps OpenSTA's C2 to our C1 and compares C1 against the larger
       of itself and 1 percent of OpenSTA's total.
     - ``PiCheckComparison.SmallNearCapacitorAgainstItsFloor``,
       ``PiCheckComparison.JustInsideAndJustPastTheLimit``,
       ``NetCheckScript.ReceiverOfAnotherCellFailsThePiModel``.
   * - X1
     - A default group interpolates above both states where they cross inside a grid cell,
       as in xor2_x1.
     - medium
     - Crossing and pinned probes, and the slew 202 ps from the refinement.
     - ``CrossingCheck.*``, ``PinnedCheck.*``, runs R8 and G8 of the characterisation
       results.
