// Typed library model built from the attribute tree
#include "liberty/library.h"
#include "liberty/expression_names.h"
#include "liberty/function.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <iterator>
#include <limits>
#include <optional>
#include <string_view>
#include <system_error>

namespace huceff::liberty {

namespace {

[[noreturn]] void fail(const Location& where, const std::string& message) {
    throw ReadError(where, message);
}

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v';
}

bool parse_number(std::string_view text, double& number) {
    while (!text.empty() && is_space(text.front()))
        text.remove_prefix(1);
    while (!text.empty() && is_space(text.back()))
        text.remove_suffix(1);
    if (text.size() > 1 && text.front() == '+' && text[1] != '-' && text[1] != '+')
        text.remove_prefix(1);
    if (text.empty())
        return false;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), number);
    return error == std::errc() && end == text.data() + text.size() && std::isfinite(number);
}

// Numbers of one quoted list. A number is whole only when from_chars stops at a comma, a blank or the end.
void append_numbers(const Attribute& attribute, const Value& value, std::vector<double>& numbers) {
    if (value.kind == Value::Kind::Number) {
        numbers.push_back(value.number);
        return;
    }
    if (value.kind != Value::Kind::String)
        fail(attribute.where, attribute.name + " holds '" + value.text + "' where a quoted list of numbers belongs");

    const char* p = value.text.data();
    const char* end = p + value.text.size();
    for (;;) {
        while (p != end && is_space(*p))
            ++p;
        if (p == end || *p == ',')
            fail(attribute.where, attribute.name + " has an empty entry in \"" + value.text + "\"");

        // Leading '+' as parse_number takes it
        const char* start = p;
        if (end - start > 1 && *start == '+' && start[1] != '+' && start[1] != '-')
            ++p;

        double number = 0;
        auto [stop, error] = std::from_chars(p, end, number);
        if (error != std::errc() || (stop != end && *stop != ',' && !is_space(*stop)) || !std::isfinite(number)) {
            p = start;
            while (p != end && *p != ',' && !is_space(*p))
                ++p;
            fail(attribute.where, attribute.name + " has '" + std::string(start, p) + "', which is not a number");
        }
        numbers.push_back(number);
        p = stop;

        while (p != end && is_space(*p))
            ++p;
        if (p == end)
            break;
        if (*p == ',')
            ++p;
    }
}

// Numbers of all values, gathered in a scratch list that keeps its capacity between tables
std::vector<double> numbers_of(const Attribute& attribute, std::vector<double>& scratch) {
    scratch.clear();
    for (const Value& value : attribute.values)
        append_numbers(attribute, value, scratch);
    if (scratch.empty())
        fail(attribute.where, attribute.name + " holds no numbers");
    return std::vector<double>(scratch.begin(), scratch.end());
}

const Value& single_value(const Attribute& attribute) {
    if (attribute.values.size() != 1)
        fail(attribute.where, attribute.name + " expects one value, found " + std::to_string(attribute.values.size()));
    return attribute.values.front();
}

double number_in(const Attribute& attribute, const Value& value) {
    if (value.kind == Value::Kind::Number)
        return value.number;
    double number = 0;
    if (value.kind == Value::Kind::String && parse_number(value.text, number))
        return number;
    fail(attribute.where, attribute.name + " expects a number, found '" + value.text + "'");
}

double number_of(const Attribute& attribute) {
    return number_in(attribute, single_value(attribute));
}

const std::string& text_of(const Attribute& attribute) {
    return single_value(attribute).text;
}

