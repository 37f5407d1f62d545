// Printouts of our OpenSTA scripts: messages, a unit line, figure lines and an end line
#pragma once

#include <string>
#include <vector>

namespace huceff::checks {

struct Printout {
    std::string path;
    std::vector<std::string> unit;  // the unit line's groups, the whole line first
    struct Line {
        std::string text;
        int number = 0;
    };
    std::vector<Line> lines;  // between the unit line and the end line
    unsigned long end_count = 0;  // N of `end of ITEMS N`
    int end_line = 0;

    // "path:line: message", to throw
    std::string at(int line, const std::string& message) const;
};

// Lines before the unit line are OpenSTA's messages and are passed over, unless one starts with
// a word of `keywords`. Throws std::runtime_error with file:line on an unreadable file, a keyword
// line before the unit line, a second unit line, a line after the end line, no unit line, and no
// end line `end of ITEMS N`, which tells a whole run from a cut one. The caller checks N.
Printout read_printout(const std::string& path, const std::string& unit_pattern, const std::string& items,
                       const std::vector<std::string>& keywords);

// A figure of a printout line. Throws with file:line on text that is not a finite number, and
// on a negative one unless `signed_value`.
double printout_number(const Printout& printout, int line, const std::string& text, const std::string& what,
                       bool signed_value = false);

}  // namespace huceff::checks
