// Characterisation grids, their file and the refinement judgement
#pragma once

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

// Sweep coordinates along one index: the index points and `density - 1` points evenly between each pair
std::vector<double> sweep_values(const std::vector<double>& index, int density);

// Where a sweep or a cell centre is simulated for one written table
struct Probe {
    double slew = 0;
    double load = 0;
};
std::vector<Probe> refinement_probes(const Grid& grid, int density);

// A written table's simulated value at any probe or grid point
using TableValue = std::function<double(double slew, double load)>;

struct Miss {
    int axis = 0;  // 0 adds a slew, 1 adds a load
    double at = 0;  // index value to add
    double simulated = 0;
    double interpolated = 0;
    double excess = 0;  // miss over the allowed error, above 1 where it fails
    std::string table;
};

struct Tolerance {
    double percent = 1.0;
    double absolute = 0.0005;  // library time unit (0.5 ps in ns)
};

// Misses of one table along three lines per axis and at every cell centre
std::vector<Miss> judge_table(const Grid& grid, const TableValue& value, const Tolerance& tolerance, int density,
                              const std::string& table);

// One index point per round at the largest miss, on an axis that has not yet gained
// `points_per_axis` points over the starting grid
Grid refine_grid(const Grid& grid, const std::vector<Miss>& misses, const Grid& start, size_t points_per_axis);

}  // namespace huceff::characterise
