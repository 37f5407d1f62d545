/* SPEF grammar: header, name map, power and ground nets, ports and detailed nets, an entry a line */
%define api.pure full
%define api.prefix {spef_}
%define api.token.prefix {SPEF_}
%define api.value.type {huceff::spef::detail::Token}
%define parse.error custom
%define parse.lac full
%locations
%param {yyscan_t scanner}
%parse-param {huceff::spef::detail::ParseState& state}

%code requires {
#include "spef/spef.h"

#include <cstddef>
#include <cstdint>
#include <optional>
#include <string>
#include <unordered_map>
#include <vector>

#ifndef YY_TYPEDEF_YY_SCANNER_T
#define YY_TYPEDEF_YY_SCANNER_T
typedef void* yyscan_t;
#endif

namespace huceff::spef::detail {

// Token text points into the scan buffer, which outlives the parse
struct Token {
    const char* text;
    std::size_t length;
};

// Optional items of a port or *CONN entry
struct Attributes {
    std::optional<Point> coordinates;
    std::optional<double> capacitance;
    std::string cell;
};

struct MappedName {
    std::string name;
    int line = 0;
};

inline constexpr int header_items = 14;

// Model under construction and scanner position for one file
struct ParseState {
    std::string file;
    Spef spef;
    std::unordered_map<std::uint64_t, MappedName> name_map;
    int header_lines[header_items] = {};  // line of each header item, 0 until it is read
    std::vector<std::string> strings;  // of *DESIGN_FLOW
    Attributes attributes;  // of the entry being read
    Net* net = nullptr;  // open *D_NET

    int line = 1;
    bool line_open = false;  // a token since the last end of line
    bool at_end = false;  // the last end of line is the one the end of the file gives
    Token token{};

    bool failed = false;
    int error_line = 0;
    std::string error_message;

    Location location(int at) const { return Location{file, at}; }
    void fail(int at, const std::string& message);
};

// Parses data[0, size), where data[size] and data[size + 1] must be NUL. Throws ReadError.
Spef parse_buffer(char* data, std::size_t size, const std::string& file);

}  // namespace huceff::spef::detail
}

%code {
#include "spef/format.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <string_view>
#include <system_error>
#include <utility>

int spef_lex(SPEF_STYPE* value, SPEF_LTYPE* location, yyscan_t scanner);

namespace {

using huceff::spef::Capacitor;
using huceff::spef::Connection;
using huceff::spef::Inductor;
using huceff::spef::Location;
using huceff::spef::Net;
using huceff::spef::Point;
using huceff::spef::Port;
using huceff::spef::ReadError;
using huceff::spef::Resistor;
using huceff::spef::detail::Attributes;
using huceff::spef::detail::ParseState;
using huceff::spef::detail::Token;

std::string symbol_text(yysymbol_kind_t symbol);

void spef_error(SPEF_LTYPE* location, yyscan_t, ParseState& state, const char* message) {
    state.fail(location->first_line, message);
}

// Actions throw ReadError. Every list is left-recursive, so the parser's stacks stay in the arrays
// of yyparse's own frame (200 states, and 20 for the lookahead correction) and an exception
// leaves nothing allocated behind.
[[noreturn]] void fail_at(const ParseState& state, int line, const std::string& message) {
    throw ReadError(state.location(line), message);
}

std::string_view view(const Token& token) {
    return std::string_view(token.text, token.length);
}

std::string quoted(const Token& token) {
    return "'" + std::string(view(token).substr(0, 60)) + "'";
}

// Header items in the order the standard gives them
enum Item {
    standard_item, design_item, date_item, vendor_item, program_item, version_item, design_flow_item,
    divider_item, delimiter_item, bus_delimiter_item, time_unit_item, capacitance_unit_item,
    resistance_unit_item, inductance_unit_item
};
const char* const item_keywords[huceff::spef::detail::header_items] = {
    "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
    "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"};

void mark(ParseState& state, Item item, int line) {
    int& seen = state.header_lines[item];
    if (seen != 0)
        fail_at(state, line, std::string(item_keywords[item]) + " is given twice, first at line " +
                                 std::to_string(seen));
    seen = line;
}

void finish_header(const ParseState& state, int line) {
    for (int item = 0; item < huceff::spef::detail::header_items; ++item)
        if (state.header_lines[item] == 0)
            fail_at(state, line, std::string("the header has no ") + item_keywords[item]);
}

double number_of(const ParseState& state, const Token& token, int line, const char* what) {
    std::string_view text = view(token);
    if (text.size() > 1 && text.front() == '+' && text[1] != '-')
        text.remove_prefix(1);
    double number = 0;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), number);
    if (error != std::errc() || end != text.data() + text.size() || !std::isfinite(number)) {
        std::string message = quoted(token) + " is not a number (" + what + ")";
        if (text.find(':') != std::string_view::npos && error == std::errc())
            message += ", and min:typ:max triplets are not read";
        fail_at(state, line, message);
    }
    return number;
}

