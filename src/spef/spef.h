// SPEF model, reader and writer
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace huceff::spef {

struct Location {
    std::string file;
    int line = 0;
};

// Read failure with the place it happened; what() starts with "file:line: "
class ReadError : public std::runtime_error {
public:
    ReadError(const Location& where, const std::string& message);
    Location where;
};

std::string place_text(const Location& where);  // "file:line: ", empty when there is no file

// A name as the netlist and OpenSTA give it: each escape \c becomes c, so sample_q\[7\] is sample_q[7]
std::string unescaped(const std::string& name);

// *C x y of a port or connection, as written (the standard gives these no unit)
struct Point {
    double x = 0;
    double y = 0;
};

// Names are kept as written after the name map is applied, escapes and bus bits included,
// so that a file written from the model reads back equal.
struct Port {
    std::string name;
    char direction = 'I';  // I, O or B
    std::optional<Point> coordinates;  // *C
    std::optional<double> capacitance;  // *L, farad
    std::string cell;  // *D, empty when not given
    Location where;
};

// One *CONN entry
struct Connection {
    std::string pin;  // "inst<delimiter>pin" for *I, the port name for *P
    bool port = false;  // *P rather than *I
    char direction = 'I';  // I, O or B
    std::optional<double> capacitance;  // *L, farad
    std::string cell;  // *D, empty when not given
    Location where;
    std::optional<Point> coordinates;  // *C
};

// One *CAP entry: grounded when `other` is empty, coupling otherwise
struct Capacitor {
    std::string node;
    std::string other;
    double farads = 0;
    Location where;
};

// One *RES or *INDUC entry
struct Resistor {
    std::string first;
    std::string second;
    double ohms = 0;
    Location where;
};
struct Inductor {
    std::string first;
    std::string second;
    double henries = 0;
    Location where;
};

struct Net {
    std::string name;
    double total_capacitance = 0;  // farad, as *D_NET gives it
    std::vector<Connection> connections;
    std::vector<Capacitor> capacitors;
    std::vector<Resistor> resistors;
    std::vector<Inductor> inductors;
    Location where;
};

struct Header {
    std::string standard;  // *SPEF
    std::string design, date, vendor, program, version;
    std::vector<std::string> design_flow;  // one string at least, as the standard requires
    std::string divider = "/", delimiter = ":", bus_delimiter = "[]";
    double time_scale = 1e-9;  // second per *T_UNIT unit
    double capacitance_scale = 1e-12;  // farad per *C_UNIT unit
    double resistance_scale = 1;  // ohm per *R_UNIT unit
    double inductance_scale = 1e-6;  // henry per *L_UNIT unit
};

struct Spef {
    Header header;
    std::vector<std::string> power_nets;
    std::vector<std::string> ground_nets;
    std::vector<Port> ports;
    std::vector<Net> nets;  // in file order, every value in SI units

    const Net* find_net(const std::string& name) const;
};

// Reading: units applied, name map expanded. Every header item is required, and each entry
// (a header item, a name map pair, a port, a *CONN, *CAP, *RES or *INDUC entry) ends at the
// end of its line. Throws ReadError.
Spef read_spef(const std::string& path);
Spef read_spef_text(const std::string& text, const std::string& name);

// Writing in the header's units, without a name map. Internal nodes should be named
// net:number, as OpenSTA drops other names with a warning. Each number is the shortest text
// whose product with the unit gives the value back. A value that no number in the unit gives
// (2.14e-15 F in FF, say) reads back within an ulp. Throws std::runtime_error on a model it
// cannot write.
std::string format_spef(const Spef& spef);
void write_spef(const Spef& spef, const std::string& path);  // temporary name then rename

}  // namespace huceff::spef
