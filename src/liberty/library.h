// Liberty attribute tree and typed library model
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace huceff::liberty {

struct Location {
    std::string file;
    int line = 0;
    int column = 0;
};

// Read failure with the place it happened
class ReadError : public std::runtime_error {
public:
    ReadError(const Location& where, const std::string& message);
    Location where;
};

std::string place_text(const Location& where);  // "file:line:column: ", empty when there is no file
std::string number_text(double number);  // shortest text that reads back as the same number

// Generic attribute tree
struct Value {
    enum class Kind { Number, String, Word, Expression };
    Kind kind = Kind::Word;
    std::string text;  // unquoted text, as written
    double number = 0;  // for Kind::Number
};

struct Attribute {
    std::string name;
    bool complex = false;  // name(v, ...) rather than name : v
    std::vector<Value> values;
    Location where;
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    std::vector<std::string> comments;  // comments inside the group, in file order
    Location where;

    const Attribute* find_attribute(const std::string& name) const;
    std::vector<const Group*> find_groups(const std::string& type) const;
};

// Typed model
struct TableTemplate {
    std::string name;
    bool power = false;  // power_lut_template rather than lu_table_template
    std::vector<std::string> variables;  // variable_1, variable_2, ...
    std::vector<std::vector<double>> indexes;  // index_1, index_2, ...
};

// One table: values are row-major over index_1 (rows) and index_2 (columns)
struct Table {
    std::string name;  // cell_rise, rise_transition, rise_power, ...
    std::string template_name;  // "scalar" for a table without template
    std::vector<std::string> variables;
    std::vector<std::vector<double>> indexes;
    std::vector<double> values;
    Location where;
};

struct TimingGroup {
    std::string related_pin;
    std::string timing_sense;
    std::string timing_type;
    std::string when;
    std::string sdf_cond;
    std::vector<Table> tables;
    Location where;  // of the group

    const Table* find_table(const std::string& name) const;
};

struct InternalPower {
    std::string related_pin;
    std::string when;
    std::vector<Table> tables;
};

struct PgPin {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
    std::string related_bias_pin = {};  // initialised, so brace lists of the first three stay complete
};

struct Pin {
    std::string name;
    std::string direction;
    std::string function;
    std::optional<double> capacitance;
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::optional<double> max_transition;
    std::optional<double> max_capacitance;
    std::string related_power_pin;
    std::string related_ground_pin;
    std::vector<TimingGroup> timing;
    std::vector<InternalPower> internal_power;
};

struct LeakagePower {
    std::string when;
    double value = 0;
};

struct Cell {
    std::string name;
    std::optional<double> area;
    std::string cell_footprint;
    std::optional<double> cell_leakage_power;
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
    std::vector<LeakagePower> leakage_power;
    std::vector<Group> state_groups;  // ff, latch and statetable, kept as read
    std::vector<std::string> comments;  // written as /* */ before the cell's items

    const Pin* find_pin(const std::string& name) const;
};

struct OperatingConditions {
    std::string name;
    double process = 0;
    double voltage = 0;
    double temperature = 0;
    std::string tree_type;
};

// The header items the characteriser takes from the kit
struct Header {
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string leakage_power_unit;
    double capacitive_load_scale = 1;  // capacitive_load_unit(scale, unit)
    std::string capacitive_load_unit;
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 1;
    double nom_process = 0;
    double nom_voltage = 0;
    double nom_temperature = 0;
    std::vector<OperatingConditions> operating_conditions;
    std::string default_operating_conditions;
};

// Farads per capacitive_load_unit; throws std::runtime_error on a unit other than pf or ff
double capacitance_unit_farads(const Header& header);

struct Library {
    std::string name;
    Header header;
    std::vector<TableTemplate> templates;
    std::vector<Cell> cells;
    std::vector<std::string> comments;  // written as /* */ at the top of the library group
    std::vector<std::string> skipped;  // "file:line group-type name" for each group the model does not use
    std::vector<std::pair<std::string, double>> voltage_map;  // voltage_map(name, volts)
    std::vector<std::string> missing;  // header items the file does not set, their fields left as they were
    std::vector<std::string> warnings;  // "file:line:column: text" of each finding that does not stop the read

    const Cell* find_cell(const std::string& name) const;
    const TableTemplate* find_template(const std::string& name) const;
};

// Reading
Group read_tree(const std::string& path);  // throws ReadError
Group read_tree_text(const std::string& text, const std::string& name);  // throws ReadError
Library build_library(const Group& root);  // throws ReadError
Library read_library(const std::string& path);  // read_tree and build_library

// Numbers are written at six significant digits. A rewrite that must keep every bit of its input
// (huceff liberty roundtrip) writes the shortest text that reads back exactly instead.
enum class NumberStyle { six_digits, exact };

// Writing: temporary name then rename, so a failure leaves no file.
// The target folder must exist, and it is not created.
void write_library(const Library& library, const std::string& path, NumberStyle style = NumberStyle::six_digits);
// Throws std::runtime_error on a model it cannot write
std::string format_library(const Library& library, NumberStyle style = NumberStyle::six_digits);

// Every number and name of two libraries, compared exactly
struct Comparison {
    std::size_t numbers = 0;  // numbers compared
    std::vector<std::string> differences;
};
Comparison compare_libraries(const Library& expected, const Library& actual);
Comparison compare_headers(const Library& expected, const Library& actual);  // header, voltage_map, unset items

}  // namespace huceff::liberty
