// SPEF net to RC network
#include "rc/net_builder.h"

#include <fmt/format.h>

#include <map>
#include <optional>
#include <set>
#include <stdexcept>

namespace huceff::rc {

namespace {

std::string place(const spef::Location& where) {
    return where.file.empty() ? "" : fmt::format("{}:{}: ", where.file, where.line);
}

// Union of node names, by index
class Nodes {
public:
    int add(const std::string& name) {
        auto [found, added] = index_.emplace(name, int(names_.size()));
        if (added) {
            names_.push_back(name);
            parent_.push_back(found->second);
        }
        return found->second;
    }
    int find(const std::string& name) const {
        auto found = index_.find(name);
        return found == index_.end() ? -1 : found->second;
    }
    int root(int node) {
        while (parent_[size_t(node)] != node) node = parent_[size_t(node)] = parent_[size_t(parent_[size_t(node)])];
        return node;
    }
    void join(int first, int second) { parent_[size_t(root(first))] = root(second); }
    const std::string& name(int node) const { return names_[size_t(node)]; }
    int size() const { return int(names_.size()); }

private:
    std::map<std::string, int> index_;
    std::vector<std::string> names_;
    std::vector<int> parent_;
};

// Liberty pin capacitance of a connection in farad, none where the pin has no capacitance
std::optional<double> pin_capacitance(const spef::Net& net, const spef::Connection& connection,
                                      const std::string& delimiter, const std::vector<liberty::Library>& libraries,
                                      Edge edge) {
    std::string where = fmt::format("{}net {}: pin {}", place(connection.where), net.name, connection.pin);
    if (connection.cell.empty()) throw std::runtime_error(where + " has no *D cell");
    size_t split = connection.pin.rfind(delimiter);
    std::string pin_name = split == std::string::npos ? connection.pin : connection.pin.substr(split + delimiter.size());
    for (const auto& library : libraries) {
        const liberty::Cell* cell = library.find_cell(connection.cell);
        if (!cell) continue;
        const liberty::Pin* pin = cell->find_pin(pin_name);
        if (!pin) throw std::runtime_error(fmt::format("{}: cell {} of {} has no pin {}", where, connection.cell, library.name, pin_name));
        const auto& edge_value = edge == Edge::rise ? pin->rise_capacitance : pin->fall_capacitance;
        const auto& value = edge_value ? edge_value : pin->capacitance;
        if (!value) return std::nullopt;
        return *value * liberty::capacitance_unit_farads(library.header);
    }
    throw std::runtime_error(fmt::format("{}: cell {} is in no Liberty given", where, connection.cell));
}

}  // namespace

BuiltNet build_net(const spef::Net& net, const std::string& delimiter, const std::vector<liberty::Library>& libraries,
                   Edge edge) {
    BuiltNet built;
    built.network.name = net.name;
    std::string where = fmt::format("{}net {}", place(net.where), net.name);

    // Driver and receivers
    Nodes nodes;
    const spef::Connection* driver = nullptr;
    std::vector<const spef::Connection*> receivers;
    for (const auto& connection : net.connections) {
        nodes.add(connection.pin);
        bool drives = connection.port ? connection.direction == 'I' : connection.direction == 'O';
        if (!drives) {
            receivers.push_back(&connection);
            continue;
        }
        if (driver)
            throw std::runtime_error(fmt::format("{}: two drivers, {} and {}", where, driver->pin, connection.pin));
        driver = &connection;
    }
    if (!driver) throw std::runtime_error(where + ": no driver, neither a pin of direction O nor an input port");
    built.driver = driver->pin;
    built.port_driver = driver->port;

    // Nodes of the net, then its shorts
    for (const auto& resistor : net.resistors) {
        nodes.add(resistor.first);
        nodes.add(resistor.second);
    }
    for (const auto& capacitor : net.capacitors)
        if (capacitor.other.empty()) nodes.add(capacitor.node);
    built.lumped = net.resistors.empty();
    for (const auto& resistor : net.resistors) {
        if (!(resistor.ohms >= 0))
            throw std::runtime_error(fmt::format("{}{}: resistor between {} and {} is negative", place(resistor.where),
                                                 where, resistor.first, resistor.second));
        if (resistor.ohms < short_ohms) {
            nodes.join(nodes.find(resistor.first), nodes.find(resistor.second));
            ++built.merged;
        }
    }
    if (built.lumped)
        for (int node = 1; node < nodes.size(); ++node) nodes.join(node, 0);

    // One network node per group of merged names, the driver's first
    std::map<int, int> network_node;
    auto node_of = [&](int name) {
        int root = nodes.root(name);
        auto [found, added] = network_node.emplace(root, int(built.network.nodes.size()));
        if (added) {
            built.network.nodes.push_back(nodes.name(root));
            built.network.capacitance.push_back(0);
        }
        return found->second;
    };
    built.network.driver = node_of(nodes.find(driver->pin));
    for (int name = 0; name < nodes.size(); ++name) node_of(name);

    // Resistors and capacitors
    for (const auto& resistor : net.resistors) {
        if (resistor.ohms < short_ohms) continue;
        int first = node_of(nodes.find(resistor.first)), second = node_of(nodes.find(resistor.second));
        if (first == second) continue;
        built.network.resistors.push_back({first, second, resistor.ohms});
    }
    for (const auto& capacitor : net.capacitors) {
        int node = nodes.find(capacitor.node);
        if (!capacitor.other.empty()) {
            int other = nodes.find(capacitor.other);
            if (node < 0 && other < 0)
                throw std::runtime_error(fmt::format("{}{}: coupling capacitor between {} and {} touches none of its nodes",
                                                     place(capacitor.where), where, capacitor.node, capacitor.other));
            if (node < 0) node = other;
            built.coupled = true;
        }
        built.network.capacitance[size_t(node_of(node))] += capacitor.farads;
        built.wire_capacitance += capacitor.farads;
    }
    // Pin capacitances, the driver's too where Liberty gives one, as OpenSTA counts it
    for (const auto* receiver : receivers) {
        int node = node_of(nodes.find(receiver->pin));
        double farads = 0;
        if (!receiver->port) {
            auto value = pin_capacitance(net, *receiver, delimiter, libraries, edge);
            if (!value) throw std::runtime_error(fmt::format("{}: pin {} has no capacitance in Liberty", where, receiver->pin));
            farads = *value;
        }
        built.network.capacitance[size_t(node)] += farads;
        built.pin_capacitance += farads;
        built.network.receivers.push_back({receiver->pin, node});
    }
    if (!driver->port) {
        double farads = pin_capacitance(net, *driver, delimiter, libraries, edge).value_or(0);
        built.network.capacitance[size_t(built.network.driver)] += farads;
        built.pin_capacitance += farads;
    }

    // Every receiver joined to the driver through resistors
    std::vector<std::vector<int>> neighbours(built.network.nodes.size());
    for (const auto& resistor : built.network.resistors) {
        neighbours[size_t(resistor.first)].push_back(resistor.second);
        neighbours[size_t(resistor.second)].push_back(resistor.first);
    }
    std::vector<bool> reached(built.network.nodes.size(), false);
    std::vector<int> stack{built.network.driver};
    reached[size_t(built.network.driver)] = true;
    while (!stack.empty()) {
        int node = stack.back();
        stack.pop_back();
        for (int next : neighbours[size_t(node)]) {
            if (reached[size_t(next)]) continue;
            reached[size_t(next)] = true;
            stack.push_back(next);
        }
    }
    for (const auto& receiver : built.network.receivers)
        if (!reached[size_t(receiver.node)])
            throw std::runtime_error(fmt::format("{}: pin {} is not joined to the driver {} by resistors", where,
                                                 receiver.pin, driver->pin));
    for (size_t node = 0; node < reached.size(); ++node)
        if (!reached[node])
            throw std::runtime_error(fmt::format("{}: node {} is not joined to the driver {} by resistors", where,
                                                 built.network.nodes[node], driver->pin));
    return built;
}

}  // namespace huceff::rc
