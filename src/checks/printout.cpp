// Printouts of our OpenSTA scripts
#include "checks/printout.h"

#include <fmt/format.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <stdexcept>

namespace huceff::checks {

std::string Printout::at(int line, const std::string& message) const {
    return fmt::format("{}:{}: {}", path, line, message);
}

Printout read_printout(const std::string& path, const std::string& unit_pattern, const std::string& items,
                       const std::vector<std::string>& keywords) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot read OpenSTA's printout");

    const std::regex unit_line(unit_pattern);
    const std::regex end_line("end of " + items + R"( (\d+))");
    Printout printout;
    printout.path = path;
    std::string text;
    int line = 0;
    std::smatch match;
    while (std::getline(in, text)) {
        ++line;
        if (printout.end_line > 0) throw std::runtime_error(printout.at(line, "line after the end of " + items));
        if (std::regex_match(text, match, unit_line)) {
            if (!printout.unit.empty()) throw std::runtime_error(printout.at(line, "second unit line"));
            printout.unit.assign(match.begin(), match.end());
        } else if (printout.unit.empty()) {
            for (const auto& keyword : keywords)
                if (text.rfind(keyword + " ", 0) == 0)
                    throw std::runtime_error(printout.at(line, keyword + " line before the unit line"));
        } else if (std::regex_match(text, match, end_line)) {
            printout.end_count = std::stoul(match[1]);
            printout.end_line = line;
        } else {
            printout.lines.push_back({text, line});
        }
    }
    if (printout.unit.empty()) throw std::runtime_error(fmt::format("{}: no line '{}'", path, unit_pattern));
    if (printout.end_line == 0)
        throw std::runtime_error(fmt::format("{}: no 'end of {}' line, so the printout is cut off", path, items));
    return printout;
}

double printout_number(const Printout& printout, int line, const std::string& text, const std::string& what,
                       bool signed_value) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value) || (value < 0 && !signed_value))
        throw std::runtime_error(printout.at(line, fmt::format("'{}' is not {}", text, what)));
    return value;
}

}  // namespace huceff::checks
