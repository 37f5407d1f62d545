// RC network of one net, its moments and its pi model
#pragma once

#include <string>
#include <vector>

namespace huceff::rc {

// Nodes are numbered from 0. Every node carries its grounded capacitance (wire and pin
// together); resistors join nodes. Built from SPEF by the caller, which merges resistors
// below 1 mOhm and checks that every pin is reachable before this point.
struct Network {
    std::string name;
    std::vector<std::string> nodes;  // node names by index
    int driver = 0;  // node of the driving pin
    struct Resistor {
        int first = 0;
        int second = 0;
        double ohms = 0;
    };
    std::vector<Resistor> resistors;
    std::vector<double> capacitance;  // farad to ground, per node
    struct Receiver {
        std::string pin;
        int node = 0;
    };
    std::vector<Receiver> receivers;
};

// Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the driver, and the transfer H(s) = 1 + m1 s + m2 s^2
// + m3 s^3 + ... to each receiver, in SI units (y1 farad, y2 farad second, y3 farad second^2,
// m1 second, m2 second^2, m3 second^3). -m1 is the Elmore delay.
struct Moments {
    double y1 = 0, y2 = 0, y3 = 0;
    struct Receiver {
        double m1 = 0, m2 = 0, m3 = 0;
    };
    std::vector<Receiver> receivers;  // in the order of Network::receivers
};

// Solves the conductance matrix with the driver node as the source (Eigen sparse Cholesky).
// Throws std::runtime_error naming the net on a node that no resistor path joins to the driver,
// a resistor that is not positive or a node index out of range.
Moments compute_moments(const Network& network);

// O'Brien and Savarino: C1 = y1 - y2^2/y3, C2 = y2^2/y3, R = -y3^2/y2^3. Where R or C2 is not
// positive, or the fit is near singular, the pi model is lumped (C1 = y1, R = C2 = 0) with the
// reason. The fit is near singular where C2 is below 1e-6 of y1, or above y1 by more than a
// share of 1e-12 (C1 would be negative). C2 above y1 by less is rounding, and C2 is set to y1.
// Throws std::runtime_error on a moment that is not finite or a negative y1.
struct PiModel {
    double c1 = 0, r = 0, c2 = 0;
    bool lumped = false;
    std::string reason;  // why it is lumped, empty otherwise
};
PiModel pi_model(const Moments& moments);

}  // namespace huceff::rc
