// huceff char: characterisation of our cells into Liberty
#pragma once

#include "char/grid.h"
#include "char/jobs.h"

#include <string>
#include <vector>

namespace huceff::characterise {

struct CharOptions {
    std::string cells = "cells/cells.toml";
    std::string grids = "cells/grids.toml";
    std::string templates = "templates";
    std::string corner = "tt_025C_1v80";
    std::string kit_lib;  // default: the kit's Liberty of the corner
    std::string out = "build/char";
    std::string lib_dir = "build/lib";
    std::string pending = "signoff/pending";
    std::string limits = "signoff/huceff_sky130.limits.toml";
    std::vector<std::string> only;  // cells to run, default all
    int workers = 1;
    int retries = 3;
    double step_scale = 1;
    bool refine = false;
    bool write_only = false;
    std::string check_grid;  // cell whose committed grid the refinement sweep checks
};

// Runs what the options ask for and returns the exit status
int run_char(const CharOptions& options);

// The Liberty cell for one characterised cell, from its results on its grid.
// Throws when a point of the grid has no result.
liberty::Library build_cell_library(const DeckSetup& setup, const Grid& grid, const Results& results,
                                    double area_um2, const std::string& twin);

// Pointwise maximum over an arc's side states for one output edge, where the arc has several
double written_value(const Arc& arc, const std::string& output_edge, bool delay, const Results& results, double slew,
                     double load, int state);

}  // namespace huceff::characterise
