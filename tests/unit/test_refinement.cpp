// Refinement rounds and the grid check, on a job runner that computes its results
#include "char_runs.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

using namespace huceff::characterise;
namespace fs = std::filesystem;

namespace {

using namespace char_runs;

const Grid small_grid{{0.1, 0.5}, {0.001, 0.01, 0.1}};

std::string first_key(const CharRun& run, const std::string& cell, const std::vector<Probe>& probes) {
    return missing_points(run.setups.at(cell), probes, {}).front().key();
}

}  // namespace

// Refinement rounds

TEST(Refinement, CompleteRefinementWritesGrids) {
    ScratchFolder folder("refinement", "complete");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}, {"nand3_x2", plane}};
    CharRun run = run_of({"inv_x1", "nand3_x2"}, small_grid, folder.path(), runner);

    std::string grids = folder.path() + "/grids.toml";
    Refinement refinement = refine_cells(run, run.grids, grids, corner, limits, {});
    EXPECT_TRUE(refinement.incomplete.empty());
    ASSERT_TRUE(fs::exists(grids));
    auto written = read_grids(grids, corner);
    ASSERT_EQ(written.size(), 2u);
    EXPECT_EQ(written.at("nand3_x2").loads, small_grid.loads);
    for (const auto& cell : run.cells)
        EXPECT_TRUE(missing_grid_keys(run.setups.at(cell.name), run.grids.at(cell.name), refinement.results[cell.name]).empty());
}

// A grid point that fails in round 1 and passes in the final step is no failure of the cell,
// but the cell's refinement stopped, so no grid file is written
TEST(Refinement, RoundOneFailureIsNotStale) {
    ScratchFolder folder("refinement", "stale");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}, {"nand3_x2", plane}};
    CharRun run = run_of({"inv_x1", "nand3_x2"}, small_grid, folder.path(), runner);
    std::string key = first_key(run, "nand3_x2", grid_probes(small_grid));
    runner->failing[{"nand3_x2", key}] = 1;

    std::string grids = folder.path() + "/grids.toml";
    Refinement refinement = refine_cells(run, run.grids, grids, corner, limits, {});
    ASSERT_EQ(refinement.incomplete.size(), 1u);
    EXPECT_NE(refinement.incomplete.at("nand3_x2").find("round 1"), std::string::npos);
    EXPECT_FALSE(fs::exists(grids));

    // The final step asked for the point again and has it
    ASSERT_EQ(runner->calls.size(), 2u);
    ASSERT_EQ(runner->calls.back().size(), 1u);
    EXPECT_EQ(runner->calls.back().front().points.size(), 1u);
    EXPECT_EQ(refinement.results["nand3_x2"].count(key), 1u);
    for (const auto& cell : run.cells)
        EXPECT_TRUE(missing_grid_keys(run.setups.at(cell.name), run.grids.at(cell.name), refinement.results[cell.name]).empty())
            << cell.name;
}

// A sweep point that never passes leaves the grid file alone, and the cell's grid points complete
TEST(Refinement, FailedSweepPointKeepsGridFile) {
    ScratchFolder folder("refinement", "sweep");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}};
    CharRun run = run_of({"inv_x1"}, small_grid, folder.path(), runner);
    // The first probe is a grid point, the last one a centre
    runner->failing[{"inv_x1", first_key(run, "inv_x1", {refinement_probes(small_grid, 4).back()})}] = 100;

    std::string grids = folder.path() + "/grids.toml";
    write_grids(grids, corner, {{"inv_x1", Grid{{0.2, 0.4}, {0.002, 0.02}}}}, "test");
    Refinement refinement = refine_cells(run, run.grids, grids, corner, limits, {});
    EXPECT_EQ(refinement.incomplete.count("inv_x1"), 1u);
    EXPECT_EQ(read_grids(grids, corner).at("inv_x1").slews, (std::vector<double>{0.2, 0.4}));
    EXPECT_TRUE(missing_grid_keys(run.setups.at("inv_x1"), run.grids.at("inv_x1"), refinement.results["inv_x1"]).empty());
}

