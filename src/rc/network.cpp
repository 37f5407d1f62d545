// Moments of an RC network and its pi model
#include "rc/network.h"

#include <Eigen/SparseCholesky>
#include <Eigen/SparseCore>
#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace huceff::rc {

namespace {

constexpr double least_far_share = 1e-6;
constexpr double rounding_share = 1e-12;

void check_network(const Network& network) {
    auto fail = [&](const std::string& message) { throw std::runtime_error("net " + network.name + ": " + message); };
    int count = static_cast<int>(network.nodes.size());
    auto in_range = [&](int node) { return node >= 0 && node < count; };

    // Nodes and capacitances
    if (count == 0)
        fail("has no nodes");
    if (network.capacitance.size() != network.nodes.size())
        fail(fmt::format("{} capacitances for {} nodes", network.capacitance.size(), count));
    for (int node = 0; node < count; ++node) {
        double farad = network.capacitance[node];
        if (!std::isfinite(farad) || farad < 0)
            fail(fmt::format("node {} has a capacitance of {} F", network.nodes[node], farad));
    }
    if (!in_range(network.driver))
        fail(fmt::format("driver node {} is out of range 0 to {}", network.driver, count - 1));

    // Resistors and receivers
    for (size_t k = 0; k < network.resistors.size(); ++k) {
        const auto& resistor = network.resistors[k];
        if (!in_range(resistor.first) || !in_range(resistor.second))
            fail(fmt::format("resistor {} joins nodes {} and {}, out of range 0 to {}", k, resistor.first,
                             resistor.second, count - 1));
        if (!std::isfinite(resistor.ohms) || resistor.ohms <= 0)
            fail(fmt::format("resistor {} between {} and {} has {} ohm", k, network.nodes[resistor.first],
                             network.nodes[resistor.second], resistor.ohms));
    }
    for (const auto& receiver : network.receivers)
        if (!in_range(receiver.node))
            fail(fmt::format("receiver {} is on node {}, out of range 0 to {}", receiver.pin, receiver.node,
                             count - 1));
}

// The conductance matrix is singular exactly where a node has no resistor path to the driver
void check_joined(const Network& network) {
    std::vector<std::vector<int>> neighbours(network.nodes.size());
    for (const auto& resistor : network.resistors) {
        neighbours[resistor.first].push_back(resistor.second);
        neighbours[resistor.second].push_back(resistor.first);
    }

    std::vector<bool> reached(network.nodes.size(), false);
    std::vector<int> pending = {network.driver};
    reached[network.driver] = true;
    while (!pending.empty()) {
        int node = pending.back();
        pending.pop_back();
        for (int next : neighbours[node])
            if (!reached[next]) {
                reached[next] = true;
                pending.push_back(next);
            }
    }

    for (size_t node = 0; node < reached.size(); ++node)
        if (!reached[node])
            throw std::runtime_error("net " + network.name + ": node " + network.nodes[node] +
                                     " has no resistor path to the driver " + network.nodes[network.driver]);
}

}  // namespace

Moments compute_moments(const Network& network) {
    check_network(network);
    check_joined(network);

    // Rows of the non-driver nodes
    int count = static_cast<int>(network.nodes.size());
    std::vector<int> row(count, -1);
    int rows = 0;
    for (int node = 0; node < count; ++node)
        if (node != network.driver)
            row[node] = rows++;

    Moments moments;
    for (double farad : network.capacitance)
        moments.y1 += farad;
    moments.receivers.resize(network.receivers.size());
    if (rows == 0)
        return moments;

    // Conductance matrix with the driver held at the source. An extractor can write a resistor
    // from a node to itself, which carries no current and is left out.
    std::vector<Eigen::Triplet<double>> entries;
    for (const auto& resistor : network.resistors) {
        if (resistor.first == resistor.second)
            continue;
        double siemens = 1.0 / resistor.ohms;
        int first = row[resistor.first], second = row[resistor.second];
        if (first >= 0)
            entries.emplace_back(first, first, siemens);
        if (second >= 0)
            entries.emplace_back(second, second, siemens);
        if (first >= 0 && second >= 0) {
            entries.emplace_back(first, second, -siemens);
            entries.emplace_back(second, first, -siemens);
        }
    }
    Eigen::SparseMatrix<double> conductance(rows, rows);
    conductance.setFromTriplets(entries.begin(), entries.end());

    Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(conductance);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error("net " + network.name + ": the conductance matrix does not factorise");
    Eigen::VectorXd capacitance(rows);
    for (int node = 0; node < count; ++node)
        if (row[node] >= 0)
            capacitance[row[node]] = network.capacitance[node];

    // G m_k = -C m_(k-1), from m_0 = 1 at every node
    std::vector<Eigen::VectorXd> orders;
    Eigen::VectorXd previous = Eigen::VectorXd::Ones(rows);
    for (int order = 1; order <= 3; ++order) {
        Eigen::VectorXd next = solver.solve(-capacitance.cwiseProduct(previous));
        if (solver.info() != Eigen::Success)
            throw std::runtime_error(fmt::format("net {}: the solve of moment {} failed", network.name, order));
        orders.push_back(next);
        previous = next;
    }

    // Driving-point admittance; the driver's own capacitance adds to y1 alone
    moments.y2 = capacitance.dot(orders[0]);
    moments.y3 = capacitance.dot(orders[1]);

    // Transfer moments, zero at the driver
    for (size_t k = 0; k < network.receivers.size(); ++k) {
        int at = row[network.receivers[k].node];
        if (at < 0)
            continue;
        moments.receivers[k] = {orders[0][at], orders[1][at], orders[2][at]};
    }
    return moments;
}

PiModel pi_model(const Moments& moments) {
    double y1 = moments.y1, y2 = moments.y2, y3 = moments.y3;
    if (!std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3) || y1 < 0)
        throw std::runtime_error(fmt::format(
            "no pi model of y1 = {:.6g}, y2 = {:.6g}, y3 = {:.6g}, not moments of an RC network", y1, y2, y3));

    PiModel lumped;
    lumped.c1 = y1;
    lumped.lumped = true;

    // Signs
    if (y2 == 0 && y3 == 0) {
        lumped.reason = "no capacitance behind a resistor (y2 = y3 = 0)";
        return lumped;
    }
    if (y2 >= 0) {
        lumped.reason = fmt::format("R = -y3^2/y2^3 is not positive (y2 = {:.6g})", y2);
        return lumped;
    }
    if (y3 <= 0) {
        lumped.reason = fmt::format("C2 = y2^2/y3 is not positive (y3 = {:.6g})", y3);
        return lumped;
    }

    // Far share. Three moments hold no time scale to judge R by, so the fit is judged by the
    // share of the capacitance it places behind R.
    double c2 = y2 * y2 / y3;
    double share = c2 / y1;
    if (share < least_far_share) {
        lumped.reason = fmt::format("near singular, C2 is {:.6g} of y1, below {:g}", share, least_far_share);
        return lumped;
    }

    // y3 is the sum of C m1^2, so y2^2 <= y1 y3 and C1 is never negative for an RC network. Where
    // m1 is the same at every capacitance C1 is zero, and rounding may put C2 a little above y1.
    if (share > 1 + rounding_share) {
        lumped.reason = fmt::format("C2 exceeds y1 by a share of {:.6g}", share - 1);
        return lumped;
    }

    PiModel pi;
    pi.c2 = std::min(c2, y1);
    pi.c1 = y1 - pi.c2;
    pi.r = -y3 * y3 / (y2 * y2 * y2);
    return pi;
}

}  // namespace huceff::rc
