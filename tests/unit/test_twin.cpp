// Twin comparison on the small libraries of tests/cases/twin
#include "command.h"
#include "twin_cases.h"
#include "kit/kit.h"
#include "char/twin.h"
#include "common/text.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>

using namespace huceff::characterise;
using huceff::kit::kit_path;
using huceff::median;
using huceff::liberty::Cell;
using huceff::liberty::Library;

namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/twin";

const Library& kit() {
    static const Library library = huceff::liberty::read_library(cases + "/kit.lib");
    return library;
}

Cell ours(const std::string& name) {
    Library library = huceff::liberty::read_library(cases + "/ours/" + name + ".lib");
    const Cell* cell = library.find_cell(name);
    if (!cell)
        throw std::runtime_error("no cell " + name);
    return *cell;
}

const TableMedian& table_of(const TwinResult& result, const std::string& table) {
    auto found = std::find_if(result.tables.begin(), result.tables.end(),
                              [&](const TableMedian& median) { return median.table == table; });
    if (found == result.tables.end())
        throw std::runtime_error("no table " + table);
    return *found;
}

void expect_twin_error(const Cell& cell, const Library& library, const std::string& twin,
                       const std::vector<std::string>& parts) {
    expect_error_naming([&] { compare_with_twin(cell, library, twin); }, cell.name + " against " + twin, parts);
}

// The reader refuses two positive groups of one arc without when, so this twin is made in code
void add_two_positive_twin(Library& library) {
    Cell twin = *library.find_cell("twin_xor_pn");
    twin.name = "twin_two_positive";
    ASSERT_EQ(twin.pins.back().timing.at(1).timing_sense, "negative_unate");
    twin.pins.back().timing[1].timing_sense = "positive_unate";
    library.cells.push_back(twin);
}

}  // namespace

// Entries and medians

TEST(Twin, EntryByHand) {
    // (0.0550 - 0.0500) / 0.0500 = +10 %
    EXPECT_NEAR(entry_error_pct(0.0550, 0.0500), 10.0, 1e-9);
    EXPECT_NEAR(entry_error_pct(0.0450, 0.0500), -10.0, 1e-9);
    EXPECT_THROW(entry_error_pct(0.05, 0.0), std::runtime_error);
}

TEST(Twin, MedianOddAndEven) {
    EXPECT_DOUBLE_EQ(median({3, 1, 2}), 2.0);
    EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5);
    EXPECT_THROW(median({}), std::runtime_error);
}

TEST(Twin, TableEntryByHand) {
    TwinResult result = compare_with_twin(ours("hand"), kit(), "twin_hand");
    EXPECT_NEAR(table_of(result, "cell_rise").median_pct, 10.0, 1e-9);
    EXPECT_EQ(table_of(result, "cell_rise").entries, 4);
    EXPECT_NEAR(table_of(result, "cell_fall").median_pct, 0.0, 1e-12);
    EXPECT_EQ(table_of(result, "cell_rise").arc, "A->Y");

    // Four entries at 10 % and twelve at 0 % over the cell
    EXPECT_EQ(result.entries, 16);
    EXPECT_NEAR(result.median_pct, 0.0, 1e-12);
}

// Entry errors keep their signs in the twin's order, and the medians stay those of their sizes
TEST(Twin, EntryErrorsKeepSignAndOrder) {
    TwinResult result = compare_with_twin(ours("hand_mixed"), kit(), "twin_hand");
    const TableMedian& rise = table_of(result, "cell_rise");
    ASSERT_EQ(rise.errors_pct.size(), 4u);
    // 0.055, 0.045, 0.05 and 0.06 against 0.05
    EXPECT_NEAR(rise.errors_pct[0], 10.0, 1e-9);
    EXPECT_NEAR(rise.errors_pct[1], -10.0, 1e-9);
    EXPECT_NEAR(rise.errors_pct[2], 0.0, 1e-12);
    EXPECT_NEAR(rise.errors_pct[3], 20.0, 1e-9);
    // Sizes 10, 10, 0 and 20, where the signed errors would give 5
    EXPECT_NEAR(rise.median_pct, 10.0, 1e-9);
    EXPECT_NEAR(result.median_pct, 0.0, 1e-12);
}

