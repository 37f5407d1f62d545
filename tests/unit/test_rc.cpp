// Moments and pi models of small RC networks against closed forms and ngspice
#include "char_runs.h"
#include "error_text.h"
#include "char/jobs.h"
#include "rc/network.h"

#include <gtest/gtest.h>

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <map>
#include <regex>
#include <sstream>

using namespace huceff::rc;
using char_runs::ScratchFolder;
using huceff::characterise::read_text;
using huceff::characterise::write_text;

namespace {

constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

struct Branch {
    std::string first, second;
    double ohms;
};

// Nodes by name with their capacitance, the driver being the node named d, and receivers as pin and node
Network network_of(const std::string& name, const std::vector<std::pair<std::string, double>>& nodes,
                   const std::vector<Branch>& branches,
                   const std::vector<std::pair<std::string, std::string>>& receivers) {
    Network network;
    network.name = name;
    for (const auto& [node, farad] : nodes) {
        network.nodes.push_back(node);
        network.capacitance.push_back(farad);
    }
    auto index = [&](const std::string& node) {
        auto found = std::find(network.nodes.begin(), network.nodes.end(), node);
        if (found == network.nodes.end())
            throw std::runtime_error("no node " + node);
        return static_cast<int>(found - network.nodes.begin());
    };
    network.driver = index("d");
    for (const auto& branch : branches)
        network.resistors.push_back({index(branch.first), index(branch.second), branch.ohms});
    for (const auto& [pin, node] : receivers)
        network.receivers.push_back({pin, index(node)});
    return network;
}

void expect_relative(double value, double expected, double share, const std::string& what) {
    EXPECT_NEAR(value, expected, share * std::fabs(expected)) << what;
}

void expect_same_moments(const Moments& moments, const Moments& expected) {
    expect_relative(moments.y1, expected.y1, 1e-12, "y1");
    expect_relative(moments.y2, expected.y2, 1e-12, "y2");
    expect_relative(moments.y3, expected.y3, 1e-12, "y3");
    ASSERT_EQ(moments.receivers.size(), expected.receivers.size());
    for (size_t k = 0; k < moments.receivers.size(); ++k) {
        expect_relative(moments.receivers[k].m1, expected.receivers[k].m1, 1e-12, fmt::format("m1 of {}", k));
        expect_relative(moments.receivers[k].m2, expected.receivers[k].m2, 1e-12, fmt::format("m2 of {}", k));
        expect_relative(moments.receivers[k].m3, expected.receivers[k].m3, 1e-12, fmt::format("m3 of {}", k));
    }
}

// Driver d (3 fF) feeds n1 (4 fF) through 50 ohm. From n1 three branches: 120 ohm to a (6 fF),
// 200 ohm to b1 (5 fF) and 150 ohm on to b (9 fF), and 40 ohm to c (2 fF).
Network branching_tree(bool reversed) {
    std::vector<std::pair<std::string, double>> nodes = {
        {"d", 3 * fF}, {"n1", 4 * fF}, {"a", 6 * fF}, {"b1", 5 * fF}, {"b", 9 * fF}, {"c", 2 * fF}};
    std::vector<std::pair<std::string, std::string>> receivers = {{"ua/A", "a"}, {"ub/A", "b"}, {"uc/A", "c"}};
    if (reversed) {
        std::reverse(nodes.begin(), nodes.end());
        std::reverse(receivers.begin(), receivers.end());
    }
    return network_of("tree", nodes,
                      {{"d", "n1", 50}, {"n1", "a", 120}, {"n1", "b1", 200}, {"b1", "b", 150}, {"n1", "c", 40}},
                      receivers);
}

// The moments of a pi model
Moments moments_of_pi(double c1, double r, double c2) {
    Moments moments;
    moments.y1 = c1 + c2;
    moments.y2 = -r * c2 * c2;
    moments.y3 = r * r * c2 * c2 * c2;
    return moments;
}

void expect_lumped(const PiModel& pi, double y1, const std::string& reason) {
    EXPECT_TRUE(pi.lumped);
    EXPECT_EQ(pi.c1, y1);
    EXPECT_EQ(pi.r, 0);
    EXPECT_EQ(pi.c2, 0);
    EXPECT_NE(pi.reason.find(reason), std::string::npos) << pi.reason;
}

// The network driven from an ideal step (uic from every node at 0 V) with 1 - v at each receiver
// integrated over the window
std::string step_deck(const Network& network, double window) {
    std::string deck = "* net " + network.name + " driven by an ideal step\n";
    deck += fmt::format("vstep {} 0 dc 1\n", network.nodes[network.driver]);
    for (size_t k = 0; k < network.resistors.size(); ++k) {
        const auto& resistor = network.resistors[k];
        deck += fmt::format("r{} {} {} {}\n", k, network.nodes[resistor.first], network.nodes[resistor.second],
                            resistor.ohms);
    }
    std::string initial = ".ic";
    for (size_t node = 0; node < network.nodes.size(); ++node) {
        deck += fmt::format("c{} {} 0 {}\n", node, network.nodes[node], network.capacitance[node]);
        if (static_cast<int>(node) != network.driver)
            initial += fmt::format(" v({})=0", network.nodes[node]);
    }
    for (size_t k = 0; k < network.receivers.size(); ++k)
        deck += fmt::format("brest{} rest{} 0 v=1-v({})\n", k, k, network.nodes[network.receivers[k].node]);
    deck += initial + "\n.options reltol=1e-6 abstol=1e-15 vntol=1e-9\n.control\n";

    double step = window / 1e5;
    deck += fmt::format("tran {} {} 0 {} uic\n", step, window, step);
    for (size_t k = 0; k < network.receivers.size(); ++k)
        deck += fmt::format("meas tran area{} integ v(rest{}) from=0 to={}\n", k, k, window);
    return deck + "quit\n.endc\n.end\n";
}

}  // namespace

