// Error histograms per arc class, from signoff's arcs items and from the twin tables
#pragma once

#include "char/cell_config.h"
#include "char/twin.h"

#include <map>
#include <string>
#include <vector>

namespace huceff::checks {

// Bin edges in percent. Signoff errors lie within a few percent, and twin errors reach tens of
// percent, mostly with our cells the faster.
inline const std::vector<double> signoff_edges = {-2, -1, -0.5, -0.2, -0.1, 0, 0.1, 0.2, 0.5, 1, 2};
inline const std::vector<double> twin_edges = {-60, -50, -40, -30, -20, -10, -5, 0, 5, 10, 20};

enum class ArcClass { inverting_one_stage, positive, non_unate };

// Name of a class as the report gives it
std::string class_name(ArcClass arc_class);

struct ClassifiedArc {
    std::string cell, related_pin, output_pin;
    std::string timing_sense;  // over all side states
    int stages = 0;            // of the cell, from its netlist
    ArcClass arc_class = ArcClass::non_unate;
};

// A negative-unate arc of a one-stage cell is inverting, a positive-unate arc of a cell of
// two or more stages is positive, and a non-unate arc is non-unate. Any other arc is an error
// naming it.
ArcClass classify_arc(const std::string& timing_sense, int stages, const std::string& arc);

// Every arc of the cells, with its sense from the cell function and its cell's stages from the netlist
std::vector<ClassifiedArc> classify_cells(const std::vector<characterise::CellConfig>& cells);

// One delay or slew error in percent
struct ErrorSample {
    std::string cell, related_pin, output_pin;
    std::string kind;   // delay or slew
    std::string edge;   // rise or fall of the output
    double error_pct = 0;
    std::string label;  // signoff's item name, or the cell, arc and table of a twin entry
};

struct SignoffErrors {
    std::vector<ErrorSample> samples;
    std::map<std::string, int> skipped_kinds;    // items of kinds other than delay and slew
    std::map<std::string, int> skipped_corners;  // delay and slew items of other corners
};

// Delay and slew items of checks.arcs.items in signoff's report.json at one corner (tt). The error
// of an item is (table_ps - max(ngspice_ps)) / max(ngspice_ps). Throws naming the file, and the item
// where one is at fault, on a missing or unparsable file, a missing item list, a name that does not
// split into cell/corner/kind/PIN-OUT/edge, or a delay or slew item without a numeric table_ps or a
// non-empty numeric ngspice_ps whose largest value is above zero.
SignoffErrors read_signoff_errors(const std::string& path, const std::string& corner);

// Every entry error of the twin tables; throws on a cell that could not be compared
std::vector<ErrorSample> twin_errors(const std::vector<characterise::TwinResult>& results);

// Bin 0 holds values below the first edge, bin i the values from edge i-1 up to edge i,
// and the last bin the values at or above the last edge
size_t bin_of(double value, const std::vector<double>& edges);

// True when candidate is larger in size than current, or the same size and negative,
// because a table faster than the reference is the error that hides delay
bool worse_error(double candidate, double current);

struct Histogram {
    ArcClass arc_class = ArcClass::non_unate;
    std::string kind, edge;
    std::vector<int> counts;  // one more than the edges
    int entries = 0;
    double median_pct = 0;    // of the signed errors
    double worst_pct = 0;
    std::string worst_label;
};

// One histogram per class, kind and edge in that order, empty ones included. Throws on unsorted
// edges, a sample whose arc is not classified and a kind or edge other than delay, slew, rise and fall.
std::vector<Histogram> build_histograms(const std::vector<ErrorSample>& samples,
                                        const std::vector<ClassifiedArc>& arcs, const std::vector<double>& edges);

struct HistogramSource {
    std::string name;         // heading in the report
    std::string plot_stem;    // signoff or twin, the start of its plot's file name
    std::string count_heading;  // of its counts per arc
    std::string description;  // a sentence on what was read
    std::vector<double> edges;
    int decimals = 2;
    std::vector<ErrorSample> samples;
    std::vector<Histogram> histograms;
};

// Short Markdown report naming the command that generated it
std::string format_histogram_report(const std::vector<HistogramSource>& sources,
                                    const std::vector<ClassifiedArc>& arcs, const SignoffErrors& signoff,
                                    const std::string& corner, const std::string& command_line);

// gnuplot script of one PNG with a panel per class, kind and edge
std::string gnuplot_script(const HistogramSource& source, const std::string& png_path);

}  // namespace huceff::checks
