// Pi models of huceff net against those of OpenSTA's dmp_ceff_elmore
#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace huceff::checks {

// A net and an output edge of its driver, rise or fall
using NetEdge = std::pair<std::string, std::string>;

// One line `pi NET DRIVER EDGE C_NEAR R C_FAR CEFF` of sta/dcalc_pi.tcl, in farad and ohm.
// OpenSTA calls the near capacitor C2 and the far one C1, the reverse of huceff net.
struct StaPiModel {
    std::string driver;  // instance/pin
    double near = 0, resistance = 0, far = 0, ceff = 0;
    int line = 0;
};

struct StaPiModels {
    std::map<NetEdge, StaPiModel> models;
    std::map<std::string, int> unannotated;  // nets that OpenSTA read no parasitics for, by line
};

// Reads the printout of sta/dcalc_pi.tcl. Throws std::runtime_error with file:line on a line that
// does not parse, a figure that is not a number (C_NEAR may be negative, as rounding can leave it
// just below zero, the others may not), a net and edge given twice, a net given both with a pi
// model and as unannotated, a missing `unit farad ohm` line, and a missing `end of pi N` line or
// one whose count differs from the pi lines read.
StaPiModels read_sta_pi_models(const std::string& path);

// The largest relative difference of each value that passes
constexpr double pi_model_limit = 0.01;

// C_near is the difference of two nearly equal moment terms on a net whose load is mostly far,
// so it is compared relative to the larger of itself and this share of OpenSTA's C_near + C_far
constexpr double pi_near_floor = 0.01;

struct OurPiModel {
    std::string net;  // without escapes
    std::string driver;  // instance/pin without escapes
    std::string edge;  // rise or fall
    double near = 0, resistance = 0, far = 0;  // C1, R and C2 of huceff net, in farad and ohm
};

enum PiValue { near_capacitance, pi_resistance, far_capacitance };
constexpr std::array<const char*, 3> pi_value_names{"C_near", "R", "C_far"};

struct PiDifference {
    std::string net, edge;
    PiValue value = near_capacitance;
    double ours = 0, theirs = 0;
    double relative = 0;  // (ours - theirs) over theirs, or over the floor for C_near
};

struct PiComparison {
    int compared = 0;  // nets and edges
    std::array<PiDifference, 3> largest;  // of each value, by size of the relative difference
    std::vector<PiDifference> over;  // beyond pi_model_limit
    std::vector<NetEdge> missing;  // ours that the printout does not list
    std::vector<NetEdge> unmatched;  // the printout's that we do not list
    std::vector<std::pair<NetEdge, std::string>> other_driver;  // with OpenSTA's driver
    bool pass() const {
        return compared > 0 && over.empty() && missing.empty() && unmatched.empty() && other_driver.empty();
    }
};

PiComparison compare_pi_models(const std::vector<OurPiModel>& ours, const StaPiModels& theirs);

}  // namespace huceff::checks
