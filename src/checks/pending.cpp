// signoff/pending reader
#include "checks/pending.h"

#include <fmt/format.h>

#include <fstream>
#include <regex>
#include <stdexcept>

namespace huceff::checks {

namespace {

struct KeyParts {
    std::string name;
    std::string check;
    std::string item;
};

// NAME:CHECK:ITEM, where ITEM keeps any further colons as signoff reads it
KeyParts split_key(const std::string& key) {
    KeyParts parts;
    auto first = key.find(':');
    parts.name = key.substr(0, first);
    if (first == std::string::npos) return parts;

    auto second = key.find(':', first + 1);
    parts.check = key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
    if (second != std::string::npos) parts.item = key.substr(second + 1);
    return parts;
}

// A * stands for any text, '/' and ':' included, as in signoff's rows
bool matches(const std::string& pattern, const std::string& text) {
    std::size_t at = 0;
    std::size_t place = 0;
    std::size_t star = std::string::npos;
    std::size_t resume = 0;
    while (place < text.size()) {
        if (at < pattern.size() && pattern[at] == '*') {
            star = at++;
            resume = place;
        } else if (at < pattern.size() && pattern[at] == text[place]) {
            ++at;
            ++place;
        } else if (star != std::string::npos) {
            at = star + 1;
            place = ++resume;
        } else {
            return false;
        }
    }
    while (at < pattern.size() && pattern[at] == '*') ++at;
    return at == pattern.size();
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
        if (parts.check.empty())
            throw std::runtime_error(fmt::format("{}:{}: key '{}' has no CHECK part", path, number, row.key));
        if (parts.check.find('*') != std::string::npos)
            throw std::runtime_error(
                fmt::format("{}:{}: key '{}' has * in its CHECK part, which signoff allows in NAME and ITEM only", path,
                            number, row.key));
        if (row.reason.empty())
            throw std::runtime_error(fmt::format("{}:{}: row '{}' gives no reason", path, number, row.key));
        rows.push_back(row);
    }
    return rows;
}

namespace {

bool leaves_out(const PendingRow& row, const std::string& library, const std::string& cell, const std::string& corner) {
    auto parts = split_key(row.key);
    return matches(parts.name, library) && parts.check == "liberty" && !parts.item.empty() &&
           matches(parts.item, cell + "/" + corner + "/present");
}

}  // namespace

bool lists_cell_absent(const std::vector<PendingRow>& rows, const std::string& library, const std::string& cell,
                       const std::string& corner) {
    for (const auto& row : rows)
        if (leaves_out(row, library, cell, corner)) return true;
    return false;
}

std::string absence_key(const std::vector<PendingRow>& rows, const std::string& library, const std::string& cell,
                        const std::string& corner) {
    for (const auto& row : rows)
        if (row.key == "plan:cells:" + cell || leaves_out(row, library, cell, corner)) return row.key;
    return "";
}

std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& rows) {
    // A plan row holds a part not built yet. A tool: reason exempts nothing, and a * ends a word
    // so that a star beside a check's name cannot hide it.
    static const std::regex accuracy(R"((^|[:/_*-])(arcs|reference|twin|median|path-gate|paths|accuracy)([:/_*-]|$))");
    std::vector<PendingRow> found;
    for (const auto& row : rows) {
        if (split_key(row.key).name == "plan") continue;
        if (std::regex_search(row.key, accuracy)) found.push_back(row);
    }
    return found;
}

}  // namespace huceff::checks
