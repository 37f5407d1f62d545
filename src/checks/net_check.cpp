// Comparison of net capacitances with OpenSTA
#include "checks/net_check.h"
#include "checks/printout.h"

#include <fmt/format.h>

#include <cmath>
#include <regex>
#include <set>
#include <stdexcept>

namespace huceff::checks {

StaCapacitances read_sta_capacitances(const std::string& path) {
    Printout printout = read_printout(path, "unit farad (min|max)", "nets", {"net"});
    static const std::regex net_line(R"(net (\S+) pin (\S+) wire (\S+) total (\S+))");

    StaCapacitances capacitances;
    capacitances.side = printout.unit[1];
    std::smatch match;
    for (const auto& line : printout.lines) {
        if (!std::regex_match(line.text, match, net_line))
            throw std::runtime_error(printout.at(line.number, "unparsed line '" + line.text + "'"));
        auto capacitance = [&](int group) { return printout_number(printout, line.number, match[group], "a capacitance"); };
        StaNet net{capacitance(2), capacitance(3), capacitance(4), line.number};
        if (!capacitances.nets.emplace(match[1], net).second)
            throw std::runtime_error(printout.at(line.number, fmt::format("net {} is given twice", std::string(match[1]))));
    }
    if (printout.end_count != capacitances.nets.size())
        throw std::runtime_error(printout.at(printout.end_line, fmt::format("the end line counts {} nets, but {} were read",
                                                                            printout.end_count, capacitances.nets.size())));
    return capacitances;
}

NetComparison compare_net_totals(const std::vector<NetTotal>& ours, const StaCapacitances& theirs) {
    NetComparison comparison;
    std::set<std::string> listed;
    for (const auto& net : ours) {
        listed.insert(net.net);
        auto found = theirs.nets.find(net.net);
        if (found == theirs.nets.end()) {
            comparison.missing.push_back(net.net);
            continue;
        }
        double reference = found->second.total;
        NetDifference difference{net.net, net.total, reference, reference > 0 ? (net.total - reference) / reference : INFINITY};
        ++comparison.compared;
        if (comparison.compared == 1 || std::fabs(difference.relative) > std::fabs(comparison.largest.relative))
            comparison.largest = difference;
        if (!(std::fabs(difference.relative) <= net_capacitance_limit)) comparison.over.push_back(difference);
    }
    for (const auto& [name, net] : theirs.nets)
        if (!listed.count(name) && net.wire > 0) comparison.unmatched.push_back(name);
    return comparison;
}

}  // namespace huceff::checks
