// Typed library model built from the attribute tree
#include "liberty/library.h"
#include "command.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>

#include <unistd.h>

namespace huceff::liberty {
namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/liberty/";

// One library with two templates around the given cell text
std::string with_cell(const std::string& cell) {
    return "library (model) {\n"
           "  lu_table_template (delay_2x3) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"1, 2\");\n"
           "    index_2 (\"1, 2, 3\");\n"
           "  }\n"
           "  power_lut_template (power_2) {\n"
           "    variable_1 : input_transition_time;\n"
           "    index_1 (\"1, 2\");\n"
           "  }\n" +
           cell + "}\n";
}

// A cell whose Y pin holds one timing group from A with the given table text, and an empty pin A after Y
std::string with_table(const std::string& table) {
    return with_cell("  cell (c) {\n    pin (Y) {\n      timing () {\n        related_pin : \"A\";\n" + table +
                     "      }\n    }\n    pin (A) {\n    }\n  }\n");
}

Library build(const std::string& text) {
    return build_library(read_tree_text(text, "model.lib"));
}

std::string build_error(const std::string& text) {
    try {
        build(text);
    } catch (const ReadError& error) {
        return error.what();
    }
    return "no error";
}

const Table& first_table(const Library& library) {
    return library.cells.at(0).find_pin("Y")->timing.at(0).tables.at(0);
}

TEST(LibertyModel, ReadsHeaderItems) {
    Library library = read_library(cases + "syntax.lib");
    const Header& header = library.header;
    EXPECT_EQ(library.name, "syntax");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_EQ(header.capacitive_load_scale, 1.0);
    EXPECT_EQ(header.capacitive_load_unit, "pf");
    EXPECT_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_EQ(header.nom_voltage, 1.8);
    EXPECT_EQ(header.nom_temperature, 25.0);
    ASSERT_EQ(header.operating_conditions.size(), 1u);
    EXPECT_EQ(header.operating_conditions[0].name, "typical");
    EXPECT_EQ(header.operating_conditions[0].tree_type, "balanced_tree");
    EXPECT_EQ(header.default_operating_conditions, "typical");
    EXPECT_TRUE(library.missing.empty());

    ASSERT_EQ(library.voltage_map.size(), 2u);
    EXPECT_EQ(library.voltage_map[0].first, "VPWR");
    EXPECT_EQ(library.voltage_map[0].second, 1.8);
    EXPECT_EQ(library.voltage_map[1].second, 0.0);
}

TEST(LibertyModel, NotesMissingHeaderItemsAndKeepsTheirFields) {
    Library library = build("library (bare) {\n  time_unit : \"1ps\";\n  nom_voltage : 1.2;\n}\n");
    EXPECT_EQ(library.header.time_unit, "1ps");
    EXPECT_EQ(library.header.nom_voltage, 1.2);
    EXPECT_EQ(library.header.slew_derate_from_library, 1.0);

    const auto noted = [&](const std::string& item) {
        return std::find(library.missing.begin(), library.missing.end(), item) != library.missing.end();
    };
    EXPECT_FALSE(noted("time_unit"));
    EXPECT_FALSE(noted("nom_voltage"));
    for (const char* item : {"voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit",
                             "slew_derate_from_library", "nom_temperature", "input_threshold_pct_rise",
                             "slew_upper_threshold_pct_fall", "operating_conditions", "default_operating_conditions"})
        EXPECT_TRUE(noted(item)) << item;
}

TEST(LibertyModel, HeaderItemSetTwiceFails) {
    EXPECT_EQ(build_error("library (twice) {\n  nom_voltage : 1.2;\n  nom_voltage : 1.8;\n}\n"),
              "model.lib:3:3: nom_voltage is set twice");
}

TEST(LibertyModel, HeaderNumberThatIsNotANumberFails) {
    EXPECT_EQ(build_error("library (word) {\n  nom_voltage : VDD;\n}\n"),
              "model.lib:2:3: nom_voltage expects a number, found 'VDD'");
}

TEST(LibertyModel, ReadsCellPinsAndPower) {
    Library library = read_library(cases + "syntax.lib");
    ASSERT_EQ(library.cells.size(), 1u);
    const Cell& cell = library.cells[0];
    EXPECT_EQ(cell.name, "inv");
    EXPECT_EQ(cell.area, 3.75);
    EXPECT_EQ(cell.cell_leakage_power, 1.25e-3);
    ASSERT_EQ(cell.leakage_power.size(), 1u);
    EXPECT_EQ(cell.leakage_power[0].when, "!A");
    EXPECT_EQ(cell.leakage_power[0].value, 2e-3);
    ASSERT_EQ(cell.comments.size(), 1u);
    EXPECT_EQ(cell.comments[0], "area from the layout");

    ASSERT_EQ(cell.pg_pins.size(), 2u);
    EXPECT_EQ(cell.pg_pins[0].name, "VPWR");
    EXPECT_EQ(cell.pg_pins[0].pg_type, "primary_power");
    EXPECT_EQ(cell.pg_pins[1].voltage_name, "VGND");

    const Pin* input = cell.find_pin("A");
    ASSERT_NE(input, nullptr);
    EXPECT_EQ(input->direction, "input");
    EXPECT_EQ(input->capacitance, 0.0017);
    EXPECT_EQ(input->rise_capacitance, 0.0018);
    EXPECT_EQ(input->fall_capacitance, 0.0016);
    EXPECT_FALSE(input->max_transition.has_value());
    EXPECT_EQ(input->related_power_pin, "VPWR");
    EXPECT_EQ(input->related_ground_pin, "VGND");

    const Pin* output = cell.find_pin("Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->function, "(!A)");
    EXPECT_EQ(output->max_capacitance, 0.2);
    EXPECT_EQ(output->max_transition, 1.5);
    ASSERT_EQ(output->timing.size(), 1u);
    const TimingGroup& timing = output->timing[0];
    EXPECT_EQ(timing.related_pin, "A");
    EXPECT_EQ(timing.timing_sense, "negative_unate");
    EXPECT_EQ(timing.timing_type, "combinational");
    EXPECT_EQ(timing.when, "A");
    EXPECT_EQ(timing.sdf_cond, "A == 1'b1");
    EXPECT_EQ(timing.tables.size(), 2u);

    ASSERT_EQ(output->internal_power.size(), 1u);
    EXPECT_EQ(output->internal_power[0].related_pin, "A");
    const Table& power = output->internal_power[0].tables.at(0);
    EXPECT_EQ(power.name, "rise_power");
    EXPECT_EQ(power.template_name, "power_2x3");
    EXPECT_EQ(power.indexes.at(0), (std::vector<double>{1, 2}));
    EXPECT_EQ(power.indexes.at(1), (std::vector<double>{0.001, 0.01, 0.1}));
}

TEST(LibertyModel, TableOverridingTemplateIndexUsesItsOwn) {
    Library library = read_library(cases + "syntax.lib");
    const TimingGroup& timing = library.cells[0].find_pin("Y")->timing[0];

    const Table* rise = timing.find_table("cell_rise");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->template_name, "delay_2x3");
    EXPECT_EQ(rise->variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
    EXPECT_EQ(rise->indexes.at(0), (std::vector<double>{0.01, 0.5}));
    EXPECT_EQ(rise->indexes.at(1), (std::vector<double>{0.001, 0.01, 0.1}));
    EXPECT_EQ(rise->values, (std::vector<double>{0.1, 0.2, 0.3, 0.4, 0.5, 0.6}));
    EXPECT_EQ(rise->where.line, 94);

    // cell_fall gives no index, so both come from the template
    const Table* fall = timing.find_table("cell_fall");
    ASSERT_NE(fall, nullptr);
    EXPECT_EQ(fall->indexes.at(0), (std::vector<double>{1, 2}));
    EXPECT_EQ(fall->indexes.at(1), (std::vector<double>{1, 2, 3}));
    EXPECT_EQ(fall->values, (std::vector<double>{1, 2, 3, 4, 5, 6}));
}

TEST(LibertyModel, OverrideOfOneIndexKeepsTheOther) {
    Library library = build(with_table("        cell_rise (delay_2x3) {\n          index_1 (\"0.5, 0.75\");\n"
                                       "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n"));
    const Table& table = first_table(library);
    EXPECT_EQ(table.indexes.at(0), (std::vector<double>{0.5, 0.75}));
    EXPECT_EQ(table.indexes.at(1), (std::vector<double>{1, 2, 3}));
}

TEST(LibertyModel, ScalarTableGivesOneValue) {
    Library library = read_library(cases + "syntax.lib");
    const InternalPower& power = library.cells[0].find_pin("A")->internal_power.at(0);
    ASSERT_EQ(power.tables.size(), 2u);
    const Table& rise = power.tables[0];
    EXPECT_EQ(rise.template_name, "scalar");
    EXPECT_TRUE(rise.variables.empty());
    EXPECT_TRUE(rise.indexes.empty());
    EXPECT_EQ(rise.values, (std::vector<double>{0.25}));
    EXPECT_EQ(power.tables[1].values, (std::vector<double>{-0.125}));
}

TEST(LibertyModel, ScalarTableWithTwoValuesFails) {
    EXPECT_EQ(build_error(with_table("        cell_rise (scalar) {\n          values (\"1, 2\");\n        }\n")),
              "model.lib:17:11: cell_rise: values holds 2 numbers, but a scalar table holds 1");
}

TEST(LibertyModel, ScalarTableWithIndexFails) {
    EXPECT_EQ(build_error(with_table("        cell_rise (scalar) {\n          index_1 (\"1\");\n"
                                     "          values (\"1\");\n        }\n")),
              "model.lib:17:11: cell_rise: a scalar table has no index_1");
}

TEST(LibertyModel, ValueCountOneOffEitherWayFails) {
    EXPECT_EQ(build_error(with_table("        cell_rise (delay_2x3) {\n          values (\"1, 2, 3\", \"4, 5\");\n"
                                     "        }\n")),
              "model.lib:17:11: cell_rise: values holds 5 numbers, but the indexes give 2 x 3 = 6");
    EXPECT_EQ(build_error(with_table("        cell_rise (delay_2x3) {\n          values (\"1, 2, 3\", \"4, 5, 6, 7\");\n"
                                     "        }\n")),
              "model.lib:17:11: cell_rise: values holds 7 numbers, but the indexes give 2 x 3 = 6");
}

TEST(LibertyModel, IndexMustIncreaseStrictly) {
    const auto table = [](const std::string& index) {
        return with_table("        cell_rise (delay_2x3) {\n          index_1 (\"" + index +
                          "\");\n          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n");
    };
    EXPECT_NO_THROW(build(table("0.1, 0.10000000000000002")));
    EXPECT_EQ(build_error(table("0.1, 0.1")),
              "model.lib:17:11: cell_rise: index_1 is not strictly increasing (0.1 then 0.1)");
    EXPECT_EQ(build_error(table("0.2, 0.1")),
              "model.lib:17:11: cell_rise: index_1 is not strictly increasing (0.2 then 0.1)");
}

TEST(LibertyModel, TemplateIndexMustIncreaseStrictly) {
    EXPECT_EQ(build_error("library (t) {\n  lu_table_template (bad) {\n    variable_1 : input_net_transition;\n"
                          "    index_1 (\"1, 3, 2\");\n  }\n}\n"),
              "model.lib:4:5: lu_table_template bad: index_1 is not strictly increasing (3 then 2)");
}

TEST(LibertyModel, IndexEntryThatIsNotANumberFails) {
    EXPECT_EQ(build_error(with_table("        cell_rise (delay_2x3) {\n          index_1 (\"0.1, 0.2x\");\n"
                                     "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n")),
              "model.lib:17:11: index_1 has '0.2x', which is not a number");
    EXPECT_EQ(build_error(with_table("        cell_rise (delay_2x3) {\n          index_1 (\"0.1,, 0.2\");\n"
                                     "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n")),
              "model.lib:17:11: index_1 has an empty entry in \"0.1,, 0.2\"");
    EXPECT_EQ(build_error(with_table("        cell_rise (delay_2x3) {\n          index_1 (\"0.1, nan\");\n"
                                     "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n")),
              "model.lib:17:11: index_1 has 'nan', which is not a number");
}

TEST(LibertyModel, UnknownTemplateFails) {
    EXPECT_EQ(build_error(with_table("        cell_rise (nokit_template) {\n          values (\"1\");\n        }\n")),
              "model.lib:16:9: cell_rise: no lu_table_template named nokit_template");
}

TEST(LibertyModel, PowerTableNeedsPowerTemplate) {
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (Y) {\n      internal_power () {\n"
                                    "        rise_power (delay_2x3) {\n          values (\"1, 2, 3\", \"4, 5, 6\");\n"
                                    "        }\n      }\n    }\n  }\n")),
              "model.lib:15:9: rise_power: no power_lut_template named delay_2x3 "
              "(there is a lu_table_template of that name)");
}

TEST(LibertyModel, IndexBeyondTemplateVariablesFails) {
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (Y) {\n      internal_power () {\n"
                                    "        rise_power (power_2) {\n          index_2 (\"1\");\n"
                                    "          values (\"1, 2\");\n        }\n      }\n    }\n  }\n")),
              "model.lib:16:11: rise_power: index_2 but template power_2 has 1 variables");
}

