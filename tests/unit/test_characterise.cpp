// Written tables: side-state maxima and the Liberty cell built from results
#include "char/cell_config.h"
#include "char/function.h"
#include "char/staging.h"
#include "char_runs.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <unistd.h>

using namespace huceff::characterise;
using char_runs::uniform_leakage;
namespace liberty = huceff::liberty;

namespace {

// A value as the writer gives it, at six significant digits
double six_digits(double value) { return std::stod(fmt::format("{:.6g}", value)); }

const std::string source_dir = HUCEFF_SOURCE_DIR;

// An arc of A to X with two side states, B low (positive) and B high (negative)
Arc two_state_arc() {
    Arc arc;
    arc.related_pin = "A";
    arc.output_pin = "X";
    arc.timing_sense = "non_unate";
    arc.states = {{{{"B", false}}, "positive_unate", "!B"}, {{{"B", true}}, "negative_unate", "B"}};
    return arc;
}

std::string key(const std::string& edge, int state, double slew, double load) {
    return Point{"A", "X", edge, state, slew, load}.key();
}

CellConfig inverter() {
    for (const auto& cell : read_cell_config(source_dir + "/cells/cells.toml"))
        if (cell.name == "inv_x1") return cell;
    throw std::runtime_error("no inv_x1 in cells.toml");
}

DeckSetup inverter_setup() {
    DeckSetup setup;
    setup.cell = inverter();
    setup.arcs = derive_arcs(setup.cell);
    setup.header.time_unit = "1ns";
    setup.header.voltage_unit = "1V";
    setup.header.current_unit = "1mA";
    setup.header.leakage_power_unit = "1nW";
    setup.header.capacitive_load_scale = 1;
    setup.header.capacitive_load_unit = "pf";
    setup.header.input_threshold_pct_rise = setup.header.input_threshold_pct_fall = 50;
    setup.header.output_threshold_pct_rise = setup.header.output_threshold_pct_fall = 50;
    setup.header.slew_lower_threshold_pct_rise = setup.header.slew_lower_threshold_pct_fall = 20;
    setup.header.slew_upper_threshold_pct_rise = setup.header.slew_upper_threshold_pct_fall = 80;
    setup.header.slew_derate_from_library = 1;
    setup.header.nom_voltage = 1.8;
    setup.header.nom_temperature = 25;
    setup.header.nom_process = 1;
    setup.corner = "tt_025C_1v80";
    setup.section = "tt";
    setup.netlist = setup.cell.netlist;
    setup.vdd = 1.8;
    setup.temperature = 25;
    setup.time_unit = 1e-9;
    setup.capacitance_unit = 1e-12;
    return setup;
}

const Tolerance nanosecond_tolerance = refinement_tolerance(1e-9);

const Grid small_grid{{0.1, 0.5}, {0.001, 0.01, 0.05}};

// Delays and slews that differ per edge and point, so a swap or transposition shows
Result hand_result(const std::string& edge, double slew, double load) {
    bool rise = edge == "rise";
    Result result;
    result.delay = (rise ? 0.02 : 0.03) + (rise ? 0.4 : 0.3) * slew + (rise ? 5 : 3) * load;
    result.slew = (rise ? 0.04 : 0.05) + (rise ? 0.1 : 0.2) * slew + (rise ? 7 : 4) * load;
    result.supply_charge = -1e-14;
    result.input_charge = rise ? 1e-15 : -1e-15;
    return result;
}

Results inverter_results() {
    Results results;
    for (const char* edge : {"rise", "fall"})
        for (double slew : small_grid.slews)
            for (double load : small_grid.loads)
                results[Point{"A", "Y", edge, 0, slew, load}.key()] = hand_result(edge, slew, load);

    // Capacitance point: the middle slew (index 1 of 2) and the smallest load. The output rises on a falling input.
    results[Point{"A", "Y", "rise", 0, 0.5, 0.001}.key()].input_charge = -3.6e-15;
    results[Point{"A", "Y", "fall", 0, 0.5, 0.001}.key()].input_charge = 5.4e-15;
    return results;
}

const liberty::Table& table_of(const liberty::TimingGroup& group, const std::string& name) {
    const liberty::Table* table = group.find_table(name);
    if (!table) throw std::runtime_error("no table " + name);
    return *table;
}

}  // namespace

