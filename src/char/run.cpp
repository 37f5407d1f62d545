// Jobs of a characterisation run
#include "char/run.h"

#include "common/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <set>
#include <stdexcept>

namespace fs = std::filesystem;

namespace huceff::characterise {

namespace {

// Session cost model, fitted to the medians of the first runs of inv_x1 and nand3_x2
constexpr double model_load_seconds = 6.5;
constexpr double point_seconds_base = 0.045;
constexpr double point_seconds_per_device = 0.013;

// A chunk's points take at least twice its model load, so loads stay under a third of the work
constexpr double minimum_chunk_seconds = 2 * model_load_seconds;

const char* const edges[] = {"rise", "fall"};

// Wall time of chunks taken longest first by the first free worker, as run_jobs takes them in that order
double estimated_wall_seconds(const std::map<std::string, double>& cell_seconds, const std::map<std::string, size_t>& counts,
                              int workers) {
    std::vector<double> chunks;
    for (const auto& [cell, seconds] : cell_seconds)
        for (size_t i = 0; i < counts.at(cell); ++i) chunks.push_back(model_load_seconds + seconds / double(counts.at(cell)));
    std::sort(chunks.rbegin(), chunks.rend());

    std::vector<double> busy(size_t(std::max(1, workers)), 0.0);
    for (double chunk : chunks) *std::min_element(busy.begin(), busy.end()) += chunk;
    return *std::max_element(busy.begin(), busy.end());
}

}  // namespace

std::map<std::string, size_t> chunk_counts(const std::map<std::string, double>& cell_seconds, int workers) {
    std::map<std::string, size_t> counts;
    for (const auto& [cell, seconds] : cell_seconds) counts[cell] = 1;
    auto best = counts;
    double best_wall = estimated_wall_seconds(cell_seconds, counts, workers);

    // Up to twice as many chunks as workers, or the cells plus the workers where that is more,
    // so that a large cell is still cut when the cells alone fill the workers twice
    size_t pool = size_t(std::max(1, workers));
    size_t limit = std::max(2 * pool, counts.size() + pool);
    size_t total = counts.size();
    while (total < limit) {
        // The cell with the longest chunk that may still be cut
        const std::string* longest = nullptr;
        for (const auto& [cell, seconds] : cell_seconds) {
            size_t count = counts[cell];
            if (seconds / double(count + 1) < minimum_chunk_seconds) continue;
            if (!longest || seconds / double(count) > cell_seconds.at(*longest) / double(counts[*longest])) longest = &cell;
        }
        if (!longest) break;

        ++counts[*longest];
        ++total;
        double wall = estimated_wall_seconds(cell_seconds, counts, workers);
        if (wall < best_wall) {
            best_wall = wall;
            best = counts;
        }
    }
    return best;
}

double estimated_point_seconds(size_t devices) {
    return point_seconds_base + point_seconds_per_device * double(devices);
}

std::vector<Probe> grid_probes(const Grid& grid) {
    std::vector<Probe> probes;
    for (double slew : grid.slews)
        for (double load : grid.loads) probes.push_back({slew, load});
    return probes;
}

std::vector<Point> missing_points(const DeckSetup& setup, const std::vector<Probe>& probes, const Results& results) {
    std::vector<Point> points;
    std::set<std::string> keys;
    for (const auto& arc : setup.arcs)
        for (const char* edge : edges)
            for (int state = 0; state < int(arc.states.size()); ++state)
                for (const auto& probe : probes) {
                    Point point{arc.related_pin, arc.output_pin, edge, state, probe.slew, probe.load};
                    std::string key = point.key();
                    if (!results.count(key) && keys.insert(key).second) points.push_back(point);
                }
    return points;
}

std::vector<std::string> missing_grid_keys(const DeckSetup& setup, const Grid& grid, const Results& results) {
    std::vector<std::string> keys;
    for (const auto& point : missing_points(setup, grid_probes(grid), results)) keys.push_back(point.key());
    return keys;
}

std::vector<Job> plan_jobs(const CharRun& run, const std::map<std::string, std::vector<Point>>& points,
                           const std::string& prefix) {
    std::map<std::string, double> cell_seconds;
    for (const auto& [cell, cell_points] : points)
        if (!cell_points.empty()) cell_seconds[cell] = double(cell_points.size()) * run.point_seconds.at(cell);
    auto counts = chunk_counts(cell_seconds, run.workers);

    // Even chunks per cell, the longest first
    std::vector<std::pair<double, Job>> chunks;
    for (const auto& [cell, count] : counts) {
        const auto& cell_points = points.at(cell);
        size_t chunk_count = std::min(count, cell_points.size());
        for (size_t j = 0; j < chunk_count; ++j) {
            size_t begin = cell_points.size() * j / chunk_count;
            size_t end = cell_points.size() * (j + 1) / chunk_count;
            std::string name = fmt::format("{}{:02}", prefix, j);
            Job job{cell, name, run.corner_folder + "/" + cell + "/" + name,
                    {cell_points.begin() + long(begin), cell_points.begin() + long(end)}};
            chunks.push_back({double(end - begin) * run.point_seconds.at(cell), job});
        }
    }
    std::stable_sort(chunks.begin(), chunks.end(), [](const auto& a, const auto& b) { return a.first > b.first; });

    std::vector<Job> jobs;
    for (auto& [seconds, job] : chunks) jobs.push_back(std::move(job));
    return jobs;
}

void simulate(const CharRun& run, const std::vector<Job>& jobs, std::map<std::string, Results>& results) {
    if (jobs.empty()) return;
    for (const auto& report : run.run_jobs(jobs)) results[report.cell].insert(report.results.begin(), report.results.end());
}

Results read_cell_results(const std::string& folder) {
    Results results;
    std::map<std::string, std::string> sources;
    if (!fs::exists(folder)) return results;
    for (const auto& entry : fs::directory_iterator(folder)) {
        std::string path = entry.path().string() + "/results.txt";
        if (!entry.is_directory() || !fs::exists(path)) continue;
        for (const auto& [key, result] : read_results(path)) {
            auto [first, added] = sources.emplace(key, path);
            if (!added)
                throw std::runtime_error(fmt::format("{}: second result for {}, first in {}", path, key, first->second));
            results.emplace(key, result);
        }
    }
    return results;
}

JobRunner ngspice_runner(const std::map<std::string, DeckSetup>& setups, int workers, int retries, Costs& costs) {
    return [&setups, workers, retries, &costs](const std::vector<Job>& jobs) {
        size_t points_total = 0, points_done = 0;
        for (const auto& job : jobs) points_total += job.points.size();

        auto progress = [&](const JobReport& report, size_t done, size_t total) {
            points_done += report.results.size() + report.failed.size();
            auto& list = costs.point_seconds[report.cell];
            list.insert(list.end(), report.point_seconds.begin(), report.point_seconds.end());
            costs.job_seconds[report.cell].push_back({report.name, report.seconds});
            costs.load_seconds.push_back(report.load_seconds);
            std::cout << fmt::format("[char] {}/{} done in {:.1f} s, {} points, {} failed, {} sessions (jobs {}/{}, points {}/{})\n",
                                     report.cell, report.name, report.seconds, report.results.size(), report.failed.size(),
                                     report.sessions, done, total, points_done, points_total)
                      << std::flush;
            for (const auto& key : report.failed) {
                auto reason = report.failure_reasons.find(key);
                std::cout << fmt::format("[char] failed point {} {}: {}; deck {}/deck*.sp, log {}/ngspice*.log\n",
                                         report.cell, key,
                                         reason == report.failure_reasons.end() ? "no reason recorded" : reason->second,
                                         report.folder, report.folder);
            }
        };
        return run_jobs(setups, jobs, workers, retries, progress);
    };
}

void print_costs(const Costs& costs) {
    for (const auto& [cell, list] : costs.point_seconds) {
        if (list.empty()) continue;
        std::string jobs;
        for (const auto& [name, seconds] : costs.job_seconds.at(cell)) jobs += fmt::format(" {}={:.1f}s", name, seconds);
        std::cout << fmt::format("[char] cost {}: median {:.3f} s, largest {:.3f} s per point over {} points; jobs{}\n", cell,
                                 median(list), *std::max_element(list.begin(), list.end()), list.size(), jobs);
    }
    if (!costs.load_seconds.empty())
        std::cout << fmt::format("[char] model load: median {:.1f} s over {} jobs\n", median(costs.load_seconds),
                                 costs.load_seconds.size());
}

}  // namespace huceff::characterise
