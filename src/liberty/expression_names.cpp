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

// Moves i past a name and its optional bus bit or range, and gives the fault of a malformed one
std::string skip_name(std::string_view text, std::size_t& i) {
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
    return "";
}

std::string end_fault(bool operand_due, int depth) {
    if (operand_due)
        return "ends where an operand belongs";
    if (depth > 0)
        return "has '(' without ')'";
    return "";
}

using namespace std::string_view_literals;

const std::string_view pin_expressions[] = {"function"sv, "three_state"sv, "x_function"sv, "state_function"sv};

// Each word of a list separated by blanks, as a statetable lists its inputs and states
template <typename Visit>
void for_each_word(std::string_view list, Visit visit) {
    std::size_t start = 0;
    while (start < list.size()) {
        std::size_t end = start;
        while (end < list.size() && !is_blank(list[end]))
            ++end;
        if (end > start)
            visit(list.substr(start, end - start));
        start = end + 1;
    }
}

class ExpressionChecker {
public:
    ExpressionChecker(const Group& cell, const std::string& cell_name, std::vector<std::string>& warnings);
    void check_pin(const Group& pin) const;
    void check(const Attribute& attribute, const Group* pin, const char* holder) const;
    void check_when(const Group& group, const Group* pin) const;

private:
    std::string fault(std::string_view text) const;
    std::string condition_fault(std::string_view text, std::string_view& unknown) const;
    std::string related_pin_fault(std::string_view text) const;
    void check_arc(const Group& group, const Group& pin) const;
    std::string message(const Attribute& attribute, const Group* pin, const char* holder,
                        const std::string& problem) const;
    void report(const Attribute& attribute, const Group* pin, const char* holder, const std::string& problem) const;

    const std::string& cell_name_;
    std::vector<std::string>& warnings_;
    std::vector<std::string_view> ports_;  // pins, buses and bundles
    std::vector<std::string_view> names_;  // the ports and the states
};

// A bus bit or range is known by its bus
bool known(const std::vector<std::string_view>& names, std::string_view name) {
    if (std::find(names.begin(), names.end(), name) != names.end())
        return true;
    const std::size_t bracket = name.find('[');
    return bracket != std::string_view::npos &&
           std::find(names.begin(), names.end(), name.substr(0, bracket)) != names.end();
}

// Pins, buses, bundles and the states of ff, latch and statetable groups
ExpressionChecker::ExpressionChecker(const Group& cell, const std::string& cell_name, std::vector<std::string>& warnings)
    : cell_name_(cell_name), warnings_(warnings) {
    auto add = [](const Group& group, std::vector<std::string_view>& names) {
        for (std::string_view list : group.names)
            for_each_word(list, [&](std::string_view word) { names.push_back(word); });
    };
    for (const Group& child : cell.groups) {
        const std::string_view type = child.type;
        if (type == "pin"sv) {
            add(child, ports_);
        } else if (type == "ff"sv || type == "latch"sv || type == "statetable"sv || type == "ff_bank"sv ||
                   type == "latch_bank"sv) {
            add(child, names_);
        } else if (type == "bus"sv || type == "bundle"sv) {
            add(child, ports_);
            for (const Group& member : child.groups)
                if (member.type == "pin"sv)
                    add(member, ports_);
        }
    }
    names_.insert(names_.end(), ports_.begin(), ports_.end());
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
        if (std::string problem = skip_name(text, i); !problem.empty())
            return problem;
        const std::string_view name = text.substr(start, i - start);
        if (is_digit(name.front())) {
            if (name != "0" && name != "1")
                return "has '" + std::string(name) + "', which is neither a name nor 0 or 1" + at_character(start);
        } else if (!known(names_, name)) {
            return "names " + std::string(name) + ", which is not a pin, bus or state of the cell";
        }
        operand_due = false;
    }
    return end_fault(operand_due, depth);
}

// Operators of Verilog conditions as SDF takes them, longest first
struct ConditionOperator {
    std::string_view text;
    bool unary;
    bool binary;
};

const ConditionOperator condition_operators[] = {
    {"==="sv, false, true}, {"!=="sv, false, true}, {"=="sv, false, true}, {"!="sv, false, true},
    {"&&"sv, false, true},  {"||"sv, false, true},  {"~&"sv, true, false},  {"~|"sv, true, false},
    {"~^"sv, true, true},   {"^~"sv, true, true},   {"&"sv, true, true},    {"|"sv, true, true},
    {"^"sv, true, true},    {"!"sv, true, false},   {"~"sv, true, false},
};

const std::string_view condition_constants[] = {"0"sv,    "1"sv,    "1'b0"sv, "1'b1"sv, "1'B0"sv,
                                                "1'B1"sv, "'b0"sv,  "'b1"sv,  "'B0"sv,  "'B1"sv};

