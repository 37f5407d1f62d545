// Twin comparison
#include "char/twin.h"

#include "char/point.h"
#include "common/text.h"
#include "liberty/function.h"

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

std::string twin_group_label(const liberty::TimingGroup& group) {
    std::string label = group.timing_sense.empty() ? "no sense" : group.timing_sense;
    if (!group.when.empty())
        label += " when " + group.when;
    return label;
}

std::string our_group_label(const liberty::TimingGroup& group) {
    return group.when.empty() ? "default" : "when " + group.when;
}

std::string joined_label(const std::vector<const liberty::TimingGroup*>& groups,
                         std::string (*label)(const liberty::TimingGroup&)) {
    if (groups.size() == 1)
        return label(*groups.front());
    std::string text = "maximum of ";
    for (size_t i = 0; i < groups.size(); ++i)
        text += (i ? ", " : "") + label(*groups[i]);
    return text;
}

// Twin groups and our groups whose pointwise maxima are compared
struct Pairing {
    std::vector<const liberty::TimingGroup*> twin_groups;
    std::vector<const liberty::TimingGroup*> our_groups;
};

// Our group of a twin group's condition, which must be exactly one
const liberty::TimingGroup* condition_partner(const liberty::TimingGroup& twin,
                                              const std::vector<const liberty::TimingGroup*>& conditionals,
                                              const std::string& where, const std::string& twin_name) {
    std::string twin_group = "twin " + twin_name + " group " + twin_group_label(twin);
    std::vector<const liberty::TimingGroup*> matches;
    try {
        for (const auto* group : conditionals)
            if (liberty::same_condition(twin.when, group->when))
                matches.push_back(group);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + ": " + twin_group + ": " + error.what());
    }

    if (matches.empty()) {
        std::string ours;
        for (const auto* group : conditionals)
            ours += (ours.empty() ? "" : ", ") + group->when;
        throw std::runtime_error(where + ": " + twin_group + " matches none of our conditions (" +
                                 (ours.empty() ? "we have none" : ours) + ")");
    }
    if (matches.size() > 1)
        throw std::runtime_error(where + ": our cell has several groups of the condition of " + twin_group);
    return matches.front();
}

// Pairings of one arc, so that every twin group enters exactly once
std::vector<Pairing> pair_groups(const std::vector<const liberty::TimingGroup*>& twin_groups,
                                 const std::vector<const liberty::TimingGroup*>& our_groups,
                                 const std::string& where, const std::string& twin_name) {
    // Our default and conditional groups
    std::vector<const liberty::TimingGroup*> defaults, conditionals;
    for (const auto* group : our_groups)
        (group->when.empty() ? defaults : conditionals).push_back(group);
    if (defaults.size() > 1)
        throw std::runtime_error(where + ": our cell has several default groups");

    // Twin groups that nothing tells apart
    std::set<std::string> twin_senses;
    for (size_t i = 0; i < twin_groups.size(); ++i) {
        twin_senses.insert(twin_groups[i]->timing_sense);
        for (size_t j = 0; j < i; ++j) {
            if (twin_groups[i]->timing_sense != twin_groups[j]->timing_sense)
                continue;
            bool same = false;
            try {
                same = liberty::same_condition(twin_groups[i]->when, twin_groups[j]->when);
            } catch (const std::runtime_error& error) {
                throw std::runtime_error(where + ": twin " + twin_name + ": " + error.what());
            }
            if (same)
                throw std::runtime_error(where + ": twin has several groups of sense " + twin_groups[i]->timing_sense +
                                         " and the same condition");
        }
    }
    bool twin_split = twin_senses.size() > 1;
    bool twin_conditions = std::any_of(twin_groups.begin(), twin_groups.end(),
                                       [](const auto* group) { return !group->when.empty(); });

    // Our default group alone meets the pointwise maximum of a split twin
    if (twin_split && conditionals.empty() && !twin_conditions)
        return {{twin_groups, defaults}};

    std::vector<Pairing> pairings;
    for (const auto* twin : twin_groups) {
        Pairing pairing{{twin}, {}};

        // Equal condition where the twin has one, else our groups of the same sense or our default group
        if (!twin->when.empty()) {
            pairing.our_groups = {condition_partner(*twin, conditionals, where, twin_name)};
        } else if (twin_split) {
            for (const auto* group : conditionals)
                if (group->timing_sense == twin->timing_sense)
                    pairing.our_groups.push_back(group);
            if (pairing.our_groups.empty())
                throw std::runtime_error(where + ": our cell has no conditional group of sense " +
                                         twin->timing_sense);
        } else {
            if (defaults.empty())
                throw std::runtime_error(where + ": our cell has no default group for the twin's " +
                                         twin_group_label(*twin));
            pairing.our_groups = defaults;
        }
        pairings.push_back(pairing);
    }
    return pairings;
}

