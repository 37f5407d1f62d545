// Merge of several Liberty libraries into one
#pragma once

#include "liberty/library.h"

#include <string>
#include <vector>

namespace huceff::liberty {

// Reads each file with read_library and returns one library named `name` that holds every
// cell and template of the files. Headers must be equal, and a cell or template name may be
// given once. Throws ReadError for a file that cannot be read and std::runtime_error for the
// rest, naming the item and the files.
Library merge_libraries(const std::vector<std::string>& paths, const std::string& name);

}  // namespace huceff::liberty