// Side-state maxima

TEST(WrittenValue, LargestOfTwoStatesInBothOrders) {
    Arc arc = two_state_arc();
    for (bool first_larger : {true, false}) {
        Results results;
        results[key("rise", 0, 0.1, 0.01)] = {first_larger ? 0.3 : 0.2, first_larger ? 0.1 : 0.4, 0, 0};
        results[key("rise", 1, 0.1, 0.01)] = {first_larger ? 0.2 : 0.3, first_larger ? 0.4 : 0.1, 0, 0};

        // Delay and slew take their maxima from different states
        EXPECT_EQ(written_value(arc, "rise", true, results, 0.1, 0.01, -1), 0.3) << first_larger;
        EXPECT_EQ(written_value(arc, "rise", false, results, 0.1, 0.01, -1), 0.4) << first_larger;

        // A named state is that state's own value
        EXPECT_EQ(written_value(arc, "rise", true, results, 0.1, 0.01, 0), first_larger ? 0.3 : 0.2);
        EXPECT_EQ(written_value(arc, "rise", true, results, 0.1, 0.01, 1), first_larger ? 0.2 : 0.3);
        EXPECT_EQ(written_value(arc, "rise", false, results, 0.1, 0.01, 1), first_larger ? 0.4 : 0.1);
    }
}

TEST(WrittenValue, MissingResultThrows) {
    Arc arc = two_state_arc();
    Results results;
    results[key("rise", 0, 0.1, 0.01)] = {0.3, 0.1, 0, 0};
    EXPECT_THROW(written_value(arc, "rise", true, results, 0.1, 0.01, -1), std::runtime_error);
    EXPECT_THROW(written_value(arc, "rise", true, results, 0.1, 0.01, 1), std::runtime_error);
    EXPECT_THROW(written_value(arc, "fall", true, results, 0.1, 0.01, 0), std::runtime_error);
    EXPECT_EQ(written_value(arc, "rise", true, results, 0.1, 0.01, 0), 0.3);
}

// A state the arc does not have must not give -inf
TEST(WrittenValue, StateOutOfRangeThrows) {
    Arc arc = two_state_arc();
    Results results;
    results[key("rise", 0, 0.1, 0.01)] = {0.3, 0.1, 0, 0};
    results[key("rise", 1, 0.1, 0.01)] = {0.2, 0.4, 0, 0};
    EXPECT_THROW(written_value(arc, "rise", true, results, 0.1, 0.01, 2), std::runtime_error);
}

// The maximum of two crossing planes is judged on what is written
TEST(WrittenValue, CrossingStatesGainIndexPoint) {
    Arc arc = two_state_arc();
    const Grid grid{{0.1, 0.5}, {0.01, 0.05}};
    auto probes = refinement_probes(grid, 4);
    for (double slew : grid.slews)
        for (double load : grid.loads) probes.push_back({slew, load});

    // 200 + 60x and 200 + 60y ps, x and y running from 0 to 1 across the cell
    Results results;
    for (const auto& probe : probes) {
        double x = (probe.slew - 0.1) / 0.4;
        double y = (probe.load - 0.01) / 0.04;
        results[key("rise", 0, probe.slew, probe.load)] = {0.200 + 0.060 * x, 0.1, 0, 0};
        results[key("rise", 1, probe.slew, probe.load)] = {0.200 + 0.060 * y, 0.1, 0, 0};
    }

    for (int state : {0, 1}) {
        auto value = [&](double slew, double load) { return written_value(arc, "rise", true, results, slew, load, state); };
        EXPECT_TRUE(judge_table(grid, value, nanosecond_tolerance, 4, "state").empty()) << state;
    }

    auto maximum = [&](double slew, double load) { return written_value(arc, "rise", true, results, slew, load, -1); };
    auto misses = judge_table(grid, maximum, nanosecond_tolerance, 4, "default");
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_NEAR(misses.front().simulated, 0.230, 1e-9);
    EXPECT_NEAR(misses.front().interpolated, 0.245, 1e-9);

    Grid refined = refine_grid(grid, misses, grid, 3);
    EXPECT_EQ(refined.slews.size() + refined.loads.size(), 5u);
    const std::vector<double> slews{0.1, 0.3, 0.5};
    const std::vector<double> loads{0.01, 0.03, 0.05};
    EXPECT_TRUE(refined.slews == slews || refined.loads == loads);
}

