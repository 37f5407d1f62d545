// Monotonicity findings
#include "checks/monotonicity.h"

#include "char/twin.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace huceff::checks {

namespace {

const std::string slew_variable = "input_net_transition";
const std::string load_variable = "total_output_net_capacitance";
const std::vector<std::string> judged_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
constexpr double fall_limit = 1e-4;  // 0.01 %

std::string point_text(const std::optional<double>& number) {
    return number ? fmt::format("{}", *number) : "-";
}

std::string finding_row(const MonotonicityFinding& finding, const std::string& cell) {
    std::string axis = finding.axis == slew_variable ? "slew" : "load";
    return fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.4g} % |\n", cell, finding.group,
                       finding.table, axis, point_text(finding.earlier.slew), point_text(finding.earlier.load),
                       point_text(finding.later.slew), point_text(finding.later.load),
                       finding.earlier.value, finding.later.value,
                       fall_pct(finding));
}

void add_findings(std::string& text, const std::vector<MonotonicityResult>& results, bool twin) {
    const std::string header = "| cell | group | table | along | earlier slew | earlier load | later slew | later load "
                               "| earlier value | later value | fall |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    std::string rows;
    for (const auto& result : results)
        for (const auto& finding : (twin ? result.twins : result.ours).findings)
            rows += finding_row(finding, twin ? result.twin : result.cell);
    text += rows.empty() ? "None.\n" : header + rows;
}

}  // namespace

bool decreases(double earlier, double later) {
    return earlier - later > fall_limit * std::max(std::fabs(earlier), std::fabs(later));
}

double fall_pct(const MonotonicityFinding& finding) {
    double scale = std::max(std::fabs(finding.earlier.value), std::fabs(finding.later.value));
    return 100.0 * (finding.earlier.value - finding.later.value) / scale;
}

std::vector<MonotonicityFinding> table_findings(const liberty::Table& table, const std::string& cell,
                                                const std::string& group) {
    std::string where = fmt::format("{}{} {} {}", liberty::place_text(table.where), cell, group, table.name);
    auto fail = [&](const std::string& message) { throw std::runtime_error(where + ": " + message); };

    // Shape
    if (table.variables.size() != table.indexes.size())
        fail(fmt::format("{} variables for {} indexes", table.variables.size(), table.indexes.size()));
    if (table.indexes.size() > 2)
        fail(fmt::format("{} axes, not input slew and output load", table.indexes.size()));
    size_t expected = 1;
    for (const auto& index : table.indexes)
        expected *= index.size();
    if (table.values.size() != expected)
        fail(fmt::format("{} values, but the indexes give {}", table.values.size(), expected));
    for (double value : table.values)
        if (!std::isfinite(value))
            fail("holds a value that is not finite");
    if (table.indexes.empty())
        return {};

    // Axes by variable name
    std::optional<size_t> slew_axis, load_axis;
    for (size_t k = 0; k < table.variables.size(); ++k) {
        const std::string& variable = table.variables[k];
        std::optional<size_t>& axis = variable == slew_variable ? slew_axis : load_axis;
        if (variable != slew_variable && variable != load_variable)
            fail("axis " + variable + " is neither " + slew_variable + " nor " + load_variable);
        if (axis)
            fail("two axes of " + variable);
        axis = k;

        const auto& index = table.indexes[k];
        for (size_t i = 0; i < index.size(); ++i)
            if (!std::isfinite(index[i]) || (i > 0 && !(index[i] > index[i - 1])))
                fail("index of " + variable + " does not rise");
    }

    // Row-major strides
    std::vector<size_t> stride(table.indexes.size(), 1);
    if (table.indexes.size() == 2)
        stride[0] = table.indexes[1].size();
    size_t slews = slew_axis ? table.indexes[*slew_axis].size() : 1;
    size_t loads = load_axis ? table.indexes[*load_axis].size() : 1;
    auto point = [&](size_t s, size_t l) {
        TablePoint entry;
        size_t flat = 0;
        if (slew_axis) {
            entry.slew = table.indexes[*slew_axis][s];
            flat += s * stride[*slew_axis];
        }
        if (load_axis) {
            entry.load = table.indexes[*load_axis][l];
            flat += l * stride[*load_axis];
        }
        entry.value = table.values[flat];
        return entry;
    };

    // Each entry against its next neighbour along slew, then along load
    std::vector<MonotonicityFinding> findings;
    auto compare = [&](const TablePoint& earlier, const TablePoint& later, const std::string& axis) {
        if (decreases(earlier.value, later.value))
            findings.push_back({cell, group, table.name, axis, earlier, later});
    };
    for (size_t s = 0; s < slews; ++s)
        for (size_t l = 0; l < loads; ++l) {
            if (s + 1 < slews)
                compare(point(s, l), point(s + 1, l), slew_variable);
            if (l + 1 < loads)
                compare(point(s, l), point(s, l + 1), load_variable);
        }
    return findings;
}

std::string group_label(const std::string& output_pin, const liberty::TimingGroup& group) {
    return fmt::format("{}->{} {} {}", group.related_pin, output_pin,
                       group.timing_sense.empty() ? "no sense" : group.timing_sense,
                       group.when.empty() ? "default" : "when " + group.when);
}

