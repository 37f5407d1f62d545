// Liberty function parser, and the states a when condition holds in
#include "liberty/function.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace huceff::liberty {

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
        Function::Node node{kind, false, -1, left, right};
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

    // A postfix ' may follow blanks, as the reader's name check lets it
    int parse_unary() {
        if (peek() == '!') {
            ++position_;
            return add(Kind::Not, parse_unary());
        }
        int operand = parse_primary();
        while (peek() == '\'') {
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

        // Pin name, with an optional bus bit or range
        if (starts_name(next)) {
            size_t start = position_;
            while (!at_end() && (std::isalnum(static_cast<unsigned char>(text_[position_])) ||
                                 text_[position_] == '_'))
                ++position_;
            if (!at_end() && text_[position_] == '[') {
                size_t open = position_++;
                while (!at_end() && (std::isdigit(static_cast<unsigned char>(text_[position_])) ||
                                     text_[position_] == ':'))
                    ++position_;
                if (at_end() || text_[position_] != ']' || position_ == open + 1)
                    fail_at("malformed bus index", open);
                ++position_;
            }
            std::string name = text_.substr(start, position_ - start);
            auto& pins = function_.pins_;
            auto found = std::find(pins.begin(), pins.end(), name);
            int node = add(Kind::Pin);
            function_.nodes_[node].pin = static_cast<int>(found - pins.begin());
            if (found == pins.end())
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
        auto found = levels.find(pins_[node.pin]);
        if (found == levels.end())
            throw std::runtime_error("function \"" + text_ + "\": no level for pin " + pins_[node.pin]);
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

// Levels of one pin over the 64 assignments of a word, for the pins of the lowest six bits
constexpr std::uint64_t low_pin_words[6] = {
    0xAAAAAAAAAAAAAAAAull, 0xCCCCCCCCCCCCCCCCull, 0xF0F0F0F0F0F0F0F0ull,
    0xFF00FF00FF00FF00ull, 0xFFFF0000FFFF0000ull, 0xFFFFFFFF00000000ull,
};

std::size_t word_count(std::size_t pin_count) {
    return pin_count <= 6 ? 1 : std::size_t(1) << (pin_count - 6);
}

// Levels of pin `shift` in word w of the assignments, low for a negative shift
std::uint64_t pin_word(int shift, std::size_t w) {
    if (shift < 0)
        return 0;
    if (shift < 6)
        return low_pin_words[shift];
    return ((w >> (shift - 6)) & 1) ? ~0ull : 0ull;
}

// True when the value changes with pin `shift` at some assignment
bool depends_on(const std::vector<std::uint64_t>& values, std::size_t shift) {
    if (shift < 6) {
        for (std::uint64_t word : values)
            if ((word ^ (word >> (1u << shift))) & ~low_pin_words[shift])
                return true;
        return false;
    }
    const std::size_t stride = std::size_t(1) << (shift - 6);
    for (std::size_t w = 0; w < values.size(); ++w)
        if (!(w & stride) && values[w] != values[w + stride])
            return true;
    return false;
}

}  // namespace

// Words of every node from the leaves up. Assignments past 2^count in a single word are kept low,
// so that inverted words compare equal.
std::vector<std::uint64_t> Function::truth_table(const std::vector<int>& shifts, std::size_t count) const {
    const bool fits = shifts.size() == pins_.size() && count <= maximum_enumerated_pins &&
                      std::all_of(shifts.begin(), shifts.end(), [&](int shift) { return shift < static_cast<int>(count); });
    if (!fits)
        throw std::runtime_error("function \"" + text_ + "\": its " + std::to_string(pins_.size()) +
                                 " pins do not fit the given shifts of " + std::to_string(count) + " pins");
    const std::size_t width = word_count(count);
    const std::uint64_t used = count >= 6 ? ~0ull : (1ull << (1u << count)) - 1;
    std::vector<std::uint64_t> words(nodes_.size() * width);
    for (std::size_t index = 0; index < nodes_.size(); ++index) {
        const Node& node = nodes_[index];
        const std::uint64_t* left = node.left < 0 ? nullptr : &words[node.left * width];
        const std::uint64_t* right = node.right < 0 ? nullptr : &words[node.right * width];
        for (std::size_t w = 0; w < width; ++w) {
            std::uint64_t word = 0;
            switch (node.kind) {
            case Kind::Constant:
                word = node.constant ? ~0ull : 0ull;
                break;
            case Kind::Pin:
                word = pin_word(shifts[node.pin], w);
                break;
            case Kind::Not:
                word = ~left[w];
                break;
            case Kind::And:
                word = left[w] & right[w];
                break;
            case Kind::Or:
                word = left[w] | right[w];
                break;
            case Kind::Xor:
                word = left[w] ^ right[w];
                break;
            }
            words[index * width + w] = word & used;
        }
    }
    const auto root = words.begin() + static_cast<std::ptrdiff_t>(root_ * width);
    return std::vector<std::uint64_t>(root, root + static_cast<std::ptrdiff_t>(width));
}

Condition::Condition(const std::string& text) {
    if (text.empty())
        return;
    present_ = true;
    const Function function(text);
    const std::vector<std::string>& named = function.pins();
    if (named.size() > maximum_enumerated_pins)
        throw std::runtime_error("condition \"" + text + "\": names " + std::to_string(named.size()) +
                                 " pins, more than the " + std::to_string(maximum_enumerated_pins) + " we compare");

    // Values over the named pins in name order
    std::vector<std::string> sorted = named;
    std::sort(sorted.begin(), sorted.end());
    auto shifts_among = [&](const std::vector<std::string>& pins) {
        std::vector<int> shifts;
        for (const auto& pin : named) {
            auto found = std::find(pins.begin(), pins.end(), pin);
            shifts.push_back(found == pins.end() ? -1 : static_cast<int>(found - pins.begin()));
        }
        return shifts;
    };
    values_ = function.truth_table(shifts_among(sorted), sorted.size());

    // Pins the value does not depend on are held low and dropped, so that A&(B|!B) equals A
    for (std::size_t shift = 0; shift < sorted.size(); ++shift)
        if (depends_on(values_, shift))
            pins_.push_back(sorted[shift]);
    if (pins_.size() < sorted.size())
        values_ = function.truth_table(shifts_among(pins_), pins_.size());
}

bool same_condition(const std::string& first, const std::string& second) {
    return Condition(first) == Condition(second);
}

}  // namespace huceff::liberty
