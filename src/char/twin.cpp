// Twin comparison
#include "char/twin.h"

#include "char/function.h"
#include "char/point.h"
#include "common/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace huceff::characterise {

namespace {

const std::vector<std::string> compared_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

bool same_point(double first, double second) {
    return std::fabs(first - second) <= 1e-6 * std::max(std::fabs(first), std::fabs(second));
}

std::string arc_label(const liberty::TimingGroup& group, const std::string& output) {
    std::string label = group.related_pin + "->" + output;
    if (!group.when.empty())
        label += " when " + group.when;
    return label;
}

// Twin groups that a group of ours is compared with
std::vector<const liberty::TimingGroup*> reference_groups(const liberty::TimingGroup& ours,
                                                          const std::vector<const liberty::TimingGroup*>& candidates,
                                                          const std::string& where) {
    if (ours.when.empty())
        return candidates;

    // Same condition
    Function condition(ours.when);
    std::vector<const liberty::TimingGroup*> same_when;
    for (const auto* group : candidates)
        if (!group->when.empty() && equivalent(condition, Function(group->when)))
            same_when.push_back(group);
    if (same_when.size() == 1)
        return same_when;
    if (same_when.size() > 1)
        throw std::runtime_error(where + ": twin has several groups with this condition");

    // Same sense
    std::vector<const liberty::TimingGroup*> same_sense;
    for (const auto* group : candidates)
        if (group->timing_sense == ours.timing_sense)
            same_sense.push_back(group);
    if (same_sense.empty())
        return candidates;
    if (same_sense.size() > 1)
        throw std::runtime_error(where + ": twin has several groups of sense " + ours.timing_sense +
                                 " and none with this condition");
    return same_sense;
}

// Absolute errors of our table at the twin's index points
std::vector<double> table_errors(const liberty::Table& ours, const liberty::Table& twin, const std::string& where) {
    if (twin.indexes.empty() || twin.template_name == "scalar")
        throw std::runtime_error(where + ": twin table has no index");
    if (ours.indexes.size() != twin.indexes.size())
        throw std::runtime_error(where + ": our table has " + std::to_string(ours.indexes.size()) +
                                 " axes, the twin's " + std::to_string(twin.indexes.size()));
    if (ours.variables.size() != ours.indexes.size() || twin.variables.size() != twin.indexes.size())
        throw std::runtime_error(where + ": table variables do not match its indexes");

    // Our axis for each twin axis, by variable name
    size_t axes = twin.indexes.size();
    std::vector<size_t> our_axis(axes);
    for (size_t k = 0; k < axes; ++k) {
        auto found = std::find(ours.variables.begin(), ours.variables.end(), twin.variables[k]);
        if (found == ours.variables.end())
            throw std::runtime_error(where + ": our table has no axis " + twin.variables[k]);
        our_axis[k] = static_cast<size_t>(found - ours.variables.begin());
    }

    // Our position of each twin index point
    std::vector<std::vector<size_t>> positions(axes);
    for (size_t k = 0; k < axes; ++k) {
        const auto& our_index = ours.indexes[our_axis[k]];
        for (double point : twin.indexes[k]) {
            auto found = std::find_if(our_index.begin(), our_index.end(),
                                      [&](double value) { return same_point(value, point); });
            if (found == our_index.end())
                throw std::runtime_error(where + ": twin index_" + std::to_string(k + 1) + " point " +
                                         fmt::format("{}", point) + " is missing from ours");
            positions[k].push_back(static_cast<size_t>(found - our_index.begin()));
        }
    }

    // Row-major strides of our table
    std::vector<size_t> our_stride(axes, 1);
    for (size_t a = axes - 1; a > 0; --a)
        our_stride[a - 1] = our_stride[a] * ours.indexes[a].size();

    // Walk the twin's entries
    std::vector<double> errors;
    std::vector<size_t> counter(axes, 0);
    for (size_t flat = 0; flat < twin.values.size(); ++flat) {
        size_t our_flat = 0;
        for (size_t k = 0; k < axes; ++k)
            our_flat += positions[k][counter[k]] * our_stride[our_axis[k]];
        if (our_flat >= ours.values.size())
            throw std::runtime_error(where + ": our table has fewer values than its index");
        try {
            errors.push_back(std::fabs(entry_error_pct(ours.values[our_flat], twin.values[flat])));
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(where + ": " + error.what());
        }

        for (size_t k = axes; k-- > 0;) {
            if (++counter[k] < twin.indexes[k].size())
                break;
            counter[k] = 0;
        }
    }
    return errors;
}

}  // namespace

double entry_error_pct(double ours, double twin) {
    if (twin == 0 || !std::isfinite(twin) || !std::isfinite(ours))
        throw std::runtime_error(fmt::format("cannot take the error of {} against a twin value of {}", ours, twin));
    return 100.0 * (ours - twin) / twin;
}

