// Liberty scanner, grammar and attribute tree
#include "liberty/library.h"
#include "command.h"

#include <gtest/gtest.h>

#include <cctype>
#include <string>

namespace huceff::liberty {
namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/liberty/";

const Group& only_group(const Group& parent, const std::string& type) {
    std::vector<const Group*> found = parent.find_groups(type);
    EXPECT_EQ(found.size(), 1u) << type;
    if (found.size() != 1)
        throw std::runtime_error("no single " + type);
    return *found.front();
}

const Group& named_group(const Group& parent, const std::string& type, const std::string& name) {
    for (const Group* group : parent.find_groups(type))
        if (!group->names.empty() && group->names.front() == name)
            return *group;
    throw std::runtime_error("no " + type + " " + name);
}

const Attribute& attribute(const Group& group, const std::string& name) {
    const Attribute* found = group.find_attribute(name);
    if (!found)
        throw std::runtime_error("no attribute " + name);
    return *found;
}

// The error text of a read that must fail, or a marker if it did not
std::string read_error(const std::string& text) {
    try {
        read_tree_text(text, "text.lib");
    } catch (const ReadError& error) {
        return error.what();
    }
    return "no error";
}

TEST(LibertyTree, ReadsGroupsAndAttributeKinds) {
    Group root = read_tree(cases + "syntax.lib");
    EXPECT_EQ(root.type, "library");
    ASSERT_EQ(root.names.size(), 1u);
    EXPECT_EQ(root.names[0], "syntax");

    const Attribute& define = attribute(root, "define");
    EXPECT_TRUE(define.complex);
    ASSERT_EQ(define.values.size(), 3u);
    EXPECT_EQ(define.values[0].kind, Value::Kind::Word);
    EXPECT_EQ(define.values[0].text, "note");
    EXPECT_EQ(define.values[2].text, "string");

    const Attribute& time_unit = attribute(root, "time_unit");
    EXPECT_FALSE(time_unit.complex);
    ASSERT_EQ(time_unit.values.size(), 1u);
    EXPECT_EQ(time_unit.values[0].kind, Value::Kind::String);
    EXPECT_EQ(time_unit.values[0].text, "1ns");

    const Attribute& load_unit = attribute(root, "capacitive_load_unit");
    ASSERT_EQ(load_unit.values.size(), 2u);
    EXPECT_EQ(load_unit.values[0].kind, Value::Kind::Number);
    EXPECT_EQ(load_unit.values[0].number, 1.0);
    EXPECT_EQ(load_unit.values[1].kind, Value::Kind::Word);
    EXPECT_EQ(load_unit.values[1].text, "pf");
}

TEST(LibertyTree, KeepsExpressionsAsWritten) {
    Group root = read_tree(cases + "syntax.lib");
    const Group& input = only_group(root, "input_voltage");

    const Attribute& vil = attribute(input, "vil");
    EXPECT_EQ(vil.values[0].kind, Value::Kind::Expression);
    EXPECT_EQ(vil.values[0].text, "0.3 * VDD");
    EXPECT_EQ(attribute(input, "vih").values[0].text, "VDD * 0.7");
    EXPECT_EQ(attribute(input, "vimax").values[0].text, "VDD + 0.5");

    const Value& vimin = attribute(input, "vimin").values[0];
    EXPECT_EQ(vimin.kind, Value::Kind::Number);
    EXPECT_EQ(vimin.number, -0.5);
    EXPECT_EQ(vimin.text, "-0.5");

    const Group& cell = only_group(root, "cell");
    const Group& output = named_group(cell, "pin", "Y");
    EXPECT_EQ(attribute(output, "function").values[0].text, "(!A)");
    const Group& timing = only_group(output, "timing");
    EXPECT_EQ(attribute(timing, "when").values[0].text, "A");
    EXPECT_EQ(attribute(timing, "sdf_cond").values[0].text, "A == 1'b1");
}

TEST(LibertyTree, JoinsContinuedLines) {
    Group root = read_tree(cases + "syntax.lib");
    const Group& timing = only_group(named_group(only_group(root, "cell"), "pin", "Y"), "timing");
    const Group& rise = only_group(timing, "cell_rise");

    const Attribute& index = attribute(rise, "index_2");
    ASSERT_EQ(index.values.size(), 1u);
    EXPECT_EQ(index.values[0].text, "0.001, 0.01, 0.1");

    const Attribute& values = attribute(rise, "values");
    ASSERT_EQ(values.values.size(), 2u);
    EXPECT_EQ(values.values[0].text, "0.1, 0.2, 0.3");
    EXPECT_EQ(values.values[1].text, "0.4, 0.5, 0.6");
    EXPECT_EQ(values.where.line, 98);
    EXPECT_EQ(values.where.column, 11);

    // Lines after a continued string keep their numbers
    const Group& fall = only_group(timing, "cell_fall");
    EXPECT_EQ(fall.where.line, 101);
    EXPECT_EQ(fall.where.column, 9);
}

TEST(LibertyTree, KeepsFileLineAndColumn) {
    const std::string path = cases + "syntax.lib";
    Group root = read_tree(path);
    EXPECT_EQ(root.where.file, path);
    EXPECT_EQ(root.where.line, 2);
    EXPECT_EQ(root.where.column, 1);

    const Group& cell = only_group(root, "cell");
    EXPECT_EQ(cell.where.line, 50);
    EXPECT_EQ(cell.where.column, 3);
    const Attribute& area = attribute(cell, "area");
    EXPECT_EQ(area.where.file, path);
    EXPECT_EQ(area.where.line, 52);
    EXPECT_EQ(area.where.column, 5);
}

TEST(LibertyTree, KeepsCommentsInTheirGroup) {
    Group root = read_tree(cases + "syntax.lib");
    ASSERT_EQ(root.comments.size(), 2u);
    EXPECT_EQ(root.comments[0], "Syntax sample for the Liberty reader");
    EXPECT_EQ(root.comments[1], "thresholds of the input buffers");
    const Group& cell = only_group(root, "cell");
    ASSERT_EQ(cell.comments.size(), 1u);
    EXPECT_EQ(cell.comments[0], "area from the layout");
}

TEST(LibertyTree, CommentsAroundTheLibraryBelongToIt) {
    Group root = read_tree_text("/* before */\nlibrary (a) {\n  /* inside */\n}\n// after\n", "a.lib");
    EXPECT_EQ(root.comments, (std::vector<std::string>{"before", "inside", "after"}));
}

TEST(LibertyTree, SemicolonOptionalBeforeClosingBrace) {
    Group root = read_tree_text("library (a) {\n  cell (b) {\n    area : 2\n  }\n  time_unit : \"1ns\"\n}\n", "a.lib");
    EXPECT_EQ(attribute(only_group(root, "cell"), "area").values[0].number, 2.0);
    EXPECT_EQ(attribute(root, "time_unit").values[0].text, "1ns");

    root = read_tree_text("library (a) { area : 2 }", "a.lib");
    EXPECT_EQ(attribute(root, "area").values[0].number, 2.0);
    root = read_tree_text("library (a) {\n  capacitive_load_unit (1, pf) }\n", "a.lib");
    EXPECT_EQ(attribute(root, "capacitive_load_unit").values[1].text, "pf");
}

// A simple attribute also ends at the end of its line, and a complex one does not
TEST(LibertyTree, SimpleAttributeEndsAtLineEnd) {
    Group root = read_tree_text("library (a) {\n  area : 2\n  time_unit : \"1ns\";\n}\n", "a.lib");
    EXPECT_EQ(attribute(root, "area").values[0].number, 2.0);
    EXPECT_EQ(attribute(root, "time_unit").values[0].text, "1ns");
    EXPECT_EQ(attribute(root, "time_unit").where.line, 3);

    root = read_tree_text("library (a) {\r\n  when : \"A & B\"\r\n  cell (b) { }\r\n}\r\n", "a.lib");
    EXPECT_EQ(attribute(root, "when").values[0].text, "A & B");
    EXPECT_EQ(only_group(root, "cell").names[0], "b");

    // The line may end in a comment, or inside one
    root = read_tree_text("library (a) {\n  area : 2 // layout\n  leak : 3 /* two\n lines */ cap : 4;\n}\n", "a.lib");
    EXPECT_EQ(attribute(root, "leak").values[0].number, 3.0);
    EXPECT_EQ(attribute(root, "cap").values[0].number, 4.0);

    EXPECT_EQ(read_error("library (a) {\n  area : 2 time_unit : \"1ns\";\n}\n"),
              "text.lib:2:11: missing ';' after area (found word 'time_unit' at line 2, column 12)");
    EXPECT_EQ(read_error("library (a) {\n  area : 2 /* layout */ time_unit : \"1ns\";\n}\n"),
              "text.lib:2:11: missing ';' after area (found word 'time_unit' at line 2, column 25)");
    EXPECT_EQ(read_error("library (a) {\n  when : \"A\" cell (b) { }\n}\n"),
              "text.lib:2:13: missing ';' after when (found word 'cell' at line 2, column 14)");
    EXPECT_EQ(read_error("library (a) {\n  area : 2 )\n}\n"),
              "text.lib:2:11: missing ';' after area (found ')' at line 2, column 12)");
    EXPECT_EQ(read_error("library (a) {\n  area : 2\n  )\n}\n"),
              "text.lib:3:3: syntax error, unexpected ')', expecting '}'");

    EXPECT_EQ(read_error("library (a) {\n  index_1 (\"1\") time_unit : \"1ns\";\n}\n"),
              "text.lib:2:16: missing ';' after index_1 (found word 'time_unit' at line 2, column 17)");
    EXPECT_EQ(read_error("library (a) {\n  index_1 (\"1\")\n  time_unit : \"1ns\";\n}\n"),
              "text.lib:2:16: missing ';' after index_1 (found word 'time_unit' at line 3, column 3)");
}

// Values of attributes without ';' reach the model as those with one
TEST(LibertyTree, LineEndedAttributesReachTheModel) {
    Library library = read_library(cases + "line_ended.lib");
    EXPECT_EQ(library.header.time_unit, "1ns");
    EXPECT_EQ(library.header.default_operating_conditions, "tt");
    ASSERT_EQ(library.cells.size(), 1u);
    const Cell& cell = library.cells[0];
    EXPECT_EQ(cell.area, 2.5);
    EXPECT_EQ(cell.cell_leakage_power, 0.75);
    ASSERT_EQ(cell.leakage_power.size(), 1u);
    EXPECT_EQ(cell.leakage_power[0].when, "!A");
    EXPECT_EQ(cell.leakage_power[0].value, 0.5);

    const Pin* input = cell.find_pin("A");
    ASSERT_NE(input, nullptr);
    EXPECT_EQ(input->direction, "input");
    EXPECT_EQ(input->capacitance, 0.002);

    const Pin* output = cell.find_pin("Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->function, "!A");
    ASSERT_EQ(output->timing.size(), 1u);
    const TimingGroup& timing = output->timing[0];
    EXPECT_EQ(timing.when, "((A | B)& C)");
    EXPECT_EQ(timing.sdf_cond, "A_ACCESS");
    ASSERT_NE(timing.find_table("cell_rise"), nullptr);
    EXPECT_EQ(timing.find_table("cell_rise")->values, std::vector<double>{0.125});

    library = read_library(cases + "missing_semicolon.lib");
    ASSERT_EQ(library.cells.size(), 1u);
    EXPECT_EQ(library.cells[0].area, 3.75);
    EXPECT_EQ(library.cells[0].cell_leakage_power, 0.5);
}

TEST(LibertyTree, ReadsNumberForms) {
    Group root = read_tree_text(
        "library (n) { a : 1; b : -2.5; c : +3; d : 1e-3; e : 2.5E+2; f : .5; g : 7.; h : 1ns; i : 1.0pf; }",
        "n.lib");
    const std::pair<const char*, double> numbers[] = {
        {"a", 1}, {"b", -2.5}, {"c", 3}, {"d", 1e-3}, {"e", 250}, {"f", 0.5}, {"g", 7},
    };
    for (const auto& [name, number] : numbers) {
        const Value& value = attribute(root, name).values[0];
        EXPECT_EQ(value.kind, Value::Kind::Number) << name;
        EXPECT_EQ(value.number, number) << name;
    }
    EXPECT_EQ(attribute(root, "h").values[0].kind, Value::Kind::Word);
    EXPECT_EQ(attribute(root, "h").values[0].text, "1ns");
    EXPECT_EQ(attribute(root, "i").values[0].text, "1.0pf");
}

TEST(LibertyTree, ReadsLineCommentsAndCarriageReturns) {
    Group root = read_tree_text("library (c) { // first\r\n  a : 1; /* two\r\n lines */ b : \"x\" ;\r\n}\r\n", "c.lib");
    EXPECT_EQ(attribute(root, "b").where.line, 3);
    EXPECT_EQ(attribute(root, "b").where.column, 11);
    ASSERT_EQ(root.comments.size(), 2u);
    EXPECT_EQ(root.comments[0], "first");
    EXPECT_EQ(root.comments[1], "two\r\n lines");
}

TEST(LibertyTree, ReadsTwoFilesInOneProcess) {
    Group first = read_tree(cases + "syntax.lib");
    Group second = read_tree_text("library (other) { a : 1; }", "other.lib");
    Group third = read_tree(cases + "syntax.lib");
    EXPECT_EQ(first.names[0], "syntax");
    EXPECT_EQ(second.names[0], "other");
    EXPECT_EQ(third.groups.size(), first.groups.size());
}

TEST(LibertyTree, GroupWithSeveralNames) {
    Group root = read_tree_text("library (l) { cell (c) { ff (IQ, \"IQ_N\") { clocked_on : \"CLK\"; } } }", "l.lib");
    const Group& ff = only_group(only_group(root, "cell"), "ff");
    ASSERT_EQ(ff.names.size(), 2u);
    EXPECT_EQ(ff.names[0], "IQ");
    EXPECT_EQ(ff.names[1], "IQ_N");
}

// Each garbled sample fails at the place named in its first line
struct BadCase {
    const char* file;
    int line;
    int column;
    const char* message;
};

class LibertyBadFile : public testing::TestWithParam<BadCase> {};

// A message naming a second place gives its file as {cases}name.lib
std::string in_cases(std::string message) {
    const std::string marker = "{cases}";
    for (std::size_t at = message.find(marker); at != std::string::npos; at = message.find(marker, at))
        message.replace(at, marker.size(), cases);
    return message;
}

TEST_P(LibertyBadFile, FailsWithFileLineAndColumn) {
    const BadCase& bad = GetParam();
    const std::string path = cases + bad.file;
    try {
        read_library(path);
        FAIL() << bad.file << " was read without error";
    } catch (const ReadError& error) {
        const std::string place = path + ":" + std::to_string(bad.line) + ":" + std::to_string(bad.column) + ": ";
        const std::string what = error.what();
        EXPECT_EQ(what.substr(0, place.size()), place) << what;
        EXPECT_NE(what.find(in_cases(bad.message)), std::string::npos) << what;
        EXPECT_EQ(error.where.file, path);
        EXPECT_EQ(error.where.line, bad.line);
        EXPECT_EQ(error.where.column, bad.column);
    }
}

INSTANTIATE_TEST_SUITE_P(
    Cases, LibertyBadFile,
    testing::Values(BadCase{"truncated_group.lib", 9, 1, "group cell from line 4 is not closed"},
                    BadCase{"semicolon_same_line.lib", 4, 16,
                            "missing ';' after area (found word 'cell_leakage_power' at line 4, column 17)"},
                    BadCase{"complex_line_ended.lib", 3, 31,
                            "missing ';' after capacitive_load_unit (found word 'time_unit' at line 4, column 3)"},
                    BadCase{"missing_parenthesis.lib", 5, 20, "unexpected ';', expecting ')'"},
                    BadCase{"unterminated_string.lib", 5, 18, "unterminated string"},
                    BadCase{"unterminated_comment.lib", 4, 5, "unterminated comment"},
                    BadCase{"garbage_bytes.lib", 4, 12, "unexpected byte 0x01"},
                    BadCase{"value_count.lib", 19, 11, "values holds 5 numbers, but the indexes give 2 x 3 = 6"},
                    BadCase{"index_not_increasing.lib", 20, 11, "index_2 is not strictly increasing (0.01 then 0.01)"},
                    BadCase{"uneven_rows.lib", 19, 11, "cell_rise: values row 1 holds 2 numbers, but index_2 has 3"},
                    BadCase{"pin_attribute_twice.lib", 7, 7,
                            "pin A of cell inv: capacitance is set twice (first at line 6)"},
                    BadCase{"include_missing.lib", 4, 3, "no_such_cells.lib: cannot open: No such file or directory"},
                    BadCase{"huge_index.lib", 13, 11, "cell_rise: index_4294967296 but template delay_2x3 has 2 variables"},
                    BadCase{"large_index.lib", 13, 11, "cell_rise: index_268435456 but template delay_2x3 has 2 variables"},
                    BadCase{"long_index.lib", 13, 11,
                            "cell_rise: index_99999999999999999999 but template delay_2x3 has 2 variables"},
                    BadCase{"huge_variable.lib", 5, 5,
                            "lu_table_template delay_2x3: variable_99999999999 but the template has 2 variables"},
                    BadCase{"pin_in_pin.lib", 6, 7, "pin group inside pin, where Liberty defines it in cell,"},
                    BadCase{"pg_pin_in_library.lib", 3, 3, "pg_pin group inside library, where Liberty defines it in cell"},
                    BadCase{"unknown_function_pin.lib", 12, 7,
                            "pin Y of cell inv_x1: function \"!B\" names B, which is not a pin, bus or state of the cell"},
                    BadCase{"garbled_function.lib", 15, 7,
                            "pin Y of cell nand2_x1: function \"!(A & B) |\" ends where an operand belongs"},
                    BadCase{"timing_same_when.lib", 21, 7,
                            "pin Y of cell and2: timing group from A when \"B\" (combinational) is defined twice, "
                            "here and at {cases}timing_same_when.lib:14"},
                    BadCase{"timing_equivalent_when.lib", 24, 7,
                            "pin Y of cell and3: timing group from C when \"B&A\" (combinational) is defined twice, "
                            "here and at {cases}timing_equivalent_when.lib:17 when \"A&B\""},
                    BadCase{"timing_equivalent_inverted_when.lib", 24, 7,
                            "pin Y of cell and3: timing group from C when \"!B&A\" (combinational) is defined twice, "
                            "here and at {cases}timing_equivalent_inverted_when.lib:17 when \"A&!B\""},
                    BadCase{"timing_two_defaults.lib", 20, 7,
                            "pin Y of cell and2: timing group from A without when (combinational) is defined twice, "
                            "here and at {cases}timing_two_defaults.lib:14"},
                    BadCase{"time_unit_unknown.lib", 3, 3,
                            "time_unit \"1xs\" is not a Liberty time unit (1ps, 10ps, 100ps or 1ns)"},
                    BadCase{"load_unit_unknown.lib", 4, 3, "capacitive_load_unit qq is neither ff nor pf"},
                    BadCase{"related_pin_unknown.lib", 12, 9,
                            "timing of pin Y of cell inv: related_pin \"Q\" names Q, which is not a pin or bus of the cell"},
                    BadCase{"timing_without_related_pin.lib", 11, 7,
                            "timing of pin Y of cell inv has neither related_pin nor related_bus_pins"},
                    BadCase{"sdf_cond_garbled.lib", 17, 9,
                            "timing of pin Y of cell and2: sdf_cond \"B = 1'b1\" has the unexpected character '=' "
                            "(character 3)"},
                    BadCase{"negative_capacitance.lib", 7, 7, "pin A of cell inv: capacitance is negative (-0.0023)"},
                    BadCase{"negative_load_index.lib", 19, 11,
                            "cell_rise: index_2 holds a negative total_output_net_capacitance (-0.001)"},
                    BadCase{"direction_unknown.lib", 6, 7,
                            "pin A of cell inv: direction inpbt is not one of input, output, inout, internal"},
                    BadCase{"when_in_pin.lib", 10, 7, "when inside pin, where Liberty does not define it"},
                    BadCase{"time_unit_in_timing.lib", 13, 9, "time_unit inside timing, where Liberty does not define it"},
                    BadCase{"related_pin_in_library.lib", 4, 3,
                            "related_pin inside library, where Liberty does not define it"},
                    BadCase{"index_leading_zero.lib", 19, 11, "cell_rise: index_01 is not an index name"},
                    BadCase{"index_negative.lib", 19, 11, "cell_rise: index_-1 is not an index name"}),
    [](const testing::TestParamInfo<BadCase>& info) {
        std::string name = info.param.file;
        name = name.substr(0, name.find('.'));
        std::string camel;
        bool upper = true;
        for (char c : name) {
            if (c == '_') {
                upper = true;
                continue;
            }
            camel += upper ? static_cast<char>(std::toupper(static_cast<unsigned char>(c))) : c;
            upper = false;
        }
        return camel;
    });

// Statements of include_cells.lib take the place of the include_file attribute, which stays
TEST(LibertyInclude, ReadsTheIncludedStatementsInPlace) {
    const std::string path = cases + "include_main.lib";
    Group root = read_tree(path);
    ASSERT_EQ(root.groups.size(), 3u);
    EXPECT_EQ(root.groups[0].type, "lu_table_template");
    EXPECT_EQ(root.groups[1].names.at(0), "inv");
    EXPECT_EQ(root.groups[1].where.file, cases + "include_cells.lib");
    EXPECT_EQ(root.groups[1].where.line, 6);
    EXPECT_EQ(root.groups[2].names.at(0), "buf");
    EXPECT_EQ(root.groups[2].where.file, path);
    ASSERT_EQ(root.attributes.size(), 2u);
    EXPECT_EQ(root.attributes[1].name, "include_file");
    EXPECT_EQ(root.comments.at(1), "Included by include_main.lib: a template and a cell, without a library group");

    Library library = read_library(path);
    ASSERT_EQ(library.cells.size(), 2u);
    EXPECT_EQ(library.cells[0].area, 3.75);
    ASSERT_NE(library.find_template("delay_2"), nullptr);
}

TEST(LibertyInclude, CycleFailsWhereItCloses) {
    const std::string path = cases + "include_cycle.lib";
    try {
        read_tree(path);
        FAIL() << "read an include cycle";
    } catch (const ReadError& error) {
        EXPECT_EQ(error.where.file, cases + "include_cycle_back.lib");
        EXPECT_EQ(error.where.line, 2);
        EXPECT_NE(std::string(error.what()).find("include_cycle.lib is already being read (an include cycle)"),
                  std::string::npos)
            << error.what();
    }
}

TEST(LibertyInclude, ErrorInIncludedFileNamesThatFile) {
    try {
        read_tree(cases + "include_syntax.lib");
        FAIL() << "read a broken included file";
    } catch (const ReadError& error) {
        EXPECT_EQ(std::string(error.what()), cases + "include_broken.lib:3:14: missing ';' after area "
                                                     "(found word 'pin' at line 3, column 15)");
    }
}

TEST(LibertyInclude, NeedsOneFileName) {
    EXPECT_EQ(read_error("library (a) {\n  include_file (a.lib, b.lib);\n}\n"),
              "text.lib:2:3: include_file expects one file name");
}

// The reader once sized a list of 268435456 entries (2.1 GB) before this error
TEST(LibertyErrors, LargeIndexNumberFailsWithinAMemoryLimit) {
    const std::string path = cases + "large_index.lib";
    CommandResult result =
        run_command("ulimit -v 1000000; " + quoted(HUCEFF_COMMAND) + " liberty read " + quoted(path));
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_EQ(result.output.rfind(path + ":13:11: cell_rise: index_268435456", 0), 0u) << result.output;
}

// A name in sdf_cond may be a signal of the cell's Verilog model, so it is only a warning
TEST(LibertyWarnings, SdfConditionNamingNoPinIsAWarning) {
    const std::string path = cases + "sdf_cond_unknown_pin.lib";
    const std::string warning =
        path + ":17:9: timing of pin Y of cell and2: sdf_cond \"C == 1'b1\" names C, which is not a pin or bus of the cell";
    EXPECT_EQ(read_library(path).warnings, std::vector<std::string>{warning});

    const CommandResult result = run_command(quoted(HUCEFF_COMMAND) + " liberty read " + quoted(path));
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("warning: " + warning + "\n"), std::string::npos) << result.output;
}

// The read only notes the missing units, and the write fails on the first one
TEST(LibertyErrors, RoundtripOfALibraryWithoutUnitsFails) {
    const std::string path = cases + "no_units.lib";
    const CommandResult read = run_command(quoted(HUCEFF_COMMAND) + " liberty read " + quoted(path));
    EXPECT_EQ(read.status, 0) << read.output;
    EXPECT_NE(read.output.find(path + ": header item time_unit is not set"), std::string::npos) << read.output;

    const std::string written = testing::TempDir() + "huceff_no_units.lib";
    const CommandResult roundtrip =
        run_command(quoted(HUCEFF_COMMAND) + " liberty roundtrip " + quoted(path) + " " + quoted(written));
    EXPECT_EQ(roundtrip.status, 1) << roundtrip.output;
    EXPECT_NE(roundtrip.output.find("cannot write Liberty: library no_units has no time_unit"), std::string::npos)
        << roundtrip.output;
}

TEST(LibertyErrors, MissingFileFails) {
    const std::string path = cases + "no_such_file.lib";
    try {
        read_tree(path);
        FAIL() << "read a missing file";
    } catch (const ReadError& error) {
        EXPECT_EQ(std::string(error.what()).rfind(path + ":0:0: cannot open", 0), 0u) << error.what();
    }
}

TEST(LibertyErrors, FolderIsNotAFile) {
    EXPECT_THROW(read_tree(cases), ReadError);
}

TEST(LibertyErrors, EmptyTextFails) {
    EXPECT_EQ(read_error(""), "text.lib:1:1: syntax error, unexpected end of file, expecting word");
    EXPECT_EQ(read_error("/* only a comment */\n"),
              "text.lib:2:1: syntax error, unexpected end of file, expecting word");
}

TEST(LibertyErrors, SecondTopGroupFails) {
    EXPECT_EQ(read_error("library (a) { }\nlibrary (b) { }\n"),
              "text.lib:2:1: syntax error, unexpected word 'library', expecting end of file");
}

TEST(LibertyErrors, BackslashNotAtLineEndFails) {
    EXPECT_EQ(read_error("library (a) {\n  values (\"1\", \\ \"2\");\n}\n"), "text.lib:2:16: unexpected character '\\'");
}

TEST(LibertyErrors, NulByteFails) {
    std::string text = "library (a) {\n  a : 1;";
    text += '\0';
    text += "\n}\n";
    EXPECT_EQ(read_error(text), "text.lib:2:9: unexpected byte 0x00");
}

TEST(LibertyErrors, NumberOutOfRangeFails) {
    EXPECT_EQ(read_error("library (a) {\n  a : 1e999;\n}\n"), "text.lib:2:7: number out of range '1e999'");
}

TEST(LibertyErrors, MissingClosingBraceOfNestedGroup) {
    EXPECT_EQ(read_error("library (a) {\n  cell (b) {\n    area : 1;\n}\n"),
              "text.lib:5:1: syntax error, unexpected end of file, expecting '}' "
              "(group library from line 1 is not closed)");
}

}  // namespace
}  // namespace huceff::liberty
