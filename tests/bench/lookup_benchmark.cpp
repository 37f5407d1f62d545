// Lookup::at and Lookup construction on square tables
#include "liberty/library.h"
#include "nldm/lookup.h"

#include <benchmark/benchmark.h>

#include <cmath>
#include <cstddef>
#include <random>
#include <vector>

namespace {

using huceff::liberty::Table;
using huceff::nldm::Lookup;

// Geometric index from first to last, as kit tables space their points
std::vector<double> geometric_index(std::size_t size, double first, double last) {
    std::vector<double> index(size);
    const double ratio = std::pow(last / first, 1.0 / static_cast<double>(size - 1));
    double point = first;
    for (std::size_t i = 0; i < size; ++i) {
        index[i] = point;
        point *= ratio;
    }
    return index;
}

// Delay-like surface, smooth and rising in both slew and load
Table smooth_table(std::size_t size) {
    Table table;
    table.name = "cell_rise";
    table.template_name = "delay_template";
    table.variables = {"input_net_transition", "total_output_net_capacitance"};
    table.indexes = {geometric_index(size, 0.01, 1.5), geometric_index(size, 0.0005, 0.5)};
    for (double slew : table.indexes[0])
        for (double load : table.indexes[1])
            table.values.push_back(0.02 + 0.3 * slew + 4.0 * load + 0.5 * std::sqrt(slew * load));
    return table;
}

// Points spread evenly over the intervals of the geometric index, and a little past each end
struct Point {
    double slew;
    double load;
};

std::vector<Point> spread_points(const Table& table, std::size_t count) {
    std::mt19937_64 generator(1);
    auto log_range = [](const std::vector<double>& index) {
        return std::uniform_real_distribution<double>(std::log(0.8 * index.front()), std::log(1.2 * index.back()));
    };
    auto slew = log_range(table.indexes[0]);
    auto load = log_range(table.indexes[1]);
    std::vector<Point> points(count);
    for (Point& point : points)
        point = {std::exp(slew(generator)), std::exp(load(generator))};
    return points;
}

// A power of two, so the wrap is a mask
constexpr std::size_t point_count = 4096;

void lookup_at(benchmark::State& state) {
    const Table table = smooth_table(static_cast<std::size_t>(state.range(0)));
    const Lookup lookup(table);
    const std::vector<Point> points = spread_points(table, point_count);

    std::size_t next = 0;
    for (auto _ : state) {
        const Point& point = points[next];
        next = (next + 1) & (point_count - 1);
        benchmark::DoNotOptimize(lookup.at(point.slew, point.load));
    }
}

void lookup_construct(benchmark::State& state) {
    const Table table = smooth_table(static_cast<std::size_t>(state.range(0)));
    for (auto _ : state) {
        Lookup lookup(table);
        benchmark::DoNotOptimize(lookup);
    }
}

}  // namespace

// Five repetitions, reported as mean, median and spread, since other jobs share the machine
BENCHMARK(lookup_at)->ArgName("size")->Arg(7)->Arg(20)->Repetitions(5)->ReportAggregatesOnly(true);
BENCHMARK(lookup_construct)->ArgName("size")->Arg(7)->Arg(20)->Repetitions(5)->ReportAggregatesOnly(true);

BENCHMARK_MAIN();
