// signoff/pending reader
#include "checks/pending.h"

#include <fmt/format.h>

#include <fstream>
#include <regex>
#include <stdexcept>

namespace huceff::checks {

namespace {

std::vector<std::string> split_key(const std::string& key) {
    std::vector<std::string> parts;
    std::string part;
    for (char c : key) {
        if (c == ':') {
            parts.push_back(part);
            part.clear();
        } else {
            part += c;
        }
    }
    parts.push_back(part);
    return parts;
}

}  // namespace

std::vector<PendingRow> read_pending(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(fmt::format("{}: cannot read the pending list", path));

    std::vector<PendingRow> rows;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        auto first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '#') continue;

        auto end = text.find_first_of(" \t", first);
        PendingRow row;
        row.key = text.substr(first, end == std::string::npos ? std::string::npos : end - first);
        row.line = number;
        if (end != std::string::npos) {
            auto start = text.find_first_not_of(" \t", end);
            if (start != std::string::npos) row.reason = text.substr(start);
        }
        while (!row.reason.empty() && (row.reason.back() == '\r' || row.reason.back() == ' ')) row.reason.pop_back();

        auto parts = split_key(row.key);
        if (parts.size() < 2 || parts[1].empty())
            throw std::runtime_error(fmt::format("{}:{}: key '{}' has no CHECK part", path, number, row.key));
        if (row.reason.empty())
            throw std::runtime_error(fmt::format("{}:{}: row '{}' gives no reason", path, number, row.key));
        rows.push_back(row);
    }
    return rows;
}

bool lists_cell_absent(const std::vector<PendingRow>& rows, const std::string& cell, const std::string& corner) {
    for (const auto& row : rows) {
        auto parts = split_key(row.key);
        if (parts.size() == 3 && parts[1] == "liberty" && parts[2] == cell + "/" + corner + "/present") return true;
    }
    return false;
}

std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& rows) {
    // A plan row holds a part not built yet, and a tool row a fault of signoff itself
    static const std::regex accuracy(R"((^|[:/_-])(arcs|reference|twin|median|path-gate|paths|accuracy)([:/_-]|$))");
    std::vector<PendingRow> found;
    for (const auto& row : rows) {
        auto parts = split_key(row.key);
        if (parts[0] == "plan") continue;
        if (row.reason.rfind("tool:", 0) == 0) continue;
        if (std::regex_search(row.key, accuracy)) found.push_back(row);
    }
    return found;
}

}  // namespace huceff::checks
