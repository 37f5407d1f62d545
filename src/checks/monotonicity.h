// Monotonicity of delay and slew tables along input slew and output load
#pragma once

#include "char/cell_config.h"
#include "liberty/library.h"

#include <optional>
#include <string>
#include <vector>

namespace huceff::checks {

// Each cell_rise, cell_fall, rise_transition and fall_transition table is walked along
// input_net_transition and along total_output_net_capacitance, read by variable name in either
// order. A step from an entry to its neighbour at the next larger index is a finding when the
// value falls by more than 0.01 % of the larger magnitude of the two values. For two positive
// values this is 0.01 % of the earlier one. It also holds across zero and for two negative
// values (a delay at the fastest slew can be either), and two equal values are never a finding.
// Power tables are not judged, because internal energy falls with load by design as the
// short-circuit current shrinks. Constraint tables are not judged either, because they are indexed
// by pin transitions and a setup or hold time can fall as either grows. A finding fails nothing.

// True when the step from earlier to later is a finding
bool decreases(double earlier, double later);

// One entry of a table, without the slew of a table over load only or the load of one over slew only
struct TablePoint {
    std::optional<double> slew;
    std::optional<double> load;
    double value = 0;
};

struct MonotonicityFinding {
    std::string cell;
    std::string group;  // "A->Y negative_unate default" or "S->X positive_unate when !A0&A1"
    std::string table;
    std::string axis;  // input_net_transition or total_output_net_capacitance
    TablePoint earlier;
    TablePoint later;
};

// Fall from earlier to later in percent of the larger magnitude of the two
double fall_pct(const MonotonicityFinding& finding);

// Findings of one table, slew index outer and load index inner whatever the order of its axes.
// A scalar table has none. Throws std::runtime_error on an axis of another name, an index that
// does not rise, a value that is not finite or values that do not fit the indexes.
std::vector<MonotonicityFinding> table_findings(const liberty::Table& table, const std::string& cell,
                                                const std::string& group);

// Label of a timing group of an output pin
std::string group_label(const std::string& output_pin, const liberty::TimingGroup& group);

struct CellMonotonicity {
    int tables = 0;  // delay and slew tables judged
    std::vector<MonotonicityFinding> findings;
};

// Every delay and slew table of a cell; a table error is thrown with its place, pin and group
CellMonotonicity cell_monotonicity(const liberty::Cell& cell);

struct MonotonicityResult {
    std::string cell;
    std::string twin;
    CellMonotonicity ours;
    CellMonotonicity twins;
    std::string error;  // set when either side could not be checked
};

struct MonotonicityCheck {
    std::vector<MonotonicityResult> results;
    std::string time_unit;  // of the kit's header, "1ns"; empty when the kit is unreadable
    std::string capacitance_unit;  // "1 pf"
};

// Reads lib_dir/<cell>.lib for every cell and its twin in kit_lib. A library that cannot be read,
// a missing cell or twin, other units than the kit's and a table error set the cell's error.
MonotonicityCheck check_monotonicity(const std::vector<characterise::CellConfig>& cells, const std::string& lib_dir,
                                     const std::string& kit_lib);

// Printout line of one cell
std::string format_monotonicity_line(const MonotonicityResult& result);

// Markdown report naming the command that generated it
std::string format_monotonicity_report(const MonotonicityCheck& check, const std::string& corner,
                                       const std::string& command_line);

}  // namespace huceff::checks
