// Units of the Liberty header
#include "liberty/library.h"

#include <cctype>

namespace huceff::liberty {

double capacitance_unit_farads(const Header& header) {
    std::string unit;
    for (char c : header.capacitive_load_unit) unit += char(std::tolower(static_cast<unsigned char>(c)));
    if (unit == "pf") return header.capacitive_load_scale * 1e-12;
    if (unit == "ff") return header.capacitive_load_scale * 1e-15;
    throw std::runtime_error("capacitive_load_unit '" + header.capacitive_load_unit + "' is not supported");
}

}  // namespace huceff::liberty
