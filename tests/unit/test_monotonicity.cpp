// Monotonicity findings on tables made in code and on the libraries of tests/cases/twin
#include "checks/monotonicity.h"
#include "command.h"
#include "twin_cases.h"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>

using namespace huceff::checks;
using huceff::liberty::Table;

namespace {

const std::string slew = "input_net_transition";
const std::string load = "total_output_net_capacitance";
const std::string twin_cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/twin";
const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/monotonicity";

Table table_of(const std::vector<std::string>& variables, const std::vector<std::vector<double>>& indexes,
               const std::vector<double>& values) {
    Table table;
    table.name = "cell_fall";
    table.template_name = "delay";
    table.variables = variables;
    table.indexes = indexes;
    table.values = values;
    return table;
}

// Slews 0.01, 0.1 and 1 in rows and loads 0.001, 0.01 and 0.1 in columns, with four different
// corners. The value falls from 2.0 to 1.8 along load in the first row and from 2.5 to 2.4 along
// slew in the middle column, and rises everywhere else.
Table known_table() {
    return table_of({slew, load}, {{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}},
                    {1.0, 2.0, 1.8,
                     1.5, 2.5, 3.5,
                     2.0, 2.4, 4.0});
}

// The same table with load in rows
Table swapped_table() {
    return table_of({load, slew}, {{0.001, 0.01, 0.1}, {0.01, 0.1, 1.0}},
                    {1.0, 1.5, 2.0,
                     2.0, 2.5, 2.4,
                     1.8, 3.5, 4.0});
}

std::vector<MonotonicityFinding> findings_of(const Table& table) {
    return table_findings(table, "cell_a", "A->Y negative_unate default");
}

// Two entries along one axis, the earlier 1.0
Table pair_along(const std::string& axis, double later) {
    const std::string& other = axis == slew ? load : slew;
    return table_of({axis, other}, {{0.01, 0.1}, {0.001}}, {1.0, later});
}

// Every field of a finding
void expect_finding(const MonotonicityFinding& actual, const MonotonicityFinding& expected) {
    EXPECT_EQ(actual.cell, expected.cell);
    EXPECT_EQ(actual.group, expected.group);
    EXPECT_EQ(actual.table, expected.table);
    EXPECT_EQ(actual.axis, expected.axis);
    for (auto [got, wanted] : {std::pair{actual.earlier, expected.earlier}, std::pair{actual.later, expected.later}}) {
        EXPECT_EQ(got.slew, wanted.slew) << expected.axis;
        EXPECT_EQ(got.load, wanted.load) << expected.axis;
        EXPECT_EQ(got.value, wanted.value) << expected.axis;
    }
}

}  // namespace

// Places and values

TEST(Monotonicity, OneFallAlongEachAxisAtKnownPlaces) {
    std::vector<MonotonicityFinding> findings = findings_of(known_table());
    ASSERT_EQ(findings.size(), 2u);
    const std::string group = "A->Y negative_unate default";
    expect_finding(findings[0], {"cell_a", group, "cell_fall", load, {0.01, 0.01, 2.0}, {0.01, 0.1, 1.8}});
    expect_finding(findings[1], {"cell_a", group, "cell_fall", slew, {0.1, 0.01, 2.5}, {1.0, 0.01, 2.4}});

    // (2.0 - 1.8) / 2.0 = 10 %
    EXPECT_NEAR(fall_pct(findings[0]), 10.0, 1e-9);
}

TEST(Monotonicity, SwappedAxesFindTheSamePlaces) {
    std::vector<MonotonicityFinding> expected = findings_of(known_table());
    std::vector<MonotonicityFinding> swapped = findings_of(swapped_table());
    ASSERT_EQ(swapped.size(), expected.size());
    for (size_t i = 0; i < expected.size(); ++i)
        expect_finding(swapped[i], expected[i]);
}

// The 0.01 % limit

