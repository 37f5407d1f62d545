// Reader over the kit's shipped sky130_fd_sc_hd Liberty files, read where they lie
#include "liberty/library.h"
#include "command.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include <unistd.h>

namespace huceff::liberty {
namespace {

namespace fs = std::filesystem;

// Every sky130_fd_sc_hd__*.lib under $PDK_ROOT, sorted; empty when the kit is not there
std::vector<std::string> shipped_libraries() {
    std::vector<std::string> files;
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        return files;
    const fs::path folder = fs::path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib";
    std::error_code error;
    for (const fs::directory_entry& entry : fs::directory_iterator(folder, error)) {
        const std::string name = entry.path().filename().string();
        if (name.rfind("sky130_fd_sc_hd__", 0) == 0 && entry.path().extension() == ".lib")
            files.push_back(entry.path().string());
    }
    std::sort(files.begin(), files.end());
    return files;
}

std::string shipped(const std::string& corner) {
    for (const std::string& file : shipped_libraries())
        if (fs::path(file).filename() == "sky130_fd_sc_hd__" + corner + ".lib")
            return file;
    return "";
}

// The tt library, read once for the tests below
const Library& tt_library() {
    static const Library library = [] {
        const std::string path = shipped("tt_025C_1v80");
        if (path.empty())
            throw std::runtime_error("no sky130_fd_sc_hd__tt_025C_1v80.lib under $PDK_ROOT");
        return read_library(path);
    }();
    return library;
}

TEST(LibertyKit, ReadsEveryShippedLibrary) {
    const std::vector<std::string> files = shipped_libraries();
    ASSERT_FALSE(files.empty()) << "no sky130_fd_sc_hd Liberty found under $PDK_ROOT";

    std::size_t ccsnoise = 0;
    for (const std::string& file : files) {
        try {
            Library library = read_library(file);
            EXPECT_FALSE(library.cells.empty()) << file;
            EXPECT_FALSE(library.templates.empty()) << file;
            EXPECT_TRUE(library.missing.empty()) << file << " lacks " << library.missing.front();
        } catch (const ReadError& error) {
            ADD_FAILURE() << error.what();
        }
        if (file.find("ccsnoise") != std::string::npos)
            ++ccsnoise;
    }
    EXPECT_GE(ccsnoise, 1u) << "no ccsnoise file among " << files.size();
}

TEST(LibertyKit, CcsnoiseSkippedListNamesVectorGroups) {
    std::string path;
    for (const std::string& file : shipped_libraries())
        if (file.find("ccsnoise") != std::string::npos)
            path = file;
    ASSERT_FALSE(path.empty()) << "no ccsnoise Liberty under $PDK_ROOT";

    Library library = read_library(path);
    ASSERT_FALSE(library.skipped.empty());
    const auto count = [&](const std::string& type) {
        return std::count_if(library.skipped.begin(), library.skipped.end(), [&](const std::string& line) {
            return line.find(" " + type) != std::string::npos;
        });
    };
    EXPECT_GT(count("vector ccsn_"), 0);
    EXPECT_GT(count("ccsn_first_stage"), 0);
    EXPECT_EQ(library.skipped.front().rfind(path + ":", 0), 0u) << library.skipped.front();

    // The model around the noise data is still whole
    const Cell* nand = library.find_cell("sky130_fd_sc_hd__nand3_2");
    ASSERT_NE(nand, nullptr);
    ASSERT_NE(nand->find_pin("Y"), nullptr);
    EXPECT_EQ(nand->find_pin("Y")->timing.size(), 3u);
}

TEST(LibertyKit, TtHeaderItems) {
    const Library& library = tt_library();
    const Header& header = library.header;
    EXPECT_EQ(library.name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_EQ(header.capacitive_load_scale, 1.0);
    EXPECT_EQ(header.capacitive_load_unit, "pf");
    EXPECT_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.input_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.output_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_EQ(header.nom_process, 1.0);
    EXPECT_EQ(header.nom_voltage, 1.8);
    EXPECT_EQ(header.nom_temperature, 25.0);
    ASSERT_EQ(header.operating_conditions.size(), 1u);
    EXPECT_EQ(header.operating_conditions[0].name, "tt_025C_1v80");
    EXPECT_EQ(header.operating_conditions[0].temperature, 25.0);
    EXPECT_EQ(header.operating_conditions[0].voltage, 1.8);
    EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");
    EXPECT_TRUE(library.missing.empty());

    const auto vpwr = std::find_if(library.voltage_map.begin(), library.voltage_map.end(),
                                   [](const auto& entry) { return entry.first == "VPWR"; });
    ASSERT_NE(vpwr, library.voltage_map.end());
    EXPECT_EQ(vpwr->second, 1.8);
}

TEST(LibertyKit, TtTablesOverrideTheirTemplateIndex) {
    const Library& library = tt_library();
    const TableTemplate* delay = library.find_template("del_1_7_7");
    ASSERT_NE(delay, nullptr);
    EXPECT_EQ(delay->indexes.at(0), (std::vector<double>{1, 2, 3, 4, 5, 6, 7}));

    const Cell* nand = library.find_cell("sky130_fd_sc_hd__nand3_2");
    ASSERT_NE(nand, nullptr);
    const Table* rise = nand->find_pin("Y")->timing.at(0).find_table("cell_rise");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->template_name, "del_1_7_7");
    ASSERT_EQ(rise->indexes.size(), 2u);
    EXPECT_EQ(rise->indexes[0].front(), 0.01);
    EXPECT_EQ(rise->indexes[0].back(), 1.5);
    EXPECT_EQ(rise->indexes[1].front(), 0.0005);
    EXPECT_EQ(rise->values.size(), 49u);
}

// The kit's tt file holds 68 tables with no template: 42 power and 26 transition tables
TEST(LibertyKit, TtScalarTablesHoldOneValue) {
    std::size_t power_tables = 0;
    std::size_t timing_tables = 0;
    const auto check = [](const Table& table) {
        EXPECT_EQ(table.values.size(), 1u) << table.name;
        EXPECT_TRUE(table.indexes.empty()) << table.name;
        EXPECT_TRUE(table.variables.empty()) << table.name;
    };
    for (const Cell& cell : tt_library().cells) {
        for (const Pin& pin : cell.pins) {
            for (const InternalPower& power : pin.internal_power)
                for (const Table& table : power.tables)
                    if (table.template_name == "scalar") {
                        ++power_tables;
                        check(table);
                    }
            for (const TimingGroup& timing : pin.timing)
                for (const Table& table : timing.tables)
                    if (table.template_name == "scalar") {
                        ++timing_tables;
                        check(table);
                    }
        }
    }
    EXPECT_EQ(power_tables, 42u);
    EXPECT_EQ(timing_tables, 26u);
}

// The kit's cell is written and read back in memory only
TEST(LibertyKit, TtCellWrittenAndReadBackGivesTheSameNumbers) {
    const Library& kit = tt_library();
    const Cell* nand = kit.find_cell("sky130_fd_sc_hd__nand3_2");
    ASSERT_NE(nand, nullptr);

    Library one = kit;
    one.cells = {*nand};
    one.skipped.clear();
    Library again = build_library(read_tree_text(format_library(one, NumberStyle::exact), "nand3_2.lib"));

    Comparison comparison = compare_libraries(one, again);
    for (const std::string& difference : comparison.differences)
        ADD_FAILURE() << difference;

    std::size_t tables = 0;
    std::size_t numbers = 0;
    for (const Pin& pin : again.cells.at(0).pins) {
        for (const TimingGroup& timing : pin.timing)
            for (const Table& table : timing.tables) {
                ++tables;
                numbers += table.values.size();
            }
        for (const InternalPower& power : pin.internal_power)
            for (const Table& table : power.tables) {
                ++tables;
                numbers += table.values.size();
            }
    }
    EXPECT_EQ(tables, 24u);
    EXPECT_GE(comparison.numbers, numbers);
}

TEST(LibertyKit, WholeTtLibraryRoundTripsInMemory) {
    const Library& kit = tt_library();
    Library again = build_library(read_tree_text(format_library(kit, NumberStyle::exact), "tt.lib"));
    Comparison comparison = compare_libraries(kit, again);
    EXPECT_TRUE(comparison.differences.empty()) << comparison.differences.front();
    EXPECT_GT(comparison.numbers, 500000u);
    for (const std::string& group : again.skipped)
        EXPECT_NE(group.find(" test_cell"), std::string::npos) << group;
}

double six_digits(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return std::strtod(text, nullptr);
}

void round_numbers(std::vector<double>& numbers) {
    for (double& number : numbers)
        number = six_digits(number);
}

void round_tables(std::vector<Table>& tables) {
    for (Table& table : tables) {
        for (std::vector<double>& index : table.indexes)
            round_numbers(index);
        round_numbers(table.values);
    }
}

void round_optional(std::optional<double>& number) {
    if (number)
        number = six_digits(*number);
}

// The kit's numbers at six digits, the header items aside (they hold no more than three)
Library rounded(Library library) {
    for (TableTemplate& table_template : library.templates)
        for (std::vector<double>& index : table_template.indexes)
            round_numbers(index);
    for (Cell& cell : library.cells) {
        round_optional(cell.area);
        round_optional(cell.cell_leakage_power);
        for (LeakagePower& leakage : cell.leakage_power)
            leakage.value = six_digits(leakage.value);
        for (Pin& pin : cell.pins) {
            round_optional(pin.capacitance);
            round_optional(pin.rise_capacitance);
            round_optional(pin.fall_capacitance);
            round_optional(pin.max_transition);
            round_optional(pin.max_capacitance);
            for (TimingGroup& timing : pin.timing)
                round_tables(timing.tables);
            for (InternalPower& power : pin.internal_power)
                round_tables(power.tables);
        }
    }
    return library;
}

// The kit holds values such as 0.0230505800 and 0.0053266820, with seven significant digits
TEST(LibertyKit, TtLibraryAtSixDigitsReadsBackAsItsRounding) {
    const Library& kit = tt_library();
    const std::string text = format_library(kit);
    Library again = build_library(read_tree_text(text, "tt.lib"));

    Comparison comparison = compare_libraries(rounded(kit), again);
    EXPECT_TRUE(comparison.differences.empty()) << comparison.differences.front();
    EXPECT_GT(comparison.numbers, 500000u);
    EXPECT_NE(compare_libraries(kit, again).differences.size(), 0u);
    EXPECT_EQ(format_library(again), text);
}

TEST(LibertyKit, TtDesignRulesAreRead) {
    const Cell* inverter = tt_library().find_cell("sky130_fd_sc_hd__inv_1");
    ASSERT_NE(inverter, nullptr);
    EXPECT_EQ(inverter->cell_footprint, "sky130_fd_sc_hd__inv");
    ASSERT_EQ(inverter->pg_pins.size(), 4u);
    EXPECT_EQ(inverter->pg_pins[0].name, "VGND");
    EXPECT_EQ(inverter->pg_pins[0].related_bias_pin, "VNB");
    EXPECT_EQ(inverter->pg_pins[1].related_bias_pin, "");
    EXPECT_EQ(inverter->pg_pins[3].name, "VPWR");
    EXPECT_EQ(inverter->pg_pins[3].related_bias_pin, "VPB");
    EXPECT_EQ(inverter->find_pin("Y")->max_capacitance, 0.181284);
    EXPECT_EQ(inverter->find_pin("A")->max_transition, 1.5);
}

// OpenSTA crashed on the kit's flip-flop, latch and clock gate written without their state groups
TEST(LibertyKit, RewrittenSequentialCellsReadInOpenStaWithoutWarning) {
    const Library& kit = tt_library();
    Library sequential = kit;
    sequential.cells.clear();
    for (const char* name : {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1"}) {
        const Cell* cell = kit.find_cell(name);
        ASSERT_NE(cell, nullptr) << name;
        ASSERT_EQ(cell->state_groups.size(), 1u) << name;
        sequential.cells.push_back(*cell);
    }
    EXPECT_EQ(sequential.cells[0].state_groups[0].type, "ff");
    EXPECT_EQ(sequential.cells[1].state_groups[0].type, "latch");
    EXPECT_EQ(sequential.cells[2].state_groups[0].type, "statetable");

    const fs::path folder = fs::temp_directory_path() / ("huceff_liberty_sequential_" + std::to_string(getpid()));
    fs::create_directories(folder);
    write_library(sequential, (folder / "sequential.lib").string());
    std::ofstream(folder / "read.tcl") << "read_liberty " << (folder / "sequential.lib").string() << "\n"
                                       << "report_lib_cell sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1\n";
    CommandResult result = run_command("sta -no_init -no_splash -exit " + quoted((folder / "read.tcl").string()));
    std::error_code error;
    fs::remove_all(folder, error);

    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("CLK"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("Error"), std::string::npos) << result.output;

    Library again = build_library(read_tree_text(format_library(sequential, NumberStyle::exact), "sequential.lib"));
    Comparison comparison = compare_libraries(sequential, again);
    EXPECT_TRUE(comparison.differences.empty()) << comparison.differences.front();
}

}  // namespace
}  // namespace huceff::liberty