// First fault of an sdf_cond, a Verilog condition, or an empty string. As in fault, we follow only
// whether an operand is due, but here two operands in a row are an error. The first name that is no
// pin or bus of the cell goes to unknown.
std::string ExpressionChecker::condition_fault(std::string_view text, std::string_view& unknown) const {
    bool operand_due = true;
    int depth = 0;
    std::size_t i = 0;
    while (i < text.size()) {
        const char c = text[i];

        // Blanks and parentheses
        if (is_blank(c)) {
            ++i;
            continue;
        }
        if (c == '(') {
            if (!operand_due)
                return "has '(' where an operator belongs" + at_character(i);
            ++depth;
            ++i;
            continue;
        }
        if (c == ')') {
            if (operand_due)
                return "has ')' where an operand belongs" + at_character(i);
            if (--depth < 0)
                return "has ')' without '('" + at_character(i);
            ++i;
            continue;
        }

        // Operators
        const ConditionOperator* found = nullptr;
        for (const ConditionOperator& candidate : condition_operators)
            if (text.compare(i, candidate.text.size(), candidate.text) == 0) {
                found = &candidate;
                break;
            }
        if (found) {
            const std::string symbol(found->text);
            if (operand_due && !found->unary)
                return "has '" + symbol + "' where an operand belongs" + at_character(i);
            if (!operand_due && !found->binary)
                return "has '" + symbol + "' where an operator belongs" + at_character(i);
            operand_due = true;
            i += found->text.size();
            continue;
        }

        // Constant, or a name with an optional bus bit or range
        const std::size_t start = i;
        if (is_digit(c) || c == '\'') {
            while (i < text.size() && is_digit(text[i]))
                ++i;
            if (i < text.size() && text[i] == '\'') {
                ++i;
                while (i < text.size() && is_name_character(text[i]))
                    ++i;
            }
        } else if (is_name_character(c)) {
            if (std::string problem = skip_name(text, i); !problem.empty())
                return problem;
        } else {
            return std::string("has the unexpected character '") + c + "'" + at_character(i);
        }
        const std::string_view operand = text.substr(start, i - start);
        if (!operand_due)
            return "has '" + std::string(operand) + "' where an operator belongs" + at_character(start);
        if (is_digit(c) || c == '\'') {
            if (std::find(std::begin(condition_constants), std::end(condition_constants), operand) ==
                std::end(condition_constants))
                return "has '" + std::string(operand) + "', which is not 0, 1, 1'b0 or 1'b1" + at_character(start);
        } else if (unknown.empty() && !known(ports_, operand)) {
            unknown = operand;
        }
        operand_due = false;
    }
    return end_fault(operand_due, depth);
}

// related_pin lists one or more ports separated by blanks
std::string ExpressionChecker::related_pin_fault(std::string_view text) const {
    std::string problem;
    bool named = false;
    for_each_word(text, [&](std::string_view word) {
        named = true;
        if (problem.empty() && !known(ports_, word))
            problem = "names " + std::string(word) + ", which is not a pin or bus of the cell";
    });
    return named ? problem : "names no pin";
}

void ExpressionChecker::check(const Attribute& attribute, const Group* pin, const char* holder) const {
    if (attribute.values.size() != 1)
        report(attribute, pin, holder, "expects one value, found " + std::to_string(attribute.values.size()));
    else
        report(attribute, pin, holder, fault(attribute.values.front().text));
}

void ExpressionChecker::report(const Attribute& attribute, const Group* pin, const char* holder,
                               const std::string& problem) const {
    if (!problem.empty())
        throw ReadError(attribute.where, message(attribute, pin, holder, problem));
}

std::string ExpressionChecker::message(const Attribute& attribute, const Group* pin, const char* holder,
                                       const std::string& problem) const {
    std::string message;
    if (holder)
        message = std::string(holder) + " of ";
    if (pin)
        message += "pin " + (pin->names.empty() ? std::string() : pin->names.front()) + " of ";
    message += "cell " + cell_name_ + ": " + attribute.name + " ";
    if (attribute.values.size() == 1)
        message += "\"" + attribute.values.front().text + "\" ";
    return message + problem;
}

void ExpressionChecker::check_when(const Group& group, const Group* pin) const {
    for (const Attribute& attribute : group.attributes)
        if (attribute.name == "when"sv)
            check(attribute, pin, group.type.c_str());
}

// A timing group needs related_pin, or related_bus_pins as in the muxb16to1 cells of the kit's hdll
// libraries, and an internal_power group may go without either. The kit's
// hdll and hs libraries and the asap7 flops name signals of their Verilog models in sdf_cond
// (B1N for pin B1_N, adacond7), which OpenSTA reads, so such a name is only a warning.
void ExpressionChecker::check_arc(const Group& group, const Group& pin) const {
    check_when(group, &pin);
    const bool timing = group.type == "timing"sv;
    bool related = false;
    for (const Attribute& attribute : group.attributes) {
        const bool condition = timing && attribute.name == "sdf_cond"sv;
        if (attribute.name != "related_pin"sv && attribute.name != "related_bus_pins"sv && !condition)
            continue;
        related = related || !condition;
        std::string problem;
        std::string_view unknown;
        if (attribute.values.size() != 1)
            problem = "expects one value, found " + std::to_string(attribute.values.size());
        else if (condition)
            problem = condition_fault(attribute.values.front().text, unknown);
        else
            problem = related_pin_fault(attribute.values.front().text);
        report(attribute, &pin, group.type.c_str(), problem);
        if (!unknown.empty())
            warnings_.push_back(place_text(attribute.where) +
                                message(attribute, &pin, group.type.c_str(),
                                        "names " + std::string(unknown) + ", which is not a pin or bus of the cell"));
    }
    if (timing && !related)
        throw ReadError(group.where, "timing of pin " + (pin.names.empty() ? std::string() : pin.names.front()) +
                                         " of cell " + cell_name_ + " has neither related_pin nor related_bus_pins");
}

void ExpressionChecker::check_pin(const Group& pin) const {
    for (const Attribute& attribute : pin.attributes)
        if (std::find(std::begin(pin_expressions), std::end(pin_expressions), attribute.name) !=
            std::end(pin_expressions))
            check(attribute, &pin, nullptr);

    for (const Group& child : pin.groups)
        if (child.type == "timing"sv || child.type == "internal_power"sv)
            check_arc(child, pin);
}

}  // namespace

void check_expression_names(const Group& cell, const std::string& cell_name, std::vector<std::string>& warnings) {
    ExpressionChecker checker(cell, cell_name, warnings);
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
