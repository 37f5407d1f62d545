// Our TOML files
#include "char/toml_file.h"

#include "char/point.h"
#include "liberty/library.h"

#include <fmt/format.h>

#include <cmath>
#include <filesystem>
#include <stdexcept>

namespace huceff::characterise {

toml::table parse_toml(const std::string& path) {
    if (!std::filesystem::exists(path)) throw std::runtime_error(fmt::format("{}: no such file", path));
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw std::runtime_error(
            fmt::format("{}:{}:{}: {}", path, e.source().begin.line, e.source().begin.column, e.description()));
    }
}

std::string place_of(const std::string& path, const toml::node& node) {
    return fmt::format("{}:{}", path, node.source().begin.line);
}

void check_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
    for (const auto& [key, unused] : table)
        if (!known.count(std::string(key.str())))
            throw std::runtime_error(fmt::format("{}: unknown key {}", where, std::string(key.str())));
}

double read_index_value(const toml::node& node, const std::string& key, const std::string& where) {
    auto number = node.value<double>();
    if (!number) throw std::runtime_error(fmt::format("{}: {} holds a value that is not a number", where, key));
    if (!std::isfinite(*number) || !(*number > 0))
        throw std::runtime_error(fmt::format("{}: {} holds {}, not a finite value above zero", where, key, *number));
    if (std::stod(format_value(*number)) != *number)
        throw std::runtime_error(fmt::format("{}: {} holds {}, which has more than the six significant digits of the written Liberty",
                                             where, key, liberty::number_text(*number)));
    return *number;
}

std::vector<double> read_index(const toml::table& table, const std::string& key, const std::string& where) {
    const auto* array = table[key].as_array();
    if (!array || array->empty()) throw std::runtime_error(fmt::format("{}: {} is missing or empty", where, key));

    std::vector<double> values;
    for (const auto& node : *array) values.push_back(read_index_value(node, key, where));
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            throw std::runtime_error(fmt::format("{}: {} is not strictly increasing", where, key));
    return values;
}

std::string format_index(const std::vector<double>& index) {
    std::string text = "[";
    for (size_t i = 0; i < index.size(); ++i) {
        if (std::stod(format_value(index[i])) != index[i])
            throw std::runtime_error(fmt::format("index value {} has more than six significant digits",
                                                 liberty::number_text(index[i])));
        text += (i ? ", " : "") + format_value(index[i]);
    }
    return text + "]";
}

std::vector<std::string> corners_in(const std::string& path) {
    std::vector<std::string> corners;
    if (!std::filesystem::exists(path)) return corners;
    for (const auto& [corner, unused] : parse_toml(path)) corners.emplace_back(corner.str());
    return corners;
}

}  // namespace huceff::characterise
