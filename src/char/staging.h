// Liberty of our cells, staged and gated by the twin comparison
#pragma once

#include "char/grid.h"
#include "char/jobs.h"
#include "char/leakage.h"
#include "liberty/library.h"

#include <map>
#include <string>

namespace huceff::characterise {

// The Liberty cell for one characterised cell, from its results on its grid and the leakage of
// its input states. Throws when a point of the grid has no result or a state no leakage.
liberty::Library build_cell_library(const DeckSetup& setup, const Grid& grid, const Results& results,
                                    const Leakage& leakage, double area_um2, const std::string& twin);

// Side states with a timing group of their own, then -1 for the default group
std::vector<int> written_states(const Arc& arc);

// Pointwise maximum over an arc's side states for one output edge, where the arc has several
double written_value(const Arc& arc, const std::string& output_edge, bool delay, const Results& results, double slew,
                     double load, int state);

// Internal energy of one point in joule: the supply's energy over the transient, less what it put
// into the load on a rising output and less the leakage of the states before and after the input's
// crossing over their shares of the window
double internal_energy(const DeckSetup& setup, const Arc& arc, const Point& point, const Result& result,
                       const Leakage& leakage);

// The written rise_power or fall_power entry, in the capacitance unit times volt squared: the
// state's energy, or for state -1 the largest over the arc's states
double written_energy(const DeckSetup& setup, const Arc& arc, const std::string& output_edge, const Results& results,
                      const Leakage& leakage, double slew, double load, int state);

// Where staged and written libraries go, and what may excuse a cell
struct StagingPlaces {
    std::string corner_folder;  // holds staging/
    std::string library_folder;  // the corner's folder of written libraries
    std::string corner;
    std::string pending;  // pending list, absent when no file
    std::string library;  // signoff's name of the library, the NAME of its pending keys
    std::string lef;  // the kit's LEF, for each twin's area
};

// Writes each cell whose grid points all have a result and whose input states all have a leakage
// to staging, compares it with its twin and copies a passing cell to the library folder. A failing
// cell's older library file is removed.
// Returns the exit status. A cell that the pending list leaves out fails without failing the run.
int stage_cells(const std::vector<CellConfig>& cells, const std::map<std::string, DeckSetup>& setups,
                const std::map<std::string, Grid>& grids, const std::map<std::string, Results>& results,
                const std::map<std::string, Leakage>& leakage, const std::map<std::string, std::string>& unreadable,
                const liberty::Library& kit, const StagingPlaces& places);

}  // namespace huceff::characterise
