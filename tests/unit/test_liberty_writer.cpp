// Liberty writer: text, exact read-back and failed writes
#include "char/cell_config.h"
#include "char/function.h"
#include "char/run.h"
#include "char/staging.h"
#include "char_runs.h"
#include "liberty/library.h"
#include "command.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>
#include <string>

#include <unistd.h>

namespace huceff::liberty {
namespace {

namespace fs = std::filesystem;

Table table_of(const std::string& name, const std::string& template_name, std::vector<std::string> variables,
               std::vector<std::vector<double>> indexes, std::vector<double> values) {
    Table table;
    table.name = name;
    table.template_name = template_name;
    table.variables = std::move(variables);
    table.indexes = std::move(indexes);
    table.values = std::move(values);
    return table;
}

// A small library with every item the writer knows
Library sample_library() {
    Library library;
    library.name = "sample";
    library.comments = {"written by the writer test"};

    Header& header = library.header;
    header.time_unit = "1ns";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.leakage_power_unit = "1nW";
    header.capacitive_load_scale = 1;
    header.capacitive_load_unit = "pf";
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1;
    header.nom_process = 1;
    header.nom_voltage = 1.8;
    header.nom_temperature = 25;
    header.operating_conditions = {OperatingConditions{"typical", 1, 1.8, 25, "balanced_tree"}};
    header.default_operating_conditions = "typical";
    library.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};

    const std::vector<std::string> delay_variables = {"input_net_transition", "total_output_net_capacitance"};
    library.templates.push_back(TableTemplate{"delay_2x3", false, delay_variables, {{1, 2}, {1, 2, 3}}});
    library.templates.push_back(
        TableTemplate{"power_2x3", true, {"input_transition_time", "total_output_net_capacitance"}, {{1, 2}, {1, 2, 3}}});
    library.templates.push_back(TableTemplate{"power_2", true, {"input_transition_time"}, {{1, 2}}});

    Cell cell;
    cell.name = "inv_x1";
    cell.comments = {"area is the footprint of the twin"};
    cell.area = 3.7536;
    cell.cell_footprint = "sky130_fd_sc_hd__inv";
    cell.cell_leakage_power = 0.0012;
    cell.leakage_power = {LeakagePower{"A", 0.0021}, LeakagePower{"!A", 0.0003}};
    cell.pg_pins = {PgPin{"VGND", "primary_ground", "VGND", "VNB"}, PgPin{"VNB", "pwell", "VNB"},
                    PgPin{"VPB", "nwell", "VPB"}, PgPin{"VPWR", "primary_power", "VPWR", "VPB"}};

    Pin input;
    input.name = "A";
    input.direction = "input";
    input.capacitance = 0.00236;
    input.rise_capacitance = 0.0024;
    input.fall_capacitance = 0.00232;
    input.max_transition = 1.5;
    input.related_power_pin = "VPWR";
    input.related_ground_pin = "VGND";
    InternalPower input_power;
    input_power.tables.push_back(table_of("rise_power", "power_2", {"input_transition_time"}, {{0.01, 1.5}}, {0.004, 0.005}));
    input_power.tables.push_back(table_of("fall_power", "scalar", {}, {}, {-0.001}));
    input.internal_power.push_back(input_power);

    Pin output;
    output.name = "Y";
    output.direction = "output";
    output.function = "(!A)";
    output.max_capacitance = 0.13;
    output.max_transition = 1.5;
    output.related_power_pin = "VPWR";
    output.related_ground_pin = "VGND";
    TimingGroup timing;
    timing.related_pin = "A";
    timing.timing_sense = "negative_unate";
    timing.timing_type = "combinational";
    timing.when = "A";
    timing.sdf_cond = "A == 1'b1";
    const std::vector<std::vector<double>> grid = {{0.01, 0.5}, {0.0005, 0.01, 0.13}};
    timing.tables.push_back(table_of("cell_rise", "delay_2x3", delay_variables, grid, {0.1, 0.2, 0.3, 0.4, 0.5, 0.6}));
    timing.tables.push_back(table_of("cell_fall", "delay_2x3", delay_variables, grid, {1, 2, 3, 4, 5, 6}));
    timing.tables.push_back(
        table_of("rise_transition", "delay_2x3", delay_variables, grid, {0.01, 0.02, 0.03, 0.04, 0.05, 0.06}));
    timing.tables.push_back(table_of("fall_transition", "delay_2x3", delay_variables, grid, {7, 8, 9, 10, 11, 12}));
    output.timing.push_back(timing);
    InternalPower output_power;
    output_power.related_pin = "A";
    output_power.tables.push_back(table_of("rise_power", "power_2x3",
                                           {"input_transition_time", "total_output_net_capacitance"}, grid,
                                           {0.1, 0.2, 0.3, 0.4, 0.5, 0.6}));
    output.internal_power.push_back(output_power);

