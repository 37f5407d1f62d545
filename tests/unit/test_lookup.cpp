// NLDM table lookup
#include "liberty/library.h"
#include "made_table.h"
#include "nldm/arc.h"
#include "nldm/lookup.h"
#include "source_dir.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <random>
#include <string>
#include <vector>

namespace huceff::nldm {
namespace {

const std::string cases = std::string(huceff_source_dir) + "/tests/cases/nldm/";

const liberty::Library& four_corners() {
    static const liberty::Library library = liberty::read_library(cases + "four_corners.lib");
    return library;
}

const liberty::Table& table_of(const liberty::Library& library, const std::string& cell,
                               const std::string& from = "A", const std::string& name = "cell_rise") {
    return find_table(find_timing(library, cell, from, "Y", std::nullopt), name, cell);
}

std::string lookup_error(const liberty::Table& table, double slew, double load) {
    try {
        Lookup(table).at(slew, load);
    } catch (const LookupError& error) {
        return error.what();
    }
    return "no error";
}

std::string read_error(const std::string& file) {
    try {
        const liberty::Library library = liberty::read_library(cases + file);
        Lookup(table_of(library, "c"));
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

// Four-corner table, index_1 slews 0.1 0.3 0.7 and index_2 loads 0.002 0.006 0.010 0.020.
// The transposed index fault is judged on this suite, so each failure names the table.

struct Point {
    double slew;
    double load;
    double value;
};

void expect_reads(const char* cell, const std::vector<Point>& points) {
    const Lookup lookup(table_of(four_corners(), cell));
    for (const Point& point : points)
        EXPECT_NEAR(lookup.at(point.slew, point.load).value, point.value, 1e-12)
            << "four-corner table misread: cell " << cell << " at slew " << point.slew << ", load "
            << point.load;
}

TEST(FourCorners, ExactAtEveryGridPoint) {
    const liberty::Table& table = table_of(four_corners(), "usual");
    const Lookup lookup(table);
    for (std::size_t i = 0; i < 3; ++i) {
        for (std::size_t j = 0; j < 4; ++j) {
            const Result result = lookup.at(table.indexes[0][i], table.indexes[1][j]);
            EXPECT_DOUBLE_EQ(result.value, table.values[i * 4 + j])
                << "four-corner table misread at index_1[" << i << "], index_2[" << j << "]";
            EXPECT_FALSE(result.extrapolated()) << "at index_1[" << i << "], index_2[" << j << "]";
        }
    }
}

TEST(FourCorners, OffGridInBothAxes) {
    // slew 0.15 and load 0.003 are a quarter into the first intervals:
    // 0.5625 * 0.100 + 0.1875 * 0.150 + 0.1875 * 0.130 + 0.0625 * 0.185 = 0.1203125
    expect_reads("usual", {{0.15, 0.003, 0.1203125}});
}

TEST(FourCorners, LastIntervalOfEachAxis) {
    // Both last: slew 0.6 and load 0.0175 are three quarters in,
    // 0.0625 * 0.240 + 0.1875 * 0.370 + 0.1875 * 0.310 + 0.5625 * 0.450 = 0.395625
    // Last slew interval at the first load one, and the reverse, both at the middles:
    // (0.130 + 0.185 + 0.190 + 0.250) / 4 = 0.18875, (0.200 + 0.320 + 0.240 + 0.370) / 4 = 0.2825
    expect_reads("usual", {{0.6, 0.0175, 0.395625}, {0.5, 0.004, 0.18875}, {0.2, 0.015, 0.2825}});
}

TEST(FourCorners, ExtrapolatedBelowSlewAboveLoad) {
    // slew 0.05 gives t = -0.25 on the first interval and load 0.03 gives t = 2 on the last,
    // 1.25 * -1 * 0.200 + 1.25 * 2 * 0.320 + -0.25 * -1 * 0.240 + -0.25 * 2 * 0.370 = 0.425
    expect_reads("usual", {{0.05, 0.03, 0.425}});
}

TEST(FourCorners, TransposedTemplateGivesTheSameValue) {
    const Lookup usual(table_of(four_corners(), "usual"));
    const Lookup transposed(table_of(four_corners(), "transposed"));
    ASSERT_EQ(transposed.quantity(0), Quantity::Load);
    ASSERT_EQ(transposed.quantity(1), Quantity::Slew);

    const std::vector<Point> points = {{0.15, 0.003, 0.1203125}, {0.6, 0.0175, 0.395625}, {0.5, 0.004, 0.18875},
                                       {0.2, 0.015, 0.2825},     {0.05, 0.03, 0.425},     {0.7, 0.002, 0.190}};
    expect_reads("transposed", points);
    for (const Point& point : points) {
        const Result a = usual.at(point.slew, point.load);
        const Result b = transposed.at(point.slew, point.load);
        EXPECT_NEAR(a.value, b.value, 1e-12) << "four-corner table misread at slew " << point.slew;
        EXPECT_EQ(a.slew, b.slew) << "slew flag at slew " << point.slew << ", load " << point.load;
        EXPECT_EQ(a.load, b.load) << "load flag at slew " << point.slew << ", load " << point.load;
    }
}

TEST(FourCorners, EntriesAndWeights) {
    // slew 0.15, load 0.003: rows 0 and 1, columns 0 and 1, weights (1 - 0.25)(1 - 0.25) and so on
    const Result result = Lookup(table_of(four_corners(), "usual")).at(0.15, 0.003);
    ASSERT_EQ(result.entry_count, 4u);
    const Entry expected[] = {{0, 0, 0.100, 0.5625}, {0, 1, 0.150, 0.1875}, {1, 0, 0.130, 0.1875}, {1, 1, 0.185, 0.0625}};
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_EQ(result.entries[k].index_1, expected[k].index_1) << "entry " << k;
        EXPECT_EQ(result.entries[k].index_2, expected[k].index_2) << "entry " << k;
        EXPECT_DOUBLE_EQ(result.entries[k].value, expected[k].value) << "entry " << k;
        EXPECT_DOUBLE_EQ(result.entries[k].weight, expected[k].weight) << "entry " << k;
    }
}

// Flags

TEST(LookupFlags, SetBelowAndAboveEachAxisClearInside) {
    for (const char* cell : {"usual", "transposed"}) {
        const Lookup lookup(table_of(four_corners(), cell));
        const struct {
            double slew, load;
            Extrapolation slew_flag, load_flag;
        } points[] = {
            {0.2, 0.005, Extrapolation::None, Extrapolation::None},
            {0.1, 0.002, Extrapolation::None, Extrapolation::None},   // lowest corner, on the index
            {0.7, 0.020, Extrapolation::None, Extrapolation::None},   // highest corner, on the index
            {0.09, 0.005, Extrapolation::Below, Extrapolation::None},
            {0.71, 0.005, Extrapolation::Above, Extrapolation::None},
            {0.2, 0.0019, Extrapolation::None, Extrapolation::Below},
            {0.2, 0.021, Extrapolation::None, Extrapolation::Above},
            {0.0, 0.0, Extrapolation::Below, Extrapolation::Below},
            {2.0, 0.5, Extrapolation::Above, Extrapolation::Above},
        };
        for (const auto& point : points) {
            const Result result = lookup.at(point.slew, point.load);
            EXPECT_EQ(result.slew, point.slew_flag) << cell << " at slew " << point.slew << ", load " << point.load;
            EXPECT_EQ(result.load, point.load_flag) << cell << " at slew " << point.slew << ", load " << point.load;
        }
    }
}

// Exactness on bilinear functions

TEST(LookupExact, AnyBilinearFunctionEverywhere) {
    const std::vector<double> slews = {0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5};
    const std::vector<double> loads = {0.0005, 0.0012, 0.003, 0.0074, 0.018, 0.044, 0.109};
    std::mt19937 random(7);
    std::uniform_real_distribution<double> coefficient(-3.0, 3.0);
    std::uniform_real_distribution<double> slew_at(0.0, 3.0);
    std::uniform_real_distribution<double> load_at(0.0, 0.25);

    for (int trial = 0; trial < 20; ++trial) {
        const double a = coefficient(random), b = coefficient(random), c = coefficient(random) * 10,
                     d = coefficient(random) * 10;
        auto f = [&](double x, double y) { return a + b * x + c * y + d * x * y; };
        const liberty::Table table = make_table(slews, loads, f);
        const Lookup lookup(table);

        // Inside, outside and across both ends
        int extrapolated = 0;
        for (int k = 0; k < 500; ++k) {
            const double x = slew_at(random), y = load_at(random);
            const Result result = lookup.at(x, y);
            extrapolated += result.extrapolated();
            EXPECT_NEAR(result.value, f(x, y), 1e-12 * (1 + std::abs(f(x, y))))
                << "a " << a << " b " << b << " c " << c << " d " << d << " at " << x << ", " << y;
        }
        EXPECT_GT(extrapolated, 100) << "too few points outside the index to judge extrapolation";
    }
}

// Error bound of the nonlinear delay model reference, section "Error bound"

double error_bound(double hx, double hy, double max_fxx, double max_fyy) {
    return hx * hx / 8 * max_fxx + hy * hy / 8 * max_fyy;
}

// Largest |sin(3x)| over [x0, x1]
double largest_sin3(double x0, double x1) {
    const double pi = std::acos(-1.0);
    double largest = std::max(std::abs(std::sin(3 * x0)), std::abs(std::sin(3 * x1)));
    const double first = std::ceil((3 * x0 - pi / 2) / pi);
    if (pi / 2 + first * pi <= 3 * x1)
        largest = 1;
    return largest;
}

TEST(LookupErrorBound, SmoothFunctionWithinBoundInEveryCell) {
    // f = sin(3x) + exp(2y): f_xx = -9 sin(3x), f_yy = 4 exp(2y)
    auto f = [](double x, double y) { return std::sin(3 * x) + std::exp(2 * y); };
    const std::vector<double> xs = {0.0, 0.1, 0.25, 0.5, 0.9, 1.4, 2.0};
    const std::vector<double> ys = {0.0, 0.05, 0.15, 0.3, 0.6, 1.0};
    const liberty::Table table = make_table(xs, ys, f);
    const Lookup lookup(table);

    for (std::size_t i = 0; i + 1 < xs.size(); ++i) {
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            const double hx = xs[i + 1] - xs[i], hy = ys[j + 1] - ys[j];
            const double bound = error_bound(hx, hy, 9 * largest_sin3(xs[i], xs[i + 1]), 4 * std::exp(2 * ys[j + 1]));
            double worst = 0;
            for (int p = 0; p <= 20; ++p)
                for (int q = 0; q <= 20; ++q) {
                    const double x = xs[i] + hx * p / 20, y = ys[j] + hy * q / 20;
                    worst = std::max(worst, std::abs(lookup.at(x, y).value - f(x, y)));
                }
            EXPECT_LE(worst, bound) << "cell " << i << ", " << j;
            EXPECT_GT(worst, 0.05 * bound) << "cell " << i << ", " << j << ": bound far from the error";
        }
    }
}

TEST(LookupErrorBound, QuadraticReachesTheBoundAtTheCentre) {
    // f = 5x^2 + 3y^2 has f_xx = 10 and f_yy = 6 everywhere. Interpolation misses by
    // 5 hx^2/4 + 3 hy^2/4 at a cell centre, which is the bound itself, so a bound
    // just 0.1 % lower is exceeded there.
    auto f = [](double x, double y) { return 5 * x * x + 3 * y * y; };
    const std::vector<double> xs = {0.0, 0.2, 0.5};
    const std::vector<double> ys = {0.0, 0.4, 1.0};
    const liberty::Table table = make_table(xs, ys, f);
    const Lookup lookup(table);

    const double x = 0.35, y = 0.7, hx = 0.3, hy = 0.6;
    const double error = std::abs(lookup.at(x, y).value - f(x, y));
    const double bound = error_bound(hx, hy, 10, 6);
    EXPECT_NEAR(error, 5 * hx * hx / 4 + 3 * hy * hy / 4, 1e-12);
    EXPECT_LE(error, bound * (1 + 1e-12));
    EXPECT_GT(error, error_bound(hx, hy, 10 * 0.999, 6 * 0.999));
}

// Table shapes

TEST(LookupShapes, OnePointAxisIsConstantWithoutFlag) {
    const liberty::Library library = liberty::read_library(cases + "one_slew.lib");
    const Lookup lookup(library.cells.at(0).find_pin("Y")->timing.at(0).tables.at(0));
    for (double slew : {0.0, 0.1, 5.0}) {
        const Result result = lookup.at(slew, 0.004);
        EXPECT_NEAR(result.value, 0.13, 1e-12) << "slew " << slew;  // halfway from 0.10 to 0.16
        EXPECT_EQ(result.slew, Extrapolation::None) << "slew " << slew;
        EXPECT_EQ(result.load, Extrapolation::None) << "slew " << slew;
    }
    EXPECT_EQ(lookup.at(0.1, 0.012).load, Extrapolation::Above);
}

TEST(LookupShapes, OneDimensionalTableOnItsOwnVariable) {
    const liberty::Library library = liberty::read_library(cases + "load_only.lib");
    const Lookup lookup(library.cells.at(0).find_pin("Y")->timing.at(0).tables.at(0));
    ASSERT_EQ(lookup.dimensions(), 1u);
    ASSERT_EQ(lookup.quantity(0), Quantity::Load);

    // Load 0.008 is halfway from 0.006 to 0.010, whatever the slew
    for (double slew : {0.0, 0.3, 9.0}) {
        const Result result = lookup.at(slew, 0.008);
        EXPECT_NEAR(result.value, 0.18, 1e-12);
        EXPECT_FALSE(result.extrapolated());
        EXPECT_EQ(result.entry_count, 2u);
    }

    // Load 0.012 lies past the index: 0.20 + 0.5 * 0.04 = 0.22
    const Result above = lookup.at(0.3, 0.012);
    EXPECT_NEAR(above.value, 0.22, 1e-12);
    EXPECT_EQ(above.load, Extrapolation::Above);
    EXPECT_EQ(above.slew, Extrapolation::None);
}

TEST(LookupShapes, ScalarTableGivesItsValue) {
    const liberty::Library library = liberty::read_library(cases + "scalar.lib");
    const Lookup lookup(table_of(library, "c", "A", "rise_transition"));
    ASSERT_EQ(lookup.dimensions(), 0u);
    const Result result = lookup.at(7.0, 3.0);
    EXPECT_DOUBLE_EQ(result.value, 0.25);
    EXPECT_FALSE(result.extrapolated());
    EXPECT_EQ(result.entry_count, 1u);
}

// Errors

TEST(LookupErrors, NanOrNegativeArgumentNamesTheTable) {
    const liberty::Table& table = table_of(four_corners(), "usual");
    const std::string place = table.where.file + ":" + std::to_string(table.where.line) + ":" +
                              std::to_string(table.where.column) + ": ";
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_EQ(lookup_error(table, nan, 0.01), place + "cell_rise: lookup at a slew that is not a number");
    EXPECT_EQ(lookup_error(table, 0.1, nan), place + "cell_rise: lookup at a load that is not a number");
    EXPECT_EQ(lookup_error(table, -0.001, 0.01), place + "cell_rise: lookup at a negative slew (-0.001)");
    EXPECT_EQ(lookup_error(table, 0.1, -1e-6), place + "cell_rise: lookup at a negative load (-1e-06)");
    EXPECT_EQ(lookup_error(table, 0.1, std::numeric_limits<double>::infinity()),
              place + "cell_rise: lookup at an infinite load");
    EXPECT_EQ(lookup_error(table, 0.0, 0.0), "no error");
}

TEST(LookupErrors, GarbledTablesFailWithFileAndLine) {
    const struct {
        const char* file;
        int line;
        const char* message;
    } garbled[] = {
        {"index_repeated.lib", 19, "index_2 is not strictly increasing (0.006 then 0.006)"},
        {"value_count.lib", 20, "values holds 5 numbers, but the indexes give 2 x 3 = 6"},
        {"missing_values.lib", 17, "cell_rise has no values"},
        {"garbled_values.lib", 20, "values has 'x5', which is not a number"},
        {"unknown_variable.lib", 17,
         "variable output_net_length is neither input_net_transition nor total_output_net_capacitance"},
        {"same_variable.lib", 17, "variable_1 and variable_2 are both total_output_net_capacitance"},
    };
    for (const auto& item : garbled) {
        const std::string error = read_error(item.file);
        const std::string place = cases + item.file + ":" + std::to_string(item.line) + ":";
        EXPECT_EQ(error.rfind(place, 0), 0u) << item.file << ": " << error;
        EXPECT_NE(error.find(item.message), std::string::npos) << item.file << ": " << error;
    }
}

TEST(LookupErrors, TableBuiltInCodeIsCheckedToo) {
    auto flat = [](double, double) { return 1.0; };
    liberty::Table decreasing = make_table({0.1, 0.3}, {0.01, 0.005}, flat);
    EXPECT_NE(lookup_error(decreasing, 0.1, 0.01).find("index_2 is not strictly increasing (0.01 then 0.005)"),
              std::string::npos);

    liberty::Table short_values = make_table({0.1, 0.3}, {0.005, 0.01}, flat);
    short_values.values.pop_back();
    EXPECT_NE(lookup_error(short_values, 0.1, 0.01).find("3 values where the indexes give 4"), std::string::npos);

    liberty::Table empty_index = make_table({0.1, 0.3}, {}, flat);
    EXPECT_NE(lookup_error(empty_index, 0.1, 0.01).find("index_2 is empty"), std::string::npos);

    liberty::Table not_finite = make_table({0.1, 0.3}, {0.005, 0.01}, flat);
    not_finite.values[2] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(lookup_error(not_finite, 0.1, 0.01).find("values hold a number that is not finite"), std::string::npos);
}

// Finding the arc

std::string find_error(const liberty::Library& library, const std::string& cell, const std::string& from,
                       const std::string& table, const std::optional<std::string>& when = std::nullopt) {
    try {
        find_table(find_timing(library, cell, from, "Y", when), table, "arc");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

TEST(LookupArc, MissingCellPinArcOrTableIsNamed) {
    const liberty::Library& library = four_corners();
    EXPECT_EQ(find_error(library, "nokit_cell", "A", "cell_rise"), "library four_corners has no cell nokit_cell");
    EXPECT_EQ(find_error(library, "usual", "B", "cell_rise"), "cell usual has no pin B");
    EXPECT_EQ(find_error(library, "usual", "A", "cell_fall"), "arc has no cell_fall table");

    const liberty::Library scalar = liberty::read_library(cases + "scalar.lib");
    EXPECT_EQ(find_error(scalar, "c", "Y", "cell_rise"), "cell c has no arc from Y to Y");
}

TEST(LookupArc, ConditionalGroupsByWhen) {
    const liberty::Library library = liberty::read_library(cases + "conditional.lib");
    auto value = [&](const std::string& from, const std::optional<std::string>& when) {
        return lookup(find_table(find_timing(library, "c", from, "Y", when), "cell_rise", "arc"), 0.1, 0.01).value;
    };
    EXPECT_DOUBLE_EQ(value("A", std::nullopt), 0.20);
    EXPECT_DOUBLE_EQ(value("A", "B"), 0.10);
    EXPECT_DOUBLE_EQ(value("A", "!B"), 0.30);
    EXPECT_EQ(find_error(library, "c", "A", "cell_rise", "B&C"),
              "arc A to Y of c has no timing group when \"B&C\" (it has when \"B\", when \"!B\", without when)");

    // A condition written another way, and a garbled one
    EXPECT_DOUBLE_EQ(value("A", "B'"), 0.30);
    EXPECT_DOUBLE_EQ(value("A", "!(!B)"), 0.10);
    EXPECT_DOUBLE_EQ(value("A", "B|B&A"), 0.10);
    EXPECT_EQ(find_error(library, "c", "A", "cell_rise", "B&"),
              "arc A to Y of c: when \"B&\" cannot be compared: function \"B&\": operand expected, end of text found "
              "at position 3");

    // No default group: the conditions must be named
    EXPECT_DOUBLE_EQ(value("B", "!A"), 0.50);
    EXPECT_EQ(find_error(library, "c", "B", "cell_rise"),
              "arc B to Y of c has 2 timing groups (when \"A\", when \"!A\"), so name one with its when condition");
}

}  // namespace
}  // namespace huceff::nldm