// Closed forms

TEST(RcMoments, OneResistorOneCapacitor) {
    const double r = 1000, c = 10 * fF;
    Network network = network_of("one", {{"d", 0}, {"n", c}}, {{"d", "n", r}}, {{"u1/A", "n"}});
    Moments moments = compute_moments(network);

    // y1 = C, y2 = -R C^2, y3 = R^2 C^3, and m_k = (-R C)^k
    expect_relative(moments.y1, c, 1e-12, "y1");
    expect_relative(moments.y2, -r * c * c, 1e-12, "y2");
    expect_relative(moments.y3, r * r * c * c * c, 1e-12, "y3");
    ASSERT_EQ(moments.receivers.size(), 1u);
    expect_relative(moments.receivers[0].m1, -r * c, 1e-12, "m1");
    expect_relative(moments.receivers[0].m2, r * r * c * c, 1e-12, "m2");
    expect_relative(moments.receivers[0].m3, -r * r * r * c * c * c, 1e-12, "m3");

    // C1 = C - R^2 C^4 / (R^2 C^3) = 0, C2 = C, R = R^4 C^6 / (R^3 C^6) = R
    PiModel pi = pi_model(moments);
    EXPECT_FALSE(pi.lumped) << pi.reason;
    EXPECT_NEAR(pi.c1, 0, 1e-12 * c);
    expect_relative(pi.c2, c, 1e-12, "C2");
    expect_relative(pi.r, r, 1e-12, "R");
}