// Numbers 2^64 - 1 and 2^64 lie on either side of the 64-bit limit, and both fail in their place
TEST(LibertyModel, IndexNumberOutOfRangeFails) {
    const auto table = [](const std::string& index) {
        return with_table("        cell_rise (delay_2x3) {\n          " + index + " (\"1, 2\");\n"
                          "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n");
    };
    EXPECT_NO_THROW(build(table("index_1")));
    for (const char* index : {"index_0", "index_18446744073709551615", "index_18446744073709551616"})
        EXPECT_EQ(build_error(table(index)),
                  "model.lib:17:11: cell_rise: " + std::string(index) + " but template delay_2x3 has 2 variables");

    const std::string wide = "library (t) {\n  lu_table_template (wide) {\n    variable_1 : input_net_transition;\n";
    EXPECT_EQ(build_error(wide + "    index_18446744073709551616 (\"1\");\n  }\n}\n"),
              "model.lib:4:5: lu_table_template wide: index_18446744073709551616 has no variable_18446744073709551616");
    EXPECT_EQ(build_error(wide + "    variable_0 : total_output_net_capacitance;\n  }\n}\n"),
              "model.lib:4:5: lu_table_template wide: variable_0 but the template has 2 variables");
}

TEST(LibertyModel, IndexMissingFromTableAndTemplateFails) {
    EXPECT_EQ(build_error("library (t) {\n  lu_table_template (open) {\n    variable_1 : input_net_transition;\n  }\n"
                          "  cell (c) {\n    pin (Y) {\n      timing () {\n        cell_rise (open) {\n"
                          "          values (\"1, 2\");\n        }\n      }\n    }\n  }\n}\n"),
              "model.lib:8:9: cell_rise: neither the table nor template open gives index_1");
}