TEST(Monotonicity, FallJustOverLimitIsFoundAlongEachAxis) {
    // (1.0 - 0.99989) / 1.0 = 0.011 %
    for (const std::string& axis : {slew, load}) {
        std::vector<MonotonicityFinding> findings = findings_of(pair_along(axis, 0.99989));
        ASSERT_EQ(findings.size(), 1u) << axis;
        EXPECT_EQ(findings[0].axis, axis);
        EXPECT_NEAR(fall_pct(findings[0]), 0.011, 1e-9) << axis;
    }
}

TEST(Monotonicity, FallJustUnderLimitIsNotFoundAlongEachAxis) {
    // (1.0 - 0.99991) / 1.0 = 0.009 %
    for (const std::string& axis : {slew, load})
        EXPECT_TRUE(findings_of(pair_along(axis, 0.99991)).empty()) << axis;
}

TEST(Monotonicity, RiseAndEqualValuesAreNotFound) {
    for (const std::string& axis : {slew, load}) {
        EXPECT_TRUE(findings_of(pair_along(axis, 1.0)).empty()) << axis;
        EXPECT_TRUE(findings_of(pair_along(axis, 1.5)).empty()) << axis;
    }
}

// Negative and near-zero values, against the larger magnitude of the two

TEST(Monotonicity, NegativeAndNearZeroValues) {
    // Across zero and below it
    EXPECT_TRUE(decreases(0.001, -0.001));
    EXPECT_FALSE(decreases(-0.001, 0.001));
    EXPECT_TRUE(decreases(0.0, -1e-9));
    EXPECT_TRUE(decreases(1e-9, 0.0));
    EXPECT_FALSE(decreases(0.0, 1e-9));
    EXPECT_FALSE(decreases(0.0, 0.0));
    EXPECT_FALSE(decreases(-0.002, -0.001));

    // (-1.0 - -1.00011) / 1.00011 = 0.010999 %, and (-1.0 - -1.00009) / 1.00009 = 0.008999 %
    EXPECT_TRUE(decreases(-1.0, -1.00011));
    EXPECT_FALSE(decreases(-1.0, -1.00009));

    // A fall of 1.00005e-4 is 0.0100005 % of the earlier value but 0.0099995 % of the larger magnitude
    EXPECT_FALSE(decreases(-1.0, -1.000100005));

    // Negating both values and swapping them gives the same answer
    for (auto [earlier, later] : std::vector<std::pair<double, double>>{
             {1.0, 0.99989}, {1.0, 0.99991}, {0.001, -0.001}, {-1.0, -1.00011}, {-1.0, -1.00009}, {2e-6, 1e-6}})
        EXPECT_EQ(decreases(earlier, later), decreases(-later, -earlier)) << earlier << " " << later;
}

TEST(Monotonicity, DelayCrossingZeroIsFound) {
    // (0.00778 - -0.00554) / 0.00778 = 171.2 %
    Table table = table_of({slew, load}, {{1.07537, 1.5}, {0.0005}}, {0.00778, -0.00554});
    std::vector<MonotonicityFinding> findings = findings_of(table);
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_NEAR(fall_pct(findings[0]), 171.208, 1e-3);
}

// Table shapes

TEST(Monotonicity, OneAxisTable) {
    Table over_load = table_of({load}, {{0.001, 0.01, 0.1}}, {1.0, 0.5, 2.0});
    std::vector<MonotonicityFinding> findings = findings_of(over_load);
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].axis, load);
    EXPECT_FALSE(findings[0].earlier.slew.has_value());
    EXPECT_EQ(findings[0].earlier.load, 0.001);
    EXPECT_EQ(findings[0].later.load, 0.01);

    Table over_slew = table_of({slew}, {{0.01, 0.1, 1.0}}, {1.0, 2.0, 1.5});
    findings = findings_of(over_slew);
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].axis, slew);
    EXPECT_FALSE(findings[0].later.load.has_value());
    EXPECT_EQ(findings[0].earlier.slew, 0.1);
    EXPECT_EQ(findings[0].later.slew, 1.0);
}

