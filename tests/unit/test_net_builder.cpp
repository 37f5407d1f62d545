// SPEF nets to RC networks: drivers, shorts, lumped nets, coupling and pin capacitances
#include "liberty/library.h"
#include "rc/net_builder.h"
#include "rc/network.h"
#include "spef/spef.h"

#include <gtest/gtest.h>

#include <string>

using namespace huceff;

namespace {

const std::string source_dir = HUCEFF_SOURCE_DIR;

// inv_x1's A: rise_capacitance 0.00214253 pF, fall_capacitance 0.00214249 pF in the committed sample
std::vector<liberty::Library> inverter_library() {
    return {liberty::read_library(source_dir + "/lib/tt_025C_1v80/inv_x1.lib")};
}

spef::Connection pin(const std::string& name, char direction, const std::string& cell = "inv_x1") {
    spef::Connection connection;
    connection.pin = name;
    connection.direction = direction;
    connection.cell = cell;
    return connection;
}

spef::Connection port(const std::string& name, char direction) {
    spef::Connection connection;
    connection.pin = name;
    connection.port = true;
    connection.direction = direction;
    return connection;
}

// u1:Y drives u2:A and u3:A through n:1, with 1 fF on each wire node
spef::Net branching_net() {
    spef::Net net;
    net.name = "n";
    net.connections = {pin("u1:Y", 'O'), pin("u2:A", 'I'), pin("u3:A", 'I')};
    net.capacitors = {{"n:1", "", 1e-15, {}}, {"u2:A", "", 1e-15, {}}, {"u3:A", "", 1e-15, {}}};
    net.resistors = {{"u1:Y", "n:1", 100, {}}, {"n:1", "u2:A", 200, {}}, {"n:1", "u3:A", 300, {}}};
    return net;
}

double input_rise_farads() {
    auto libraries = inverter_library();
    return *libraries.front().find_cell("inv_x1")->find_pin("A")->rise_capacitance * 1e-12;
}

std::string error_of(const spef::Net& net) {
    try {
        rc::build_net(net, ":", inverter_library(), rc::Edge::rise);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(NetBuilder, BranchingTreeWithPinCapacitances) {
    auto libraries = inverter_library();
    rc::BuiltNet built = rc::build_net(branching_net(), ":", libraries, rc::Edge::rise);
    const rc::Network& network = built.network;
    EXPECT_EQ(network.nodes.at(size_t(network.driver)), "u1:Y");
    ASSERT_EQ(network.receivers.size(), 2u);
    EXPECT_EQ(network.receivers[0].pin, "u2:A");
    EXPECT_EQ(network.receivers[1].pin, "u3:A");
    EXPECT_EQ(network.resistors.size(), 3u);
    EXPECT_NEAR(built.wire_capacitance, 3e-15, 1e-24);
    EXPECT_NEAR(built.pin_capacitance, 2 * input_rise_farads(), 1e-24);
    EXPECT_NEAR(network.capacitance.at(size_t(network.receivers[0].node)), 1e-15 + input_rise_farads(), 1e-24);
    EXPECT_FALSE(built.lumped);
    EXPECT_FALSE(built.coupled);
}

// Rise and fall differ in the sample, so the edge's own value must be taken
TEST(NetBuilder, PinCapacitanceOfTheEdge) {
    auto libraries = inverter_library();
    const auto* a = libraries.front().find_cell("inv_x1")->find_pin("A");
    ASSERT_NE(*a->rise_capacitance, *a->fall_capacitance);
    for (auto [edge, value] : {std::pair{rc::Edge::rise, *a->rise_capacitance}, std::pair{rc::Edge::fall, *a->fall_capacitance}}) {
        rc::BuiltNet built = rc::build_net(branching_net(), ":", libraries, edge);
        EXPECT_NEAR(built.pin_capacitance, 2 * value * 1e-12, 1e-24);
    }
}

TEST(NetBuilder, ShortMergesItsNodes) {
    spef::Net net = branching_net();
    net.resistors.push_back({"u2:A", "n:2", 0.0009, {}});
    net.capacitors.push_back({"n:2", "", 2e-15, {}});
    rc::BuiltNet built = rc::build_net(net, ":", inverter_library(), rc::Edge::rise);
    EXPECT_EQ(built.merged, 1);
    EXPECT_EQ(built.network.nodes.size(), 4u);
    EXPECT_NEAR(built.network.capacitance.at(size_t(built.network.receivers[0].node)), 3e-15 + input_rise_farads(), 1e-24);

    // Just past the limit the resistor stays
    net.resistors.back().ohms = 0.0011;
    built = rc::build_net(net, ":", inverter_library(), rc::Edge::rise);
    EXPECT_EQ(built.merged, 0);
    EXPECT_EQ(built.network.nodes.size(), 5u);
}

TEST(NetBuilder, NetWithoutResistorsIsOneNode) {
    spef::Net net = branching_net();
    net.resistors.clear();
    rc::BuiltNet built = rc::build_net(net, ":", inverter_library(), rc::Edge::rise);
    EXPECT_TRUE(built.lumped);
    ASSERT_EQ(built.network.nodes.size(), 1u);
    EXPECT_NEAR(built.network.capacitance.front(), 3e-15 + 2 * input_rise_farads(), 1e-24);
}

TEST(NetBuilder, CouplingCapacitorGroundedOnItsOwnSide) {
    for (bool swapped : {false, true}) {
        spef::Net net = branching_net();
        net.capacitors.push_back(swapped ? spef::Capacitor{"other:3", "n:1", 4e-15, {}} : spef::Capacitor{"n:1", "other:3", 4e-15, {}});
        rc::BuiltNet built = rc::build_net(net, ":", inverter_library(), rc::Edge::rise);
        EXPECT_TRUE(built.coupled);
        EXPECT_NEAR(built.wire_capacitance, 7e-15, 1e-24);
        EXPECT_EQ(built.network.nodes.size(), 4u) << swapped;
    }
    spef::Net net = branching_net();
    net.capacitors.push_back({"a:1", "b:2", 4e-15, {}});
    EXPECT_NE(error_of(net).find("touches none of its nodes"), std::string::npos) << error_of(net);
}

TEST(NetBuilder, InputPortDrivesAndOutputPortReceives) {
    spef::Net net;
    net.name = "d";
    net.connections = {port("d", 'I'), pin("u1:A", 'I'), port("q", 'O')};
    net.resistors = {{"d", "u1:A", 10, {}}, {"u1:A", "q", 10, {}}};
    rc::BuiltNet built = rc::build_net(net, ":", inverter_library(), rc::Edge::rise);
    EXPECT_EQ(built.network.nodes.at(size_t(built.network.driver)), "d");
    ASSERT_EQ(built.network.receivers.size(), 2u);
    EXPECT_NEAR(built.pin_capacitance, input_rise_farads(), 1e-24);
}

TEST(NetBuilder, DriverErrors) {
    spef::Net net = branching_net();
    net.connections[0].direction = 'I';
    EXPECT_NE(error_of(net).find("net n: no driver"), std::string::npos) << error_of(net);
    net = branching_net();
    net.connections[1].direction = 'O';
    EXPECT_NE(error_of(net).find("net n: two drivers, u1:Y and u2:A"), std::string::npos) << error_of(net);
}

TEST(NetBuilder, ReceiverOutsideTheLibrariesFails) {
    spef::Net net = branching_net();
    net.connections[2].cell = "nokit_inv_1";
    EXPECT_NE(error_of(net).find("pin u3:A: cell nokit_inv_1 is in no Liberty given"), std::string::npos) << error_of(net);
    net = branching_net();
    net.connections[2].pin = "u3:B";
    net.resistors[2].second = "u3:B";
    net.capacitors[2].node = "u3:B";
    EXPECT_NE(error_of(net).find("has no pin B"), std::string::npos) << error_of(net);
    net = branching_net();
    net.connections[2].cell.clear();
    EXPECT_NE(error_of(net).find("pin u3:A has no *D cell"), std::string::npos) << error_of(net);
}

TEST(NetBuilder, UnreachablePinFailsNamingIt) {
    spef::Net net = branching_net();
    net.resistors.pop_back();
    EXPECT_NE(error_of(net).find("net n: pin u3:A is not joined to the driver u1:Y"), std::string::npos) << error_of(net);
}

// SPEF files of tests/cases/spef/net, through the reader: each error carries its file and line

namespace {

const std::string net_cases = source_dir + "/tests/cases/spef/net";

std::string file_error(const std::string& name) {
    spef::Spef read = spef::read_spef(net_cases + "/" + name);
    try {
        rc::build_net(read.nets.at(0), read.header.delimiter, inverter_library(), rc::Edge::rise);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(NetCases, EachErrorNamesItsFileAndLine) {
    const std::pair<const char*, const char*> cases[] = {
        {"no_driver.spef", ":17: net n1: no driver"},
        {"two_drivers.spef", ":17: net n1: two drivers, u1:Y and u4:Y"},
        {"unreachable_pin.spef", ":17: net n1: pin u3:A is not joined to the driver u1:Y"},
        {"unknown_cell.spef", ":21: net n1: pin u3:A: cell nokit_inv_1 is in no Liberty given"},
    };
    for (const auto& [name, expected] : cases) {
        std::string error = file_error(name);
        EXPECT_NE(error.find(net_cases + "/" + name + expected), std::string::npos) << error;
    }
}

// The good base of those cases: u2:A sees 10 Ohm times the whole 3 fF of wire and both pins,
// and 20 Ohm times its own 1 fF and pin
TEST(NetCases, GoodNetElmoreBySum) {
    spef::Spef read = spef::read_spef(net_cases + "/good.spef");
    auto libraries = inverter_library();
    rc::BuiltNet built = rc::build_net(read.nets.at(0), read.header.delimiter, libraries, rc::Edge::rise);
    rc::Moments moments = rc::compute_moments(built.network);
    double pin = input_rise_farads();
    ASSERT_EQ(built.network.receivers.at(0).pin, "u2:A");
    EXPECT_NEAR(-moments.receivers.at(0).m1, 10 * (3e-15 + 2 * pin) + 20 * (1e-15 + pin), 1e-24);
    EXPECT_NEAR(-moments.receivers.at(1).m1, 10 * (3e-15 + 2 * pin) + 30 * (1e-15 + pin), 1e-24);
}
