// SPEF writer: reading back, units, refusals and OpenSTA
#include "spef/spef.h"
#include "char_runs.h"
#include "command.h"
#include "error_text.h"
#include "spef_equal.h"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <random>
#include <sstream>
#include <string>

namespace huceff::spef {
namespace {

const std::string source_dir = HUCEFF_SOURCE_DIR;
const std::string cases = source_dir + "/tests/cases/spef/";

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

std::string file_text(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string format_error(const Spef& spef) {
    return error_of([&] { format_spef(spef); });
}

// Two inverters: in drives u1, whose output net drives u2, whose output drives the port out
Spef generated_design() {
    Spef spef;
    spef.header.standard = "IEEE 1481-1998";
    spef.header.design = "top";
    spef.header.vendor = "huceff";
    spef.header.program = "huceff";
    spef.header.version = "1";
    spef.header.design_flow = {"NETLIST_TYPE_VERILOG"};
    spef.header.capacitance_scale = 1e-15;
    spef.ports = {{"in", 'I', {}, {}, {}, {}}, {"out", 'O', {}, {}, {}, {}}};

    Net input;
    input.name = "in";
    input.total_capacitance = 1e-15;
    input.connections = {{"in", true, 'I', {}, "", {}, {}}, {"u1:A", false, 'I', 2.14e-15, "inv_x1", {}, {}}};
    input.capacitors = {{"in:1", "", 1e-15, {}}};
    input.resistors = {{"in", "in:1", 5, {}}, {"in:1", "u1:A", 5, {}}};

    Net net;
    net.name = "net";
    net.total_capacitance = 3.5e-15;
    net.connections = {{"u1:Y", false, 'O', {}, "inv_x1", {}, Point{4.2, 5.1}},
                       {"u2:A", false, 'I', 2.14e-15, "inv_x1", {}, Point{15.3, 5.1}}};
    net.capacitors = {{"net:1", "", 1e-15, {}}, {"net:2", "", 1.5e-15, {}}, {"net:2", "out:1", 0.5e-15, {}},
                      {"u2:A", "", 0.5e-15, {}}};
    net.resistors = {{"u1:Y", "net:1", 10, {}}, {"net:1", "net:2", 20, {}}, {"net:2", "u2:A", 5, {}}};

    Net output;
    output.name = "out";
    output.total_capacitance = 2e-15;
    output.connections = {{"out", true, 'O', {}, "", {}, {}}, {"u2:Y", false, 'O', {}, "inv_x1", {}, {}}};
    output.capacitors = {{"out:1", "", 1e-15, {}}, {"out:1", "net:2", 0.5e-15, {}}, {"out", "", 0.5e-15, {}}};
    output.resistors = {{"u2:Y", "out:1", 10, {}}, {"out:1", "out", 10, {}}};

    spef.nets = {input, net, output};
    return spef;
}

class SpefRoundTrip : public testing::TestWithParam<std::string> {};

// Every name and value comes back bit for bit, as each value was read from text in the same unit
TEST_P(SpefRoundTrip, ReadsBackEqual) {
    const std::string path = cases + GetParam();
    const Spef read = read_spef(path);
    const std::string written = format_spef(read);
    const Spef again = read_spef_text(written, path + ".written");
    SpefComparison comparison(0, false);
    comparison.compare(read, again);
    EXPECT_TRUE(comparison.differences.empty()) << testing::PrintToString(comparison.differences) << "\n" << written;
    EXPECT_GE(comparison.values, 10u);
    EXPECT_FALSE(contains(written, "*NAME_MAP"));
}

INSTANTIATE_TEST_SUITE_P(Cases, SpefRoundTrip,
                         testing::Values("good_ns_pf_ohm.spef", "good_ps_ff_kohm.spef", "name_map.spef",
                                         "escaped_names.spef", "coupling.spef", "no_res.spef", "inductors.spef"),
                         [](const testing::TestParamInfo<std::string>& info) {
                             return info.param.substr(0, info.param.find('.'));
                         });

TEST(SpefWriter, WritesInTheHeaderUnits) {
    const std::string written = format_spef(read_spef(cases + "good_ps_ff_kohm.spef"));
    for (const char* line : {"*T_UNIT 1 PS\n", "*C_UNIT 1 FF\n", "*R_UNIT 1 KOHM\n", "*L_UNIT 1 HENRY\n",
                             "*BUS_DELIMITER [ ]\n", "\n*D_NET n1 4.36\n", "\n4 n1:3 0.9\n", "\n2 n1:1 n1:2 0.03025\n",
                             "\n*I u2:A I *C 15.3 5.1 *L 2.14252 *D inv_x1\n", "\n5 n1:2 out:1 0.2\n",
                             "\n*POWER_NETS VPWR\n*GROUND_NETS VGND\n"})
        EXPECT_TRUE(contains(written, line)) << "missing:\n" << line << "\nin:\n" << written;
}

// The largest unit whose multiplier is at least one, else the smallest unit
TEST(SpefWriter, ChoosesTheUnitOfEachScale) {
    Spef spef = generated_design();
    const auto written_with = [&](double Header::*scale, double value) {
        spef.header.*scale = value;
        return format_spef(spef);
    };
    EXPECT_TRUE(contains(written_with(&Header::capacitance_scale, 1e-12), "*C_UNIT 1 PF\n"));
    EXPECT_TRUE(contains(written_with(&Header::capacitance_scale, 2e-12), "*C_UNIT 2 PF\n"));
    EXPECT_TRUE(contains(written_with(&Header::capacitance_scale, 1e-13), "*C_UNIT 100 FF\n"));
    EXPECT_TRUE(contains(written_with(&Header::resistance_scale, 1e3), "*R_UNIT 1 KOHM\n"));
    EXPECT_TRUE(contains(written_with(&Header::resistance_scale, 0.5), "*R_UNIT 0.5 OHM\n"));
    EXPECT_TRUE(contains(written_with(&Header::inductance_scale, 1e-9), "*L_UNIT 0.001 UH\n"));
    EXPECT_TRUE(contains(written_with(&Header::time_scale, 1e-12), "*T_UNIT 1 PS\n"));
}

// A value that no number in the unit gives exactly comes back as its neighbour
TEST(SpefWriter, ValuesReadBackWithinAnUlp) {
    Spef spef = generated_design();
    std::mt19937 random(17);
    std::uniform_real_distribution<double> exponent(-18, -12);
    Capacitor& capacitor = spef.nets[1].capacitors[0];
    std::size_t exact = 0;
    for (int i = 0; i < 2000; ++i) {
        const double value = std::pow(10.0, exponent(random));
        capacitor.farads = value;
        const double read = read_spef_text(format_spef(spef), "t").nets[1].capacitors[0].farads;
        EXPECT_TRUE(read == value || read == std::nextafter(value, 0.0) || read == std::nextafter(value, 1.0))
            << value << " read back as " << read;
        exact += read == value;
    }

    // 1e-15 has the mantissa 1.126, so at least 1 / 1.126 of the values have an exact number in FF
    EXPECT_GT(exact, 1000u);
}

TEST(SpefWriter, RefusesWhatCannotBeReadBack) {
    const auto refusal = [](const std::function<void(Spef&)>& change) {
        Spef spef = generated_design();
        change(spef);
        return format_error(spef);
    };
    EXPECT_EQ(refusal([](Spef& s) { s.header.design_flow.clear(); }),
              "cannot write SPEF: *DESIGN_FLOW has no string, and the standard requires one");
    EXPECT_EQ(refusal([](Spef& s) { s.header.design = "a\"b"; }),
              "cannot write SPEF: *DESIGN \"a\"b\" cannot be written as a SPEF string");
    EXPECT_EQ(refusal([](Spef& s) { s.header.date = "a\nb"; }),
              "cannot write SPEF: *DATE \"a\nb\" cannot be written as a SPEF string");
    EXPECT_EQ(refusal([](Spef& s) { s.header.divider = "x"; }), "cannot write SPEF: *DIVIDER 'x' is not one of ./:|");
    EXPECT_EQ(refusal([](Spef& s) { s.header.bus_delimiter = "[}"; }),
              "cannot write SPEF: *BUS_DELIMITER '[}' is not a bus prefix and its suffix");
    EXPECT_EQ(refusal([](Spef& s) { s.header.capacitance_scale = 0; }),
              "cannot write SPEF: *C_UNIT scale 0 is not positive");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].name = "a b"; }),
              "cannot write SPEF: net a b name 'a b' cannot be written as one SPEF word");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].name = "*3"; }),
              "cannot write SPEF: net *3 name '*3' cannot be written as one SPEF word");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].capacitors[0].node = "net//1"; }),
              "cannot write SPEF: net net capacitor node name 'net//1' cannot be written as one SPEF word");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].capacitors[0].node = "net:1\\"; }),
              "cannot write SPEF: net net capacitor node name 'net:1\\' cannot be written as one SPEF word");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].capacitors[0].node = ""; }),
              "cannot write SPEF: net net capacitor node has an empty name");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].connections[0].pin = "u1"; }),
              "cannot write SPEF: net net pin u1 is not an instance and a pin joined by ':'");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].connections[0].direction = 'X'; }),
              "cannot write SPEF: net net pin u1:Y has direction 'X', not I, O or B");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].resistors[1].ohms = NAN; }),
              "cannot write SPEF: net net *RES 2 is nan");
    EXPECT_EQ(refusal([](Spef& s) { s.ports[0].capacitance = INFINITY; }), "cannot write SPEF: port in *L is inf");

    // Escapes and hierarchy are written as they are
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].name = "top/n\\*1\\[2\\]"; }), "no error");
    EXPECT_EQ(refusal([](Spef& s) { s.nets[1].name = "/top/\\/n"; }), "no error");
}

