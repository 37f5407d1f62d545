// Fixed-seed mutants of our SPEF cases and fixtures
#include "spef/spef.h"
#include "mutants.h"
#include "spef_equal.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

namespace huceff::spef {
namespace {

namespace fs = std::filesystem;

// Every .spef of tests/cases/spef and below tests/fixtures, sorted so the seed gives the same mutants
std::vector<mutants::Sample> samples() {
    std::vector<std::string> paths;
    const fs::path cases = std::string(HUCEFF_SOURCE_DIR) + "/tests/cases/spef";
    for (const fs::directory_entry& entry : fs::directory_iterator(cases))
        if (entry.path().extension() == ".spef")
            paths.push_back(entry.path().string());
    const fs::path fixtures = std::string(HUCEFF_SOURCE_DIR) + "/tests/fixtures";
    if (fs::is_directory(fixtures))
        for (const fs::directory_entry& entry : fs::recursive_directory_iterator(fixtures))
            if (entry.path().extension() == ".spef")
                paths.push_back(entry.path().string());
    return mutants::read_samples(paths);
}

// Pieces that reach the reader's limits: keywords out of place, indexes past the map or past
// 64 bits, numbers out of range, triplets, escapes and comments cut open
const std::vector<std::string> insertions = {
    "*", "\\", "\"", "/*", "*/", "//", ":", "/", "[", "]", "-", "+", "\n", " ", "0", "1e999", "nan", "1:2:3",
    "*1", "*0", "*99999", "*18446744073709551616", "*4294967296:1", "*1x", "*END", "*END\n", "*D_NET a 1\n",
    "*D_NET *1 1\n", "*CONN\n", "*CAP\n", "*RES\n", "*INDUC\n", "*NAME_MAP\n*1 a\n", "*PORTS\n", "*P", "*I", "*C",
    "*L", "*D", "*C 1", "*L 1e-3", "*D inv_x1", "*R_NET", "*D_PNET", "*V 1", "*S 1 2", "*N a:1 *C 1 2", "*FOO",
    "*C_UNIT 1 XF\n", "*C_UNIT 0 FF\n", "*DIVIDER x\n", "*BUS_DELIMITER [ }\n", "1 a:1 b:1 0.5 7\n", "1 a:1\n",
    "u1:A X", "a\\[1\\]", "\\ ", "\"unclosed\n",
};

mutants::Verdict check_mutant(const std::string& text, const std::string& path) {
    Spef spef;
    try {
        spef = read_spef_text(text, path);
    } catch (const ReadError& error) {
        const std::string what = error.what();
        if (error.where.file != path || error.where.line < 1 || what.rfind(place_text(error.where), 0) != 0)
            return {true, "rejected without file:line: " + what};
        return {true, ""};
    } catch (const std::exception& error) {
        return {true, std::string("rejected with no place: ") + error.what()};
    }

    // A model that was read is written, and what was written reads back equal
    std::string written;
    try {
        written = format_spef(spef);
    } catch (const std::exception& error) {
        return {false, std::string("read but not written: ") + error.what()};
    }
    try {
        const std::vector<std::string> differences = spef_differences(spef, read_spef_text(written, path + ".written"));
        if (!differences.empty())
            return {false, "written text reads back with " + std::to_string(differences.size()) +
                               " differences, the first " + differences.front()};
    } catch (const std::exception& error) {
        return {false, std::string("written text does not read back: ") + error.what()};
    }
    return {};
}

// A crash ends the binary and a hang meets the test's time limit, so either fails the test
TEST(SpefMutation, EveryMutantIsReadOrRejectedWithItsPlace) {
    const std::vector<mutants::Sample> inputs = samples();
    ASSERT_GE(inputs.size(), 20u);

    mutants::Mutator mutator(20240611, insertions);
    mutants::check_mutants(inputs, mutator, 5000, check_mutant);
}

}  // namespace
}  // namespace huceff::spef
