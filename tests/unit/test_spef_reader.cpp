// SPEF scanner, grammar and model
#include "spef/spef.h"
#include "error_text.h"
#include "spef_equal.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

namespace huceff::spef {
namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/spef/";

// Fourteen lines, so a body that follows starts at line 15
const std::string header_text = "*SPEF \"IEEE 1481-1998\"\n"
                                "*DESIGN \"t\"\n"
                                "*DATE \"\"\n"
                                "*VENDOR \"huceff\"\n"
                                "*PROGRAM \"huceff test case\"\n"
                                "*VERSION \"1\"\n"
                                "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n"
                                "*DIVIDER /\n"
                                "*DELIMITER :\n"
                                "*BUS_DELIMITER [ ]\n"
                                "*T_UNIT 1 NS\n"
                                "*C_UNIT 1 PF\n"
                                "*R_UNIT 1 OHM\n"
                                "*L_UNIT 1 HENRY\n";

// The header with one line replaced
std::string header_with(const std::string& keyword, const std::string& line) {
    std::string text = header_text;
    const std::size_t at = text.find(keyword + " ");
    text.replace(at, text.find('\n', at) - at, line);
    return text;
}

// One net of one connection and the given capacitor entry at line 19
std::string net_with_capacitor(const std::string& entry, const std::string& header = header_text) {
    return header + "*D_NET a 1\n*CONN\n*I u1:Y O\n*CAP\n" + entry + "\n*END\n";
}

std::string read_error(const std::string& text) {
    return error_of([&] { read_spef_text(text, "text.spef"); });
}

const Net& net_named(const Spef& spef, const std::string& name) {
    const Net* net = spef.find_net(name);
    if (!net)
        throw std::runtime_error("no net " + name);
    return *net;
}

TEST(SpefReader, ReadsTheHeader) {
    const Spef spef = read_spef(cases + "good_ns_pf_ohm.spef");
    const Header& header = spef.header;
    EXPECT_EQ(header.standard, "IEEE 1481-1998");
    EXPECT_EQ(header.design, "chain");
    EXPECT_EQ(header.date, "");
    EXPECT_EQ(header.vendor, "huceff");
    EXPECT_EQ(header.program, "huceff test case");
    EXPECT_EQ(header.version, "1");
    EXPECT_EQ(header.design_flow, (std::vector<std::string>{"NETLIST_TYPE_VERILOG", "FULL_CONNECTIVITY"}));
    EXPECT_EQ(header.divider, "/");
    EXPECT_EQ(header.delimiter, ":");
    EXPECT_EQ(header.bus_delimiter, "[]");
    EXPECT_EQ(header.time_scale, 1e-9);
    EXPECT_EQ(header.capacitance_scale, 1e-12);
    EXPECT_EQ(header.resistance_scale, 1.0);
    EXPECT_EQ(header.inductance_scale, 1.0);
    EXPECT_EQ(spef.power_nets, std::vector<std::string>{"VPWR"});
    EXPECT_EQ(spef.ground_nets, std::vector<std::string>{"VGND"});
}

TEST(SpefReader, ReadsPortsInSiUnits) {
    const Spef spef = read_spef(cases + "good_ns_pf_ohm.spef");
    ASSERT_EQ(spef.ports.size(), 2u);
    EXPECT_EQ(spef.ports[0].name, "in");
    EXPECT_EQ(spef.ports[0].direction, 'I');
    ASSERT_TRUE(spef.ports[0].coordinates);
    EXPECT_EQ(spef.ports[0].coordinates->x, 0.0);
    EXPECT_EQ(spef.ports[0].coordinates->y, 5.5);
    EXPECT_FALSE(spef.ports[0].capacitance);
    EXPECT_EQ(spef.ports[0].where.line, 21);

    EXPECT_EQ(spef.ports[1].name, "out");
    EXPECT_EQ(spef.ports[1].direction, 'O');
    ASSERT_TRUE(spef.ports[1].capacitance);
    EXPECT_DOUBLE_EQ(*spef.ports[1].capacitance, 1e-14);  // 0.01 pF
}

TEST(SpefReader, ReadsNetsAndSkipsComments) {
    const Spef spef = read_spef(cases + "good_ns_pf_ohm.spef");
    ASSERT_EQ(spef.nets.size(), 3u);
    EXPECT_EQ(spef.nets[0].name, "in");
    EXPECT_EQ(spef.nets[1].name, "n1");
    EXPECT_EQ(spef.nets[2].name, "out");
    EXPECT_EQ(spef.find_net("nokit"), nullptr);

    const Net& net = net_named(spef, "n1");
    EXPECT_EQ(net.where.file, cases + "good_ns_pf_ohm.spef");
    EXPECT_EQ(net.where.line, 38);
    EXPECT_DOUBLE_EQ(net.total_capacitance, 4.36e-15);

    ASSERT_EQ(net.connections.size(), 2u);
    const Connection& driver = net.connections[0];
    EXPECT_EQ(driver.pin, "u1:Y");
    EXPECT_FALSE(driver.port);
    EXPECT_EQ(driver.direction, 'O');
    EXPECT_FALSE(driver.capacitance);
    EXPECT_EQ(driver.cell, "inv_x1");
    ASSERT_TRUE(driver.coordinates);
    EXPECT_EQ(driver.coordinates->x, 4.2);
    EXPECT_EQ(driver.where.line, 40);
    const Connection& load = net.connections[1];
    EXPECT_EQ(load.direction, 'I');
    ASSERT_TRUE(load.capacitance);
    EXPECT_DOUBLE_EQ(*load.capacitance, 2.14252e-15);

    ASSERT_EQ(net.capacitors.size(), 6u);
    EXPECT_EQ(net.capacitors[1].node, "n1:1");
    EXPECT_EQ(net.capacitors[1].other, "");
    EXPECT_DOUBLE_EQ(net.capacitors[1].farads, 1.25e-15);  // 1.25e-3 pF
    EXPECT_EQ(net.capacitors[4].node, "n1:2");
    EXPECT_EQ(net.capacitors[4].other, "out:1");
    EXPECT_DOUBLE_EQ(net.capacitors[4].farads, 2e-16);
    EXPECT_EQ(net.capacitors[4].where.line, 47);

    ASSERT_EQ(net.resistors.size(), 4u);
    EXPECT_EQ(net.resistors[1].first, "n1:1");
    EXPECT_EQ(net.resistors[1].second, "n1:2");
    EXPECT_EQ(net.resistors[1].ohms, 30.25);
    EXPECT_TRUE(net.inductors.empty());

    const Net& input = net_named(spef, "in");
    ASSERT_EQ(input.connections.size(), 2u);
    EXPECT_TRUE(input.connections[0].port);
    EXPECT_EQ(input.connections[0].pin, "in");
    EXPECT_DOUBLE_EQ(input.capacitors[2].farads, 3e-16);  // written 3E-4
}

// Each side rounds three times (the text, the unit's factor and their product), each time within
// 2^-53 of the value, so the two sides are within 6 * 2^-53 of each other
TEST(SpefReader, UnitsGiveTheSameNetwork) {
    const Spef nanosecond = read_spef(cases + "good_ns_pf_ohm.spef");
    Spef picosecond = read_spef(cases + "good_ps_ff_kohm.spef");
    EXPECT_EQ(picosecond.header.time_scale, 1e-12);
    EXPECT_EQ(picosecond.header.capacitance_scale, 1e-15);
    EXPECT_EQ(picosecond.header.resistance_scale, 1e3);

    picosecond.header.time_scale = nanosecond.header.time_scale;
    picosecond.header.capacitance_scale = nanosecond.header.capacitance_scale;
    picosecond.header.resistance_scale = nanosecond.header.resistance_scale;
    SpefComparison comparison(6 * std::ldexp(1.0, -53), false);
    comparison.compare(nanosecond, picosecond);
    EXPECT_TRUE(comparison.differences.empty()) << testing::PrintToString(comparison.differences);
    EXPECT_GE(comparison.values, 40u);
}

TEST(SpefReader, UnitMultiplierScales) {
    const Spef spef = read_spef_text(net_with_capacitor("1 a:1 2", header_with("*C_UNIT", "*C_UNIT 10 FF")), "t");
    EXPECT_EQ(spef.header.capacitance_scale, 10 * 1e-15);
    EXPECT_EQ(spef.nets[0].capacitors[0].farads, 2 * (10 * 1e-15));
    EXPECT_EQ(spef.nets[0].total_capacitance, 10 * 1e-15);

    EXPECT_NO_THROW(read_spef_text(header_with("*C_UNIT", "*C_UNIT 0.001 FF"), "t"));
    EXPECT_EQ(read_error(header_with("*C_UNIT", "*C_UNIT 0 FF")),
              "text.spef:12: *C_UNIT multiplier '0' is not positive");
    EXPECT_EQ(read_error(header_with("*R_UNIT", "*R_UNIT 1 ohm")),
              "text.spef:13: *R_UNIT unit 'ohm' is not KOHM or OHM");
    EXPECT_EQ(read_error(header_with("*L_UNIT", "*L_UNIT 1 NH")),
              "text.spef:14: *L_UNIT unit 'NH' is not HENRY, MH or UH");
    EXPECT_EQ(read_spef_text(header_with("*L_UNIT", "*L_UNIT 2 MH"), "t").header.inductance_scale, 2 * 1e-3);
    EXPECT_EQ(read_spef_text(header_with("*T_UNIT", "*T_UNIT 1 PS"), "t").header.time_scale, 1e-12);
}

TEST(SpefReader, NameMapGivesTheSameNetwork) {
    const Spef plain = read_spef(cases + "good_ns_pf_ohm.spef");
    const Spef mapped = read_spef(cases + "name_map.spef");
    const std::vector<std::string> differences = spef_differences(plain, mapped);
    EXPECT_TRUE(differences.empty()) << testing::PrintToString(differences);
    EXPECT_EQ(mapped.nets[1].connections[1].pin, "u2:A");
    EXPECT_EQ(mapped.nets[1].connections[1].cell, "inv_x1");
    EXPECT_EQ(mapped.nets[1].capacitors[4].other, "out:1");
}

// After an index comes the end of the name, the delimiter, the divider or a bus bit
TEST(SpefReader, NameMapIndexes) {
    const std::string map = "*NAME_MAP\n*1 top\n*2 u1\n";
    const std::string net = "*D_NET *1 1\n*CAP\n1 *1:1 1\n2 *1/x 1\n3 *1[2] 1\n*END\n";
    const Spef spef = read_spef_text(header_text + map + net, "t");
    EXPECT_EQ(spef.nets[0].name, "top");
    EXPECT_EQ(spef.nets[0].capacitors[0].node, "top:1");
    EXPECT_EQ(spef.nets[0].capacitors[1].node, "top/x");
    EXPECT_EQ(spef.nets[0].capacitors[2].node, "top[2]");

    EXPECT_EQ(read_error(header_text + map + "*D_NET *1x 1\n*END\n"),
              "text.spef:18: name map index *1 is followed by 'x' in '*1x'");
    EXPECT_EQ(read_error(header_text + map + "*D_NET *3 1\n*END\n"), "text.spef:18: unknown name map index *3 in '*3'");
    EXPECT_EQ(read_error(header_text + "*NAME_MAP\n*1 a\n*1 b\n"),
              "text.spef:17: name map index *1 is given twice, first at line 16");
    EXPECT_EQ(read_error(header_text + "*NAME_MAP\n*1 *2\n"), "text.spef:16: name map index *1 maps to the index '*2'");
    EXPECT_EQ(read_error(header_text + "*NAME_MAP\nx a\n"), "text.spef:16: name map entry 'x' is not an index *number");
    EXPECT_EQ(read_error(header_text + "*NAME_MAP\n*1: a\n"),
              "text.spef:16: name map entry '*1:' is not an index *number");
    EXPECT_EQ(read_error(header_text + "*NAME_MAP\n*99999999999999999999 a\n"),
              "text.spef:16: name map index '*99999999999999999999' is out of range");
}

TEST(SpefReader, KeepsEscapedNamesAndBusBits) {
    const Spef spef = read_spef(cases + "escaped_names.spef");
    ASSERT_EQ(spef.ports.size(), 3u);
    EXPECT_EQ(spef.ports[0].name, "bus[0]");
    EXPECT_EQ(spef.ports[2].name, "sel\\[0\\]");
    ASSERT_EQ(spef.nets.size(), 4u);
    EXPECT_EQ(spef.nets[0].connections[1].pin, "core/u\\.1:A");
    EXPECT_EQ(spef.nets[1].connections[1].pin, "core/mux\\/2[1]:A");
    EXPECT_EQ(spef.nets[2].name, "core/n\\$5\\[3\\]");
    EXPECT_EQ(spef.nets[2].capacitors[0].node, "core/n\\$5\\[3\\]:1");
    EXPECT_EQ(spef.nets[3].name, "sel\\[0\\]");
}

TEST(SpefReader, CouplingCapacitorNamesBothNodes) {
    const Spef spef = read_spef(cases + "coupling.spef");
    const Net& net = net_named(spef, "a");
    ASSERT_EQ(net.capacitors.size(), 4u);
    EXPECT_EQ(net.capacitors[0].other, "");
    EXPECT_EQ(net.capacitors[1].node, "a:1");
    EXPECT_EQ(net.capacitors[1].other, "b:1");
    EXPECT_DOUBLE_EQ(net.capacitors[1].farads, 5e-16);
    EXPECT_EQ(net.capacitors[2].node, "b:2");
    EXPECT_EQ(net.capacitors[2].other, "a:2");
    EXPECT_DOUBLE_EQ(net.capacitors[2].farads, 7e-16);
}

TEST(SpefReader, NetWithoutResistors) {
    const Spef spef = read_spef(cases + "no_res.spef");
    ASSERT_EQ(spef.nets.size(), 1u);
    EXPECT_TRUE(spef.nets[0].resistors.empty());
    EXPECT_EQ(spef.nets[0].capacitors.size(), 3u);
    EXPECT_EQ(spef.nets[0].connections.size(), 3u);
}

TEST(SpefReader, InductorsInHenry) {
    const Spef spef = read_spef(cases + "inductors.spef");
    EXPECT_EQ(spef.header.inductance_scale, 1e-6);
    const Net& net = net_named(spef, "clock");
    ASSERT_EQ(net.inductors.size(), 2u);
    EXPECT_EQ(net.inductors[0].first, "clock");
    EXPECT_EQ(net.inductors[0].second, "clock:1");
    EXPECT_DOUBLE_EQ(net.inductors[0].henries, 2.5e-9);  // 0.0025 uH
    EXPECT_DOUBLE_EQ(net.inductors[1].henries, 2.5e-9);  // written 2.5e-3
    EXPECT_EQ(net.resistors.size(), 3u);
}

// Three fields are a grounded capacitor and four a coupling one
TEST(SpefReader, CapacitorFieldCounts) {
    EXPECT_EQ(read_spef_text(net_with_capacitor("1 a:1 2"), "t").nets[0].capacitors[0].other, "");
    EXPECT_EQ(read_spef_text(net_with_capacitor("1 a:1 b:1 2"), "t").nets[0].capacitors[0].other, "b:1");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 b:1 2 3")),
              "text.spef:19: syntax error, unexpected word '3', expecting end of line");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1")),
              "text.spef:19: syntax error, unexpected end of line, expecting word");
}

