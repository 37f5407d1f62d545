// Grid refinement of our cells and the check of a committed grid
#pragma once

#include "char/grid.h"
#include "char/run.h"

#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

// Probe errors of every written table of a cell, one list per table
std::vector<std::vector<ProbeError>> cell_probe_errors(const DeckSetup& setup, const Grid& grid, const Results& results);

// Refinement candidates of every written table against a tolerance in the cell's time unit
std::vector<Miss> judge_cell(const DeckSetup& setup, const Grid& grid, const Results& results, const Tolerance& tolerance);

// The refinement sweep on each cell's committed grid, reusing the results of the last run.
// Every probe is judged against the specification's limit, and the refinement may add no
// index point. Returns the exit status.
int check_grids(const CharRun& run, const std::map<std::string, Grid>& starts, const std::string& limits_path);

struct Refinement {
    std::map<std::string, Results> results;
    std::map<std::string, std::string> incomplete;  // why a cell's refinement stopped early
};

// Refinement rounds from each cell's grid, then the final grid's own points. Once the budget is
// spent, up to two more rounds add a point each while a probe misses the specification's limit.
// A cell whose round has failed points stops refining. grids_path is written only when every cell completed.
Refinement refine_cells(CharRun& run, std::map<std::string, Grid> starts, const std::string& grids_path,
                        const std::string& corner, const std::string& limits_path);

}  // namespace huceff::characterise