void check_identifier(const ParseState& state, const Token& token, int line) {
    const std::string_view text = view(token);
    const bool digits = std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; });
    if (!digits || text.find_first_not_of('0') == std::string_view::npos)
        fail_at(state, line, "entry number " + quoted(token) + " is not a positive integer");
}

// Index of "*12" or of the start of "*12:3", and the length of its "*12"
std::uint64_t index_of(const ParseState& state, const Token& token, int line, std::size_t& length) {
    const char* begin = token.text + 1;
    const char* end = token.text + token.length;
    std::uint64_t index = 0;
    auto [stop, error] = std::from_chars(begin, end, index);
    if (error != std::errc())
        fail_at(state, line, "name map index " + quoted(token) + " is out of range");
    length = static_cast<std::size_t>(stop - token.text);
    return index;
}

// A name with its leading name map index expanded. A slash alone is a word only for *DIVIDER.
std::string name_of(const ParseState& state, const Token& token, int line) {
    if (view(token) == "/")
        fail_at(state, line, "'/' is not a name");
    if (token.length == 0 || token.text[0] != '*')
        return std::string(view(token));
    std::size_t length = 0;
    const std::uint64_t index = index_of(state, token, line, length);
    auto found = state.name_map.find(index);
    if (found == state.name_map.end())
        fail_at(state, line, "unknown name map index *" + std::to_string(index) + " in " + quoted(token));

    // The rest is a pin, a node number, a lower level or a bus bit
    const std::string_view rest = view(token).substr(length);
    const huceff::spef::Header& header = state.spef.header;
    if (!rest.empty() && rest.front() != header.delimiter.front() && rest.front() != header.divider.front() &&
        rest.front() != header.bus_delimiter.front())
        fail_at(state, line, "name map index *" + std::to_string(index) + " is followed by " +
                                 quoted(Token{rest.data(), rest.size()}) + " in " + quoted(token));
    return found->second.name + std::string(rest);
}

void add_mapped_name(ParseState& state, const Token& index_token, const Token& name, int line) {
    std::size_t length = 0;
    if (index_token.length < 2 || index_token.text[0] != '*')
        fail_at(state, line, "name map entry " + quoted(index_token) + " is not an index *number");
    const std::uint64_t index = index_of(state, index_token, line, length);
    if (length != index_token.length)
        fail_at(state, line, "name map entry " + quoted(index_token) + " is not an index *number");
    if (name.length > 0 && name.text[0] == '*')
        fail_at(state, line, "name map index *" + std::to_string(index) + " maps to the index " + quoted(name));
    const huceff::spef::detail::MappedName mapped{std::string(view(name)), line};
    auto [entry, added] = state.name_map.try_emplace(index, mapped);
    if (!added)
        fail_at(state, line, "name map index *" + std::to_string(index) + " is given twice, first at line " +
                                 std::to_string(entry->second.line));
}

char direction_of(const ParseState& state, const Token& token, int line) {
    const std::string_view text = view(token);
    if (text != "I" && text != "O" && text != "B")
        fail_at(state, line, "direction " + quoted(token) + " is not I, O or B");
    return text.front();
}

// One of the characters the standard allows
void set_character(ParseState& state, Item item, const Token& token, int line, std::string& field) {
    mark(state, item, line);
    const std::string_view allowed = huceff::spef::detail::hierarchy_characters;
    if (token.length != 1 || allowed.find(token.text[0]) == std::string_view::npos)
        fail_at(state, line, std::string(item_keywords[item]) + " " + quoted(token) + " is not one of " +
                                 std::string(allowed));
    field.assign(token.text, 1);
}

