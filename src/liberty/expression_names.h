// Names in the Boolean expressions of a cell
#pragma once

#include "liberty/library.h"

namespace huceff::liberty {

// Fails at the attribute when a pin function, three_state, x_function or when is garbled, or names
// something other than a pin, bus or state of the cell. OpenSTA can crash on such a name.
void check_expression_names(const Group& cell, const std::string& cell_name);

}  // namespace huceff::liberty
