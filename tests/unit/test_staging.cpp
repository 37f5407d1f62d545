// huceff char --write-only: staging, the twin gate and the library folder
#include "char/characterise.h"
#include "char/function.h"
#include "char/grid.h"
#include "kit/kit.h"
#include "char/point.h"
#include "char/run.h"
#include "char/staging.h"
#include "char_runs.h"
#include "liberty/library.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>

using namespace huceff::characterise;
using char_runs::uniform_leakage;
using huceff::kit::kit_path;
namespace liberty = huceff::liberty;
namespace fs = std::filesystem;

namespace {

// A value as the writer gives it, at six significant digits
double six_digits(double value) { return std::stod(fmt::format("{:.6g}", value)); }

const std::string source_dir = HUCEFF_SOURCE_DIR;
const std::string cases = source_dir + "/tests/cases/staging";
const std::string corner = "tt_025C_1v80";

// 2 fF at 1.8 V in the kit's pF
constexpr double input_charge = -3.6e-15;
constexpr double supply_charge = -2e-14;

// The kit file is 13 MB, so it is read once for all tests
const liberty::Cell& twin() {
    static const liberty::Library kit =
        liberty::read_library(kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
    const liberty::Cell* cell = kit.find_cell("sky130_fd_sc_hd__inv_1");
    if (!cell) throw std::runtime_error("the kit's tt Liberty has no sky130_fd_sc_hd__inv_1");
    return *cell;
}

const liberty::Table& twin_table(const std::string& name) {
    const liberty::Pin* pin = twin().find_pin("Y");
    if (!pin || pin->timing.size() != 1) throw std::runtime_error("twin pin Y has not exactly one timing group");
    const liberty::Table* table = pin->timing.front().find_table(name);
    if (!table || table->indexes.size() != 2 || table->variables.size() != 2)
        throw std::runtime_error(fmt::format("twin has no two-axis {}", name));
    return *table;
}

size_t slew_axis(const liberty::Table& table) {
    if (table.variables[0] == "input_net_transition") return 0;
    if (table.variables[1] == "input_net_transition") return 1;
    throw std::runtime_error(fmt::format("twin {} has no input_net_transition axis", table.name));
}

// The twin's 7x7 index, from its cell_rise
Grid twin_index() {
    const auto& table = twin_table("cell_rise");
    size_t axis = slew_axis(table);
    return Grid{table.indexes[axis], table.indexes[1 - axis]};
}

double twin_value(const std::string& name, double slew, double load) {
    const auto& table = twin_table(name);
    size_t axis = slew_axis(table);
    auto position = [&](size_t index_axis, double value) {
        const auto& index = table.indexes[index_axis];
        auto found = std::find(index.begin(), index.end(), value);
        if (found == index.end()) throw std::runtime_error(fmt::format("twin {} has no index point {}", name, value));
        return size_t(found - index.begin());
    };
    size_t slew_position = position(axis, slew);
    size_t load_position = position(1 - axis, load);
    size_t row = axis == 0 ? slew_position : load_position;
    size_t column = axis == 0 ? load_position : slew_position;
    return table.values.at(row * table.indexes[1].size() + column);
}

std::string line_of(const std::string& edge, double slew, double load, double delay, double transition) {
    return fmt::format("{} {:.17g} {:.17g} {:.17g} {:.17g} {} 1e-10 1e-09", Point{"A", "Y", edge, 0, slew, load}.key(),
                       delay, transition, supply_charge, input_charge, edge == "rise" ? "1.8" : "0");
}

// One results line per output edge and grid point, from the twin's tables times scale
std::vector<std::string> fabricated_lines(const Grid& grid, double scale) {
    std::vector<std::string> lines;
    for (std::string edge : {"rise", "fall"})
        for (double slew : grid.slews)
            for (double load : grid.loads)
                lines.push_back(line_of(edge, slew, load, scale * twin_value("cell_" + edge, slew, load),
                                        scale * twin_value(edge + "_transition", slew, load)));
    return lines;
}

void write_file(const std::string& path, const std::string& text) {
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error(path + ": cannot write");
}

std::string index_text(const std::vector<double>& index) {
    std::string text;
    for (double value : index) text += fmt::format("{}{:.17g}", text.empty() ? "" : ", ", value);
    return "[" + text + "]";
}

const liberty::Table& our_table(const liberty::Library& library, const std::string& name) {
    const liberty::Cell* cell = library.find_cell("inv_x1");
    if (!cell) throw std::runtime_error("no cell inv_x1");
    const liberty::Pin* pin = cell->find_pin("Y");
    if (!pin || pin->timing.size() != 1) throw std::runtime_error("inv_x1 pin Y has not exactly one timing group");
    const liberty::Table* table = pin->timing.front().find_table(name);
    if (!table) throw std::runtime_error("inv_x1 has no " + name);
    return *table;
}

// Exit status, or -1 where the run threw, with the message and what it printed to stderr
struct Outcome {
    int status = 0;
    std::string message;
};

Outcome run_captured(const CharOptions& options) {
    Outcome outcome;
    testing::internal::CaptureStderr();
    try {
        outcome.status = run_char(options);
    } catch (const std::exception& error) {
        outcome.status = -1;
        outcome.message = error.what();
    }
    outcome.message += testing::internal::GetCapturedStderr();
    return outcome;
}

class Staging : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "huceff-staging.XXXXXX").string();
        if (!mkdtemp(pattern.data())) FAIL() << "cannot make a temporary folder";
        folder_ = pattern;