TEST(SpefReader, Directions) {
    for (const char* direction : {"I", "O", "B"})
        EXPECT_EQ(read_spef_text(header_text + "*PORTS\np " + direction + "\n", "t").ports[0].direction, direction[0]);
    EXPECT_EQ(read_error(header_text + "*PORTS\np IO\n"), "text.spef:16: direction 'IO' is not I, O or B");
    EXPECT_EQ(read_error(header_text + "*PORTS\np i\n"), "text.spef:16: direction 'i' is not I, O or B");
}

TEST(SpefReader, Numbers) {
    EXPECT_EQ(read_spef_text(net_with_capacitor("1 a:1 +5"), "t").nets[0].capacitors[0].farads, 5 * 1e-12);
    EXPECT_EQ(read_spef_text(net_with_capacitor("1 a:1 -.5E+1"), "t").nets[0].capacitors[0].farads, -5 * 1e-12);
    EXPECT_EQ(read_spef_text(net_with_capacitor("1 a:1 5."), "t").nets[0].capacitors[0].farads, 5 * 1e-12);
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 +-5")), "text.spef:19: '+-5' is not a number (capacitance)");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 1e")), "text.spef:19: '1e' is not a number (capacitance)");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 1e999")), "text.spef:19: '1e999' is not a number (capacitance)");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 0x1")), "text.spef:19: '0x1' is not a number (capacitance)");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 0.1:0.2:0.3")),
              "text.spef:19: '0.1:0.2:0.3' is not a number (capacitance), and min:typ:max triplets are not read");
    EXPECT_EQ(read_error(net_with_capacitor("0 a:1 1")), "text.spef:19: entry number '0' is not a positive integer");
    EXPECT_EQ(read_error(net_with_capacitor("c1 a:1 1")), "text.spef:19: entry number 'c1' is not a positive integer");
}

