// Grid file, sweep probes, refinement judgement and index growth
#include "char/grid.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <unistd.h>
#include <utility>

using namespace huceff::characterise;

namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/char/grids";
const std::string corner = "tt_025C_1v80";

std::string read_error(const std::string& path) {
    try {
        read_grids(path, corner);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// Scratch folder removed at the end of the test
class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& name) {
        path_ = (std::filesystem::temp_directory_path() / ("huceff_test_grid_" + std::to_string(::getpid()) + "_" + name))
                    .string();
        std::filesystem::create_directories(path_);
    }
    ~ScratchFolder() { std::filesystem::remove_all(path_); }
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

bool near(double a, double b) {
    return std::fabs(a - b) <= 1e-12 * std::max(1.0, std::fabs(b));
}

std::set<int> axes_of(const std::vector<Miss>& misses) {
    std::set<int> axes;
    for (const auto& miss : misses) axes.insert(miss.axis);
    return axes;
}

bool is_centre(const Miss& miss) {
    return miss.table.size() >= 7 && miss.table.compare(miss.table.size() - 7, 7, " centre") == 0;
}

// 1 % or 0.5 ps in a 1ns library
const Tolerance nanosecond_tolerance = refinement_tolerance(1e-9);

// A 4x4 grid whose spacing differs per interval, and a 3x3 one
const Grid wide_grid{{0.01, 0.1, 0.5, 1.5}, {0.0005, 0.01, 0.05, 0.2}};
const Grid three_grid{{0.1, 0.5, 1.5}, {0.01, 0.05, 0.2}};

// A table constant at `base` except for `bump` at slew 0.2, a sweep point of index [0.1, 0.5]
const Grid bump_grid{{0.1, 0.5}, {0.001, 0.01, 0.1}};
std::vector<Miss> judge_bump(double base, double bump) {
    auto value = [=](double slew, double) { return base + (near(slew, 0.2) ? bump : 0.0); };
    return judge_table(bump_grid, value, nanosecond_tolerance, 4, "bump");
}

Miss miss_at(int axis, double at, double excess) {
    Miss miss;
    miss.axis = axis;
    miss.at = at;
    miss.excess = excess;
    miss.table = "hand";
    return miss;
}

}  // namespace

// Grid file

TEST(GridFile, ReadsGoodFile) {
    auto grids = read_grids(cases + "/good.toml", corner);
    ASSERT_EQ(grids.size(), 2u);
    EXPECT_EQ(grids.at("inv_x1").slews, (std::vector<double>{0.01, 0.1, 1.5}));
    EXPECT_EQ(grids.at("inv_x1").loads, (std::vector<double>{0.0005, 0.01, 0.2}));
    EXPECT_EQ(grids.at("nand3_x2").slews, (std::vector<double>{0.02, 0.5}));
    EXPECT_EQ(grids.at("nand3_x2").loads, (std::vector<double>{1, 2, 4}));

    // The other corner of the same file
    auto slow = read_grids(cases + "/good.toml", "ss_100C_1v60");
    ASSERT_EQ(slow.size(), 1u);
    EXPECT_EQ(slow.at("inv_x1").slews, (std::vector<double>{0.03, 0.3}));
}

TEST(GridFile, MissingKeyFails) {
    std::string error = read_error(cases + "/missing_key.toml");
    EXPECT_NE(error.find(cases + "/missing_key.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_2"), std::string::npos) << error;

    error = read_error(cases + "/empty_index.toml");
    EXPECT_NE(error.find(cases + "/empty_index.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_1"), std::string::npos) << error;
}

TEST(GridFile, UnknownKeyFails) {
    std::string error = read_error(cases + "/unknown_key.toml");
    EXPECT_NE(error.find(cases + "/unknown_key.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_3"), std::string::npos) << error;
}

TEST(GridFile, NonIncreasingIndexFails) {
    std::string error = read_error(cases + "/repeated_value.toml");
    EXPECT_NE(error.find(cases + "/repeated_value.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_1 is not strictly increasing"), std::string::npos) << error;

    error = read_error(cases + "/decreasing.toml");
    EXPECT_NE(error.find(cases + "/decreasing.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_2 is not strictly increasing"), std::string::npos) << error;
}

