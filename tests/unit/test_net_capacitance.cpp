// sta/net_capacitance.tcl on the routed fixture and on loads whose edges differ
#include "sta_script.h"

#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::string source_dir = HUCEFF_SOURCE_DIR;

StaInputs edges_case() {
    const std::string cases = source_dir + "/tests/cases/fixture/";
    return {huceff::kit::kit_path(kit_liberty), cases + "edges.v", "edges", cases + "edges.spef", "", ""};
}

CommandResult run_script(const StaInputs& inputs) {
    return run_sta_script(sta_script("net_capacitance.tcl"), inputs);
}

// The printout

struct NetFigures {
    double pin = 0;
    double wire = 0;
    double total = 0;
};

struct Printout {
    std::string unit;
    std::map<std::string, NetFigures> nets;
    std::optional<std::size_t> end_count;
    std::vector<std::string> problems;
};

Printout parse_printout(const std::string& output) {
    Printout printout;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (line.rfind("unit ", 0) == 0) {
            printout.unit = line;
        } else if (line.rfind("end of nets ", 0) == 0) {
            printout.end_count = std::stoul(line.substr(12));
        } else if (first == "net") {
            std::string name, pin_word, wire_word, total_word;
            NetFigures figures;
            words >> name >> pin_word >> figures.pin >> wire_word >> figures.wire >> total_word >> figures.total;
            if (!words || pin_word != "pin" || wire_word != "wire" || total_word != "total")
                printout.problems.push_back("unparsed line: " + line);
            else
                printout.nets[name] = figures;
        }
    }
    if (!printout.end_count)
        printout.problems.push_back("no end line, so the run was cut off");
    else if (*printout.end_count != printout.nets.size())
        printout.problems.push_back("end line counts " + std::to_string(*printout.end_count) + " nets, " +
                                    std::to_string(printout.nets.size()) + " printed");
    return printout;
}

// Runs the script and parses a clean printout, or fails the test
Printout clean_printout(const StaInputs& inputs) {
    const CommandResult run = run_script(inputs);
    EXPECT_NE(run.status, 127) << "sta not found on PATH\n" << run.output;
    EXPECT_EQ(run.status, 0) << run.output;
    Printout printout = parse_printout(run.output);
    for (const std::string& problem : printout.problems)
        ADD_FAILURE() << problem << "\n" << run.output;
    return printout;
}

bool near(double ours, double expected, double relative) {
    return std::abs(ours - expected) <= relative * std::abs(expected);
}

// One figure of one net against its expected value in farad
void expect_figure(const Printout& printout, const std::string& net, double NetFigures::*figure, double expected) {
    const auto found = printout.nets.find(net);
    if (found == printout.nets.end()) {
        ADD_FAILURE() << "no line for net " << net;
        return;
    }
    const double value = found->second.*figure;
    EXPECT_TRUE(expected == 0 ? value == 0 : near(value, expected, 1e-6))
        << "net " << net << ": " << value << ", expected " << expected;
}

// The edges case, in farad from the kit's Liberty (pF) and the case's SPEF (fF)

Printout edges_printout(const std::string& side) {
    StaInputs inputs = edges_case();
    inputs.side = side;
    return clean_printout(inputs);
}

TEST(NetCapacitance, MaxTakesTheLargerEdgeSumOfEachNet) {
    const Printout printout = edges_printout("max");
    EXPECT_EQ(printout.unit, "unit farad max");

    // Net a: rise 8.723 + 2.390 = 11.113 fF, fall 9.420 + 2.214 = 11.634 fF, so fall.
    // The larger of each pin would give 9.420 + 2.390 = 11.810 fF.
    expect_figure(printout, "a", &NetFigures::pin, 11.634e-15);

    // Net b: rise 2.390 fF, fall 2.214 fF, so rise
    expect_figure(printout, "b", &NetFigures::pin, 2.390e-15);
}

TEST(NetCapacitance, MinTakesTheSmallerEdgeSumOfEachNet) {
    const Printout printout = edges_printout("min");
    EXPECT_EQ(printout.unit, "unit farad min");
    expect_figure(printout, "a", &NetFigures::pin, 11.113e-15);
    expect_figure(printout, "b", &NetFigures::pin, 2.214e-15);
}