// Liberty cell

// Unequal leakage in both orders, so a swapped state or a sum for the mean shows
TEST(CellLibrary, LeakagePerStateInTheLibraryUnitAndTheirMean) {
    DeckSetup setup = inverter_setup();
    for (auto [low, high] : {std::pair{2e-13, 5e-10}, std::pair{5e-10, 2e-13}}) {
        liberty::Library library =
            build_cell_library(setup, small_grid, inverter_results(), {{"!A", low}, {"A", high}}, 1.25, "sky130_fd_sc_hd__inv_1");
        const liberty::Cell& cell = library.cells.front();
        ASSERT_EQ(cell.leakage_power.size(), 2u);
        EXPECT_EQ(cell.leakage_power[0].when, "!A");
        EXPECT_NEAR(cell.leakage_power[0].value, low / 1e-9, 1e-12 * low / 1e-9);
        EXPECT_EQ(cell.leakage_power[1].when, "A");
        EXPECT_NEAR(cell.leakage_power[1].value, high / 1e-9, 1e-12 * high / 1e-9);
        ASSERT_TRUE(cell.cell_leakage_power.has_value());
        EXPECT_NEAR(*cell.cell_leakage_power, (low + high) / 2 / 1e-9, 1e-12);
    }
}

TEST(CellLibrary, UnknownPowerOrVoltageUnitFails) {
    DeckSetup setup = inverter_setup();
    setup.header.leakage_power_unit = "1kW";
    EXPECT_THROW(build_cell_library(setup, small_grid, inverter_results(), uniform_leakage(setup.cell, 1e-10), 1.25,
                                    "sky130_fd_sc_hd__inv_1"),
                 std::runtime_error);
    setup = inverter_setup();
    setup.header.voltage_unit = "1mV";
    EXPECT_THROW(build_cell_library(setup, small_grid, inverter_results(), uniform_leakage(setup.cell, 1e-10), 1.25,
                                    "sky130_fd_sc_hd__inv_1"),
                 std::runtime_error);
}

