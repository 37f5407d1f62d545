// The seed's figure on the kit's and2_0 arc A to X, through huceff and OpenSTA
#include "liberty/library.h"
#include "nldm/arc.h"
#include "nldm/lookup.h"

#include "command.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace huceff::nldm {
namespace {

namespace fs = std::filesystem;

const std::string source_dir = HUCEFF_SOURCE_DIR;

// Seed point, in the library's ns and pF
constexpr double seed_slew = 0.0716;
constexpr double seed_load = 0.0100;
constexpr double seed_delay = 0.1906;
constexpr double sta_tolerance = 0.0001;

const std::array<const char*, 2> transitions = {"rise", "fall"};
const std::array<const char*, 2> quantities = {"delay", "slew"};

// The kit's tt Liberty under $PDK_ROOT; empty when it is not there
std::string kit_liberty() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr)
        return "";
    const fs::path path = fs::path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
                          "sky130_fd_sc_hd__tt_025C_1v80.lib";
    return fs::is_regular_file(path) ? path.string() : "";
}

// The tt library, read once for the tests below
const liberty::Library& tt_library() {
    static const liberty::Library library = [] {
        const std::string path = kit_liberty();
        if (path.empty())
            throw std::runtime_error("no sky130_fd_sc_hd__tt_025C_1v80.lib under $PDK_ROOT");
        return liberty::read_library(path);
    }();
    return library;
}

// The timing group of and2_0 from A to X; nullptr after a test failure
const liberty::TimingGroup* seed_arc() {
    const liberty::Library& library = tt_library();
    if (library.header.time_unit != "1ns" || library.header.capacitive_load_unit != "pf" ||
        library.header.capacitive_load_scale != 1.0) {
        ADD_FAILURE() << "the seed point is in ns and pF, the library has " << library.header.time_unit << " and "
                      << library.header.capacitive_load_scale << " " << library.header.capacitive_load_unit;
        return nullptr;
    }

    try {
        return &find_timing(library, "sky130_fd_sc_hd__and2_0", "A", "X", std::nullopt);
    } catch (const std::runtime_error& error) {
        ADD_FAILURE() << error.what();
        return nullptr;
    }
}

// One table of the arc at the seed point
std::optional<Result> seed_lookup(const liberty::TimingGroup& arc, const std::string& table_name) {
    const liberty::Table* table = arc.find_table(table_name);
    if (table == nullptr) {
        ADD_FAILURE() << "no " << table_name << " on the A to X arc";
        return std::nullopt;
    }
    return lookup(*table, seed_slew, seed_load);
}

// OpenSTA's figure against ours
bool agrees(double ours, double theirs) {
    return std::abs(ours - theirs) <= sta_tolerance;
}

// huceff's figure for one transition and quantity, as OpenSTA names them
std::string table_name(const std::string& transition, const std::string& quantity) {
    return quantity == "delay" ? "cell_" + transition : transition + "_transition";
}

// Parsing OpenSTA's output

struct StaFigures {
    std::map<std::string, double> values;  // by "rise delay", "fall slew" and the like
    std::vector<std::string> problems;
};

std::optional<double> parse_number(const std::string& text) {
    if (text.empty())
        return std::nullopt;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

// Every line must read "figure <rise|fall> <delay|slew> <number>" and each of the
// four figures must come once. Any other line, a warning included, is a problem.
StaFigures parse_figures(const std::string& output) {
    StaFigures figures;
    std::istringstream lines(output);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string place = "line " + std::to_string(number) + " \"" + line + "\"";
        std::istringstream words(line);
        std::string tag, transition, quantity, text, extra;
        words >> tag >> transition >> quantity >> text;
        if (tag != "figure") {
            figures.problems.push_back(place + " is not a figure line");
            continue;
        }
        const bool known_transition = transition == "rise" || transition == "fall";
        const bool known_quantity = quantity == "delay" || quantity == "slew";
        const std::optional<double> value = parse_number(text);
        if (!known_transition || !known_quantity || !value || (words >> extra)) {
            figures.problems.push_back(place + " does not parse");
            continue;
        }
        const std::string key = transition + " " + quantity;
        if (figures.values.count(key) != 0) {
            figures.problems.push_back(place + " repeats " + key);
            continue;
        }
        figures.values[key] = *value;
    }

    // Four figures
    for (const char* transition : transitions)
        for (const char* quantity : quantities) {
            const std::string key = std::string(transition) + " " + quantity;
            if (figures.values.count(key) == 0)
                figures.problems.push_back("no figure " + key);
        }
    return figures;
}

