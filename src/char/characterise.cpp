// Characterisation run: points, jobs, tables, Liberty and the twin gate
//
// Every cell is simulated on its committed grid (or the twin's index where it has none) in
// chunked ngspice sessions. The Liberty of a cell whose points all passed is written to a
// staging folder and compared with its twin. Only a cell that passes both moves to the
// library folder, and the older file of any cell that fails is removed.
#include "char/characterise.h"

#include "char/cell_config.h"
#include "char/twin.h"
#include "checks/pending.h"
#include "common/text.h"
#include "kit/kit.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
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
constexpr int sweep_density = 4;
constexpr int refinement_rounds = 6;
constexpr size_t points_per_axis = refinement_rounds / 2;  // each axis keeps half of the rounds

const char* const edges[] = {"rise", "fall"};

// "1ns" to seconds
double time_unit_seconds(const std::string& unit) {
    static const std::map<std::string, double> scales = {{"1ns", 1e-9}, {"1ps", 1e-12}, {"10ps", 1e-11}, {"100ps", 1e-10}};
    auto found = scales.find(unit);
    if (found == scales.end()) throw std::runtime_error(fmt::format("time_unit '{}' is not supported", unit));
    return found->second;
}

double capacitance_unit_farads(const liberty::Header& header) {
    std::string unit = lower(header.capacitive_load_unit);
    if (unit == "pf") return header.capacitive_load_scale * 1e-12;
    if (unit == "ff") return header.capacitive_load_scale * 1e-15;
    throw std::runtime_error(fmt::format("capacitive_load_unit '{}' is not supported", header.capacitive_load_unit));
}

// arc_error_pct and arc_error_ps of the locked limits, the latter in the library time unit
Tolerance specification_limit(const std::string& path, double time_unit) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw std::runtime_error(fmt::format("{}: {}", path, e.description()));
    }
    auto percent = root["limits"]["arc_error_pct"].value<double>();
    auto picoseconds = root["limits"]["arc_error_ps"].value<double>();
    if (!percent || !picoseconds) throw std::runtime_error(fmt::format("{}: limits.arc_error_pct or arc_error_ps is missing", path));
    return Tolerance{*percent, *picoseconds * 1e-12 / time_unit};
}

std::vector<Point> grid_points(const DeckSetup& setup, const std::vector<Probe>& probes) {
    std::vector<Point> points;
    for (const auto& arc : setup.arcs)
        for (const char* edge : edges)
            for (int state = 0; state < int(arc.states.size()); ++state)
                for (const auto& probe : probes)
                    points.push_back({arc.related_pin, arc.output_pin, edge, state, probe.slew, probe.load});
    return points;
}

std::vector<Probe> grid_probes(const Grid& grid) {
    std::vector<Probe> probes;
    for (double slew : grid.slews)
        for (double load : grid.loads) probes.push_back({slew, load});
    return probes;
}

// As many chunks as keep the model load under a tenth of each session
std::vector<Job> chunk_jobs(const std::string& cell, const std::string& folder, const std::string& prefix,
                            const std::vector<Point>& points, size_t devices) {
    std::vector<Job> jobs;
    double point_seconds = point_seconds_base + point_seconds_per_device * double(devices);
    size_t count = std::max<size_t>(1, size_t(double(points.size()) * point_seconds / (9 * model_load_seconds)));
    count = std::min(count, points.size());
    for (size_t j = 0; j < count; ++j) {
        size_t begin = points.size() * j / count;
        size_t end = points.size() * (j + 1) / count;
        std::string name = fmt::format("{}{:02}", prefix, j);
        jobs.push_back({cell, name, folder + "/" + name, {points.begin() + long(begin), points.begin() + long(end)}});
    }
    return jobs;
}

// Results of every job folder of a cell; a key in two folders is an error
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

const Result& result_at(const Results& results, const Point& point) {
    auto found = results.find(point.key());
    if (found == results.end()) throw std::runtime_error(fmt::format("no result for point {}", point.key()));
    return found->second;
}

}  // namespace

