// Comparison of our delay and slew tables with the twins' shipped tables
#pragma once

#include "char/cell_config.h"
#include "char/grid.h"
#include "liberty/library.h"

#include <string>
#include <vector>

namespace huceff::characterise {

struct TableMedian {
    std::string arc;         // e.g. "A->Y"
    std::string twin_group;  // sense and condition, e.g. "positive_unate"
    std::string our_group;   // "default" or "when !B", or "maximum of ..." over several
    std::string table;       // cell_rise, cell_fall, rise_transition or fall_transition
    double median_pct;       // of the absolute entry errors
    int entries;
    std::vector<double> errors_pct = {};  // signed error of each entry, in the twin's order of values
};

struct TwinResult {
    std::string cell, twin;
    double median_pct = 0;
    int entries = 0;
    std::vector<TableMedian> tables;
    bool pass = false;
    double limit_pct = 25.0;
    std::string error;  // set when the comparison could not run; such a cell fails
};

// Error of one entry in percent of the twin's value; throws on a twin value of zero
double entry_error_pct(double ours, double twin);

// Pointwise maximum of tables on one index; throws when the indexes differ
liberty::Table pointwise_maximum(const std::vector<const liberty::Table*>& tables);

// The twin's index, the union over its timing tables. Axes are read by variable
// name in either order. Throws on a table whose axes are not input_net_transition
// and total_output_net_capacitance, naming the cell, pin, group and table.
Grid twin_grid(const liberty::Library& kit, const std::string& twin);

// Compares our cell with its twin so that each entry of the twin's delay and slew
// tables enters the median once. A twin group with a `when` is paired with our
// group of an equivalent `when`. A twin group without `when` of an arc that the twin
// does not split by sense is paired with our default group, and one split by sense
// with our conditional group of that sense. Several of ours of that sense enter as
// their pointwise maximum, which is what the twin's group over those states holds.
// Where the twin splits by sense and we keep only a default group, that group is
// compared with the pointwise maximum of the twin's groups. The cell passes when
// the median of the absolute entry errors is at most limit_pct.
// Throws std::runtime_error when the twin cell, a pin, an arc, a table, a twin
// index point or a paired group is missing, when a twin's `when` matches none of
// our groups, or when two twin groups of an arc have the same sense and condition.
TwinResult compare_with_twin(const liberty::Cell& ours, const liberty::Library& kit,
                             const std::string& twin_cell, double limit_pct = 25.0);

// Throws when time or capacitance units differ, because entries would not compare
void check_same_units(const liberty::Library& ours, const liberty::Library& kit);

// Reads lib_dir/<cell>.lib for every cell and compares it with its twin in kit_lib.
// A cell that cannot be compared carries its error and fails.
std::vector<TwinResult> compare_cells_with_twins(const std::vector<CellConfig>& cells, const std::string& lib_dir,
                                                 const std::string& kit_lib, double limit_pct = 25.0);

// A percentage as both the printout and the report give it
std::string percent_text(double percent);

// The printout line of one cell, with its medians per table
std::string format_twin_line(const TwinResult& result);

// Short Markdown report naming the command that generated it
std::string format_twin_report(const std::vector<TwinResult>& results, const std::string& corner,
                               const std::string& command_line);

}  // namespace huceff::characterise
