// Comparison of net capacitances with OpenSTA
#include "checks/net_check.h"


#include <fmt/format.h>

#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <stdexcept>

namespace huceff::checks {

StaCapacitances read_sta_capacitances(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot read OpenSTA's net capacitances");

    static const std::regex unit_line(R"(unit farad (min|max))");
    static const std::regex net_line(R"(net (\S+) pin (\S+) wire (\S+) total (\S+))");
    static const std::regex end_line(R"(end of nets (\d+))");
    auto number = [&](const std::string& text, int line) {
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (*end != '\0' || !std::isfinite(value) || value < 0)
            throw std::runtime_error(fmt::format("{}:{}: '{}' is not a capacitance", path, line, text));
        return value;
    };

    StaCapacitances capacitances;
    std::string text;
    int line = 0;
    bool ended = false;
    std::smatch match;
    while (std::getline(in, text)) {
        ++line;
        if (ended) throw std::runtime_error(fmt::format("{}:{}: line after the end of nets", path, line));
        if (std::regex_match(text, match, unit_line)) {
            if (!capacitances.side.empty()) throw std::runtime_error(fmt::format("{}:{}: second unit line", path, line));
            capacitances.side = match[1];
        } else if (std::regex_match(text, match, net_line)) {
            if (capacitances.side.empty()) throw std::runtime_error(fmt::format("{}:{}: net before the unit line", path, line));
            StaNet net{number(match[2], line), number(match[3], line), number(match[4], line), line};
            if (!capacitances.nets.emplace(match[1], net).second)
                throw std::runtime_error(fmt::format("{}:{}: net {} is given twice", path, line, std::string(match[1])));
        } else if (std::regex_match(text, match, end_line)) {
            if (std::stoul(match[1]) != capacitances.nets.size())
                throw std::runtime_error(fmt::format("{}:{}: the end line counts {} nets, but {} were read", path, line,
                                                     std::string(match[1]), capacitances.nets.size()));
            ended = true;
        } else if (!capacitances.side.empty()) {
            throw std::runtime_error(fmt::format("{}:{}: unparsed line '{}'", path, line, text));
        }
    }
    if (capacitances.side.empty()) throw std::runtime_error(path + ": no 'unit farad min|max' line");
    if (!ended) throw std::runtime_error(path + ": no 'end of nets' line, so the printout is cut off");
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