TEST(Twin, EntryErrorsOnePerEntry) {
    std::vector<TwinResult> results =
        compare_cells_with_twins({config("hand", "twin_hand"), config("xor_counted", "twin_xor_pn"),
                                  config("aoi_default", "twin_aoi"), config("inv_under", "twin_inv")},
                                 cases + "/ours", cases + "/kit.lib");
    for (const auto& result : results) {
        ASSERT_TRUE(result.error.empty()) << result.error;
        int entries = 0;
        for (const auto& table : result.tables) {
            EXPECT_EQ(static_cast<int>(table.errors_pct.size()), table.entries) << result.cell << " " << table.table;
            std::vector<double> sizes;
            for (double error : table.errors_pct)
                sizes.push_back(std::fabs(error));
            EXPECT_DOUBLE_EQ(median(sizes), table.median_pct) << result.cell << " " << table.table;
            entries += table.entries;
        }
        EXPECT_EQ(entries, result.entries) << result.cell;
    }
}

TEST(Twin, CellMedianOfEvenCount) {
    // Eight entries at 10 % and eight at 20 %
    TwinResult result = compare_with_twin(ours("even"), kit(), "twin_inv");
    EXPECT_EQ(result.entries, 16);
    EXPECT_NEAR(result.median_pct, 15.0, 1e-9);
    EXPECT_TRUE(result.pass);
}

// The 25 % gate

TEST(Twin, JustPastLimitFails) {
    TwinResult result = compare_with_twin(ours("inv_over"), kit(), "twin_inv");
    EXPECT_NEAR(result.median_pct, 25.01, 1e-9);
    EXPECT_FALSE(result.pass);
}

TEST(Twin, JustUnderLimitPasses) {
    TwinResult result = compare_with_twin(ours("inv_under"), kit(), "twin_inv");
    EXPECT_NEAR(result.median_pct, 24.99, 1e-9);
    EXPECT_TRUE(result.pass);
}

TEST(Twin, ExactlyAtLimitPasses) {
    TwinResult result = compare_with_twin(ours("inv_exact"), kit(), "twin_inv");
    EXPECT_EQ(result.median_pct, 25.0);
    EXPECT_TRUE(result.pass);
}

// Index points

TEST(Twin, RefinedIndexUsesTwinPointsOnly) {
    TwinResult result = compare_with_twin(ours("refined"), kit(), "twin_grid");
    EXPECT_EQ(result.entries, 24);
    EXPECT_NEAR(result.median_pct, 0.0, 1e-9);
    for (const auto& table : result.tables)
        EXPECT_NEAR(table.median_pct, 0.0, 1e-9) << table.table;
}

TEST(Twin, AxesMatchByVariable) {
    TwinResult result = compare_with_twin(ours("transposed"), kit(), "twin_grid");
    EXPECT_EQ(result.entries, 24);
    for (const auto& table : result.tables)
        EXPECT_NEAR(table.median_pct, 0.0, 1e-9) << table.table;
}

TEST(Twin, MissingTwinIndexPointFails) {
    try {
        compare_with_twin(ours("coarse"), kit(), "twin_grid");
        FAIL() << "no exception";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("missing"), std::string::npos) << error.what();
    }
}

// Missing items

TEST(Twin, MissingTwinTableFails) {
    EXPECT_THROW(compare_with_twin(ours("notable"), kit(), "twin_notable"), std::runtime_error);
}

TEST(Twin, MissingTwinCellPinOrArcFails) {
    EXPECT_THROW(compare_with_twin(ours("inv_under"), kit(), "twin_nosuch"), std::runtime_error);

    Cell other_pin = ours("inv_under");
    other_pin.pins.back().name = "Z";
    EXPECT_THROW(compare_with_twin(other_pin, kit(), "twin_inv"), std::runtime_error);

    Cell other_arc = ours("inv_under");
    other_arc.pins.back().timing[0].related_pin = "B";
    EXPECT_THROW(compare_with_twin(other_arc, kit(), "twin_inv"), std::runtime_error);
}

