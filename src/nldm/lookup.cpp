// Bilinear lookup as in the nonlinear delay model reference, section "Lookup".
// Outside the index the same formula runs on the edge interval, which is linear
// extrapolation, and the axis is flagged. A one-point axis is constant and never flagged.
#include "nldm/lookup.h"

#include <algorithm>
#include <cmath>

namespace huceff::nldm {

namespace {

// Interval of x on the index and its weight t, with t outside [0, 1] beyond the ends
struct Position {
    std::size_t low = 0;
    std::size_t high = 0;
    double t = 0;
    Extrapolation flag = Extrapolation::None;
};

Position locate(const std::vector<double>& index, double x) {
    Position position;
    const std::size_t n = index.size();
    if (n == 1)
        return position;

    // First index point above x, kept inside so the edge interval serves outside
    auto above = std::upper_bound(index.begin(), index.end(), x);
    std::size_t high = static_cast<std::size_t>(above - index.begin());
    high = std::clamp<std::size_t>(high, 1, n - 1);
    position.low = high - 1;
    position.high = high;
    position.t = (x - index[position.low]) / (index[position.high] - index[position.low]);

    if (x < index.front())
        position.flag = Extrapolation::Below;
    else if (x > index.back())
        position.flag = Extrapolation::Above;
    return position;
}

void check_argument(const liberty::Table& table, const char* what, double x) {
    if (std::isnan(x))
        throw LookupError(table.where, table.name + ": lookup at a " + what + " that is not a number");
    if (x < 0)
        throw LookupError(table.where, table.name + ": lookup at a negative " + what + " (" + liberty::number_text(x) + ")");
    if (std::isinf(x))
        throw LookupError(table.where, table.name + ": lookup at an infinite " + what);
}

// Finite entries can still overflow when extrapolated far enough
const Result& checked(const liberty::Table& table, const Result& result, double slew, double load) {
    if (!std::isfinite(result.value))
        throw LookupError(table.where, table.name + ": value at slew " + liberty::number_text(slew) + " and load " +
                                           liberty::number_text(load) + " is not finite");
    return result;
}

}  // namespace

LookupError::LookupError(const liberty::Location& where_, const std::string& message)
    : std::runtime_error(liberty::place_text(where_) + message), where(where_) {}

Quantity quantity_of(const std::string& variable) {
    if (variable == "input_net_transition")
        return Quantity::Slew;
    if (variable == "total_output_net_capacitance")
        return Quantity::Load;
    throw std::invalid_argument("variable " + variable + " is neither input_net_transition nor total_output_net_capacitance");
}

const char* name_of(Extrapolation extrapolation) {
    switch (extrapolation) {
    case Extrapolation::Below:
        return "below";
    case Extrapolation::Above:
        return "above";
    case Extrapolation::None:
        break;
    }
    return "none";
}

Lookup::Lookup(const liberty::Table& table) : table_(&table) {
    const std::string owner = table.name + " (" + table.template_name + ")";
    if (table.template_name == "scalar" && !table.variables.empty())
        throw LookupError(table.where, owner + ": a scalar table has variables");
    if (table.variables.size() > 2)
        throw LookupError(table.where, owner + ": " + std::to_string(table.variables.size()) +
                                           " variables, where a delay or slew table has at most 2");
    if (table.indexes.size() != table.variables.size())
        throw LookupError(table.where, owner + ": " + std::to_string(table.variables.size()) + " variables but " +
                                           std::to_string(table.indexes.size()) + " indexes");

    // Variables
    for (const std::string& variable : table.variables) {
        try {
            quantities_.push_back(quantity_of(variable));
        } catch (const std::invalid_argument& error) {
            throw LookupError(table.where, owner + ": " + error.what());
        }
    }
    if (quantities_.size() == 2 && quantities_[0] == quantities_[1])
        throw LookupError(table.where, owner + ": variable_1 and variable_2 are both " + table.variables[0]);

    // Indexes and value count
    std::size_t expected = 1;
    for (std::size_t axis = 0; axis < table.indexes.size(); ++axis) {
        const std::vector<double>& index = table.indexes[axis];
        const std::string name = "index_" + std::to_string(axis + 1);
        if (index.empty())
            throw LookupError(table.where, owner + ": " + name + " is empty");
        for (std::size_t i = 0; i < index.size(); ++i) {
            if (!std::isfinite(index[i]))
                throw LookupError(table.where, owner + ": " + name + " holds a number that is not finite");
            if (i > 0 && !(index[i] > index[i - 1]))
                throw LookupError(table.where, owner + ": " + name + " is not strictly increasing (" +
                                                   liberty::number_text(index[i - 1]) + " then " + liberty::number_text(index[i]) + ")");
        }
        expected *= index.size();
    }
    if (table.values.size() != expected)
        throw LookupError(table.where, owner + ": " + std::to_string(table.values.size()) + " values where the indexes give " +
                                           std::to_string(expected));
    for (double value : table.values)
        if (!std::isfinite(value))
            throw LookupError(table.where, owner + ": values hold a number that is not finite");
}

Result Lookup::at(double slew, double load) const {
    const liberty::Table& table = *table_;
    check_argument(table, "slew", slew);
    check_argument(table, "load", load);

    Result result;
    if (quantities_.empty()) {
        result.value = table.values.front();
        result.entries[0] = {0, 0, result.value, 1.0};
        result.entry_count = 1;
        return result;
    }

    // Each axis on its own variable
    auto argument = [&](std::size_t axis) { return quantities_[axis] == Quantity::Slew ? slew : load; };
    auto set_flag = [&](std::size_t axis, Extrapolation flag) {
        (quantities_[axis] == Quantity::Slew ? result.slew : result.load) = flag;
    };

    const Position row = locate(table.indexes[0], argument(0));
    set_flag(0, row.flag);

    if (quantities_.size() == 1) {
        const double v0 = table.values[row.low];
        const double v1 = table.values[row.high];
        result.entries[0] = {row.low, 0, v0, 1 - row.t};
        result.entries[1] = {row.high, 0, v1, row.t};
        result.entry_count = 2;
        result.value = v0 + row.t * (v1 - v0);
        return checked(table, result, slew, load);
    }

    const Position column = locate(table.indexes[1], argument(1));
    set_flag(1, column.flag);

    const std::size_t columns = table.indexes[1].size();
    auto value = [&](std::size_t i, std::size_t j) { return table.values[i * columns + j]; };
    const double v00 = value(row.low, column.low);
    const double v01 = value(row.low, column.high);
    const double v10 = value(row.high, column.low);
    const double v11 = value(row.high, column.high);
    const double tx = row.t;
    const double ty = column.t;

    result.entries[0] = {row.low, column.low, v00, (1 - tx) * (1 - ty)};
    result.entries[1] = {row.low, column.high, v01, (1 - tx) * ty};
    result.entries[2] = {row.high, column.low, v10, tx * (1 - ty)};
    result.entries[3] = {row.high, column.high, v11, tx * ty};
    result.entry_count = 4;
    result.value = (1 - tx) * (1 - ty) * v00 + (1 - tx) * ty * v01 + tx * (1 - ty) * v10 + tx * ty * v11;
    return checked(table, result, slew, load);
}

Result lookup(const liberty::Table& table, double slew, double load) {
    return Lookup(table).at(slew, load);
}

}  // namespace huceff::nldm