TEST(LibertyModel, ListsEverySkippedGroupOnce) {
    const std::string path = cases + "syntax.lib";
    Library library = read_library(path);
    EXPECT_EQ(library.skipped, (std::vector<std::string>{path + ":32 input_voltage cmos",
                                                         path + ":104 output_current_rise",
                                                         path + ":105 vector ccs"}));
}

TEST(LibertyModel, PinGroupWithSeveralNames) {
    Library library = build(with_cell("  cell (c) {\n    pin (A, B) {\n      direction : input;\n"
                                      "      capacitance : 0.002;\n    }\n  }\n"));
    const Cell& cell = library.cells.at(0);
    ASSERT_EQ(cell.pins.size(), 2u);
    EXPECT_EQ(cell.pins[0].name, "A");
    EXPECT_EQ(cell.pins[1].name, "B");
    EXPECT_EQ(cell.pins[1].capacitance, 0.002);
}

TEST(LibertyModel, DuplicatesFail) {
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n  }\n  cell (c) {\n  }\n")), "model.lib:14:3: cell c is defined twice");
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (A) {\n    }\n    pin (A) {\n    }\n  }\n")),
              "model.lib:15:5: pin A of cell c is defined twice");
    EXPECT_EQ(build_error(with_table("        cell_rise (scalar) {\n          values (\"1\");\n        }\n"
                                     "        cell_rise (scalar) {\n          values (\"1\");\n        }\n")),
              "model.lib:19:9: cell_rise appears twice in one timing group");
}

TEST(LibertyModel, KeepsStateGroupsThroughARewrite) {
    const std::string path = cases + "state_groups.lib";
    Library library = read_library(path);
    ASSERT_EQ(library.cells.size(), 3u);
    const Group& ff = library.cells[0].state_groups.at(0);
    EXPECT_EQ(ff.type, "ff");
    EXPECT_EQ(ff.names, (std::vector<std::string>{"IQ", "IQ_N"}));
    EXPECT_EQ(ff.find_attribute("next_state")->values.at(0).text, "D");
    EXPECT_EQ(library.cells[1].state_groups.at(0).type, "latch");
    EXPECT_EQ(library.cells[2].state_groups.at(0).names, (std::vector<std::string>{"CLK GATE", "M0"}));
    EXPECT_TRUE(library.skipped.empty());

    const std::string text = format_library(library);
    EXPECT_NE(text.find("    ff (\"IQ\", \"IQ_N\") {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }\n"),
              std::string::npos)
        << text;
    Comparison comparison = compare_libraries(library, build(text));
    EXPECT_TRUE(comparison.differences.empty()) << comparison.differences.front();

    Library changed = library;
    changed.cells[0].state_groups[0].attributes[1].values[0].text = "!D";
    EXPECT_EQ(compare_libraries(library, changed).differences,
              (std::vector<std::string>{"cell flop ff next_state value 1: 'D' against '!D'"}));
}

// Without its ff, the flop's output names an unknown IQ and OpenSTA warns or crashes
TEST(LibertyModel, OpenStaReadsRewrittenStateGroupsWithoutWarning) {
    const std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("huceff_liberty_state_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    write_library(read_library(cases + "state_groups.lib"), (folder / "state_groups.lib").string());
    std::ofstream(folder / "read.tcl") << "read_liberty " << (folder / "state_groups.lib").string() << "\n"
                                       << "report_lib_cell state_groups/flop\n";
    CommandResult result = run_command("sta -no_init -no_splash -exit " + quoted((folder / "read.tcl").string()));
    std::error_code error;
    std::filesystem::remove_all(folder, error);

    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("Cell flop"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("Error"), std::string::npos) << result.output;
}

TEST(LibertyModel, GroupsOutOfPlaceFail) {
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    timing () {\n    }\n  }\n")),
              "model.lib:13:5: timing group inside cell, where Liberty defines it in pin, bus, bundle");
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    cell (d) {\n    }\n  }\n")),
              "model.lib:13:5: cell group inside cell, where Liberty defines it in library");
    EXPECT_EQ(build_error(with_table("        cell_rise (scalar) {\n          values (\"1\");\n"
                                     "          library (x) {\n          }\n        }\n")),
              "model.lib:18:11: library group inside cell_rise, where Liberty has only the top group");
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (Y) {\n      internal_power () {\n"
                                    "        cell_rise (scalar) {\n          values (\"1\");\n        }\n"
                                    "      }\n    }\n  }\n")),
              "model.lib:15:9: cell_rise group inside internal_power, where Liberty defines it in timing");
}