TEST(RcMoments, TwoSegmentLadder) {
    // d (C0) -- R1 -- n1 (Ca) -- R2 -- n2 (Cb)
    const double r1 = 100, r2 = 300, c0 = 2 * fF, ca = 5 * fF, cb = 20 * fF;
    Network network = network_of("ladder", {{"d", c0}, {"n1", ca}, {"n2", cb}}, {{"d", "n1", r1}, {"n1", "n2", r2}},
                                 {{"u1/A", "n1"}, {"u2/A", "n2"}});
    Moments moments = compute_moments(network);

    // m1(n1) = -R1 (Ca + Cb)                              = -100 x 25 fF          = -2.5 ps
    // m1(n2) = m1(n1) - R2 Cb                             = -2.5 ps - 300 x 20 fF = -8.5 ps
    // m2(n1) = R1 (R1 (Ca + Cb)^2 + R2 Cb^2)
    // m2(n2) = m2(n1) + R2 Cb (R1 (Ca + Cb) + R2 Cb)
    // m3(n1) = -R1 (Ca m2(n1) + Cb m2(n2)), m3(n2) = m3(n1) - R2 Cb m2(n2)
    double m1_n1 = -r1 * (ca + cb);
    double m1_n2 = m1_n1 - r2 * cb;
    double m2_n1 = r1 * (r1 * (ca + cb) * (ca + cb) + r2 * cb * cb);
    double m2_n2 = m2_n1 + r2 * cb * (r1 * (ca + cb) + r2 * cb);
    double m3_n1 = -r1 * (ca * m2_n1 + cb * m2_n2);
    double m3_n2 = m3_n1 - r2 * cb * m2_n2;
    EXPECT_NEAR(m1_n1, -2.5 * ps, 1e-9 * ps);
    EXPECT_NEAR(m1_n2, -8.5 * ps, 1e-9 * ps);
    ASSERT_EQ(moments.receivers.size(), 2u);
    expect_relative(moments.receivers[0].m1, m1_n1, 1e-12, "m1 of n1");
    expect_relative(moments.receivers[1].m1, m1_n2, 1e-12, "m1 of n2");
    expect_relative(moments.receivers[0].m2, m2_n1, 1e-12, "m2 of n1");
    expect_relative(moments.receivers[1].m2, m2_n2, 1e-12, "m2 of n2");
    expect_relative(moments.receivers[0].m3, m3_n1, 1e-12, "m3 of n1");
    expect_relative(moments.receivers[1].m3, m3_n2, 1e-12, "m3 of n2");

    // y1 = C0 + Ca + Cb                                                  = 27 fF
    // y2 = -R1 (Ca + Cb)^2 - R2 Cb^2                                     = -1.825e-25 F s
    // y3 = R1^2 (Ca + Cb)^3 + 2 R1 R2 (Ca + Cb) Cb^2 + R2^2 Cb^3         = 1.47625e-36 F s^2
    double y1 = c0 + ca + cb;
    double y2 = -r1 * (ca + cb) * (ca + cb) - r2 * cb * cb;
    double y3 = r1 * r1 * std::pow(ca + cb, 3) + 2 * r1 * r2 * (ca + cb) * cb * cb + r2 * r2 * std::pow(cb, 3);
    expect_relative(y2, -1.825e-25, 1e-12, "closed y2");
    expect_relative(y3, 1.47625e-36, 1e-12, "closed y3");
    expect_relative(moments.y1, y1, 1e-12, "y1");
    expect_relative(moments.y2, y2, 1e-12, "y2");
    expect_relative(moments.y3, y3, 1e-12, "y3");

    // C2 = y2^2 / y3 = 22.561 fF, C1 = 27 fF - C2 = 4.4386 fF, R = -y3^2 / y2^3 = 358.53 ohm
    PiModel pi = pi_model(moments);
    EXPECT_FALSE(pi.lumped) << pi.reason;
    expect_relative(pi.c2, y2 * y2 / y3, 1e-12, "C2");
    expect_relative(pi.c1, y1 - y2 * y2 / y3, 1e-12, "C1");
    expect_relative(pi.r, -y3 * y3 / (y2 * y2 * y2), 1e-12, "R");
    expect_relative(pi.c2, 22.561 * fF, 1e-4, "C2 in fF");
    expect_relative(pi.c1, 4.4386 * fF, 1e-4, "C1 in fF");
    expect_relative(pi.r, 358.53, 1e-4, "R in ohm");
}