liberty::Table pointwise_maximum(const std::vector<const liberty::Table*>& tables) {
    if (tables.empty())
        throw std::runtime_error("maximum of no tables");
    liberty::Table result = *tables.front();
    for (size_t t = 1; t < tables.size(); ++t) {
        const liberty::Table& table = *tables[t];
        bool same_index = table.indexes.size() == result.indexes.size() && table.variables == result.variables &&
                          table.values.size() == result.values.size();
        for (size_t k = 0; same_index && k < table.indexes.size(); ++k) {
            same_index = table.indexes[k].size() == result.indexes[k].size();
            for (size_t i = 0; same_index && i < table.indexes[k].size(); ++i)
                same_index = same_point(table.indexes[k][i], result.indexes[k][i]);
        }
        if (!same_index)
            throw std::runtime_error(table.name + " tables of one arc have different indexes");
        for (size_t i = 0; i < result.values.size(); ++i)
            result.values[i] = std::max(result.values[i], table.values[i]);
    }
    return result;
}

Grid twin_grid(const liberty::Library& kit, const std::string& twin) {
    const liberty::Cell* cell = kit.find_cell(twin);
    if (!cell) throw std::runtime_error(fmt::format("twin {} is not in the kit's Liberty", twin));

    std::set<double> slews, loads;
    for (const auto& pin : cell->pins)
        for (size_t g = 0; g < pin.timing.size(); ++g)
            for (const auto& table : pin.timing[g].tables) {
                std::string where = fmt::format("{}twin {} pin {} timing group {} (related pin {}) table {}",
                                                liberty::place_text(table.where), twin, pin.name, g + 1,
                                                pin.timing[g].related_pin, table.name);

                // Axes by variable name, in either order
                if (table.indexes.size() != 2 || table.variables.size() != 2)
                    throw std::runtime_error(fmt::format("{} has {} axes, not input slew and output load", where,
                                                         table.indexes.size()));
                auto axis_of = [&](const std::string& variable) {
                    auto found = std::find(table.variables.begin(), table.variables.end(), variable);
                    if (found == table.variables.end())
                        throw std::runtime_error(fmt::format("{} has variables {} and {}, not input slew and output load",
                                                             where, table.variables[0], table.variables[1]));
                    return static_cast<size_t>(found - table.variables.begin());
                };
                size_t slew_axis = axis_of("input_net_transition");
                size_t load_axis = axis_of("total_output_net_capacitance");

                for (double v : table.indexes[slew_axis]) slews.insert(std::stod(format_value(v)));
                for (double v : table.indexes[load_axis]) loads.insert(std::stod(format_value(v)));
            }
    if (slews.size() < 2 || loads.size() < 2) throw std::runtime_error(fmt::format("twin {} has no two-axis timing table", twin));
    return Grid{{slews.begin(), slews.end()}, {loads.begin(), loads.end()}};
}

TwinResult compare_with_twin(const liberty::Cell& ours, const liberty::Library& kit, const std::string& twin_cell,
                             double limit_pct) {
    TwinResult result;
    result.cell = ours.name;
    result.twin = twin_cell;
    result.limit_pct = limit_pct;

    const liberty::Cell* twin = kit.find_cell(twin_cell);
    if (!twin)
        throw std::runtime_error(ours.name + ": twin cell " + twin_cell + " not found in the kit's Liberty");

    std::vector<double> all_errors;
    for (const auto& pin : ours.pins) {
        if (pin.timing.empty())
            continue;
        const liberty::Pin* twin_pin = twin->find_pin(pin.name);
        if (!twin_pin)
            throw std::runtime_error(ours.name + ": twin " + twin_cell + " has no pin " + pin.name);

        for (const auto& group : pin.timing) {
            std::string label = arc_label(group, pin.name);
            std::string where = ours.name + " " + label;

            // Twin groups of the same related pin
            std::vector<const liberty::TimingGroup*> candidates;
            for (const auto& twin_group : twin_pin->timing)
                if (twin_group.related_pin == group.related_pin)
                    candidates.push_back(&twin_group);
            if (candidates.empty())
                throw std::runtime_error(where + ": twin " + twin_cell + " has no arc " + group.related_pin +
                                         "->" + pin.name);
            std::vector<const liberty::TimingGroup*> references = reference_groups(group, candidates, where);

            for (const auto& name : compared_tables) {
                const liberty::Table* our_table = group.find_table(name);
                if (!our_table)
                    throw std::runtime_error(where + ": our group has no " + name);
                std::vector<const liberty::Table*> twin_tables;
                for (const auto* reference : references) {
                    const liberty::Table* table = reference->find_table(name);
                    if (!table)
                        throw std::runtime_error(where + ": twin group has no " + name);
                    twin_tables.push_back(table);
                }
                liberty::Table twin_table;
                try {
                    twin_table = pointwise_maximum(twin_tables);
                } catch (const std::runtime_error& error) {
                    throw std::runtime_error(where + ": twin " + error.what());
                }

                std::vector<double> errors = table_errors(*our_table, twin_table, where + " " + name);
                result.tables.push_back({label, name, median(errors), static_cast<int>(errors.size())});
                all_errors.insert(all_errors.end(), errors.begin(), errors.end());
            }
        }
    }
    if (all_errors.empty())
        throw std::runtime_error(ours.name + ": no timing groups to compare");

    result.median_pct = median(all_errors);
    result.entries = static_cast<int>(all_errors.size());
    result.pass = result.median_pct <= limit_pct;
    return result;
}

