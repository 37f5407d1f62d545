// Grid refinement, the grid check and the probe check
#include "char/refinement.h"

#include "char/probe_sample.h"
#include "char/staging.h"
#include "nldm/lookup.h"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <iterator>
#include <set>

namespace fs = std::filesystem;

namespace huceff::characterise {

namespace {

constexpr int sweep_density = 4;

// Mesh steps per side of a grid cell in the search for a default group's largest crossing gap
constexpr int crossing_steps = 16;
constexpr int refinement_rounds = 6;
constexpr size_t points_per_axis = refinement_rounds / 2;  // each axis keeps half of the rounds

// Rounds past the budget, each adding one point at the worst probe beyond the specification's
// limit, so a wide index such as inv_x8's loads is not left failing the grid check
constexpr int limit_rounds = 2;

const char* const edges[] = {"rise", "fall"};

std::string picoseconds_text(double value, double time_unit) {
    return fmt::format("{:.3g}", value * time_unit / 1e-12);
}

const char* kind_text(ProbeKind kind) {
    switch (kind) {
    case ProbeKind::slew_sweep: return "slew sweep";
    case ProbeKind::load_sweep: return "load sweep";
    case ProbeKind::centre: return "centre";
    case ProbeKind::crossing: return "crossing";
    case ProbeKind::inside: return "inside";
    }
    return "probe";
}

std::string probe_text(const ProbeError& probe) {
    std::string kind = kind_text(probe.kind);
    if (probe.pinned) kind = "pinned " + kind;
    return fmt::format("{} {} at slew {} load {}: simulated {:.6g}, interpolated {:.6g}", probe.table, kind,
                       format_value(probe.slew), format_value(probe.load), probe.simulated, probe.interpolated);
}

void print_beyond(const LimitJudgement& judgement, const Tolerance& limit, double time_unit) {
    for (const auto& probe : judgement.beyond)
        std::cout << fmt::format("[char]   beyond the specification's {} % or {} ps: {}\n", limit.percent,
                                 picoseconds_text(limit.absolute, time_unit), probe_text(probe));
}

double worst_excess(const std::vector<Miss>& misses) {
    double worst = 0;
    for (const auto& miss : misses) worst = std::max(worst, miss.excess);
    return worst;
}

// One swept cell, true when it passes
bool judge_swept_cell(const DeckSetup& setup, const Grid& grid, const Grid& start, const Results& results,
                      const Tolerance& limit, size_t simulated, const std::vector<SampleProbe>& pinned) {
    const std::string& name = setup.cell.name;
    Tolerance tolerance = refinement_tolerance(setup.time_unit);
    auto tables = cell_probe_errors(setup, grid, results, pinned);

    // Probes over the refinement tolerance
    std::vector<std::pair<double, const ProbeError*>> over;
    size_t judged = 0;
    for (const auto& probes : tables) {
        judged += probes.size();
        for (const auto& probe : probes) {
            double share = error_share(probe.simulated, probe.interpolated, tolerance);
            if (share > 1) over.push_back({share, &probe});
        }
    }
    std::stable_sort(over.begin(), over.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
    std::cout << fmt::format("[char] refinement sweep of {}: {} points simulated, {} of {} table probes over {} % and {} ps "
                             "(index budget {} points per axis)\n",
                             name, simulated, over.size(), judged, tolerance.percent,
                             picoseconds_text(tolerance.absolute, setup.time_unit), points_per_axis);
    for (size_t i = 0; i < over.size() && i < 20; ++i)
        std::cout << fmt::format("[char]   {:.2f} times the tolerance: {}\n", over[i].first, probe_text(*over[i].second));

    // Every probe against the specification's limit
    std::vector<ProbeError> all;
    for (const auto& probes : tables) all.insert(all.end(), probes.begin(), probes.end());
    LimitJudgement judgement = judge_against_limit(all, limit);
    print_beyond(judgement, limit, setup.time_unit);
    std::vector<ProbeError> crossed;
    std::copy_if(all.begin(), all.end(), std::back_inserter(crossed),
                 [](const ProbeError& probe) { return probe.kind == ProbeKind::crossing && !probe.pinned; });
    std::cout << fmt::format("[char] {} crossings of default groups in {}, the largest miss {:.2f} of the specification's arc limit\n",
                             crossed.size(), name, judge_against_limit(crossed, limit).worst_share);
    for (const auto& probe : all)
        if (probe.pinned)
            std::cout << fmt::format("[char] {:.3f} of the specification's arc limit: {}\n",
                                     judge_against_limit({probe}, limit).worst_share, probe_text(probe));
    std::cout << fmt::format("[char] largest miss of {} is {:.2f} of the specification's arc limit\n", name,
                             judgement.worst_share);

    // Refinement candidates
    Grid refined = refine_grid(grid, judge_cell(setup, grid, results, tolerance, pinned), start, points_per_axis);
    bool adds = refined.slews != grid.slews || refined.loads != grid.loads;
    std::cout << fmt::format("[char] refinement of {} {}\n", name,
                             adds ? "would add an index point: the committed grid is not the refined one"
                                  : "would add no index point");
    return judgement.beyond.empty() && !adds;
}

// Results in a cell's job folders, which must hold every grid point
Results last_run_results(const CharRun& run, const std::string& cell) {
    std::string folder = run.corner_folder + "/" + cell;
    Results results = read_cell_results(folder);
    auto missing = missing_grid_keys(run.setups.at(cell), run.grids.at(cell), results);
    if (!missing.empty())
        throw std::runtime_error(fmt::format("{}: no result for grid point {}; run huceff char first", folder, missing.front()));
    return results;
}

// Points of a sample's probes, each once
std::vector<Point> sample_points(const DeckSetup& setup, const std::vector<SampleProbe>& probes) {
    std::vector<Point> points;
    std::set<std::string> keys;
    auto tables = written_tables(setup);
    for (const auto& probe : probes)
        for (const auto& table : tables)
            if (table.name == probe.table)
                for (const auto& point : table_points(table, probe.slew, probe.load))
                    if (keys.insert(point.key()).second) points.push_back(point);
    return points;
}

// A sample's probes of every written table, the simulated value from the probe results and
// the interpolated one from the grid results
std::vector<ProbeError> sample_errors(const DeckSetup& setup, const Grid& grid, const std::vector<SampleProbe>& probes,
                                      const Results& grid_results, const Results& probe_results) {
    std::vector<ProbeError> errors;
    for (const auto& table : written_tables(setup)) {
        auto value = [&](double slew, double load) { return table_value(table, grid_results, slew, load); };
        liberty::Table values = grid_table(grid, value, table.name);
        nldm::Lookup lookup(values);
        for (const auto& probe : probes)
            if (probe.table == table.name)
                errors.push_back({probe_kind(grid, probe.slew, probe.load), probe.slew, probe.load,
                                  table_value(table, probe_results, probe.slew, probe.load),
                                  lookup.at(probe.slew, probe.load).value, table.name});
    }
    return errors;
}

// Crossings of a default group over its states, none for a table of one state
std::vector<Crossing> table_crossings(const WrittenTable& table, const Grid& grid, const Results& results) {
    if (table.state >= 0 || table.arc->states.size() < 2) return {};
    std::vector<TableValue> states;
    for (int s = 0; s < int(table.arc->states.size()); ++s)
        states.push_back([&table, &results, s](double slew, double load) {
            return written_value(*table.arc, table.edge, table.delay, results, slew, load, s);
        });
    return crossings(grid, states, crossing_steps);
}

// The pinned probes of one cell at the run's corner, each on a table the cell writes and inside its grid
std::vector<SampleProbe> pinned_of(const DeckSetup& setup, const Grid& grid, const std::vector<PinnedProbe>& pinned) {
    std::vector<SampleProbe> probes;
    auto tables = written_tables(setup);
    for (const auto& probe : pinned) {
        if (probe.corner != setup.corner || probe.cell != setup.cell.name) continue;
        if (std::none_of(tables.begin(), tables.end(), [&](const WrittenTable& table) { return table.name == probe.table; }))
            throw std::runtime_error(fmt::format("{}: {} writes no table {}", probe.place, probe.cell, probe.table));
        if (probe.slew < grid.slews.front() || probe.slew > grid.slews.back() || probe.load < grid.loads.front() ||
            probe.load > grid.loads.back())
            throw std::runtime_error(fmt::format("{}: slew {} and load {} lie outside the grid of {}", probe.place,
                                                 format_value(probe.slew), format_value(probe.load), probe.cell));
        probes.push_back({probe.table, probe.slew, probe.load, 0});
    }
    return probes;
}

}  // namespace

std::vector<WrittenTable> written_tables(const DeckSetup& setup) {
    std::vector<WrittenTable> tables;
    for (const auto& arc : setup.arcs)
        for (const char* edge : edges)
            for (bool delay : {true, false})
                for (int state : written_states(arc)) {
                    std::string name = fmt::format("{}/{} {}", arc.related_pin, arc.output_pin,
                                                   delay ? fmt::format("cell_{}", edge) : fmt::format("{}_transition", edge));
                    if (state >= 0) name += " when " + arc.states[size_t(state)].when;
                    tables.push_back({&arc, edge, delay, state, name});
                }
    return tables;
}

double table_value(const WrittenTable& table, const Results& results, double slew, double load) {
    return written_value(*table.arc, table.edge, table.delay, results, slew, load, table.state);
}

std::vector<Point> table_points(const WrittenTable& table, double slew, double load) {
    std::vector<Point> points;
    for (int s = 0; s < int(table.arc->states.size()); ++s)
        if (table.state < 0 || s == table.state)
            points.push_back({table.arc->related_pin, table.arc->output_pin, table.edge, s, slew, load});
    return points;
}

std::vector<Probe> crossing_probes(const DeckSetup& setup, const Grid& grid, const Results& results) {
    std::vector<Probe> probes;
    for (const auto& table : written_tables(setup))
        for (const auto& crossing : table_crossings(table, grid, results)) probes.push_back(crossing.at);
    return probes;
}

std::vector<std::vector<ProbeError>> cell_probe_errors(const DeckSetup& setup, const Grid& grid, const Results& results,
                                                       const std::vector<SampleProbe>& pinned) {
    std::vector<std::vector<ProbeError>> tables;
    for (const auto& table : written_tables(setup)) {
        auto value = [&](double slew, double load) { return table_value(table, results, slew, load); };
        tables.push_back(probe_errors(grid, value, sweep_density, table.name));

        // Crossings of a default group, simulated at the largest gap
        liberty::Table values = grid_table(grid, value, table.name);
        nldm::Lookup lookup(values);
        auto crossed = table_crossings(table, grid, results);
        for (const auto& crossing : crossed) {
            ProbeError probe{ProbeKind::crossing, crossing.at.slew, crossing.at.load, value(crossing.at.slew, crossing.at.load),
                             lookup.at(crossing.at.slew, crossing.at.load).value, table.name};
            probe.split_slew = crossing.split_slew;
            probe.split_load = crossing.split_load;
            probe.split_at = crossing.at;
            tables.back().push_back(probe);
        }

        // Pinned probes. One off both indexes bisects its grid cell on the splits of the cell's
        // crossing, or on both axes, as a single point tells little of where the cell bends.
        for (const auto& pin : pinned) {
            if (pin.table != table.name) continue;
            ProbeError probe{probe_kind(grid, pin.slew, pin.load), pin.slew, pin.load, value(pin.slew, pin.load),
                             lookup.at(pin.slew, pin.load).value, table.name};
            probe.pinned = true;
            if (probe.kind == ProbeKind::centre || probe.kind == ProbeKind::inside) {
                probe.kind = ProbeKind::inside;
                probe.split_slew = probe.split_load = true;
                size_t i = interval(grid.slews, pin.slew);
                size_t j = interval(grid.loads, pin.load);
                probe.split_at = cell_centre(grid, i, j);
                for (const auto& crossing : crossed)
                    if (crossing.slew_interval == i && crossing.load_interval == j) {
                        probe.kind = ProbeKind::crossing;
                        probe.split_slew = crossing.split_slew;
                        probe.split_load = crossing.split_load;
                    }
            }
            tables.back().push_back(probe);
        }
    }
    return tables;
}

std::vector<Miss> judge_cell(const DeckSetup& setup, const Grid& grid, const Results& results, const Tolerance& tolerance,
                             const std::vector<SampleProbe>& pinned) {
    std::vector<Miss> misses;
    for (const auto& probes : cell_probe_errors(setup, grid, results, pinned)) {
        auto found = refinement_misses(grid, probes, tolerance);
        misses.insert(misses.end(), found.begin(), found.end());
    }
    return misses;
}

int check_grids(const CharRun& run, const std::map<std::string, Grid>& starts, const std::string& limits_path,
                const std::string& corner, const std::string& samples_path, const std::vector<PinnedProbe>& pinned) {
    // Grid results of the last run, the sweep, crossing and pinned points they lack and the limits
    std::map<std::string, Results> results;
    std::map<std::string, std::vector<Point>> sweeps;
    std::map<std::string, std::vector<SampleProbe>> pins;
    std::map<std::string, Tolerance> limits;
    for (const auto& cell : run.cells) {
        const DeckSetup& setup = run.setups.at(cell.name);
        limits[cell.name] = specification_limit(limits_path, setup.time_unit);
        std::string folder = run.corner_folder + "/" + cell.name;
        if (fs::exists(folder))
            for (const auto& entry : fs::directory_iterator(folder))
                if (entry.path().filename().string().rfind("sweep", 0) == 0) fs::remove_all(entry.path());

        results[cell.name] = last_run_results(run, cell.name);
        const Grid& grid = run.grids.at(cell.name);
        auto probes = refinement_probes(grid, sweep_density);
        auto crossing = crossing_probes(setup, grid, results[cell.name]);
        probes.insert(probes.end(), crossing.begin(), crossing.end());
        pins[cell.name] = pinned_of(setup, grid, pinned);
        for (const auto& pin : pins[cell.name]) probes.push_back({pin.slew, pin.load});
        sweeps[cell.name] = missing_points(setup, probes, results[cell.name]);
    }

    // One job list for every cell
    simulate(run, plan_jobs(run, sweeps, "sweep"), results);

    int status = 0;
    Samples samples;
    for (const auto& cell : run.cells) {
        const DeckSetup& setup = run.setups.at(cell.name);
        const Grid& grid = run.grids.at(cell.name);
        size_t failed = 0;
        for (const auto& point : sweeps[cell.name]) failed += results[cell.name].count(point.key()) ? 0 : 1;
        if (failed) {
            std::cerr << fmt::format("huceff char: {}: {} sweep points failed\n", cell.name, failed);
            status = 1;
            continue;
        }
        if (!judge_swept_cell(setup, grid, starts.at(cell.name), results[cell.name], limits.at(cell.name),
                              sweeps[cell.name].size(), pins[cell.name]))
            status = 1;
        samples[cell.name] = draw_sample(setup, grid, results[cell.name], limits.at(cell.name));
    }

    // Probe samples of the judged cells
    if (!samples.empty()) {
        write_samples(samples_path, corner, samples, "huceff char --check-grid");
        std::cout << fmt::format("[char] wrote the probe samples of {} cells to {}\n", samples.size(), samples_path);
    }
    return status;
}

int check_probes(const CharRun& run, const std::string& limits_path, const std::string& corner,
                 const std::string& samples_path, const std::vector<PinnedProbe>& pinned) {
    Samples samples = read_samples(samples_path, corner);

    // Cells whose sample stands, their pinned probes, grid results and probe points
    int status = 0;
    std::map<std::string, Results> grid_results, probe_results;
    std::map<std::string, std::vector<Point>> points;
    std::map<std::string, std::vector<SampleProbe>> pinned_probes;
    std::map<std::string, Tolerance> limits;
    for (const auto& cell : run.cells) {
        const DeckSetup& setup = run.setups.at(cell.name);
        pinned_probes[cell.name] = pinned_of(setup, run.grids.at(cell.name), pinned);
        std::string mismatch = sample_mismatch(samples, setup, run.grids.at(cell.name), samples_path);
        if (!mismatch.empty()) {
            std::cerr << fmt::format("huceff char: {}; run huceff char --check-grid all\n", mismatch);
            status = 1;
            continue;
        }
        limits[cell.name] = specification_limit(limits_path, setup.time_unit);
        grid_results[cell.name] = last_run_results(run, cell.name);
        auto probes = samples.at(cell.name).probes;
        probes.insert(probes.end(), pinned_probes[cell.name].begin(), pinned_probes[cell.name].end());
        points[cell.name] = sample_points(setup, probes);
    }

    // Sessions in a folder of their own, so that every probe is simulated afresh and no key
    // stands twice among a cell's job folders
    CharRun probe_run = run;
    probe_run.corner_folder = run.corner_folder + "/probes";
    fs::remove_all(probe_run.corner_folder);
    simulate(probe_run, plan_jobs(probe_run, points, "p"), probe_results);

    for (const auto& [name, cell_points] : points) {
        size_t failed = 0;
        for (const auto& point : cell_points) failed += probe_results[name].count(point.key()) ? 0 : 1;
        if (failed) {
            std::cerr << fmt::format("huceff char: {}: {} probe points failed\n", name, failed);
            status = 1;
            continue;
        }

        const DeckSetup& setup = run.setups.at(name);
        const Grid& grid = run.grids.at(name);
        const CellSample& sample = samples.at(name);
        const Tolerance& limit = limits.at(name);
        LimitJudgement judgement = judge_against_limit(
            sample_errors(setup, grid, sample.probes, grid_results[name], probe_results[name]), limit);
        print_beyond(judgement, limit, setup.time_unit);
        double drawn = 0;
        for (const auto& probe : sample.probes) drawn = std::max(drawn, probe.share);
        std::cout << fmt::format("[char] largest miss of {} over its {} sample probes ({} points) is {:.3f} of the "
                                 "specification's arc limit, {:.3f} in the full check\n",
                                 name, sample.probes.size(), cell_points.size(), judgement.worst_share, drawn);
        if (!judgement.beyond.empty()) status = 1;

        // Pinned probes, each printed
        for (const auto& probe : sample_errors(setup, grid, pinned_probes[name], grid_results[name], probe_results[name])) {
            double share = judge_against_limit({probe}, limit).worst_share;
            std::cout << fmt::format("[char] pinned probe of {} {} at slew {} load {}: simulated {:.6g}, interpolated "
                                     "{:.6g}, {:.3f} of the specification's arc limit\n",
                                     name, probe.table, format_value(probe.slew), format_value(probe.load),
                                     probe.simulated, probe.interpolated, share);
            if (share > 1) status = 1;
        }
    }
    return status;
}

Refinement refine_cells(CharRun& run, std::map<std::string, Grid> starts, const std::string& grids_path,
                        const std::string& corner, const std::string& limits_path, const std::vector<PinnedProbe>& pinned) {
    std::map<std::string, Tolerance> limits;
    for (const auto& cell : run.cells) limits[cell.name] = specification_limit(limits_path, run.setups.at(cell.name).time_unit);

    Refinement refinement;
    auto& results = refinement.results;
    for (const auto& cell : run.cells) fs::remove_all(run.corner_folder + "/" + cell.name);
    std::set<std::string> growing;
    for (const auto& cell : run.cells) growing.insert(cell.name);

    // Rounds of grid, sweeps and centres, judged on the written tables, then the rounds past the budget
    std::map<std::string, int> rounds, past_budget;
    for (int round = 1; !growing.empty(); ++round) {
        std::map<std::string, std::vector<Point>> points;
        for (const auto& name : growing) {
            auto probes = grid_probes(run.grids.at(name));
            auto sweep = refinement_probes(run.grids.at(name), sweep_density);
            probes.insert(probes.end(), sweep.begin(), sweep.end());
            for (const auto& pin : pinned_of(run.setups.at(name), run.grids.at(name), pinned)) probes.push_back({pin.slew, pin.load});
            points[name] = missing_points(run.setups.at(name), probes, results[name]);
        }
        simulate(run, plan_jobs(run, points, fmt::format("r{}j", round)), results);

        // Crossings of the default groups, placed on the round's grid results
        std::map<std::string, std::vector<Point>> crossing_points;
        for (const auto& name : growing) {
            const Grid& grid = run.grids.at(name);
            if (!missing_grid_keys(run.setups.at(name), grid, results[name]).empty()) continue;
            crossing_points[name] = missing_points(run.setups.at(name), crossing_probes(run.setups.at(name), grid, results[name]), results[name]);
            points[name].insert(points[name].end(), crossing_points[name].begin(), crossing_points[name].end());
        }
        simulate(run, plan_jobs(run, crossing_points, fmt::format("r{}c", round)), results);

        std::set<std::string> next;
        for (const auto& name : growing) {
            size_t failed = 0;
            for (const auto& point : points[name]) failed += results[name].count(point.key()) ? 0 : 1;
            if (failed) {
                refinement.incomplete[name] = fmt::format("{} points failed in round {}", failed, round);
                continue;
            }

            // Within the budget against the refinement tolerance
            Grid& grid = run.grids.at(name);
            const DeckSetup& setup = run.setups.at(name);
            auto pins = pinned_of(setup, grid, pinned);
            Grid refined = grid;
            if (rounds[name] < refinement_rounds) {
                ++rounds[name];
                auto misses = judge_cell(setup, grid, results[name], refinement_tolerance(setup.time_unit), pins);
                refined = refine_grid(grid, misses, starts.at(name), points_per_axis);
                std::cout << fmt::format("[char] refinement round {} of {}: {} misses, worst {:.2f} times the allowed error, index {}x{} -> {}x{}\n",
                                         rounds[name], name, misses.size(), worst_excess(misses), grid.slews.size(),
                                         grid.loads.size(), refined.slews.size(), refined.loads.size());
            }

            // Past the budget against the specification's limit
            bool unchanged = refined.slews == grid.slews && refined.loads == grid.loads;
            auto beyond = unchanged ? judge_cell(setup, grid, results[name], limits.at(name), pins) : std::vector<Miss>{};
            if (!beyond.empty() && past_budget[name] < limit_rounds) {
                ++past_budget[name];
                refined = refine_grid(grid, beyond, starts.at(name), points_per_axis + limit_rounds);
                std::cout << fmt::format("[char] round {} past the budget of {}: {} misses beyond the specification's limit, worst {:.2f} of it, index {}x{} -> {}x{}\n",
                                         past_budget[name], name, beyond.size(), worst_excess(beyond), grid.slews.size(),
                                         grid.loads.size(), refined.slews.size(), refined.loads.size());
            } else if (!beyond.empty()) {
                std::cout << fmt::format("[char] {} still has {} misses beyond the specification's limit after {} rounds past the budget, worst {:.2f} of it\n",
                                         name, beyond.size(), limit_rounds, worst_excess(beyond));
            }
            if (refined.slews != grid.slews || refined.loads != grid.loads) next.insert(name);
            grid = refined;
        }
        growing = next;
    }

    // The final grid still needs its own points
    std::map<std::string, std::vector<Point>> points;
    for (const auto& cell : run.cells)
        points[cell.name] = missing_points(run.setups.at(cell.name), grid_probes(run.grids.at(cell.name)), results[cell.name]);
    simulate(run, plan_jobs(run, points, "final"), results);
    for (const auto& cell : run.cells) {
        size_t missing = missing_grid_keys(run.setups.at(cell.name), run.grids.at(cell.name), results[cell.name]).size();
        if (missing && !refinement.incomplete.count(cell.name))
            refinement.incomplete[cell.name] = fmt::format("{} points of the final grid failed", missing);
    }

    // Grids only from a complete refinement
    if (!refinement.incomplete.empty()) {
        for (const auto& [name, reason] : refinement.incomplete)
            std::cerr << fmt::format("huceff char: refinement of {} did not complete: {}\n", name, reason);
        std::cerr << fmt::format("huceff char: {} not written\n", grids_path);
        return refinement;
    }
    auto all = fs::exists(grids_path) ? read_grids(grids_path, corner) : std::map<std::string, Grid>{};
    for (const auto& cell : run.cells) all[cell.name] = run.grids.at(cell.name);
    write_grids(grids_path, corner, all, "huceff char --refine");
    std::cout << fmt::format("[char] wrote {}\n", grids_path);
    return refinement;
}

}  // namespace huceff::characterise