// The kit's scan flops hold pins and an ff in a test_cell, and unknown groups stay skipped
TEST(LibertyModel, GroupsInTheirPlacesAreRead) {
    Library library = build(with_cell("  cell (c) {\n    test_cell () {\n      pin (D) {\n      }\n"
                                      "      ff (IQ, IQ_N) {\n      }\n    }\n    pin (Y) {\n"
                                      "      nokit_group () {\n        vector (v) {\n        }\n      }\n    }\n  }\n"));
    EXPECT_EQ(library.skipped.size(), 5u);
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (Y) {\n      nokit_group () {\n        pin (Z) {\n"
                                    "        }\n      }\n    }\n  }\n")),
              "model.lib:15:9: pin group inside nokit_group, where Liberty defines it in cell, scaled_cell, model, "
              "test_cell, bus, bundle");
}

TEST(LibertyModel, AttributeSetTwiceFails) {
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    area : 1;\n    area : 2;\n  }\n")),
              "model.lib:14:5: cell c: area is set twice (first at line 13)");
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (A) {\n      direction : input;\n"
                                    "      direction : output;\n    }\n  }\n")),
              "model.lib:15:7: pin A of cell c: direction is set twice (first at line 14)");
    EXPECT_EQ(build_error(with_table("        related_pin : \"B\";\n")),
              "model.lib:16:9: timing: related_pin is set twice (first at line 15)");
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pg_pin (VPWR) {\n      pg_type : primary_power;\n"
                                    "      pg_type : nwell;\n    }\n  }\n")),
              "model.lib:15:7: pg_pin VPWR of cell c: pg_type is set twice (first at line 14)");

    // The kit's pad libraries set always_on twice in a pin, which the model does not read
    EXPECT_NO_THROW(build(with_cell("  cell (c) {\n    pin (A) {\n      always_on : true;\n"
                                    "      always_on : true;\n    }\n  }\n")));
}

TEST(LibertyModel, RowsFollowTheLastIndex) {
    const auto table = [](const std::string& values) {
        return with_table("        cell_rise (delay_2x3) {\n          values (" + values + ");\n        }\n");
    };
    EXPECT_NO_THROW(build(table("\"1, 2, 3\", \"4, 5, 6\"")));
    EXPECT_EQ(build_error(table("\"1, 2, 3, 4\", \"5, 6\"")),
              "model.lib:17:11: cell_rise: values row 1 holds 4 numbers, but index_2 has 3");
    EXPECT_EQ(build_error(table("\"1, 2, 3\", \"4\", \"5, 6\"")),
              "model.lib:17:11: cell_rise: values row 2 holds 1 numbers, but index_2 has 3");
    EXPECT_EQ(build_error(table("\"1, 2, 3, 4, 5, 6\"")),
              "model.lib:17:11: cell_rise: values row 1 holds 6 numbers, but index_2 has 3");
}

// Inputs A and B, a bus D with two bits, states of an ff and a statetable, and output Y holding the
// given text on line 26
std::string with_output(const std::string& text) {
    return with_cell("  cell (c) {\n    pin (A, B) {\n      direction : input;\n    }\n"
                     "    bus (D) {\n      pin (D[0]) {\n      }\n    }\n    ff (IQ, IQN) {\n    }\n"
                     "    statetable (\"A B\", \"S1 S2\") {\n    }\n"
                     "    pin (Y) {\n      direction : output;\n      " +
                     text + "\n    }\n  }\n");
}

std::string function_error(const std::string& expression) {
    return build_error(with_output("function : \"" + expression + "\";"));
}

TEST(LibertyModel, FunctionsWithEveryOperatorAreRead) {
    const char* const expressions[] = {
        "A",     "!A",     "A'",   "A''",    "!!A",   "A&B",   "A*B",  "A B",   "A|B",     "A+B",
        "A^B",   "(A)",    "0",    "1",      "IQN",   "S2",    "A&S1", "D[0]",  "D[1]",    "D[1:0]",
        "(A)(B)", "A(B)", "A!B",  " A\t&\tB ", "!(A B)' + B^1", "((A | IQ) & !(B ^ 0))",
    };
    for (const char* expression : expressions) {
        try {
            Library library = build(with_output("function : \"" + std::string(expression) + "\";"));
            EXPECT_EQ(library.cells.at(0).find_pin("Y")->function, expression);
        } catch (const ReadError& error) {
            ADD_FAILURE() << expression << ": " << error.what();
        }
    }
    EXPECT_NO_THROW(build(with_output("function : A;")));
    EXPECT_NO_THROW(build(with_output("three_state : \"A'\";\n      x_function : \"!B\";")));

    // A pin may be named before its group
    EXPECT_NO_THROW(build(with_cell("  cell (c) {\n    pin (Y) {\n      function : \"!A\";\n    }\n"
                                    "    pin (A) {\n    }\n  }\n")));
}

TEST(LibertyModel, ExpressionNamingWhatTheCellLacksFails) {
    const std::string lacks = ", which is not a pin, bus or state of the cell";
    EXPECT_EQ(function_error("!C"), "model.lib:26:7: pin Y of cell c: function \"!C\" names C" + lacks);
    EXPECT_EQ(function_error("A & a"), "model.lib:26:7: pin Y of cell c: function \"A & a\" names a" + lacks);
    EXPECT_EQ(function_error("IQ_N"), "model.lib:26:7: pin Y of cell c: function \"IQ_N\" names IQ_N" + lacks);
    EXPECT_EQ(function_error("E[0]"), "model.lib:26:7: pin Y of cell c: function \"E[0]\" names E[0]" + lacks);
    EXPECT_EQ(function_error("S1 S2 S3"),
              "model.lib:26:7: pin Y of cell c: function \"S1 S2 S3\" names S3" + lacks);

    EXPECT_EQ(build_error(with_output("three_state : \"!EN\";")),
              "model.lib:26:7: pin Y of cell c: three_state \"!EN\" names EN" + lacks);
    EXPECT_EQ(build_error(with_output("x_function : \"C\";")),
              "model.lib:26:7: pin Y of cell c: x_function \"C\" names C" + lacks);
    EXPECT_EQ(build_error(with_output("state_function : \"C\";")),
              "model.lib:26:7: pin Y of cell c: state_function \"C\" names C" + lacks);
    EXPECT_EQ(build_error(with_output("timing () {\n        related_pin : \"A\";\n        when : \"B&!C\";\n      }")),
              "model.lib:28:9: timing of pin Y of cell c: when \"B&!C\" names C" + lacks);
    EXPECT_EQ(build_error(with_output("internal_power () {\n        when : \"!C\";\n      }")),
              "model.lib:27:9: internal_power of pin Y of cell c: when \"!C\" names C" + lacks);
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (A) {\n    }\n    leakage_power () {\n"
                                    "      when : \"!C\";\n      value : 1;\n    }\n  }\n")),
              "model.lib:16:7: leakage_power of cell c: when \"!C\" names C" + lacks);
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    bus (D) {\n      pin (D[0]) {\n        function : \"C\";\n"
                                    "      }\n    }\n  }\n")),
              "model.lib:15:9: pin D[0] of cell c: function \"C\" names C" + lacks);
}

