// Arc enumeration over the function of a cell
#include "char/function.h"

#include <algorithm>
#include <stdexcept>

namespace huceff::characterise {

namespace {

std::map<std::string, bool> assignment(const std::vector<std::string>& pins, unsigned long code) {
    std::map<std::string, bool> levels;
    for (size_t i = 0; i < pins.size(); ++i)
        levels[pins[i]] = (code >> (pins.size() - 1 - i)) & 1;
    return levels;
}

std::string sdf_cond_text(const std::vector<std::string>& pins, const std::map<std::string, bool>& levels) {
    std::string condition;
    for (const auto& pin : pins) {
        if (!condition.empty())
            condition += " && ";
        condition += pin + (levels.at(pin) ? " == 1'b1" : " == 1'b0");
    }
    return condition;
}

}  // namespace

std::string when_text(const std::vector<std::string>& pins, const std::map<std::string, bool>& levels) {
    std::string when;
    for (const auto& pin : pins) {
        if (!when.empty())
            when += "&";
        when += (levels.at(pin) ? "" : "!") + pin;
    }
    return when;
}

std::vector<Arc> derive_arcs(const CellConfig& cell) {
    if (cell.inputs.size() > liberty::maximum_enumerated_pins)
        throw std::runtime_error("cell " + cell.name + ": too many inputs to enumerate");

    std::vector<Arc> arcs;
    for (const auto& output : cell.outputs) {
        auto found = cell.functions.find(output);
        if (found == cell.functions.end())
            throw std::runtime_error("cell " + cell.name + ": output " + output + " has no function");
        liberty::Function function(found->second);
        for (const auto& pin : function.pins())
            if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
                throw std::runtime_error("cell " + cell.name + ": function of " + output +
                                         " names " + pin + ", which is not an input");

        for (const auto& related : cell.inputs) {
            std::vector<std::string> others;
            for (const auto& pin : cell.inputs)
                if (pin != related)
                    others.push_back(pin);

            Arc arc;
            arc.related_pin = related;
            arc.output_pin = output;
            for (unsigned long code = 0; code < (1ul << others.size()); ++code) {
                std::map<std::string, bool> levels = assignment(others, code);
                std::map<std::string, bool> all = levels;
                all[related] = false;
                bool low = function.evaluate(all);
                all[related] = true;
                bool high = function.evaluate(all);
                if (low == high)
                    continue;

                SideState state;
                state.levels = levels;
                state.timing_sense = high ? "positive_unate" : "negative_unate";
                state.when = when_text(others, levels);
                state.sdf_cond = sdf_cond_text(others, levels);
                arc.states.push_back(state);
            }
            if (arc.states.empty())
                continue;

            // Arc sense over all states
            arc.timing_sense = arc.states.front().timing_sense;
            for (const auto& state : arc.states)
                if (state.timing_sense != arc.timing_sense)
                    arc.timing_sense = "non_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

}  // namespace huceff::characterise