TEST(Monotonicity, ScalarTableHasNothingToCheck) {
    Table scalar = table_of({}, {}, {0.5});
    scalar.template_name = "scalar";
    EXPECT_TRUE(findings_of(scalar).empty());
}

TEST(Monotonicity, UnknownAxisFailsNamingIt) {
    Table table = table_of({slew, "output_net_length"}, {{0.01, 0.1}, {1.0, 2.0}}, {1, 2, 3, 4});
    expect_error_naming([&] { findings_of(table); }, "unknown axis",
                        {"cell_a", "A->Y negative_unate default", "cell_fall", "axis output_net_length"});

    Table one_axis = table_of({"output_net_length"}, {{1.0, 2.0}}, {1, 2});
    expect_error_naming([&] { findings_of(one_axis); }, "unknown axis of one", {"axis output_net_length"});
}

TEST(Monotonicity, GarbledTablesFail) {
    auto expect_fails = [](const Table& table, const std::string& part) {
        expect_error_naming([&] { findings_of(table); }, part, {part});
    };
    expect_fails(table_of({slew, slew}, {{0.01, 0.1}, {0.01, 0.1}}, {1, 2, 3, 4}), "two axes of input_net_transition");
    expect_fails(table_of({slew, load}, {{0.01, 0.1}, {0.001}}, {1, 2, 3}), "3 values, but the indexes give 2");
    expect_fails(table_of({slew}, {{0.1, 0.01}}, {1, 2}), "index of input_net_transition does not rise");
    expect_fails(table_of({slew}, {{0.01, 0.1}, {0.001}}, {1, 2}), "1 variables for 2 indexes");
    expect_fails(table_of({slew}, {{0.01, 0.1}}, {1, std::numeric_limits<double>::quiet_NaN()}), "not finite");
}

// Cells, libraries and the report

TEST(Monotonicity, CellJudgesDelayAndSlewTablesOnly) {
    huceff::liberty::Cell cell;
    cell.name = "cell_a";
    huceff::liberty::Pin pin;
    pin.name = "Y";
    huceff::liberty::TimingGroup group;
    group.related_pin = "A";
    group.timing_sense = "negative_unate";
    group.when = "!B";
    Table delay = known_table();
    Table constraint = known_table();
    constraint.name = "rise_constraint";
    group.tables = {delay, constraint};
    pin.timing = {group};
    cell.pins = {pin};

    CellMonotonicity result = cell_monotonicity(cell);
    EXPECT_EQ(result.tables, 1);
    ASSERT_EQ(result.findings.size(), 2u);
    EXPECT_EQ(result.findings[0].group, "A->Y negative_unate when !B");
}

TEST(Monotonicity, MissingLibraryTwinOrKitSetsTheError) {
    MonotonicityCheck check = check_monotonicity(
        {config("inv_under", "twin_inv"), config("absent", "twin_inv"), config("inv_under", "twin_nosuch"),
         config("garbled", "twin_inv")},
        twin_cases + "/ours", twin_cases + "/kit.lib");
    ASSERT_EQ(check.results.size(), 4u);
    EXPECT_TRUE(check.results[0].error.empty()) << check.results[0].error;
    EXPECT_EQ(check.results[0].ours.tables, 4);
    EXPECT_EQ(check.results[0].twins.tables, 4);
    EXPECT_NE(check.results[1].error.find("absent.lib"), std::string::npos) << check.results[1].error;
    EXPECT_NE(check.results[2].error.find("twin twin_nosuch"), std::string::npos) << check.results[2].error;
    EXPECT_FALSE(check.results[3].error.empty());
    EXPECT_EQ(check.time_unit, "1ns");

    check = check_monotonicity({config("inv_under", "twin_inv")}, twin_cases + "/ours", twin_cases + "/absent.lib");
    EXPECT_NE(check.results[0].error.find("kit Liberty unreadable"), std::string::npos) << check.results[0].error;
}

