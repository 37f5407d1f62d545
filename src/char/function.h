// Arcs and side states derived from the Liberty function of a cell
#pragma once

#include "char/cell_config.h"
#include "liberty/function.h"

#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

struct SideState {
    std::map<std::string, bool> levels;  // every input other than the related pin
    std::string timing_sense;            // positive_unate or negative_unate for this state
    std::string when;                    // Liberty when string for the state, e.g. "!B&C"
    // Initialised, so brace lists of the first three fields stay complete
    std::string sdf_cond = {};           // Verilog condition of the state, e.g. "B == 1'b0 && C == 1'b1"
};

struct Arc {
    std::string related_pin;
    std::string output_pin;
    std::string timing_sense;            // positive_unate, negative_unate or non_unate over all states
    std::vector<SideState> states;       // every assignment of the other inputs for which the output depends on the related pin
};

// Liberty when string of the levels in the order of pins, e.g. "A&!B"
std::string when_text(const std::vector<std::string>& pins, const std::map<std::string, bool>& levels);

// Arcs per output in the order of cell.inputs, by enumeration of the function.
// States count the other inputs up in binary, the first of them most significant.
std::vector<Arc> derive_arcs(const CellConfig& cell);

}  // namespace huceff::characterise
