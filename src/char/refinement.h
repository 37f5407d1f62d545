// Grid refinement of our cells, the check of a committed grid and of its probe sample
#pragma once

#include "char/grid.h"
#include "char/run.h"

#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

// One written delay or slew table of a cell
struct WrittenTable {
    const Arc* arc = nullptr;  // of the cell's set-up
    std::string edge;  // output edge
    bool delay = true;  // cell_<edge>, else <edge>_transition
    int state = -1;  // side state, -1 for the default group
    std::string name;  // as the checks print it, such as "A/Y cell_rise"
};

// A probe of one written table, as the sample and the pinned probes hold it
struct SampleProbe {
    std::string table;  // written table, as the checks name it
    double slew = 0;
    double load = 0;
    double share = 0;  // of the specification's limit in the full check
};

// A probe kept for good beside the sample, at a point where a check once missed the limit
struct PinnedProbe {
    std::string corner;
    std::string cell;
    std::string table;  // written table, as the checks name it
    double slew = 0;
    double load = 0;
    std::string place;  // file:line
};

// Every written delay and slew table of a cell, by arc, edge, delay before slew, then state
std::vector<WrittenTable> written_tables(const DeckSetup& setup);

// A table's value from results, the largest over the side states for a default group
double table_value(const WrittenTable& table, const Results& results, double slew, double load);

// Points that a table's value needs at one slew and load
std::vector<Point> table_points(const WrittenTable& table, double slew, double load);

// Where each default group's crossing is simulated, from the grid results
std::vector<Probe> crossing_probes(const DeckSetup& setup, const Grid& grid, const Results& results);

// Probe errors of every written table of a cell, one list per table: the sweeps and centres, a
// default group's crossings, then the table's pinned probes. A pinned probe off both indexes is
// an inside probe split on both axes, or a crossing where its grid cell is one of its table, and
// its candidates lie at the centre of its grid cell.
std::vector<std::vector<ProbeError>> cell_probe_errors(const DeckSetup& setup, const Grid& grid, const Results& results,
                                                       const std::vector<SampleProbe>& pinned = {});

// Refinement candidates of every written table against a tolerance in the cell's time unit
std::vector<Miss> judge_cell(const DeckSetup& setup, const Grid& grid, const Results& results, const Tolerance& tolerance,
                             const std::vector<SampleProbe>& pinned = {});

// The refinement sweep, the crossings and the pinned probes on each cell's committed grid, reusing
// the results of the last run. Every probe is judged against the specification's limit, and the
// refinement may add no index point. The probe sample of each judged cell is written to
// samples_path. Returns the exit status.
int check_grids(const CharRun& run, const std::map<std::string, Grid>& starts, const std::string& limits_path,
                const std::string& corner, const std::string& samples_path, const std::vector<PinnedProbe>& pinned);

// Each cell's committed probe sample and its pinned probes simulated afresh and judged against the
// specification's limit through the lookup on the grid results of the last run. A cell whose sample
// is missing or was drawn on another index or deck fails. A pinned probe on a table that its cell
// does not write or outside the cell's grid throws. Returns the exit status.
int check_probes(const CharRun& run, const std::string& limits_path, const std::string& corner,
                 const std::string& samples_path, const std::vector<PinnedProbe>& pinned);

struct Refinement {
    std::map<std::string, Results> results;
    std::map<std::string, std::string> incomplete;  // why a cell's refinement stopped early
};

// Refinement rounds from each cell's grid, then the final grid's own points. Once the budget is
// spent, up to two more rounds add a point each while a probe, a pinned one included, misses the
// specification's limit.
// A cell whose round has failed points stops refining. grids_path is written only when every cell completed.
Refinement refine_cells(CharRun& run, std::map<std::string, Grid> starts, const std::string& grids_path,
                        const std::string& corner, const std::string& limits_path, const std::vector<PinnedProbe>& pinned);

}  // namespace huceff::characterise
