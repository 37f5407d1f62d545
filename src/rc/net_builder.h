// RC network of a SPEF net with the receivers' pin capacitances from Liberty
#pragma once

#include "liberty/library.h"
#include "rc/network.h"
#include "spef/spef.h"

#include <string>
#include <vector>

namespace huceff::rc {

// Which pin capacitance of Liberty a receiver takes: rise_capacitance or fall_capacitance where
// the pin has them, else capacitance
enum class Edge { rise, fall };

struct BuiltNet {
    Network network;
    std::string driver;  // the driving pin or input port, as the SPEF names it
    bool port_driver = false;  // driven by an input port rather than a cell's output
    double wire_capacitance = 0;  // farad, grounded and coupling capacitors of the net
    double pin_capacitance = 0;  // farad, of the receivers and of a driver pin that Liberty gives one
    bool lumped = false;  // no *RES, so every node is one
    bool coupled = false;  // a coupling capacitor was grounded with factor one
    int merged = 0;  // resistors below 1 mOhm whose nodes were merged
};

// Resistances below this merge their two nodes, so a zero-ohm resistor is a short
constexpr double short_ohms = 1e-3;

// The driver is the *CONN pin of direction O, or the port of direction I. Throws std::runtime_error,
// naming the net and the place, on no driver or two, on a receiver whose *D cell or pin is in none
// of the libraries, on a pin that no resistor path joins to the driver, and on a coupling capacitor
// that touches none of the net's nodes.
BuiltNet build_net(const spef::Net& net, const std::string& delimiter, const std::vector<liberty::Library>& libraries,
                   Edge edge);

}  // namespace huceff::rc
