// SPEF units, separators and the header fields they set, shared by reader and writer
#pragma once

#include "spef/spef.h"

#include <cstddef>
#include <iterator>
#include <string>
#include <string_view>

namespace huceff::spef::detail {

struct Unit {
    std::string_view name;
    double factor;  // SI value of one unit
};

struct Quantity {
    std::string_view keyword;
    double Header::*scale;
    const Unit* units;
    std::size_t count;  // units, largest first
};

inline constexpr Unit time_units[] = {{"NS", 1e-9}, {"PS", 1e-12}};
inline constexpr Unit capacitance_units[] = {{"PF", 1e-12}, {"FF", 1e-15}};
inline constexpr Unit resistance_units[] = {{"KOHM", 1e3}, {"OHM", 1}};
inline constexpr Unit inductance_units[] = {{"HENRY", 1}, {"MH", 1e-3}, {"UH", 1e-6}};

// In the order the header gives them
inline constexpr Quantity quantities[] = {
    {"*T_UNIT", &Header::time_scale, time_units, std::size(time_units)},
    {"*C_UNIT", &Header::capacitance_scale, capacitance_units, std::size(capacitance_units)},
    {"*R_UNIT", &Header::resistance_scale, resistance_units, std::size(resistance_units)},
    {"*L_UNIT", &Header::inductance_scale, inductance_units, std::size(inductance_units)},
};

// Characters *DIVIDER and *DELIMITER may name, and the values of *BUS_DELIMITER
inline constexpr std::string_view hierarchy_characters = "./:|";
inline constexpr std::string_view bus_delimiters[] = {"[]", "{}", "()", "<>", "[", "{", "(", "<", ":", "."};

// An *I pin is an instance and a pin name with the delimiter between them
inline bool joins_instance_and_pin(const std::string& pin, const std::string& delimiter) {
    const std::size_t at = pin.rfind(delimiter);
    return at != std::string::npos && at != 0 && at + delimiter.size() < pin.size();
}

}  // namespace huceff::spef::detail