// A prefix alone, or a prefix and its matching suffix, written apart or together
void set_bus_delimiter(ParseState& state, int line, const Token& first, const Token* second) {
    mark(state, bus_delimiter_item, line);
    std::string text(view(first));
    if (second)
        text += view(*second);
    const auto& pairs = huceff::spef::detail::bus_delimiters;
    if (std::find(std::begin(pairs), std::end(pairs), text) == std::end(pairs))
        fail_at(state, line, "*BUS_DELIMITER '" + text + "' is not a bus prefix and its suffix");
    state.spef.header.bus_delimiter = text;
}

void set_unit(ParseState& state, Item item, int line, const Token& count, const Token& unit) {
    mark(state, item, line);
    const huceff::spef::detail::Quantity& quantity = huceff::spef::detail::quantities[item - time_unit_item];
    const double number = number_of(state, count, line, "unit multiplier");
    if (!(number > 0))
        fail_at(state, line, std::string(quantity.keyword) + " multiplier " + quoted(count) + " is not positive");
    for (std::size_t i = 0; i < quantity.count; ++i)
        if (view(unit) == quantity.units[i].name) {
            state.spef.header.*quantity.scale = number * quantity.units[i].factor;
            return;
        }
    std::string known;
    for (std::size_t i = 0; i < quantity.count; ++i)
        known += (i == 0 ? "" : i + 1 == quantity.count ? " or " : ", ") + std::string(quantity.units[i].name);
    fail_at(state, line, std::string(quantity.keyword) + " unit " + quoted(unit) + " is not " + known);
}

void set_attribute_once(const ParseState& state, bool given, int line, const char* keyword) {
    if (given)
        fail_at(state, line, std::string(keyword) + " is given twice in one entry");
}

void add_port(ParseState& state, const Token& name, const Token& direction, int line) {
    Port& port = state.spef.ports.emplace_back();
    port.name = name_of(state, name, line);
    port.direction = direction_of(state, direction, line);
    port.coordinates = state.attributes.coordinates;
    port.capacitance = state.attributes.capacitance;
    port.cell = std::move(state.attributes.cell);
    port.where = state.location(line);
}

void add_connection(ParseState& state, bool port, const Token& pin, const Token& direction, int line) {
    Connection connection;
    connection.pin = name_of(state, pin, line);
    connection.port = port;
    connection.direction = direction_of(state, direction, line);
    connection.capacitance = state.attributes.capacitance;
    connection.cell = std::move(state.attributes.cell);
    connection.coordinates = state.attributes.coordinates;
    connection.where = state.location(line);
    const std::string& delimiter = state.spef.header.delimiter;
    if (!port && !huceff::spef::detail::joins_instance_and_pin(connection.pin, delimiter))
        fail_at(state, line, "*I pin '" + connection.pin + "' is not an instance and a pin joined by '" +
                                 delimiter + "'");
    state.net->connections.push_back(std::move(connection));
}

void begin_net(ParseState& state, const Token& name, const Token& capacitance, int line) {
    Net& net = state.spef.nets.emplace_back();
    net.name = name_of(state, name, line);
    net.total_capacitance = number_of(state, capacitance, line, "total capacitance") *
                            state.spef.header.capacitance_scale;
    net.where = state.location(line);
    state.net = &net;
}

void add_capacitor(ParseState& state, const Token& identifier, const Token& node, const Token* other,
                   const Token& value, int line) {
    check_identifier(state, identifier, line);
    Capacitor& capacitor = state.net->capacitors.emplace_back();
    capacitor.node = name_of(state, node, line);
    if (other)
        capacitor.other = name_of(state, *other, line);
    capacitor.farads = number_of(state, value, line, "capacitance") * state.spef.header.capacitance_scale;
    capacitor.where = state.location(line);
}

void add_resistor(ParseState& state, const Token& identifier, const Token& first, const Token& second,
                  const Token& value, int line) {
    check_identifier(state, identifier, line);
    Resistor& resistor = state.net->resistors.emplace_back();
    resistor.first = name_of(state, first, line);
    resistor.second = name_of(state, second, line);
    resistor.ohms = number_of(state, value, line, "resistance") * state.spef.header.resistance_scale;
    resistor.where = state.location(line);
}