TEST(NetCapacitance, MaxIsTheDefaultSide) {
    EXPECT_EQ(edges_printout("").unit, "unit farad max");
}

// Net a lists the 0.5 fF coupling capacitor to b, and b does not list it
TEST(NetCapacitance, CouplingCapacitorCountsOnlyInTheNetThatListsIt) {
    const Printout printout = edges_printout("max");
    expect_figure(printout, "a", &NetFigures::wire, 3.5e-15);
    expect_figure(printout, "b", &NetFigures::wire, 1.5e-15);
    expect_figure(printout, "a", &NetFigures::total, 11.634e-15 + 3.5e-15);
}

// The tristate driver's Z has a capacitance of 9.484 fF, and net c has no *D_NET
TEST(NetCapacitance, DriverPinCountsAndNetWithoutParasiticsHasNoWire) {
    const Printout printout = edges_printout("max");
    expect_figure(printout, "y", &NetFigures::pin, 9.484e-15);
    expect_figure(printout, "y", &NetFigures::wire, 4.0e-15);
    expect_figure(printout, "c", &NetFigures::pin, 17.385e-15);
    expect_figure(printout, "c", &NetFigures::wire, 0.0);
}

// The routed fixture

// Totals of the *D_NET lines, by net name without escapes; the fixture's SPEF is in pF
std::map<std::string, double> spef_totals(const std::string& path) {
    std::ifstream file(path);
    std::map<std::string, std::string> names;
    std::map<std::string, double> totals;
    bool in_name_map = false;
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first.rfind("*", 0) == 0 && first.size() > 1 && std::isdigit(static_cast<unsigned char>(first[1])) &&
            in_name_map) {
            std::string name;
            for (char c : second)
                if (c != '\\')
                    name += c;
            names[first] = name;
        } else if (first == "*NAME_MAP") {
            in_name_map = true;
        } else if (first == "*D_NET") {
            in_name_map = false;
            double total = 0;
            words >> total;
            totals[names.count(second) ? names.at(second) : second] = total * 1e-12;
        } else if (!first.empty() && first.front() == '*') {
            in_name_map = false;
        }
    }
    return totals;
}

TEST(NetCapacitance, FixtureGivesEveryNetWithItsSpefTotal) {
    const StaInputs inputs = routed_fixture();
    const Printout printout = clean_printout(inputs);
    EXPECT_EQ(printout.nets.size(), 180u);

    // Every *D_NET's total is OpenSTA's wire capacitance, coupling included
    const std::map<std::string, double> totals = spef_totals(inputs.spef);
    EXPECT_EQ(totals.size(), 175u);
    for (const auto& [name, total] : totals) {
        const auto found = printout.nets.find(name);
        if (found == printout.nets.end()) {
            ADD_FAILURE() << "no line for SPEF net " << name;
            continue;
        }
        EXPECT_TRUE(near(found->second.wire, total, 1e-5)) << name << ": " << found->second.wire << " and " << total;
    }

    // Nets the SPEF leaves out have no wire, and every total is pin plus wire
    std::size_t without_spef = 0;
    for (const auto& [name, figures] : printout.nets) {
        if (totals.count(name) == 0) {
            ++without_spef;
            EXPECT_EQ(figures.wire, 0.0) << name;
        }
        EXPECT_TRUE(near(figures.total, figures.pin + figures.wire, 1e-6)) << name;
    }
    EXPECT_EQ(without_spef, 5u);
}

// _000_ drives fa_1 B (rise 6.181 fF, fall 5.872 fF) and ha_1 B (rise 2.832 fF, fall 2.844 fF).
// Rise sums to 9.013 fF and fall to 8.716 fF. The larger of each pin would give
// 6.181 + 2.844 = 9.025 fF, which is 0.13 % more.
TEST(NetCapacitance, FixtureNetSumsItsPinsByEdge) {
    expect_figure(clean_printout(routed_fixture()), "_000_", &NetFigures::pin, 9.013e-15);
}

// Inputs that must fail

std::string write_case(const std::string& name, const std::string& text) {
    const std::string path = ::testing::TempDir() + "/net_capacitance_" + name;
    std::ofstream(path) << text;
    return path;
}

