// Characterisation runs for tests: cell set-ups, scratch folders and a job runner that computes its results
#pragma once

#include "char/cell_config.h"
#include "char/function.h"
#include "char/leakage.h"
#include "char/refinement.h"
#include "kit/kit.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <unistd.h>
#include <vector>

namespace char_runs {

using namespace huceff::characterise;

inline const std::string source_dir = HUCEFF_SOURCE_DIR;
inline const std::string corner = "tt_025C_1v80";
inline const std::string limits = source_dir + "/signoff/huceff_sky130.limits.toml";

using Formula = std::function<double(double slew, double load)>;

// Every input state of the cell at the same leakage
inline Leakage uniform_leakage(const CellConfig& cell, double watts) {
    Leakage leakage;
    for (const auto& state : input_states(cell)) leakage[state.when] = watts;
    return leakage;
}

// A cell of cells.toml with the committed templates, the kit's models and the kit's thresholds at tt
// (20 and 80 percent slews, 50 percent delays, derate 1)
inline DeckSetup setup_of(const std::string& name, double time_unit) {
    for (const auto& cell : read_cell_config(source_dir + "/cells/cells.toml")) {
        if (cell.name != name) continue;
        DeckSetup setup;
        setup.cell = cell;
        setup.arcs = derive_arcs(cell);
        setup.corner = corner;
        setup.section = "tt";
        setup.models = huceff::kit::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
        setup.netlist = cell.netlist;
        setup.time_unit = time_unit;
        setup.capacitance_unit = 1e-12;
        setup.vdd = 1.8;
        setup.temperature = 25;
        auto& header = setup.header;
        header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
        header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
        header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
        header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
        header.slew_derate_from_library = 1;
        setup.chunk_template = read_text(source_dir + "/templates/chunk.sp");
        setup.point_template = read_text(source_dir + "/templates/point.sp");
        setup.spiceinit = read_text(source_dir + "/templates/spiceinit");
        return setup;
    }
    throw std::runtime_error("no " + name + " in cells.toml");
}

// Jobs answered from a formula per cell, or per point where a cell has one in `point_formulas`.
// A cell and key in `failing` fail as many times as its count.
struct FakeRunner {
    std::map<std::string, Formula> formulas;
    std::map<std::string, std::function<double(const Point&)>> point_formulas;
    std::map<std::pair<std::string, std::string>, int> failing;
    std::vector<std::vector<Job>> calls;

    double value(const std::string& cell, const Point& point) const {
        auto by_point = point_formulas.find(cell);
        return by_point != point_formulas.end() ? by_point->second(point) : formulas.at(cell)(point.slew, point.load);
    }

    std::vector<JobReport> operator()(const std::vector<Job>& jobs) {
        calls.push_back(jobs);
        std::vector<JobReport> reports;
        for (const auto& job : jobs) {
            JobReport report;
            report.cell = job.cell;
            report.name = job.name;
            report.folder = job.folder;
            for (const auto& point : job.points) {
                auto found = failing.find({job.cell, point.key()});
                if (found != failing.end() && found->second > 0) {
                    --found->second;
                    report.failed.push_back(point.key());
                    continue;
                }
                double figure = value(job.cell, point);
                report.results[point.key()] = {figure, figure, 0, 0};
            }
            reports.push_back(report);
        }
        return reports;
    }
};

// A folder below the system's temporary folder, removed at the end
class ScratchFolder {
public:
    ScratchFolder(const std::string& suite, const std::string& name) {
        path_ = (std::filesystem::temp_directory_path() /
                 ("huceff_test_" + suite + "_" + std::to_string(::getpid()) + "_" + name))
                    .string();
        std::filesystem::remove_all(path_);
        std::filesystem::create_directories(path_);
    }
    ~ScratchFolder() { std::filesystem::remove_all(path_); }
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

inline CharRun run_of(const std::vector<std::string>& names, const Grid& grid, const std::string& folder,
                      std::shared_ptr<FakeRunner> runner) {
    CharRun run;
    run.corner_folder = folder + "/" + corner;
    for (const auto& name : names) {
        DeckSetup setup = setup_of(name, 1e-9);
        run.cells.push_back(setup.cell);
        run.setups[name] = setup;
        run.grids[name] = grid;
        run.point_seconds[name] = 0.1;
    }
    run.run_jobs = [runner](const std::vector<Job>& jobs) { return (*runner)(jobs); };
    return run;
}

// Grid results as the main run leaves them, in one job folder per cell, from the runner's formulas
inline void place_grid_results(const CharRun& run, const FakeRunner& runner) {
    for (const auto& cell : run.cells) {
        Results results;
        for (const auto& point : missing_points(run.setups.at(cell.name), grid_probes(run.grids.at(cell.name)), {})) {
            double figure = runner.value(cell.name, point);
            results[point.key()] = {figure, figure, 0, 0};
        }
        std::string folder = run.corner_folder + "/" + cell.name + "/j00";
        std::filesystem::create_directories(folder);
        write_results(folder + "/results.txt", results);
    }
}

// Planes have no interpolation error
inline double plane(double slew, double load) {
    return 0.02 + 0.4 * slew + 3 * load;
}

// Five by five, so a start of two by two leaves no refinement budget
inline const Grid check_grid{{0.01, 0.1, 0.3, 0.6, 1.5}, {0.001, 0.005, 0.01, 0.05, 0.1}};
inline const Grid spent{{0.01, 1.5}, {0.001, 0.1}};

// The probe sample beside the run's corner folder
inline std::string sample_path(const CharRun& run) {
    return std::filesystem::path(run.corner_folder).parent_path().string() + "/probes.toml";
}

struct Checked {
    int status = 0;
    std::string output;
    std::string errors;
};

// A check's status and printout; an exception passes through
inline Checked captured(const std::function<int()>& check) {
    testing::internal::CaptureStdout();
    testing::internal::CaptureStderr();
    Checked checked;
    try {
        checked.status = check();
    } catch (...) {
        testing::internal::GetCapturedStdout();
        testing::internal::GetCapturedStderr();
        throw;
    }
    checked.output = testing::internal::GetCapturedStdout();
    checked.errors = testing::internal::GetCapturedStderr();
    return checked;
}

// The full grid check with every refinement budget spent
inline Checked full_check(const CharRun& run, const std::string& limits, const std::vector<PinnedProbe>& pinned = {}) {
    std::map<std::string, Grid> starts;
    for (const auto& cell : run.cells) starts[cell.name] = spent;
    return captured([&] { return check_grids(run, starts, limits, corner, sample_path(run), pinned); });
}

inline Checked probe_check(const CharRun& run, const std::string& limits, const std::vector<PinnedProbe>& pinned = {}) {
    return captured([&] { return check_probes(run, limits, corner, sample_path(run), pinned); });
}

}  // namespace char_runs