TEST(SpefReader, HeaderItems) {
    EXPECT_EQ(read_error(header_text + "*DESIGN \"u\"\n"), "text.spef:15: *DESIGN is given twice, first at line 2");
    EXPECT_EQ(read_error(header_with("*DIVIDER", "*DIVIDER x")), "text.spef:8: *DIVIDER 'x' is not one of ./:|");
    EXPECT_EQ(read_spef_text(header_with("*DIVIDER", "*DIVIDER ."), "t").header.divider, ".");
    EXPECT_EQ(read_spef_text(header_with("*DELIMITER", "*DELIMITER |"), "t").header.delimiter, "|");
    EXPECT_EQ(read_spef_text(header_with("*BUS_DELIMITER", "*BUS_DELIMITER <>"), "t").header.bus_delimiter, "<>");
    EXPECT_EQ(read_spef_text(header_with("*BUS_DELIMITER", "*BUS_DELIMITER :"), "t").header.bus_delimiter, ":");
    EXPECT_EQ(read_error(header_with("*BUS_DELIMITER", "*BUS_DELIMITER [ }")),
              "text.spef:10: *BUS_DELIMITER '[}' is not a bus prefix and its suffix");
    EXPECT_EQ(read_error(header_with("*BUS_DELIMITER", "*BUS_DELIMITER ] [")),
              "text.spef:10: *BUS_DELIMITER '][' is not a bus prefix and its suffix");
    EXPECT_EQ(read_error(header_with("*DESIGN_FLOW", "*DESIGN_FLOW")),
              "text.spef:7: syntax error, unexpected end of line, expecting string");
    EXPECT_EQ(read_error(header_text + "*D_NET a 1\n*END\n*C_UNIT 1 PF\n"),
              "text.spef:17: syntax error, unexpected *C_UNIT, expecting end of file or *D_NET");
    EXPECT_EQ(read_error(header_with("*DATE", "*DATE \"x")), "text.spef:3: string not closed on its line");
    EXPECT_EQ(read_error(""), "text.spef:1: syntax error, unexpected end of file");
}

