// Liberty function parser and arc enumeration
#include "char/function.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace huceff::characterise {

// Recursive descent over the text, one precedence level per method
class FunctionParser {
public:
    explicit FunctionParser(Function& function) : function_(function), text_(function.text_) {}

    void parse() {
        skip_space();
        if (at_end())
            throw std::runtime_error("function \"" + text_ + "\": empty");
        function_.root_ = parse_or();
        skip_space();
        if (!at_end()) {
            if (text_[position_] == ')')
                fail("')' without matching '('");
            fail(std::string("unexpected character '") + text_[position_] + "'");
        }
    }

private:
    using Kind = Function::Kind;

    [[noreturn]] void fail(const std::string& message) const { fail_at(message, position_); }

    [[noreturn]] void fail_at(const std::string& message, size_t position) const {
        throw std::runtime_error("function \"" + text_ + "\": " + message + " at position " +
                                 std::to_string(position + 1));
    }

    bool at_end() const { return position_ >= text_.size(); }

    void skip_space() {
        while (!at_end() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    char peek() {
        skip_space();
        return at_end() ? '\0' : text_[position_];
    }

    static bool starts_name(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }

    static bool starts_operand(char c) {
        return starts_name(c) || c == '(' || c == '!' || c == '0' || c == '1';
    }

    int add(Kind kind, int left = -1, int right = -1) {
        Function::Node node{kind, false, {}, left, right};
        function_.nodes_.push_back(node);
        return static_cast<int>(function_.nodes_.size()) - 1;
    }

    int parse_or() {
        int left = parse_and();
        while (peek() == '|' || peek() == '+') {
            ++position_;
            left = add(Kind::Or, left, parse_and());
        }
        return left;
    }

    // Space between two operands is an AND as well
    int parse_and() {
        int left = parse_xor();
        for (;;) {
            char next = peek();
            if (next == '&' || next == '*') {
                ++position_;
                left = add(Kind::And, left, parse_xor());
            } else if (starts_operand(next)) {
                left = add(Kind::And, left, parse_xor());
            } else {
                return left;
            }
        }
    }

    int parse_xor() {
        int left = parse_unary();
        while (peek() == '^') {
            ++position_;
            left = add(Kind::Xor, left, parse_unary());
        }
        return left;
    }

    int parse_unary() {
        if (peek() == '!') {
            ++position_;
            return add(Kind::Not, parse_unary());
        }
        int operand = parse_primary();
        while (!at_end() && text_[position_] == '\'') {
            ++position_;
            operand = add(Kind::Not, operand);
        }
        return operand;
    }

    int parse_primary() {
        char next = peek();
        if (next == '\0')
            fail("operand expected, end of text found");

        // Parentheses
        if (next == '(') {
            size_t open = position_++;
            int inner = parse_or();
            char close = peek();
            if (close == '\0')
                fail_at("'(' without matching ')'", open);
            if (close != ')')
                fail(std::string("unexpected character '") + close + "'");
            ++position_;
            return inner;
        }

        // Constant
        if (next == '0' || next == '1') {
            ++position_;
            if (!at_end() && (std::isalnum(static_cast<unsigned char>(text_[position_])) ||
                              text_[position_] == '_'))
                fail("a pin name must not start with a digit");
            int node = add(Kind::Constant);
            function_.nodes_[node].constant = next == '1';
            return node;
        }

        // Pin name, with an optional bus index
        if (starts_name(next)) {
            size_t start = position_;
            while (!at_end() && (std::isalnum(static_cast<unsigned char>(text_[position_])) ||
                                 text_[position_] == '_'))
                ++position_;
            if (!at_end() && text_[position_] == '[') {
                size_t open = position_++;
                while (!at_end() && std::isdigit(static_cast<unsigned char>(text_[position_])))
                    ++position_;
                if (at_end() || text_[position_] != ']' || position_ == open + 1)
                    fail_at("malformed bus index", open);
                ++position_;
            }
            std::string name = text_.substr(start, position_ - start);
            int node = add(Kind::Pin);
            function_.nodes_[node].pin = name;
            auto& pins = function_.pins_;
            if (std::find(pins.begin(), pins.end(), name) == pins.end())
                pins.push_back(name);
            return node;
        }

        if (next == ')')
            fail("operand expected, ')' found");
        fail(std::string("unexpected character '") + next + "'");
    }

    Function& function_;
    const std::string& text_;
    size_t position_ = 0;
};

Function::Function(const std::string& text) : text_(text) {
    FunctionParser(*this).parse();
}

bool Function::evaluate(const std::map<std::string, bool>& levels) const {
    return evaluate_node(root_, levels);
}

bool Function::evaluate_node(int index, const std::map<std::string, bool>& levels) const {
    const Node& node = nodes_[index];
    switch (node.kind) {
    case Kind::Constant:
        return node.constant;
    case Kind::Pin: {
        auto found = levels.find(node.pin);
        if (found == levels.end())
            throw std::runtime_error("function \"" + text_ + "\": no level for pin " + node.pin);
        return found->second;
    }
    case Kind::Not:
        return !evaluate_node(node.left, levels);
    case Kind::And:
        return evaluate_node(node.left, levels) && evaluate_node(node.right, levels);
    case Kind::Or:
        return evaluate_node(node.left, levels) || evaluate_node(node.right, levels);
    case Kind::Xor:
        return evaluate_node(node.left, levels) != evaluate_node(node.right, levels);
    }
    return false;
}

namespace {

// Enumeration is exhaustive, so keep the pin count small
constexpr size_t maximum_pins = 16;

std::map<std::string, bool> assignment(const std::vector<std::string>& pins, unsigned long code) {
    std::map<std::string, bool> levels;
    for (size_t i = 0; i < pins.size(); ++i)
        levels[pins[i]] = (code >> (pins.size() - 1 - i)) & 1;
    return levels;
}

std::string when_text(const std::vector<std::string>& pins, const std::map<std::string, bool>& levels) {
    std::string when;
    for (const auto& pin : pins) {
        if (!when.empty())
            when += "&";
        when += (levels.at(pin) ? "" : "!") + pin;
    }
    return when;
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

std::vector<Arc> derive_arcs(const CellConfig& cell) {
    if (cell.inputs.size() > maximum_pins)
        throw std::runtime_error("cell " + cell.name + ": too many inputs to enumerate");

    std::vector<Arc> arcs;
    for (const auto& output : cell.outputs) {
        auto found = cell.functions.find(output);
        if (found == cell.functions.end())
            throw std::runtime_error("cell " + cell.name + ": output " + output + " has no function");
        Function function(found->second);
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

bool equivalent(const Function& first, const Function& second) {
    std::vector<std::string> pins = first.pins();
    for (const auto& pin : second.pins())
        if (std::find(pins.begin(), pins.end(), pin) == pins.end())
            pins.push_back(pin);
    if (pins.size() > maximum_pins)
        throw std::runtime_error("functions \"" + first.text() + "\" and \"" + second.text() +
                                 "\": too many pins to compare");

    for (unsigned long code = 0; code < (1ul << pins.size()); ++code) {
        std::map<std::string, bool> levels = assignment(pins, code);
        if (first.evaluate(levels) != second.evaluate(levels))
            return false;
    }
    return true;
}

}  // namespace huceff::characterise
