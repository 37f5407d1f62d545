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

// scripts/net-check on the routed fixture, and on a copy whose SPEF lost a receiver's cell

namespace {

// Each test writes OpenSTA's printout to a folder of its own, as ctest runs them side by side
std::string net_check(const std::string& fixture, const std::string& output) {
    return "HUCEFF=" + quoted(HUCEFF_COMMAND) + " NET_FIXTURE=" + quoted(fixture) + " NET_OUTPUT=" + quoted(output) +
           " " + quoted(std::string(HUCEFF_SOURCE_DIR) + "/scripts/net-check");
}

}  // namespace

TEST(NetCheckScript, FixtureAgreesWithOpenSta) {
    std::string output = scratch_folder("net_check_agrees");
    CommandResult result = run_command(net_check(std::string(HUCEFF_SOURCE_DIR) + "/tests/fixtures/accumulator", output));
    std::filesystem::remove_all(output);
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("compared 175 nets of"), std::string::npos) << result.output;
}

TEST(SpefNames, UnescapedAsTheNetlistGivesThem) {
    EXPECT_EQ(huceff::spef::unescaped("sample_q\\[7\\]"), "sample_q[7]");
    EXPECT_EQ(huceff::spef::unescaped("a\\/b\\\\c"), "a/b\\c");
    EXPECT_EQ(huceff::spef::unescaped("plain_name"), "plain_name");
    EXPECT_EQ(huceff::spef::unescaped("end\\"), "end\\");
}

TEST(NetCheckScript, ReceiverWithoutCellFails) {
    namespace fs = std::filesystem;
    std::string source = std::string(HUCEFF_SOURCE_DIR) + "/tests/fixtures/accumulator";
    fs::path copy = scratch_folder("net_check_without_cell");
    fs::copy_file(source + "/6_final.v", copy / "6_final.v");

    // OpenSTA takes the cell from the netlist and still reads the net, we refuse it
    std::ifstream in(source + "/6_final.spef");
    std::stringstream text;
    text << in.rdbuf();
    std::string spef = text.str();
    size_t at = spef.find("*I *278:A I *D sky130_fd_sc_hd__ha_1");
    ASSERT_NE(at, std::string::npos);
    spef.replace(at, std::string("*I *278:A I *D sky130_fd_sc_hd__ha_1").size(), "*I *278:A I");
    std::ofstream(copy / "6_final.spef") << spef;

    CommandResult result = run_command(net_check(copy.string(), (copy / "out").string()));
    fs::remove_all(copy);
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("has no *D cell"), std::string::npos) << result.output;
}
