// Liberty Boolean functions and when conditions
#pragma once

#include <cstddef>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace huceff::liberty {

// Conditions and arcs are worked out over every assignment of the pins, so their count stays small
constexpr std::size_t maximum_enumerated_pins = 16;

// Parsed Liberty function. Inversion binds first, then XOR, then AND, then OR.
class Function {
public:
    explicit Function(const std::string& text);  // throws std::runtime_error with text and position

    bool evaluate(const std::map<std::string, bool>& levels) const;  // throws on a pin without level

    // Value at every assignment of `count` pins, 64 to a word, the assignment's bit k the level of
    // pin k. Pin i of pins() is pin shifts[i] of the assignment, or stays low where that is negative.
    // Throws std::runtime_error on a shift past count or a count past maximum_enumerated_pins.
    std::vector<std::uint64_t> truth_table(const std::vector<int>& shifts, std::size_t count) const;
    const std::vector<std::string>& pins() const { return pins_; }  // in order of first use
    const std::string& text() const { return text_; }

private:
    enum class Kind { Constant, Pin, Not, And, Or, Xor };
    struct Node {
        Kind kind;
        bool constant = false;
        int pin = -1;  // into pins_
        int left = -1;
        int right = -1;
    };

    friend class FunctionParser;
    bool evaluate_node(int index, const std::map<std::string, bool>& levels) const;

    std::string text_;
    std::vector<Node> nodes_;  // each after its children
    int root_ = -1;
    std::vector<std::string> pins_;
};

// The states in which a when condition holds, kept as the pins it depends on in name order and its
// value at each assignment of them. Two conditions are equal when they hold in the same states,
// however written (A&B and B&A). An empty text is no condition, which equals no other.
class Condition {
public:
    // Throws std::runtime_error on a garbled text, or one naming more than maximum_enumerated_pins
    explicit Condition(const std::string& text);

    // Values first, as conditions of one arc tend to name the same pins
    bool operator==(const Condition& other) const {
        return present_ == other.present_ && values_ == other.values_ && pins_ == other.pins_;
    }
    bool operator!=(const Condition& other) const { return !(*this == other); }

private:
    bool present_ = false;
    std::vector<std::string> pins_;
    std::vector<std::uint64_t> values_;  // as Function::truth_table gives them
};

// Condition(first) == Condition(second), for callers that compare a pair once
bool same_condition(const std::string& first, const std::string& second);

}  // namespace huceff::liberty