TEST(Twin, MissingTableOfOursFails) {
    Cell cell = ours("inv_under");
    auto& tables = cell.pins.back().timing[0].tables;
    tables.erase(std::remove_if(tables.begin(), tables.end(),
                                [](const auto& table) { return table.name == "rise_transition"; }),
                 tables.end());
    EXPECT_THROW(compare_with_twin(cell, kit(), "twin_inv"), std::runtime_error);
}

TEST(Twin, NoTimingFails) {
    Cell cell = ours("inv_under");
    cell.pins.back().timing.clear();
    EXPECT_THROW(compare_with_twin(cell, kit(), "twin_inv"), std::runtime_error);
}

// Pairing of groups

TEST(Twin, DefaultGroupAgainstMaximumInBothOrders) {
    for (const std::string twin : {"twin_xor_pn", "twin_xor_np"}) {
        TwinResult result = compare_with_twin(ours("xor_default"), kit(), twin);
        EXPECT_EQ(result.entries, 16) << twin;
        for (const auto& table : result.tables)
            EXPECT_NEAR(table.median_pct, 0.0, 1e-9) << twin << " " << table.table;
    }
}

TEST(Twin, ConditionalGroupsAgainstSameSense) {
    // Twin groups of two senses, 16 entries each, against our group of that sense only
    for (const std::string twin : {"twin_xor_pn", "twin_xor_np"}) {
        TwinResult result = compare_with_twin(ours("xor_conditional"), kit(), twin);
        EXPECT_EQ(result.entries, 32) << twin;
        EXPECT_EQ(result.tables.size(), 8u) << twin;
        for (const auto& table : result.tables) {
            EXPECT_EQ(table.our_group, table.twin_group == "positive_unate" ? "when !B" : "when B") << twin;
            EXPECT_NEAR(table.median_pct, 0.0, 1e-9) << twin << " " << table.twin_group << " " << table.table;
        }
    }
}

TEST(Twin, TwinConditionPairsWithOursOfThatCondition) {
    // Ours lists B before !B, and each of our groups has the other sense than the twin's
    // group of its condition, so neither order nor sense would pair them this way. Our B
    // group is 10 % above the twin's B group on cell_rise, and everything else is equal.
    TwinResult result = compare_with_twin(ours("cond_both"), kit(), "twin_when");
    EXPECT_EQ(result.entries, 32);
    ASSERT_EQ(result.tables.size(), 8u);
    for (const auto& table : result.tables) {
        bool twin_b = table.twin_group == "positive_unate when B";
        EXPECT_EQ(table.our_group, twin_b ? "when B" : "when !B") << table.twin_group;
        double expected = twin_b && table.table == "cell_rise" ? 10.0 : 0.0;
        EXPECT_NEAR(table.median_pct, expected, 1e-9) << table.twin_group << " " << table.table;
    }
}

TEST(Twin, TwinConditionMatchingNoneOfOursFails) {
    // Our only condition is !B, so the twin's B group has no partner
    expect_twin_error(ours("cond_when"), kit(), "twin_when",
                      {"cond_when A->X", "twin twin_when group positive_unate when B matches none of our conditions (!B)"});
}

TEST(Twin, TwinConditionAgainstOurDefaultOnlyFails) {
    expect_twin_error(ours("xor_default"), kit(), "twin_when",
                      {"xor_default A->X", "twin twin_when group negative_unate when B' matches none of our conditions "
                       "(we have none)"});
}

