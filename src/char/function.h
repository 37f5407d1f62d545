// Liberty boolean functions, and the arcs and side states derived from them
#pragma once

#include "char/cell_config.h"

#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

// Parsed Liberty function. Inversion binds first, then XOR, then AND, then OR.
class Function {
public:
    explicit Function(const std::string& text);  // throws std::runtime_error with text and position

    bool evaluate(const std::map<std::string, bool>& levels) const;  // throws on a pin without level
    const std::vector<std::string>& pins() const { return pins_; }  // in order of first use
    const std::string& text() const { return text_; }

private:
    enum class Kind { Constant, Pin, Not, And, Or, Xor };
    struct Node {
        Kind kind;
        bool constant = false;
        std::string pin;
        int left = -1;
        int right = -1;
    };

    friend class FunctionParser;
    bool evaluate_node(int index, const std::map<std::string, bool>& levels) const;

    std::string text_;
    std::vector<Node> nodes_;
    int root_ = -1;
    std::vector<std::string> pins_;
};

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

// Arcs per output in the order of cell.inputs, by enumeration of the function.
// States count the other inputs up in binary, the first of them most significant.
std::vector<Arc> derive_arcs(const CellConfig& cell);

// True when the two functions agree on every assignment of the pins they name
bool equivalent(const Function& first, const Function& second);

}  // namespace huceff::characterise
