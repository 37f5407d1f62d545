// Cells, set-ups and grids of one huceff char run, its jobs and their costs
#pragma once

#include "char/grid.h"
#include "char/jobs.h"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

// Runs a list of jobs and returns one report per job
using JobRunner = std::function<std::vector<JobReport>(const std::vector<Job>&)>;

struct CharRun {
    std::vector<CellConfig> cells;
    std::map<std::string, DeckSetup> setups;
    std::map<std::string, Grid> grids;
    std::map<std::string, double> point_seconds;  // estimated cost of one point, by cell
    std::string corner_folder;  // one folder of job folders per cell
    int workers = 1;
    JobRunner run_jobs;
};

// Point and job times of a run, by cell
struct Costs {
    std::map<std::string, std::vector<double>> point_seconds;
    std::map<std::string, std::vector<std::pair<std::string, double>>> job_seconds;
    std::vector<double> load_seconds;
};

// Estimated time of one point of a cell with this many devices, after its session's model load
double estimated_point_seconds(size_t devices);

// Every index point of the grid
std::vector<Probe> grid_probes(const Grid& grid);

// Points of every arc, output edge and side state at the probes that have no result, each once
std::vector<Point> missing_points(const DeckSetup& setup, const std::vector<Probe>& probes, const Results& results);

// Keys of the grid points that have no result
std::vector<std::string> missing_grid_keys(const DeckSetup& setup, const Grid& grid, const Results& results);

// Chunks per cell from each cell's estimated point time. The cell with the longest chunk is cut
// into one more chunk while its chunks keep twice a model load of points, up to twice as many chunks
// as workers or the cell count plus the worker count, whichever is more, and the counts with the
// shortest estimated wall time are kept.
std::map<std::string, size_t> chunk_counts(const std::map<std::string, double>& cell_seconds, int workers);

// Chunked jobs for every cell's points, the longest first, in the folder <corner>/<cell>/<prefix>NN
std::vector<Job> plan_jobs(const CharRun& run, const std::map<std::string, std::vector<Point>>& points,
                           const std::string& prefix);

// Runs the jobs and adds their results to each cell's
void simulate(const CharRun& run, const std::vector<Job>& jobs, std::map<std::string, Results>& results);

// Results of every job folder of a cell. A key in two folders is an error.
Results read_cell_results(const std::string& folder);

// ngspice over a pool of workers, printing progress and keeping the costs
JobRunner ngspice_runner(const std::map<std::string, DeckSetup>& setups, int workers, int retries, Costs& costs);

// Median and largest point time per cell, and the median model load
void print_costs(const Costs& costs);

}  // namespace huceff::characterise