double written_value(const Arc& arc, const std::string& output_edge, bool delay, const Results& results, double slew,
                     double load, int state) {
    if (arc.states.empty() || state >= int(arc.states.size()))
        throw std::runtime_error(fmt::format("{} to {}: no side state {}", arc.related_pin, arc.output_pin, state));
    double value = -INFINITY;
    for (int s = 0; s < int(arc.states.size()); ++s) {
        if (state >= 0 && s != state) continue;
        const Result& result = result_at(results, {arc.related_pin, arc.output_pin, output_edge, s, slew, load});
        value = std::max(value, delay ? result.delay : result.slew);
    }
    return value;
}

liberty::Library build_cell_library(const DeckSetup& setup, const Grid& grid, const Results& results, double area_um2,
                                    const std::string& twin) {
    liberty::Library library;
    library.name = fmt::format("huceff_{}_{}", setup.cell.name, setup.corner);
    library.header = setup.header;
    library.comments.push_back(fmt::format(
        "Generated by huceff char from ngspice runs of {} at {}; do not edit.",
        fs::relative(setup.cell.netlist).string(), setup.corner));
    library.voltage_map = {{"VPWR", setup.vdd}, {"VGND", 0}, {"VPB", setup.vdd}, {"VNB", 0}};

    std::string template_name = fmt::format("delay_{}", setup.cell.name);
    library.templates.push_back(
        {template_name, false, {"input_net_transition", "total_output_net_capacitance"}, {grid.slews, grid.loads}});

    liberty::Cell cell;
    cell.name = setup.cell.name;
    cell.area = area_um2;
    cell.comments.push_back(fmt::format("area is the footprint of {} in the kit's LEF, whose device sizes this cell has", twin));
    cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"}, {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};

    // Input pins: charge over swing at the smallest load and the middle slew, largest side state
    double cap_slew = grid.slews[grid.slews.size() / 2];
    double cap_load = grid.loads.front();
    for (const auto& name : setup.cell.inputs) {
        liberty::Pin pin;
        pin.name = name;
        pin.direction = "input";
        pin.related_power_pin = "VPWR";
        pin.related_ground_pin = "VGND";

        double rise = 0, fall = 0;
        for (const auto& arc : setup.arcs) {
            if (arc.related_pin != name) continue;
            for (const char* edge : edges)
                for (int s = 0; s < int(arc.states.size()); ++s) {
                    const auto& state = arc.states[size_t(s)];
                    bool output_rise = std::string(edge) == "rise";
                    bool input_rise = state.timing_sense == "positive_unate" ? output_rise : !output_rise;
                    const Result& result = result_at(results, {arc.related_pin, arc.output_pin, edge, s, cap_slew, cap_load});
                    double capacitance = std::fabs(result.input_charge) / setup.vdd / setup.capacitance_unit;
                    (input_rise ? rise : fall) = std::max(input_rise ? rise : fall, capacitance);
                }
        }
        if (!(rise > 0) || !(fall > 0)) throw std::runtime_error(fmt::format("{}: pin {} has no arc to measure its capacitance", setup.cell.name, name));
        pin.rise_capacitance = rise;
        pin.fall_capacitance = fall;
        pin.capacitance = (rise + fall) / 2;
        cell.pins.push_back(pin);
    }

    // Output pins with one timing group per arc, or per side state and a default
    for (const auto& name : setup.cell.outputs) {
        liberty::Pin pin;
        pin.name = name;
        pin.direction = "output";
        pin.function = setup.cell.functions.at(name);
        pin.related_power_pin = "VPWR";
        pin.related_ground_pin = "VGND";

        for (const auto& arc : setup.arcs) {
            if (arc.output_pin != name) continue;
            std::vector<int> states;
            if (arc.states.size() > 1)
                for (int s = 0; s < int(arc.states.size()); ++s) states.push_back(s);
            states.push_back(-1);

            for (int state : states) {
                liberty::TimingGroup group;
                group.related_pin = arc.related_pin;
                group.timing_type = "combinational";
                group.timing_sense = state >= 0 ? arc.states[size_t(state)].timing_sense : arc.timing_sense;
                if (state >= 0) {
                    group.when = arc.states[size_t(state)].when;
                    group.sdf_cond = arc.states[size_t(state)].when;
                }
                for (const char* edge : edges) {
                    for (bool delay : {true, false}) {
                        liberty::Table table;
                        table.name = delay ? fmt::format("cell_{}", edge) : fmt::format("{}_transition", edge);
                        table.template_name = template_name;
                        table.variables = {"input_net_transition", "total_output_net_capacitance"};
                        table.indexes = {grid.slews, grid.loads};
                        for (double slew : grid.slews)
                            for (double load : grid.loads)
                                table.values.push_back(written_value(arc, edge, delay, results, slew, load, state));
                        group.tables.push_back(table);
                    }
                }
                pin.timing.push_back(group);
            }
        }
        cell.pins.push_back(pin);
    }

    library.cells.push_back(cell);
    return library;
}

