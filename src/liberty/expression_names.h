// Names in the Boolean expressions of a cell
#pragma once

#include "liberty/library.h"

namespace huceff::liberty {

// Fails at the attribute when a pin function, three_state, x_function or when is garbled, or names
// something other than a pin, bus or state of the cell. OpenSTA can crash on such a name. Fails also
// when related_pin names something other than a pin or bus of the cell, when the Verilog condition
// sdf_cond is garbled, and at a timing group without related_pin or related_bus_pins. A name in sdf_cond that is no pin or
// bus of the cell adds a warning with its place.
void check_expression_names(const Group& cell, const std::string& cell_name, std::vector<std::string>& warnings);

}  // namespace huceff::liberty