// Errors of our table at the twin's index points, with their signs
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
            errors.push_back(entry_error_pct(ours.values[our_flat], twin.values[flat]));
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

    // Every arc of ours must be one of the twin's
    for (const auto& pin : ours.pins)
        for (const auto& group : pin.timing) {
            const liberty::Pin* twin_pin = twin->find_pin(pin.name);
            bool found = twin_pin && std::any_of(twin_pin->timing.begin(), twin_pin->timing.end(),
                                                 [&](const auto& other) { return other.related_pin == group.related_pin; });
            if (!found)
                throw std::runtime_error(ours.name + ": twin " + twin_cell + " has no arc " + group.related_pin + "->" +
                                         pin.name);
        }

    std::vector<double> all_errors;
    for (const auto& twin_pin : twin->pins) {
        if (twin_pin.timing.empty())
            continue;
        const liberty::Pin* pin = ours.find_pin(twin_pin.name);
        if (!pin)
            throw std::runtime_error(ours.name + ": our cell has no pin " + twin_pin.name + " of twin " + twin_cell);

        // Related pins in the twin's order
        std::vector<std::string> related_pins;
        for (const auto& group : twin_pin.timing)
            if (std::find(related_pins.begin(), related_pins.end(), group.related_pin) == related_pins.end())
                related_pins.push_back(group.related_pin);

        for (const auto& related_pin : related_pins) {
            std::string arc = related_pin + "->" + twin_pin.name;
            std::string where = ours.name + " " + arc;

            // Groups of this arc on both sides
            std::vector<const liberty::TimingGroup*> twin_groups, our_groups;
            for (const auto& group : twin_pin.timing)
                if (group.related_pin == related_pin)
                    twin_groups.push_back(&group);
            for (const auto& group : pin->timing)
                if (group.related_pin == related_pin)
                    our_groups.push_back(&group);
            if (our_groups.empty())
                throw std::runtime_error(where + ": our cell has no timing group of the twin's arc");

            for (const auto& pairing : pair_groups(twin_groups, our_groups, where, twin_cell)) {
                std::string twin_label = joined_label(pairing.twin_groups, twin_group_label);
                std::string our_label = joined_label(pairing.our_groups, our_group_label);
                std::string pair_where = where + " (twin " + twin_label + ", ours " + our_label + ")";

                for (const auto& name : compared_tables) {
                    std::vector<const liberty::Table*> twin_tables, our_tables;
                    for (const auto* group : pairing.twin_groups) {
                        const liberty::Table* table = group->find_table(name);
                        if (!table)
                            throw std::runtime_error(pair_where + ": twin group has no " + name);
                        twin_tables.push_back(table);
                    }
                    for (const auto* group : pairing.our_groups) {
                        const liberty::Table* table = group->find_table(name);
                        if (!table)
                            throw std::runtime_error(pair_where + ": our group has no " + name);
                        our_tables.push_back(table);
                    }
                    liberty::Table twin_table, our_table;
                    try {
                        twin_table = pointwise_maximum(twin_tables);
                        our_table = pointwise_maximum(our_tables);
                    } catch (const std::runtime_error& error) {
                        throw std::runtime_error(pair_where + ": " + error.what());
                    }

                    std::vector<double> errors = table_errors(our_table, twin_table, pair_where + " " + name);
                    std::vector<double> sizes;
                    for (double error : errors)
                        sizes.push_back(std::fabs(error));
                    result.tables.push_back({arc, twin_label, our_label, name, median(sizes),
                                             static_cast<int>(errors.size()), errors});
                    all_errors.insert(all_errors.end(), sizes.begin(), sizes.end());
                }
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

std::string percent_text(double percent) {
    return fmt::format("{:.2f} %", percent);
}

std::string format_twin_line(const TwinResult& result) {
    if (!result.error.empty())
        return fmt::format("{}: error: {}", result.cell, result.error);
    std::string line = fmt::format("{}: median {} over {} entries, {}", result.cell, percent_text(result.median_pct),
                                   result.entries, result.pass ? "pass" : "FAIL");
    for (const auto& table : result.tables)
        line += fmt::format("; {} {} (twin {}, ours {}) {}", table.arc, table.table, table.twin_group,
                            table.our_group, percent_text(table.median_pct));
    return line;
}

std::string format_twin_report(const std::vector<TwinResult>& results, const std::string& corner,
                               const std::string& command_line) {
    std::string text;
    text += "# Twin comparison at " + corner + "\n\n";
    text += "This file is generated by `" + command_line + "`. Run the command again rather than editing it.\n\n";
    double limit = results.empty() ? 25.0 : results.front().limit_pct;
    text += fmt::format("Each delay and slew entry of the twin's shipped tables is compared once with our table at "
                        "the same index point. The error of an entry is (ours - twin) / twin, and a cell passes "
                        "when the median of the absolute errors over all its entries is at most {} %.\n\n", limit);
    text += "A twin group with a `when` is compared with our group of an equivalent `when`, and a cell without "
            "one is an error. A twin group without `when` that is not split by sense is compared with our default "
            "group, and a twin group split by sense with our conditional group of that sense (the pointwise maximum "
            "when we have several). Where the twin splits by sense and we have no conditional group, our default "
            "group is compared with the pointwise maximum of the twin's groups.\n\n";

    // Cells
    text += "| cell | twin | entries | median | result |\n|---|---|---|---|---|\n";
    for (const auto& result : results) {
        if (!result.error.empty())
            text += fmt::format("| {} | {} | | | error |\n", result.cell, result.twin);
        else
            text += fmt::format("| {} | {} | {} | {} | {} |\n", result.cell, result.twin, result.entries,
                                percent_text(result.median_pct), result.pass ? "pass" : "fail");
    }

    // Tables
    bool any_tables = std::any_of(results.begin(), results.end(),
                                  [](const TwinResult& result) { return !result.tables.empty(); });
    if (any_tables) {
        text += "\n## Medians per table\n\n| cell | arc | table | twin group | our group | entries | median |\n"
                "|---|---|---|---|---|---|---|\n";
        for (const auto& result : results)
            for (const auto& table : result.tables)
                text += fmt::format("| {} | {} | {} | {} | {} | {} | {} |\n", result.cell, table.arc, table.table,
                                    table.twin_group, table.our_group, table.entries,
                                    percent_text(table.median_pct));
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
