// Exact comparison of two typed libraries
#include "liberty/library.h"

#include <algorithm>

namespace huceff::liberty {

namespace {

class Comparer {
public:
    Comparison result;

    void number(const std::string& where, double expected, double actual) {
        ++result.numbers;
        if (!(expected == actual))
            differ(where, number_text(expected), number_text(actual));
    }

    void optional(const std::string& where, const std::optional<double>& expected,
                  const std::optional<double>& actual) {
        if (expected && actual)
            number(where, *expected, *actual);
        else if (expected || actual)
            differ(where, expected ? number_text(*expected) : "unset", actual ? number_text(*actual) : "unset");
    }

    void text(const std::string& where, const std::string& expected, const std::string& actual) {
        if (expected != actual)
            differ(where, "'" + expected + "'", "'" + actual + "'");
    }

    void texts(const std::string& where, const std::vector<std::string>& expected,
               const std::vector<std::string>& actual) {
        if (!count(where, expected.size(), actual.size()))
            return;
        for (std::size_t i = 0; i < expected.size(); ++i)
            text(where + "[" + std::to_string(i) + "]", expected[i], actual[i]);
    }

    void numbers(const std::string& where, const std::vector<double>& expected, const std::vector<double>& actual) {
        if (!count(where, expected.size(), actual.size()))
            return;
        for (std::size_t i = 0; i < expected.size(); ++i) {
            ++result.numbers;
            if (!(expected[i] == actual[i]))
                differ(where + "[" + std::to_string(i) + "]", number_text(expected[i]), number_text(actual[i]));
        }
    }

    bool count(const std::string& where, std::size_t expected, std::size_t actual) {
        if (expected == actual)
            return true;
        differ(where + " count", std::to_string(expected), std::to_string(actual));
        return false;
    }

    void table(const std::string& where, const Table& expected, const Table& actual) {
        const std::string here = where + " " + expected.name;
        text(here + " name", expected.name, actual.name);
        text(here + " template", expected.template_name, actual.template_name);
        texts(here + " variables", expected.variables, actual.variables);
        if (count(here + " indexes", expected.indexes.size(), actual.indexes.size()))
            for (std::size_t i = 0; i < expected.indexes.size(); ++i)
                numbers(here + " index_" + std::to_string(i + 1), expected.indexes[i], actual.indexes[i]);
        numbers(here + " values", expected.values, actual.values);
    }

    void tables(const std::string& where, const std::vector<Table>& expected, const std::vector<Table>& actual) {
        if (!count(where + " tables", expected.size(), actual.size()))
            return;
        for (std::size_t i = 0; i < expected.size(); ++i)
            table(where, expected[i], actual[i]);
    }

    void pin(const std::string& where, const Pin& expected, const Pin& actual) {
        const std::string here = where + " pin " + expected.name;
        text(here + " name", expected.name, actual.name);
        text(here + " direction", expected.direction, actual.direction);
        text(here + " function", expected.function, actual.function);
        optional(here + " capacitance", expected.capacitance, actual.capacitance);
        optional(here + " rise_capacitance", expected.rise_capacitance, actual.rise_capacitance);
        optional(here + " fall_capacitance", expected.fall_capacitance, actual.fall_capacitance);
        optional(here + " max_transition", expected.max_transition, actual.max_transition);
        optional(here + " max_capacitance", expected.max_capacitance, actual.max_capacitance);
        text(here + " related_power_pin", expected.related_power_pin, actual.related_power_pin);
        text(here + " related_ground_pin", expected.related_ground_pin, actual.related_ground_pin);

        if (count(here + " timing", expected.timing.size(), actual.timing.size())) {
            for (std::size_t i = 0; i < expected.timing.size(); ++i) {
                const TimingGroup& a = expected.timing[i];
                const TimingGroup& b = actual.timing[i];
                const std::string group = here + " timing " + std::to_string(i + 1);
                text(group + " related_pin", a.related_pin, b.related_pin);
                text(group + " timing_sense", a.timing_sense, b.timing_sense);
                text(group + " timing_type", a.timing_type, b.timing_type);
                text(group + " when", a.when, b.when);
                text(group + " sdf_cond", a.sdf_cond, b.sdf_cond);
                tables(group, a.tables, b.tables);
            }
        }
        if (count(here + " internal_power", expected.internal_power.size(), actual.internal_power.size())) {
            for (std::size_t i = 0; i < expected.internal_power.size(); ++i) {
                const InternalPower& a = expected.internal_power[i];
                const InternalPower& b = actual.internal_power[i];
                const std::string group = here + " internal_power " + std::to_string(i + 1);
                text(group + " related_pin", a.related_pin, b.related_pin);
                text(group + " when", a.when, b.when);
                tables(group, a.tables, b.tables);
            }
        }
    }

