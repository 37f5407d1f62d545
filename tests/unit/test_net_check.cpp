// OpenSTA's net capacitances: the printout reader and the comparison
#include "checks/net_check.h"
#include "spef/spef.h"
#include "sta_script.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>

using namespace huceff::checks;

namespace {

const std::string cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/net";

StaCapacitances two_nets() {
    StaCapacitances theirs;
    theirs.side = "max";
    theirs.nets = {{"a", {1e-15, 2e-15, 3e-15, 2}}, {"b", {0, 4e-15, 4e-15, 3}}};
    return theirs;
}

}  // namespace

TEST(NetCheckPrintout, ReadsEveryNetAfterTheUnitLine) {
    StaCapacitances read = read_sta_capacitances(cases + "/good.txt");
    EXPECT_EQ(read.side, "max");
    ASSERT_EQ(read.nets.size(), 3u);
    EXPECT_EQ(read.nets.at("a").total, 3e-15);
    EXPECT_EQ(read.nets.at("b").wire, 4e-15);
    EXPECT_EQ(read.nets.at("floating").line, 5);
}

TEST(NetCheckPrintout, GarbledOrCutPrintoutFails) {
    for (const char* name : {"cut.txt", "count.txt", "short_line.txt", "twice.txt", "no_unit.txt", "not_number.txt",
                             "negative.txt", "after_end.txt", "no_such_file.txt"}) {
        std::string path = cases + "/" + name;
        try {
            read_sta_capacitances(path);
            ADD_FAILURE() << name << " read without error";
        } catch (const std::runtime_error& error) {
            EXPECT_EQ(std::string(error.what()).rfind(path, 0), 0u) << error.what();
        }
    }
}

// 0.1 % is the limit, in both directions
TEST(NetCheckComparison, JustInsideAndJustPastTheLimit) {
    for (double sign : {1.0, -1.0}) {
        NetComparison inside = compare_net_totals({{"a", 3e-15 * (1 + sign * 0.000999)}, {"b", 4e-15}}, two_nets());
        EXPECT_TRUE(inside.pass()) << sign;
        EXPECT_EQ(inside.compared, 2);
        NetComparison past = compare_net_totals({{"a", 3e-15 * (1 + sign * 0.001001)}, {"b", 4e-15}}, two_nets());
        EXPECT_FALSE(past.pass()) << sign;
        ASSERT_EQ(past.over.size(), 1u);
        EXPECT_EQ(past.over[0].net, "a");
        EXPECT_NEAR(past.over[0].relative, sign * 0.001001, 1e-12);
    }
}

TEST(NetCheckComparison, LargestDifferenceInBothOrders) {
    for (bool a_larger : {true, false}) {
        NetComparison comparison =
            compare_net_totals({{"a", 3e-15 * (a_larger ? 0.9995 : 1.0002)}, {"b", 4e-15 * (a_larger ? 1.0002 : 0.9995)}}, two_nets());
        EXPECT_TRUE(comparison.pass());
        EXPECT_EQ(comparison.largest.net, a_larger ? "a" : "b");
        EXPECT_NEAR(comparison.largest.relative, -0.0005, 1e-12);
    }
}

TEST(NetCheckComparison, MissingAndUnmatchedNetsFail) {
    NetComparison missing = compare_net_totals({{"a", 3e-15}, {"b", 4e-15}, {"c", 1e-15}}, two_nets());
    EXPECT_FALSE(missing.pass());
    EXPECT_EQ(missing.missing, std::vector<std::string>{"c"});

    NetComparison unmatched = compare_net_totals({{"a", 3e-15}}, two_nets());
    EXPECT_FALSE(unmatched.pass());
    EXPECT_EQ(unmatched.unmatched, std::vector<std::string>{"b"});

    // A net of OpenSTA's without wire capacitance has no parasitics and is left aside
    StaCapacitances theirs = two_nets();
    theirs.nets["floating"] = {1e-15, 0, 1e-15, 4};
    EXPECT_TRUE(compare_net_totals({{"a", 3e-15}, {"b", 4e-15}}, theirs).pass());

    EXPECT_FALSE(compare_net_totals({}, two_nets()).pass());
}