        grid_ = twin_index();
        ASSERT_EQ(grid_.slews.size(), 7u);
        ASSERT_EQ(grid_.loads.size(), 7u);
        write_file(folder_ + "/grids.toml", fmt::format("[{}.inv_x1]\nindex_1 = {}\nindex_2 = {}\n", corner,
                                                        index_text(grid_.slews), index_text(grid_.loads)));

        options_.cells = cases + "/cells.toml";
        options_.grids = folder_ + "/grids.toml";
        options_.templates = source_dir + "/templates";
        options_.corner = corner;
        options_.out = folder_ + "/char";
        options_.lib_dir = folder_ + "/lib";
        options_.pending = cases + "/pending_none";
        options_.limits = source_dir + "/signoff/huceff_sky130.limits.toml";
        options_.write_only = true;
    }

    void TearDown() override {
        if (!folder_.empty()) fs::remove_all(folder_);
    }

    std::string staged() const { return options_.out + "/" + corner + "/staging/inv_x1.lib"; }
    std::string target() const { return options_.lib_dir + "/" + corner + "/inv_x1.lib"; }
    std::string results_path(const std::string& job) const {
        return options_.out + "/" + corner + "/inv_x1/" + job + "/results.txt";
    }

    // The lines split over two jobs, as a run leaves them
    void place_results(const std::vector<std::string>& lines) {
        std::string first = "# key delay slew supply_charge input_charge final_level crossing stop\n", second = first;
        for (size_t i = 0; i < lines.size(); ++i) (i < lines.size() / 2 ? first : second) += lines[i] + "\n";
        write_file(results_path("j00"), first);
        write_file(results_path("j01"), second);
        write_file(leakage_path(), "# when power_watt\n!A 2e-13\nA 5e-10\n");
    }

    std::string leakage_path() const { return options_.out + "/" + corner + "/inv_x1/leakage/leakage.txt"; }

    void place_older_library() { write_file(target(), "library (older) {\n}\n"); }

    std::string folder_;
    Grid grid_;
    CharOptions options_;
};

struct Side {
    const char* name;
    double scale;
    bool passes;
};

void PrintTo(const Side& side, std::ostream* out) {
    *out << side.name;
}

class StagingLimit : public Staging, public ::testing::WithParamInterface<Side> {};

struct Garbling {
    const char* name;
    std::string (*garble)(const std::string& line);
};

void PrintTo(const Garbling& garbling, std::ostream* out) {
    *out << garbling.name;
}

std::string key_of(const std::string& line) {
    return line.substr(0, line.find(' '));
}

class StagingGarbled : public Staging, public ::testing::WithParamInterface<Garbling> {};

class StagingRepeated : public Staging, public ::testing::WithParamInterface<bool> {};

}  // namespace

// Passing cell