    void cell(const Cell& expected, const Cell& actual) {
        const std::string here = "cell " + expected.name;
        text(here + " name", expected.name, actual.name);
        texts(here + " comments", expected.comments, actual.comments);
        optional(here + " area", expected.area, actual.area);
        text(here + " cell_footprint", expected.cell_footprint, actual.cell_footprint);
        optional(here + " cell_leakage_power", expected.cell_leakage_power, actual.cell_leakage_power);
        if (count(here + " leakage_power", expected.leakage_power.size(), actual.leakage_power.size())) {
            for (std::size_t i = 0; i < expected.leakage_power.size(); ++i) {
                const std::string group = here + " leakage_power " + std::to_string(i + 1);
                text(group + " when", expected.leakage_power[i].when, actual.leakage_power[i].when);
                number(group + " value", expected.leakage_power[i].value, actual.leakage_power[i].value);
            }
        }
        if (count(here + " pg_pin", expected.pg_pins.size(), actual.pg_pins.size())) {
            for (std::size_t i = 0; i < expected.pg_pins.size(); ++i) {
                const std::string group = here + " pg_pin " + expected.pg_pins[i].name;
                text(group + " name", expected.pg_pins[i].name, actual.pg_pins[i].name);
                text(group + " pg_type", expected.pg_pins[i].pg_type, actual.pg_pins[i].pg_type);
                text(group + " voltage_name", expected.pg_pins[i].voltage_name, actual.pg_pins[i].voltage_name);
                text(group + " related_bias_pin", expected.pg_pins[i].related_bias_pin,
                     actual.pg_pins[i].related_bias_pin);
            }
        }
        if (count(here + " pins", expected.pins.size(), actual.pins.size()))
            for (std::size_t i = 0; i < expected.pins.size(); ++i)
                pin(here, expected.pins[i], actual.pins[i]);
        if (count(here + " state groups", expected.state_groups.size(), actual.state_groups.size()))
            for (std::size_t i = 0; i < expected.state_groups.size(); ++i)
                tree(here, expected.state_groups[i], actual.state_groups[i]);
    }

    // Type, names, attributes and inner groups, without comments or places
    void tree(const std::string& where, const Group& expected, const Group& actual) {
        const std::string here = where + " " + expected.type;
        text(here + " type", expected.type, actual.type);
        texts(here + " names", expected.names, actual.names);
        if (count(here + " attributes", expected.attributes.size(), actual.attributes.size())) {
            for (std::size_t i = 0; i < expected.attributes.size(); ++i) {
                const Attribute& a = expected.attributes[i];
                const Attribute& b = actual.attributes[i];
                text(here + " attribute " + std::to_string(i + 1), a.name, b.name);
                if (a.complex != b.complex)
                    text(here + " " + a.name + " form", a.complex ? "complex" : "simple", b.complex ? "complex" : "simple");
                if (count(here + " " + a.name + " values", a.values.size(), b.values.size()))
                    for (std::size_t j = 0; j < a.values.size(); ++j)
                        text(here + " " + a.name + " value " + std::to_string(j + 1), a.values[j].text, b.values[j].text);
            }
        }
        if (count(here + " groups", expected.groups.size(), actual.groups.size()))
            for (std::size_t i = 0; i < expected.groups.size(); ++i)
                tree(here, expected.groups[i], actual.groups[i]);
    }