TEST(LibertyModel, GarbledExpressionFails) {
    struct Garbled {
        const char* expression;
        const char* fault;
    };
    const Garbled cases[] = {
        {"", "ends where an operand belongs"},
        {"A &", "ends where an operand belongs"},
        {"!", "ends where an operand belongs"},
        {"& A", "has '&' where an operand belongs (character 1)"},
        {"A | | B", "has '|' where an operand belongs (character 5)"},
        {"()", "has ')' where an operand belongs (character 2)"},
        {"(A", "has '(' without ')'"},
        {"A)", "has ')' without '(' (character 2)"},
        {"A $ B", "has the unexpected character '$' (character 3)"},
        {"2", "has '2', which is neither a name nor 0 or 1 (character 1)"},
        {"A & 10", "has '10', which is neither a name nor 0 or 1 (character 5)"},
        {"D[1", "has a malformed bus index (character 2)"},
        {"D[]", "has a malformed bus index (character 2)"},
    };
    for (const Garbled& garbled : cases)
        EXPECT_EQ(function_error(garbled.expression), "model.lib:26:7: pin Y of cell c: function \"" +
                                                          std::string(garbled.expression) + "\" " + garbled.fault);
    EXPECT_EQ(build_error(with_output("three_state (\"A\", \"B\");")),
              "model.lib:26:7: pin Y of cell c: three_state expects one value, found 2");
}

TEST(LibertyModel, TopGroupMustBeLibrary) {
    EXPECT_EQ(build_error("cell (c) {\n}\n"), "model.lib:1:1: expected a library group, found cell");
}

TEST(LibertyModel, LeakageWithoutValueFails) {
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    leakage_power () {\n      when : \"A\";\n    }\n  }\n")),
              "model.lib:13:5: leakage_power has no value");
}

// Timing groups of Y in the cell of with_output, the first on line 26
std::string with_timing(const std::vector<std::string>& groups) {
    std::string text;
    for (const std::string& group : groups)
        text += "timing () {\n        " + group + "\n      }\n      ";
    return with_output(text);
}

TEST(LibertyModel, TimingGroupsOfOneArcWithOneConditionFail) {
    const std::string twice = " is defined twice, here and at model.lib:26";
    EXPECT_EQ(build_error(with_timing({"related_pin : A; when : \"B\";", "related_pin : A; when : \"B\";"})),
              "model.lib:29:7: pin Y of cell c: timing group from A when \"B\" (combinational)" + twice);
    EXPECT_EQ(build_error(with_timing({"related_pin : A;", "related_pin : \"A\"; timing_type : combinational;"})),
              "model.lib:29:7: pin Y of cell c: timing group from A without when (combinational)" + twice);
    EXPECT_EQ(build_error(with_timing({"related_pin : \"B A\";", "related_pin : A;"})),
              "model.lib:29:7: pin Y of cell c: timing group from A without when (combinational)" + twice);
    EXPECT_EQ(build_error(with_timing({"related_pin : A; timing_type : setup_rising;", "related_pin : B;",
                                       "related_pin : A; timing_type : setup_rising;"})),
              "model.lib:32:7: pin Y of cell c: timing group from A without when (setup_rising)" + twice);

    // Another condition, related pin or timing type is another arc, in either order
    EXPECT_NO_THROW(build(with_timing({"related_pin : A; when : \"B\";", "related_pin : A; when : \"!B\";",
                                       "related_pin : A;"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : A;", "related_pin : A; when : \"!B\";",
                                       "related_pin : A; when : \"B\";"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : A;", "related_pin : B;"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : A; timing_type : setup_rising;",
                                       "related_pin : A; timing_type : hold_rising;"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : A; timing_type : hold_rising;",
                                       "related_pin : A; timing_type : setup_rising;"})));

    // A non-unate arc split by its sense, as the kit writes SUM of its full adder
    EXPECT_NO_THROW(build(with_timing({"related_pin : A; timing_sense : positive_unate;",
                                       "related_pin : A; timing_sense : negative_unate;"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : A; timing_sense : negative_unate;",
                                       "related_pin : A; timing_sense : positive_unate;"})));
    EXPECT_EQ(build_error(with_timing({"related_pin : A; timing_sense : positive_unate;",
                                       "related_pin : A; timing_sense : negative_unate;",
                                       "related_pin : A; timing_sense : negative_unate;"})),
              "model.lib:32:7: pin Y of cell c: timing group from A without when (combinational, negative_unate) is "
              "defined twice, here and at model.lib:29");
}

// Conditions that hold in the same states are one condition, however written
TEST(LibertyModel, TimingGroupsOfOneArcWithEquivalentConditionsFail) {
    auto twice = [](const std::string& second, const std::string& first) {
        return "model.lib:29:7: pin Y of cell c: timing group from A when \"" + second +
               "\" (combinational) is defined twice, here and at model.lib:26 when \"" + first + "\"";
    };
    const char* const same[][2] = {
        {"B&IQ", "IQ&B"}, {"B&!IQ", "!IQ&B"}, {"B*IQ", "!(!B|!IQ)"}, {"B IQ", "(IQ)&(B)"}, {"!B", "B'"},
    };
    for (const auto& pair : same)
        for (int order = 0; order < 2; ++order) {
            const std::string first = pair[order], second = pair[1 - order];
            EXPECT_EQ(build_error(with_timing({"related_pin : A; when : \"" + first + "\";",
                                               "related_pin : A; when : \"" + second + "\";"})),
                      twice(second, first));
        }

    // The third group repeats the first
    EXPECT_EQ(build_error(with_timing({"related_pin : A; when : \"B&IQ\";", "related_pin : A; when : \"B&!IQ\";",
                                       "related_pin : A; when : \"IQ B\";"})),
              "model.lib:32:7: pin Y of cell c: timing group from A when \"IQ B\" (combinational) is defined twice, "
              "here and at model.lib:26 when \"B&IQ\"");

    // Other states, another related pin or sense, in either order
    const char* const other[][2] = {{"B&IQ", "B&!IQ"}, {"B&IQ", "B|IQ"}, {"B", "B&IQ"}, {"B^IQ", "!(B^IQ)"}};
    for (const auto& pair : other)
        for (int order = 0; order < 2; ++order)
            EXPECT_NO_THROW(build(with_timing({"related_pin : A; when : \"" + std::string(pair[order]) + "\";",
                                               "related_pin : A; when : \"" + std::string(pair[1 - order]) + "\";"})))
                << pair[order] << " then " << pair[1 - order];
    EXPECT_NO_THROW(build(with_timing({"related_pin : A; when : \"B&IQ\";", "related_pin : B; when : \"IQ&B\";"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : A; when : \"B&IQ\"; timing_sense : positive_unate;",
                                       "related_pin : A; when : \"IQ&B\"; timing_sense : negative_unate;"})));
}