// Running OpenSTA

// sta/arc_figures.tcl on the seed netlist. A hung sta ends after two minutes
// with status 124, which fails like any other non-zero status.
CommandResult run_arc_figures(const std::string& liberty, const std::string& from, const std::string& to) {
    const std::string cases = source_dir + "/tests/cases/seed/";
    return run_command("timeout 120 env ARC_LIBERTY=" + quoted(liberty) + " ARC_NETLIST=" + quoted(cases + "and2_arc.v") +
                       " ARC_TOP=and2_arc ARC_SDC=" + quoted(cases + "and2_arc.sdc") + " ARC_FROM=" + quoted(from) +
                       " ARC_TO=" + quoted(to) + " sta -no_init -no_splash -exit " +
                       quoted(source_dir + "/sta/arc_figures.tcl"));
}

// OpenSTA on the kit's Liberty, run once for the tests below
const CommandResult& seed_sta_run() {
    static const CommandResult result = [] {
        const std::string liberty = kit_liberty();
        if (liberty.empty())
            throw std::runtime_error("no sky130_fd_sc_hd__tt_025C_1v80.lib under $PDK_ROOT");
        return run_arc_figures(liberty, "u1/A", "u1/X");
    }();
    return result;
}

// huceff alone

// The seed point lies inside the table, between the third and fourth slew
// points and the fourth and fifth load points (positions from 0 below).
TEST(SeedFigure, HuceffCellRiseGivesTheSeedFigure) {
    const liberty::TimingGroup* arc = seed_arc();
    ASSERT_NE(arc, nullptr);

    const std::optional<Result> rise = seed_lookup(*arc, "cell_rise");
    ASSERT_TRUE(rise);
    EXPECT_EQ(std::lround(rise->value * 10000), 1906) << rise->value;
    EXPECT_LT(std::abs(rise->value - seed_delay), 0.00005) << rise->value;
    EXPECT_EQ(rise->slew, Extrapolation::None);
    EXPECT_EQ(rise->load, Extrapolation::None);

    // Entries around the point
    ASSERT_EQ(rise->entry_count, 4u);
    const std::array<std::pair<std::size_t, std::size_t>, 4> positions = {{{2, 3}, {2, 4}, {3, 3}, {3, 4}}};
    double weights = 0;
    for (std::size_t i = 0; i < 4; ++i) {
        EXPECT_EQ(rise->entries[i].index_1, positions[i].first) << "entry " << i;
        EXPECT_EQ(rise->entries[i].index_2, positions[i].second) << "entry " << i;
        EXPECT_GE(rise->entries[i].weight, 0.0) << "entry " << i;
        weights += rise->entries[i].weight;
    }
    EXPECT_NEAR(weights, 1.0, 1e-12);

    // Matching slew
    const std::optional<Result> slew = seed_lookup(*arc, "rise_transition");
    ASSERT_TRUE(slew);
    EXPECT_TRUE(std::isfinite(slew->value));
    EXPECT_GT(slew->value, 0.0);
    EXPECT_FALSE(slew->extrapolated());
}

// huceff against OpenSTA

TEST(SeedFigure, OpenStaMatchesHuceffOnTheArc) {
    const CommandResult& run = seed_sta_run();
    ASSERT_NE(run.status, 127) << "sta not found on PATH\n" << run.output;
    ASSERT_EQ(run.status, 0) << run.output;

    const StaFigures figures = parse_figures(run.output);
    for (const std::string& problem : figures.problems)
        ADD_FAILURE() << problem;
    ASSERT_TRUE(figures.problems.empty()) << run.output;

    const liberty::TimingGroup* arc = seed_arc();
    ASSERT_NE(arc, nullptr);
    for (const char* transition : transitions)
        for (const char* quantity : quantities) {
            const std::string name = table_name(transition, quantity);
            const std::optional<Result> ours = seed_lookup(*arc, name);
            ASSERT_TRUE(ours);
            EXPECT_FALSE(ours->extrapolated()) << name;
            const double theirs = figures.values.at(std::string(transition) + " " + quantity);
            EXPECT_TRUE(agrees(ours->value, theirs)) << name << ": huceff " << ours->value << ", OpenSTA " << theirs;
        }
}

