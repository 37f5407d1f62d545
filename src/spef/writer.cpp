// SPEF writer
#include "spef/spef.h"
#include "common/text_file.h"
#include "spef/format.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <iterator>
#include <string_view>
#include <system_error>

namespace huceff::spef {

namespace {

[[noreturn]] void refuse(const std::string& message) {
    throw std::runtime_error("cannot write SPEF: " + message);
}

std::string shortest(double value) {
    char digits[32];
    auto result = std::to_chars(digits, digits + sizeof digits, value);
    return std::string(digits, result.ptr);
}

double parsed(const std::string& text) {
    double value = 0;
    std::from_chars(text.data(), text.data() + text.size(), value);
    return value;
}

// Shortest text of a value in the unit whose product with the scale is the value again. Several
// numbers can give the same product, and the quotient can miss by an ulp, so the quotient and its
// neighbours are tried. Where none of them gives the value back, the quotient is written and reads
// back within an ulp.
std::string number_text(double value, double scale, const std::string& owner) {
    if (!std::isfinite(value))
        refuse(owner + " is " + shortest(value));
    const double quotient = value / scale;
    const double below = std::nextafter(quotient, -INFINITY);
    const double above = std::nextafter(quotient, INFINITY);
    const double candidates[] = {quotient, below, above, std::nextafter(below, -INFINITY),
                                 std::nextafter(above, INFINITY)};
    std::string best;
    for (double candidate : candidates) {
        std::string text = shortest(candidate);
        if (candidate * scale == value && (best.empty() || text.size() < best.size()))
            best = std::move(text);
    }
    return best.empty() ? shortest(quotient) : best;
}

bool plain(char c) {
    return c > ' ' && c < 0x7f && c != '"' && c != '*' && c != '/' && c != '\\';
}

// A name the reader takes as one word without a name map index: printable characters, '"' and '*'
// escaped, and no '/' that opens a comment
void check_name(const std::string& name, const std::string& owner) {
    if (name.empty())
        refuse(owner + " has an empty name");
    const auto bad = [&] { refuse(owner + " name '" + name + "' cannot be written as one SPEF word"); };
    if (name.front() == '*')
        bad();
    for (std::size_t i = 0; i < name.size(); ++i) {
        const char c = name[i];
        if (plain(c))
            continue;
        const bool escape_follows = i + 1 < name.size() && name[i + 1] == '\\';
        if (c == '\\' && i + 1 < name.size() && name[i + 1] > ' ' && name[i + 1] < 0x7f)
            ++i;
        else if (!(c == '/' && i + 1 < name.size() && (plain(name[i + 1]) || escape_follows)))
            bad();
    }
}

void check_string(const std::string& text, const std::string& owner) {
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '\n' || text[i] == '"' || (text[i] == '\\' && (i + 1 == text.size() || text[i + 1] == '\n')))
            refuse(owner + " \"" + text + "\" cannot be written as a SPEF string");
        if (text[i] == '\\')
            ++i;
    }
}

char direction_checked(char direction, const std::string& owner) {
    if (direction != 'I' && direction != 'O' && direction != 'B')
        refuse(owner + " has direction '" + std::string(1, direction) + "', not I, O or B");
    return direction;
}

// "*T_UNIT 1 NS": the largest unit whose multiplier is at least one and gives the scale back
std::string unit_line(const Header& header, const detail::Quantity& quantity) {
    const double scale = header.*quantity.scale;
    if (!(scale > 0) || !std::isfinite(scale))
        refuse(std::string(quantity.keyword) + " scale " + shortest(scale) + " is not positive");
    std::string fallback;
    for (std::size_t i = 0; i < quantity.count; ++i) {
        const detail::Unit& unit = quantity.units[i];
        const std::string multiplier = number_text(scale, unit.factor, std::string(quantity.keyword));
        if (parsed(multiplier) * unit.factor != scale)
            continue;
        const std::string line = std::string(quantity.keyword) + " " + multiplier + " " + std::string(unit.name);
        if (parsed(multiplier) >= 1)
            return line;
        fallback = line;
    }
    if (fallback.empty())
        refuse(std::string(quantity.keyword) + " scale " + shortest(scale) + " is no exact multiple of a unit");
    return fallback;
}

class Writer {
public:
    explicit Writer(const Header& header) : header_(header) {}

    std::string text;

    void header();
    void names(std::string_view keyword, const std::vector<std::string>& names);
    void ports(const std::vector<Port>& ports);
    void net(const Net& net);

private:
    void attributes(const std::optional<Point>& coordinates, const std::optional<double>& capacitance,
                    const std::string& cell, const std::string& owner);
    void quoted(std::string_view keyword, const std::string& value);
    void value(double si, double scale, const std::string& owner);

    const Header& header_;
};

void Writer::quoted(std::string_view keyword, const std::string& value) {
    check_string(value, std::string(keyword));
    text.append(keyword).append(" \"").append(value).append("\"\n");
}

void Writer::value(double si, double scale, const std::string& owner) {
    text += number_text(si, scale, owner);
}