TEST_F(Staging, TwinValuesReachTheLibrary) {
    place_results(fabricated_lines(grid_, 1.0));
    place_older_library();

    Outcome outcome = run_captured(options_);
    ASSERT_EQ(outcome.status, 0) << outcome.message;
    EXPECT_TRUE(fs::exists(staged()));
    ASSERT_TRUE(fs::exists(target()));
    EXPECT_FALSE(fs::exists(target() + ".tmp"));

    // Read back, one unequal slew and load position so a transposition shows
    liberty::Library written = liberty::read_library(target());
    size_t i = 2, j = 5;
    double slew = grid_.slews[i], load = grid_.loads[j];
    for (std::string name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const liberty::Table& table = our_table(written, name);
        ASSERT_EQ(table.indexes.size(), 2u) << name;
        EXPECT_EQ(table.indexes[0], grid_.slews) << name;
        EXPECT_EQ(table.indexes[1], grid_.loads) << name;
        ASSERT_EQ(table.values.size(), 49u) << name;
        EXPECT_EQ(table.values[i * 7 + j], six_digits(twin_value(name, slew, load))) << name;
    }

    const liberty::Pin* input = written.find_cell("inv_x1")->find_pin("A");
    ASSERT_NE(input, nullptr);
    ASSERT_TRUE(input->capacitance.has_value());
    EXPECT_NEAR(*input->capacitance, 0.002, 1e-12);
}

// Median over the limit

TEST_F(Staging, MedianOverLimitLeavesNoLibraryFile) {
    place_results(fabricated_lines(grid_, 1.30));
    place_older_library();

    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, 1) << outcome.message;
    EXPECT_NE(outcome.message.find("inv_x1"), std::string::npos) << outcome.message;
    EXPECT_NE(outcome.message.find("twin median 30.00 % over 25.00 %"), std::string::npos) << outcome.message;
    EXPECT_FALSE(fs::exists(target()));
    EXPECT_FALSE(fs::exists(target() + ".tmp"));

    // The staged file stays for huceff twin
    ASSERT_TRUE(fs::exists(staged()));
    liberty::Library written = liberty::read_library(staged());
    EXPECT_EQ(our_table(written, "cell_rise").values[3 * 7 + 1],
              six_digits(1.30 * twin_value("cell_rise", grid_.slews[3], grid_.loads[1])));
}

TEST_F(Staging, PendingRowExcusesAFailedCell) {
    place_results(fabricated_lines(grid_, 1.30));
    place_older_library();
    options_.pending = cases + "/pending_present";

    // The cell's failure is still printed
    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, 0) << outcome.message;
    EXPECT_NE(outcome.message.find("inv_x1 not written: twin median 30.00 % over 25.00 %"), std::string::npos) << outcome.message;
    EXPECT_NE(outcome.message.find("listed as not present"), std::string::npos) << outcome.message;
    EXPECT_FALSE(fs::exists(target()));
    EXPECT_TRUE(fs::exists(staged()));
}

TEST_F(Staging, PendingRowOfAnotherCellCornerOrCheckExcusesNothing) {
    place_results(fabricated_lines(grid_, 1.30));
    place_older_library();
    options_.pending = cases + "/pending_elsewhere";

    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, 1) << outcome.message;
    EXPECT_FALSE(fs::exists(target()));
}

// Both sides of the 25 % limit, above and below the twin

TEST_P(StagingLimit, JustInsidePassesJustOutsideFails) {
    place_results(fabricated_lines(grid_, GetParam().scale));
    place_older_library();

    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, GetParam().passes ? 0 : 1) << outcome.message;
    EXPECT_EQ(fs::exists(target()), GetParam().passes);
    EXPECT_TRUE(fs::exists(staged()));
}

INSTANTIATE_TEST_SUITE_P(Staging, StagingLimit,
                         ::testing::Values(Side{"slower_24_99", 1.2499, true}, Side{"slower_25_01", 1.2501, false},
                                           Side{"faster_24_99", 0.7501, true}, Side{"faster_25_01", 0.7499, false}),
                         [](const ::testing::TestParamInfo<Side>& info) { return std::string(info.param.name); });

// Missing points