// Comments, and a last line that ends at the end of the file
TEST(SpefReader, Comments) {
    const std::string body = "/* two\nlines */ *D_NET a 1 // total\n*CAP\n1 a:1/* c */ 2 /* to the\nend */\n"
                             "2 a:2 3\n*END";
    const Spef spef = read_spef_text(header_text + body, "t");
    ASSERT_EQ(spef.nets.size(), 1u);
    EXPECT_EQ(spef.nets[0].where.line, 16);
    ASSERT_EQ(spef.nets[0].capacitors.size(), 2u);
    EXPECT_EQ(spef.nets[0].capacitors[0].node, "a:1");
    EXPECT_EQ(spef.nets[0].capacitors[1].where.line, 20);
}

TEST(SpefReader, ConnectionAttributes) {
    const std::string net = "*D_NET a 1\n*CONN\n";
    const Spef spef = read_spef_text(header_text + net + "*I u1:A I *D inv_x1 *L 2 *C -1 3e1\n*END\n", "t");
    const Connection& connection = spef.nets[0].connections[0];
    EXPECT_EQ(connection.cell, "inv_x1");
    EXPECT_EQ(*connection.capacitance, 2 * 1e-12);
    EXPECT_EQ(connection.coordinates->x, -1.0);
    EXPECT_EQ(connection.coordinates->y, 30.0);

    EXPECT_EQ(read_error(header_text + net + "*I u1:A I *L 1 *L 2\n"), "text.spef:17: *L is given twice in one entry");
    EXPECT_EQ(read_error(header_text + net + "*I u1:A I *C 1\n"),
              "text.spef:17: syntax error, unexpected end of line, expecting word");
    EXPECT_EQ(read_error(header_text + net + "*I :A I\n"),
              "text.spef:17: *I pin ':A' is not an instance and a pin joined by ':'");
    EXPECT_EQ(read_error(header_text + net + "*I u1: I\n"),
              "text.spef:17: *I pin 'u1:' is not an instance and a pin joined by ':'");
    EXPECT_EQ(read_error(header_text + net + "*I u1:A I *S 0.1 0.2\n"),
              "text.spef:17: *S is not read, only *D_NET nets with *CONN, *CAP, *RES and *INDUC are");
}