// The expression check runs first, so a garbled when fails at its own place in either group
TEST(LibertyModel, GarbledConditionOfARepeatedArcFailsAtItsPlace) {
    const std::string garbled = "timing of pin Y of cell c: when \"B&\" ends where an operand belongs";
    EXPECT_EQ(build_error(with_timing({"related_pin : A; when : \"B\";", "related_pin : A; when : \"B&\";"})),
              "model.lib:30:26: " + garbled);
    EXPECT_EQ(build_error(with_timing({"related_pin : A; when : \"B&\";", "related_pin : A; when : \"B\";"})),
              "model.lib:27:26: " + garbled);
    EXPECT_EQ(build_error(with_timing({"related_pin : A; when : \"B&\";", "related_pin : A; when : \"B&\";"})),
              "model.lib:27:26: " + garbled);
}

// A cell of pins P0 to P16 and Y, whose timing groups from P0 have the given conditions
std::string with_conditions(const std::vector<std::string>& conditions) {
    std::string cell = "  cell (c) {\n";
    for (int pin = 0; pin <= 16; ++pin)
        cell += "    pin (P" + std::to_string(pin) + ") {\n      direction : input;\n    }\n";
    cell += "    pin (Y) {\n      direction : output;\n";
    for (const std::string& condition : conditions)
        cell += "      timing () {\n        related_pin : P0;\n        when : \"" + condition + "\";\n      }\n";
    return with_cell(cell + "    }\n  }\n");
}

// Conditions of pins P1 to P(count), in either order
std::string all_pins(int count, bool reversed) {
    std::string text;
    for (int i = 1; i <= count; ++i)
        text += (text.empty() ? "P" : "&P") + std::to_string(reversed ? count + 1 - i : i);
    return text;
}

TEST(LibertyModel, ConditionsOfSixteenPinsAtMostAreCompared) {
    EXPECT_EQ(build_error(with_conditions({all_pins(16, false), all_pins(16, true)})),
              "model.lib:70:7: pin Y of cell c: timing group from P0 when \"" + all_pins(16, true) +
                  "\" (combinational) is defined twice, here and at model.lib:66 when \"" + all_pins(16, false) + "\"");
    EXPECT_NO_THROW(build(with_conditions({all_pins(16, false), all_pins(15, true)})));
    EXPECT_EQ(build_error(with_conditions({all_pins(15, false), all_pins(16, true) + "&P0"})),
              "model.lib:70:7: pin Y of cell c: timing group from P0: condition \"" + all_pins(16, true) +
                  "&P0\": names 17 pins, more than the 16 we compare");
    EXPECT_EQ(build_error(with_conditions({all_pins(16, true) + "&P0", all_pins(15, false)})),
              "model.lib:66:7: pin Y of cell c: timing group from P0: condition \"" + all_pins(16, true) +
                  "&P0\": names 17 pins, more than the 16 we compare");
}