void Writer::header() {
    quoted("*SPEF", header_.standard);
    quoted("*DESIGN", header_.design);
    quoted("*DATE", header_.date);
    quoted("*VENDOR", header_.vendor);
    quoted("*PROGRAM", header_.program);
    quoted("*VERSION", header_.version);

    if (header_.design_flow.empty())
        refuse("*DESIGN_FLOW has no string, and the standard requires one");
    text += "*DESIGN_FLOW";
    for (const std::string& flow : header_.design_flow) {
        check_string(flow, "*DESIGN_FLOW");
        text += " \"" + flow + "\"";
    }
    text += "\n";

    // Separators
    const std::string_view allowed = detail::hierarchy_characters;
    const std::pair<const char*, const std::string*> separators[] = {{"*DIVIDER", &header_.divider},
                                                                      {"*DELIMITER", &header_.delimiter}};
    for (const auto& [keyword, character] : separators) {
        if (character->size() != 1 || allowed.find(character->front()) == std::string_view::npos)
            refuse(std::string(keyword) + " '" + *character + "' is not one of " + std::string(allowed));
        text += std::string(keyword) + " " + *character + "\n";
    }
    const std::string& bus = header_.bus_delimiter;
    if (std::find(std::begin(detail::bus_delimiters), std::end(detail::bus_delimiters), bus) ==
        std::end(detail::bus_delimiters))
        refuse("*BUS_DELIMITER '" + bus + "' is not a bus prefix and its suffix");
    text += "*BUS_DELIMITER " + bus.substr(0, 1) + (bus.size() > 1 ? " " + bus.substr(1) : "") + "\n";

    // Units
    for (const detail::Quantity& quantity : detail::quantities)
        text += unit_line(header_, quantity) + "\n";
}

void Writer::names(std::string_view keyword, const std::vector<std::string>& names) {
    if (names.empty())
        return;
    text += keyword;
    for (const std::string& name : names) {
        check_name(name, std::string(keyword));
        text += " " + name;
    }
    text += "\n";
}

void Writer::attributes(const std::optional<Point>& coordinates, const std::optional<double>& capacitance,
                        const std::string& cell, const std::string& owner) {
    if (coordinates) {
        text += " *C ";
        value(coordinates->x, 1, owner + " x coordinate");
        text += " ";
        value(coordinates->y, 1, owner + " y coordinate");
    }
    if (capacitance) {
        text += " *L ";
        value(*capacitance, header_.capacitance_scale, owner + " *L");
    }
    if (!cell.empty()) {
        check_name(cell, owner + " *D");
        text += " *D " + cell;
    }
}

void Writer::ports(const std::vector<Port>& ports) {
    if (ports.empty())
        return;
    text += "\n*PORTS\n";
    for (const Port& port : ports) {
        const std::string owner = "port " + port.name;
        check_name(port.name, owner);
        text += port.name + " " + direction_checked(port.direction, owner);
        attributes(port.coordinates, port.capacitance, port.cell, owner);
        text += "\n";
    }
}

void Writer::net(const Net& net) {
    const std::string owner = "net " + net.name;
    check_name(net.name, owner);
    text += "\n*D_NET " + net.name + " ";
    value(net.total_capacitance, header_.capacitance_scale, owner + " total capacitance");
    text += "\n";

    // Connections
    if (!net.connections.empty())
        text += "*CONN\n";
    for (const Connection& connection : net.connections) {
        const std::string pin_owner = owner + " pin " + connection.pin;
        check_name(connection.pin, pin_owner);
        if (!connection.port && !detail::joins_instance_and_pin(connection.pin, header_.delimiter))
            refuse(pin_owner + " is not an instance and a pin joined by '" + header_.delimiter + "'");
        text += (connection.port ? "*P " : "*I ") + connection.pin + " " +
                direction_checked(connection.direction, pin_owner);
        attributes(connection.coordinates, connection.capacitance, connection.cell, pin_owner);
        text += "\n";
    }

    // Capacitors
    if (!net.capacitors.empty())
        text += "*CAP\n";
    std::size_t number = 0;
    for (const Capacitor& capacitor : net.capacitors) {
        check_name(capacitor.node, owner + " capacitor node");
        text += std::to_string(++number) + " " + capacitor.node + " ";
        if (!capacitor.other.empty()) {
            check_name(capacitor.other, owner + " capacitor node");
            text += capacitor.other + " ";
        }
        value(capacitor.farads, header_.capacitance_scale, owner + " capacitor " + std::to_string(number));
        text += "\n";
    }

    // Resistors and inductors
    const auto two_terminal = [&](std::string_view keyword, const auto& elements, auto member, double scale) {
        if (elements.empty())
            return;
        text.append(keyword).append("\n");
        std::size_t count = 0;
        for (const auto& element : elements) {
            const std::string element_owner = owner + " " + std::string(keyword) + " " + std::to_string(++count);
            check_name(element.first, element_owner);
            check_name(element.second, element_owner);
            text += std::to_string(count) + " " + element.first + " " + element.second + " ";
            value(element.*member, scale, element_owner);
            text += "\n";
        }
    };
    two_terminal("*RES", net.resistors, &Resistor::ohms, header_.resistance_scale);
    two_terminal("*INDUC", net.inductors, &Inductor::henries, header_.inductance_scale);
    text += "*END\n";
}

}  // namespace

std::string format_spef(const Spef& spef) {
    Writer out(spef.header);
    out.header();
    if (!spef.power_nets.empty() || !spef.ground_nets.empty())
        out.text += "\n";
    out.names("*POWER_NETS", spef.power_nets);
    out.names("*GROUND_NETS", spef.ground_nets);
    out.ports(spef.ports);
    for (const Net& net : spef.nets)
        out.net(net);
    return std::move(out.text);
}

void write_spef(const Spef& spef, const std::string& path) {
    // Whole text first, so a refused model leaves an old file alone
    replace_file(path, format_spef(spef));
}

}  // namespace huceff::spef
