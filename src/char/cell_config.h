// Cell list read from cells/cells.toml
#pragma once

#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

struct CellConfig {
    std::string name;
    std::string netlist;  // resolved against the folder of the configuration file
    std::string twin;
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;  // output pin to Liberty function
};

// Cells in file order. Errors name the file and key, and a cell of several outputs is refused.
std::vector<CellConfig> read_cell_config(const std::string& path);

// Footprint shared by the drive strengths of a cell, inv_x8 giving inv; throws without _xN
std::string footprint_of(const std::string& cell);

// Drive strength N of a cell named with the suffix _xN; throws without it
int drive_of(const std::string& cell);

}  // namespace huceff::characterise