TEST(LibertyModel, RelatedPinMustNameAPinOrBus) {
    const std::string lacks = ", which is not a pin or bus of the cell";
    EXPECT_NO_THROW(build(with_timing({"related_pin : \"A B\";"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : D;"})));
    EXPECT_NO_THROW(build(with_timing({"related_pin : \"D[0]\";"})));
    EXPECT_EQ(build_error(with_timing({"related_pin : \"A C\";"})),
              "model.lib:27:9: timing of pin Y of cell c: related_pin \"A C\" names C" + lacks);
    EXPECT_EQ(build_error(with_timing({"related_pin : IQ;"})),
              "model.lib:27:9: timing of pin Y of cell c: related_pin \"IQ\" names IQ" + lacks);
    EXPECT_EQ(build_error(with_timing({"related_pin : \"\";"})),
              "model.lib:27:9: timing of pin Y of cell c: related_pin \"\" names no pin");
    EXPECT_EQ(build_error(with_timing({"timing_sense : positive_unate;"})),
              "model.lib:26:7: timing of pin Y of cell c has neither related_pin nor related_bus_pins");

    // A bus arc, as in the kit's muxb16to1 cells
    EXPECT_NO_THROW(build(with_timing({"related_bus_pins : D;"})));
    EXPECT_EQ(build_error(with_timing({"related_bus_pins : E;"})),
              "model.lib:27:9: timing of pin Y of cell c: related_bus_pins \"E\" names E" + lacks);

    // An internal_power group may do without a related pin
    EXPECT_NO_THROW(build(with_output("internal_power () {\n        when : \"A\";\n      }")));
    EXPECT_EQ(build_error(with_output("internal_power () {\n        related_pin : \"E\";\n      }")),
              "model.lib:27:9: internal_power of pin Y of cell c: related_pin \"E\" names E" + lacks);
}

TEST(LibertyModel, SdfConditionsInVerilogSyntaxAreRead) {
    const char* const conditions[] = {
        "A",
        "~A",
        "!A",
        "A == 1'b1",
        "A==1'b0&&B==1'b1",
        " A==1'b1 & B==1'b0 ",
        "(A & ~B)",
        "(~A & B) | (A & ~B)",
        "(A) | (~A & B)",
        "A != 1'B0 || B === 'b1",
        "A !== 1 ^ B",
        "A ~^ B ^~ D[0]",
        "D[1:0] == 1'b0",
    };
    for (const char* condition : conditions) {
        try {
            build(with_timing({"related_pin : A; sdf_cond : \"" + std::string(condition) + "\";"}));
        } catch (const ReadError& error) {
            ADD_FAILURE() << condition << ": " << error.what();
        }
    }
}

TEST(LibertyModel, GarbledSdfConditionFails) {
    const struct {
        const char* condition;
        const char* fault;
    } garbled[] = {
        {"", "ends where an operand belongs"},
        {"A ==", "ends where an operand belongs"},
        {"A == == B", "has '==' where an operand belongs (character 6)"},
        {"A = B", "has the unexpected character '=' (character 3)"},
        {"A & (B", "has '(' without ')'"},
        {"A)", "has ')' without '(' (character 2)"},
        {"A B", "has 'B' where an operator belongs (character 3)"},
        {"A == 2'b1", "has '2'b1', which is not 0, 1, 1'b0 or 1'b1 (character 6)"},
        {"A == 1'b2", "has '1'b2', which is not 0, 1, 1'b0 or 1'b1 (character 6)"},
        {"A'", "has ''' where an operator belongs (character 2)"},
    };
    for (const auto& item : garbled)
        EXPECT_EQ(build_error(with_timing({"related_pin : A;\n        sdf_cond : \"" + std::string(item.condition) +
                                           "\";"})),
                  "model.lib:28:9: timing of pin Y of cell c: sdf_cond \"" + std::string(item.condition) + "\" " +
                      item.fault);
}

TEST(LibertyModel, SdfConditionNamingNoPinOrBusWarns) {
    const std::string sdf_cond = "related_pin : A;\n        sdf_cond : ";
    EXPECT_TRUE(build(with_timing({sdf_cond + "\"A & D[0]\";"})).warnings.empty());
    EXPECT_EQ(build(with_timing({sdf_cond + "\"B == 1'b1 && C == 1'b0 && IQ\";"})).warnings,
              (std::vector<std::string>{"model.lib:28:9: timing of pin Y of cell c: sdf_cond "
                                        "\"B == 1'b1 && C == 1'b0 && IQ\" names C, which is not a pin or bus of the cell"}));
    EXPECT_EQ(build(with_timing({sdf_cond + "\"IQ\";"})).warnings,
              (std::vector<std::string>{"model.lib:28:9: timing of pin Y of cell c: sdf_cond \"IQ\" names IQ, which "
                                        "is not a pin or bus of the cell"}));
}

TEST(LibertyModel, UnitsOutsideLibertyFail) {
    const auto header = [](const std::string& item) { return "library (units) {\n  " + item + "\n}\n"; };
    const char* const defined[] = {
        "time_unit : \"1ps\";",         "time_unit : \"100ps\";",      "time_unit : \"1ns\";",
        "voltage_unit : \"1mV\";",      "voltage_unit : \"1V\";",      "current_unit : \"1uA\";",
        "current_unit : \"1A\";",       "leakage_power_unit : \"1pW\";", "leakage_power_unit : \"100uW\";",
        "leakage_power_unit : \"1mW\";", "capacitive_load_unit (1, ff);", "capacitive_load_unit (1, \"pf\");",
        "capacitive_load_unit (1, pF);", "capacitive_load_unit (0.001, pf);",
    };
    for (const char* item : defined)
        EXPECT_NO_THROW(build(header(item))) << item;

    EXPECT_EQ(build_error(header("time_unit : \"10ns\";")),
              "model.lib:2:3: time_unit \"10ns\" is not a Liberty time unit (1ps, 10ps, 100ps or 1ns)");
    EXPECT_EQ(build_error(header("time_unit : \"1 ns\";")),
              "model.lib:2:3: time_unit \"1 ns\" is not a Liberty time unit (1ps, 10ps, 100ps or 1ns)");
    EXPECT_EQ(build_error(header("voltage_unit : \"1kV\";")),
              "model.lib:2:3: voltage_unit \"1kV\" is not a Liberty voltage unit (1mV, 10mV, 100mV or 1V)");
    EXPECT_EQ(build_error(header("current_unit : \"1nA\";")),
              "model.lib:2:3: current_unit \"1nA\" is not a Liberty current unit "
              "(1uA, 10uA, 100uA, 1mA, 10mA, 100mA or 1A)");
    EXPECT_EQ(build_error(header("leakage_power_unit : \"1W\";")),
              "model.lib:2:3: leakage_power_unit \"1W\" is not a Liberty leakage power unit "
              "(1mW, 100uW, 10uW, 1uW, 100nW, 10nW, 1nW, 100pW, 10pW or 1pW)");
    EXPECT_EQ(build_error(header("capacitive_load_unit (1, nf);")),
              "model.lib:2:3: capacitive_load_unit nf is neither ff nor pf");
    EXPECT_EQ(build_error(header("capacitive_load_unit (0, pf);")),
              "model.lib:2:3: capacitive_load_unit has the scale 0, which is not positive");
    EXPECT_EQ(build_error(header("capacitive_load_unit (-1, pf);")),
              "model.lib:2:3: capacitive_load_unit has the scale -1, which is not positive");
}

TEST(LibertyModel, NegativeCapacitanceFails) {
    for (const char* item : {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"}) {
        EXPECT_NO_THROW(build(with_output(std::string(item) + " : 0;"))) << item;
        EXPECT_EQ(build_error(with_output(std::string(item) + " : -1e-9;")),
                  "model.lib:26:7: pin Y of cell c: " + std::string(item) + " is negative (-1e-09)");
    }
}

TEST(LibertyModel, NegativeLoadIndexFails) {
    const auto table = [](const std::string& index) {
        return with_table("        cell_rise (delay_2x3) {\n          index_2 (\"" + index +
                          "\");\n          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n");
    };
    EXPECT_NO_THROW(build(table("0, 1, 2")));
    EXPECT_EQ(build_error(table("-1e-9, 1, 2")),
              "model.lib:17:11: cell_rise: index_2 holds a negative total_output_net_capacitance (-1e-09)");

    // A transposed template, and a power template
    const std::string transposed = "library (t) {\n  lu_table_template (load_by_slew) {\n"
                                   "    variable_1 : total_output_net_capacitance;\n"
                                   "    variable_2 : input_net_transition;\n";
    EXPECT_NO_THROW(build(transposed + "    index_1 (\"0, 1\");\n    index_2 (\"-1, 1\");\n  }\n}\n"));
    EXPECT_EQ(build_error(transposed + "    index_1 (\"-0.5, 1\");\n  }\n}\n"),
              "model.lib:5:5: lu_table_template load_by_slew: index_1 holds a negative total_output_net_capacitance "
              "(-0.5)");
    EXPECT_EQ(build_error("library (t) {\n  power_lut_template (power_load) {\n"
                          "    variable_1 : total_output_net_capacitance;\n    index_1 (\"-1, 1\");\n  }\n}\n"),
              "model.lib:4:5: power_lut_template power_load: index_1 holds a negative total_output_net_capacitance "
              "(-1)");
}

TEST(LibertyModel, AttributesOutOfPlaceFail) {
    const std::string nowhere = ", where Liberty does not define it";
    EXPECT_EQ(build_error("library (l) {\n  area : 1;\n}\n"), "model.lib:2:3: area inside library" + nowhere);
    EXPECT_EQ(build_error("library (l) {\n  when : \"A\";\n}\n"), "model.lib:2:3: when inside library" + nowhere);
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    time_unit : \"1ns\";\n  }\n")),
              "model.lib:13:5: time_unit inside cell" + nowhere);
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    direction : input;\n  }\n")),
              "model.lib:13:5: direction inside cell" + nowhere);
    EXPECT_EQ(build_error(with_output("area : 1;")), "model.lib:26:7: area inside pin" + nowhere);
    EXPECT_EQ(build_error(with_output("related_pin : A;")), "model.lib:26:7: related_pin inside pin" + nowhere);
    EXPECT_EQ(build_error(with_output("timing_type : combinational;")),
              "model.lib:26:7: timing_type inside pin" + nowhere);
    EXPECT_EQ(build_error(with_output("values (\"1\");")), "model.lib:26:7: values inside pin" + nowhere);
    EXPECT_EQ(build_error(with_timing({"related_pin : A;\n        capacitance : 1;"})),
              "model.lib:28:9: capacitance inside timing" + nowhere);
    EXPECT_EQ(build_error(with_timing({"related_pin : A;\n        values (\"1\");"})),
              "model.lib:28:9: values inside timing" + nowhere);
    EXPECT_EQ(build_error(with_output("internal_power () {\n        timing_sense : positive_unate;\n      }")),
              "model.lib:27:9: timing_sense inside internal_power" + nowhere);
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    leakage_power () {\n      related_pin : A;\n"
                                    "      value : 1;\n    }\n  }\n")),
              "model.lib:14:7: related_pin inside leakage_power" + nowhere);
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pg_pin (VPWR) {\n      function : \"1\";\n    }\n  }\n")),
              "model.lib:14:7: function inside pg_pin" + nowhere);
    EXPECT_EQ(build_error("library (l) {\n  operating_conditions (typical) {\n    time_unit : \"1ns\";\n  }\n}\n"),
              "model.lib:3:5: time_unit inside operating_conditions" + nowhere);
    EXPECT_EQ(build_error("library (l) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n"
                          "    values (\"1\");\n  }\n}\n"),
              "model.lib:4:5: values inside lu_table_template" + nowhere);
    EXPECT_EQ(build_error(with_table("        cell_rise (scalar) {\n          when : \"A\";\n"
                                     "          values (\"1\");\n        }\n")),
              "model.lib:17:11: when inside cell_rise" + nowhere);

    // Each in its place, and attributes the model does not read anywhere
    EXPECT_NO_THROW(build(with_cell("  cell (c) {\n    pg_pin (VPWR) {\n      pg_type : primary_power;\n"
                                    "      direction : input;\n    }\n    pin (A) {\n      nokit_attribute : 1;\n"
                                    "    }\n  }\n")));
}

