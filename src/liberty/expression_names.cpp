// Names in the Boolean expressions of a cell
#include "liberty/expression_names.h"

#include <algorithm>
#include <iterator>
#include <string_view>
#include <vector>

namespace huceff::liberty {

namespace {

bool is_blank(char c) {
    return c == ' ' || c == '\t' || c == '\n' || c == '\r';
}

bool is_digit(char c) {
    return c >= '0' && c <= '9';
}

bool is_name_character(char c) {
    return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || c == '_' || is_digit(c);
}

bool is_operator(char c) {
    return c == '&' || c == '*' || c == '|' || c == '+' || c == '^';
}

std::string at_character(std::size_t index) {
    return " (character " + std::to_string(index + 1) + ")";
}

using namespace std::string_view_literals;

const std::string_view pin_expressions[] = {"function"sv, "three_state"sv, "x_function"sv, "state_function"sv};

class ExpressionChecker {
public:
    ExpressionChecker(const Group& cell, const std::string& cell_name);
    void check_pin(const Group& pin) const;
    void check(const Attribute& attribute, const Group* pin, const char* holder) const;
    void check_when(const Group& group, const Group* pin) const;

private:
    std::string fault(std::string_view text) const;
    bool known(std::string_view name) const;

    const std::string& cell_name_;
    std::vector<std::string_view> names_;
};

// Pins, buses, bundles and the states of ff, latch and statetable groups. A statetable lists
// its inputs and its states as names separated by blanks.
ExpressionChecker::ExpressionChecker(const Group& cell, const std::string& cell_name) : cell_name_(cell_name) {
    auto add = [&](const Group& group) {
        for (std::string_view list : group.names) {
            std::size_t start = 0;
            while (start < list.size()) {
                std::size_t end = start;
                while (end < list.size() && !is_blank(list[end]))
                    ++end;
                if (end > start)
                    names_.push_back(list.substr(start, end - start));
                start = end + 1;
            }
        }
    };
    for (const Group& child : cell.groups) {
        const std::string_view type = child.type;
        if (type == "pin"sv || type == "ff"sv || type == "latch"sv || type == "statetable"sv || type == "ff_bank"sv ||
            type == "latch_bank"sv) {
            add(child);
        } else if (type == "bus"sv || type == "bundle"sv) {
            add(child);
            for (const Group& member : child.groups)
                if (member.type == "pin"sv)
                    add(member);
        }
    }
}

// A bus bit or range is known by its bus
bool ExpressionChecker::known(std::string_view name) const {
    if (std::find(names_.begin(), names_.end(), name) != names_.end())
        return true;
    const std::size_t bracket = name.find('[');
    return bracket != std::string_view::npos &&
           std::find(names_.begin(), names_.end(), name.substr(0, bracket)) != names_.end();
}

// First fault of the text, or an empty string. Which operator binds first does not change which
// texts are well formed, so we follow only whether an operand is due. An operand right after an
// operand is an AND, so only the end and the binary and postfix operators can find one missing.
std::string ExpressionChecker::fault(std::string_view text) const {
    bool operand_due = true;
    int depth = 0;
    std::size_t i = 0;
    while (i < text.size()) {
        const char c = text[i];

        // Blanks and prefix operators
        if (is_blank(c)) {
            ++i;
            continue;
        }
        if (c == '!' || c == '(') {
            depth += c == '(';
            operand_due = true;
            ++i;
            continue;
        }

        // Postfix and binary operators
        if (c == '\'' || c == ')' || is_operator(c)) {
            if (operand_due)
                return std::string("has '") + c + "' where an operand belongs" + at_character(i);
            if (c == ')' && --depth < 0)
                return "has ')' without '('" + at_character(i);
            operand_due = is_operator(c);
            ++i;
            continue;
        }
        if (!is_name_character(c))
            return std::string("has the unexpected character '") + c + "'" + at_character(i);

        // Name with an optional bus bit or range, or a constant
        const std::size_t start = i;
        while (i < text.size() && is_name_character(text[i]))
            ++i;
        if (i < text.size() && text[i] == '[') {
            const std::size_t open = i++;
            while (i < text.size() && (is_digit(text[i]) || text[i] == ':'))
                ++i;
            if (i == text.size() || text[i] != ']' || i == open + 1)
                return "has a malformed bus index" + at_character(open);
            ++i;
        }
        const std::string_view name = text.substr(start, i - start);
        if (is_digit(name.front())) {
            if (name != "0" && name != "1")
                return "has '" + std::string(name) + "', which is neither a name nor 0 or 1" + at_character(start);
        } else if (!known(name)) {
            return "names " + std::string(name) + ", which is not a pin, bus or state of the cell";
        }
        operand_due = false;
    }

    if (operand_due)
        return "ends where an operand belongs";
    if (depth > 0)
        return "has '(' without ')'";
    return "";
}

void ExpressionChecker::check(const Attribute& attribute, const Group* pin, const char* holder) const {
    std::string problem;
    if (attribute.values.size() != 1)
        problem = "expects one value, found " + std::to_string(attribute.values.size());
    else
        problem = fault(attribute.values.front().text);
    if (problem.empty())
        return;

    std::string message;
    if (holder)
        message = std::string(holder) + " of ";
    if (pin)
        message += "pin " + (pin->names.empty() ? std::string() : pin->names.front()) + " of ";
    message += "cell " + cell_name_ + ": " + attribute.name + " ";
    if (attribute.values.size() == 1)
        message += "\"" + attribute.values.front().text + "\" ";
    throw ReadError(attribute.where, message + problem);
}

void ExpressionChecker::check_when(const Group& group, const Group* pin) const {
    for (const Attribute& attribute : group.attributes)
        if (attribute.name == "when"sv)
            check(attribute, pin, group.type.c_str());
}

void ExpressionChecker::check_pin(const Group& pin) const {
    for (const Attribute& attribute : pin.attributes)
        if (std::find(std::begin(pin_expressions), std::end(pin_expressions), attribute.name) !=
            std::end(pin_expressions))
            check(attribute, &pin, nullptr);

    for (const Group& child : pin.groups)
        if (child.type == "timing"sv || child.type == "internal_power"sv)
            check_when(child, &pin);
}

}  // namespace

void check_expression_names(const Group& cell, const std::string& cell_name) {
    ExpressionChecker checker(cell, cell_name);
    for (const Group& child : cell.groups) {
        if (child.type == "pin"sv) {
            checker.check_pin(child);
        } else if (child.type == "bus"sv || child.type == "bundle"sv) {
            for (const Group& member : child.groups)
                if (member.type == "pin"sv)
                    checker.check_pin(member);
        } else if (child.type == "leakage_power"sv) {
            checker.check_when(child, nullptr);
        }
    }
}

}  // namespace huceff::liberty
