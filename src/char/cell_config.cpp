// cells.toml reader
#include "char/cell_config.h"

#include "liberty/function.h"

#include <algorithm>
#include <filesystem>
#include <regex>
#include <set>
#include <stdexcept>
#include <toml++/toml.hpp>

namespace huceff::characterise {

namespace {

class ConfigReader {
public:
    explicit ConfigReader(const std::string& path) : path_(path) {}

    [[noreturn]] void fail(const std::string& key, const std::string& message) const {
        throw std::runtime_error(path_ + ": " + key + ": " + message);
    }

    std::string read_string(const toml::table& table, const std::string& key, const std::string& where) const {
        const toml::node* node = table.get(key);
        if (!node)
            fail(where + "." + key, "missing");
        const auto* value = node->as_string();
        if (!value)
            fail(where + "." + key, "expected a string");
        if (value->get().empty())
            fail(where + "." + key, "empty string");
        return value->get();
    }

    std::vector<std::string> read_list(const toml::table& table, const std::string& key,
                                       const std::string& where) const {
        const toml::node* node = table.get(key);
        if (!node)
            fail(where + "." + key, "missing");
        const auto* array = node->as_array();
        if (!array)
            fail(where + "." + key, "expected an array of strings");
        if (array->empty())
            fail(where + "." + key, "empty list");

        std::vector<std::string> items;
        for (const auto& element : *array) {
            const auto* value = element.as_string();
            if (!value || value->get().empty())
                fail(where + "." + key, "expected an array of non-empty strings");
            if (std::find(items.begin(), items.end(), value->get()) != items.end())
                fail(where + "." + key, "duplicate entry " + value->get());
            items.push_back(value->get());
        }
        return items;
    }

    CellConfig read_cell(const std::string& name, const toml::node& node) const {
        std::string where = "cell." + name;
        const auto* table = node.as_table();
        if (!table)
            fail(where, "expected a table");

        // Known keys only
        static const std::set<std::string> known = {"netlist", "twin", "ports", "inputs", "outputs", "function"};
        for (const auto& [key, value] : *table)
            if (!known.count(std::string(key.str())))
                fail(where + "." + std::string(key.str()), "unknown key");

        CellConfig cell;
        cell.name = name;
        std::filesystem::path netlist = read_string(*table, "netlist", where);
        if (netlist.is_relative())
            netlist = std::filesystem::path(path_).parent_path() / netlist;
        cell.netlist = netlist.string();
        cell.twin = read_string(*table, "twin", where);
        cell.ports = read_list(*table, "ports", where);
        cell.inputs = read_list(*table, "inputs", where);
        cell.outputs = read_list(*table, "outputs", where);

        // Pins against ports
        auto in_ports = [&](const std::string& pin) {
            return std::find(cell.ports.begin(), cell.ports.end(), pin) != cell.ports.end();
        };
        for (const auto& pin : cell.inputs) {
            if (!in_ports(pin))
                fail(where + ".inputs", pin + " is not in ports");
            if (std::find(cell.outputs.begin(), cell.outputs.end(), pin) != cell.outputs.end())
                fail(where + ".outputs", pin + " is an input as well");
        }
        for (const auto& pin : cell.outputs)
            if (!in_ports(pin))
                fail(where + ".outputs", pin + " is not in ports");

        // The deck loads one output only
        if (cell.outputs.size() > 1) {
            std::string names;
            for (const auto& pin : cell.outputs)
                names += (names.empty() ? "" : ", ") + pin;
            fail(where + ".outputs",
                 "cell " + name + " has outputs " + names + ", and we characterise cells of one output only");
        }

        // Functions
        const toml::node* functions = table->get("function");
        if (!functions)
            fail(where + ".function", "missing");
        if (!functions->as_table())
            fail(where + ".function", "expected a table of output pin to function");
        for (const auto& [key, value] : *functions->as_table()) {
            std::string output(key.str());
            std::string item = where + ".function." + output;
            if (std::find(cell.outputs.begin(), cell.outputs.end(), output) == cell.outputs.end())
                fail(item, output + " is not an output");
            const auto* text = value.as_string();
            if (!text || text->get().empty())
                fail(item, "expected a function string");

            std::vector<std::string> pins;
            try {
                pins = liberty::Function(text->get()).pins();
            } catch (const std::runtime_error& error) {
                fail(item, error.what());
            }
            for (const auto& pin : pins)
                if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
                    fail(item, "names " + pin + ", which is not an input");
            cell.functions[output] = text->get();
        }
        for (const auto& output : cell.outputs)
            if (!cell.functions.count(output))
                fail(where + ".function", "no function for output " + output);
        return cell;
    }

    std::vector<CellConfig> read() const {
        toml::table root;
        try {
            root = toml::parse_file(path_);
        } catch (const toml::parse_error& error) {
            const auto& begin = error.source().begin;
            throw std::runtime_error(path_ + ":" + std::to_string(begin.line) + ":" +
                                     std::to_string(begin.column) + ": " + std::string(error.description()));
        }

        for (const auto& [key, value] : root)
            if (key.str() != "cell")
                fail(std::string(key.str()), "unknown key");
        const toml::node* cells = root.get("cell");
        if (!cells)
            fail("cell", "missing");
        if (!cells->as_table())
            fail("cell", "expected a table of cells");
        if (cells->as_table()->empty())
            fail("cell", "no cells listed");

        // toml++ keeps keys sorted, so restore the order of the file
        std::vector<std::pair<toml::source_position, std::string>> order;
        for (const auto& [key, value] : *cells->as_table())
            order.emplace_back(key.source().begin, std::string(key.str()));
        std::sort(order.begin(), order.end());

        std::vector<CellConfig> list;
        for (const auto& [position, name] : order)
            list.push_back(read_cell(name, *cells->as_table()->get(name)));
        return list;
    }

private:
    std::string path_;
};

}  // namespace

std::vector<CellConfig> read_cell_config(const std::string& path) {
    if (!std::filesystem::is_regular_file(path))
        throw std::runtime_error(path + ": cannot open cell configuration");
    return ConfigReader(path).read();
}

std::string footprint_of(const std::string& cell) {
    static const std::regex drive("_x[0-9]+$");
    std::string footprint = std::regex_replace(cell, drive, "");
    if (footprint == cell || footprint.empty())
        throw std::runtime_error("cell " + cell + " has no drive suffix _xN to take its footprint from");
    return footprint;
}

int drive_of(const std::string& cell) {
    std::string footprint = footprint_of(cell);
    return std::stoi(cell.substr(footprint.size() + 2));
}

}  // namespace huceff::characterise