TEST_F(Staging, MissingPointLeavesNoLibraryFile) {
    auto lines = fabricated_lines(grid_, 1.0);
    lines.erase(lines.begin() + 60);
    place_results(lines);
    place_older_library();
    write_file(staged(), "library (older) {\n}\n");

    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, 1) << outcome.message;
    EXPECT_FALSE(fs::exists(target()));
    EXPECT_FALSE(fs::exists(staged()));
}

TEST_F(Staging, MissingLeakageStateLeavesNoLibraryFile) {
    place_results(fabricated_lines(grid_, 1.0));
    write_file(leakage_path(), "# when power_watt\nA 5e-10\n");
    place_older_library();

    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, 1) << outcome.message;
    EXPECT_NE(outcome.message.find("inv_x1 not written: 1 of 2 input states have no leakage"), std::string::npos)
        << outcome.message;
    EXPECT_FALSE(fs::exists(target()));
}

TEST_F(Staging, MissingOrGarbledLeakageFileFails) {
    for (const char* text : {"", "# when power_watt\n!A 2e-13\nA five\n", "# when power_watt\n!A 2e-13\n!A 2e-13\nA 5e-10\n"}) {
        place_results(fabricated_lines(grid_, 1.0));
        if (*text) write_file(leakage_path(), text);
        else fs::remove(leakage_path());
        place_older_library();

        Outcome outcome = run_captured(options_);
        EXPECT_EQ(outcome.status, 1) << text << outcome.message;
        EXPECT_NE(outcome.message.find(leakage_path()), std::string::npos) << outcome.message;
        EXPECT_FALSE(fs::exists(target()));
    }
}

TEST_F(Staging, MissingPointExcusedByPendingRow) {
    auto lines = fabricated_lines(grid_, 1.0);
    lines.erase(lines.begin() + 10);
    place_results(lines);
    place_older_library();
    options_.pending = cases + "/pending_present";

    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, 0) << outcome.message;
    EXPECT_NE(outcome.message.find("inv_x1 not written: 1 points have no result"), std::string::npos) << outcome.message;
    EXPECT_FALSE(fs::exists(target()));
}

TEST_F(Staging, NoResultsLeaveNoLibraryFile) {
    place_older_library();

    Outcome outcome = run_captured(options_);
    EXPECT_EQ(outcome.status, 1) << outcome.message;
    EXPECT_FALSE(fs::exists(target()));
    EXPECT_FALSE(fs::exists(staged()));
}

// Garbled results

TEST_P(StagingGarbled, RunFailsNamingTheFile) {
    auto lines = fabricated_lines(grid_, 1.0);
    lines[70] = GetParam().garble(lines[70]);
    place_results(lines);

    Outcome outcome = run_captured(options_);
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.message.find(results_path("j01")), std::string::npos) << outcome.message;
    if (outcome.status != -1) {
        EXPECT_FALSE(fs::exists(target()));
    }
}

INSTANTIATE_TEST_SUITE_P(
    Staging, StagingGarbled,
    ::testing::Values(
        Garbling{"not_a_number", [](const std::string& line) { return key_of(line) + " 0.05 fast -2e-14 -3.6e-15 0 1e-10 1e-09"; }},
        Garbling{"too_few_fields", [](const std::string& line) { return key_of(line) + " 0.05 0.03"; }},
        Garbling{"extra_field", [](const std::string& line) { return line + " 1"; }},
        Garbling{"cut_short", [](const std::string& line) { return line.substr(0, line.size() / 2); }}),
    [](const ::testing::TestParamInfo<Garbling>& info) { return std::string(info.param.name); });

// A point in two jobs with unequal values must fail, whichever job holds the larger value
// and whatever order the folders are listed in.
TEST_P(StagingRepeated, PointInTwoJobsFails) {
    auto lines = fabricated_lines(grid_, 1.0);
    size_t i = 1, j = 4;
    double slew = grid_.slews[i], load = grid_.loads[j];
    std::string key = Point{"A", "Y", "rise", 0, slew, load}.key();
    std::string larger = line_of("rise", slew, load, 1.1 * twin_value("cell_rise", slew, load),
                                 twin_value("rise_transition", slew, load));
    auto found = std::find_if(lines.begin(), lines.end(), [&](const std::string& line) { return key_of(line) == key; });
    ASSERT_NE(found, lines.end());
    ASSERT_LT(size_t(found - lines.begin()), lines.size() / 2);

    // The first job has the key already; the second gets it too
    if (GetParam()) *found = larger;
    lines.push_back(GetParam() ? line_of("rise", slew, load, twin_value("cell_rise", slew, load),
                                         twin_value("rise_transition", slew, load))
                               : larger);
    place_results(lines);
    place_older_library();

    Outcome outcome = run_captured(options_);
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.message.find(key), std::string::npos) << outcome.message;
}

