// huceff net: RC network, moments and pi model of every net of a SPEF
#include "app/commands.h"
#include "checks/net_check.h"
#include "liberty/library.h"
#include "rc/net_builder.h"
#include "rc/network.h"
#include "spef/spef.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

namespace huceff::app {

namespace {

struct NetOptions {
    std::string spef;
    std::vector<std::string> libraries;
    std::string net;
    std::string edge = "rise";
    std::string against;  // printout of sta/net_capacitance.tcl
};

// A SPEF unit as text, "1 PF" for 1e-12 farad
std::string unit_text(double scale, const std::vector<std::pair<const char*, double>>& prefixes, const char* base) {
    for (const auto& [name, value] : prefixes)
        for (double multiple : {1.0, 10.0, 100.0})
            if (std::fabs(scale / (value * multiple) - 1) < 1e-9) return fmt::format("{:g} {}", multiple, name);
    return fmt::format("{:g} {}", scale, base);
}

struct Units {
    double time, capacitance, resistance;
    std::string time_name, capacitance_name, resistance_name;
};

Units units_of(const spef::Header& header) {
    return {header.time_scale,
            header.capacitance_scale,
            header.resistance_scale,
            unit_text(header.time_scale, {{"FS", 1e-15}, {"PS", 1e-12}, {"NS", 1e-9}, {"US", 1e-6}, {"MS", 1e-3}}, "S"),
            unit_text(header.capacitance_scale, {{"FF", 1e-15}, {"PF", 1e-12}, {"NF", 1e-9}, {"UF", 1e-6}}, "F"),
            unit_text(header.resistance_scale, {{"OHM", 1}, {"KOHM", 1e3}}, "OHM")};
}

std::string net_report(const rc::BuiltNet& built, const rc::Moments& moments, const rc::PiModel& pi, const Units& units) {
    double c = units.capacitance, t = units.time, r = units.resistance;
    std::string flags;
    auto flag = [&](const std::string& text) { flags += (flags.empty() ? "" : ", ") + text; };
    if (built.lumped) flag("lumped, no *RES");
    if (pi.lumped && !built.lumped) flag("pi model lumped: " + pi.reason);
    if (built.coupled) flag("coupling capacitors grounded");
    if (built.merged > 0) flag(fmt::format("{} resistors below 1 mOhm merged", built.merged));

    std::string text = fmt::format("net {}\n", built.network.name);
    text += fmt::format("  wire {:.6g} pin {:.6g} total {:.6g}\n", built.wire_capacitance / c, built.pin_capacitance / c,
                        (built.wire_capacitance + built.pin_capacitance) / c);
    text += fmt::format("  y1 {:.6g} y2 {:.6g} y3 {:.6g}\n", moments.y1 / c, moments.y2 / (c * t), moments.y3 / (c * t * t));
    text += fmt::format("  pi C1 {:.6g} R {:.6g} C2 {:.6g}\n", pi.c1 / c, pi.r / r, pi.c2 / c);
    text += fmt::format("  flags {}\n", flags.empty() ? "none" : flags);
    for (size_t k = 0; k < built.network.receivers.size(); ++k)
        text += fmt::format("  elmore {} {:.6g}\n", built.network.receivers[k].pin, -moments.receivers[k].m1 / t);
    return text;
}

// Every net's total as OpenSTA counts it: the wire, and the pin sum of the edge that the side picks
void compare_with_sta(const spef::Spef& spef, const std::vector<liberty::Library>& libraries, const NetOptions& options) {
    checks::StaCapacitances theirs = checks::read_sta_capacitances(options.against);
    std::vector<checks::NetTotal> ours;
    for (const auto& net : spef.nets) {
        rc::BuiltNet rise = rc::build_net(net, spef.header.delimiter, libraries, rc::Edge::rise);
        rc::BuiltNet fall = rc::build_net(net, spef.header.delimiter, libraries, rc::Edge::fall);
        double pins = theirs.side == "max" ? std::max(rise.pin_capacitance, fall.pin_capacitance)
                                           : std::min(rise.pin_capacitance, fall.pin_capacitance);
        ours.push_back({spef::unescaped(net.name), rise.wire_capacitance + pins});
    }

    checks::NetComparison comparison = checks::compare_net_totals(ours, theirs);
    for (const auto& difference : comparison.over)
        std::cout << fmt::format("net {}: ours {:.7g} F, OpenSTA {:.7g} F, {:+.4f} %, over {:g} %\n", difference.net,
                                 difference.ours, difference.theirs, 100 * difference.relative,
                                 100 * checks::net_capacitance_limit);
    for (const auto& name : comparison.missing) std::cout << fmt::format("net {}: not in OpenSTA's printout\n", name);
    for (const auto& name : comparison.unmatched)
        std::cout << fmt::format("net {}: OpenSTA gives it wire capacitance, but {} has no such net\n", name, options.spef);
    std::cout << fmt::format("compared {} nets of {} with OpenSTA ({} side); largest difference {:+.6f} % on net {}\n",
                             comparison.compared, options.spef, theirs.side, 100 * comparison.largest.relative,
                             comparison.largest.net);
    if (!comparison.pass()) throw std::runtime_error("total net capacitances differ from OpenSTA's");
}

void run_net(const NetOptions& options) {
    spef::Spef spef = spef::read_spef(options.spef);
    std::vector<liberty::Library> libraries;
    for (const auto& path : options.libraries) libraries.push_back(liberty::read_library(path));
    if (!options.against.empty()) {
        compare_with_sta(spef, libraries, options);
        return;
    }
    rc::Edge edge = options.edge == "fall" ? rc::Edge::fall : rc::Edge::rise;
    Units units = units_of(spef.header);

    std::cout << fmt::format("units: capacitance {}, time {}, resistance {}; y2 in capacitance times time, y3 in "
                             "capacitance times time squared; pin capacitance at the {} edge\n",
                             units.capacitance_name, units.time_name, units.resistance_name, options.edge);
    bool found = false;
    for (const auto& net : spef.nets) {
        if (!options.net.empty() && net.name != options.net && spef::unescaped(net.name) != options.net) continue;
        found = true;
        rc::BuiltNet built = rc::build_net(net, spef.header.delimiter, libraries, edge);
        rc::Moments moments = rc::compute_moments(built.network);
        std::cout << net_report(built, moments, rc::pi_model(moments), units);
    }
    if (!found)
        throw std::runtime_error(options.net.empty() ? options.spef + " has no net"
                                                     : fmt::format("{} has no net {}", options.spef, options.net));
}

}  // namespace

void add_net_command(CLI::App& app) {
    auto options = std::make_shared<NetOptions>();
    CLI::App* command = app.add_subcommand("net", "RC network, moments, pi model and Elmore delays of the nets of a SPEF");
    command->add_option("spef", options->spef, "SPEF file")->required();
    command->add_option("--lib", options->libraries, "Liberty files of the receivers' cells")->required();
    command->add_option("--net", options->net, "one net only");
    command->add_option("--edge", options->edge, "pin capacitance of this edge where Liberty has both")
        ->check(CLI::IsMember({"rise", "fall"}))
        ->capture_default_str();
    command->add_option("--against", options->against,
                        "printout of sta/net_capacitance.tcl; compares every net's total capacitance with it instead");
    command->callback([options] {
        try {
            run_net(*options);
        } catch (const std::exception& error) {
            std::cerr << "huceff net: " << error.what() << "\n";
            throw CLI::RuntimeError(1);
        }
    });
}

}  // namespace huceff::app