TEST(SpefReader, Characters) {
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 \x01")), "text.spef:19: unexpected byte 0x01");
    EXPECT_EQ(read_error(net_with_capacitor(std::string("1 a:1 \0", 7))), "text.spef:19: unexpected byte 0x00");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 * 2")), "text.spef:19: unexpected character '*'");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1 2 \\")), "text.spef:19: unexpected character '\\'");
    EXPECT_EQ(read_error(net_with_capacitor("1 a:1/ 2")), "text.spef:19: '/' is not a name");
    EXPECT_EQ(read_error(header_text + "*d_net a 1\n"), "text.spef:15: unknown keyword *d_net");
    EXPECT_EQ(read_error(header_text + "*D_NET a 1 *V 2\n"),
              "text.spef:15: *V is not read, only *D_NET nets with *CONN, *CAP, *RES and *INDUC are");
}

TEST(SpefReader, MissingFileFails) {
    EXPECT_EQ(error_of([] { read_spef(cases + "nokit.spef"); }),
              cases + "nokit.spef:0: cannot open: No such file or directory");
}

struct BadCase {
    std::string file;
    int line;
    std::string message;
};

void PrintTo(const BadCase& bad, std::ostream* out) {
    *out << bad.file;
}

class SpefBadFile : public testing::TestWithParam<BadCase> {};