INSTANTIATE_TEST_SUITE_P(Staging, StagingRepeated, ::testing::Values(false, true),
                         [](const ::testing::TestParamInfo<bool>& info) {
                             return std::string(info.param ? "larger_in_first_job" : "larger_in_second_job");
                         });

// Conditional groups of an arc with two side states, built from synthetic results

namespace {

// A to X of A^B has state 0 (B low, positive) and state 1 (B high, negative)
DeckSetup xor_setup() {
    DeckSetup setup;
    setup.cell.name = "two_state_x1";
    setup.cell.netlist = "two_state_x1.sp";
    setup.cell.inputs = {"A", "B"};
    setup.cell.outputs = {"X"};
    setup.cell.functions = {{"X", "A^B"}};
    setup.arcs = derive_arcs(setup.cell);
    setup.corner = corner;
    setup.vdd = 1.8;
    setup.capacitance_unit = 1e-12;
    setup.header.voltage_unit = "1V";
    setup.header.leakage_power_unit = "1nW";
    return setup;
}

const Grid two_by_three{{0.1, 0.5}, {0.001, 0.01, 0.05}};

// Which state holds the larger delay and which the larger slew
struct Larger {
    const char* name;
    int delay_state;
    int slew_state;
};

void PrintTo(const Larger& larger, std::ostream* out) {
    *out << larger.name;
}

// Planes over the grid, 30 ps higher in the larger delay's state and 20 ps in the larger slew's.
// The larger delay's state also draws half as much supply charge again.
Result synthetic_result(const Point& point, const Larger& larger) {
    double fall = point.output_edge == "fall" ? 0.01 : 0;
    Result result;
    result.delay = 0.02 + fall + 0.4 * point.slew + 5 * point.load + (point.state == larger.delay_state ? 0.03 : 0);
    result.slew = 0.04 + fall + 0.1 * point.slew + 7 * point.load + (point.state == larger.slew_state ? 0.02 : 0);
    result.supply_charge = (point.state == larger.delay_state ? 1.5 : 1) * (supply_charge - 1e-12 * point.load);
    result.input_charge = input_charge;
    result.final_level = point.output_edge == "rise" ? 1.8 : 0;
    result.crossing = 1e-10;
    result.stop = 1e-9;
    return result;
}

Results synthetic_results(const DeckSetup& setup, const Larger& larger) {
    Results results;
    for (const Point& point : missing_points(setup, grid_probes(two_by_three), {}))
        results[point.key()] = synthetic_result(point, larger);
    return results;
}

// Timing groups of related pin A, in written order
std::vector<liberty::TimingGroup> groups_of_a(const liberty::Library& library) {
    std::vector<liberty::TimingGroup> groups;
    for (const auto& group : library.cells.at(0).find_pin("X")->timing)
        if (group.related_pin == "A") groups.push_back(group);
    return groups;
}

class DefaultGroup : public ::testing::TestWithParam<Larger> {};

}  // namespace