// Elmore delay of the branching tree, summed here. Capacitance at and below n1 is
// 4 + 6 + 5 + 9 + 2 = 26 fF, so the trunk gives 50 x 26 fF = 1.3 ps to every receiver.
//   a: 1.3 ps + 120 x 6 fF                    = 1.3 + 0.72        = 2.02 ps
//   b: 1.3 ps + 200 x (5 + 9) fF + 150 x 9 fF = 1.3 + 2.8 + 1.35  = 5.45 ps (largest)
//   c: 1.3 ps + 40 x 2 fF                     = 1.3 + 0.08        = 1.38 ps (smallest)
TEST(RcMoments, ElmoreDelayOfABranchingTree) {
    const std::map<std::string, double> summed = {{"ua/A", 2.02 * ps}, {"ub/A", 5.45 * ps}, {"uc/A", 1.38 * ps}};

    // Receivers and nodes in both orders, so the driver is first and then last
    for (bool reversed : {false, true}) {
        Network network = branching_tree(reversed);
        Moments moments = compute_moments(network);
        ASSERT_EQ(moments.receivers.size(), 3u);

        std::vector<double> delays;
        for (size_t k = 0; k < moments.receivers.size(); ++k) {
            const std::string& pin = network.receivers[k].pin;
            delays.push_back(-moments.receivers[k].m1);
            expect_relative(delays.back(), summed.at(pin), 1e-12, pin + (reversed ? " reversed" : ""));
        }
        size_t largest = std::max_element(delays.begin(), delays.end()) - delays.begin();
        size_t smallest = std::min_element(delays.begin(), delays.end()) - delays.begin();
        EXPECT_EQ(network.receivers[largest].pin, "ub/A");
        EXPECT_EQ(network.receivers[smallest].pin, "uc/A");

        // y2 = -sum of C m1 over every node: 4 x 1.3 + 6 x 2.02 + 5 x 4.1 + 9 x 5.45 + 2 x 1.38 = 89.63 fF ps
        expect_relative(moments.y1, 29 * fF, 1e-12, "y1");
        expect_relative(moments.y2, -89.63 * fF * ps, 1e-12, "y2");
    }
}

// A second simulation of the same tree. The tree's time constants sum to the sum of path R times
// C, 50 x 4 + 170 x 6 + 250 x 5 + 400 x 9 + 90 x 2 = 6250 ohm fF = 6.25 ps, so a window of 1 ns
// leaves less than e^-160 of the slowest.
TEST(RcMoments, ElmoreDelayAgainstNgspice) {
    Network network = branching_tree(false);
    Moments moments = compute_moments(network);
    ScratchFolder folder("rc", "ngspice");
    write_text(folder.path() + "/deck.sp", step_deck(network, 1e-9));
    std::string command = "cd '" + folder.path() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << read_text(folder.path() + "/ngspice.log");
    std::string log = read_text(folder.path() + "/ngspice.log");

    std::map<size_t, double> areas;
    std::regex line(R"(^area(\d+)\s*=\s*(\S+))");
    std::istringstream in(log);
    for (std::string text; std::getline(in, text);) {
        std::smatch match;
        if (std::regex_search(text, match, line))
            areas[std::stoul(match[1])] = std::stod(match[2]);
    }
    ASSERT_EQ(areas.size(), network.receivers.size()) << log;

    for (size_t k = 0; k < network.receivers.size(); ++k) {
        double elmore = -moments.receivers[k].m1;
        std::cout << fmt::format("{}: integral of 1 - v {:.6g} ps, -m1 {:.6g} ps, {:+.4f} %\n",
                                 network.receivers[k].pin, areas[k] / ps, elmore / ps,
                                 100 * (areas[k] - elmore) / elmore);
        expect_relative(areas[k], elmore, 0.005, network.receivers[k].pin);
    }
}

// Meshes against their series-parallel equivalents