TEST(SeedFigure, AgreementEndsAtTheTolerance) {
    EXPECT_TRUE(agrees(0.1906, 0.1906 + 0.000099));
    EXPECT_TRUE(agrees(0.1906 + 0.000099, 0.1906));
    EXPECT_FALSE(agrees(0.1906, 0.1906 + 0.000101));
    EXPECT_FALSE(agrees(0.1906 + 0.000101, 0.1906));
}

// The arc script

TEST(SeedFigure, ArcScriptFailsWithoutLiberty) {
    const CommandResult run = run_arc_figures("/nonexistent/nokit/sky130_fd_sc_hd__tt_025C_1v80.lib", "u1/A", "u1/X");
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("/nonexistent/nokit/"), std::string::npos) << run.output;
    EXPECT_TRUE(parse_figures(run.output).values.empty()) << run.output;
}

TEST(SeedFigure, ArcScriptFailsWithoutEdge) {
    const std::string liberty = kit_liberty();
    ASSERT_FALSE(liberty.empty()) << "no sky130_fd_sc_hd__tt_025C_1v80.lib under $PDK_ROOT";
    const CommandResult run = run_arc_figures(liberty, "u1/X", "u1/A");
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("0 timing edges from u1/X to u1/A"), std::string::npos) << run.output;
    EXPECT_TRUE(parse_figures(run.output).values.empty()) << run.output;
}

// The parser of OpenSTA's output

const std::string four_figures =
    "figure rise delay 0.5\n"
    "figure rise slew 0.25\n"
    "figure fall delay 0.125\n"
    "figure fall slew 1e-2\n";

TEST(SeedFigure, ParserReadsFourFigures) {
    const StaFigures figures = parse_figures(four_figures);
    EXPECT_TRUE(figures.problems.empty()) << figures.problems.front();
    ASSERT_EQ(figures.values.size(), 4u);
    EXPECT_EQ(figures.values.at("rise delay"), 0.5);
    EXPECT_EQ(figures.values.at("rise slew"), 0.25);
    EXPECT_EQ(figures.values.at("fall delay"), 0.125);
    EXPECT_EQ(figures.values.at("fall slew"), 0.01);
}

TEST(SeedFigure, ParserFailsOnGarbledLine) {
    for (const std::string garbled : {"figure rise delay 0.5x", "figure rise delay", "figure rise delay nan",
                                      "figure rise speed 0.5", "figure up delay 0.5", "figure rise delay 0.5 ns",
                                      "figure rise delay 0.5\nfigure rise delay 0.5"}) {
        const StaFigures figures = parse_figures(garbled + "\nfigure rise slew 0.25\nfigure fall delay 0.125\n"
                                                          "figure fall slew 0.01\n");
        EXPECT_FALSE(figures.problems.empty()) << garbled;
    }
}

TEST(SeedFigure, ParserFailsOnMissingFigure) {
    const StaFigures figures = parse_figures("figure rise delay 0.5\nfigure rise slew 0.25\nfigure fall delay 0.125\n");
    ASSERT_EQ(figures.problems.size(), 1u);
    EXPECT_EQ(figures.problems.front(), "no figure fall slew");
    EXPECT_FALSE(parse_figures("").problems.empty());
}

TEST(SeedFigure, ParserFailsOnOtherLine) {
    const StaFigures figures = parse_figures("Warning 198: netlist line 6, module not found.\n" + four_figures);
    ASSERT_EQ(figures.problems.size(), 1u);
    EXPECT_NE(figures.problems.front().find("is not a figure line"), std::string::npos) << figures.problems.front();
}

}  // namespace
}  // namespace huceff::nldm