// A grid point that never passes is a failure of the final round
TEST(Refinement, FailedGridPointStaysMissing) {
    ScratchFolder folder("refinement", "grid_point");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}};
    CharRun run = run_of({"inv_x1"}, small_grid, folder.path(), runner);
    std::string key = first_key(run, "inv_x1", grid_probes(small_grid));
    runner->failing[{"inv_x1", key}] = 100;

    std::string grids = folder.path() + "/grids.toml";
    Refinement refinement = refine_cells(run, run.grids, grids, corner, limits, {});
    EXPECT_EQ(refinement.incomplete.count("inv_x1"), 1u);
    EXPECT_FALSE(fs::exists(grids));
    EXPECT_EQ(missing_grid_keys(run.setups.at("inv_x1"), run.grids.at("inv_x1"), refinement.results["inv_x1"]),
              std::vector<std::string>{key});
}

namespace {

// Slew index and printout of a refinement of a slew curvature from two slews and two loads
struct Refined {
    size_t slews = 0;
    std::string output;
};

Refined refine_curvature(const std::string& name, double curvature) {
    ScratchFolder folder("refinement", name);
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", [curvature](double slew, double load) { return 0.02 + curvature * slew * slew + 3 * load; }}};
    CharRun run = run_of({"inv_x1"}, Grid{{0.1, 1.5}, {0.001, 0.1}}, folder.path(), runner);

    std::string grids = folder.path() + "/grids.toml";
    testing::internal::CaptureStdout();
    Refinement refinement = refine_cells(run, run.grids, grids, corner, limits, {});
    Refined refined{run.grids.at("inv_x1").slews.size(), testing::internal::GetCapturedStdout()};
    EXPECT_TRUE(refinement.incomplete.empty()) << name;
    EXPECT_EQ(run.grids.at("inv_x1").loads.size(), 2u) << name;
    EXPECT_EQ(read_grids(grids, corner).at("inv_x1").slews, run.grids.at("inv_x1").slews) << name;
    return refined;
}

}  // namespace

// Curvature along slew grows the slew index over several rounds up to its budget of three
// points, and past it only while a probe misses the specification's limit, at most by two

TEST(Refinement, BudgetMeetsTheLimit) {
    Refined refined = refine_curvature("budget", 0.06);
    EXPECT_EQ(refined.slews, 5u) << refined.output;
    EXPECT_EQ(refined.output.find("past the budget"), std::string::npos) << refined.output;
}

TEST(Refinement, OneRoundPastTheBudget) {
    Refined refined = refine_curvature("one_past", 0.07);
    EXPECT_EQ(refined.slews, 6u) << refined.output;
    EXPECT_NE(refined.output.find("round 1 past the budget of inv_x1"), std::string::npos) << refined.output;
    EXPECT_EQ(refined.output.find("round 2 past the budget"), std::string::npos) << refined.output;
}

TEST(Refinement, TwoRoundsPastTheBudgetAtMost) {
    Refined refined = refine_curvature("two_past", 0.3);
    EXPECT_EQ(refined.slews, 7u) << refined.output;
    EXPECT_NE(refined.output.find("inv_x1 still has 8 misses beyond the specification's limit after 2 rounds past the budget, worst 1.14 of it"),
              std::string::npos)
        << refined.output;
}

// Probe tables of a two-state arc

