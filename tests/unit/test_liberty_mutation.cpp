// Fixed-seed mutants of our Liberty cases and samples
#include "liberty/library.h"
#include "mutants.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

namespace huceff::liberty {
namespace {

namespace fs = std::filesystem;

// Every .lib of tests/cases/liberty and of the committed tt samples, sorted so the seed gives the same mutants
std::vector<mutants::Sample> samples() {
    std::vector<std::string> paths;
    for (const char* folder : {"/tests/cases/liberty", "/lib/tt_025C_1v80"})
        for (const fs::directory_entry& entry : fs::directory_iterator(std::string(HUCEFF_SOURCE_DIR) + folder))
            if (entry.path().extension() == ".lib")
                paths.push_back(entry.path().string());
    return mutants::read_samples(paths);
}

// Pieces that reach the reader's limits: huge numbers in names, groups out of place, includes,
// expressions that name no pin or are garbled
const std::vector<std::string> insertions = {
    "{", "}", "(", ")", ";", ":", ",", "\"", "\\\n", "/*", "*/", "//", "-", "+", "*", "[", "]", "1e999", "nan",
    "index_4294967296", "variable_99999999999", "index_268435456", "index_3", "values (\"1, 2\");",
    "index_1 (\"2, 1\");", "pin (Z) { direction : input; }", "pg_pin (P) { pg_type : nwell; }", "cell (q) { }",
    "ff (IQ, IQ_N) { next_state : \"D\"; }", "library (x) { }", "timing () { cell_rise (scalar) { values (\"1\"); } }",
    "area : 1;", "capacitance : 1;", "include_file (nokit.lib);", "include_file (syntax.lib);",
    "include_file (include_cells.lib);", "include_file (include_cycle.lib);", "index_99999999999999999999",
    "function : \"!nokit\";", "when : \"A &\";", "three_state : \"(EN\";",
};

mutants::Verdict check_mutant(const std::string& text, const std::string& path) {
    Library library;
    try {
        library = build_library(read_tree_text(text, path));
    } catch (const ReadError& error) {
        const std::string what = error.what();
        if (error.where.file.empty() || error.where.line < 1 || what.rfind(place_text(error.where), 0) != 0)
            return {true, "rejected without file:line: " + what};
        return {true, ""};
    } catch (const std::exception& error) {
        return {true, std::string("rejected with no place: ") + error.what()};
    }

    // A library that was read is written, and what was written reads back
    std::string written;
    try {
        written = format_library(library);
    } catch (const std::runtime_error&) {
        return {};
    }
    try {
        build_library(read_tree_text(written, path + ".written"));
    } catch (const std::exception& error) {
        return {false, std::string("written text does not read back: ") + error.what()};
    }
    return {};
}

// A crash ends the binary and a hang meets the test's time limit, so either fails the test
TEST(LibertyMutation, EveryMutantIsReadOrRejectedWithItsPlace) {
    const std::vector<mutants::Sample> inputs = samples();
    ASSERT_GE(inputs.size(), 20u);

    mutants::Mutator mutator(20240607, insertions);
    mutants::check_mutants(inputs, mutator, 4000, check_mutant);
}

}  // namespace
}  // namespace huceff::liberty
