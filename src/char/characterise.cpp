// huceff char, one step per mode
#include "char/characterise.h"

#include "char/cell_config.h"
#include "char/leakage.h"
#include "char/probe_sample.h"
#include "char/refinement.h"
#include "char/run.h"
#include "char/staging.h"
#include "char/twin.h"
#include "common/text.h"
#include "kit/kit.h"

#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <stdexcept>

namespace fs = std::filesystem;

namespace huceff::characterise {

namespace {

// "1ns" to seconds
double time_unit_seconds(const std::string& unit) {
    static const std::map<std::string, double> scales = {{"1ns", 1e-9}, {"1ps", 1e-12}, {"10ps", 1e-11}, {"100ps", 1e-10}};
    auto found = scales.find(unit);
    if (found == scales.end()) throw std::runtime_error(fmt::format("time_unit '{}' is not supported", unit));
    return found->second;
}

std::vector<CellConfig> choose_cells(const CharOptions& options) {
    auto cells = read_cell_config(options.cells);
    if (options.only.empty()) return cells;

    std::vector<CellConfig> chosen;
    for (const auto& name : options.only) {
        auto found = std::find_if(cells.begin(), cells.end(), [&](const CellConfig& c) { return c.name == name; });
        if (found == cells.end()) throw std::runtime_error(fmt::format("cell {} is not in {}", name, options.cells));
        chosen.push_back(*found);
    }
    return chosen;
}

// Cells, their deck set-ups and grids
CharRun prepare_run(const CharOptions& options, const liberty::Library& kit, const std::string& kit_lib) {
    const liberty::OperatingConditions* conditions = nullptr;
    for (const auto& c : kit.header.operating_conditions)
        if (c.name == options.corner) conditions = &c;
    if (!conditions) throw std::runtime_error(fmt::format("{}: no operating_conditions {}", kit_lib, options.corner));

    CharRun run;
    run.cells = choose_cells(options);
    run.corner_folder = options.out + "/" + options.corner;
    run.workers = options.workers;
    std::string models = kit::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");

    // Only a first refinement runs without the committed grid
    std::map<std::string, Grid> grids;
    if (!options.refine || fs::exists(options.grids)) grids = read_grids(options.grids, options.corner);

    for (const auto& cell : run.cells) {
        DeckSetup setup;
        setup.cell = cell;
        setup.cell.netlist = fs::absolute(cell.netlist).lexically_normal().string();
        setup.arcs = derive_arcs(cell);
        setup.header = kit.header;
        setup.corner = options.corner;
        setup.section = options.corner.substr(0, options.corner.find('_'));
        setup.models = models;
        setup.netlist = setup.cell.netlist;
        setup.vdd = conditions->voltage;
        setup.temperature = conditions->temperature;
        setup.time_unit = time_unit_seconds(kit.header.time_unit);
        setup.capacitance_unit = liberty::capacitance_unit_farads(kit.header);
        setup.chunk_template = read_text(options.templates + "/chunk.sp");
        setup.point_template = read_text(options.templates + "/point.sp");
        setup.spiceinit = read_text(options.templates + "/spiceinit");
        setup.leakage_template = read_text(options.templates + "/leakage.sp");
        setup.step_scale = options.step_scale;
        setup.drive = drive_of(cell.name);
        kit::Subckt subckt = kit::read_subckt(setup.netlist, cell.name);
        setup.stages = kit::stage_count(subckt, cell.inputs, cell.outputs.front());
        run.point_seconds[cell.name] = estimated_point_seconds(subckt.devices.size());
        run.setups[cell.name] = setup;

        if (grids.count(cell.name)) {
            run.grids[cell.name] = grids[cell.name];
        } else if (options.refine) {
            run.grids[cell.name] = twin_grid(kit, cell.twin);
        } else {
            throw std::runtime_error(fmt::format("{}: no grid for {} at {}; run huceff char --refine", options.grids, cell.name, options.corner));
        }
    }
    return run;
}

// Twin indexes, the start of each refinement budget
std::map<std::string, Grid> twin_grids(const CharRun& run, const liberty::Library& kit) {
    std::map<std::string, Grid> starts;
    for (const auto& cell : run.cells) starts[cell.name] = twin_grid(kit, cell.twin);
    return starts;
}

// Every grid point afresh
std::map<std::string, Results> simulate_grids(const CharRun& run) {
    std::map<std::string, Results> results;
    std::map<std::string, std::vector<Point>> points;
    for (const auto& cell : run.cells) {
        fs::remove_all(run.corner_folder + "/" + cell.name);
        points[cell.name] = missing_points(run.setups.at(cell.name), grid_probes(run.grids.at(cell.name)), {});
    }
    simulate(run, plan_jobs(run, points, "j"), results);
    return results;
}

// The leakage session of every cell over a pool of workers, into <corner>/<cell>/leakage
std::map<std::string, Leakage> simulate_leakage(const CharRun& run) {
    std::map<std::string, Leakage> leakage;
    std::mutex lock;
    run_pool(run.cells.size(), run.workers, [&](size_t i) {
        const std::string& cell = run.cells[i].name;
        std::string folder = run.corner_folder + "/" + cell + "/leakage";
        LeakageReport report;
        try {
            report = run_leakage(run.setups.at(cell), folder);
        } catch (const std::exception& e) {
            throw std::runtime_error(fmt::format("{}/leakage: {}", cell, e.what()));
        }
        std::lock_guard<std::mutex> guard(lock);
        leakage[cell] = report.values;
        std::cout << fmt::format("[char] {}/leakage done in {:.1f} s, {} states, {} failed{}\n", cell, report.seconds,
                                 report.values.size(), report.failed.size(),
                                 report.error.empty() ? "" : " (" + report.error + ")")
                  << std::flush;
        for (const auto& when : report.failed)
            std::cout << fmt::format("[char] failed leakage state {} {}; deck {}/deck.sp, log {}/ngspice.log\n", cell,
                                     when, folder, folder);
    });
    return leakage;
}

}  // namespace

int run_char(const CharOptions& options) {
    using Clock = std::chrono::steady_clock;
    auto run_start = Clock::now();

    // Kit, cells and set-ups
    std::string kit_lib = options.kit_lib.empty()
        ? kit::kit_path(fmt::format("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib", options.corner))
        : options.kit_lib;
    liberty::Library kit = liberty::read_library(kit_lib);
    CharRun run = prepare_run(options, kit, kit_lib);
    Costs costs;
    run.run_jobs = ngspice_runner(run.setups, options.workers, options.retries, costs);
    auto report = [&] {
        print_costs(costs);
        std::cout << fmt::format("[char] wall time {:.1f} s with {} workers\n",
                                 std::chrono::duration<double>(Clock::now() - run_start).count(), options.workers);
    };

    std::vector<std::string> names;
    for (const auto& cell : read_cell_config(options.cells)) names.push_back(cell.name);
    auto pinned = [&] { return read_pinned(options.pinned, names); };
    if (options.check_grid) {
        int status = check_grids(run, twin_grids(run, kit), options.limits, options.corner, options.probes, pinned());
        report();
        return status;
    }
    if (options.check_probes) {
        int status = check_probes(run, options.limits, options.corner, options.probes, pinned());
        report();
        return status;
    }

    // Results of the mode
    int status = 0;
    std::map<std::string, Results> results;
    std::map<std::string, Leakage> leakage;
    std::map<std::string, std::string> unreadable;
    if (options.write_only) {
        for (const auto& cell : run.cells) {
            try {
                std::string folder = run.corner_folder + "/" + cell.name;
                results[cell.name] = read_cell_results(folder);
                leakage[cell.name] = read_leakage(folder + "/leakage/leakage.txt");
            } catch (const std::exception& e) {
                unreadable[cell.name] = e.what();
            }
        }
    } else if (options.refine) {
        Refinement refinement = refine_cells(run, twin_grids(run, kit), options.grids, options.corner, options.limits, pinned());
        results = refinement.results;
        if (!refinement.incomplete.empty()) status = 1;
        leakage = simulate_leakage(run);
    } else {
        results = simulate_grids(run);
        leakage = simulate_leakage(run);
    }

    // Liberty to staging, then the twin gate
    StagingPlaces places{run.corner_folder, options.lib_dir + "/" + options.corner, options.corner, options.pending,
                         options.library, kit::kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")};
    status = std::max(status, stage_cells(run.cells, run.setups, run.grids, results, leakage, unreadable, kit, places));
    report();
    return status;
}

}  // namespace huceff::characterise