CellMonotonicity cell_monotonicity(const liberty::Cell& cell) {
    CellMonotonicity result;
    for (const auto& pin : cell.pins)
        for (const auto& group : pin.timing)
            for (const auto& table : group.tables) {
                if (std::find(judged_tables.begin(), judged_tables.end(), table.name) == judged_tables.end())
                    continue;
                ++result.tables;
                auto findings = table_findings(table, cell.name, group_label(pin.name, group));
                result.findings.insert(result.findings.end(), findings.begin(), findings.end());
            }
    return result;
}

MonotonicityCheck check_monotonicity(const std::vector<characterise::CellConfig>& cells, const std::string& lib_dir,
                                     const std::string& kit_lib) {
    MonotonicityCheck check;

    // Kit Liberty, read once
    liberty::Library kit;
    std::string kit_error;
    try {
        kit = liberty::read_library(kit_lib);
        check.time_unit = kit.header.time_unit;
        check.capacitance_unit = liberty::number_text(kit.header.capacitive_load_scale) + " " +
                                 kit.header.capacitive_load_unit;
    } catch (const std::exception& error) {
        kit_error = std::string("kit Liberty unreadable: ") + error.what();
    }

    for (const auto& cell : cells) {
        MonotonicityResult result;
        result.cell = cell.name;
        result.twin = cell.twin;
        try {
            if (!kit_error.empty())
                throw std::runtime_error(kit_error);

            // Ours
            std::string path = lib_dir + "/" + cell.name + ".lib";
            liberty::Library ours = liberty::read_library(path);
            characterise::check_same_units(ours, kit);
            const liberty::Cell* our_cell = ours.find_cell(cell.name);
            if (!our_cell)
                throw std::runtime_error(path + ": no cell " + cell.name);
            result.ours = cell_monotonicity(*our_cell);

            // Twin
            const liberty::Cell* twin = kit.find_cell(cell.twin);
            if (!twin)
                throw std::runtime_error("twin " + cell.twin + " is not in the kit's Liberty");
            result.twins = cell_monotonicity(*twin);
        } catch (const std::exception& error) {
            result.error = error.what();
        }
        check.results.push_back(result);
    }
    return check;
}

std::string format_monotonicity_line(const MonotonicityResult& result) {
    if (!result.error.empty())
        return fmt::format("{}: monotonicity error: {}", result.cell, result.error);
    return fmt::format("{}: monotonicity findings {} in our {} tables, {} in the {} tables of twin {}", result.cell,
                       result.ours.findings.size(), result.ours.tables, result.twins.findings.size(),
                       result.twins.tables, result.twin);
}

std::string format_monotonicity_report(const MonotonicityCheck& check, const std::string& corner,
                                       const std::string& command_line) {
    std::string text;
    text += "# Monotonicity of the delay and slew tables at " + corner + "\n\n";
    text += "This file is generated by `" + command_line + "`. Run the command again rather than editing it.\n\n";
    text += "Each `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` table of our cells and of their "
            "twins is walked along the input slew and along the output load. A step to the next larger index is a "
            "finding when the value falls by more than 0.01 % of the larger magnitude of the two values, which for "
            "two positive values is 0.01 % of the earlier one. Delays at the fastest slew can be near zero or "
            "negative, and the rule holds for them unchanged. Findings are reported and fail nothing.\n\n";
    text += "Power and constraint tables are not judged. Internal energy falls with load by design, as the "
            "short-circuit current shrinks when the output moves more slowly. A constraint table is indexed by the "
            "transitions of the constrained and related pins, not by load, and a setup or hold time can fall as "
            "either transition grows.\n\n";
    if (!check.time_unit.empty())
        text += fmt::format("Slews and values are in units of {} and loads in units of {}.\n\n", check.time_unit,
                            check.capacitance_unit);

    // Cells
    text += "| cell | twin | our tables | our findings | twin tables | twin findings |\n|---|---|---|---|---|---|\n";
    for (const auto& result : check.results) {
        if (!result.error.empty())
            text += fmt::format("| {} | {} | | error | | error |\n", result.cell, result.twin);
        else
            text += fmt::format("| {} | {} | {} | {} | {} | {} |\n", result.cell, result.twin, result.ours.tables,
                                result.ours.findings.size(), result.twins.tables, result.twins.findings.size());
    }

    // Findings
    text += "\n## Findings of our tables\n\n";
    add_findings(text, check.results, false);
    text += "\n## Findings of the twins' tables\n\n";
    add_findings(text, check.results, true);

    // Errors
    bool any_errors = std::any_of(check.results.begin(), check.results.end(),
                                  [](const MonotonicityResult& result) { return !result.error.empty(); });
    if (any_errors) {
        text += "\n## Errors\n\nThese cells could not be checked, which fails huceff twin unless the pending list leaves the cell out.\n\n";
        for (const auto& result : check.results)
            if (!result.error.empty())
                text += "- " + result.cell + ": " + result.error + "\n";
    }
    return text;
}

}  // namespace huceff::checks
