// Twin comparison on small hand-written libraries
#include "kit/kit.h"
#include "char/twin.h"
#include "common/text.h"

#include <gtest/gtest.h>

#include <algorithm>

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

CellConfig config(const std::string& name, const std::string& twin) {
    CellConfig cell;
    cell.name = name;
    cell.twin = twin;
    return cell;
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
    EXPECT_EQ(table_of(result, "cell_rise").pin, "A->Y");

    // Four entries at 10 % and twelve at 0 % over the cell
    EXPECT_EQ(result.entries, 16);
    EXPECT_NEAR(result.median_pct, 0.0, 1e-12);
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
    for (const std::string twin : {"twin_xor_pn", "twin_xor_np"}) {
        TwinResult result = compare_with_twin(ours("xor_conditional"), kit(), twin);
        EXPECT_EQ(result.entries, 48) << twin;
        EXPECT_EQ(result.tables.size(), 12u) << twin;
        for (const auto& table : result.tables)
            EXPECT_NEAR(table.median_pct, 0.0, 1e-9) << twin << " " << table.pin << " " << table.table;
    }
}

TEST(Twin, ConditionalGroupPrefersSameCondition) {
    TwinResult result = compare_with_twin(ours("cond_when"), kit(), "twin_when");
    for (const auto& table : result.tables)
        EXPECT_NEAR(table.median_pct, 0.0, 1e-9) << table.table;
}

TEST(Twin, ConditionalGroupWithoutTwinOfItsSenseUsesMaximum) {
    // Conditional cell_rise 0.1, 0.2, 0.3, 0.4 against the maximum 0.2, 0.2, 0.4, 0.4
    TwinResult result = compare_with_twin(ours("xor_conditional"), kit(), "twin_xor_max");
    auto found = std::find_if(result.tables.begin(), result.tables.end(), [](const TableMedian& table) {
        return table.pin == "A->X when !B" && table.table == "cell_rise";
    });
    ASSERT_NE(found, result.tables.end());
    EXPECT_NEAR(found->median_pct, 12.5, 1e-9);
}

TEST(Twin, AmbiguousTwinGroupsFail) {
    EXPECT_THROW(compare_with_twin(ours("cond_when"), kit(), "twin_two_positive"), std::runtime_error);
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
    try {
        twin_grid(grid_kit(), twin);
        FAIL() << "no exception for " << twin;
    } catch (const std::runtime_error& error) {
        std::string text = error.what();
        for (const auto& part : parts)
            EXPECT_NE(text.find(part), std::string::npos) << part << " in " << text;
    }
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

// The kit's own tables, read where they lie and kept in memory

TEST(TwinKit, EachTwinAgainstItselfIsExact) {
    Library shipped = huceff::liberty::read_library(
        kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
    for (const auto& cell : read_cell_config(std::string(HUCEFF_SOURCE_DIR) + "/cells/cells.toml")) {
        const Cell* twin = shipped.find_cell(cell.twin);
        ASSERT_NE(twin, nullptr) << cell.twin;
        TwinResult result = compare_with_twin(*twin, shipped, cell.twin);
        EXPECT_EQ(result.entries, static_cast<int>(cell.inputs.size()) * 4 * 49) << cell.name;
        EXPECT_EQ(result.median_pct, 0.0) << cell.name;
        EXPECT_TRUE(result.pass) << cell.name;
    }
}
