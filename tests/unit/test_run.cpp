// Chunks for the workers, job plans and the missing-point filter
#include "char/cell_config.h"
#include "char/function.h"
#include "char/run.h"

#include <gtest/gtest.h>

#include <set>

using namespace huceff::characterise;

namespace {

// inv_x1 and nand3_x2 on a 10 by 10 grid: 200 points of 0.071 s and 600 points of 0.201 s
const std::map<std::string, double> both_cells = {{"inv_x1", 200 * 0.071}, {"nand3_x2", 600 * 0.201}};

size_t total(const std::map<std::string, size_t>& counts) {
    size_t sum = 0;
    for (const auto& [cell, count] : counts) sum += count;
    return sum;
}

DeckSetup setup_of(const std::string& name) {
    for (const auto& cell : read_cell_config(std::string(HUCEFF_SOURCE_DIR) + "/cells/cells.toml")) {
        if (cell.name != name) continue;
        DeckSetup setup;
        setup.cell = cell;
        setup.arcs = derive_arcs(cell);
        return setup;
    }
    throw std::runtime_error("no " + name + " in cells.toml");
}

}  // namespace

// Chunks

TEST(Chunks, OneWorkerOneChunkPerCell) {
    auto counts = chunk_counts(both_cells, 1);
    EXPECT_EQ(counts, (std::map<std::string, size_t>{{"inv_x1", 1}, {"nand3_x2", 1}}));
}

// Eight workers get eight chunks, where the committed chunking gave three
TEST(Chunks, EightWorkersBusy) {
    auto counts = chunk_counts(both_cells, 8);
    EXPECT_EQ(counts, (std::map<std::string, size_t>{{"inv_x1", 1}, {"nand3_x2", 7}}));
}

// Two more chunks of nand3_x2 would leave one worker with two
TEST(Chunks, TwoWorkers) {
    auto counts = chunk_counts(both_cells, 2);
    EXPECT_EQ(counts, (std::map<std::string, size_t>{{"inv_x1", 1}, {"nand3_x2", 2}}));
}

// A chunk keeps at least twice the 6.5 s model load of points
TEST(Chunks, NoChunkBelowTwoModelLoads) {
    EXPECT_EQ(chunk_counts({{"small", 25.9}}, 8).at("small"), 1u);
    EXPECT_EQ(chunk_counts({{"small", 26.1}}, 8).at("small"), 2u);
    for (int workers : {2, 8, 64}) {
        auto counts = chunk_counts(both_cells, workers);
        for (const auto& [cell, count] : counts) EXPECT_GE(both_cells.at(cell) / double(count), 13.0) << cell << " " << workers;
    }
}

// Two equal cells are cut alike, whichever is named first
TEST(Chunks, EqualCellsEqualChunks) {
    auto counts = chunk_counts({{"a", 100}, {"b", 100}}, 4);
    EXPECT_EQ(counts, (std::map<std::string, size_t>{{"a", 2}, {"b", 2}}));
}

TEST(Chunks, NoMoreThanTwiceTheWorkers) {
    for (int workers : {1, 3, 8})
        EXPECT_LE(total(chunk_counts({{"large", 10000}, {"other", 5000}}, workers)), 2u * size_t(workers)) << workers;
}

// Four cells on two workers, from run C2's point costs: one chunk per cell leaves aoi22_x1's
// 2400 points on one worker, so it is cut, within two chunks beyond one per cell
const std::map<std::string, double> four_cells = {
    {"inv_x1", 200 * 0.071}, {"nand3_x2", 600 * 0.201}, {"inv_x8", 200 * 0.253}, {"aoi22_x1", 2400 * 0.149}};

TEST(Chunks, FourCellsOnTwoWorkersCutTheLargest) {
    auto counts = chunk_counts(four_cells, 2);
    EXPECT_GE(counts.at("aoi22_x1"), 2u);
    EXPECT_EQ(counts.at("inv_x1"), 1u);
    EXPECT_LE(total(counts), 6u);
}

