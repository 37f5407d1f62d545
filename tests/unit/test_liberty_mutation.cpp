// Fixed-seed mutants of our Liberty cases and samples
#include "liberty/library.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace huceff::liberty {
namespace {

namespace fs = std::filesystem;

struct Sample {
    std::string path;
    std::string text;
};

// Every .lib of tests/cases/liberty and of the committed tt samples, sorted so the seed gives the same mutants
std::vector<Sample> samples() {
    std::vector<std::string> paths;
    for (const char* folder : {"/tests/cases/liberty", "/lib/tt_025C_1v80"})
        for (const fs::directory_entry& entry : fs::directory_iterator(std::string(HUCEFF_SOURCE_DIR) + folder))
            if (entry.path().extension() == ".lib")
                paths.push_back(entry.path().string());
    std::sort(paths.begin(), paths.end());

    std::vector<Sample> result;
    for (const std::string& path : paths) {
        std::ifstream file(path, std::ios::binary);
        std::stringstream text;
        text << file.rdbuf();
        result.push_back({path, text.str()});
    }
    return result;
}

// Pieces that reach the reader's limits: huge numbers in names, groups out of place, includes,
// expressions that name no pin or are garbled
const char* const insertions[] = {
    "{", "}", "(", ")", ";", ":", ",", "\"", "\\\n", "/*", "*/", "//", "-", "+", "*", "[", "]", "1e999", "nan",
    "index_4294967296", "variable_99999999999", "index_268435456", "index_3", "values (\"1, 2\");",
    "index_1 (\"2, 1\");", "pin (Z) { direction : input; }", "pg_pin (P) { pg_type : nwell; }", "cell (q) { }",
    "ff (IQ, IQ_N) { next_state : \"D\"; }", "library (x) { }", "timing () { cell_rise (scalar) { values (\"1\"); } }",
    "area : 1;", "capacitance : 1;", "include_file (nokit.lib);", "include_file (syntax.lib);",
    "include_file (include_cells.lib);", "include_file (include_cycle.lib);", "index_99999999999999999999",
    "function : \"!nokit\";", "when : \"A &\";", "three_state : \"(EN\";",
};

class Mutator {
public:
    explicit Mutator(unsigned seed) : random_(seed) {}

    std::string mutate(std::string text) {
        const std::size_t steps = 1 + below(3);
        for (std::size_t step = 0; step < steps; ++step) {
            switch (below(7)) {
            case 0:
                if (!text.empty())
                    text[below(text.size())] = static_cast<char>(below(256));
                break;
            case 1: {
                const std::size_t start = below(text.size() + 1);
                text.erase(start, 1 + below(32));
                break;
            }
            case 2: {
                const std::size_t start = below(text.size() + 1);
                const std::string span = text.substr(start, 1 + below(200));
                text.insert(below(text.size() + 1), span);
                break;
            }
            case 3:
                text.insert(below(text.size() + 1), insertions[below(std::size(insertions))]);
                break;
            case 4:
                text.insert(below(text.size() + 1), 1, '\0');
                break;
            case 5:
                swap_lines(text);
                break;
            default:
                text.resize(below(text.size() + 1));
                break;
            }
        }
        return text;
    }

private:
    std::size_t below(std::size_t count) { return static_cast<std::size_t>(random_() % count); }

    void swap_lines(std::string& text) {
        std::vector<std::string> lines;
        std::istringstream stream(text);
        for (std::string line; std::getline(stream, line);)
            lines.push_back(line);
        if (lines.size() < 2)
            return;
        std::swap(lines[below(lines.size())], lines[below(lines.size())]);
        text.clear();
        for (const std::string& line : lines)
            text += line + "\n";
    }

    std::mt19937 random_;
};

struct Verdict {
    bool rejected = false;
    std::string problem;  // empty when the mutant was read, or rejected with its place
};

Verdict check_mutant(const std::string& text, const std::string& path) {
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
    const std::vector<Sample> inputs = samples();
    ASSERT_GE(inputs.size(), 20u);

    const std::size_t mutants = 4000;
    Mutator mutator(20240607);
    std::size_t rejected = 0;
    std::size_t failures = 0;
    for (std::size_t i = 0; i < mutants; ++i) {
        const Sample& sample = inputs[i % inputs.size()];
        const std::string text = mutator.mutate(sample.text);
        const Verdict verdict = check_mutant(text, sample.path);
        rejected += verdict.rejected;
        if (!verdict.problem.empty() && ++failures <= 10)
            ADD_FAILURE() << "mutant " << i << " of " << sample.path << ": " << verdict.problem;
    }
    EXPECT_EQ(failures, 0u);

    // Most mutants are rejected, and some still read
    EXPECT_GT(rejected, mutants / 2);
    EXPECT_LT(rejected, mutants);
}

}  // namespace
}  // namespace huceff::liberty