TEST(Monotonicity, ReportListsFindingWithIndexesAndValues) {
    MonotonicityCheck check;
    check.time_unit = "1ns";
    check.capacitance_unit = "1 pf";
    MonotonicityResult result;
    result.cell = "cell_a";
    result.twin = "twin_a";
    result.ours = {1, findings_of(known_table())};
    result.twins = {4, {}};
    check.results = {result};

    std::string report = format_monotonicity_report(check, "tt_025C_1v80", "huceff twin --corner tt_025C_1v80");
    EXPECT_EQ(report.find("# Monotonicity"), 0u) << report;
    EXPECT_NE(report.find("generated by `huceff twin --corner tt_025C_1v80`"), std::string::npos) << report;
    EXPECT_NE(report.find("| cell_a | twin_a | 1 | 2 | 4 | 0 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| cell_a | A->Y negative_unate default | cell_fall | load | 0.01 | 0.01 | 0.01 | 0.1 | 2 "
                          "| 1.8 | 10 % |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| cell_a | A->Y negative_unate default | cell_fall | slew | 0.1 | 0.01 | 1 | 0.01 | 2.5 "
                          "| 2.4 | 4 % |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("## Findings of the twins' tables\n\nNone."), std::string::npos) << report;
    EXPECT_EQ(report.find("## Errors"), std::string::npos) << report;
}

TEST(Monotonicity, ReportListsErrors) {
    MonotonicityCheck check = check_monotonicity({config("absent", "twin_inv")}, twin_cases + "/ours",
                                                 twin_cases + "/kit.lib");
    std::string report = format_monotonicity_report(check, "tt_025C_1v80", "huceff twin");
    EXPECT_NE(report.find("| absent | twin_inv | | error | | error |"), std::string::npos) << report;
    EXPECT_NE(report.find("## Errors"), std::string::npos) << report;
    EXPECT_NE(report.find("- absent: "), std::string::npos) << report;
}

// huceff twin

TEST(MonotonicityCommand, MissingLibraryFailsTheRun) {
    std::string twin_path = ::testing::TempDir() + "/monotonicity_twin.md";
    std::string report_path = ::testing::TempDir() + "/monotonicity_command.md";
    std::remove(report_path.c_str());
    CommandResult result = run_command(quoted(HUCEFF_COMMAND) + " twin --cells " + quoted(cases + "/cells.toml") +
                                       " --lib-dir " + quoted(twin_cases + "/ours") + " --kit-lib " +
                                       quoted(twin_cases + "/kit.lib") + " --pending /dev/null --report " +
                                       quoted(twin_path) + " --monotonicity-report " + quoted(report_path));
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("absent: monotonicity error:"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("the monotonicity of a cell's tables could not be checked"), std::string::npos)
        << result.output;

    std::ifstream file(report_path);
    std::string report((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    EXPECT_NE(report.find("--monotonicity-report " + report_path + "`"), std::string::npos) << report;
    EXPECT_NE(report.find("| inv_under | twin_inv | 4 | 0 | 4 | 0 |"), std::string::npos) << report;
    EXPECT_NE(report.find("- absent: "), std::string::npos) << report;
}

TEST(MonotonicityCommand, CellListedAsNotPresentDoesNotFailTheRun) {
    std::string twin_path = ::testing::TempDir() + "/monotonicity_listed_twin.md";
    std::string report_path = ::testing::TempDir() + "/monotonicity_listed.md";
    CommandResult result = run_command(quoted(HUCEFF_COMMAND) + " twin --cells " + quoted(cases + "/cells.toml") +
                                       " --lib-dir " + quoted(twin_cases + "/ours") + " --kit-lib " +
                                       quoted(twin_cases + "/kit.lib") + " --pending " +
                                       quoted(cases + "/pending_absent") + " --report " + quoted(twin_path) +
                                       " --monotonicity-report " + quoted(report_path));
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("(listed as not present)"), std::string::npos) << result.output;
}
