// Characterisation grids, their file, the refinement judgement and the limit check
#pragma once

#include "liberty/library.h"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

struct Grid {
    std::vector<double> slews;  // index_1, input_net_transition
    std::vector<double> loads;  // index_2, total_output_net_capacitance
};

// cells/grids.toml: one table per corner and cell
std::map<std::string, Grid> read_grids(const std::string& path, const std::string& corner);
void write_grids(const std::string& path, const std::string& corner, const std::map<std::string, Grid>& grids,
                 const std::string& command);

// Sweep coordinates along one index: the index points and `density - 1` points evenly between each pair.
// A density below 1 throws.
std::vector<double> sweep_values(const std::vector<double>& index, int density);

// Where a sweep or a cell centre is simulated for one written table
struct Probe {
    double slew = 0;
    double load = 0;
};
std::vector<Probe> refinement_probes(const Grid& grid, int density);

// Interval of the index holding x, counted from its first point, the last one for x at the top
size_t interval(const std::vector<double>& index, double x);

// Centre of the grid cell between slews i, i + 1 and loads j, j + 1, at six significant digits
Probe cell_centre(const Grid& grid, size_t i, size_t j);

// A written table's simulated value at any probe or grid point
using TableValue = std::function<double(double slew, double load)>;

// A written table's values at the grid points, as the calculator's lookup reads them
liberty::Table grid_table(const Grid& grid, const TableValue& value, const std::string& name);

// Allowed error, the larger of a share of the simulated value and an absolute time
struct Tolerance {
    double percent = 0;
    double absolute = 0;  // library time unit
};

// 1 % or 0.5 ps, the aim of the refinement, in a library time unit of `time_unit` seconds
Tolerance refinement_tolerance(double time_unit);

// limits.arc_error_pct and arc_error_ps of the specification's limits file, in the library time unit
Tolerance specification_limit(const std::string& path, double time_unit);

// Interpolation error over the allowed error, above 1 where it fails
double error_share(double simulated, double interpolated, const Tolerance& tolerance);

// A crossing probe lies where a default group's states cross, an inside probe anywhere else off both indexes
enum class ProbeKind { slew_sweep, load_sweep, centre, crossing, inside };

// A probe on a load of the index is on a slew sweep, one on a slew of the index on a load sweep, and
// one off both at a grid cell's centre is a centre
ProbeKind probe_kind(const Grid& grid, double slew, double load);

// Simulated value of one written table at one probe off the index, and the lookup's value there
struct ProbeError {
    ProbeKind kind = ProbeKind::slew_sweep;
    double slew = 0;
    double load = 0;
    double simulated = 0;
    double interpolated = 0;
    std::string table;
    bool split_slew = false;  // of a crossing or inside probe, a candidate on the slew axis
    bool split_load = false;  // of a crossing or inside probe, a candidate on the load axis
    bool pinned = false;  // from the pinned probes
    Probe split_at{};  // where a crossing or inside probe's candidates lie
};

// Every sweep probe along three lines per axis and every cell centre
std::vector<ProbeError> probe_errors(const Grid& grid, const TableValue& value, int density, const std::string& table);

// Every probe against the specification's limit
struct LimitJudgement {
    double worst_share = 0;
    std::vector<ProbeError> beyond;  // probes whose share is above 1
};
LimitJudgement judge_against_limit(const std::vector<ProbeError>& probes, const Tolerance& limit);

// Where the bilinear interpolation of the largest state at each grid point, which a default group
// writes, lies furthest above the largest of the interpolated states
struct Crossing {
    size_t slew_interval = 0;  // the grid cell
    size_t load_interval = 0;
    Probe at;  // at six significant digits
    double gap = 0;  // in the tables' unit
    bool split_slew = false;  // no state is the largest at both slews of one load of the interval
    bool split_load = false;  // no state is the largest at both loads of one slew of the interval
};

// One crossing per grid cell whose four corners have no common largest state, at the largest gap
// on the inner points of a mesh of `steps` steps per side. Where the order changes only across a
// diagonal, both splits are set. Fewer than two states or steps below 2 throw.
std::vector<Crossing> crossings(const Grid& grid, const std::vector<TableValue>& states, int steps);

struct Miss {
    int axis = 0;  // 0 adds a slew, 1 adds a load
    double at = 0;  // index value to add
    double simulated = 0;
    double interpolated = 0;
    double excess = 0;  // miss over the allowed error, above 1 where it fails
    std::string table;
};

// Refinement candidates among the probes over the tolerance. A centre that misses no more than
// a sweep through its slew or load interval is left out, because it would spend the other axis's
// budget on one axis's curvature. A crossing or an inside probe is a candidate on each axis that
// its splits name, whatever the sweeps miss.
std::vector<Miss> refinement_misses(const Grid& grid, const std::vector<ProbeError>& probes, const Tolerance& tolerance);

// Refinement candidates of one table
std::vector<Miss> judge_table(const Grid& grid, const TableValue& value, const Tolerance& tolerance, int density,
                              const std::string& table);

// One index point per round at the largest miss, on an axis that has not yet gained
// `points_per_axis` points over the starting grid
Grid refine_grid(const Grid& grid, const std::vector<Miss>& misses, const Grid& start, size_t points_per_axis);

}  // namespace huceff::characterise
