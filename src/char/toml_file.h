// Reading and writing of our TOML files (grids and probe samples)
#pragma once

#include <toml++/toml.hpp>

#include <set>
#include <string>
#include <vector>

namespace huceff::characterise {

// A missing or garbled file throws, naming the file and for a syntax error its line and column
toml::table parse_toml(const std::string& path);

// "path:line", the place of a node in its file
std::string place_of(const std::string& path, const toml::node& node);

// Refuses a key outside `known`, naming it after `where`
void check_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where);

// A finite number above zero with at most the six significant digits of the written Liberty.
// Errors start with `where` and name `key`.
double read_index_value(const toml::node& node, const std::string& key, const std::string& where);

// A strictly increasing array of finite numbers above zero with at most six significant digits.
// Errors start with `where`.
std::vector<double> read_index(const toml::table& table, const std::string& key, const std::string& where);

// The same array as written to a file, refusing a value of more than six significant digits
std::string format_index(const std::vector<double>& index);

// Top-level tables of an existing file, none when there is no file
std::vector<std::string> corners_in(const std::string& path);

}  // namespace huceff::characterise
