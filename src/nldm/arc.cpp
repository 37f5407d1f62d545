// Finding the table of one timing arc in a library
#include "nldm/arc.h"

#include "liberty/function.h"

#include <sstream>
#include <stdexcept>
#include <vector>

namespace huceff::nldm {

namespace {

// related_pin may list several pins separated by blanks
bool relates_to(const liberty::TimingGroup& timing, const std::string& pin) {
    std::istringstream words(timing.related_pin);
    std::string word;
    while (words >> word)
        if (word == pin)
            return true;
    return false;
}

std::string describe(const liberty::TimingGroup& timing) {
    std::string text = timing.when.empty() ? "without when" : "when \"" + timing.when + "\"";
    if (!timing.timing_type.empty())
        text += " (" + timing.timing_type + ")";
    return text;
}

std::string listing(const std::vector<const liberty::TimingGroup*>& groups) {
    std::string text;
    for (const liberty::TimingGroup* group : groups)
        text += (text.empty() ? "" : ", ") + describe(*group);
    return text;
}

// Groups without when differ in their timing type or sense, so each is named by both and its place
std::string placed_listing(const std::vector<const liberty::TimingGroup*>& groups) {
    std::string text;
    for (const liberty::TimingGroup* group : groups)
        text += (text.empty() ? "" : ", ") + (group->timing_type.empty() ? "combinational" : group->timing_type) +
                (group->timing_sense.empty() ? "" : " " + group->timing_sense) + " at " + group->where.file + ":" +
                std::to_string(group->where.line);
    return text;
}

}  // namespace

const liberty::TimingGroup& find_timing(const liberty::Library& library, const std::string& cell_name,
                                        const std::string& from, const std::string& to,
                                        const std::optional<std::string>& when) {
    const liberty::Cell* cell = library.find_cell(cell_name);
    if (!cell)
        throw std::runtime_error("library " + library.name + " has no cell " + cell_name);
    if (!cell->find_pin(from))
        throw std::runtime_error("cell " + cell_name + " has no pin " + from);
    const liberty::Pin* pin = cell->find_pin(to);
    if (!pin)
        throw std::runtime_error("cell " + cell_name + " has no pin " + to);

    const std::string arc = "arc " + from + " to " + to + " of " + cell_name;
    std::vector<const liberty::TimingGroup*> candidates;
    for (const liberty::TimingGroup& timing : pin->timing)
        if (relates_to(timing, from))
            candidates.push_back(&timing);
    if (candidates.empty())
        throw std::runtime_error("cell " + cell_name + " has no arc from " + from + " to " + to);

    // Named condition, written in any form that holds in the same states
    if (when) {
        try {
            for (const liberty::TimingGroup* timing : candidates)
                if (liberty::same_condition(timing->when, *when))
                    return *timing;
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(arc + ": when \"" + *when + "\" cannot be compared: " + error.what());
        }
        throw std::runtime_error(arc + " has no timing group when \"" + *when + "\" (it has " + listing(candidates) + ")");
    }

    // Default group, or the only one
    std::vector<const liberty::TimingGroup*> defaults;
    for (const liberty::TimingGroup* timing : candidates)
        if (timing->when.empty())
            defaults.push_back(timing);
    if (defaults.size() == 1)
        return *defaults.front();
    if (defaults.size() > 1)
        throw std::runtime_error(arc + " has " + std::to_string(defaults.size()) + " timing groups without when (" +
                                 placed_listing(defaults) + ")");
    if (candidates.size() == 1)
        return *candidates.front();
    throw std::runtime_error(arc + " has " + std::to_string(candidates.size()) + " timing groups (" + listing(candidates) +
                             "), so name one with its when condition");
}

void check_units(const liberty::Library& library) {
    if (library.header.time_unit.empty())
        throw std::runtime_error("library " + library.name + " has no time_unit");
    if (library.header.capacitive_load_unit.empty())
        throw std::runtime_error("library " + library.name + " has no capacitive_load_unit");
}

const liberty::Table& find_table(const liberty::TimingGroup& timing, const std::string& table,
                                 const std::string& arc_name) {
    const liberty::Table* found = timing.find_table(table);
    if (!found)
        throw std::runtime_error(arc_name + " has no " + table + " table");
    return *found;
}

}  // namespace huceff::nldm