TEST(Twin, GarbledTwinConditionFailsNamingItsGroup) {
    Library library = kit();
    add_two_positive_twin(library);
    auto twin_cell = [&](const std::string& name) -> Cell& {
        auto found = std::find_if(library.cells.begin(), library.cells.end(),
                                  [&](const Cell& candidate) { return candidate.name == name; });
        if (found == library.cells.end()) throw std::logic_error("no twin " + name + " in the test library");
        return *found;
    };

    // Paired with ours
    twin_cell("twin_when").pins.back().timing[1].when = "B&";
    expect_twin_error(ours("cond_both"), library, "twin_when",
                      {"cond_both A->X", "twin twin_when group positive_unate when B&:"});

    // Against the twin's other group of its sense
    auto& same_sense = twin_cell("twin_two_positive").pins.back().timing;
    same_sense[0].when = "B";
    same_sense[1].when = "B&";
    expect_twin_error(ours("cond_when"), library, "twin_two_positive", {"cond_when A->X", "twin twin_two_positive:"});
}

TEST(Twin, UnsplitTwinCountsOurDefaultOnly) {
    // Our conditional groups would give 12.5 % on cell_rise, the default 0 %
    TwinResult result = compare_with_twin(ours("xor_conditional"), kit(), "twin_xor_max");
    EXPECT_EQ(result.entries, 16);
    for (const auto& table : result.tables) {
        EXPECT_EQ(table.our_group, "default") << table.table;
        EXPECT_NEAR(table.median_pct, 0.0, 1e-9) << table.table;
    }
}

TEST(Twin, SplitTwinCountsEachEntryOnceWithItsSense) {
    // Ours is 10 % above the twin's positive group and 20 % above its negative
    // group, and the default group is over 100 % above both. 16 entries at 10 %
    // and 16 at 20 % give a median of 15 %, and the default group would add 16 more.
    for (const std::string twin : {"twin_xor_pn", "twin_xor_np"}) {
        TwinResult result = compare_with_twin(ours("xor_counted"), kit(), twin);
        EXPECT_EQ(result.entries, 32) << twin;
        EXPECT_NEAR(result.median_pct, 15.0, 1e-9) << twin;
        ASSERT_EQ(result.tables.size(), 8u) << twin;
        for (const auto& table : result.tables) {
            bool positive = table.twin_group == "positive_unate";
            EXPECT_EQ(table.our_group, positive ? "when !B" : "when B") << twin;
            EXPECT_NEAR(table.median_pct, positive ? 10.0 : 20.0, 1e-9) << twin << " " << table.table;
            EXPECT_EQ(table.entries, 4);
        }
    }
}

TEST(Twin, SeveralGroupsOfOneSenseEnterAsMaximum) {
    // Each of our two groups per sense is 20 % under the twin at two entries, so
    // either alone gives 15 % and their minimum 20 %. The maximum is 10 % above
    // the positive group and 20 % above the negative group everywhere.
    TwinResult result = compare_with_twin(ours("xor3_maximum"), kit(), "twin_xor3_pn");
    EXPECT_EQ(result.entries, 32);
    EXPECT_NEAR(result.median_pct, 15.0, 1e-9);
    for (const auto& table : result.tables) {
        bool positive = table.twin_group == "positive_unate";
        EXPECT_EQ(table.our_group, positive ? "maximum of when !B&!C, when B&C" : "maximum of when !B&C, when B&!C");
        EXPECT_NEAR(table.median_pct, positive ? 10.0 : 20.0, 1e-9) << table.twin_group << " " << table.table;
    }
}

TEST(Twin, AoiLikeCountsDefaultOnly) {
    // Three conditional groups of one sense at 50 % and a default group at 10 %
    TwinResult result = compare_with_twin(ours("aoi_default"), kit(), "twin_aoi");
    EXPECT_EQ(result.entries, 16);
    EXPECT_NEAR(result.median_pct, 10.0, 1e-9);
    ASSERT_EQ(result.tables.size(), 4u);
    for (const auto& table : result.tables) {
        EXPECT_EQ(table.twin_group, "negative_unate");
        EXPECT_EQ(table.our_group, "default");
    }
}

