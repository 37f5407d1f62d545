// Characterisation points and their results
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace huceff::characterise {

// One transient: an arc, an output edge and a side state at one slew and load
struct Point {
    std::string related_pin;
    std::string output_pin;
    std::string output_edge;  // rise or fall
    int state = 0;  // index into the arc's side states
    double slew = 0;  // library time unit, index value
    double load = 0;  // library capacitance unit

    std::string key() const;
};

struct Result {
    double delay = 0;  // library time unit
    double slew = 0;  // library time unit, after derate
    double supply_charge = 0;  // coulomb, from VPWR, negative where VPWR delivers it
    double input_charge = 0;  // coulomb, from the related pin's source
    double final_level = 0;  // volt, the output at the stop time
    double crossing = 0;  // second, where the input crosses its delay threshold
    double stop = 0;  // second, the end of the transient and of both integrals
};

using Results = std::map<std::string, Result>;  // by Point::key

// Index value at the six significant digits that the written Liberty carries, for keys and decks
std::string format_value(double value);

}  // namespace huceff::characterise
