// Net capacitances of huceff net against OpenSTA's after read_spef
#pragma once

#include <map>
#include <string>
#include <vector>

namespace huceff::checks {

// One line `net NAME pin P wire W total T` of sta/net_capacitance.tcl, in farad
struct StaNet {
    double pin = 0, wire = 0, total = 0;
    int line = 0;
};

struct StaCapacitances {
    std::string side;  // min or max
    std::map<std::string, StaNet> nets;
};

// Reads the printout of sta/net_capacitance.tcl. Throws std::runtime_error with file:line on a
// line that does not parse, a net given twice, a missing `unit farad SIDE` line, and a missing
// `end of nets N` line or one whose count differs from the nets read.
StaCapacitances read_sta_capacitances(const std::string& path);

// The largest relative difference of a net's total capacitance that passes
constexpr double net_capacitance_limit = 1e-3;

struct NetTotal {
    std::string net;
    double total = 0;  // farad, wire and pins as OpenSTA counts them
};

struct NetDifference {
    std::string net;
    double ours = 0, theirs = 0;
    double relative = 0;  // (ours - theirs) / theirs
};

struct NetComparison {
    int compared = 0;
    NetDifference largest;  // by size of the relative difference
    std::vector<NetDifference> over;  // beyond net_capacitance_limit
    std::vector<std::string> missing;  // our nets that OpenSTA does not list
    std::vector<std::string> unmatched;  // OpenSTA's nets with wire capacitance that we do not list
    bool pass() const { return compared > 0 && over.empty() && missing.empty() && unmatched.empty(); }
};

NetComparison compare_net_totals(const std::vector<NetTotal>& ours, const StaCapacitances& theirs);

}  // namespace huceff::checks