TEST(SpefWriter, WriteSpefReplacesTheFileOrLeavesIt) {
    char_runs::ScratchFolder folder("spef", "writer");
    const std::string path = folder.path() + "/top.spef";
    const Spef spef = generated_design();
    write_spef(spef, path);
    // 2.14e-15 F has no exact number in FF, so the pin capacitances come back within an ulp
    const std::vector<std::string> differences =
        spef_differences(spef, read_spef(path), std::numeric_limits<double>::epsilon());
    EXPECT_TRUE(differences.empty()) << testing::PrintToString(differences);

    Spef refused = spef;
    refused.header.design_flow.clear();
    EXPECT_THROW(write_spef(refused, path), std::runtime_error);
    EXPECT_EQ(file_text(path), format_spef(spef));

    EXPECT_EQ(error_of([&] { write_spef(spef, folder.path() + "/nokit/top.spef"); }),
              "cannot write " + folder.path() + "/nokit/top.spef: folder " + folder.path() + "/nokit does not exist");
}

// OpenSTA attaches every net to a design of two inv_x1, and reports the wire capacitance we wrote
TEST(SpefWriter, OpenStaReadsAGeneratedNetWithoutWarning) {
    char_runs::ScratchFolder folder("spef", "opensta");
    const std::string spef_path = folder.path() + "/top.spef";
    write_spef(generated_design(), spef_path);
    std::ofstream(folder.path() + "/top.v") << "module top (in, out);\n"
                                               "  input in;\n"
                                               "  output out;\n"
                                               "  wire net;\n"
                                               "  inv_x1 u1 (.A(in), .Y(net));\n"
                                               "  inv_x1 u2 (.A(net), .Y(out));\n"
                                               "endmodule\n";
    const std::string script = folder.path() + "/read.tcl";
    std::ofstream(script) << "read_liberty " << source_dir << "/lib/tt_025C_1v80/inv_x1.lib\n"
                          << "read_verilog " << folder.path() << "/top.v\n"
                          << "link_design top\n"
                          << "read_spef " << spef_path << "\n"
                          << "report_parasitic_annotation\n"
                          << "report_net -digits 5 net\n";

    const CommandResult result = run_command("sta -no_init -no_splash -exit " + quoted(script));
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_FALSE(contains(result.output, "Warning")) << result.output;
    EXPECT_FALSE(contains(result.output, "Error")) << result.output;
    EXPECT_TRUE(contains(result.output, "Found 0 unannotated drivers.")) << result.output;
    // 1 + 1.5 + 0.5 + 0.5 fF with the coupling capacitor grounded, in the library's pF
    EXPECT_TRUE(contains(result.output, "Wire capacitance: 0.00350-0.00350")) << result.output;
}

}  // namespace
}  // namespace huceff::spef
