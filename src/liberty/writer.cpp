// Liberty writer
#include "liberty/library.h"
#include "common/text_file.h"

#include <charconv>
#include <string_view>

namespace huceff::liberty {

namespace {

[[noreturn]] void refuse(const std::string& message) {
    throw std::runtime_error("cannot write Liberty: " + message);
}

class Writer {
public:
    explicit Writer(NumberStyle style) : style_(style) {}

    std::string text;

    void open(int depth, std::string_view type, const std::string& name);
    void open_unnamed(int depth, std::string_view type);
    void close(int depth);
    void comment(int depth, const std::string& comment);
    void number(int depth, std::string_view name, double value);
    void quoted(int depth, std::string_view name, const std::string& value);
    void quoted_if_set(int depth, std::string_view name, const std::string& value);
    void number_if_set(int depth, std::string_view name, const std::optional<double>& value);
    void index(int depth, std::size_t number, const std::vector<double>& values, const std::string& owner);
    void table(int depth, const Table& table, const std::string& owner);
    void group(int depth, const Group& group);

    void append_number(double value);
    void append_quoted(const std::string& value);

private:
    void indent(int depth) { text.append(static_cast<std::size_t>(depth) * 2, ' '); }
    void append_list(const double* begin, const double* end);
    void append_value(const Value& value);
    char* number_chars(double value, char (&digits)[32]) const;
    double written_value(double value) const;

