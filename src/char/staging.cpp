// Liberty of our cells, the twin gate and the library folder
#include "char/staging.h"

#include "char/run.h"
#include "char/twin.h"
#include "checks/pending.h"
#include "kit/kit.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <regex>
#include <stdexcept>

namespace fs = std::filesystem;

namespace huceff::characterise {

namespace {

const char* const edges[] = {"rise", "fall"};
const Results no_results;
const Leakage no_leakage;

const Result& result_at(const Results& results, const Point& point) {
    auto found = results.find(point.key());
    if (found == results.end()) throw std::runtime_error(fmt::format("no result for point {}", point.key()));
    return found->second;
}

// Watts per leakage_power_unit, e.g. "1nW"
double power_unit_watts(const std::string& unit) {
    static const std::map<std::string, double> scales = {{"1W", 1}, {"1mW", 1e-3}, {"1uW", 1e-6}, {"1nW", 1e-9}, {"1pW", 1e-12}};
    auto found = scales.find(unit);
    if (found == scales.end()) throw std::runtime_error(fmt::format("leakage_power_unit '{}' is not supported", unit));
    return found->second;
}

// Energy tables are in the capacitance unit times the voltage unit squared
double energy_unit_joules(const DeckSetup& setup) {
    if (setup.header.voltage_unit != "1V")
        throw std::runtime_error(fmt::format("voltage_unit '{}' is not supported", setup.header.voltage_unit));
    return setup.capacitance_unit;
}

double leakage_of(const Leakage& leakage, const std::string& when) {
    auto found = leakage.find(when);
    if (found == leakage.end()) throw std::runtime_error(fmt::format("no leakage for state {}", when));
    return found->second;
}

// A figure of one state's result, or for state -1 the largest over the arc's states
double largest_over_states(const Arc& arc, const std::string& output_edge, const Results& results, double slew,
                           double load, int state, const std::function<double(const Point&, const Result&)>& figure) {
    if (arc.states.empty() || state >= int(arc.states.size()))
        throw std::runtime_error(fmt::format("{} to {}: no side state {}", arc.related_pin, arc.output_pin, state));
    double value = -INFINITY;
    for (int s = 0; s < int(arc.states.size()); ++s) {
        if (state >= 0 && s != state) continue;
        Point point{arc.related_pin, arc.output_pin, output_edge, s, slew, load};
        value = std::max(value, figure(point, result_at(results, point)));
    }
    return value;
}

}  // namespace

double internal_energy(const DeckSetup& setup, const Arc& arc, const Point& point, const Result& result,
                       const Leakage& leakage) {
    const SideState& state = arc.states.at(size_t(point.state));
    bool output_rise = point.output_edge == "rise";
    bool input_rise = state.timing_sense == "positive_unate" ? output_rise : !output_rise;

    // States before and after the input's crossing
    std::map<std::string, bool> before = state.levels, after = state.levels;
    before[arc.related_pin] = !input_rise;
    after[arc.related_pin] = input_rise;
    double leakage_energy = leakage_of(leakage, when_text(setup.cell.inputs, before)) * result.crossing +
                            leakage_of(leakage, when_text(setup.cell.inputs, after)) * (result.stop - result.crossing);

    // The supply charges the load only on a rising output, up to where it ended
    double supply_energy = -result.supply_charge * setup.vdd;
    double load_energy = output_rise ? point.load * setup.capacitance_unit * result.final_level * setup.vdd : 0;
    return supply_energy - load_energy - leakage_energy;
}

double written_energy(const DeckSetup& setup, const Arc& arc, const std::string& output_edge, const Results& results,
                      const Leakage& leakage, double slew, double load, int state) {
    auto energy = [&](const Point& point, const Result& result) { return internal_energy(setup, arc, point, result, leakage); };
    return largest_over_states(arc, output_edge, results, slew, load, state, energy) / energy_unit_joules(setup);
}

double written_value(const Arc& arc, const std::string& output_edge, bool delay, const Results& results, double slew,
                     double load, int state) {
    auto figure = [&](const Point&, const Result& result) { return delay ? result.delay : result.slew; };
    return largest_over_states(arc, output_edge, results, slew, load, state, figure);
}

std::vector<int> written_states(const Arc& arc) {
    std::vector<int> states;
    if (arc.states.size() > 1)
        for (int s = 0; s < int(arc.states.size()); ++s) states.push_back(s);
    states.push_back(-1);
    return states;
}

liberty::Library build_cell_library(const DeckSetup& setup, const Grid& grid, const Results& results,
                                    const Leakage& leakage, double area_um2, const std::string& twin) {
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
    std::string energy_template = fmt::format("energy_{}", setup.cell.name);
    library.templates.push_back(
        {energy_template, true, {"input_transition_time", "total_output_net_capacitance"}, {grid.slews, grid.loads}});

    liberty::Cell cell;
    cell.name = setup.cell.name;
    cell.area = area_um2;
    cell.comments.push_back(fmt::format("area is the footprint of {} in the kit's LEF, whose device sizes this cell has", twin));
    cell.cell_footprint = footprint_of(setup.cell.name);
    cell.pg_pins = {{"VGND", "primary_ground", "VGND", "VNB"},
                    {"VNB", "pwell", "VNB"},
                    {"VPB", "nwell", "VPB"},
                    {"VPWR", "primary_power", "VPWR", "VPB"}};

    // Leakage of every input state, and their mean
    double watts = power_unit_watts(setup.header.leakage_power_unit);
    double leakage_sum = 0;
    for (const auto& state : input_states(setup.cell)) {
        double value = leakage_of(leakage, state.when) / watts;
        cell.leakage_power.push_back({state.when, value});
        leakage_sum += value;
    }
    cell.cell_leakage_power = leakage_sum / double(cell.leakage_power.size());

    // Input pins, from the input charge at the middle slew and the smallest load
    double capacitance_slew = grid.slews[grid.slews.size() / 2];
    double capacitance_load = grid.loads.front();
    for (const auto& name : setup.cell.inputs) {
        liberty::Pin pin;
        pin.name = name;
        pin.direction = "input";
        pin.related_power_pin = "VPWR";
        pin.related_ground_pin = "VGND";
        pin.max_transition = grid.slews.back();

        double rise = 0, fall = 0;
        for (const auto& arc : setup.arcs) {
            if (arc.related_pin != name) continue;
            for (const char* edge : edges)
                for (int s = 0; s < int(arc.states.size()); ++s) {
                    const auto& state = arc.states[size_t(s)];
                    bool output_rise = std::string(edge) == "rise";
                    bool input_rise = state.timing_sense == "positive_unate" ? output_rise : !output_rise;
                    const Result& result = result_at(results, {arc.related_pin, arc.output_pin, edge, s, capacitance_slew, capacitance_load});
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

    // Output pins and timing groups
    for (const auto& name : setup.cell.outputs) {
        liberty::Pin pin;
        pin.name = name;
        pin.direction = "output";
        pin.function = setup.cell.functions.at(name);
        pin.max_transition = grid.slews.back();
        pin.max_capacitance = grid.loads.back();
        pin.related_power_pin = "VPWR";
        pin.related_ground_pin = "VGND";

        for (const auto& arc : setup.arcs) {
            if (arc.output_pin != name) continue;
            for (int state : written_states(arc)) {
                liberty::TimingGroup group;
                group.related_pin = arc.related_pin;
                group.timing_type = "combinational";
                group.timing_sense = state >= 0 ? arc.states[size_t(state)].timing_sense : arc.timing_sense;
                if (state >= 0) {
                    group.when = arc.states[size_t(state)].when;
                    group.sdf_cond = arc.states[size_t(state)].sdf_cond;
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

                // Internal energy of the same state, or the largest over the states
                liberty::InternalPower power;
                power.related_pin = arc.related_pin;
                power.when = group.when;
                for (const char* edge : edges) {
                    liberty::Table table;
                    table.name = fmt::format("{}_power", edge);
                    table.template_name = energy_template;
                    table.variables = {"input_transition_time", "total_output_net_capacitance"};
                    table.indexes = {grid.slews, grid.loads};
                    for (double slew : grid.slews)
                        for (double load : grid.loads)
                            table.values.push_back(written_energy(setup, arc, edge, results, leakage, slew, load, state));
                    power.tables.push_back(table);
                }
                pin.internal_power.push_back(power);
            }
        }
        cell.pins.push_back(pin);
    }

    library.cells.push_back(cell);
    return library;
}

int stage_cells(const std::vector<CellConfig>& cells, const std::map<std::string, DeckSetup>& setups,
                const std::map<std::string, Grid>& grids, const std::map<std::string, Results>& results,
                const std::map<std::string, Leakage>& leakage, const std::map<std::string, std::string>& unreadable,
                const liberty::Library& kit, const StagingPlaces& places) {
    auto pending = fs::exists(places.pending) ? checks::read_pending(places.pending) : std::vector<checks::PendingRow>{};
    std::string staging = places.corner_folder + "/staging";
    fs::create_directories(staging);
    fs::create_directories(places.library_folder);

    int status = 0;
    std::vector<TwinResult> twins;
    for (const auto& cell : cells) {
        std::string staged = staging + "/" + cell.name + ".lib";
        std::string target = places.library_folder + "/" + cell.name + ".lib";
        fs::remove(staged);
        bool listed = checks::lists_cell_absent(pending, places.library, cell.name, places.corner);

        // Staged Liberty and the twin gate
        std::string reason;
        auto unread = unreadable.find(cell.name);
        auto found = results.find(cell.name);
        const Results& cell_results = found == results.end() ? no_results : found->second;
        auto found_leakage = leakage.find(cell.name);
        const Leakage& cell_leakage = found_leakage == leakage.end() ? no_leakage : found_leakage->second;
        size_t states = input_states(cell).size();
        const DeckSetup& setup = setups.at(cell.name);
        const Grid& grid = grids.at(cell.name);
        if (unread != unreadable.end()) {
            reason = "results unreadable: " + unread->second;
        } else if (auto missing = missing_grid_keys(setup, grid, cell_results); !missing.empty()) {
            reason = fmt::format("{} points have no result", missing.size());
        } else if (cell_leakage.size() != states) {
            reason = fmt::format("{} of {} input states have no leakage", states - cell_leakage.size(), states);
        } else {
            auto library = build_cell_library(setup, grid, cell_results, cell_leakage,
                                              kit::lef_area_um2(places.lef, cell.twin), cell.twin);
            liberty::write_library(library, staged);
            liberty::Library written = liberty::read_library(staged);
            TwinResult twin = compare_with_twin(written.cells.front(), kit, cell.twin);
            twins.push_back(twin);
            if (!twin.pass)
                reason = fmt::format("twin median {} over {}", percent_text(twin.median_pct), percent_text(twin.limit_pct));
        }

        // The staged file stays for huceff twin, so the library gets a copy renamed into place
        if (reason.empty()) {
            fs::copy_file(staged, target + ".tmp", fs::copy_options::overwrite_existing);
            fs::rename(target + ".tmp", target);
            std::cout << fmt::format("[char] {} written to {}\n", cell.name, target);
            continue;
        }
        fs::remove(target);
        std::cerr << fmt::format("huceff char: {} not written: {}{}\n", cell.name, reason,
                                 listed ? " (listed as not present in the pending list)" : "");
        if (!listed || unread != unreadable.end()) status = 1;
    }

    for (const auto& twin : twins)
        std::cout << fmt::format("[char] twin median {} against {}: {} over {} entries\n", twin.cell, twin.twin,
                                 percent_text(twin.median_pct), twin.entries);
    return status;
}

}  // namespace huceff::characterise