std::string edges_spef_text() {
    return text_of(edges_case().spef);
}

void expect_failure(const StaInputs& inputs, const std::vector<std::string>& messages) {
    const CommandResult run = run_script(inputs);
    EXPECT_NE(run.status, 0) << run.output;
    for (const std::string& message : messages)
        EXPECT_NE(run.output.find(message), std::string::npos) << message << "\n" << run.output;
    const Printout printout = parse_printout(run.output);
    EXPECT_TRUE(printout.nets.empty()) << run.output;
    EXPECT_FALSE(printout.end_count) << run.output;
}

TEST(NetCapacitance, SpefNetMissingFromTheDesignFails) {
    StaInputs inputs = edges_case();
    inputs.spef = write_case("unknown_net.spef", replaced(edges_spef_text(), "*D_NET b 1.5", "*D_NET nonet 1.5"));
    expect_failure(inputs, {"net nonet not found", "net_capacitance: OpenSTA warned 1 times while reading the inputs"});
}

TEST(NetCapacitance, CellMissingFromTheLibertyFails) {
    StaInputs inputs = edges_case();
    inputs.netlist = write_case("unknown_cell.v", replaced(text_of(edges_case().netlist),
                                                           "sky130_fd_sc_hd__inv_1 second_inverter",
                                                           "sky130_fd_sc_hd__nokit_1 second_inverter"));
    expect_failure(inputs, {"module sky130_fd_sc_hd__nokit_1 not found"});
}

TEST(NetCapacitance, GarbledOrCutSpefFails) {
    const std::string text = edges_spef_text();
    StaInputs inputs = edges_case();
    inputs.spef = write_case("garbled.spef", replaced(text, "1 b:1 1.5", "1 b:1 *RES"));
    expect_failure(inputs, {"syntax error"});

    inputs.spef = write_case("header.spef", text.substr(0, text.find("*D_NET")));
    expect_failure(inputs, {"syntax error"});
}

// One net whose only capacitor is zero
TEST(NetCapacitance, SpefWithoutWireCapacitanceFails) {
    const std::string text = edges_spef_text();
    StaInputs inputs = edges_case();
    inputs.spef = write_case("zero.spef", text.substr(0, text.find("*D_NET")) +
                                              "*D_NET b 0\n*CONN\n*P b I\n*I second_inverter:A I\n"
                                              "*CAP\n1 b:1 0\n*RES\n1 b b:1 0.1\n2 b:1 second_inverter:A 0.1\n*END\n");
    expect_failure(inputs, {"net_capacitance: no net has wire capacitance from " + inputs.spef});
}

TEST(NetCapacitance, MissingFileFails) {
    StaInputs inputs = edges_case();
    inputs.spef = "/nonexistent/nokit/edges.spef";
    expect_failure(inputs, {"cannot read file /nonexistent/nokit/edges.spef"});

    inputs = edges_case();
    inputs.liberty = "/nonexistent/nokit/sky130_fd_sc_hd__tt_025C_1v80.lib";
    expect_failure(inputs, {"cannot read file /nonexistent/nokit/sky130_fd_sc_hd__tt_025C_1v80.lib"});
}

TEST(NetCapacitance, MissingVariableOrUnknownSideFails) {
    StaInputs inputs = edges_case();
    inputs.top = "";
    expect_failure(inputs, {"NET_TOP is not set"});

    inputs = edges_case();
    inputs.side = "typ";
    expect_failure(inputs, {"NET_MIN_MAX is 'typ', expected min or max"});
}

// The parser of the printout

TEST(NetCapacitance, ParserFailsACutOffOrUnparsedPrintout) {
    const std::string lines = "unit farad max\nnet a pin 1e-15 wire 2e-15 total 3e-15\n";
    EXPECT_TRUE(parse_printout(lines + "end of nets 1\n").problems.empty());
    EXPECT_EQ(parse_printout(lines).problems.size(), 1u);
    EXPECT_EQ(parse_printout(lines + "end of nets 2\n").problems.size(), 1u);
    EXPECT_EQ(parse_printout(lines + "net b pin 1e-15 wire\nend of nets 1\n").problems.size(), 1u);
}

}  // namespace