bool starts_with(std::string_view text, std::string_view prefix) {
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(std::string_view text, std::string_view suffix) {
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

// Index of "index_3" or "variable_3" as 3, and 0 for a name without the prefix. After the prefix a
// name must hold a number without sign or leading zero, so index_01 and index_-1 fail. Number 0 and
// a number too long for size_t give the largest size_t, so that they fail as beyond the variables.
std::size_t numbered(const Attribute& attribute, std::string_view prefix, const std::string& owner) {
    const std::string& name = attribute.name;
    if (!starts_with(name, prefix))
        return 0;
    const char* begin = name.data() + prefix.size();
    const char* end = name.data() + name.size();
    std::size_t number = 0;
    auto [stop, error] = std::from_chars(begin, end, number);
    if (begin == end || stop != end || *begin < '0' || *begin > '9' || (*begin == '0' && end - begin > 1))
        fail(attribute.where, owner + ": " + name + " is not " +
                                  (prefix == "index_" ? "an index name" : "a variable name"));
    if (error == std::errc::result_out_of_range || number == 0)
        return std::numeric_limits<std::size_t>::max();
    return number;
}

void check_increasing(const std::string& owner, const Attribute& attribute, const std::vector<double>& index) {
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            fail(attribute.where, owner + ": " + attribute.name + " is not strictly increasing (" +
                                      number_text(index[i - 1]) + " then " + number_text(index[i]) + ")");
}

// Variables of a load, such as total_output_net_capacitance and output_net_wire_cap
bool is_load(std::string_view variable) {
    return ends_with(variable, "capacitance") || ends_with(variable, "_cap");
}

// An increasing index is checked at its first point
void check_load_index(const std::string& owner, const Attribute& attribute, const std::string& variable,
                      const std::vector<double>& index) {
    if (!index.empty() && index.front() < 0 && is_load(variable))
        fail(attribute.where, owner + ": " + attribute.name + " holds a negative " + variable + " (" +
                                  number_text(index.front()) + ")");
}

template <std::size_t N>
void check_enumeration(const Attribute& attribute, const std::string& owner, const std::string& value,
                       const std::string_view (&allowed)[N]) {
    if (std::find(std::begin(allowed), std::end(allowed), value) != std::end(allowed))
        return;
    std::string list;
    for (std::string_view name : allowed)
        list += (list.empty() ? "" : ", ") + std::string(name);
    fail(attribute.where, owner + ": " + attribute.name + " " + value + " is not one of " + list);
}

const std::string_view directions[] = {"input", "output", "inout", "internal"};
const std::string_view timing_senses[] = {"positive_unate", "negative_unate", "non_unate"};
const std::string_view timing_types[] = {
    "combinational", "combinational_rise", "combinational_fall",
    "three_state_disable", "three_state_disable_rise", "three_state_disable_fall",
    "three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "hold_rising", "hold_falling", "setup_rising", "setup_falling",
    "recovery_rising", "recovery_falling", "skew_rising", "skew_falling", "removal_rising", "removal_falling",
    "min_pulse_width", "minimum_period", "max_clock_tree_path", "min_clock_tree_path",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
    "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low",
};
const std::string_view pg_types[] = {
    "primary_power", "primary_ground", "backup_power", "backup_ground", "internal_power",
    "internal_ground", "pwell", "nwell", "deeppwell", "deepnwell",
};
const std::string_view tree_types[] = {"best_case_tree", "balanced_tree", "worst_case_tree"};

const char* const timing_tables[] = {
    "cell_rise",       "cell_fall",       "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "retaining_rise",  "retaining_fall",
    "retain_rise_slew", "retain_fall_slew", "rise_propagation", "fall_propagation",
};

const char* const power_tables[] = {"rise_power", "fall_power", "power"};

template <std::size_t N>
bool listed(const char* const (&names)[N], const std::string& name) {
    for (const char* listed_name : names)
        if (name == listed_name)
            return true;
    return false;
}

// Groups that Liberty defines in certain groups only, with those groups
struct Placement {
    const char* type;
    const char* const* parents;
};

const char* const in_library[] = {"library", nullptr};
const char* const in_cell[] = {"cell", "scaled_cell", "model", nullptr};
const char* const in_cell_or_test_cell[] = {"cell", "scaled_cell", "model", "test_cell", nullptr};
const char* const in_pin_holder[] = {"cell", "scaled_cell", "model", "test_cell", "bus", "bundle", nullptr};
const char* const in_pin[] = {"pin", "bus", "bundle", nullptr};
const char* const in_timing[] = {"timing", nullptr};
const char* const in_internal_power[] = {"internal_power", nullptr};
const char* const nowhere[] = {nullptr};

const Placement placements[] = {
    {"library", nowhere},
    {"cell", in_library},
    {"scaled_cell", in_library},
    {"model", in_library},
    {"lu_table_template", in_library},
    {"power_lut_template", in_library},
    {"operating_conditions", in_library},
    {"wire_load", in_library},
    {"pg_pin", in_cell},
    {"bus", in_cell},
    {"bundle", in_cell},
    {"leakage_power", in_cell},
    {"test_cell", in_cell},
    {"ff", in_cell_or_test_cell},
    {"latch", in_cell_or_test_cell},
    {"statetable", in_cell_or_test_cell},
    {"pin", in_pin_holder},
    {"timing", in_pin},
    {"internal_power", in_pin},
    {"cell_rise", in_timing},
    {"cell_fall", in_timing},
    {"rise_transition", in_timing},
    {"fall_transition", in_timing},
    {"rise_constraint", in_timing},
    {"fall_constraint", in_timing},
    {"rise_power", in_internal_power},
    {"fall_power", in_internal_power},
};

// A group that Liberty places elsewhere fails rather than being skipped
void check_place(const Group& group, const std::string& parent) {
    for (const Placement& placement : placements) {
        if (group.type != placement.type)
            continue;
        std::string places;
        for (const char* const* holder = placement.parents; *holder; ++holder) {
            if (parent == *holder)
                return;
            places += (places.empty() ? "" : ", ") + std::string(*holder);
        }
        fail(group.where, group.type + " group inside " + parent +
                              (places.empty() ? ", where Liberty has only the top group"
                                              : ", where Liberty defines it in " + places));
    }
}

// Attributes the model reads, each set once. Others may repeat, as always_on does in a pin of the
// kit's sky130_fd_io pad libraries.
template <std::size_t N>
void check_once(const Group& group, const std::string& owner, const std::string_view (&names)[N]) {
    const std::vector<Attribute>& attributes = group.attributes;
    for (std::size_t i = 1; i < attributes.size(); ++i) {
        const std::string_view name = attributes[i].name;
        if (std::find(std::begin(names), std::end(names), name) == std::end(names))
            continue;
        for (std::size_t j = 0; j < i; ++j)
            if (attributes[j].name == name)
                fail(attributes[i].where, owner + ": " + attributes[i].name + " is set twice (first at line " +
                                              std::to_string(attributes[j].where.line) + ")");
    }
}

const std::string_view cell_items[] = {"area", "cell_footprint", "cell_leakage_power"};
const std::string_view pg_pin_items[] = {"pg_type", "voltage_name", "related_bias_pin"};
const std::string_view pin_items[] = {
    "direction",       "function",       "capacitance",       "rise_capacitance",   "fall_capacitance",
    "max_transition", "max_capacitance", "related_power_pin", "related_ground_pin",
};
const std::string_view timing_items[] = {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond"};
const std::string_view internal_power_items[] = {"related_pin", "when"};

struct NumberItem {
    const char* name;
    double Header::*field;
};

const NumberItem number_items[] = {
    {"input_threshold_pct_rise", &Header::input_threshold_pct_rise},
    {"input_threshold_pct_fall", &Header::input_threshold_pct_fall},
    {"output_threshold_pct_rise", &Header::output_threshold_pct_rise},
    {"output_threshold_pct_fall", &Header::output_threshold_pct_fall},
    {"slew_lower_threshold_pct_rise", &Header::slew_lower_threshold_pct_rise},
    {"slew_lower_threshold_pct_fall", &Header::slew_lower_threshold_pct_fall},
    {"slew_upper_threshold_pct_rise", &Header::slew_upper_threshold_pct_rise},
    {"slew_upper_threshold_pct_fall", &Header::slew_upper_threshold_pct_fall},
    {"slew_derate_from_library", &Header::slew_derate_from_library},
    {"nom_process", &Header::nom_process},
    {"nom_voltage", &Header::nom_voltage},
    {"nom_temperature", &Header::nom_temperature},
};

struct TextItem {
    const char* name;
    std::string Header::*field;
};

const TextItem text_items[] = {
    {"time_unit", &Header::time_unit},
    {"voltage_unit", &Header::voltage_unit},
    {"current_unit", &Header::current_unit},
    {"leakage_power_unit", &Header::leakage_power_unit},
    {"default_operating_conditions", &Header::default_operating_conditions},
};

// Units as Liberty defines them
struct UnitItem {
    std::string_view name;
    const char* quantity;
    std::vector<std::string_view> units;
};

const UnitItem unit_items[] = {
    {"time_unit", "time", {"1ps", "10ps", "100ps", "1ns"}},
    {"voltage_unit", "voltage", {"1mV", "10mV", "100mV", "1V"}},
    {"current_unit", "current", {"1uA", "10uA", "100uA", "1mA", "10mA", "100mA", "1A"}},
    {"leakage_power_unit",
     "leakage power",
     {"1mW", "100uW", "10uW", "1uW", "100nW", "10nW", "1nW", "100pW", "10pW", "1pW"}},
};

void check_unit(const Attribute& attribute, const std::string& unit) {
    for (const UnitItem& item : unit_items) {
        if (attribute.name != item.name || std::find(item.units.begin(), item.units.end(), unit) != item.units.end())
            continue;
        std::string list;
        for (std::size_t i = 0; i < item.units.size(); ++i)
            list += (i == 0 ? "" : i + 1 == item.units.size() ? " or " : ", ") + std::string(item.units[i]);
        fail(attribute.where,
             attribute.name + " \"" + unit + "\" is not a Liberty " + item.quantity + " unit (" + list + ")");
    }
}

// The kit's SRAM macro libraries write pF, which OpenSTA reads as it takes the unit in any case
void check_load_unit(const Attribute& attribute, double scale, const std::string& unit) {
    auto lower = [](char c) { return static_cast<char>(c >= 'A' && c <= 'Z' ? c - 'A' + 'a' : c); };
    const bool known = unit.size() == 2 && (lower(unit[0]) == 'f' || lower(unit[0]) == 'p') && lower(unit[1]) == 'f';
    if (!known)
        fail(attribute.where, "capacitive_load_unit " + unit + " is neither ff nor pf");
    if (!(scale > 0))
        fail(attribute.where, "capacitive_load_unit has the scale " + number_text(scale) + ", which is not positive");
}

// Groups that the model reads, as places of the attributes it reads
enum Level : unsigned {
    at_library = 1u << 0,
    at_cell = 1u << 1,
    at_pin = 1u << 2,
    at_pg_pin = 1u << 3,
    at_timing = 1u << 4,
    at_internal_power = 1u << 5,
    at_leakage_power = 1u << 6,
    at_operating_conditions = 1u << 7,
    at_template = 1u << 8,
    at_table = 1u << 9,
};

struct AttributeLevels {
    std::string_view name;
    unsigned levels;
};

// Header items aside, which belong in the library group
const AttributeLevels attribute_levels[] = {
    {"capacitive_load_unit", at_library},
    {"voltage_map", at_library},
    {"area", at_cell},
    {"cell_footprint", at_cell},
    {"cell_leakage_power", at_cell},
    {"pg_type", at_pg_pin},
    {"voltage_name", at_pg_pin},
    {"related_bias_pin", at_pg_pin},
    {"direction", at_pin | at_pg_pin},
    {"function", at_pin},
    {"three_state", at_pin},
    {"x_function", at_pin},
    {"state_function", at_pin},
    {"capacitance", at_pin},
    {"rise_capacitance", at_pin},
    {"fall_capacitance", at_pin},
    {"max_transition", at_pin},
    {"max_capacitance", at_pin},
    {"related_power_pin", at_pin},
    {"related_ground_pin", at_pin},
    {"related_pin", at_timing | at_internal_power},
    {"timing_sense", at_timing},
    {"timing_type", at_timing},
    {"sdf_cond", at_timing},
    {"when", at_timing | at_internal_power | at_leakage_power},
    {"value", at_leakage_power},
    {"process", at_operating_conditions},
    {"voltage", at_operating_conditions},
    {"temperature", at_operating_conditions},
    {"tree_type", at_operating_conditions},
};

// Levels at which Liberty defines an attribute the model reads, and 0 for any other attribute. The
// names are kept by their length, as a read meets tens of thousands of attributes.
unsigned levels_of(const std::string& name) {
    static const std::vector<std::vector<AttributeLevels>> by_length = [] {
        std::vector<std::vector<AttributeLevels>> lists;
        auto add = [&](std::string_view item, unsigned levels) {
            if (lists.size() <= item.size())
                lists.resize(item.size() + 1);
            lists[item.size()].push_back({item, levels});
        };
        for (const AttributeLevels& item : attribute_levels)
            add(item.name, item.levels);
        for (const NumberItem& item : number_items)
            add(item.name, at_library);
        for (const TextItem& item : text_items)
            add(item.name, at_library);
        add("values", at_table);
        return lists;
    }();

    if (starts_with(name, "index_"))
        return at_template | at_table;
    if (starts_with(name, "variable_"))
        return at_template;
    if (name.size() >= by_length.size())
        return 0;
    for (const AttributeLevels& item : by_length[name.size()])
        if (name == item.name)
            return item.levels;
    return 0;
}

void check_levels(const Group& group, Level level) {
    for (const Attribute& attribute : group.attributes) {
        const unsigned levels = levels_of(attribute.name);
        if (levels != 0 && (levels & level) == 0)
            fail(attribute.where, attribute.name + " inside " + group.type + ", where Liberty does not define it");
    }
}

std::string_view shared_word(std::string_view first, std::string_view second) {
    auto next = [](std::string_view& text) {
        while (!text.empty() && is_space(text.front()))
            text.remove_prefix(1);
        std::size_t end = 0;
        while (end < text.size() && !is_space(text[end]))
            ++end;
        std::string_view word = text.substr(0, end);
        text.remove_prefix(end);
        return word;
    };
    for (std::string_view word = next(first); !word.empty(); word = next(first)) {
        std::string_view rest = second;
        for (std::string_view other = next(rest); !other.empty(); other = next(rest))
            if (word == other)
                return word;
    }
    return {};
}

// Two timing groups of one pin, timing type, sense and condition leave the lookup no choice between
// them. Conditions are the same when they hold in the same states, however written (A&B and B&A).
// A timing group without timing_type is combinational. The kit splits a non-unate arc into a
// positive_unate and a negative_unate group without when (SUM of sky130_fd_sc_hd__fa_1), so the
// sense tells groups apart.
void check_arcs(const std::vector<TimingGroup>& timing, const std::string& owner) {
    auto type_of = [](const TimingGroup& group) -> std::string_view {
        return group.timing_type.empty() ? std::string_view("combinational") : std::string_view(group.timing_type);
    };
    auto arc_of = [&](const TimingGroup& group, std::string_view pin) {
        return owner + ": timing group from " + std::string(pin) +
               (group.when.empty() ? " without when" : " when \"" + group.when + "\"");
    };

    // Conditions after type and sense, each worked out once, as they cost the most to compare
    std::vector<std::optional<Condition>> conditions(timing.size());
    auto condition_of = [&](std::size_t k) -> const Condition& {
        if (!conditions[k]) {
            try {
                conditions[k].emplace(timing[k].when);
            } catch (const std::runtime_error& error) {
                fail(timing[k].where, owner + ": timing group from " + timing[k].related_pin + ": " + error.what());
            }
        }
        return *conditions[k];
    };

    for (std::size_t j = 1; j < timing.size(); ++j) {
        const TimingGroup& second = timing[j];
        for (std::size_t i = 0; i < j; ++i) {
            const TimingGroup& first = timing[i];
            if (type_of(first) != type_of(second) || first.timing_sense != second.timing_sense ||
                condition_of(i) != condition_of(j))
                continue;
            const std::string_view pin = shared_word(first.related_pin, second.related_pin);
            if (pin.empty())
                continue;
            fail(second.where, arc_of(second, pin) + " (" + std::string(type_of(second)) +
                                   (second.timing_sense.empty() ? "" : ", " + second.timing_sense) +
                                   ") is defined twice, here and at " + first.where.file + ":" +
                                   std::to_string(first.where.line) +
                                   (first.when == second.when ? "" : " when \"" + first.when + "\""));
        }
    }
}

class Builder {
public:
    Library build(const Group& root);

private:
    void skip(const Group& group, const std::string& parent);
    void read_header(const Group& root);
    OperatingConditions read_operating_conditions(const Group& group);
    TableTemplate read_template(const Group& group, bool power);
    Table read_table(const Group& group, bool power);
    Cell read_cell(const Group& group);
    void read_pins(const Group& group, Cell& cell);
    TimingGroup read_timing(const Group& group, const std::string& owner);
    InternalPower read_internal_power(const Group& group);
    void read_values(Table& table, const Attribute& values);

    Library library_;
    std::vector<double> numbers_;  // scratch of numbers_of and read_values
    std::vector<std::size_t> rows_;  // numbers in each row of values
};

// Groups the builder reads are in their place already, so only skipped ones are checked
void Builder::skip(const Group& group, const std::string& parent) {
    check_place(group, parent);
    std::string line = group.where.file + ":" + std::to_string(group.where.line) + " " + group.type;
    for (std::size_t i = 0; i < group.names.size(); ++i)
        line += (i == 0 ? " " : ",") + group.names[i];
    library_.skipped.push_back(std::move(line));
    for (const Group& child : group.groups)
        skip(child, group.type);
}

Library Builder::build(const Group& root) {
    if (root.type != "library")
        fail(root.where, "expected a library group, found " + root.type);
    if (root.names.size() != 1)
        fail(root.where, "library needs one name");
    library_.name = root.names.front();
    library_.comments = root.comments;

    read_header(root);

    // Templates first, so a cell may come before the template it uses
    for (const Group& group : root.groups) {
        bool power = group.type == "power_lut_template";
        if (!power && group.type != "lu_table_template")
            continue;
        TableTemplate table_template = read_template(group, power);
        for (const TableTemplate& known : library_.templates)
            if (known.power == power && known.name == table_template.name)
                fail(group.where, group.type + " " + table_template.name + " is defined twice");
        library_.templates.push_back(std::move(table_template));
    }

    for (const Group& group : root.groups) {
        if (group.type == "lu_table_template" || group.type == "power_lut_template")
            continue;
        if (group.type == "operating_conditions") {
            library_.header.operating_conditions.push_back(read_operating_conditions(group));
        } else if (group.type == "cell") {
            Cell cell = read_cell(group);
            if (library_.find_cell(cell.name))
                fail(group.where, "cell " + cell.name + " is defined twice");
            library_.cells.push_back(std::move(cell));
        } else {
            skip(group, root.type);
        }
    }
    if (library_.header.operating_conditions.empty())
        library_.missing.push_back("operating_conditions");
    return std::move(library_);
}

void Builder::read_header(const Group& root) {
    check_levels(root, at_library);
    Header& header = library_.header;
    std::vector<std::string> seen;
    auto first_time = [&](const Attribute& attribute) {
        for (const std::string& name : seen)
            if (name == attribute.name)
                fail(attribute.where, attribute.name + " is set twice");
        seen.push_back(attribute.name);
    };

    for (const Attribute& attribute : root.attributes) {
        bool header_item = false;
        for (const NumberItem& item : number_items) {
            if (attribute.name == item.name) {
                first_time(attribute);
                header.*item.field = number_of(attribute);
                header_item = true;
            }
        }
        for (const TextItem& item : text_items) {
            if (attribute.name == item.name) {
                first_time(attribute);
                header.*item.field = text_of(attribute);
                check_unit(attribute, header.*item.field);
                header_item = true;
            }
        }
        if (header_item)
            continue;

        if (attribute.name == "capacitive_load_unit") {
            first_time(attribute);
            if (attribute.values.size() != 2)
                fail(attribute.where, "capacitive_load_unit expects a scale and a unit");
            header.capacitive_load_scale = number_in(attribute, attribute.values[0]);
            header.capacitive_load_unit = attribute.values[1].text;
            check_load_unit(attribute, header.capacitive_load_scale, header.capacitive_load_unit);
        } else if (attribute.name == "voltage_map") {
            if (attribute.values.size() != 2)
                fail(attribute.where, "voltage_map expects a name and a voltage");
            library_.voltage_map.emplace_back(attribute.values[0].text, number_in(attribute, attribute.values[1]));
        }
    }

    for (const TextItem& item : text_items)
        if (!root.find_attribute(item.name))
            library_.missing.push_back(item.name);
    if (!root.find_attribute("capacitive_load_unit"))
        library_.missing.push_back("capacitive_load_unit");
    for (const NumberItem& item : number_items)
        if (!root.find_attribute(item.name))
            library_.missing.push_back(item.name);
}

OperatingConditions Builder::read_operating_conditions(const Group& group) {
    OperatingConditions conditions;
    if (group.names.size() != 1)
        fail(group.where, "operating_conditions needs one name");
    conditions.name = group.names.front();
    check_levels(group, at_operating_conditions);

    const char* const items[] = {"process", "voltage", "temperature", "tree_type"};
    for (const char* item : items)
        if (!group.find_attribute(item))
            library_.missing.push_back("operating_conditions " + conditions.name + " " + item);

    for (const Attribute& attribute : group.attributes) {
        if (attribute.name == "process") {
            conditions.process = number_of(attribute);
        } else if (attribute.name == "voltage") {
            conditions.voltage = number_of(attribute);
        } else if (attribute.name == "temperature") {
            conditions.temperature = number_of(attribute);
        } else if (attribute.name == "tree_type") {
            conditions.tree_type = text_of(attribute);
            check_enumeration(attribute, "operating_conditions " + conditions.name, conditions.tree_type, tree_types);
        }
    }
    for (const Group& child : group.groups)
        skip(child, group.type);
    return conditions;
}

TableTemplate Builder::read_template(const Group& group, bool power) {
    TableTemplate result;
    result.power = power;
    if (group.names.size() != 1)
        fail(group.where, group.type + " needs one name");
    result.name = group.names.front();
    const std::string owner = group.type + " " + result.name;
    check_levels(group, at_template);

    // Slots sized by the count of variables, so no number in a name sizes a list
    std::size_t count = 0;
    for (const Attribute& attribute : group.attributes)
        if (numbered(attribute, "variable_", owner))
            ++count;
    std::vector<const Attribute*> variables(count, nullptr);
    std::vector<const Attribute*> indexes(count, nullptr);
    auto place = [&](std::vector<const Attribute*>& slots, std::size_t number, const Attribute& attribute) {
        if (number > count) {
            if (&slots == &indexes)
                fail(attribute.where, owner + ": " + attribute.name + " has no variable_" +
                                          attribute.name.substr(std::string_view("index_").size()));
            fail(attribute.where, owner + ": " + attribute.name + " but the template has " + std::to_string(count) +
                                      " variables");
        }
        if (slots[number - 1])
            fail(attribute.where, attribute.name + " is set twice");
        slots[number - 1] = &attribute;
    };
    for (const Attribute& attribute : group.attributes) {
        if (std::size_t number = numbered(attribute, "variable_", owner))
            place(variables, number, attribute);
        else if (std::size_t number = numbered(attribute, "index_", owner))
            place(indexes, number, attribute);
    }

    for (std::size_t i = 0; i < variables.size(); ++i) {
        if (!variables[i])
            fail(group.where, owner + " has no variable_" + std::to_string(i + 1));
        result.variables.push_back(text_of(*variables[i]));
    }
    result.indexes.resize(variables.size());
    for (std::size_t i = 0; i < indexes.size(); ++i) {
        if (!indexes[i])
            continue;
        result.indexes[i] = numbers_of(*indexes[i], numbers_);
        check_increasing(owner, *indexes[i], result.indexes[i]);
        check_load_index(owner, *indexes[i], result.variables[i], result.indexes[i]);
    }
    for (const Group& child : group.groups)
        skip(child, group.type);
    return result;
}

Table Builder::read_table(const Group& group, bool power) {
    Table table;
    table.name = group.type;
    table.where = group.where;
    if (group.names.size() != 1)
        fail(group.where, group.type + " needs one template name");
    table.template_name = group.names.front();
    check_levels(group, at_table);

    const TableTemplate* found = nullptr;
    if (table.template_name != "scalar") {
        for (const TableTemplate& candidate : library_.templates)
            if (candidate.power == power && candidate.name == table.template_name)
                found = &candidate;
        if (!found) {
            std::string wanted = power ? "power_lut_template" : "lu_table_template";
            std::string message = table.name + ": no " + wanted + " named " + table.template_name;
            for (const TableTemplate& candidate : library_.templates)
                if (candidate.name == table.template_name)
                    message += " (there is a " +
                               std::string(candidate.power ? "power_lut_template" : "lu_table_template") +
                               " of that name)";
            fail(group.where, message);
        }
        table.variables = found->variables;
    }

    // Index overrides, checked against the template before any list is sized
    std::vector<const Attribute*> overrides(table.variables.size(), nullptr);
    const Attribute* values = nullptr;
    for (const Attribute& attribute : group.attributes) {
        if (std::size_t number = numbered(attribute, "index_", table.name)) {
            if (!found)
                fail(attribute.where, table.name + ": a scalar table has no " + attribute.name);
            if (number > overrides.size())
                fail(attribute.where, table.name + ": " + attribute.name + " but template " + table.template_name +
                                          " has " + std::to_string(table.variables.size()) + " variables");
            if (overrides[number - 1])
                fail(attribute.where, table.name + ": " + attribute.name + " is set twice");
            overrides[number - 1] = &attribute;
        } else if (attribute.name == "values") {
            if (values)
                fail(attribute.where, table.name + ": values is set twice");
            values = &attribute;
        }
    }

    table.indexes.resize(table.variables.size());
    for (std::size_t i = 0; i < table.indexes.size(); ++i) {
        if (overrides[i]) {
            table.indexes[i] = numbers_of(*overrides[i], numbers_);
            check_increasing(table.name, *overrides[i], table.indexes[i]);
            check_load_index(table.name, *overrides[i], table.variables[i], table.indexes[i]);
        } else {
            table.indexes[i] = found->indexes[i];
        }
        if (table.indexes[i].empty())
            fail(group.where, table.name + ": neither the table nor template " + table.template_name +
                                  " gives index_" + std::to_string(i + 1));
    }

    if (!values)
        fail(group.where, table.name + " has no values");
    read_values(table, *values);

    for (const Group& child : group.groups)
        skip(child, group.type);
    return table;
}

// Each quoted row holds one number per point of the last index
void Builder::read_values(Table& table, const Attribute& values) {
    numbers_.clear();
    rows_.clear();
    for (const Value& value : values.values) {
        const std::size_t before = numbers_.size();
        append_numbers(values, value, numbers_);
        rows_.push_back(numbers_.size() - before);
    }
    if (numbers_.empty())
        fail(values.where, values.name + " holds no numbers");
    table.values.assign(numbers_.begin(), numbers_.end());

    std::size_t expected = 1;
    std::string sizes;
    for (const std::vector<double>& index : table.indexes) {
        expected *= index.size();
        sizes += (sizes.empty() ? "" : " x ") + std::to_string(index.size());
    }
    if (table.values.size() != expected)
        fail(values.where, table.name + ": values holds " + std::to_string(table.values.size()) + " numbers, but " +
                               (sizes.empty() ? std::string("a scalar table holds 1")
                                              : "the indexes give " + sizes + " = " + std::to_string(expected)));

    const std::size_t row = table.indexes.empty() ? 1 : table.indexes.back().size();
    for (std::size_t i = 0; i < rows_.size(); ++i)
        if (rows_[i] != row)
            fail(values.where, table.name + ": values row " + std::to_string(i + 1) + " holds " +
                                   std::to_string(rows_[i]) + " numbers, but index_" +
                                   std::to_string(table.indexes.size()) + " has " + std::to_string(row));
}

Cell Builder::read_cell(const Group& group) {
    Cell cell;
    if (group.names.size() != 1)
        fail(group.where, "cell needs one name");
    cell.name = group.names.front();
    cell.comments = group.comments;
    check_once(group, "cell " + cell.name, cell_items);
    check_levels(group, at_cell);

    for (const Attribute& attribute : group.attributes) {
        if (attribute.name == "area")
            cell.area = number_of(attribute);
        else if (attribute.name == "cell_footprint")
            cell.cell_footprint = text_of(attribute);
        else if (attribute.name == "cell_leakage_power")
            cell.cell_leakage_power = number_of(attribute);
    }

    for (const Group& child : group.groups) {
        if (child.type == "leakage_power") {
            check_levels(child, at_leakage_power);
            LeakagePower leakage;
            const Attribute* value = child.find_attribute("value");
            if (!value)
                fail(child.where, "leakage_power has no value");
            leakage.value = number_of(*value);
            if (const Attribute* when = child.find_attribute("when"))
                leakage.when = text_of(*when);
            for (const Group& inner : child.groups)
                skip(inner, child.type);
            cell.leakage_power.push_back(std::move(leakage));
        } else if (child.type == "pg_pin") {
            if (child.names.size() != 1)
                fail(child.where, "pg_pin needs one name");
            PgPin pin;
            pin.name = child.names.front();
            const std::string owner = "pg_pin " + pin.name + " of cell " + cell.name;
            check_once(child, owner, pg_pin_items);
            check_levels(child, at_pg_pin);
            if (const Attribute* type = child.find_attribute("pg_type")) {
                pin.pg_type = text_of(*type);
                check_enumeration(*type, owner, pin.pg_type, pg_types);
            }
            if (const Attribute* voltage = child.find_attribute("voltage_name"))
                pin.voltage_name = text_of(*voltage);
            if (const Attribute* bias = child.find_attribute("related_bias_pin"))
                pin.related_bias_pin = text_of(*bias);
            for (const Group& inner : child.groups)
                skip(inner, child.type);
            cell.pg_pins.push_back(std::move(pin));
        } else if (child.type == "pin") {
            read_pins(child, cell);
        } else if (child.type == "ff" || child.type == "latch" || child.type == "statetable") {
            cell.state_groups.push_back(child);
        } else {
            skip(child, group.type);
        }
    }

    // Repeated arcs after the expression check, which names the place of a garbled when
    check_expression_names(group, cell.name, library_.warnings);
    for (const Pin& pin : cell.pins)
        check_arcs(pin.timing, "pin " + pin.name + " of cell " + cell.name);
    return cell;
}

// A pin group may name several pins that share its contents
void Builder::read_pins(const Group& group, Cell& cell) {
    if (group.names.empty())
        fail(group.where, "pin needs a name");
    const std::string owner = "pin " + group.names.front() + " of cell " + cell.name;
    check_once(group, owner, pin_items);
    check_levels(group, at_pin);

    auto capacitance = [&](const Attribute& attribute) {
        const double value = number_of(attribute);
        if (value < 0)
            fail(attribute.where, owner + ": " + attribute.name + " is negative (" + number_text(value) + ")");
        return value;
    };

    Pin pin;
    for (const Attribute& attribute : group.attributes) {
        const std::string& name = attribute.name;
        if (name == "direction") {
            pin.direction = text_of(attribute);
            check_enumeration(attribute, owner, pin.direction, directions);
        } else if (name == "function") {
            pin.function = text_of(attribute);
        } else if (name == "capacitance") {
            pin.capacitance = capacitance(attribute);
        } else if (name == "rise_capacitance") {
            pin.rise_capacitance = capacitance(attribute);
        } else if (name == "fall_capacitance") {
            pin.fall_capacitance = capacitance(attribute);
        } else if (name == "max_transition") {
            pin.max_transition = number_of(attribute);
        } else if (name == "max_capacitance") {
            pin.max_capacitance = capacitance(attribute);
        } else if (name == "related_power_pin") {
            pin.related_power_pin = text_of(attribute);
        } else if (name == "related_ground_pin") {
            pin.related_ground_pin = text_of(attribute);
        }
    }
    for (const Group& child : group.groups) {
        if (child.type == "timing")
            pin.timing.push_back(read_timing(child, "timing of " + owner));
        else if (child.type == "internal_power")
            pin.internal_power.push_back(read_internal_power(child));
        else
            skip(child, group.type);
    }

    for (std::size_t i = 0; i < group.names.size(); ++i) {
        const std::string& name = group.names[i];
        if (cell.find_pin(name))
            fail(group.where, "pin " + name + " of cell " + cell.name + " is defined twice");
        if (i + 1 == group.names.size())
            cell.pins.push_back(std::move(pin));
        else
            cell.pins.push_back(pin);
        cell.pins.back().name = name;
    }
}

TimingGroup Builder::read_timing(const Group& group, const std::string& owner) {
    TimingGroup timing;
    timing.where = group.where;
    check_once(group, "timing", timing_items);
    check_levels(group, at_timing);
    for (const Attribute& attribute : group.attributes) {
        const std::string& name = attribute.name;
        if (name == "related_pin") {
            timing.related_pin = text_of(attribute);
        } else if (name == "timing_sense") {
            timing.timing_sense = text_of(attribute);
            check_enumeration(attribute, owner, timing.timing_sense, timing_senses);
        } else if (name == "timing_type") {
            timing.timing_type = text_of(attribute);
            check_enumeration(attribute, owner, timing.timing_type, timing_types);
        } else if (name == "when") {
            timing.when = text_of(attribute);
        } else if (name == "sdf_cond") {
            timing.sdf_cond = text_of(attribute);
        }
    }
    for (const Group& child : group.groups) {
        if (!listed(timing_tables, child.type)) {
            skip(child, group.type);
            continue;
        }
        if (timing.find_table(child.type))
            fail(child.where, child.type + " appears twice in one timing group");
        timing.tables.push_back(read_table(child, false));
    }
    return timing;
}

InternalPower Builder::read_internal_power(const Group& group) {
    InternalPower power;
    check_once(group, "internal_power", internal_power_items);
    check_levels(group, at_internal_power);
    for (const Attribute& attribute : group.attributes) {
        if (attribute.name == "related_pin")
            power.related_pin = text_of(attribute);
        else if (attribute.name == "when")
            power.when = text_of(attribute);
    }
    for (const Group& child : group.groups) {
        if (!listed(power_tables, child.type)) {
            skip(child, group.type);
            continue;
        }
        for (const Table& table : power.tables)
            if (table.name == child.type)
                fail(child.where, child.type + " appears twice in one internal_power group");
        power.tables.push_back(read_table(child, true));
    }
    return power;
}

}  // namespace

Library build_library(const Group& root) {
    return Builder().build(root);
}

const Table* TimingGroup::find_table(const std::string& table_name) const {
    for (const Table& table : tables)
        if (table.name == table_name)
            return &table;
    return nullptr;
}

const Pin* Cell::find_pin(const std::string& pin_name) const {
    for (const Pin& pin : pins)
        if (pin.name == pin_name)
            return &pin;
    return nullptr;
}

const Cell* Library::find_cell(const std::string& cell_name) const {
    for (const Cell& cell : cells)
        if (cell.name == cell_name)
            return &cell;
    return nullptr;
}

const TableTemplate* Library::find_template(const std::string& template_name) const {
    for (const TableTemplate& table_template : templates)
        if (table_template.name == template_name)
            return &table_template;
    return nullptr;
}

}  // namespace huceff::liberty