std::vector<Miss> judge_cell(const DeckSetup& setup, const Grid& grid, const Results& results) {
    std::vector<Miss> misses;
    for (const auto& arc : setup.arcs)
        for (const char* edge : edges)
            for (bool delay : {true, false}) {
                std::vector<int> states;
                if (arc.states.size() > 1)
                    for (int s = 0; s < int(arc.states.size()); ++s) states.push_back(s);
                states.push_back(-1);

                for (int state : states) {
                    std::string name = fmt::format("{}/{} {}", arc.related_pin, arc.output_pin,
                                                   delay ? fmt::format("cell_{}", edge) : fmt::format("{}_transition", edge));
                    if (state >= 0) name += " when " + arc.states[size_t(state)].when;
                    auto value = [&](double slew, double load) {
                        return written_value(arc, edge, delay, results, slew, load, state);
                    };
                    auto found = judge_table(grid, value, Tolerance{}, sweep_density, name);
                    misses.insert(misses.end(), found.begin(), found.end());
                }
            }
    return misses;
}

int run_char(const CharOptions& options) {
    using Clock = std::chrono::steady_clock;
    auto run_start = Clock::now();

    // Cells, kit and corner
    auto cells = read_cell_config(options.cells);
    if (!options.only.empty()) {
        std::vector<CellConfig> chosen;
        for (const auto& name : options.only) {
            auto found = std::find_if(cells.begin(), cells.end(), [&](const CellConfig& c) { return c.name == name; });
            if (found == cells.end()) throw std::runtime_error(fmt::format("cell {} is not in {}", name, options.cells));
            chosen.push_back(*found);
        }
        cells = chosen;
    }
    if (!options.check_grid.empty()) {
        auto found = std::find_if(cells.begin(), cells.end(), [&](const CellConfig& c) { return c.name == options.check_grid; });
        if (found == cells.end()) throw std::runtime_error(fmt::format("cell {} is not in {}", options.check_grid, options.cells));
        cells = {*found};
    }

    std::string kit_lib = options.kit_lib.empty()
        ? kit::kit_path(fmt::format("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib", options.corner))
        : options.kit_lib;
    liberty::Library kit = liberty::read_library(kit_lib);
    const liberty::OperatingConditions* conditions = nullptr;
    for (const auto& c : kit.header.operating_conditions)
        if (c.name == options.corner) conditions = &c;
    if (!conditions) throw std::runtime_error(fmt::format("{}: no operating_conditions {}", kit_lib, options.corner));

    std::string corner_folder = options.out + "/" + options.corner;
    std::string models = kit::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
    std::string lef = kit::kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    // The first refinement starts from the twins' index; every other run needs the committed grid
    std::map<std::string, Grid> grids;
    if (!options.refine || fs::exists(options.grids)) grids = read_grids(options.grids, options.corner);

    std::map<std::string, DeckSetup> setups;
    std::map<std::string, size_t> devices;
    std::map<std::string, Grid> cell_grids;
    for (const auto& cell : cells) {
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
        setup.capacitance_unit = capacitance_unit_farads(kit.header);
        setup.chunk_template = read_text(options.templates + "/chunk.sp");
        setup.point_template = read_text(options.templates + "/point.sp");
        setup.spiceinit = read_text(options.templates + "/spiceinit");
        setup.step_scale = options.step_scale;
        devices[cell.name] = kit::read_subckt_devices(setup.netlist, cell.name).size();
        setups[cell.name] = setup;
        if (grids.count(cell.name)) {
            cell_grids[cell.name] = grids[cell.name];
        } else if (options.refine) {
            cell_grids[cell.name] = twin_grid(kit, cell.twin);
        } else {
            throw std::runtime_error(fmt::format("{}: no grid for {} at {}; run huceff char --refine", options.grids, cell.name, options.corner));
        }
    }

    // Progress and costs
    size_t points_total = 0, points_done = 0;
    std::map<std::string, std::vector<double>> costs;
    std::map<std::string, std::vector<std::pair<std::string, double>>> job_seconds;
    std::vector<double> loads;
    auto progress = [&](const JobReport& report, size_t done, size_t total) {
        points_done += report.results.size() + report.failed.size();
        auto& list = costs[report.cell];
        list.insert(list.end(), report.point_seconds.begin(), report.point_seconds.end());
        job_seconds[report.cell].push_back({report.name, report.seconds});
        loads.push_back(report.load_seconds);
        std::cout << fmt::format("[char] {}/{} done in {:.1f} s, {} points, {} failed, {} sessions (jobs {}/{}, points {}/{})\n",
                                 report.cell, report.name, report.seconds, report.results.size(), report.failed.size(),
                                 report.sessions, done, total, points_done, points_total)
                  << std::flush;
        for (const auto& key : report.failed)
            std::cout << fmt::format("[char] failed point {} {}: deck {}/deck*.sp, log {}/ngspice*.log\n", report.cell,
                                     key, report.folder, report.folder);
    };
    auto run = [&](const std::vector<Job>& jobs) {
        points_total = points_done = 0;
        for (const auto& job : jobs) points_total += job.points.size();
        if (jobs.empty()) return std::vector<JobReport>{};
        return run_jobs(setups, jobs, options.workers, options.retries, progress);
    };

    // Refinement sweep on the committed grid of one cell, reusing the main run's results
    if (!options.check_grid.empty()) {
        const auto& setup = setups.at(options.check_grid);
        const Grid& grid = cell_grids.at(options.check_grid);
        std::string folder = corner_folder + "/" + options.check_grid;
        if (fs::exists(folder))
            for (const auto& entry : fs::directory_iterator(folder))
                if (entry.path().filename().string().rfind("sweep", 0) == 0) fs::remove_all(entry.path());
        Results results = read_cell_results(folder);
        for (const auto& point : grid_points(setup, grid_probes(grid)))
            if (!results.count(point.key()))
                throw std::runtime_error(fmt::format("{}: no result for grid point {}; run huceff char first", folder, point.key()));

        std::vector<Point> sweep;
        for (const auto& point : grid_points(setup, refinement_probes(grid, sweep_density)))
            if (!results.count(point.key())) sweep.push_back(point);
        int failed = 0;
        for (const auto& report : run(chunk_jobs(options.check_grid, folder, "sweep", sweep, devices.at(options.check_grid)))) {
            results.insert(report.results.begin(), report.results.end());
            failed += int(report.failed.size());
        }
        if (failed) {
            std::cerr << fmt::format("huceff char: {} sweep points failed\n", failed);
            return 1;
        }

        auto misses = judge_cell(setup, grid, results);
        std::cout << fmt::format("[char] refinement sweep of {}: {} probes, {} misses over 1 % and 0.5 ps (index budget {} points per axis)\n",
                                 options.check_grid, sweep.size(), misses.size(), points_per_axis);
        std::sort(misses.begin(), misses.end(), [](const Miss& a, const Miss& b) { return a.excess > b.excess; });
        for (size_t i = 0; i < misses.size() && i < 20; ++i)
            std::cout << fmt::format("[char]   {} axis {} at {}: simulated {:.6g}, interpolated {:.6g}\n", misses[i].table,
                                     misses[i].axis == 0 ? "slew" : "load", format_value(misses[i].at), misses[i].simulated,
                                     misses[i].interpolated);
        // Any probe beyond the specification's arc limit fails, whatever the index budget
        Tolerance limit = specification_limit(options.limits, setup.time_unit);
        int beyond = 0;
        double worst_share = 0;
        for (const auto& miss : misses) {
            double allowed = std::max(limit.percent / 100 * std::fabs(miss.simulated), limit.absolute);
            double share = std::fabs(miss.interpolated - miss.simulated) / allowed;
            worst_share = std::max(worst_share, share);
            if (share > 1) {
                ++beyond;
                std::cout << fmt::format("[char]   beyond the specification's {} % or {} ps: {} at {}\n", limit.percent,
                                         limit.absolute * setup.time_unit / 1e-12, miss.table, format_value(miss.at));
            }
        }
        std::cout << fmt::format("[char] largest miss is {:.2f} of the specification's arc limit\n", worst_share);

        Grid refined = refine_grid(grid, misses, twin_grid(kit, setup.cell.twin), points_per_axis);
        bool adds = refined.slews != grid.slews || refined.loads != grid.loads;
        std::cout << fmt::format("[char] refinement of {} {}\n", options.check_grid,
                                 adds ? "would add an index point: the committed grid is not the refined one"
                                      : "would add no index point");
        return adds || beyond ? 1 : 0;
    }

    // Simulation, or the results kept from the last run
    std::map<std::string, Results> results;
    std::map<std::string, std::vector<std::string>> failures;
    std::map<std::string, std::string> unreadable;
    auto collect = [&](const std::vector<JobReport>& reports) {
        for (const auto& report : reports) {
            results[report.cell].insert(report.results.begin(), report.results.end());
            auto& list = failures[report.cell];
            list.insert(list.end(), report.failed.begin(), report.failed.end());
        }
    };
    if (options.write_only) {
        for (const auto& cell : cells) {
            try {
                results[cell.name] = read_cell_results(corner_folder + "/" + cell.name);
            } catch (const std::exception& e) {
                unreadable[cell.name] = e.what();
            }
        }
    } else if (!options.refine) {
        std::vector<Job> jobs;
        for (const auto& cell : cells) {
            std::string folder = corner_folder + "/" + cell.name;
            fs::remove_all(folder);
            auto points = grid_points(setups[cell.name], grid_probes(cell_grids[cell.name]));
            auto cell_jobs = chunk_jobs(cell.name, folder, "j", points, devices.at(cell.name));
            jobs.insert(jobs.end(), cell_jobs.begin(), cell_jobs.end());
        }
        collect(run(jobs));
    } else {
        // Refinement rounds: grid, sweeps and centres, judged on the written tables
        for (const auto& cell : cells) fs::remove_all(corner_folder + "/" + cell.name);
        std::set<std::string> growing;
        for (const auto& cell : cells) growing.insert(cell.name);

        for (int round = 1; round <= refinement_rounds && !growing.empty(); ++round) {
            std::vector<Job> jobs;
            for (const auto& name : growing) {
                auto probes = grid_probes(cell_grids[name]);
                auto sweep = refinement_probes(cell_grids[name], sweep_density);
                probes.insert(probes.end(), sweep.begin(), sweep.end());
                std::vector<Point> points;
                std::set<std::string> keys;
                for (const auto& point : grid_points(setups[name], probes))
                    if (!results[name].count(point.key()) && keys.insert(point.key()).second) points.push_back(point);
                auto cell_jobs = chunk_jobs(name, corner_folder + "/" + name, fmt::format("r{}j", round), points, devices.at(name));
                jobs.insert(jobs.end(), cell_jobs.begin(), cell_jobs.end());
            }
            collect(run(jobs));

            std::set<std::string> next;
            for (const auto& name : growing) {
                if (!failures[name].empty()) continue;
                auto misses = judge_cell(setups[name], cell_grids[name], results[name]);
                Grid refined = refine_grid(cell_grids[name], misses, twin_grid(kit, setups[name].cell.twin), points_per_axis);
                double worst = 0;
                for (const auto& miss : misses) worst = std::max(worst, miss.excess);
                std::cout << fmt::format("[char] refinement round {} of {}: {} misses, worst {:.2f} times the allowed error, index {}x{} -> {}x{}\n",
                                         round, name, misses.size(), worst, cell_grids[name].slews.size(), cell_grids[name].loads.size(),
                                         refined.slews.size(), refined.loads.size());
                if (refined.slews != cell_grids[name].slews || refined.loads != cell_grids[name].loads) next.insert(name);
                cell_grids[name] = refined;
            }
            growing = next;
        }

        // The final grid still needs its own points
        std::vector<Job> jobs;
        for (const auto& cell : cells) {
            std::vector<Point> points;
            for (const auto& point : grid_points(setups[cell.name], grid_probes(cell_grids[cell.name])))
                if (!results[cell.name].count(point.key())) points.push_back(point);
            auto cell_jobs = chunk_jobs(cell.name, corner_folder + "/" + cell.name, "final", points, devices.at(cell.name));
            jobs.insert(jobs.end(), cell_jobs.begin(), cell_jobs.end());
        }
        collect(run(jobs));

        auto all = fs::exists(options.grids) ? read_grids(options.grids, options.corner) : std::map<std::string, Grid>{};
        for (const auto& cell : cells) all[cell.name] = cell_grids[cell.name];
        write_grids(options.grids, options.corner, all, "huceff char --refine");
        std::cout << fmt::format("[char] wrote {}\n", options.grids);
    }

    // Liberty to staging, then the twin gate
    auto pending = fs::exists(options.pending) ? checks::read_pending(options.pending) : std::vector<checks::PendingRow>{};
    std::string staging = corner_folder + "/staging";
    std::string library_folder = options.lib_dir + "/" + options.corner;
    fs::create_directories(staging);
    fs::create_directories(library_folder);

    int status = 0;
    std::vector<TwinResult> twins;
    for (const auto& cell : cells) {
        std::string staged = staging + "/" + cell.name + ".lib";
        std::string target = library_folder + "/" + cell.name + ".lib";
        fs::remove(staged);
        bool listed = checks::lists_cell_absent(pending, cell.name, options.corner);

        std::string reason = unreadable.count(cell.name) ? "results unreadable: " + unreadable[cell.name] : "";
        const Grid& grid = cell_grids[cell.name];
        std::vector<std::string> missing = failures[cell.name];
        if (options.write_only)
            for (const auto& point : grid_points(setups[cell.name], grid_probes(grid)))
                if (!results[cell.name].count(point.key())) missing.push_back(point.key());
        if (reason.empty() && !missing.empty()) {
            reason = fmt::format("{} points have no result", missing.size());
        } else if (reason.empty()) {
            auto library = build_cell_library(setups[cell.name], grid, results[cell.name], kit::lef_area_um2(lef, cell.twin), cell.twin);
            liberty::write_library(library, staged);
            liberty::Library written = liberty::read_library(staged);
            TwinResult twin = compare_with_twin(written.cells.front(), kit, cell.twin);
            twins.push_back(twin);
            if (!twin.pass) reason = fmt::format("twin median {:.1f} % over {:.0f} %", twin.median_pct, twin.limit_pct);
        }

        if (reason.empty()) {
            // The staged file stays for huceff twin; the library gets a copy, renamed into place
            fs::copy_file(staged, target + ".tmp", fs::copy_options::overwrite_existing);
            fs::rename(target + ".tmp", target);
            std::cout << fmt::format("[char] {} written to {}\n", cell.name, target);
            continue;
        }
        fs::remove(target);
        std::cerr << fmt::format("huceff char: {} not written: {}{}\n", cell.name, reason,
                                 listed ? " (listed as not present in the pending list)" : "");
        if (!listed || unreadable.count(cell.name)) status = 1;
    }

    for (const auto& twin : twins)
        std::cout << fmt::format("[char] twin median {} against {}: {:.2f} % over {} entries\n", twin.cell, twin.twin,
                                 twin.median_pct, twin.entries);

    // Costs
    for (const auto& [cell, list] : costs) {
        auto sorted = list;
        std::sort(sorted.begin(), sorted.end());
        if (sorted.empty()) continue;
        std::string jobs;
        for (const auto& [name, seconds] : job_seconds[cell]) jobs += fmt::format(" {}={:.1f}s", name, seconds);
        std::cout << fmt::format("[char] cost {}: median {:.3f} s, largest {:.3f} s per point over {} points; jobs{}\n", cell,
                                 median(sorted), sorted.back(), sorted.size(), jobs);
    }
    if (!loads.empty()) std::cout << fmt::format("[char] model load: median {:.1f} s over {} jobs\n", median(loads), loads.size());
    std::cout << fmt::format("[char] wall time {:.1f} s with {} workers\n",
                             std::chrono::duration<double>(Clock::now() - run_start).count(), options.workers);
    return status;
}

}  // namespace huceff::characterise