TEST_P(DefaultGroup, LargestDelayAndSlewPerPoint) {
    const Larger larger = GetParam();
    DeckSetup setup = xor_setup();
    liberty::Library library = build_cell_library(setup, two_by_three, synthetic_results(setup, larger), uniform_leakage(setup.cell, 1e-10), 1.25,
                                                  "sky130_fd_sc_hd__xor2_1");
    std::vector<liberty::TimingGroup> groups = groups_of_a(library);
    ASSERT_EQ(groups.size(), 3u);

    // Conditional groups first, then the default group
    const char* const whens[] = {"!B", "B", ""};
    const char* const conditions[] = {"B == 1'b0", "B == 1'b1", ""};
    const char* const senses[] = {"positive_unate", "negative_unate", "non_unate"};
    for (int g = 0; g < 3; ++g) {
        EXPECT_EQ(groups[g].when, whens[g]) << g;
        EXPECT_EQ(groups[g].sdf_cond, conditions[g]) << g;
        EXPECT_EQ(groups[g].timing_sense, senses[g]) << g;
    }

    // A conditional group holds its own state, the default group the larger state per point
    for (int g = 0; g < 3; ++g)
        for (std::string edge : {"rise", "fall"})
            for (bool delay : {true, false}) {
                std::string name = delay ? "cell_" + edge : edge + "_transition";
                const liberty::Table* table = groups[g].find_table(name);
                ASSERT_NE(table, nullptr) << g << " " << name;
                ASSERT_EQ(table->values.size(), 6u) << g << " " << name;
                size_t n = 0;
                for (double slew : two_by_three.slews)
                    for (double load : two_by_three.loads) {
                        int state = g < 2 ? g : delay ? larger.delay_state : larger.slew_state;
                        Result expected = synthetic_result({"A", "X", edge, state, slew, load}, larger);
                        EXPECT_EQ(table->values[n++], delay ? expected.delay : expected.slew)
                            << "group " << g << " " << name << " slew " << slew << " load " << load;
                    }
            }
}

TEST_P(DefaultGroup, LargestEnergyPerPoint) {
    const Larger larger = GetParam();
    DeckSetup setup = xor_setup();
    Results results = synthetic_results(setup, larger);
    Leakage leakage = uniform_leakage(setup.cell, 1e-10);
    liberty::Library library = build_cell_library(setup, two_by_three, results, leakage, 1.25, "sky130_fd_sc_hd__xor2_1");

    // Conditional groups first, then the default group, as the timing groups
    std::vector<liberty::InternalPower> groups;
    for (const auto& power : library.cells.at(0).find_pin("X")->internal_power)
        if (power.related_pin == "A") groups.push_back(power);
    ASSERT_EQ(groups.size(), 3u);
    const char* const whens[] = {"!B", "B", ""};
    const Arc& arc = setup.arcs.at(0);
    for (int g = 0; g < 3; ++g) {
        EXPECT_EQ(groups[g].when, whens[g]) << g;
        for (std::string edge : {"rise", "fall"}) {
            auto table = std::find_if(groups[g].tables.begin(), groups[g].tables.end(),
                                      [&](const liberty::Table& t) { return t.name == edge + "_power"; });
            ASSERT_NE(table, groups[g].tables.end()) << g << " " << edge;
            EXPECT_EQ(table->template_name, "energy_two_state_x1");
            ASSERT_EQ(table->values.size(), 6u);
            size_t n = 0;
            for (double slew : two_by_three.slews)
                for (double load : two_by_three.loads) {
                    Point point{"A", "X", edge, g < 2 ? g : larger.delay_state, slew, load};
                    double expected = internal_energy(setup, arc, point, results.at(point.key()), leakage) / 1e-12;
                    EXPECT_NEAR(table->values[n++], expected, 1e-12 * std::fabs(expected))
                        << "group " << g << " " << edge << " slew " << slew << " load " << load;
                }
        }
    }
}

INSTANTIATE_TEST_SUITE_P(Staging, DefaultGroup,
                         ::testing::Values(Larger{"both_in_state_0", 0, 0}, Larger{"both_in_state_1", 1, 1},
                                           Larger{"delay_in_state_0_slew_in_state_1", 0, 1},
                                           Larger{"delay_in_state_1_slew_in_state_0", 1, 0}),
                         [](const ::testing::TestParamInfo<Larger>& info) { return std::string(info.param.name); });

// The default group must not stand for one state alone
TEST(DefaultGroupInput, MissingPointOfEitherStateThrows) {
    DeckSetup setup = xor_setup();
    for (int state : {0, 1}) {
        Results results = synthetic_results(setup, Larger{"both_in_state_0", 0, 0});
        ASSERT_EQ(results.erase(Point{"A", "X", "rise", state, 0.5, 0.05}.key()), 1u);
        EXPECT_THROW(build_cell_library(setup, two_by_three, results, uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__xor2_1"), std::runtime_error)
            << state;
    }
}