// A to X of A^B: B low and B high cross at slew 0.3, so the default group follows B high below it and B low above
TEST(Refinement, EveryStateAndTheDefaultGroupHaveProbes) {
    DeckSetup setup = setup_of("inv_x1", 1e-9);
    setup.cell.inputs = {"A", "B"};
    setup.cell.outputs = {"X"};
    setup.cell.functions = {{"X", "A^B"}};
    setup.arcs = derive_arcs(setup.cell);
    ASSERT_EQ(setup.arcs.front().states.size(), 2u);

    auto probes = refinement_probes(small_grid, 4);
    auto corners = grid_probes(small_grid);
    probes.insert(probes.end(), corners.begin(), corners.end());
    Results results;
    for (const auto& point : missing_points(setup, probes, {})) {
        double value = point.state == 0 ? plane(point.slew, point.load) : 0.11 + 0.1 * point.slew + 3 * point.load;
        results[point.key()] = {value, value, 0, 0};
    }

    // The states cross at 0.3 ns, half-way along the slew, in both load intervals
    auto crossing = crossing_probes(setup, small_grid, results);
    for (const auto& point : missing_points(setup, crossing, results)) {
        double value = point.state == 0 ? plane(point.slew, point.load) : 0.11 + 0.1 * point.slew + 3 * point.load;
        results[point.key()] = {value, value, 0, 0};
    }

    // Per arc, edge and table: B low, B high, then the default group
    auto tables = cell_probe_errors(setup, small_grid, results);
    ASSERT_EQ(tables.size(), 2u * 2 * 2 * 3);
    const std::vector<std::string> first = {"A/X cell_rise when !B", "A/X cell_rise when B", "A/X cell_rise",
                                            "A/X rise_transition when !B", "A/X rise_transition when B", "A/X rise_transition"};
    for (size_t t = 0; t < tables.size(); ++t) ASSERT_FALSE(tables[t].empty()) << t;
    for (size_t t = 0; t < first.size(); ++t) EXPECT_EQ(tables[t].front().table, first[t]);
    EXPECT_EQ(tables.back().front().table, "B/X fall_transition");

    // The default group's probes hold the larger state, from either side of the crossing
    const auto& low = tables[0];
    const auto& high = tables[1];
    const auto& written = tables[2];
    ASSERT_EQ(written.size(), low.size() + 2);
    ASSERT_EQ(low.size(), high.size());
    size_t from_low = 0, from_high = 0;
    for (size_t p = 0; p < low.size(); ++p) {
        EXPECT_EQ(written[p].simulated, std::max(low[p].simulated, high[p].simulated)) << p;
        from_low += low[p].simulated > high[p].simulated;
        from_high += high[p].simulated > low[p].simulated;
    }
    EXPECT_GT(from_low, 0u);
    EXPECT_GT(from_high, 0u);

    // After them the crossings, where the written maximum lies 0.5 * 0.06 ns above both planes
    for (size_t p = low.size(); p < written.size(); ++p) {
        EXPECT_EQ(written[p].kind, ProbeKind::crossing);
        EXPECT_EQ(written[p].slew, 0.3);
        EXPECT_TRUE(written[p].split_slew);
        EXPECT_FALSE(written[p].split_load);
        EXPECT_NEAR(written[p].simulated, plane(0.3, written[p].load), 1e-12);
        EXPECT_NEAR(written[p].interpolated - written[p].simulated, 0.03, 1e-12);
    }
}

// Tolerance in the library's time unit

TEST(Refinement, PicosecondLibrary) {
    // A bump at one centre on a 10 ps plane, in ps
    DeckSetup setup = setup_of("inv_x1", 1e-12);
    const Grid grid{{100, 500}, {0.001, 0.01}};
    for (auto [bump, misses] : {std::pair{0.45, false}, std::pair{0.55, true}}) {
        auto probes = refinement_probes(grid, 4);
        auto corners = grid_probes(grid);
        probes.insert(probes.end(), corners.begin(), corners.end());
        Results results;
        for (const auto& point : missing_points(setup, probes, {})) {
            double value = 10 + 0.001 * point.slew + (point.slew == 300 && point.load == 0.0055 ? bump : 0);
            results[point.key()] = {value, value, 0, 0};
        }
        EXPECT_EQ(!judge_cell(setup, grid, results, refinement_tolerance(setup.time_unit)).empty(), misses) << bump;
    }
}

// The grid check