void check_same_units(const liberty::Library& ours, const liberty::Library& kit) {
    const auto& our_header = ours.header;
    const auto& kit_header = kit.header;
    if (our_header.time_unit != kit_header.time_unit)
        throw std::runtime_error("time units differ: ours " + our_header.time_unit + ", kit " + kit_header.time_unit);
    if (our_header.capacitive_load_unit != kit_header.capacitive_load_unit ||
        our_header.capacitive_load_scale != kit_header.capacitive_load_scale)
        throw std::runtime_error(fmt::format("capacitive load units differ: ours {} {}, kit {} {}",
                                             our_header.capacitive_load_scale, our_header.capacitive_load_unit,
                                             kit_header.capacitive_load_scale, kit_header.capacitive_load_unit));
}

std::vector<TwinResult> compare_cells_with_twins(const std::vector<CellConfig>& cells, const std::string& lib_dir,
                                                 const std::string& kit_lib, double limit_pct) {
    // Kit Liberty, read once
    liberty::Library kit;
    std::string kit_error;
    try {
        kit = liberty::read_library(kit_lib);
    } catch (const std::exception& error) {
        kit_error = std::string("kit Liberty unreadable: ") + error.what();
    }

    std::vector<TwinResult> results;
    for (const auto& cell : cells) {
        TwinResult result;
        result.cell = cell.name;
        result.twin = cell.twin;
        result.limit_pct = limit_pct;
        try {
            if (!kit_error.empty())
                throw std::runtime_error(kit_error);
            std::string path = lib_dir + "/" + cell.name + ".lib";
            liberty::Library ours = liberty::read_library(path);
            check_same_units(ours, kit);
            const liberty::Cell* our_cell = ours.find_cell(cell.name);
            if (!our_cell)
                throw std::runtime_error(path + ": no cell " + cell.name);
            result = compare_with_twin(*our_cell, kit, cell.twin, limit_pct);
        } catch (const std::exception& error) {
            result.error = error.what();
            result.pass = false;
        }
        results.push_back(result);
    }
    return results;
}

std::string format_twin_report(const std::vector<TwinResult>& results, const std::string& corner,
                               const std::string& command_line) {
    std::string text;
    text += "# Twin comparison at " + corner + "\n\n";
    text += "This file is generated by `" + command_line + "`. Run the command again rather than editing it.\n\n";
    double limit = results.empty() ? 25.0 : results.front().limit_pct;
    text += fmt::format("Each delay and slew entry of our cells is compared with the twin's shipped table at the "
                        "twin's own index points. The error of an entry is (ours - twin) / twin, and a cell passes "
                        "when the median of the absolute errors over all its delay and slew entries is at most "
                        "{} %.\n\n", limit);

    // Cells
    text += "| cell | twin | entries | median | result |\n|---|---|---|---|---|\n";
    for (const auto& result : results) {
        if (!result.error.empty())
            text += fmt::format("| {} | {} | | | error |\n", result.cell, result.twin);
        else
            text += fmt::format("| {} | {} | {} | {:.2f} % | {} |\n", result.cell, result.twin, result.entries,
                                result.median_pct, result.pass ? "pass" : "fail");
    }

    // Tables
    bool any_tables = std::any_of(results.begin(), results.end(),
                                  [](const TwinResult& result) { return !result.tables.empty(); });
    if (any_tables) {
        text += "\n## Medians per table\n\n| cell | arc | table | entries | median |\n|---|---|---|---|---|\n";
        for (const auto& result : results)
            for (const auto& table : result.tables)
                text += fmt::format("| {} | {} | {} | {} | {:.2f} % |\n", result.cell, table.pin, table.table,
                                    table.entries, table.median_pct);
    }

    // Errors
    bool any_errors = std::any_of(results.begin(), results.end(),
                                  [](const TwinResult& result) { return !result.error.empty(); });
    if (any_errors) {
        text += "\n## Errors\n\nThese cells could not be compared and count as failed.\n\n";
        for (const auto& result : results)
            if (!result.error.empty())
                text += "- " + result.cell + ": " + result.error + "\n";
    }
    return text;
}

}  // namespace huceff::characterise