    cell.pins = {input, output};
    library.cells.push_back(cell);
    return library;
}

Library read_back(const std::string& text) {
    return build_library(read_tree_text(text, "written.lib"));
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

std::string format_error(const Library& library) {
    try {
        format_library(library);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

// A fresh folder under the system temporary folder, removed with its contents afterwards
class ScratchFolder {
public:
    ScratchFolder() {
        const testing::TestInfo* test = testing::UnitTest::GetInstance()->current_test_info();
        path_ = fs::temp_directory_path() /
                ("huceff_liberty_" + std::string(test->name()) + "_" + std::to_string(getpid()));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~ScratchFolder() {
        std::error_code error;
        fs::remove_all(path_, error);
    }
    const fs::path& path() const { return path_; }
    std::vector<std::string> entries() const {
        std::vector<std::string> names;
        for (const fs::directory_entry& entry : fs::directory_iterator(path_))
            names.push_back(entry.path().filename().string());
        std::sort(names.begin(), names.end());
        return names;
    }

private:
    fs::path path_;
};

TEST(LibertyWriter, WritesEveryItem) {
    const std::string text = format_library(sample_library());
    const char* const lines[] = {
        "library (\"sample\") {\n  /* written by the writer test */\n",
        "  delay_model : table_lookup;\n",
        "  time_unit : \"1ns\";\n",
        "  capacitive_load_unit (1, \"pf\");\n",
        "  slew_lower_threshold_pct_rise : 20;\n",
        "  slew_derate_from_library : 1;\n",
        "  nom_voltage : 1.8;\n",
        "  voltage_map (\"VPWR\", 1.8);\n",
        "  operating_conditions (\"typical\") {\n    process : 1;\n    voltage : 1.8;\n    temperature : 25;\n",
        "  default_operating_conditions : \"typical\";\n",
        "  lu_table_template (\"delay_2x3\") {\n    variable_1 : \"input_net_transition\";\n",
        "  power_lut_template (\"power_2x3\") {\n",
        "  cell (\"inv_x1\") {\n    /* area is the footprint of the twin */\n    area : 3.7536;\n"
        "    cell_footprint : \"sky130_fd_sc_hd__inv\";\n    cell_leakage_power : 0.0012;\n",
        "    leakage_power () {\n      when : \"A\";\n      value : 0.0021;\n    }\n",
        "    pg_pin (\"VPWR\") {\n      pg_type : \"primary_power\";\n      related_bias_pin : \"VPB\";\n"
        "      voltage_name : \"VPWR\";\n    }\n",
        "    pg_pin (\"VPB\") {\n      pg_type : \"nwell\";\n      voltage_name : \"VPB\";\n    }\n",
        "    pin (\"A\") {\n      direction : \"input\";\n      capacitance : 0.00236;\n",
        "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n",
        "      timing () {\n        related_pin : \"A\";\n        timing_sense : \"negative_unate\";\n"
        "        timing_type : \"combinational\";\n        when : \"A\";\n",
        "        cell_rise (\"delay_2x3\") {\n          index_1 (\"0.01, 0.5\");\n"
        "          index_2 (\"0.0005, 0.01, 0.13\");\n"
        "          values (\"0.1, 0.2, 0.3\", \\\n                \"0.4, 0.5, 0.6\");\n        }\n",
        "        fall_power (\"scalar\") {\n          values (\"-0.001\");\n        }\n",
        "      internal_power () {\n        related_pin : \"A\";\n        rise_power (\"power_2x3\") {\n",
    };
    for (const char* line : lines)
        EXPECT_TRUE(contains(text, line)) << "missing:\n" << line << "\nin:\n" << text;

    // Items the input pin does not set are left out
    const std::size_t input = text.find("pin (\"A\")");
    const std::string input_pin = text.substr(input, text.find("pin (\"Y\")") - input);
    EXPECT_FALSE(contains(input_pin, "max_capacitance"));
    EXPECT_FALSE(contains(input_pin, "function"));
    EXPECT_FALSE(contains(input_pin, "timing ()"));
}

TEST(LibertyWriter, ReadsBackToTheSameModel) {
    const Library library = sample_library();
    Library again = read_back(format_library(library));
    Comparison comparison = compare_libraries(library, again);
    for (const std::string& difference : comparison.differences)
        ADD_FAILURE() << difference;
    EXPECT_GT(comparison.numbers, 60u);
    EXPECT_TRUE(again.missing.empty());
    EXPECT_TRUE(again.skipped.empty());
}

const std::vector<double> awkward_numbers = {
    0.1,
    1.0 / 3.0,
    -2.0 / 3.0,
    1e-7,
    6.02214076e23,
    std::numeric_limits<double>::min(),
    std::numeric_limits<double>::denorm_min(),
    std::numeric_limits<double>::max(),
    -0.0,
    0.30000000000000004,
    123456789.12345679,
    0.025828699999999996,
    0.004285019444444445,
    9.9999995,
};

double scalar_power(const Library& library) {
    return library.cells.at(0).pins.at(0).internal_power.at(0).tables.at(1).values.at(0);
}

// The six-digit text of a number, read back
double six_digits(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return std::strtod(text, nullptr);
}

TEST(LibertyWriter, WritesSixSignificantDigits) {
    Library library = sample_library();
    library.cells[0].pins[1].timing[0].tables[0].values = {0.025828699999999996, 0.004285019444444445, 9.9999995,
                                                           123456.5, 1e-7, -0.0};
    const std::string text = format_library(library);
    EXPECT_TRUE(contains(text, "values (\"0.0258287, 0.00428502, 10\", \\\n                \"123456, 1e-07, -0\");"))
        << text;
    EXPECT_FALSE(contains(text, "0.025828699999999996"));
}

TEST(LibertyWriter, SixDigitTextReadsBackAsItsRoundingAndWritesAgainTheSame) {
    Library library = sample_library();
    Table& table = library.cells[0].pins[0].internal_power[0].tables[1];
    for (double value : awkward_numbers) {
        table.values.assign(1, value);
        const std::string text = format_library(library);
        Library again = read_back(text);
        EXPECT_EQ(scalar_power(again), six_digits(value)) << value;
        EXPECT_EQ(format_library(again), text) << value;
    }
}

TEST(LibertyWriter, ExactNumbersReadBackBitForBit) {
    Library library = sample_library();
    Table& table = library.cells[0].pins[0].internal_power[0].tables[1];
    for (double value : awkward_numbers) {
        table.values.assign(1, value);
        const double read = scalar_power(read_back(format_library(library, NumberStyle::exact)));
        EXPECT_EQ(std::memcmp(&read, &value, sizeof value), 0) << value << " read back as " << read;
    }
}

// 1.0000001 and 1.0000004 are both written as 1
TEST(LibertyWriter, RefusesIndexThatStopsIncreasingAtSixDigits) {
    Library library = sample_library();
    library.cells[0].pins[1].timing[0].tables[0].indexes[0] = {1.0000001, 1.0000004};
    EXPECT_EQ(format_error(library),
              "cannot write Liberty: cell inv_x1 pin Y cell_rise index_1 has 1.0000001 and 1.0000004, which do not "
              "increase as written");
    EXPECT_NO_THROW(format_library(library, NumberStyle::exact));

    library = sample_library();
    library.templates[0].indexes[1] = {1, 2.0000001, 2.0000002};
    EXPECT_EQ(format_error(library),
              "cannot write Liberty: template delay_2x3 index_2 has 2.0000001 and 2.0000002, which do not increase as "
              "written");
}

TEST(LibertyWriter, OpenStaReadsDesignRulesWithoutWarning) {
    const Library sample = sample_library();
    ScratchFolder folder;
    const fs::path library = folder.path() / "inv_x1.lib";
    write_library(sample, library.string());
    const fs::path script = folder.path() / "read.tcl";
    std::ofstream(script) << "read_liberty " << library.string() << "\n"
                          << "puts \"cells [llength [get_lib_cells sample/*]]\"\n";

    CommandResult result = run_command("sta -no_init -no_splash -exit " + quoted(script.string()));
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(contains(result.output, "cells 1")) << result.output;
    EXPECT_FALSE(contains(result.output, "Warning")) << result.output;
    EXPECT_FALSE(contains(result.output, "Error")) << result.output;
}

// aoi22_x1 of cells.toml from build_cell_library, with results that differ per side state
Library conditional_library() {
    characterise::DeckSetup setup;
    for (const auto& cell : characterise::read_cell_config(std::string(HUCEFF_SOURCE_DIR) + "/cells/cells.toml"))
        if (cell.name == "aoi22_x1") setup.cell = cell;
    if (setup.cell.name.empty()) throw std::runtime_error("no aoi22_x1 in cells.toml");
    setup.arcs = characterise::derive_arcs(setup.cell);
    setup.header = sample_library().header;
    setup.corner = "tt_025C_1v80";
    setup.vdd = 1.8;
    setup.capacitance_unit = 1e-12;

    const characterise::Grid grid{{0.01, 0.5}, {0.0005, 0.01, 0.13}};
    characterise::Results results;
    for (const auto& point : characterise::missing_points(setup, characterise::grid_probes(grid), {}))
        results[point.key()] = {0.05 + 0.01 * point.state + 0.4 * point.slew + 3 * point.load,
                                0.03 + 0.2 * point.slew + 5 * point.load, -1e-14, -3.6e-15};
    return characterise::build_cell_library(setup, grid, results, char_runs::uniform_leakage(setup.cell, 1e-10), 1.25, "sky130_fd_sc_hd__a22oi_1");
}

// Terms of a when of plain and inverted pins joined by &
std::vector<std::string> when_terms(const std::string& when) {
    std::vector<std::string> terms;
    std::stringstream text(when);
    for (std::string term; std::getline(text, term, '&');) terms.push_back(term);
    return terms;
}

// A when as report_lib_cell prints it, products grouped from the left: (A2*!B1)*!B2
std::string printed_when(const std::string& when) {
    std::vector<std::string> terms = when_terms(when);
    std::string printed = terms.at(0);
    for (size_t i = 1; i < terms.size(); ++i) printed = (i > 1 ? "(" + printed + ")" : printed) + "*" + terms[i];
    return printed;
}

// The Verilog condition of the same state: A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0
std::string verilog_condition(const std::string& when) {
    std::string condition;
    for (const std::string& term : when_terms(when)) {
        bool low = term.front() == '!';
        condition += (condition.empty() ? "" : " && ") + term.substr(low ? 1 : 0) + (low ? " == 1'b0" : " == 1'b1");
    }
    return condition;
}

std::size_t occurrences(const std::string& text, const std::string& part) {
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

TEST(LibertyWriter, ConditionalGroupsReadBackWithWhenAndSdfCond) {
    const Library built = conditional_library();
    ScratchFolder folder;
    const std::string path = (folder.path() / "aoi22_x1.lib").string();
    write_library(built, path, NumberStyle::exact);
    const Library read = read_library(path);
    for (const std::string& difference : compare_libraries(built, read).differences)
        ADD_FAILURE() << difference;

    // Per arc three conditional groups in state order, then the default group
    const std::vector<TimingGroup>& groups = read.cells.at(0).find_pin("Y")->timing;
    ASSERT_EQ(groups.size(), 16u);
    const std::vector<std::pair<std::string, std::string>> first_and_last_arc = {
        {"A2&!B1&!B2", "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"},
        {"A2&!B1&B2", "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"},
        {"A2&B1&!B2", "A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0"},
        {"", ""},
        {"!A1&!A2&B1", "A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1"},
        {"!A1&A2&B1", "A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1"},
        {"A1&!A2&B1", "A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1"},
        {"", ""},
    };
    for (std::size_t i = 0; i < first_and_last_arc.size(); ++i) {
        const TimingGroup& group = groups[i < 4 ? i : i + 8];
        EXPECT_EQ(group.related_pin, i < 4 ? "A1" : "B2") << i;
        EXPECT_EQ(group.when, first_and_last_arc[i].first) << i;
        EXPECT_EQ(group.sdf_cond, first_and_last_arc[i].second) << i;
        EXPECT_EQ(group.timing_sense, "negative_unate") << i;
    }
}

// report_lib_cell prints each when as OpenSTA parsed it, and write_sdf gives each sdf_cond as a COND
TEST(LibertyWriter, OpenStaReadsConditionalGroupsWithoutWarning) {
    const Library built = conditional_library();
    ScratchFolder folder;
    write_library(built, (folder.path() / "aoi22_x1.lib").string());
    std::ofstream(folder.path() / "top.v") << "module top (a1, a2, b1, b2, y);\n  input a1, a2, b1, b2;\n  output y;\n"
                                           << "  aoi22_x1 u1 (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .Y(y));\nendmodule\n";
    std::ofstream(folder.path() / "read.tcl") << "read_liberty aoi22_x1.lib\n"
                                              << "report_lib_cell " << built.name << "/aoi22_x1\n"
                                              << "read_verilog top.v\nlink_design top\nwrite_sdf top.sdf\n";

    // File names relative to the folder, because report_lib_cell prints the file name and the folder's name holds "Warning"
    CommandResult result =
        run_command("cd " + quoted(folder.path().string()) + " && sta -no_init -no_splash -exit read.tcl");
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_FALSE(contains(result.output, "Warning")) << result.output;
    EXPECT_FALSE(contains(result.output, "Error")) << result.output;
    std::ifstream file(folder.path() / "top.sdf");
    std::stringstream sdf;
    sdf << file.rdbuf();

    // Twelve conditional arcs, none of them the default group
    EXPECT_EQ(occurrences(result.output, "\n  when "), 12u) << result.output;
    EXPECT_EQ(occurrences(sdf.str(), "(COND "), 12u) << sdf.str();
    for (const TimingGroup& group : built.cells.at(0).find_pin("Y")->timing) {
        if (group.when.empty()) continue;
        EXPECT_TRUE(contains(result.output, group.related_pin + " -> Y\n  combinational\n  when " +
                                                printed_when(group.when) + "\n"))
            << group.when << "\n" << result.output;
        std::regex condition("\\(COND " + verilog_condition(group.when) + "\\s+\\(IOPATH " + group.related_pin + " Y ");
        EXPECT_TRUE(std::regex_search(sdf.str(), condition)) << group.when << "\n" << sdf.str();
    }
}

TEST(LibertyWriter, RefusesTableWithUnknownTemplate) {
    Library library = sample_library();
    library.cells[0].pins[1].timing[0].tables[0].template_name = "nokit_template";
    EXPECT_EQ(format_error(library),
              "cannot write Liberty: cell inv_x1 pin Y cell_rise names template nokit_template, which the library "
              "does not define as a lu_table_template");
}

TEST(LibertyWriter, RefusesPowerTableOnDelayTemplate) {
    Library library = sample_library();
    Table& power = library.cells[0].pins[1].internal_power[0].tables[0];
    power.template_name = "delay_2x3";
    power.variables = {"input_net_transition", "total_output_net_capacitance"};
    EXPECT_EQ(format_error(library),
              "cannot write Liberty: cell inv_x1 pin Y rise_power names template delay_2x3, which the library "
              "does not define as a power_lut_template");
}

TEST(LibertyWriter, RefusesValueCountOneOffEitherWay) {
    Library library = sample_library();
    std::vector<double>& values = library.cells[0].pins[1].timing[0].tables[0].values;
    values.push_back(0.7);
    EXPECT_EQ(format_error(library), "cannot write Liberty: cell inv_x1 pin Y cell_rise has 7 values where its indexes give 6");
    values.resize(5);
    EXPECT_EQ(format_error(library), "cannot write Liberty: cell inv_x1 pin Y cell_rise has 5 values where its indexes give 6");
}

TEST(LibertyWriter, RefusesOtherVariablesThanTemplate) {
    Library library = sample_library();
    library.cells[0].pins[1].timing[0].tables[0].variables = {"total_output_net_capacitance", "input_net_transition"};
    EXPECT_EQ(format_error(library),
              "cannot write Liberty: cell inv_x1 pin Y cell_rise has other variables than template delay_2x3");
}

TEST(LibertyWriter, RefusesMissingUnit) {
    Library library = sample_library();
    library.header.time_unit.clear();
    EXPECT_EQ(format_error(library), "cannot write Liberty: library sample has no time_unit");
    library = sample_library();
    library.header.capacitive_load_unit.clear();
    EXPECT_EQ(format_error(library), "cannot write Liberty: library sample has no capacitive_load_unit");
}

TEST(LibertyWriter, RefusesTextItCannotQuote) {
    Library library = sample_library();
    library.cells[0].pins[1].function = "(!\"A\")";
    EXPECT_EQ(format_error(library), "cannot write Liberty: text '(!\"A\")' holds a quote, backslash or line break");
    library = sample_library();
    library.cells[0].comments = {"ends */ early"};
    EXPECT_EQ(format_error(library), "cannot write Liberty: comment 'ends */ early' holds */");
}

TEST(LibertyCompare, FindsEachKindOfDifference) {
    const Library library = sample_library();
    EXPECT_TRUE(compare_libraries(library, library).differences.empty());

    Library changed = library;
    changed.cells[0].pins[1].timing[0].tables[0].values[4] = std::nextafter(0.5, 1.0);
    EXPECT_EQ(compare_libraries(library, changed).differences,
              (std::vector<std::string>{"cell inv_x1 pin Y timing 1 cell_rise values[4]: 0.5 against 0.5000000000000001"}));

    changed = library;
    changed.cells[0].pins[0].max_transition.reset();
    changed.header.time_unit = "1ps";
    EXPECT_EQ(compare_libraries(library, changed).differences,
              (std::vector<std::string>{"time_unit: '1ns' against '1ps'",
                                        "cell inv_x1 pin A max_transition: 1.5 against unset"}));

    changed = library;
    changed.cells[0].cell_footprint = "sky130_fd_sc_hd__buf";
    changed.cells[0].pg_pins[3].related_bias_pin.clear();
    EXPECT_EQ(compare_libraries(library, changed).differences,
              (std::vector<std::string>{"cell inv_x1 cell_footprint: 'sky130_fd_sc_hd__inv' against 'sky130_fd_sc_hd__buf'",
                                        "cell inv_x1 pg_pin VPWR related_bias_pin: 'VPB' against ''"}));

    changed = library;
    changed.cells[0].pins.pop_back();
    EXPECT_EQ(compare_libraries(library, changed).differences,
              (std::vector<std::string>{"cell inv_x1 pins count: 2 against 1"}));
}

TEST(LibertyWriter, WriteLeavesOnlyTheTarget) {
    ScratchFolder folder;
    const std::string path = (folder.path() / "inv_x1.lib").string();
    write_library(sample_library(), path);
    EXPECT_EQ(folder.entries(), (std::vector<std::string>{"inv_x1.lib"}));

    Comparison comparison = compare_libraries(sample_library(), read_library(path));
    EXPECT_TRUE(comparison.differences.empty());
}

TEST(LibertyWriter, WriteToMissingFolderThrowsAndLeavesNothing) {
    ScratchFolder folder;
    const fs::path missing = folder.path() / "no_such_folder";
    EXPECT_THROW(write_library(sample_library(), (missing / "inv_x1.lib").string()), std::runtime_error);
    EXPECT_FALSE(fs::exists(missing));
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, WriteUnderRegularFileThrowsAndLeavesNothing) {
    ScratchFolder folder;
    const fs::path file = folder.path() / "plain";
    std::ofstream(file) << "plain\n";
    EXPECT_THROW(write_library(sample_library(), (file / "inv_x1.lib").string()), std::runtime_error);
    EXPECT_EQ(folder.entries(), (std::vector<std::string>{"plain"}));
}

// The target is a folder, so the rename fails after the temporary file is written
TEST(LibertyWriter, FailedRenameRemovesTheTemporary) {
    ScratchFolder folder;
    const fs::path target = folder.path() / "inv_x1.lib";
    fs::create_directory(target);
    fs::create_directory(target / "inside");
    try {
        write_library(sample_library(), target.string());
        FAIL() << "wrote over a folder";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "rename")) << error.what();
    }
    EXPECT_EQ(folder.entries(), (std::vector<std::string>{"inv_x1.lib"}));
    EXPECT_TRUE(fs::is_directory(target / "inside"));
}

TEST(LibertyWriter, RefusedModelLeavesTheOldFile) {
    ScratchFolder folder;
    const fs::path target = folder.path() / "inv_x1.lib";
    std::ofstream(target) << "old\n";

    Library library = sample_library();
    library.header.time_unit.clear();
    EXPECT_THROW(write_library(library, target.string()), std::runtime_error);

    std::ifstream file(target);
    std::stringstream text;
    text << file.rdbuf();
    EXPECT_EQ(text.str(), "old\n");
    EXPECT_EQ(folder.entries(), (std::vector<std::string>{"inv_x1.lib"}));
}

}  // namespace
}  // namespace huceff::liberty