TEST_P(SpefBadFile, FailsWithFileAndLine) {
    const BadCase& bad = GetParam();
    const std::string path = cases + bad.file;
    try {
        read_spef(path);
        FAIL() << bad.file << " was read without error";
    } catch (const ReadError& error) {
        EXPECT_EQ(std::string(error.what()), path + ":" + std::to_string(bad.line) + ": " + bad.message);
        EXPECT_EQ(error.where.file, path);
        EXPECT_EQ(error.where.line, bad.line);
    }
}

INSTANTIATE_TEST_SUITE_P(
    Cases, SpefBadFile,
    testing::Values(
        BadCase{"r_net.spef", 17, "*R_NET is not read, only *D_NET nets with *CONN, *CAP, *RES and *INDUC are"},
        BadCase{"d_pnet.spef", 17, "*D_PNET is not read, only *D_NET nets with *CONN, *CAP, *RES and *INDUC are"},
        BadCase{"unknown_keyword.spef", 23, "unknown keyword *RESISTORS"},
        BadCase{"missing_end.spef", 27,
                "syntax error, unexpected *D_NET, expecting word, *INDUC or *END (net a from line 17 has no *END)"},
        BadCase{"bad_number.spef", 25, "'1.0.5' is not a number (resistance)"},
        BadCase{"unknown_index.spef", 30, "unknown name map index *4 in '*4:A'"},
        BadCase{"cap_fields.spef", 23, "syntax error, unexpected word '7', expecting end of line"},
        BadCase{"bad_direction.spef", 20, "direction 'X' is not I, O or B"},
        BadCase{"unknown_unit.spef", 13, "*C_UNIT unit 'XF' is not PF or FF"},
        BadCase{"truncated.spef", 28,
                "syntax error, unexpected end of file, expecting word (net in from line 25 has no *END)"},
        BadCase{"header_missing.spef", 14, "the header has no *L_UNIT"},
        BadCase{"unterminated_comment.spef", 20, "unterminated comment"},
        BadCase{"pin_without_delimiter.spef", 19, "*I pin 'u1' is not an instance and a pin joined by ':'"}),
    [](const testing::TestParamInfo<BadCase>& info) {
        return info.param.file.substr(0, info.param.file.find('.'));
    });

}  // namespace
}  // namespace huceff::spef