TEST(Twin, SplitTwinWithoutOurGroupOfItsSenseFails) {
    // Our cell keeps the positive !B group only
    Cell cell = ours("xor_counted");
    auto& timing = cell.pins.back().timing;
    timing.erase(timing.begin() + 1);
    try {
        compare_with_twin(cell, kit(), "twin_xor_pn");
        FAIL() << "no exception";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("no conditional group of sense negative_unate"), std::string::npos)
            << error.what();
    }
}

TEST(Twin, UnsplitTwinWithoutOurDefaultFails) {
    Cell cell = ours("aoi_default");
    cell.pins.back().timing.pop_back();
    EXPECT_THROW(compare_with_twin(cell, kit(), "twin_aoi"), std::runtime_error);
}

TEST(Twin, SeveralOfOurGroupsForOneConditionFail) {
    Cell cell = ours("cond_both");
    auto& timing = cell.pins.back().timing;
    timing.push_back(timing.front());
    expect_twin_error(cell, kit(), "twin_when",
                      {"cond_both A->X", "several groups of the condition of twin twin_when group"});
}

TEST(Twin, SeveralDefaultGroupsFail) {
    Cell cell = ours("aoi_default");
    auto& timing = cell.pins.back().timing;
    timing.push_back(timing.back());
    EXPECT_THROW(compare_with_twin(cell, kit(), "twin_aoi"), std::runtime_error);
}

TEST(Twin, AmbiguousTwinGroupsFail) {
    Library library = kit();
    add_two_positive_twin(library);
    EXPECT_THROW(compare_with_twin(ours("cond_when"), library, "twin_two_positive"), std::runtime_error);
}

TEST(Twin, PointwiseMaximumNeedsOneIndex) {
    const Cell* grid = kit().find_cell("twin_grid");
    const Cell* inv = kit().find_cell("twin_inv");
    ASSERT_TRUE(grid && inv);
    const auto* first = grid->find_pin("Y")->timing[0].find_table("cell_rise");
    const auto* second = inv->find_pin("Y")->timing[0].find_table("cell_rise");
    EXPECT_THROW(pointwise_maximum({first, second}), std::runtime_error);
    EXPECT_THROW(pointwise_maximum({}), std::runtime_error);
}

// The twin's index

namespace {

const Library& grid_kit() {
    static const Library library = huceff::liberty::read_library(cases + "/grid_kit.lib");
    return library;
}

void expect_grid_error(const std::string& twin, const std::vector<std::string>& parts) {
    expect_error_naming([&] { twin_grid(grid_kit(), twin); }, twin, parts);
}

}  // namespace

TEST(TwinGrid, BothOrdersOfVariables) {
    for (const std::string twin : {"twin_slew_first", "twin_load_first", "twin_mixed_orders"}) {
        Grid grid = twin_grid(grid_kit(), twin);
        EXPECT_EQ(grid.slews, (std::vector<double>{0.01, 0.1})) << twin;
        EXPECT_EQ(grid.loads, (std::vector<double>{0.001, 0.01, 0.1})) << twin;
    }
}

TEST(TwinGrid, OtherVariableFailsNamingTheTable) {
    expect_grid_error("twin_other_variable", {"grid_kit.lib:", "twin_other_variable", "pin Y", "timing group 1",
                                              "rise_transition", "output_net_length"});
}

TEST(TwinGrid, OneAxisTableFails) {
    expect_grid_error("twin_one_axis", {"grid_kit.lib:", "twin_one_axis", "pin Y", "timing group 1",
                                        "fall_transition", "1 axes"});
}

TEST(TwinGrid, MissingTwinFails) {
    EXPECT_THROW(twin_grid(grid_kit(), "twin_nosuch"), std::runtime_error);
}

// Whole runs over a list of cells