TEST(RcMoments, ParallelResistorsMatchTheirEquivalent) {
    // 600 and 300 ohm in parallel between n1 and n2 are 200 ohm
    std::vector<std::pair<std::string, double>> nodes = {{"d", 1 * fF}, {"n1", 3 * fF}, {"n2", 7 * fF}, {"n3", 4 * fF}};
    std::vector<std::pair<std::string, std::string>> receivers = {{"u2/A", "n2"}, {"u3/A", "n3"}};
    Network mesh = network_of("parallel", nodes,
                              {{"d", "n1", 80}, {"n1", "n2", 600}, {"n2", "n1", 300}, {"n2", "n3", 50}}, receivers);
    Network equivalent = network_of("series", nodes, {{"d", "n1", 80}, {"n1", "n2", 200}, {"n2", "n3", 50}}, receivers);
    Moments moments = compute_moments(mesh);
    expect_same_moments(moments, compute_moments(equivalent));

    // m1(n3) = -(80 x 14 fF + 200 x 11 fF + 50 x 4 fF) = -(1.12 + 2.2 + 0.2) ps = -3.52 ps
    expect_relative(moments.receivers[1].m1, -3.52 * ps, 1e-12, "m1 of n3");
}

TEST(RcMoments, RingMatchesItsEquivalent) {
    // The ring d -100- a -300- t -250- b -150- d has capacitance only at d and t, so it is
    // (100 + 300) || (250 + 150) = 200 ohm from d to t. The tail t -70- u hangs below.
    std::vector<std::pair<std::string, std::string>> receivers = {{"ut/A", "t"}, {"uu/A", "u"}};
    Network ring = network_of("ring", {{"d", 2 * fF}, {"a", 0}, {"t", 8 * fF}, {"b", 0}, {"u", 3 * fF}},
                              {{"d", "a", 100}, {"a", "t", 300}, {"t", "b", 250}, {"b", "d", 150}, {"t", "u", 70}},
                              {{"ut/A", "t"}, {"uu/A", "u"}, {"ua/A", "a"}});
    Network equivalent = network_of("series", {{"d", 2 * fF}, {"t", 8 * fF}, {"u", 3 * fF}},
                                    {{"d", "t", 200}, {"t", "u", 70}}, receivers);
    Moments moments = compute_moments(ring);
    Moments expected = compute_moments(equivalent);

    // a divides d to t as 100 to 300, so its moments are a quarter of t's
    Moments::Receiver at_t = expected.receivers[0];
    expected.receivers.push_back({at_t.m1 / 4, at_t.m2 / 4, at_t.m3 / 4});
    expect_same_moments(moments, expected);

    // m1(t) = -200 x 11 fF = -2.2 ps, m1(u) = -2.2 ps - 70 x 3 fF = -2.41 ps
    expect_relative(moments.receivers[0].m1, -2.2 * ps, 1e-12, "m1 of t");
    expect_relative(moments.receivers[1].m1, -2.41 * ps, 1e-12, "m1 of u");
}

TEST(RcMoments, BalancedBridgeMatchesItsLadder) {
    // Two equal paths d -120- a -60- t and d -120- b -60- t with 5 fF at a and b, and a bridge
    // of 1 kohm between a and b that carries no current. The ladder halves the resistances
    // and joins a and b into one node of 10 fF.
    Network bridge = network_of("bridge", {{"d", 1 * fF}, {"a", 5 * fF}, {"b", 5 * fF}, {"t", 6 * fF}},
                                {{"d", "a", 120}, {"d", "b", 120}, {"a", "t", 60}, {"b", "t", 60}, {"a", "b", 1000}},
                                {{"ua/A", "a"}, {"ub/A", "b"}, {"ut/A", "t"}});
    Network ladder = network_of("ladder", {{"d", 1 * fF}, {"ab", 10 * fF}, {"t", 6 * fF}},
                                {{"d", "ab", 60}, {"ab", "t", 30}}, {{"ua/A", "ab"}, {"ub/A", "ab"}, {"ut/A", "t"}});
    Moments moments = compute_moments(bridge);
    expect_same_moments(moments, compute_moments(ladder));

    // m1(t) = -(60 x 16 fF + 30 x 6 fF) = -1.14 ps
    expect_relative(moments.receivers[2].m1, -1.14 * ps, 1e-12, "m1 of t");
}

// Special nets and refused networks

