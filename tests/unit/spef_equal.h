// Every name and value of two SPEF models, compared
#pragma once

#include "spef/spef.h"

#include <cmath>
#include <iomanip>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace huceff::spef {

// Values may differ by `relative` of their size (0 for bit-equal). Places are compared when asked.
class SpefComparison {
public:
    SpefComparison(double relative, bool places) : relative_(relative), places_(places) {}

    std::vector<std::string> differences;
    std::size_t values = 0;  // numbers compared

    void compare(const Spef& expected, const Spef& actual) {
        const Header& a = expected.header;
        const Header& b = actual.header;
        text("*SPEF", a.standard, b.standard);
        text("*DESIGN", a.design, b.design);
        text("*DATE", a.date, b.date);
        text("*VENDOR", a.vendor, b.vendor);
        text("*PROGRAM", a.program, b.program);
        text("*VERSION", a.version, b.version);
        texts("*DESIGN_FLOW", a.design_flow, b.design_flow);
        text("*DIVIDER", a.divider, b.divider);
        text("*DELIMITER", a.delimiter, b.delimiter);
        text("*BUS_DELIMITER", a.bus_delimiter, b.bus_delimiter);
        number("*T_UNIT", a.time_scale, b.time_scale);
        number("*C_UNIT", a.capacitance_scale, b.capacitance_scale);
        number("*R_UNIT", a.resistance_scale, b.resistance_scale);
        number("*L_UNIT", a.inductance_scale, b.inductance_scale);
        texts("*POWER_NETS", expected.power_nets, actual.power_nets);
        texts("*GROUND_NETS", expected.ground_nets, actual.ground_nets);

        if (!count("ports", expected.ports.size(), actual.ports.size()))
            return;
        for (std::size_t i = 0; i < expected.ports.size(); ++i) {
            const Port& p = expected.ports[i];
            const Port& q = actual.ports[i];
            const std::string owner = "port " + p.name;
            text(owner + " name", p.name, q.name);
            text(owner + " direction", std::string(1, p.direction), std::string(1, q.direction));
            point(owner + " *C", p.coordinates, q.coordinates);
            optional(owner + " *L", p.capacitance, q.capacitance);
            text(owner + " *D", p.cell, q.cell);
            place(owner, p.where, q.where);
        }

        if (!count("nets", expected.nets.size(), actual.nets.size()))
            return;
        for (std::size_t i = 0; i < expected.nets.size(); ++i)
            net(expected.nets[i], actual.nets[i]);
    }

private:
    static std::string digits(double value) {
        std::ostringstream text;
        text << std::setprecision(17) << value;
        return text.str();
    }

    void text(const std::string& what, const std::string& a, const std::string& b) {
        if (a != b)
            differences.push_back(what + ": '" + a + "' against '" + b + "'");
    }

    void texts(const std::string& what, const std::vector<std::string>& a, const std::vector<std::string>& b) {
        if (count(what, a.size(), b.size()))
            for (std::size_t i = 0; i < a.size(); ++i)
                text(what + " " + std::to_string(i), a[i], b[i]);
    }

    bool count(const std::string& what, std::size_t a, std::size_t b) {
        if (a != b)
            differences.push_back(what + ": " + std::to_string(a) + " against " + std::to_string(b));
        return a == b;
    }

    void number(const std::string& what, double a, double b) {
        ++values;
        if (relative_ == 0 ? a != b : std::fabs(a - b) > relative_ * std::max(std::fabs(a), std::fabs(b)))
            differences.push_back(what + ": " + digits(a) + " against " + digits(b));
    }

    void optional(const std::string& what, const std::optional<double>& a, const std::optional<double>& b) {
        if (a.has_value() != b.has_value())
            differences.push_back(what + " given on one side only");
        else if (a)
            number(what, *a, *b);
    }

    void point(const std::string& what, const std::optional<Point>& a, const std::optional<Point>& b) {
        if (a.has_value() != b.has_value()) {
            differences.push_back(what + " given on one side only");
        } else if (a) {
            number(what + " x", a->x, b->x);
            number(what + " y", a->y, b->y);
        }
    }

    void place(const std::string& what, const Location& a, const Location& b) {
        if (places_ && (a.file != b.file || a.line != b.line))
            differences.push_back(what + " at " + a.file + ":" + std::to_string(a.line) + " against " + b.file + ":" +
                                  std::to_string(b.line));
    }

    void net(const Net& a, const Net& b) {
        const std::string owner = "net " + a.name;
        text(owner + " name", a.name, b.name);
        number(owner + " total capacitance", a.total_capacitance, b.total_capacitance);
        place(owner, a.where, b.where);

        if (count(owner + " connections", a.connections.size(), b.connections.size()))
            for (std::size_t i = 0; i < a.connections.size(); ++i) {
                const Connection& p = a.connections[i];
                const Connection& q = b.connections[i];
                const std::string pin = owner + " pin " + p.pin;
                text(pin, p.pin, q.pin);
                text(pin + " kind", p.port ? "*P" : "*I", q.port ? "*P" : "*I");
                text(pin + " direction", std::string(1, p.direction), std::string(1, q.direction));
                optional(pin + " *L", p.capacitance, q.capacitance);
                text(pin + " *D", p.cell, q.cell);
                point(pin + " *C", p.coordinates, q.coordinates);
                place(pin, p.where, q.where);
            }

        if (count(owner + " capacitors", a.capacitors.size(), b.capacitors.size()))
            for (std::size_t i = 0; i < a.capacitors.size(); ++i) {
                const std::string what = owner + " capacitor " + std::to_string(i + 1);
                text(what + " node", a.capacitors[i].node, b.capacitors[i].node);
                text(what + " other node", a.capacitors[i].other, b.capacitors[i].other);
                number(what, a.capacitors[i].farads, b.capacitors[i].farads);
                place(what, a.capacitors[i].where, b.capacitors[i].where);
            }

        elements(owner + " resistor", a.resistors, b.resistors, &Resistor::ohms);
        elements(owner + " inductor", a.inductors, b.inductors, &Inductor::henries);
    }

    template <typename Element>
    void elements(const std::string& owner, const std::vector<Element>& a, const std::vector<Element>& b,
                  double Element::*value) {
        if (!count(owner + "s", a.size(), b.size()))
            return;
        for (std::size_t i = 0; i < a.size(); ++i) {
            const std::string what = owner + " " + std::to_string(i + 1);
            text(what + " first node", a[i].first, b[i].first);
            text(what + " second node", a[i].second, b[i].second);
            number(what, a[i].*value, b[i].*value);
            place(what, a[i].where, b[i].where);
        }
    }

    double relative_;
    bool places_;
};

// Differences of two models, empty when they are equal
inline std::vector<std::string> spef_differences(const Spef& expected, const Spef& actual, double relative = 0,
                                                 bool places = false) {
    SpefComparison comparison(relative, places);
    comparison.compare(expected, actual);
    return comparison.differences;
}

}  // namespace huceff::spef
