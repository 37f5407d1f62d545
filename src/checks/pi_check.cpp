// Comparison of pi models with OpenSTA's dmp_ceff_elmore
#include "checks/pi_check.h"
#include "checks/printout.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>
#include <stdexcept>

namespace huceff::checks {

StaPiModels read_sta_pi_models(const std::string& path) {
    Printout printout = read_printout(path, "unit farad ohm", "pi", {"pi", "unannotated"});
    static const std::regex pi_line(R"(pi (\S+) (\S+) (rise|fall) (\S+) (\S+) (\S+) (\S+))");
    static const std::regex unannotated_line(R"(unannotated (\S+) (\S+))");

    StaPiModels read;
    std::smatch match;
    for (const auto& line : printout.lines) {
        std::string net, name;
        bool twice = false;
        if (std::regex_match(line.text, match, pi_line)) {
            net = match[1];
            auto figure = [&](int group, const char* what, bool signed_value = false) {
                return printout_number(printout, line.number, match[group], what, signed_value);
            };
            StaPiModel model{match[2],
                             figure(4, "a capacitance", true),
                             figure(5, "a resistance"),
                             figure(6, "a capacitance"),
                             figure(7, "a capacitance"),
                             line.number};
            name = net + " " + std::string(match[3]);
            twice = !read.models.emplace(NetEdge{net, match[3]}, model).second;
        } else if (std::regex_match(line.text, match, unannotated_line)) {
            net = name = match[1];
            twice = !read.unannotated.emplace(net, line.number).second;
        } else {
            throw std::runtime_error(printout.at(line.number, "unparsed line '" + line.text + "'"));
        }
        if (twice) throw std::runtime_error(printout.at(line.number, "net " + name + " is given twice"));
        if (read.unannotated.count(net) && read.models.count({net, "rise"}) + read.models.count({net, "fall"}) > 0)
            throw std::runtime_error(printout.at(line.number, fmt::format("net {} has a pi model and no parasitics", net)));
    }
    if (printout.end_count != read.models.size())
        throw std::runtime_error(printout.at(printout.end_line, fmt::format("the end line counts {} pi models, but {} were read",
                                                                            printout.end_count, read.models.size())));
    return read;
}

namespace {

double relative_difference(double ours, double theirs, double reference) {
    if (reference == 0) return ours == theirs ? 0 : INFINITY;
    return (ours - theirs) / reference;
}

}  // namespace

PiComparison compare_pi_models(const std::vector<OurPiModel>& ours, const StaPiModels& theirs) {
    PiComparison comparison;
    std::set<NetEdge> listed;
    for (const auto& model : ours) {
        NetEdge key{model.net, model.edge};
        listed.insert(key);
        auto found = theirs.models.find(key);
        if (found == theirs.models.end()) {
            comparison.missing.push_back(key);
            continue;
        }
        const StaPiModel& reference = found->second;
        if (reference.driver != model.driver) comparison.other_driver.push_back({key, reference.driver});

        double near_reference = std::max(std::fabs(reference.near), pi_near_floor * (reference.near + reference.far));
        std::array<PiDifference, 3> differences{
            PiDifference{model.net, model.edge, near_capacitance, model.near, reference.near,
                         relative_difference(model.near, reference.near, near_reference)},
            PiDifference{model.net, model.edge, pi_resistance, model.resistance, reference.resistance,
                         relative_difference(model.resistance, reference.resistance, reference.resistance)},
            PiDifference{model.net, model.edge, far_capacitance, model.far, reference.far,
                         relative_difference(model.far, reference.far, reference.far)}};
        ++comparison.compared;
        for (const auto& difference : differences) {
            PiDifference& largest = comparison.largest[difference.value];
            if (comparison.compared == 1 || std::fabs(difference.relative) > std::fabs(largest.relative))
                largest = difference;
            if (!(std::fabs(difference.relative) <= pi_model_limit)) comparison.over.push_back(difference);
        }
    }
    for (const auto& [key, model] : theirs.models)
        if (!listed.count(key)) comparison.unmatched.push_back(key);
    return comparison;
}

}  // namespace huceff::checks
