// huceff net: RC network, moments and pi model of every net of a SPEF
#include "app/commands.h"
#include "checks/net_check.h"
#include "checks/pi_check.h"
#include "liberty/library.h"
#include "rc/net_builder.h"
#include "rc/network.h"
#include "spef/spef.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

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
    std::string against_pi;  // printout of sta/dcalc_pi.tcl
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

// The driver as OpenSTA names it, instance/pin without escapes
std::string driver_name(const rc::BuiltNet& built, const std::string& delimiter) {
    size_t split = built.driver.rfind(delimiter);
    if (split == std::string::npos) return spef::unescaped(built.driver);
    return spef::unescaped(built.driver.substr(0, split)) + "/" + spef::unescaped(built.driver.substr(split + delimiter.size()));
}

// Each net that a cell drives, built at each output edge, against dmp_ceff_elmore's pi model
void compare_pi_with_sta(const spef::Spef& spef, const std::vector<liberty::Library>& libraries, const NetOptions& options) {
    checks::StaPiModels theirs = checks::read_sta_pi_models(options.against_pi);
    std::vector<checks::OurPiModel> ours;
    for (const auto& net : spef.nets) {
        for (auto [edge, name] : {std::pair{rc::Edge::rise, "rise"}, std::pair{rc::Edge::fall, "fall"}}) {
            rc::BuiltNet built = rc::build_net(net, spef.header.delimiter, libraries, edge);
            if (built.port_driver) break;
            rc::PiModel pi = rc::pi_model(rc::compute_moments(built.network));
            ours.push_back({spef::unescaped(net.name), driver_name(built, spef.header.delimiter), name, pi.c1, pi.r, pi.c2});
        }
    }
    size_t nets = ours.size() / 2;

    checks::PiComparison comparison = checks::compare_pi_models(ours, theirs);
    for (const auto& difference : comparison.over) {
        const char* unit = difference.value == checks::pi_resistance ? "Ohm" : "F";
        std::cout << fmt::format("net {} {}: {} ours {:.7g} {}, OpenSTA {:.7g} {}, {:+.4f} %, over {:g} %\n", difference.net,
                                 difference.edge, checks::pi_value_names[difference.value], difference.ours, unit,
                                 difference.theirs, unit, 100 * difference.relative, 100 * checks::pi_model_limit);
    }
    for (const auto& [net, edge] : comparison.missing)
        std::cout << fmt::format("net {} {}: not in OpenSTA's printout{}\n", net, edge,
                                 theirs.unannotated.count(net) ? ", as OpenSTA read no parasitics for it" : "");
    for (const auto& [net, edge] : comparison.unmatched)
        std::cout << fmt::format("net {} {}: OpenSTA gives it a pi model, but {} has no such net driven by a cell\n", net,
                                 edge, options.spef);
    for (const auto& [key, driver] : comparison.other_driver)
        std::cout << fmt::format("net {} {}: driven by {} in OpenSTA\n", key.first, key.second, driver);

    std::vector<std::string> largest;
    for (const auto& difference : comparison.largest)
        largest.push_back(fmt::format("{} {:+.6f} % on {} {}", checks::pi_value_names[difference.value],
                                      100 * difference.relative, difference.net, difference.edge));
    std::cout << fmt::format("compared {} pi models, one an output edge, of {} nets of {} with OpenSTA's dmp_ceff_elmore; "
                             "largest differences {}; {} nets without parasitics in OpenSTA left aside\n",
                             comparison.compared, nets, options.spef,
                             comparison.compared > 0 ? fmt::format("{}", fmt::join(largest, ", ")) : "none",
                             theirs.unannotated.size());
    if (!comparison.pass()) throw std::runtime_error("pi models differ from OpenSTA's");
}

void run_net(const NetOptions& options) {
    spef::Spef spef = spef::read_spef(options.spef);
    std::vector<liberty::Library> libraries;
    for (const auto& path : options.libraries) libraries.push_back(liberty::read_library(path));
    if (!options.against.empty()) {
        compare_with_sta(spef, libraries, options);
        return;
    }
    if (!options.against_pi.empty()) {
        compare_pi_with_sta(spef, libraries, options);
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
    CLI::Option* against = command->add_option(
        "--against", options->against, "printout of sta/net_capacitance.tcl; compares every net's total capacitance with it instead");
    command
        ->add_option("--against-pi", options->against_pi,
                     "printout of sta/dcalc_pi.tcl; compares the pi model of every net that a cell drives with it instead")
        ->excludes(against);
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