TEST(CellLibrary, TablesFromTheirOwnEdge) {
    DeckSetup setup = inverter_setup();
    liberty::Library library = build_cell_library(setup, small_grid, inverter_results(), uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__inv_1");
    ASSERT_EQ(library.cells.size(), 1u);
    const liberty::Cell& cell = library.cells.front();
    EXPECT_EQ(cell.name, "inv_x1");
    EXPECT_EQ(cell.area, 1.25);

    const liberty::Pin* output = cell.find_pin("Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->direction, "output");
    EXPECT_EQ(output->function, "!A");
    ASSERT_EQ(output->timing.size(), 1u);
    const liberty::TimingGroup& group = output->timing.front();
    EXPECT_EQ(group.related_pin, "A");
    EXPECT_EQ(group.timing_sense, "negative_unate");
    EXPECT_EQ(group.timing_type, "combinational");
    EXPECT_TRUE(group.when.empty());

    // Rows over slews, columns over loads
    for (const char* edge : {"rise", "fall"}) {
        const auto& delay = table_of(group, std::string("cell_") + edge);
        const auto& slew = table_of(group, std::string(edge) + "_transition");
        for (const auto* table : {&delay, &slew}) {
            ASSERT_EQ(table->indexes.size(), 2u);
            EXPECT_EQ(table->indexes[0], small_grid.slews);
            EXPECT_EQ(table->indexes[1], small_grid.loads);
            EXPECT_EQ(table->variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
            ASSERT_EQ(table->values.size(), 6u);
        }
        size_t n = 0;
        for (double s : small_grid.slews)
            for (double l : small_grid.loads) {
                EXPECT_EQ(delay.values[n], hand_result(edge, s, l).delay) << edge << " " << s << " " << l;
                EXPECT_EQ(slew.values[n], hand_result(edge, s, l).slew) << edge << " " << s << " " << l;
                ++n;
            }
    }

    // Expected from the fabricated model: cell_rise at slew 0.5 and load 0.01 is 0.02 + 0.2 + 0.05
    EXPECT_NEAR(table_of(group, "cell_rise").values[4], 0.27, 1e-12);

    // One delay template for every timing table and one power template on the same index
    ASSERT_EQ(library.templates.size(), 2u);
    EXPECT_EQ(library.templates.front().indexes, (std::vector<std::vector<double>>{small_grid.slews, small_grid.loads}));
    EXPECT_FALSE(library.templates.front().power);
    EXPECT_TRUE(library.templates.back().power);
    EXPECT_EQ(library.templates.back().indexes, library.templates.front().indexes);
}

TEST(CellLibrary, CapacitanceFromInputCharge) {
    DeckSetup setup = inverter_setup();
    liberty::Library library = build_cell_library(setup, small_grid, inverter_results(), uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__inv_1");
    const liberty::Pin* input = library.cells.front().find_pin("A");
    ASSERT_NE(input, nullptr);
    EXPECT_EQ(input->direction, "input");

    // 3.6e-15 C over 1.8 V is 0.002 pF on the falling input, 5.4e-15 C gives 0.003 pF on the rising one
    ASSERT_TRUE(input->fall_capacitance && input->rise_capacitance && input->capacitance);
    EXPECT_NEAR(*input->fall_capacitance, 0.002, 1e-12);
    EXPECT_NEAR(*input->rise_capacitance, 0.003, 1e-12);
    EXPECT_NEAR(*input->capacitance, 0.0025, 1e-12);

    // fF units
    setup.header.capacitive_load_unit = "ff";
    setup.capacitance_unit = 1e-15;
    library = build_cell_library(setup, small_grid, inverter_results(), uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__inv_1");
    EXPECT_NEAR(*library.cells.front().find_pin("A")->fall_capacitance, 2.0, 1e-9);
}

// Pin A of an arc with two side states and pin B of one arc, for the capacitance maximum
DeckSetup two_state_setup() {
    DeckSetup setup = inverter_setup();
    setup.cell.name = "two_state_x1";
    setup.cell.inputs = {"A", "B"};
    setup.cell.outputs = {"X"};
    setup.cell.functions = {{"X", "A^B"}};
    Arc other;
    other.related_pin = "B";
    other.output_pin = "X";
    other.timing_sense = "positive_unate";
    other.states = {{{{"A", false}}, "positive_unate", "!A"}};
    setup.arcs = {two_state_arc(), other};
    return setup;
}

Results two_state_results(const DeckSetup& setup) {
    Results results;
    for (const auto& arc : setup.arcs)
        for (const char* edge : {"rise", "fall"})
            for (int state = 0; state < int(arc.states.size()); ++state)
                for (double slew : small_grid.slews)
                    for (double load : small_grid.loads)
                        results[Point{arc.related_pin, "X", edge, state, slew, load}.key()] = hand_result(edge, slew, load);
    return results;
}

// State 0 (!B) is positive, so its input edge is the output's; state 1 (B) is negative
TEST(CellLibrary, CapacitanceLargestOverSideStates) {
    DeckSetup setup = two_state_setup();
    for (int larger : {0, 1}) {
        Results results = two_state_results(setup);
        auto charge = [&](const char* edge, int state, double coulomb) {
            results[Point{"A", "X", edge, state, 0.5, 0.001}.key()].input_charge = coulomb;
        };

        // Rising input: 5.4e-15 C (0.003 pF) against 3.6e-15 C. Falling input: 7.2e-15 C (0.004 pF) against 1.8e-15 C.
        charge("rise", 0, larger == 0 ? 5.4e-15 : 3.6e-15);
        charge("fall", 1, larger == 0 ? -3.6e-15 : -5.4e-15);
        charge("fall", 0, larger == 0 ? -7.2e-15 : -1.8e-15);
        charge("rise", 1, larger == 0 ? 1.8e-15 : 7.2e-15);

        liberty::Library library = build_cell_library(setup, small_grid, results, uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__xor2_1");
        const liberty::Pin* input = library.cells.front().find_pin("A");
        ASSERT_NE(input, nullptr);
        ASSERT_TRUE(input->rise_capacitance && input->fall_capacitance);
        EXPECT_NEAR(*input->rise_capacitance, 0.003, 1e-12) << larger;
        EXPECT_NEAR(*input->fall_capacitance, 0.004, 1e-12) << larger;
    }
}

// The default group of A to X is non-unate. State 0 (!B) raises the output on a rising input and
// state 1 (B) on a falling one. At the small slew one state is slower, at the large slew the
// other, so each entry of cell_rise and rise_transition names the input edge it came from.
TEST(CellLibrary, NonUnateDefaultGroupTakesTheSlowerInputEdge) {
    DeckSetup setup = two_state_setup();
    for (int slower_at_small_slew : {0, 1}) {
        Results results = two_state_results(setup);
        auto value = [&](int state, double slew, double load) {
            bool slower = (slew < 0.3) == (state == slower_at_small_slew);
            return Result{(slower ? 0.3 : 0.2) + state * 0.001 + load, (slower ? 0.07 : 0.09) + state * 0.001 + load,
                          -1e-14, 0};
        };
        for (int state : {0, 1})
            for (double slew : small_grid.slews)
                for (double load : small_grid.loads) {
                    Result result = value(state, slew, load);
                    result.input_charge = results[Point{"A", "X", "rise", state, slew, load}.key()].input_charge;
                    results[Point{"A", "X", "rise", state, slew, load}.key()] = result;
                }

        liberty::Library library = build_cell_library(setup, small_grid, results, uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__xor2_1");
        const liberty::Pin* output = library.cells.front().find_pin("X");
        ASSERT_NE(output, nullptr);
        std::map<std::string, const liberty::TimingGroup*> groups;
        for (const auto& group : output->timing)
            if (group.related_pin == "A") groups[group.when] = &group;
        ASSERT_EQ(groups.size(), 3u);
        EXPECT_EQ(groups.at("")->timing_sense, "non_unate");
        EXPECT_EQ(groups.at("!B")->timing_sense, "positive_unate");
        EXPECT_EQ(groups.at("B")->timing_sense, "negative_unate");

        // Each entry from the slower state's input edge: rising where state 0 is slower, falling where state 1 is
        const auto& delay = table_of(*groups.at(""), "cell_rise");
        const auto& slew = table_of(*groups.at(""), "rise_transition");
        size_t n = 0;
        for (double s : small_grid.slews)
            for (double l : small_grid.loads) {
                int slower = s < 0.3 ? slower_at_small_slew : 1 - slower_at_small_slew;
                std::string input_edge = slower == 0 ? "rising A" : "falling A";
                EXPECT_DOUBLE_EQ(delay.values[n], value(slower, s, l).delay) << input_edge << " at " << s << " " << l;
                EXPECT_DOUBLE_EQ(slew.values[n], value(1 - slower, s, l).slew) << "slew at " << s << " " << l;
                ++n;
            }

        // The conditional groups keep their own edge
        EXPECT_DOUBLE_EQ(table_of(*groups.at("!B"), "cell_rise").values[0], value(0, 0.1, 0.001).delay);
        EXPECT_DOUBLE_EQ(table_of(*groups.at("B"), "cell_rise").values[0], value(1, 0.1, 0.001).delay);
    }
}

// The largest slew of the index on every pin, the largest load on the output
TEST(CellLibrary, DesignRulesFromTheGrid) {
    DeckSetup setup = inverter_setup();
    liberty::Library library = build_cell_library(setup, small_grid, inverter_results(), uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__inv_1");
    const liberty::Cell& cell = library.cells.front();
    const liberty::Pin* input = cell.find_pin("A");
    const liberty::Pin* output = cell.find_pin("Y");
    ASSERT_TRUE(input && output);
    ASSERT_TRUE(input->max_transition && output->max_transition && output->max_capacitance);
    EXPECT_EQ(*input->max_transition, 0.5);
    EXPECT_EQ(*output->max_transition, 0.5);
    EXPECT_EQ(*output->max_capacitance, 0.05);
    EXPECT_FALSE(input->max_capacitance);

    EXPECT_EQ(cell.cell_footprint, "inv");
    std::map<std::string, std::string> bias;
    for (const auto& pin : cell.pg_pins) bias[pin.name] = pin.related_bias_pin;
    EXPECT_EQ(bias["VPWR"], "VPB");
    EXPECT_EQ(bias["VGND"], "VNB");
    EXPECT_EQ(bias["VPB"], "");
    EXPECT_EQ(bias["VNB"], "");
}

TEST(CellLibrary, FootprintFromTheDriveSuffix) {
    EXPECT_EQ(footprint_of("inv_x1"), "inv");
    EXPECT_EQ(footprint_of("inv_x8"), "inv");
    EXPECT_EQ(footprint_of("nand3_x2"), "nand3");
    EXPECT_EQ(footprint_of("aoi22_x12"), "aoi22");
    EXPECT_THROW(footprint_of("nand3"), std::runtime_error);
    EXPECT_THROW(footprint_of("nand3_x"), std::runtime_error);
    EXPECT_THROW(footprint_of("_x2"), std::runtime_error);

    EXPECT_EQ(drive_of("inv_x1"), 1);
    EXPECT_EQ(drive_of("inv_x8"), 8);
    EXPECT_EQ(drive_of("aoi22_x12"), 12);
    EXPECT_THROW(drive_of("nand3"), std::runtime_error);
    EXPECT_THROW(drive_of("nand3_x"), std::runtime_error);
}

TEST(CellLibrary, WrittenAndReadBack) {
    DeckSetup setup = inverter_setup();
    liberty::Library library = build_cell_library(setup, small_grid, inverter_results(), uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__inv_1");
    std::string path = (std::filesystem::temp_directory_path() /
                        ("huceff_test_characterise_" + std::to_string(::getpid()) + "_inv_x1.lib"))
                           .string();
    liberty::write_library(library, path);
    liberty::Library read = liberty::read_library(path);
    std::filesystem::remove(path);

    const liberty::Cell* cell = read.find_cell("inv_x1");
    ASSERT_NE(cell, nullptr);
    const liberty::Table* rise = cell->find_pin("Y")->timing.front().find_table("cell_rise");
    ASSERT_NE(rise, nullptr);
    const std::vector<double>& built = table_of(library.cells.front().pins.back().timing.front(), "cell_rise").values;
    ASSERT_EQ(rise->values.size(), built.size());
    for (size_t i = 0; i < built.size(); ++i) EXPECT_EQ(rise->values[i], six_digits(built[i])) << i;
    EXPECT_EQ(cell->find_pin("A")->fall_capacitance, library.cells.front().find_pin("A")->fall_capacitance);
    EXPECT_EQ(cell->find_pin("A")->max_transition, 0.5);
    EXPECT_EQ(cell->find_pin("Y")->max_capacitance, 0.05);
}

TEST(CellLibrary, MissingGridPointThrows) {
    DeckSetup setup = inverter_setup();

    // A table point and the capacitance point
    for (const Point& missing : {Point{"A", "Y", "fall", 0, 0.1, 0.05}, Point{"A", "Y", "rise", 0, 0.5, 0.001}}) {
        Results results = inverter_results();
        ASSERT_EQ(results.erase(missing.key()), 1u);
        EXPECT_THROW(build_cell_library(setup, small_grid, results, uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__inv_1"), std::runtime_error)
            << missing.key();
    }
}