TEST(GridFile, NonNumberFails) {
    std::string error = read_error(cases + "/not_number.toml");
    EXPECT_NE(error.find(cases + "/not_number.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_2"), std::string::npos) << error;

    error = read_error(cases + "/not_table.toml");
    EXPECT_NE(error.find(cases + "/not_table.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("inv_x1"), std::string::npos) << error;
}

TEST(GridFile, GarbledTomlFails) {
    std::string error = read_error(cases + "/garbled.toml");
    EXPECT_NE(error.find(cases + "/garbled.toml"), std::string::npos) << error;
}

// A negative slew or an infinite load cannot be simulated
TEST(GridFile, NegativeSlewFails) {
    std::string error = read_error(cases + "/negative.toml");
    EXPECT_NE(error.find(cases + "/negative.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_1"), std::string::npos) << error;
}

TEST(GridFile, InfiniteLoadFails) {
    std::string error = read_error(cases + "/infinite.toml");
    EXPECT_NE(error.find(cases + "/infinite.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("index_2"), std::string::npos) << error;
}

// A run that cannot find its committed grids must say so rather than fall back to the twin's index
TEST(GridFile, MissingFileFails) {
    std::string error = read_error(cases + "/no_such_file.toml");
    EXPECT_NE(error.find(cases + "/no_such_file.toml"), std::string::npos) << error;
}

TEST(GridFile, WriteReadRoundTrip) {
    ScratchFolder folder("round_trip");
    std::string path = folder.path() + "/grids.toml";
    std::map<std::string, Grid> grids = {
        {"inv_x1", {{0.0123457, 0.1, 1.5}, {0.0005, 0.0131250000, 0.2}}},
        {"nand3_x2", {{0.02, 0.5}, {1, 2, 4}}},
    };
    write_grids(path, corner, grids, "huceff char --refine");

    std::ifstream in(path);
    std::string first;
    std::getline(in, first);
    EXPECT_EQ(first.front(), '#');
    EXPECT_NE(first.find("huceff char --refine"), std::string::npos) << first;

    auto read = read_grids(path, corner);
    ASSERT_EQ(read.size(), 2u);
    for (const auto& [name, grid] : grids) {
        EXPECT_EQ(read.at(name).slews, grid.slews) << name;
        EXPECT_EQ(read.at(name).loads, grid.loads) << name;
    }
    EXPECT_FALSE(std::filesystem::exists(path + ".tmp"));
}

// Index values carry the six significant digits of the written Liberty
TEST(GridFile, SevenDigitsFail) {
    ScratchFolder folder("seven_digits");
    std::string path = folder.path() + "/grids.toml";
    EXPECT_THROW(write_grids(path, corner, {{"inv_x1", {{0.0123456789, 0.1}, {0.0005, 0.2}}}}, "huceff char --refine"),
                 std::runtime_error);
    EXPECT_THROW(write_grids(path, corner, {{"inv_x1", {{0.01, 0.1}, {0.0005, 0.2023925}}}}, "huceff char --refine"),
                 std::runtime_error);
    EXPECT_FALSE(std::filesystem::exists(path));

    std::ofstream(path) << "[tt_025C_1v80.inv_x1]\nindex_1 = [0.01, 0.2023925]\nindex_2 = [0.0005, 0.2]\n";
    EXPECT_THROW(read_grids(path, corner), std::runtime_error);
    std::ofstream(path) << "[tt_025C_1v80.inv_x1]\nindex_1 = [0.01, 0.202393]\nindex_2 = [0.0005, 0.2]\n";
    EXPECT_EQ(read_grids(path, corner).at("inv_x1").slews, (std::vector<double>{0.01, 0.202393}));
}

TEST(GridFile, WriteKeepsOtherCorners) {
    ScratchFolder folder("other_corners");
    std::string path = folder.path() + "/grids.toml";
    std::ofstream(path) << "[ss_100C_1v60.inv_x1]\nindex_1 = [0.02, 0.4]\nindex_2 = [0.001, 0.3]\n"
                           "[tt_025C_1v80.inv_x1]\nindex_1 = [0.01, 0.2]\nindex_2 = [0.0005, 0.2]\n";
    write_grids(path, corner, {{"nand3_x2", {{0.01, 0.5}, {0.0005, 0.1}}}}, "huceff char --refine");

    auto other = read_grids(path, "ss_100C_1v60");
    ASSERT_EQ(other.size(), 1u);
    EXPECT_EQ(other.at("inv_x1").slews, (std::vector<double>{0.02, 0.4}));
    auto written = read_grids(path, corner);
    ASSERT_EQ(written.size(), 1u);
    EXPECT_EQ(written.at("nand3_x2").loads, (std::vector<double>{0.0005, 0.1}));

    std::ofstream(path) << "[ss_100C_1v60.inv_x1]\nindex_1 = [0.02]\n";
    EXPECT_THROW(write_grids(path, corner, {{"inv_x1", wide_grid}}, "huceff char --refine"), std::runtime_error);
}

TEST(GridFile, WriteToMissingFolderFails) {
    ScratchFolder folder("missing_folder");
    std::string path = folder.path() + "/absent/grids.toml";
    EXPECT_THROW(write_grids(path, corner, {{"inv_x1", wide_grid}}, "huceff char --refine"), std::runtime_error);
    EXPECT_FALSE(std::filesystem::exists(path));
}

// Sweeps and probes

TEST(Sweep, DensityFourGivesThreeBetween) {
    auto values = sweep_values({1, 2, 4}, 4);
    EXPECT_EQ(values, (std::vector<double>{1, 1.25, 1.5, 1.75, 2, 2.5, 3, 3.5, 4}));

    // Ends included, spacing of each interval its own
    values = sweep_values({0.01, 0.1, 1.5}, 4);
    ASSERT_EQ(values.size(), 9u);
    EXPECT_EQ(values.front(), 0.01);
    EXPECT_EQ(values[4], 0.1);
    EXPECT_EQ(values.back(), 1.5);
    EXPECT_DOUBLE_EQ(values[1], 0.0325);
    EXPECT_DOUBLE_EQ(values[5], 0.45);
}

TEST(Sweep, DensityOneGivesIndex) {
    EXPECT_EQ(sweep_values({0.01, 0.1, 1.5}, 1), (std::vector<double>{0.01, 0.1, 1.5}));
    EXPECT_EQ(sweep_values({0.3}, 4), (std::vector<double>{0.3}));
}

TEST(Probes, Counts) {
    // 7x7: three lines of 25 along each axis and 36 centres
    Grid seven{{0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5}, {0.0005, 0.001, 0.003, 0.01, 0.03, 0.1, 0.2}};
    EXPECT_EQ(refinement_probes(seven, 4).size(), 3u * 25 + 3u * 25 + 36);

    // 2x3: three load lines of 5 slews, two slew lines of 9 loads, 2 centres
    Grid small{{0.1, 0.5}, {0.001, 0.01, 0.1}};
    auto probes = refinement_probes(small, 4);
    EXPECT_EQ(probes.size(), 3u * 5 + 2u * 9 + 2);

    // Every centre among them
    for (auto [slew, load] : {std::pair{0.3, 0.0055}, std::pair{0.3, 0.055}}) {
        auto found = std::find_if(probes.begin(), probes.end(),
                                  [&](const Probe& probe) { return near(probe.slew, slew) && near(probe.load, load); });
        EXPECT_NE(found, probes.end()) << slew << " " << load;
    }
}

// judge_table may only ask for values that refinement_probes or the grid itself simulated
TEST(Probes, JudgeAsksOnlyForProbesAndGridPoints) {
    for (const Grid& grid : {wide_grid, bump_grid, Grid{{0.1, 0.5}, {0.001, 0.01}}, Grid{{0.2}, {0.001, 0.01, 0.1}}}) {
        std::set<std::pair<double, double>> simulated;
        for (const auto& probe : refinement_probes(grid, 4)) simulated.insert({probe.slew, probe.load});
        for (double slew : grid.slews)
            for (double load : grid.loads) simulated.insert({slew, load});

        std::set<std::pair<double, double>> asked;
        auto value = [&](double slew, double load) {
            asked.insert({slew, load});
            return 1.0 + slew * slew + load * load;
        };
        judge_table(grid, value, nanosecond_tolerance, 4, "probe");
        for (const auto& point : asked)
            EXPECT_TRUE(simulated.count(point)) << "asked for " << point.first << " " << point.second;
    }
}

// Judgement

TEST(Judge, BilinearHasNoMiss) {
    // Corners 0.02551, 0.623, 0.628 and 1.82 ns
    auto value = [](double slew, double load) { return 0.02 + 0.4 * slew + 3 * load + 2 * slew * load; };
    EXPECT_TRUE(judge_table(wide_grid, value, nanosecond_tolerance, 4, "bilinear").empty());
}

TEST(Judge, SlewCurvatureMissesAlongSlewSweeps) {
    auto value = [](double slew, double load) { return 0.02 + 0.3 * slew * slew + 3 * load; };
    auto misses = judge_table(wide_grid, value, nanosecond_tolerance, 4, "slew curvature");
    ASSERT_FALSE(misses.empty());

    std::vector<Miss> sweeps;
    for (const auto& miss : misses)
        if (!is_centre(miss)) sweeps.push_back(miss);
    ASSERT_FALSE(sweeps.empty());
    EXPECT_EQ(axes_of(sweeps), std::set<int>{0});
}

TEST(Judge, LoadCurvatureMissesAlongLoadSweeps) {
    auto value = [](double slew, double load) { return 0.02 + 0.4 * slew + 30 * load * load; };
    auto misses = judge_table(wide_grid, value, nanosecond_tolerance, 4, "load curvature");
    ASSERT_FALSE(misses.empty());

    std::vector<Miss> sweeps;
    for (const auto& miss : misses)
        if (!is_centre(miss)) sweeps.push_back(miss);
    ASSERT_FALSE(sweeps.empty());
    EXPECT_EQ(axes_of(sweeps), std::set<int>{1});
}

// A centre miss is offered on both axes, so curvature along one axis also grows the other index
TEST(Judge, SlewCurvatureMissesOnSlewAxisOnly) {
    auto value = [](double slew, double load) { return 0.02 + 0.3 * slew * slew + 3 * load; };
    auto misses = judge_table(wide_grid, value, nanosecond_tolerance, 4, "slew curvature");
    ASSERT_FALSE(misses.empty());
    EXPECT_EQ(axes_of(misses), std::set<int>{0});

    // With the slew budget used up, no load point is added for a slew curvature
    const Grid start{{0.01, 0.5, 1.5}, wide_grid.loads};
    Grid refined = refine_grid(wide_grid, misses, start, 1);
    EXPECT_EQ(refined.loads, wide_grid.loads);
}

TEST(Judge, LoadCurvatureMissesOnLoadAxisOnly) {
    auto value = [](double slew, double load) { return 0.02 + 0.4 * slew + 30 * load * load; };
    auto misses = judge_table(wide_grid, value, nanosecond_tolerance, 4, "load curvature");
    ASSERT_FALSE(misses.empty());
    EXPECT_EQ(axes_of(misses), std::set<int>{1});

    const Grid start{wide_grid.slews, {0.0005, 0.05, 0.2}};
    Grid refined = refine_grid(wide_grid, misses, start, 1);
    EXPECT_EQ(refined.slews, wide_grid.slews);
}

// 0.5 ps is 0.0005 ns and 0.5 ps
TEST(Judge, ToleranceInTheLibraryTimeUnit) {
    EXPECT_EQ(nanosecond_tolerance.percent, 1.0);
    EXPECT_EQ(nanosecond_tolerance.absolute, 0.0005);

    Tolerance picosecond = refinement_tolerance(1e-12);
    EXPECT_EQ(picosecond.percent, 1.0);
    EXPECT_EQ(picosecond.absolute, 0.5);

    EXPECT_THROW(refinement_tolerance(0), std::invalid_argument);
}

TEST(Judge, PercentArm) {
    // At 1 ns the 1 % arm (10 ps) is the larger; the bump is judged against the simulated value
    auto past = judge_bump(1.0, 0.0102);
    ASSERT_EQ(past.size(), 3u);
    for (const auto& miss : past) {
        EXPECT_EQ(miss.axis, 0);
        EXPECT_DOUBLE_EQ(miss.at, 0.2);
        EXPECT_DOUBLE_EQ(miss.simulated, 1.0102);
        EXPECT_NEAR(miss.interpolated, 1.0, 1e-12);
        EXPECT_NEAR(miss.excess, 0.0102 / 0.010102, 1e-9);
        EXPECT_EQ(miss.table, "bump");
    }
    EXPECT_TRUE(judge_bump(1.0, 0.0098).empty());

    // Below the line
    EXPECT_EQ(judge_bump(1.0, -0.0102).size(), 3u);
    EXPECT_TRUE(judge_bump(1.0, -0.0098).empty());
}

TEST(Judge, AbsoluteArm) {
    // At 10 ps the 0.5 ps arm is the larger
    EXPECT_EQ(judge_bump(0.010, 0.00051).size(), 3u);
    EXPECT_TRUE(judge_bump(0.010, 0.00049).empty());
    EXPECT_EQ(judge_bump(0.010, -0.00051).size(), 3u);
    EXPECT_TRUE(judge_bump(0.010, -0.00049).empty());

    // At 30 ps, 0.49 ps is past 1 % but inside 0.5 ps, so the larger arm lets it pass
    EXPECT_TRUE(judge_bump(0.030, 0.00049).empty());
}

TEST(Judge, CrossingPlanesGainIndexPoint) {
    // Two states 200 + 60x and 200 + 60y ps over one cell, x and y running from 0 to 1 across it
    const Grid grid{{0.1, 0.5}, {0.01, 0.05}};
    auto first = [](double slew, double) { return 0.200 + 0.060 * (slew - 0.1) / 0.4; };
    auto second = [](double, double load) { return 0.200 + 0.060 * (load - 0.01) / 0.04; };
    auto maximum = [&](double slew, double load) { return std::max(first(slew, load), second(slew, load)); };

    // Each state alone is a plane
    EXPECT_TRUE(judge_table(grid, first, nanosecond_tolerance, 4, "first").empty());
    EXPECT_TRUE(judge_table(grid, second, nanosecond_tolerance, 4, "second").empty());

    // Corners 200, 260, 260, 260 ps, centre 230 ps against 245 ps
    EXPECT_NEAR(maximum(0.1, 0.01), 0.200, 1e-12);
    EXPECT_NEAR(maximum(0.5, 0.01), 0.260, 1e-12);
    EXPECT_NEAR(maximum(0.1, 0.05), 0.260, 1e-12);
    EXPECT_NEAR(maximum(0.5, 0.05), 0.260, 1e-12);

    auto misses = judge_table(grid, maximum, nanosecond_tolerance, 4, "maximum");
    ASSERT_EQ(misses.size(), 2u);
    for (const auto& miss : misses) {
        EXPECT_TRUE(is_centre(miss)) << miss.table;
        EXPECT_NEAR(miss.simulated, 0.230, 1e-9);
        EXPECT_NEAR(miss.interpolated, 0.245, 1e-9);
    }
    EXPECT_EQ(axes_of(misses), (std::set<int>{0, 1}));

    // One point per round, at the centre on either axis
    Grid refined = refine_grid(grid, misses, grid, 3);
    const std::vector<double> slews{0.1, 0.3, 0.5};
    const std::vector<double> loads{0.01, 0.03, 0.05};
    bool slew_added = refined.slews == slews && refined.loads == grid.loads;
    bool load_added = refined.slews == grid.slews && refined.loads == loads;
    EXPECT_TRUE(slew_added || load_added);
}

// Interpolation through the lookup

namespace {

// Curved along both axes, so the four corners of every grid cell differ
double curved(double slew, double load) {
    return 0.02 + 0.4 * slew + 3 * load + 2 * slew * load + 0.3 * slew * slew + 10 * load * load;
}

const ProbeError& probe_of(const std::vector<ProbeError>& probes, ProbeKind kind, double slew, double load) {
    auto found = std::find_if(probes.begin(), probes.end(), [&](const ProbeError& probe) {
        return probe.kind == kind && near(probe.slew, slew) && near(probe.load, load);
    });
    if (found == probes.end()) throw std::runtime_error("no such probe");
    return *found;
}

}  // namespace

TEST(ProbeLookup, GridTableInTheLookupOrder) {
    auto table = grid_table(three_grid, curved, "curved");
    EXPECT_EQ(table.name, "curved");
    EXPECT_EQ(table.variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
    ASSERT_EQ(table.indexes.size(), 2u);
    EXPECT_EQ(table.indexes[0], three_grid.slews);
    EXPECT_EQ(table.indexes[1], three_grid.loads);

    // Rows over index_1, the slews
    ASSERT_EQ(table.values.size(), 9u);
    EXPECT_DOUBLE_EQ(table.values[1], curved(0.1, 0.05));
    EXPECT_DOUBLE_EQ(table.values[3], curved(0.5, 0.01));
    EXPECT_DOUBLE_EQ(table.values[8], curved(1.5, 0.2));
}

// Corners of the last cell of wide_grid: 0.52, 1.62, 1.495 and 2.895 ns
TEST(ProbeLookup, LastCellCentreOffBothAxes) {
    auto probes = probe_errors(wide_grid, curved, 4, "curved");
    const ProbeError& centre = probe_of(probes, ProbeKind::centre, 1.0, 0.125);
    EXPECT_NEAR(centre.simulated, 1.50125, 1e-12);
    EXPECT_NEAR(centre.interpolated, (0.52 + 1.62 + 1.495 + 2.895) / 4, 1e-12);
}

// On a grid line the lookup is the line's own interpolation: 0.52 + 0.75 * (1.62 - 0.52) = 1.345 ns
// at 1.25 ns and 50 fF, and 1.62 + 0.75 * (2.895 - 1.62) = 2.57625 ns at 1.5 ns and 162.5 fF
TEST(ProbeLookup, SweepsInTheLastInterval) {
    auto probes = probe_errors(wide_grid, curved, 4, "curved");
    const ProbeError& slew_sweep = probe_of(probes, ProbeKind::slew_sweep, 1.25, 0.05);
    EXPECT_NEAR(slew_sweep.simulated, 1.28875, 1e-12);
    EXPECT_NEAR(slew_sweep.interpolated, 1.345, 1e-12);
    const ProbeError& load_sweep = probe_of(probes, ProbeKind::load_sweep, 1.5, 0.1625);
    EXPECT_NEAR(load_sweep.simulated, 2.5340625, 1e-12);
    EXPECT_NEAR(load_sweep.interpolated, 2.57625, 1e-12);
}

TEST(ProbeLookup, EverySweepProbeOnItsLine) {
    auto probes = probe_errors(wide_grid, curved, 4, "curved");
    size_t sweeps = 0;
    for (const auto& probe : probes) {
        if (probe.kind == ProbeKind::centre) continue;
        ++sweeps;
        bool along_slew = probe.kind == ProbeKind::slew_sweep;
        const auto& index = along_slew ? wide_grid.slews : wide_grid.loads;
        double x = along_slew ? probe.slew : probe.load;
        size_t i = size_t(std::upper_bound(index.begin(), index.end(), x) - index.begin()) - 1;
        auto at = [&](double v) { return along_slew ? curved(v, probe.load) : curved(probe.slew, v); };
        double line = at(index[i]) + (at(index[i + 1]) - at(index[i])) * (x - index[i]) / (index[i + 1] - index[i]);
        EXPECT_NEAR(probe.interpolated, line, 1e-12) << probe.slew << " " << probe.load;
    }
    EXPECT_EQ(sweeps, 3u * 9 + 3u * 9);
}

// Index growth

TEST(Refine, LargestMissInBothOrders) {
    // Largest on the slew axis, then on the load axis
    std::vector<Miss> slew_first = {miss_at(0, 0.3, 2.0), miss_at(0, 0.7, 5.0), miss_at(1, 0.02, 4.0),
                                    miss_at(1, 0.06, 1.5)};
    std::vector<Miss> load_first = {miss_at(0, 0.3, 2.0), miss_at(0, 0.7, 3.0), miss_at(1, 0.02, 4.0),
                                    miss_at(1, 0.06, 1.5)};

    for (bool reversed : {false, true}) {
        if (reversed) {
            std::reverse(slew_first.begin(), slew_first.end());
            std::reverse(load_first.begin(), load_first.end());
        }
        Grid refined = refine_grid(three_grid, slew_first, three_grid, 3);
        EXPECT_EQ(refined.slews, (std::vector<double>{0.1, 0.5, 0.7, 1.5})) << reversed;
        EXPECT_EQ(refined.loads, three_grid.loads) << reversed;

        refined = refine_grid(three_grid, load_first, three_grid, 3);
        EXPECT_EQ(refined.slews, three_grid.slews) << reversed;
        EXPECT_EQ(refined.loads, (std::vector<double>{0.01, 0.02, 0.05, 0.2})) << reversed;
    }
}

TEST(Refine, NoMissNoPoint) {
    Grid refined = refine_grid(three_grid, {}, three_grid, 3);
    EXPECT_EQ(refined.slews, three_grid.slews);
    EXPECT_EQ(refined.loads, three_grid.loads);
}

TEST(Refine, NoPointAlreadyOnIndex) {
    // The largest misses sit on the index, so the next one is taken
    std::vector<Miss> misses = {miss_at(0, 0.5, 9.0), miss_at(1, 0.05 * (1 + 1e-12), 8.0), miss_at(0, 0.7, 1.5)};
    Grid refined = refine_grid(three_grid, misses, three_grid, 3);
    EXPECT_EQ(refined.slews, (std::vector<double>{0.1, 0.5, 0.7, 1.5}));
    EXPECT_EQ(refined.loads, three_grid.loads);

    refined = refine_grid(three_grid, {miss_at(0, 1.5, 9.0), miss_at(1, 0.01, 9.0)}, three_grid, 3);
    EXPECT_EQ(refined.slews, three_grid.slews);
    EXPECT_EQ(refined.loads, three_grid.loads);
}

TEST(Refine, AxisBudget) {
    std::vector<Miss> misses = {miss_at(0, 0.7, 5.0), miss_at(1, 0.02, 1.5)};

    // One slew point gained of a budget of two: the slew axis still takes its largest miss
    const Grid start{{0.1, 1.5}, {0.01, 0.05, 0.2}};
    Grid refined = refine_grid(three_grid, misses, start, 2);
    EXPECT_EQ(refined.slews, (std::vector<double>{0.1, 0.5, 0.7, 1.5}));
    EXPECT_EQ(refined.loads, three_grid.loads);

    // Budget of one used up: the load axis gains its point instead
    refined = refine_grid(three_grid, misses, start, 1);
    EXPECT_EQ(refined.slews, three_grid.slews);
    EXPECT_EQ(refined.loads, (std::vector<double>{0.01, 0.02, 0.05, 0.2}));

    // Both used up
    const Grid both{{0.1, 1.5}, {0.01, 0.2}};
    refined = refine_grid(three_grid, misses, both, 1);
    EXPECT_EQ(refined.slews, three_grid.slews);
    EXPECT_EQ(refined.loads, three_grid.loads);
}

// Sweep density

TEST(Sweep, DensityBelowOneFails) {
    for (int density : {0, -1}) {
        EXPECT_THROW(sweep_values({0.01, 0.1, 1.5}, density), std::invalid_argument) << density;
        EXPECT_THROW(refinement_probes(three_grid, density), std::invalid_argument) << density;
        EXPECT_THROW(judge_table(three_grid, [](double, double) { return 1.0; }, nanosecond_tolerance, density, "flat"),
                     std::invalid_argument)
            << density;
    }
}

// The specification's limit

namespace {

const std::string limits_cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/char/limits";
const std::string limits_file = std::string(HUCEFF_SOURCE_DIR) + "/signoff/huceff_sky130.limits.toml";

// 5 % or 2 ps in ns
const Tolerance arc_limit{5, 0.002};

ProbeError probe_at(double simulated, double interpolated) {
    ProbeError probe;
    probe.kind = ProbeKind::centre;
    probe.slew = 0.3;
    probe.load = 0.0055;
    probe.simulated = simulated;
    probe.interpolated = interpolated;
    probe.table = "hand";
    return probe;
}

std::string limit_error(const std::string& path) {
    try {
        specification_limit(path, 1e-9);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Limit, ReadFromTheLimitsFile) {
    Tolerance limit = specification_limit(limits_file, 1e-9);
    EXPECT_EQ(limit.percent, 5);
    EXPECT_DOUBLE_EQ(limit.absolute, 0.002);
    EXPECT_DOUBLE_EQ(specification_limit(limits_file, 1e-12).absolute, 2);
}

TEST(Limit, MissingFileFails) {
    std::string error = limit_error(limits_cases + "/no_such_file.toml");
    EXPECT_NE(error.find(limits_cases + "/no_such_file.toml"), std::string::npos) << error;
}

TEST(Limit, MissingKeyFails) {
    std::string error = limit_error(limits_cases + "/missing_ps.toml");
    EXPECT_NE(error.find(limits_cases + "/missing_ps.toml"), std::string::npos) << error;
    EXPECT_NE(error.find("arc_error_ps"), std::string::npos) << error;
}

TEST(Limit, GarbledFileFails) {
    for (const char* name : {"not_number.toml", "zero.toml", "garbled.toml"}) {
        std::string error = limit_error(limits_cases + "/" + name);
        EXPECT_NE(error.find(limits_cases + "/" + name), std::string::npos) << error;
    }
}

TEST(Limit, JustPastEachArm) {
    // At 1 ns the 5 % arm (50 ps) is the larger, at 10 ps the 2 ps arm
    for (double simulated : {1.0, 0.010}) {
        double allowed = std::max(0.05 * simulated, 0.002);
        for (double sign : {1.0, -1.0}) {
            auto inside = judge_against_limit({probe_at(simulated, simulated + sign * 0.999 * allowed)}, arc_limit);
            EXPECT_NEAR(inside.worst_share, 0.999, 1e-9) << simulated;
            EXPECT_TRUE(inside.beyond.empty()) << simulated;

            auto past = judge_against_limit({probe_at(simulated, simulated + sign * 1.001 * allowed)}, arc_limit);
            EXPECT_NEAR(past.worst_share, 1.001, 1e-9) << simulated;
            ASSERT_EQ(past.beyond.size(), 1u) << simulated;
            EXPECT_EQ(past.beyond.front().table, "hand");
        }
    }
}

TEST(Limit, WorstShareInBothOrders) {
    // Shares 0.5 and 0.8 of 50 ps at 1 ns
    std::vector<ProbeError> probes = {probe_at(1.0, 1.025), probe_at(1.0, 0.96)};
    for (bool reversed : {false, true}) {
        if (reversed) std::reverse(probes.begin(), probes.end());
        auto judgement = judge_against_limit(probes, arc_limit);
        EXPECT_NEAR(judgement.worst_share, 0.8, 1e-9) << reversed;
        EXPECT_TRUE(judgement.beyond.empty()) << reversed;
    }
}

TEST(Limit, NoProbeNoShare) {
    EXPECT_EQ(judge_against_limit({}, arc_limit).worst_share, 0);
}

// A centre over the limit that a sweep through its slew interval explains for the refinement.
// The slew sweep at the top load misses by 0.91 of the limit, 4.55 times the refinement
// tolerance, and the centre at a low load by 1.10 of the limit, only 4.4 times that tolerance,
// because its value is small enough for the 2 ps arm while the sweep's is not.
TEST(Limit, CentreJudgedThoughTheRefinementDropsIt) {
    const Grid grid{{0.1, 0.5}, {0.001, 0.01, 0.1}};
    auto base = [](double load) { return 0.010 + 4.8 * (load - 0.001); };
    double top = base(0.1);
    double sweep_bump = 0.91 * 0.05 * top / (1 - 0.91 * 0.05);
    double centre_bump = 1.10 * 0.002;
    auto value = [&](double slew, double load) {
        double bump = 0;
        if (near(slew, 0.2) && near(load, 0.1)) bump = sweep_bump;
        if (near(slew, 0.3) && near(load, 0.0055)) bump = centre_bump;
        return base(load) + bump;
    };

    auto probes = probe_errors(grid, value, 4, "case");
    auto misses = refinement_misses(grid, probes, nanosecond_tolerance);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_FALSE(is_centre(misses.front()));
    EXPECT_NEAR(misses.front().excess, 4.55, 1e-9);

    auto judgement = judge_against_limit(probes, arc_limit);
    EXPECT_NEAR(judgement.worst_share, 1.10, 1e-9);
    ASSERT_EQ(judgement.beyond.size(), 1u);
    EXPECT_EQ(judgement.beyond.front().kind, ProbeKind::centre);
    EXPECT_DOUBLE_EQ(judgement.beyond.front().load, 0.0055);
}

// Probes under the refinement tolerance are judged as well
TEST(Limit, EveryProbeJudged) {
    const Grid grid{{0.1, 0.5}, {0.001, 0.01, 0.1}};
    auto flat = [](double, double) { return 1.0; };
    auto probes = probe_errors(grid, flat, 4, "flat");

    // Three slew lines of three, two load lines of six (the middle slew is the top one), two centres
    EXPECT_EQ(probes.size(), 3u * 3 + 2u * 6 + 2);
    auto bent = [](double slew, double) { return near(slew, 0.3) ? 1.004 : 1.0; };
    probes = probe_errors(grid, bent, 4, "bent");
    EXPECT_TRUE(refinement_misses(grid, probes, nanosecond_tolerance).empty());
    EXPECT_NEAR(judge_against_limit(probes, arc_limit).worst_share, 0.004 / (0.05 * 1.004), 1e-9);
}

// Crossings of a default group's states

namespace {

// Two states over slews 0.1, 0.3 and 0.7. At 0.3 the first is 0.1 above the second and at 0.7
// the second 0.3 above the first, so they cross a quarter into the last slew interval and nowhere
// else. Both rise with load, so the four corners of every grid cell differ.
const Grid crossing_grid{{0.1, 0.3, 0.7}, {0.01, 0.05}};

double falling_behind(double slew, double load) {
    return 1.0 + 2.5 * (slew - 0.3) + 4 * load;
}

double overtaking(double slew, double load) {
    return 0.9 + 3.5 * (slew - 0.3) + 4 * load;
}

// The same states with slew and load exchanged, on the transposed grid
const Grid transposed_grid{{0.01, 0.05}, {0.1, 0.3, 0.7}};

}  // namespace

// The written maximum runs from 1.0 to 2.3 along slew, the states meet at 1.25 a quarter in, and
// the gap there is 0.25 of the second's lead of 0.3, 0.075
TEST(Crossings, LastSlewIntervalByHand) {
    for (bool swapped : {false, true}) {
        std::vector<TableValue> states{falling_behind, overtaking};
        if (swapped) std::swap(states[0], states[1]);
        auto found = crossings(crossing_grid, states, 16);
        ASSERT_EQ(found.size(), 1u) << swapped;
        EXPECT_EQ(found[0].slew_interval, 1u) << swapped;
        EXPECT_EQ(found[0].load_interval, 0u) << swapped;
        EXPECT_DOUBLE_EQ(found[0].at.slew, 0.4) << swapped;
        EXPECT_GT(found[0].at.load, 0.01) << swapped;
        EXPECT_LT(found[0].at.load, 0.05) << swapped;
        EXPECT_NEAR(found[0].gap, 0.075, 1e-12) << swapped;
        EXPECT_TRUE(found[0].split_slew) << swapped;
        EXPECT_FALSE(found[0].split_load) << swapped;
    }
}

TEST(Crossings, LastLoadIntervalByHand) {
    auto found = crossings(transposed_grid,
                           {[](double slew, double load) { return falling_behind(load, slew); },
                            [](double slew, double load) { return overtaking(load, slew); }},
                           16);
    ASSERT_EQ(found.size(), 1u);
    EXPECT_DOUBLE_EQ(found[0].at.load, 0.4);
    EXPECT_NEAR(found[0].gap, 0.075, 1e-12);
    EXPECT_FALSE(found[0].split_slew);
    EXPECT_TRUE(found[0].split_load);
}

// Away from a mesh point the search lands on the best one. States 0.12 apart at 0.3 and 0.28 the
// other way at 0.7 meet 0.3 into the interval, with a gap of 0.084 there. The mesh point 5/16 has
// the larger gap of its neighbours, 11/16 of 0.12.
TEST(Crossings, OffTheMeshAtTheNearestPoint) {
    auto behind = [](double slew, double load) { return 1.0 + 2.5 * (slew - 0.3) + 4 * load; };
    auto ahead = [](double slew, double load) { return 0.88 + 3.5 * (slew - 0.3) + 4 * load; };
    auto found = crossings(crossing_grid, {behind, ahead}, 16);
    ASSERT_EQ(found.size(), 1u);
    EXPECT_DOUBLE_EQ(found[0].at.slew, 0.425);
    EXPECT_NEAR(found[0].gap, 0.0825, 1e-12);
}

// A state that is largest at all four corners, ties included, leaves no gap
TEST(Crossings, NoneWithoutAChangeOfOrder) {
    EXPECT_TRUE(crossings(crossing_grid, {falling_behind, [](double slew, double load) { return falling_behind(slew, load) - 0.5; }}, 16).empty());
    EXPECT_TRUE(crossings(crossing_grid, {falling_behind, falling_behind}, 16).empty());
}

// States that tie at two opposite corners and lead one each at the other two change order only
// across the diagonal, so the crossing splits either axis
TEST(Crossings, DiagonalChangeOnBothAxes) {
    const Grid grid{{0.1, 0.5}, {0.01, 0.05}};
    auto first = [](double slew, double) { return 0.200 + 0.060 * (slew - 0.1) / 0.4; };
    auto second = [](double, double load) { return 0.200 + 0.060 * (load - 0.01) / 0.04; };
    auto found = crossings(grid, {first, second}, 16);
    ASSERT_EQ(found.size(), 1u);
    EXPECT_TRUE(found[0].split_slew);
    EXPECT_TRUE(found[0].split_load);
    EXPECT_GT(found[0].gap, 0);
}

TEST(Crossings, FewerThanTwoStatesOrNoInnerPointFails) {
    EXPECT_THROW(crossings(crossing_grid, {falling_behind}, 16), std::invalid_argument);
    EXPECT_THROW(crossings(crossing_grid, {}, 16), std::invalid_argument);
    EXPECT_THROW(crossings(crossing_grid, {falling_behind, overtaking}, 1), std::invalid_argument);
    EXPECT_EQ(crossings(crossing_grid, {falling_behind, overtaking}, 2).size(), 1u);
}

// A crossing is a refinement candidate only on the axes along which its states change order, at
// its split point, and only past the tolerance
TEST(Crossings, CandidateOnItsSplitAxes) {
    ProbeError probe{ProbeKind::crossing, 0.4, 0.02, 1.0, 1.0105, "crossing"};
    probe.split_slew = true;
    probe.split_at = {0.5, 0.03};
    auto misses = refinement_misses(crossing_grid, {probe}, nanosecond_tolerance);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses[0].axis, 0);
    EXPECT_DOUBLE_EQ(misses[0].at, 0.5);
    EXPECT_NEAR(misses[0].excess, 1.05, 1e-9);

    probe.split_load = true;
    misses = refinement_misses(crossing_grid, {probe}, nanosecond_tolerance);
    EXPECT_EQ(axes_of(misses), (std::set<int>{0, 1}));
    EXPECT_DOUBLE_EQ(misses.back().at, 0.03);

    probe.interpolated = 1.0095;
    EXPECT_TRUE(refinement_misses(crossing_grid, {probe}, nanosecond_tolerance).empty());
}

// Off both indexes a probe is a centre only at its grid cell's centre
TEST(Crossings, KindOfAProbeOffBothIndexes) {
    EXPECT_EQ(probe_kind(crossing_grid, 0.5, 0.03), ProbeKind::centre);
    EXPECT_EQ(probe_kind(crossing_grid, 0.4, 0.03), ProbeKind::inside);
    EXPECT_EQ(probe_kind(crossing_grid, 0.4, 0.05), ProbeKind::slew_sweep);
    EXPECT_EQ(probe_kind(crossing_grid, 0.3, 0.02), ProbeKind::load_sweep);
}