void add_inductor(ParseState& state, const Token& identifier, const Token& first, const Token& second,
                  const Token& value, int line) {
    check_identifier(state, identifier, line);
    Inductor& inductor = state.net->inductors.emplace_back();
    inductor.first = name_of(state, first, line);
    inductor.second = name_of(state, second, line);
    inductor.henries = number_of(state, value, line, "inductance") * state.spef.header.inductance_scale;
    inductor.where = state.location(line);
}

}  // namespace
}

%token END_OF_FILE 0 "end of file"
%token WORD "word"
%token STRING "string"
%token EOL "end of line"
%token SPEF "*SPEF" DESIGN "*DESIGN" DATE "*DATE" VENDOR "*VENDOR" PROGRAM "*PROGRAM" VERSION "*VERSION"
%token DESIGN_FLOW "*DESIGN_FLOW" DIVIDER "*DIVIDER" DELIMITER "*DELIMITER" BUS_DELIMITER "*BUS_DELIMITER"
%token T_UNIT "*T_UNIT" C_UNIT "*C_UNIT" R_UNIT "*R_UNIT" L_UNIT "*L_UNIT"
%token NAME_MAP "*NAME_MAP" POWER_NETS "*POWER_NETS" GROUND_NETS "*GROUND_NETS" PORTS "*PORTS"
%token D_NET "*D_NET" CONN "*CONN" CAP "*CAP" RES "*RES" INDUC "*INDUC" END "*END"
%token P "*P" I "*I" C "*C" L "*L" D "*D"

%%

file
    : header { finish_header(state, @1.last_line); } name_map power_nets ground_nets ports nets
    ;

header
    : header_item
    | header header_item
    ;

header_item
    : SPEF STRING EOL { mark(state, standard_item, @1.first_line); state.spef.header.standard = view($2); }
    | DESIGN STRING EOL { mark(state, design_item, @1.first_line); state.spef.header.design = view($2); }
    | DATE STRING EOL { mark(state, date_item, @1.first_line); state.spef.header.date = view($2); }
    | VENDOR STRING EOL { mark(state, vendor_item, @1.first_line); state.spef.header.vendor = view($2); }
    | PROGRAM STRING EOL { mark(state, program_item, @1.first_line); state.spef.header.program = view($2); }
    | VERSION STRING EOL { mark(state, version_item, @1.first_line); state.spef.header.version = view($2); }
    | DESIGN_FLOW strings EOL {
          mark(state, design_flow_item, @1.first_line);
          state.spef.header.design_flow = std::move(state.strings);
          state.strings.clear();
      }
    | DIVIDER WORD EOL { set_character(state, divider_item, $2, @1.first_line, state.spef.header.divider); }
    | DELIMITER WORD EOL {
          set_character(state, delimiter_item, $2, @1.first_line, state.spef.header.delimiter);
      }
    | BUS_DELIMITER WORD EOL { set_bus_delimiter(state, @1.first_line, $2, nullptr); }
    | BUS_DELIMITER WORD WORD EOL { set_bus_delimiter(state, @1.first_line, $2, &$3); }
    | T_UNIT WORD WORD EOL { set_unit(state, time_unit_item, @1.first_line, $2, $3); }
    | C_UNIT WORD WORD EOL { set_unit(state, capacitance_unit_item, @1.first_line, $2, $3); }
    | R_UNIT WORD WORD EOL { set_unit(state, resistance_unit_item, @1.first_line, $2, $3); }
    | L_UNIT WORD WORD EOL { set_unit(state, inductance_unit_item, @1.first_line, $2, $3); }
    ;

strings
    : STRING { state.strings.emplace_back(view($1)); }
    | strings STRING { state.strings.emplace_back(view($2)); }
    ;

name_map
    : %empty
    | NAME_MAP EOL mapped_names
    ;

mapped_names
    : %empty
    | mapped_names WORD WORD EOL { add_mapped_name(state, $2, $3, @2.first_line); }
    ;

power_nets
    : %empty
    | POWER_NETS net_names EOL { state.spef.power_nets = std::move(state.strings); state.strings.clear(); }
    ;

ground_nets
    : %empty
    | GROUND_NETS net_names EOL { state.spef.ground_nets = std::move(state.strings); state.strings.clear(); }
    ;

net_names
    : WORD { state.strings.push_back(name_of(state, $1, @1.first_line)); }
    | net_names WORD { state.strings.push_back(name_of(state, $2, @2.first_line)); }
    ;

ports
    : %empty
    | PORTS EOL port_entries
    ;