TEST(TwinRun, ErrorsFailTheirCellOnly) {
    std::vector<CellConfig> cells = {config("inv_under", "twin_inv"), config("garbled", "twin_inv"),
                                     config("absent", "twin_inv"), config("inv_ps", "twin_inv"),
                                     config("inv_over", "twin_inv")};
    std::vector<TwinResult> results = compare_cells_with_twins(cells, cases + "/ours", cases + "/kit.lib");
    ASSERT_EQ(results.size(), 5u);
    EXPECT_TRUE(results[0].pass);
    EXPECT_TRUE(results[0].error.empty());
    for (size_t i = 1; i < 4; ++i) {
        EXPECT_FALSE(results[i].pass) << results[i].cell;
        EXPECT_FALSE(results[i].error.empty()) << results[i].cell;
    }
    EXPECT_NE(results[3].error.find("time units"), std::string::npos) << results[3].error;
    EXPECT_FALSE(results[4].pass);
    EXPECT_TRUE(results[4].error.empty());
}

TEST(TwinRun, GarbledKitFailsEveryCell) {
    std::vector<TwinResult> results =
        compare_cells_with_twins({config("inv_under", "twin_inv")}, cases + "/ours", cases + "/garbled_kit.lib");
    ASSERT_EQ(results.size(), 1u);
    EXPECT_FALSE(results[0].pass);
    EXPECT_NE(results[0].error.find("kit Liberty"), std::string::npos) << results[0].error;

    results = compare_cells_with_twins({config("inv_under", "twin_inv")}, cases + "/ours", cases + "/absent.lib");
    EXPECT_FALSE(results[0].pass);
}

TEST(TwinRun, ReportNamesCommandAndResults) {
    std::vector<TwinResult> results = compare_cells_with_twins(
        {config("inv_under", "twin_inv"), config("inv_over", "twin_inv"), config("garbled", "twin_inv")},
        cases + "/ours", cases + "/kit.lib");
    std::string report = format_twin_report(results, "tt_025C_1v80", "huceff twin --corner tt_025C_1v80");
    EXPECT_NE(report.find("generated by `huceff twin --corner tt_025C_1v80`"), std::string::npos) << report;
    EXPECT_NE(report.find("| inv_under | twin_inv | 16 | 24.99 % | pass |"), std::string::npos) << report;
    EXPECT_NE(report.find("| inv_over | twin_inv | 16 | 25.01 % | fail |"), std::string::npos) << report;
    EXPECT_NE(report.find("| garbled | twin_inv | | | error |"), std::string::npos) << report;
    EXPECT_NE(report.find("## Errors"), std::string::npos) << report;
}

TEST(TwinRun, LineAndReportGiveTheSameFigures) {
    // 18.305 and 25.205 lie just under their halves in binary, so both round down once
    TwinResult result;
    result.cell = "nand3_like";
    result.twin = "twin_nand3";
    result.median_pct = 17.825;
    result.entries = 8;
    result.pass = true;
    result.tables = {{"B->Y", "negative_unate", "default", "rise_transition", 18.305, 4},
                     {"C->Y", "negative_unate", "default", "cell_rise", 25.205, 4}};
    std::string line = format_twin_line(result);
    std::string report = format_twin_report({result}, "tt_025C_1v80", "huceff twin");

    EXPECT_EQ(percent_text(18.305), "18.30 %");
    EXPECT_EQ(percent_text(25.205), "25.20 %");
    EXPECT_NE(line.find("median 17.82 % over 8 entries"), std::string::npos) << line;
    EXPECT_NE(line.find("B->Y rise_transition (twin negative_unate, ours default) 18.30 %"), std::string::npos) << line;
    EXPECT_NE(line.find("C->Y cell_rise (twin negative_unate, ours default) 25.20 %"), std::string::npos) << line;
    EXPECT_NE(report.find("| nand3_like | twin_nand3 | 8 | 17.82 % | pass |"), std::string::npos) << report;
    EXPECT_NE(report.find("| nand3_like | B->Y | rise_transition | negative_unate | default | 4 | 18.30 % |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| nand3_like | C->Y | cell_rise | negative_unate | default | 4 | 25.20 % |"),
              std::string::npos) << report;
}