    void header(const Header& a, const Header& b) {
        text("time_unit", a.time_unit, b.time_unit);
        text("voltage_unit", a.voltage_unit, b.voltage_unit);
        text("current_unit", a.current_unit, b.current_unit);
        text("leakage_power_unit", a.leakage_power_unit, b.leakage_power_unit);
        number("capacitive_load_unit scale", a.capacitive_load_scale, b.capacitive_load_scale);
        text("capacitive_load_unit", a.capacitive_load_unit, b.capacitive_load_unit);
        number("input_threshold_pct_rise", a.input_threshold_pct_rise, b.input_threshold_pct_rise);
        number("input_threshold_pct_fall", a.input_threshold_pct_fall, b.input_threshold_pct_fall);
        number("output_threshold_pct_rise", a.output_threshold_pct_rise, b.output_threshold_pct_rise);
        number("output_threshold_pct_fall", a.output_threshold_pct_fall, b.output_threshold_pct_fall);
        number("slew_lower_threshold_pct_rise", a.slew_lower_threshold_pct_rise, b.slew_lower_threshold_pct_rise);
        number("slew_lower_threshold_pct_fall", a.slew_lower_threshold_pct_fall, b.slew_lower_threshold_pct_fall);
        number("slew_upper_threshold_pct_rise", a.slew_upper_threshold_pct_rise, b.slew_upper_threshold_pct_rise);
        number("slew_upper_threshold_pct_fall", a.slew_upper_threshold_pct_fall, b.slew_upper_threshold_pct_fall);
        number("slew_derate_from_library", a.slew_derate_from_library, b.slew_derate_from_library);
        number("nom_process", a.nom_process, b.nom_process);
        number("nom_voltage", a.nom_voltage, b.nom_voltage);
        number("nom_temperature", a.nom_temperature, b.nom_temperature);
        if (count("operating_conditions", a.operating_conditions.size(), b.operating_conditions.size())) {
            for (std::size_t i = 0; i < a.operating_conditions.size(); ++i) {
                const OperatingConditions& x = a.operating_conditions[i];
                const OperatingConditions& y = b.operating_conditions[i];
                const std::string here = "operating_conditions " + x.name;
                text(here + " name", x.name, y.name);
                number(here + " process", x.process, y.process);
                number(here + " voltage", x.voltage, y.voltage);
                number(here + " temperature", x.temperature, y.temperature);
                text(here + " tree_type", x.tree_type, y.tree_type);
            }
        }
        text("default_operating_conditions", a.default_operating_conditions, b.default_operating_conditions);
    }

    // Header, voltage_map and nothing else
    void library_header(const Library& expected, const Library& actual) {
        header(expected.header, actual.header);
        if (count("voltage_map", expected.voltage_map.size(), actual.voltage_map.size())) {
            for (std::size_t i = 0; i < expected.voltage_map.size(); ++i) {
                const std::string here = "voltage_map " + expected.voltage_map[i].first;
                text(here + " name", expected.voltage_map[i].first, actual.voltage_map[i].first);
                number(here, expected.voltage_map[i].second, actual.voltage_map[i].second);
            }
        }
    }

    // Header items that one file sets and the other does not
    void unset_items(const std::vector<std::string>& expected, const std::vector<std::string>& actual) {
        auto has = [](const std::vector<std::string>& items, const std::string& item) {
            return std::find(items.begin(), items.end(), item) != items.end();
        };
        for (const auto& item : expected)
            if (!has(actual, item)) differ(item, "unset", "set");
        for (const auto& item : actual)
            if (!has(expected, item)) differ(item, "set", "unset");
    }

private:
    void differ(const std::string& where, const std::string& expected, const std::string& actual) {
        result.differences.push_back(where + ": " + expected + " against " + actual);
    }
};

}  // namespace

Comparison compare_libraries(const Library& expected, const Library& actual) {
    Comparer compare;
    compare.text("library name", expected.name, actual.name);
    compare.texts("library comments", expected.comments, actual.comments);
    compare.library_header(expected, actual);

    if (compare.count("templates", expected.templates.size(), actual.templates.size())) {
        for (std::size_t i = 0; i < expected.templates.size(); ++i) {
            const TableTemplate& a = expected.templates[i];
            const TableTemplate& b = actual.templates[i];
            const std::string here = "template " + a.name;
            compare.text(here + " name", a.name, b.name);
            if (a.power != b.power)
                compare.text(here + " kind", a.power ? "power" : "delay", b.power ? "power" : "delay");
            compare.texts(here + " variables", a.variables, b.variables);
            if (compare.count(here + " indexes", a.indexes.size(), b.indexes.size()))
                for (std::size_t j = 0; j < a.indexes.size(); ++j)
                    compare.numbers(here + " index_" + std::to_string(j + 1), a.indexes[j], b.indexes[j]);
        }
    }

    if (compare.count("cells", expected.cells.size(), actual.cells.size()))
        for (std::size_t i = 0; i < expected.cells.size(); ++i)
            compare.cell(expected.cells[i], actual.cells[i]);
    return std::move(compare.result);
}

Comparison compare_headers(const Library& expected, const Library& actual) {
    Comparer compare;
    compare.library_header(expected, actual);
    compare.unset_items(expected.missing, actual.missing);
    return std::move(compare.result);
}

}  // namespace huceff::liberty