port_entries
    : %empty
    | port_entries WORD WORD attributes EOL { add_port(state, $2, $3, @2.first_line); }
    ;

attributes
    : %empty { state.attributes = Attributes{}; }
    | attributes attribute
    ;

attribute
    : C WORD WORD {
          set_attribute_once(state, state.attributes.coordinates.has_value(), @1.first_line, "*C");
          state.attributes.coordinates = Point{number_of(state, $2, @2.first_line, "x coordinate"),
                                               number_of(state, $3, @3.first_line, "y coordinate")};
      }
    | L WORD {
          set_attribute_once(state, state.attributes.capacitance.has_value(), @1.first_line, "*L");
          state.attributes.capacitance = number_of(state, $2, @2.first_line, "pin capacitance") *
                                         state.spef.header.capacitance_scale;
      }
    | D WORD {
          set_attribute_once(state, !state.attributes.cell.empty(), @1.first_line, "*D");
          state.attributes.cell = name_of(state, $2, @2.first_line);
      }
    ;

nets
    : %empty
    | nets net
    ;

net
    : D_NET WORD WORD EOL { begin_net(state, $2, $3, @1.first_line); }
      connections capacitors resistors inductors END EOL { state.net = nullptr; }
    ;

connections
    : %empty
    | CONN EOL connection_entries
    ;

connection_entries
    : %empty
    | connection_entries P WORD WORD attributes EOL { add_connection(state, true, $3, $4, @2.first_line); }
    | connection_entries I WORD WORD attributes EOL { add_connection(state, false, $3, $4, @2.first_line); }
    ;

capacitors
    : %empty
    | CAP EOL capacitor_entries
    ;

capacitor_entries
    : %empty
    | capacitor_entries WORD WORD WORD EOL { add_capacitor(state, $2, $3, nullptr, $4, @2.first_line); }
    | capacitor_entries WORD WORD WORD WORD EOL { add_capacitor(state, $2, $3, &$4, $5, @2.first_line); }
    ;

resistors
    : %empty
    | RES EOL resistor_entries
    ;

resistor_entries
    : %empty
    | resistor_entries WORD WORD WORD WORD EOL { add_resistor(state, $2, $3, $4, $5, @2.first_line); }
    ;

inductors
    : %empty
    | INDUC EOL inductor_entries
    ;

inductor_entries
    : %empty
    | inductor_entries WORD WORD WORD WORD EOL { add_inductor(state, $2, $3, $4, $5, @2.first_line); }
    ;

%%

namespace {

std::string symbol_text(yysymbol_kind_t symbol) {
    std::string name = yysymbol_name(symbol);
    if (name.size() >= 2 && name.front() == '"' && name.back() == '"')
        name = name.substr(1, name.size() - 2);
    return name;
}

// Name of the token the scanner gave last, with its text for a word or string
std::string found_text(const ParseState& state, yysymbol_kind_t symbol) {
    if (symbol == YYSYMBOL_EOL && state.at_end)
        return "end of file";
    std::string found = symbol_text(symbol);
    if (symbol == YYSYMBOL_WORD || symbol == YYSYMBOL_STRING)
        found += " " + quoted(state.token);
    return found;
}

}  // namespace

// Names the unexpected token with its text, and the open net at a *D_NET or the end of the file
static int yyreport_syntax_error(const yypcontext_t* context, yyscan_t, ParseState& state) {
    if (state.failed)
        return 0;

    yysymbol_kind_t expected[6];
    int count = yypcontext_expected_tokens(context, expected, 6);
    yysymbol_kind_t unexpected = yypcontext_token(context);
    const SPEF_LTYPE& where = *yypcontext_location(context);

    std::string message = "syntax error, unexpected " + found_text(state, unexpected);
    if (count > 0 && count <= 5) {
        message += ", expecting ";
        for (int i = 0; i < count; ++i) {
            if (i > 0)
                message += i + 1 == count ? " or " : ", ";
            message += symbol_text(expected[i]);
        }
    }
    const bool ends_file = unexpected == YYSYMBOL_YYEOF || (unexpected == YYSYMBOL_EOL && state.at_end);
    if (state.net && (unexpected == YYSYMBOL_D_NET || ends_file))
        message += " (net " + state.net->name + " from line " + std::to_string(state.net->where.line) +
                   " has no *END)";
    state.fail(where.first_line, message);
    return 0;
}
