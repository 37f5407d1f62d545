// Deck rendering, ngspice jobs and the measurement reader
#pragma once

#include "char/cell_config.h"
#include "char/function.h"
#include "char/point.h"
#include "liberty/library.h"

#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace huceff::characterise {

// Deck inputs of one cell and corner
struct DeckSetup {
    CellConfig cell;
    std::vector<Arc> arcs;
    liberty::Header header;
    std::string corner;
    std::string section;  // model library section, e.g. tt
    std::string models;  // absolute path of the combined model library
    std::string netlist;  // absolute path
    double vdd = 0;
    double temperature = 0;
    double time_unit = 0;  // seconds per library time unit
    double capacitance_unit = 0;  // farads per library capacitance unit
    std::string chunk_template;
    std::string point_template;
    std::string spiceinit;
    std::string leakage_template;
    double step_scale = 1;  // time step limit as a share of the usual one
    int drive = 1;  // drive strength of the cell, from its name's _xN suffix
    int stages = 1;  // stages from the inputs to the output, from the netlist
};

struct Job {
    std::string cell;
    std::string name;
    std::string folder;
    std::vector<Point> points;
};

struct JobReport {
    std::string cell;
    std::string name;
    std::string folder;
    Results results;
    std::vector<std::string> failed;  // keys with no result after every retry
    std::map<std::string, std::string> failure_reasons;  // of each failed key, from its last session
    std::vector<double> point_seconds;  // cost of each point after the first of a session
    double seconds = 0;
    double load_seconds = 0;  // first session's time to its first point, less the median point
    int sessions = 0;
};

// A number as the decks write it, at six significant digits
std::string spice_number(double value);

// Placeholder values that every deck of the cell shares: cell, corner, models, section, netlist,
// temperature, vdd and the instance line
std::map<std::string, std::string> deck_values(const DeckSetup& setup);

// Deck text of the points, with every stop time times stop_scale.
// A cell with other than one output is refused, as the deck loads one output only.
std::string render_deck(const DeckSetup& setup, const std::vector<Point>& points, const std::string& job,
                        double stop_scale);

// Fills {name} placeholders. A placeholder without value, a value never used, a stray } and
// a { without its closing brace are errors naming the template, the brace ones with line and column.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& name);

// Reads `point KEY delay slew supply_charge input_charge final_level` lines. An unknown or
// repeated key throws. A point goes to `failed` when it has no line, an unreadable one, or a
// final output level more than 1 % of vdd from the rail of its edge, with the reason in `reasons`.
Results parse_results(const std::string& log, const std::vector<Point>& points, double time_unit, double derate,
                      double vdd, std::vector<std::string>& failed,
                      std::map<std::string, std::string>* reasons = nullptr);

// One job and its retries. A retry simulates the failed points again with twice the stop time,
// and a session that exits non-zero fails all its points.
JobReport run_job(const DeckSetup& setup, const Job& job, int retries);

// Empty for an ngspice session that exited with status 0, else how it ended
std::string session_ending(int status);

// task(0) to task(count - 1) on a pool of workers. After all have run, the first exception's
// message is thrown again as std::runtime_error.
void run_pool(size_t count, int workers, const std::function<void(size_t)>& task);

// Jobs over a worker pool
using Progress = std::function<void(const JobReport&, size_t done, size_t total)>;
std::vector<JobReport> run_jobs(const std::map<std::string, DeckSetup>& setups, const std::vector<Job>& jobs,
                                int workers, int retries, const Progress& progress);

// Whole text files
std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

// Lines `KEY fields` of a kept file, without blank and # lines. `add` reads the fields after the
// key and returns false when they do not read. An unreadable line or a second line of a key throws
// with the file and line.
void read_keyed_lines(const std::string& path, const std::string& what,
                      const std::function<bool(const std::string& key, std::istringstream& fields)>& add);

// Results kept in a run folder
void write_results(const std::string& path, const Results& results);
Results read_results(const std::string& path);

}  // namespace huceff::characterise