TEST(LibertyModel, ValuesOutsideTheirEnumerationFail) {
    for (const char* direction : {"input", "output", "inout", "internal"})
        EXPECT_NO_THROW(build(with_cell(std::string("  cell (c) {\n    pin (A) {\n      direction : ") + direction +
                                        ";\n    }\n  }\n")))
            << direction;
    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pin (A) {\n      direction : \"Input\";\n    }\n  }\n")),
              "model.lib:14:7: pin A of cell c: direction Input is not one of input, output, inout, internal");

    for (const char* sense : {"positive_unate", "negative_unate", "non_unate"})
        EXPECT_NO_THROW(build(with_timing({"related_pin : A; timing_sense : " + std::string(sense) + ";"}))) << sense;
    EXPECT_EQ(build_error(with_timing({"related_pin : A;\n        timing_sense : unate;"})),
              "model.lib:28:9: timing of pin Y of cell c: timing_sense unate is not one of positive_unate, "
              "negative_unate, non_unate");

    for (const char* type : {"combinational", "rising_edge", "three_state_disable_fall", "nochange_low_high",
                             "non_seq_hold_falling", "min_clock_tree_path"})
        EXPECT_NO_THROW(build(with_timing({"related_pin : A; timing_type : " + std::string(type) + ";"}))) << type;
    const std::string type_error = build_error(with_timing({"related_pin : A;\n        timing_type : rising;"}));
    EXPECT_EQ(type_error.rfind("model.lib:28:9: timing of pin Y of cell c: timing_type rising is not one of "
                               "combinational, combinational_rise, ",
                               0),
              0u)
        << type_error;

    EXPECT_EQ(build_error(with_cell("  cell (c) {\n    pg_pin (VPWR) {\n      pg_type : power;\n    }\n  }\n")),
              "model.lib:14:7: pg_pin VPWR of cell c: pg_type power is not one of primary_power, primary_ground, "
              "backup_power, backup_ground, internal_power, internal_ground, pwell, nwell, deeppwell, deepnwell");
    EXPECT_EQ(build_error("library (l) {\n  operating_conditions (typical) {\n    tree_type : balanced;\n  }\n}\n"),
              "model.lib:3:5: operating_conditions typical: tree_type balanced is not one of best_case_tree, "
              "balanced_tree, worst_case_tree");
}

TEST(LibertyModel, IndexAndVariableNamesMustBeWhole) {
    const auto table = [](const std::string& index) {
        return with_table("        cell_rise (delay_2x3) {\n          " + index + " (\"1, 2\");\n"
                          "          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n");
    };
    for (const char* index : {"index_01", "index_-1", "index_1x", "index_"})
        EXPECT_EQ(build_error(table(index)), "model.lib:17:11: cell_rise: " + std::string(index) + " is not an index name");

    const std::string wide = "library (t) {\n  lu_table_template (wide) {\n    variable_1 : input_net_transition;\n";
    EXPECT_EQ(build_error(wide + "    variable_02 : total_output_net_capacitance;\n  }\n}\n"),
              "model.lib:4:5: lu_table_template wide: variable_02 is not a variable name");
    EXPECT_EQ(build_error(wide + "    index_-1 (\"1\");\n  }\n}\n"),
              "model.lib:4:5: lu_table_template wide: index_-1 is not an index name");
}

}  // namespace
}  // namespace huceff::liberty