TEST(RcMoments, LumpedNet) {
    Network network = network_of("lumped", {{"d", 7 * fF}}, {}, {{"u1/A", "d"}});
    Moments moments = compute_moments(network);
    EXPECT_EQ(moments.y1, 7 * fF);
    EXPECT_EQ(moments.y2, 0);
    EXPECT_EQ(moments.y3, 0);
    ASSERT_EQ(moments.receivers.size(), 1u);
    EXPECT_EQ(moments.receivers[0].m1, 0);
    EXPECT_EQ(moments.receivers[0].m2, 0);
    EXPECT_EQ(moments.receivers[0].m3, 0);
    expect_lumped(pi_model(moments), 7 * fF, "y2 = y3 = 0");
}

TEST(RcMoments, ResistorFromANodeToItself) {
    Network network = network_of("self", {{"d", 0}, {"n", 10 * fF}}, {{"d", "n", 1000}, {"n", "n", 1}}, {{"u1/A", "n"}});
    Moments moments = compute_moments(network);
    expect_relative(moments.receivers[0].m1, -10 * ps, 1e-12, "m1");
    expect_relative(moments.y2, -1000 * 10 * fF * 10 * fF, 1e-12, "y2");
}

TEST(RcMoments, NodeWithoutPathToTheDriverThrows) {
    // x alone, and y and z joined to each other only
    Network alone = network_of("net7", {{"d", 1 * fF}, {"n", 2 * fF}, {"x", 3 * fF}}, {{"d", "n", 10}}, {});
    EXPECT_EQ(error_of([&] { compute_moments(alone); }), "net net7: node x has no resistor path to the driver d");
    Network island = network_of("net8", {{"y", 1 * fF}, {"z", 1 * fF}, {"n", 2 * fF}, {"d", 0}},
                                {{"d", "n", 10}, {"y", "z", 10}}, {});
    EXPECT_EQ(error_of([&] { compute_moments(island); }), "net net8: node y has no resistor path to the driver d");

    // Two nodes and no resistor at all
    Network open = network_of("net9", {{"d", 1 * fF}, {"n", 2 * fF}}, {}, {});
    EXPECT_EQ(error_of([&] { compute_moments(open); }), "net net9: node n has no resistor path to the driver d");
}

TEST(RcMoments, ResistorNotPositiveThrows) {
    for (double ohms : {0.0, -5.0, std::nan(""), std::numeric_limits<double>::infinity()}) {
        Network network = network_of("net3", {{"d", 0}, {"n", 10 * fF}}, {{"d", "n", 100}, {"n", "d", ohms}}, {});
        EXPECT_EQ(error_of([&] { compute_moments(network); }),
                  fmt::format("net net3: resistor 1 between n and d has {} ohm", ohms));
    }
}

TEST(RcMoments, GarbledNetworkThrows) {
    auto network = [] { return network_of("net4", {{"d", 0}, {"n", 10 * fF}}, {{"d", "n", 100}}, {{"u1/A", "n"}}); };
    auto expect_refused = [](const Network& garbled, const std::string& message) {
        EXPECT_EQ(error_of([&] { compute_moments(garbled); }), "net net4: " + message);
    };

    Network garbled = network();
    garbled.resistors[0].second = 2;
    expect_refused(garbled, "resistor 0 joins nodes 0 and 2, out of range 0 to 1");
    garbled = network();
    garbled.resistors[0].first = -1;
    expect_refused(garbled, "resistor 0 joins nodes -1 and 1, out of range 0 to 1");
    garbled = network();
    garbled.receivers[0].node = 5;
    expect_refused(garbled, "receiver u1/A is on node 5, out of range 0 to 1");
    garbled = network();
    garbled.driver = 2;
    expect_refused(garbled, "driver node 2 is out of range 0 to 1");
    garbled = network();
    garbled.capacitance.pop_back();
    expect_refused(garbled, "1 capacitances for 2 nodes");
    garbled = network();
    garbled.capacitance[1] = -1 * fF;
    expect_refused(garbled, "node n has a capacitance of -1e-15 F");
    garbled = network();
    garbled.capacitance[1] = std::nan("");
    expect_refused(garbled, "node n has a capacitance of nan F");
    garbled = Network{};
    garbled.name = "net4";
    expect_refused(garbled, "has no nodes");
}

