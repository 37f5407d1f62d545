// Leakage of every input state at the operating point
#pragma once

#include "char/jobs.h"

#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

struct InputState {
    std::map<std::string, bool> levels;  // every input
    std::string when;  // Liberty when string, e.g. "A&!B"
    std::string bits;  // the levels in input order, e.g. "10", as the deck echoes them
};

// Every input vector, counted up in binary with the first input most significant
std::vector<InputState> input_states(const CellConfig& cell);

// Supply power in watt by the state's when string
using Leakage = std::map<std::string, double>;

// One deck over all states: the inputs set by alter, then an operating point per state
std::string render_leakage_deck(const DeckSetup& setup, const std::vector<InputState>& states);

// Reads `state BITS power` lines into values by when string. An unknown or repeated state throws. A state goes to `failed`
// when it has no line, or a power that does not read as a finite number.
Leakage parse_leakage(const std::string& log, const std::vector<InputState>& states, std::vector<std::string>& failed);

struct LeakageReport {
    Leakage values;
    std::vector<std::string> failed;  // states with no value
    std::string error;  // how the session ended, when not with status 0
    double seconds = 0;
};

// The leakage session of one cell in its own run folder, which keeps the deck, log and values
LeakageReport run_leakage(const DeckSetup& setup, const std::string& folder);

// Values kept in a run folder
void write_leakage(const std::string& path, const Leakage& leakage);
Leakage read_leakage(const std::string& path);

}  // namespace huceff::characterise