TEST(TwinRun, ReportNamesOurGroups) {
    std::vector<TwinResult> results = {compare_with_twin(ours("xor_counted"), kit(), "twin_xor_pn")};
    std::string report = format_twin_report(results, "tt_025C_1v80", "huceff twin");
    EXPECT_NE(report.find("| xor_counted | A->X | cell_rise | positive_unate | when !B | 4 | 10.00 % |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| xor_counted | A->X | cell_rise | negative_unate | when B | 4 | 20.00 % |"),
              std::string::npos) << report;
    EXPECT_EQ(report.find("| default |"), std::string::npos) << report;
}

TEST(TwinCommand, PrintoutAndReportAgree) {
    std::string report_path = ::testing::TempDir() + "/twin_command_report.md";
    std::string monotonicity_path = ::testing::TempDir() + "/twin_command_monotonicity.md";
    CommandResult result = run_command("PDK_ROOT=" + quoted(cases) + " " + quoted(HUCEFF_COMMAND) + " twin --cells " +
                                       quoted(cases + "/cells.toml") + " --lib-dir " + quoted(cases + "/ours") +
                                       " --kit-lib " + quoted(cases + "/kit.lib") + " --pending /dev/null --report " +
                                       quoted(report_path) + " --monotonicity-report " + quoted(monotonicity_path));
    ASSERT_EQ(result.status, 0) << result.output;
    std::ifstream file(report_path);
    std::string report((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    EXPECT_NE(report.find("--kit-lib $PDK_ROOT/kit.lib "), std::string::npos) << report;

    // Every figure of the printout stands in the report as the same text
    std::regex cell_figure(R"((\w+): median ([0-9.]+ %) over (\d+) entries, pass)");
    std::regex table_figure(R"(; (\S+) (\w+) \(twin ([^,]+), ours ([^)]+)\) ([0-9.]+ %))");
    int cells = 0, tables = 0;
    std::istringstream lines(result.output);
    for (std::string line; std::getline(lines, line);) {
        std::smatch cell;
        if (!std::regex_search(line, cell, cell_figure))
            continue;
        ++cells;
        std::string name = cell[1];
        EXPECT_NE(report.find(" | " + std::string(cell[3]) + " | " + std::string(cell[2]) + " | pass |"),
                  std::string::npos) << line;
        for (std::sregex_iterator it(line.begin(), line.end(), table_figure), end; it != end; ++it, ++tables) {
            const std::smatch& table = *it;
            std::string row = "| " + name + " | " + std::string(table[1]) + " | " + std::string(table[2]) + " | " +
                              std::string(table[3]) + " | " + std::string(table[4]) + " | 4 | " +
                              std::string(table[5]) + " |";
            EXPECT_NE(report.find(row), std::string::npos) << row;
        }
    }
    EXPECT_EQ(cells, 2) << result.output;
    EXPECT_EQ(tables, 12) << result.output;
}

// The kit's own tables, read where they lie and kept in memory

// A twin that splits an arc by sense without `when` (mux2_1 S, xor2_1 A and B) holds two groups
// without `when` for it, which the comparison refuses on our side, where it would hide a state.
TEST(TwinKit, EachTwinAgainstItselfIsExact) {
    Library shipped = huceff::liberty::read_library(
        kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
    std::vector<std::string> split;
    for (const auto& cell : read_cell_config(std::string(HUCEFF_SOURCE_DIR) + "/cells/cells.toml")) {
        const Cell* twin = shipped.find_cell(cell.twin);
        ASSERT_NE(twin, nullptr) << cell.twin;
        try {
            TwinResult result = compare_with_twin(*twin, shipped, cell.twin);
            EXPECT_EQ(result.entries, static_cast<int>(cell.inputs.size()) * 4 * 49) << cell.name;
            EXPECT_EQ(result.median_pct, 0.0) << cell.name;
            EXPECT_TRUE(result.pass) << cell.name;
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find("our cell has several default groups"), std::string::npos)
                << error.what();
            split.push_back(cell.name);
        }
    }
    EXPECT_EQ(split, (std::vector<std::string>{"mux2_x1", "xor2_x1"}));
}