// One large cell beside five small ones is cut for two workers, though the six cells alone
// exceed twice the workers, and never past the limit
TEST(Chunks, NoMoreThanTheCellsAndOneMorePerWorker) {
    std::map<std::string, double> cells = {{"large", 10000}};
    for (int i = 0; i < 5; ++i) cells["small" + std::to_string(i)] = 30;
    auto counts = chunk_counts(cells, 2);
    EXPECT_EQ(total(counts), 7u);
    EXPECT_EQ(counts.at("large"), 2u);
    for (int workers : {1, 3, 8})
        EXPECT_LE(total(chunk_counts(cells, workers)), std::max(2u * size_t(workers), 6u + size_t(workers))) << workers;
}

// Job plans

TEST(Jobs, EveryPointOnceLongestFirst) {
    CharRun run;
    run.corner_folder = "char/tt";
    run.workers = 8;
    run.point_seconds = {{"inv_x1", 0.071}, {"nand3_x2", 0.201}};
    const Grid grid{{0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 0.8, 1.0, 1.2, 1.5},
                    {0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2}};
    std::map<std::string, std::vector<Point>> points;
    for (const char* cell : {"inv_x1", "nand3_x2"}) points[cell] = missing_points(setup_of(cell), grid_probes(grid), {});
    ASSERT_EQ(points["inv_x1"].size(), 200u);
    ASSERT_EQ(points["nand3_x2"].size(), 600u);

    auto jobs = plan_jobs(run, points, "j");
    ASSERT_EQ(jobs.size(), 8u);
    std::map<std::string, std::set<std::string>> keys;
    for (const auto& job : jobs) {
        EXPECT_EQ(job.folder, "char/tt/" + job.cell + "/" + job.name);
        for (const auto& point : job.points) EXPECT_TRUE(keys[job.cell].insert(point.key()).second) << point.key();
    }
    EXPECT_EQ(keys["inv_x1"].size(), 200u);
    EXPECT_EQ(keys["nand3_x2"].size(), 600u);

    // nand3_x2's chunks of 85 or 86 points (17 s) come before inv_x1's 200 (14 s)
    EXPECT_EQ(jobs.front().cell, "nand3_x2");
    EXPECT_EQ(jobs.back().cell, "inv_x1");
    for (size_t i = 1; i < jobs.size(); ++i)
        EXPECT_GE(double(jobs[i - 1].points.size()) * run.point_seconds.at(jobs[i - 1].cell),
                  double(jobs[i].points.size()) * run.point_seconds.at(jobs[i].cell))
            << i;
}

TEST(Jobs, NoPointsNoJobs) {
    CharRun run;
    run.point_seconds = {{"inv_x1", 0.071}};
    EXPECT_TRUE(plan_jobs(run, {{"inv_x1", {}}}, "j").empty());
}

// Missing points

TEST(MissingPoints, EachMissingPointOnce) {
    DeckSetup setup = setup_of("nand3_x2");
    const Grid grid{{0.1, 0.5}, {0.001, 0.01}};

    // Three arcs of one side state, two edges, four grid points, each probe given twice
    auto probes = grid_probes(grid);
    auto twice = probes;
    twice.insert(twice.end(), probes.begin(), probes.end());
    auto points = missing_points(setup, twice, {});
    ASSERT_EQ(points.size(), 3u * 2 * 4);

    Results results;
    results[points.front().key()] = {0.1, 0.1, 0, 0};
    results[points.back().key()] = {0.1, 0.1, 0, 0};
    auto rest = missing_points(setup, probes, results);
    EXPECT_EQ(rest.size(), 3u * 2 * 4 - 2);
    EXPECT_EQ(missing_grid_keys(setup, grid, results).size(), rest.size());
    for (const auto& point : rest) EXPECT_FALSE(results.count(point.key())) << point.key();
}
