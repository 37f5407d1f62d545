// huceff char: characterisation of our cells into Liberty
#pragma once

#include <string>
#include <vector>

namespace huceff::characterise {

struct CharOptions {
    std::string cells = "cells/cells.toml";
    std::string grids = "cells/grids.toml";
    std::string probes = "cells/probes.toml";  // the probe sample of the full grid check
    std::string pinned = "cells/pinned_probes.toml";  // probes that the checks and the refinement keep for good
    std::string templates = "templates";
    std::string corner = "tt_025C_1v80";
    std::string kit_lib;  // the kit's Liberty of the corner when empty
    std::string out = "build/char";
    std::string lib_dir = "build/lib";
    std::string pending = "signoff/pending";
    std::string library = "huceff_sky130";  // signoff's name of the library, the NAME of its pending keys
    std::string limits = "signoff/huceff_sky130.limits.toml";
    std::vector<std::string> only;  // cells to run, all when empty
    int workers = 1;
    int retries = 3;
    double step_scale = 1;
    bool refine = false;
    bool write_only = false;
    bool check_grid = false;  // the refinement sweep on the committed grids of the chosen cells
    bool check_probes = false;  // the committed probe sample of the chosen cells, simulated afresh
};

// Runs what the options ask for and returns the exit status
int run_char(const CharOptions& options);

}  // namespace huceff::characterise