TEST(SpefNames, UnescapedAsTheNetlistGivesThem) {
    EXPECT_EQ(huceff::spef::unescaped("sample_q\\[7\\]"), "sample_q[7]");
    EXPECT_EQ(huceff::spef::unescaped("a\\/b\\\\c"), "a/b\\c");
    EXPECT_EQ(huceff::spef::unescaped("plain_name"), "plain_name");
    EXPECT_EQ(huceff::spef::unescaped("end\\"), "end\\");
}

// scripts/net-check on the routed fixture, and on copies whose SPEF gives a receiver no cell or another cell

namespace {

const std::string fixture = std::string(HUCEFF_SOURCE_DIR) + "/tests/fixtures/accumulator";

// Each test writes OpenSTA's printouts to a folder of its own, as ctest runs them side by side
CommandResult net_check(const std::string& fixture_folder, const std::string& output) {
    return run_command("HUCEFF=" + quoted(HUCEFF_COMMAND) + " NET_FIXTURE=" + quoted(fixture_folder) +
                       " NET_OUTPUT=" + quoted(output) + " " + quoted(std::string(HUCEFF_SOURCE_DIR) + "/scripts/net-check"));
}

// The fixture in a scratch folder, with one *CONN line of its SPEF replaced
std::string fixture_copy(const std::string& name, const std::string& from, const std::string& to) {
    namespace fs = std::filesystem;
    fs::path copy = scratch_folder(name);
    fs::copy_file(fixture + "/6_final.v", copy / "6_final.v");
    fs::copy_file(fixture + "/6_final.sdc", copy / "6_final.sdc");
    std::ofstream(copy / "6_final.spef") << replaced(text_of(fixture + "/6_final.spef"), from, to);
    return copy.string();
}

}  // namespace

TEST(NetCheckScript, FixtureAgreesWithOpenSta) {
    std::string output = scratch_folder("net_check_agrees");
    CommandResult result = net_check(fixture, output);
    std::string pi_printout = text_of(output + "/accumulator.pi.txt");
    std::filesystem::remove_all(output);
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("compared 175 nets of"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("compared 328 pi models, one an output edge, of 164 nets of"), std::string::npos)
        << result.output;
    EXPECT_NE(pi_printout.find("\nend of pi 328\n"), std::string::npos) << pi_printout;
}

// OpenSTA takes the cell from the netlist and still reads the net, we refuse it
TEST(NetCheckScript, ReceiverWithoutCellFails) {
    std::string copy = fixture_copy("net_check_without_cell", "*I *278:A I *D sky130_fd_sc_hd__ha_1", "*I *278:A I");
    CommandResult result = net_check(copy, copy + "/out");
    std::filesystem::remove_all(copy);
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("has no *D cell"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("net-check: huceff net differs from OpenSTA in total capacitance"), std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("net-check: huceff net differs from OpenSTA in pi models"), std::string::npos)
        << result.output;
}

// We take the SPEF's buf_16 at _210_/A (rise 14.308 fF, fall 12.970 fF) where OpenSTA takes the
// netlist's ha_1 (3.105 and 2.947 fF), so net _001_ carries 11.2 fF more at the rise and 10.0 fF
// more at the fall in our pi model
TEST(NetCheckScript, ReceiverOfAnotherCellFailsThePiModel) {
    std::string copy = fixture_copy("net_check_other_cell", "*I *278:A I *D sky130_fd_sc_hd__ha_1",
                                    "*I *278:A I *D sky130_fd_sc_hd__buf_16");
    CommandResult result = net_check(copy, copy + "/out");
    std::filesystem::remove_all(copy);
    EXPECT_NE(result.status, 0) << result.output;
    for (const char* line : {"net _001_ rise: C_far ours 1.998464e-14 F, OpenSTA 9.400905e-15 F, +112.5820 %, over 1 %",
                             "net _001_ fall: C_far ours 1.858104e-14 F, OpenSTA 9.125349e-15 F, +103.6201 %, over 1 %",
                             "net-check: huceff net differs from OpenSTA in pi models"})
        EXPECT_NE(result.output.find(line), std::string::npos) << line << "\n" << result.output;
}

