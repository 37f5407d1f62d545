// Paths and file writes shared by the report commands
#pragma once

#include <string>

namespace huceff::app {

// Writes through a temporary file and a rename, so a failed write leaves an old report alone
void write_report(const std::string& path, const std::string& text);

// Kit path through $PDK_ROOT, so the command in a report header reads the same on every machine
std::string shown_kit_path(const std::string& path);

// The characteriser's staging folder of the corner
std::string default_lib_dir(const std::string& corner);

// The kit's Liberty of the corner under $PDK_ROOT
std::string default_kit_lib(const std::string& corner);

// reports/<stem>_<process>.md, tt for tt_025C_1v80
std::string default_report(const std::string& stem, const std::string& corner);

}  // namespace huceff::app