// Pi model and its lumped fallback

TEST(PiModel, RecoversAPi) {
    PiModel pi = pi_model(moments_of_pi(3 * fF, 250, 12 * fF));
    EXPECT_FALSE(pi.lumped) << pi.reason;
    EXPECT_TRUE(pi.reason.empty());
    expect_relative(pi.c1, 3 * fF, 1e-12, "C1");
    expect_relative(pi.r, 250, 1e-12, "R");
    expect_relative(pi.c2, 12 * fF, 1e-12, "C2");
}

TEST(PiModel, RNotPositiveIsLumped) {
    // R = -y3^2 / y2^3 is not positive for y2 >= 0
    expect_lumped(pi_model({27 * fF, 1.825e-25, 1.47625e-36, {}}), 27 * fF, "R = -y3^2/y2^3 is not positive");
    expect_lumped(pi_model({27 * fF, 0, 1.47625e-36, {}}), 27 * fF, "R = -y3^2/y2^3 is not positive");
}

TEST(PiModel, C2NotPositiveIsLumped) {
    expect_lumped(pi_model({27 * fF, -1.825e-25, -1.47625e-36, {}}), 27 * fF, "C2 = y2^2/y3 is not positive");
    expect_lumped(pi_model({27 * fF, -1.825e-25, 0, {}}), 27 * fF, "C2 = y2^2/y3 is not positive");
}

TEST(PiModel, FarShareJustPastTheLeastIsLumped) {
    // C2 at 0.999e-6 of y1 is lumped, at 1.001e-6 a pi
    const double total = 20 * fF;
    double below = 0.999e-6 * total, above = 1.001e-6 * total;
    Moments lumped = moments_of_pi(total - below, 500, below);
    expect_lumped(pi_model(lumped), lumped.y1, "near singular");
    PiModel pi = pi_model(moments_of_pi(total - above, 500, above));
    EXPECT_FALSE(pi.lumped) << pi.reason;
    expect_relative(pi.c2, above, 1e-9, "C2");
    expect_relative(pi.r, 500, 1e-9, "R");
}

TEST(PiModel, FarShareAboveOneIsLumpedPastRounding) {
    // C2 above y1 by 1e-9 is lumped, by 1e-13 rounding that leaves C1 at zero
    const double total = 20 * fF;
    Moments past = moments_of_pi(0, 500, total * (1 + 1e-9));
    past.y1 = total;
    expect_lumped(pi_model(past), total, "C2 exceeds y1");

    Moments rounding = moments_of_pi(0, 500, total * (1 + 1e-13));
    rounding.y1 = total;
    PiModel pi = pi_model(rounding);
    EXPECT_FALSE(pi.lumped) << pi.reason;
    EXPECT_EQ(pi.c1, 0);
    EXPECT_EQ(pi.c2, total);
    expect_relative(pi.r, 500, 1e-9, "R");

    // C2 just below y1 keeps its own small C1
    pi = pi_model(moments_of_pi(total * 1e-9, 500, total * (1 - 1e-9)));
    EXPECT_FALSE(pi.lumped) << pi.reason;
    expect_relative(pi.c1, total * 1e-9, 1e-4, "C1");
}

TEST(PiModel, GarbledMomentsThrow) {
    EXPECT_THROW(pi_model({std::nan(""), -1e-25, 1e-36, {}}), std::runtime_error);
    EXPECT_THROW(pi_model({27 * fF, std::nan(""), 1e-36, {}}), std::runtime_error);
    EXPECT_THROW(pi_model({27 * fF, -1e-25, std::numeric_limits<double>::infinity(), {}}), std::runtime_error);
    EXPECT_EQ(error_of([] { pi_model({-27 * fF, -1e-25, 1e-36, {}}); }),
              "no pi model of y1 = -2.7e-14, y2 = -1e-25, y3 = 1e-36, not moments of an RC network");
}