namespace {

// A plane with the case of the review. The slew sweep at 32.5 ps and the top load misses by 0.91
// of the 5 % arm, 4.55 times the refinement tolerance. The centre of the same slew interval at
// 3 fF misses by 1.10 of the 2 ps arm, only 4.4 times the tolerance, so the refinement leaves it out.
double bumped(double slew, double load) {
    double value = 0.010 + 0.001 * slew + 5 * load;
    if (std::fabs(slew - 0.0325) < 1e-12 && std::fabs(load - 0.1) < 1e-12) value += 0.91 * 0.05 * value / (1 - 0.91 * 0.05);
    if (std::fabs(slew - 0.055) < 1e-12 && std::fabs(load - 0.003) < 1e-12) value += 1.10 * 0.002;
    return value;
}

}  // namespace

TEST(GridCheck, EveryCellInOneRun) {
    ScratchFolder folder("refinement", "check_clean");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}, {"nand3_x2", plane}};
    CharRun run = run_of({"inv_x1", "nand3_x2"}, check_grid, folder.path(), runner);
    place_grid_results(run, *runner);

    Checked checked = full_check(run, limits);
    EXPECT_EQ(checked.status, 0) << checked.output;
    ASSERT_EQ(runner->calls.size(), 1u);
    std::set<std::string> cells;
    for (const auto& job : runner->calls.front()) cells.insert(job.cell);
    EXPECT_EQ(cells, (std::set<std::string>{"inv_x1", "nand3_x2"}));
    EXPECT_NE(checked.output.find("largest miss of inv_x1 is 0.00"), std::string::npos) << checked.output;
    EXPECT_NE(checked.output.find("largest miss of nand3_x2 is 0.00"), std::string::npos) << checked.output;
}

// A centre past the limit fails the check, in either cell, though a sweep explains it to the refinement
TEST(GridCheck, CentreBeyondTheLimitFails) {
    for (const std::string bad : {"inv_x1", "nand3_x2"}) {
        ScratchFolder folder("refinement", "check_" + bad);
        auto runner = std::make_shared<FakeRunner>();
        runner->formulas = {{"inv_x1", plane}, {"nand3_x2", plane}};
        runner->formulas[bad] = bumped;
        CharRun run = run_of({"inv_x1", "nand3_x2"}, check_grid, folder.path(), runner);
        place_grid_results(run, *runner);

        Checked checked = full_check(run, limits);
        EXPECT_EQ(checked.status, 1) << checked.output;
        EXPECT_NE(checked.output.find("largest miss of " + bad + " is 1.10"), std::string::npos) << checked.output;
        EXPECT_NE(checked.output.find("4.55 times the tolerance"), std::string::npos) << checked.output;
        EXPECT_NE(checked.output.find("beyond the specification's 5 % or 2 ps: A/Y cell_rise centre at slew 0.055 load 0.003"),
                  std::string::npos)
            << checked.output;
        EXPECT_NE(checked.output.find("would add no index point"), std::string::npos) << checked.output;
    }
}

TEST(GridCheck, MissingGridResultFails) {
    ScratchFolder folder("refinement", "check_missing");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}};
    CharRun run = run_of({"inv_x1"}, check_grid, folder.path(), runner);
    EXPECT_THROW(full_check(run, limits), std::runtime_error);
}

TEST(GridCheck, MissingLimitsFileFails) {
    ScratchFolder folder("refinement", "check_limits");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}};
    CharRun run = run_of({"inv_x1"}, check_grid, folder.path(), runner);
    place_grid_results(run, *runner);
    EXPECT_THROW(full_check(run, folder.path() + "/no_limits.toml"), std::runtime_error);
}

TEST(GridCheck, FailedSweepPointFails) {
    ScratchFolder folder("refinement", "check_failed");
    auto runner = std::make_shared<FakeRunner>();
    runner->formulas = {{"inv_x1", plane}};
    CharRun run = run_of({"inv_x1"}, check_grid, folder.path(), runner);
    place_grid_results(run, *runner);
    runner->failing[{"inv_x1", first_key(run, "inv_x1", {refinement_probes(check_grid, 4).back()})}] = 100;

    Checked checked = full_check(run, limits);
    EXPECT_EQ(checked.status, 1);
    EXPECT_NE(checked.errors.find("1 sweep points failed"), std::string::npos) << checked.errors;
}