    NumberStyle style_;
};

// Six significant digits, or the shortest text that reads back to the same double
char* Writer::number_chars(double value, char (&digits)[32]) const {
    auto result = style_ == NumberStyle::exact
                      ? std::to_chars(digits, digits + sizeof digits, value, std::chars_format::general)
                      : std::to_chars(digits, digits + sizeof digits, value, std::chars_format::general, 6);
    return result.ptr;
}

void Writer::append_number(double value) {
    char digits[32];
    text.append(digits, number_chars(value, digits));
}

void Writer::append_quoted(const std::string& value) {
    if (value.find_first_of("\"\\\n\r") != std::string::npos)
        refuse("text '" + value + "' holds a quote, backslash or line break");
    text += '"';
    text += value;
    text += '"';
}

void Writer::append_list(const double* begin, const double* end) {
    text += '"';
    for (const double* value = begin; value != end; ++value) {
        if (value != begin)
            text += ", ";
        append_number(*value);
    }
    text += '"';
}

void Writer::open(int depth, std::string_view type, const std::string& name) {
    indent(depth);
    text += type;
    text += " (";
    append_quoted(name);
    text += ") {\n";
}

void Writer::open_unnamed(int depth, std::string_view type) {
    indent(depth);
    text += type;
    text += " () {\n";
}

void Writer::close(int depth) {
    indent(depth);
    text += "}\n";
}

void Writer::comment(int depth, const std::string& comment) {
    if (comment.find("*/") != std::string::npos)
        refuse("comment '" + comment + "' holds */");
    indent(depth);
    text += "/* ";
    text += comment;
    text += " */\n";
}

void Writer::number(int depth, std::string_view name, double value) {
    indent(depth);
    text += name;
    text += " : ";
    append_number(value);
    text += ";\n";
}

void Writer::quoted(int depth, std::string_view name, const std::string& value) {
    indent(depth);
    text += name;
    text += " : ";
    append_quoted(value);
    text += ";\n";
}

void Writer::quoted_if_set(int depth, std::string_view name, const std::string& value) {
    if (!value.empty())
        quoted(depth, name, value);
}

void Writer::number_if_set(int depth, std::string_view name, const std::optional<double>& value) {
    if (value)
        number(depth, name, *value);
}

void Writer::index(int depth, std::size_t number, const std::vector<double>& values, const std::string& owner) {
    indent(depth);
    const std::string name = "index_" + std::to_string(number);
    text += name + " (";
    append_list(values.data(), values.data() + values.size());
    text += ");\n";

    // Two points closer than the sixth digit would be written as one, which no reader takes
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(written_value(values[i]) > written_value(values[i - 1])))
            refuse(owner + " " + name + " has " + number_text(values[i - 1]) + " and " + number_text(values[i]) +
                   ", which do not increase as written");
}

double Writer::written_value(double value) const {
    char digits[32];
    const char* end = number_chars(value, digits);
    double read = 0;
    std::from_chars(digits, end, read);
    return read;
}

void Writer::append_value(const Value& value) {
    if (value.kind == Value::Kind::String)
        append_quoted(value.text);
    else
        text += value.text;
}

// A group the model keeps as read, with numbers in their own text
void Writer::group(int depth, const Group& group) {
    indent(depth);
    text += group.type;
    text += " (";
    for (std::size_t i = 0; i < group.names.size(); ++i) {
        if (i > 0)
            text += ", ";
        append_quoted(group.names[i]);
    }
    text += ") {\n";
    for (const Attribute& attribute : group.attributes) {
        indent(depth + 1);
        text += attribute.name;
        if (attribute.complex) {
            text += " (";
            for (std::size_t i = 0; i < attribute.values.size(); ++i) {
                if (i > 0)
                    text += ", ";
                append_value(attribute.values[i]);
            }
            text += ");\n";
        } else {
            if (attribute.values.size() != 1)
                refuse(group.type + " attribute " + attribute.name + " holds " +
                       std::to_string(attribute.values.size()) + " values");
            text += " : ";
            append_value(attribute.values.front());
            text += ";\n";
        }
    }
    for (const Group& child : group.groups)
        this->group(depth + 1, child);
    close(depth);
}

// Rows run over the last index, one quoted string each
void Writer::table(int depth, const Table& table, const std::string& owner) {
    std::size_t expected = 1;
    for (const std::vector<double>& index : table.indexes) {
        if (index.empty())
            refuse(owner + " " + table.name + " has an empty index");
        expected *= index.size();
    }
    if (table.values.size() != expected)
        refuse(owner + " " + table.name + " has " + std::to_string(table.values.size()) +
               " values where its indexes give " + std::to_string(expected));

    open(depth, table.name, table.template_name);
    for (std::size_t i = 0; i < table.indexes.size(); ++i)
        index(depth + 1, i + 1, table.indexes[i], owner + " " + table.name);

    const std::size_t row = table.indexes.empty() ? 1 : table.indexes.back().size();
    indent(depth + 1);
    text += "values (";
    for (std::size_t start = 0; start < table.values.size(); start += row) {
        if (start > 0) {
            text += ", \\\n";
            indent(depth + 4);
        }
        append_list(table.values.data() + start, table.values.data() + start + row);
    }
    text += ");\n";
    close(depth);
}

// A table must name a template of its own kind with the same variables, or be scalar
void check_template(const Library& library, const Table& table, bool power, const std::string& owner) {
    const std::string where = owner + " " + table.name;
    if (table.template_name == "scalar") {
        if (!table.indexes.empty() || !table.variables.empty())
            refuse(where + " is scalar but has indexes");
        return;
    }
    for (const TableTemplate& candidate : library.templates) {
        if (candidate.power != power || candidate.name != table.template_name)
            continue;
        if (candidate.variables != table.variables)
            refuse(where + " has other variables than template " + table.template_name);
        if (table.indexes.size() != table.variables.size())
            refuse(where + " has " + std::to_string(table.indexes.size()) + " indexes for " +
                   std::to_string(table.variables.size()) + " variables");
        return;
    }
    refuse(where + " names template " + table.template_name + ", which the library does not define as a " +
           (power ? "power_lut_template" : "lu_table_template"));
}

void write_header(Writer& out, const Library& library) {
    const Header& header = library.header;
    const std::pair<const char*, const std::string*> units[] = {
        {"time_unit", &header.time_unit},
        {"voltage_unit", &header.voltage_unit},
        {"current_unit", &header.current_unit},
        {"leakage_power_unit", &header.leakage_power_unit},
    };
    for (const auto& [name, value] : units)
        if (value->empty())
            refuse(std::string("library ") + library.name + " has no " + name);
    if (header.capacitive_load_unit.empty())
        refuse("library " + library.name + " has no capacitive_load_unit");

    out.text += "  delay_model : table_lookup;\n";
    for (const auto& [name, value] : units)
        out.quoted(1, name, *value);
    out.text += "  capacitive_load_unit (";
    out.append_number(header.capacitive_load_scale);
    out.text += ", ";
    out.append_quoted(header.capacitive_load_unit);
    out.text += ");\n";

    out.number(1, "input_threshold_pct_rise", header.input_threshold_pct_rise);
    out.number(1, "input_threshold_pct_fall", header.input_threshold_pct_fall);
    out.number(1, "output_threshold_pct_rise", header.output_threshold_pct_rise);
    out.number(1, "output_threshold_pct_fall", header.output_threshold_pct_fall);
    out.number(1, "slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise);
    out.number(1, "slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall);
    out.number(1, "slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise);
    out.number(1, "slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall);
    out.number(1, "slew_derate_from_library", header.slew_derate_from_library);
    out.number(1, "nom_process", header.nom_process);
    out.number(1, "nom_voltage", header.nom_voltage);
    out.number(1, "nom_temperature", header.nom_temperature);

    for (const auto& [name, voltage] : library.voltage_map) {
        out.text += "  voltage_map (";
        out.append_quoted(name);
        out.text += ", ";
        out.append_number(voltage);
        out.text += ");\n";
    }

    for (const OperatingConditions& conditions : header.operating_conditions) {
        out.open(1, "operating_conditions", conditions.name);
        out.number(2, "process", conditions.process);
        out.number(2, "voltage", conditions.voltage);
        out.number(2, "temperature", conditions.temperature);
        out.quoted_if_set(2, "tree_type", conditions.tree_type);
        out.close(1);
    }
    out.quoted_if_set(1, "default_operating_conditions", header.default_operating_conditions);
}

void write_templates(Writer& out, const Library& library) {
    for (const TableTemplate& table_template : library.templates) {
        if (table_template.indexes.size() != table_template.variables.size())
            refuse("template " + table_template.name + " has " + std::to_string(table_template.indexes.size()) +
                   " indexes for " + std::to_string(table_template.variables.size()) + " variables");
        out.open(1, table_template.power ? "power_lut_template" : "lu_table_template", table_template.name);
        for (std::size_t i = 0; i < table_template.variables.size(); ++i)
            out.quoted(2, "variable_" + std::to_string(i + 1), table_template.variables[i]);
        for (std::size_t i = 0; i < table_template.indexes.size(); ++i)
            if (!table_template.indexes[i].empty())
                out.index(2, i + 1, table_template.indexes[i], "template " + table_template.name);
        out.close(1);
    }
}

void write_pin(Writer& out, const Library& library, const Cell& cell, const Pin& pin) {
    const std::string owner = "cell " + cell.name + " pin " + pin.name;
    out.open(2, "pin", pin.name);
    out.quoted_if_set(3, "direction", pin.direction);
    out.number_if_set(3, "capacitance", pin.capacitance);
    out.number_if_set(3, "rise_capacitance", pin.rise_capacitance);
    out.number_if_set(3, "fall_capacitance", pin.fall_capacitance);
    out.number_if_set(3, "max_transition", pin.max_transition);
    out.number_if_set(3, "max_capacitance", pin.max_capacitance);
    out.quoted_if_set(3, "function", pin.function);
    out.quoted_if_set(3, "related_power_pin", pin.related_power_pin);
    out.quoted_if_set(3, "related_ground_pin", pin.related_ground_pin);

    for (const TimingGroup& timing : pin.timing) {
        out.open_unnamed(3, "timing");
        out.quoted_if_set(4, "related_pin", timing.related_pin);
        out.quoted_if_set(4, "timing_sense", timing.timing_sense);
        out.quoted_if_set(4, "timing_type", timing.timing_type);
        out.quoted_if_set(4, "when", timing.when);
        out.quoted_if_set(4, "sdf_cond", timing.sdf_cond);
        for (const Table& table : timing.tables) {
            check_template(library, table, false, owner);
            out.table(4, table, owner);
        }
        out.close(3);
    }

    for (const InternalPower& power : pin.internal_power) {
        out.open_unnamed(3, "internal_power");
        out.quoted_if_set(4, "related_pin", power.related_pin);
        out.quoted_if_set(4, "when", power.when);
        for (const Table& table : power.tables) {
            check_template(library, table, true, owner);
            out.table(4, table, owner);
        }
        out.close(3);
    }
    out.close(2);
}

void write_cell(Writer& out, const Library& library, const Cell& cell) {
    out.text += '\n';
    out.open(1, "cell", cell.name);
    for (const std::string& comment : cell.comments)
        out.comment(2, comment);
    out.number_if_set(2, "area", cell.area);
    out.quoted_if_set(2, "cell_footprint", cell.cell_footprint);
    out.number_if_set(2, "cell_leakage_power", cell.cell_leakage_power);
    for (const LeakagePower& leakage : cell.leakage_power) {
        out.open_unnamed(2, "leakage_power");
        out.quoted_if_set(3, "when", leakage.when);
        out.number(3, "value", leakage.value);
        out.close(2);
    }
    for (const PgPin& pin : cell.pg_pins) {
        out.open(2, "pg_pin", pin.name);
        out.quoted_if_set(3, "pg_type", pin.pg_type);
        out.quoted_if_set(3, "related_bias_pin", pin.related_bias_pin);
        out.quoted_if_set(3, "voltage_name", pin.voltage_name);
        out.close(2);
    }
    for (const Pin& pin : cell.pins)
        write_pin(out, library, cell, pin);
    for (const Group& group : cell.state_groups)
        out.group(2, group);
    out.close(1);
}

}  // namespace

std::string format_library(const Library& library, NumberStyle style) {
    Writer out(style);
    out.open(0, "library", library.name);
    for (const std::string& comment : library.comments)
        out.comment(1, comment);
    write_header(out, library);
    write_templates(out, library);
    for (const Cell& cell : library.cells)
        write_cell(out, library, cell);
    out.close(0);
    return std::move(out.text);
}

void write_library(const Library& library, const std::string& path, NumberStyle style) {
    // Whole text first, so a refused model leaves an old file alone
    replace_file(path, format_library(library, style));
}

}  // namespace huceff::liberty
