// Fixed-seed text mutants of reader inputs, and their run
#pragma once

#include <gtest/gtest.h>

#include <algorithm>
#include <cstddef>
#include <fstream>
#include <random>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace mutants {

struct Sample {
    std::string path;
    std::string text;
};

// The files in sorted order, so the seed gives the same mutants
inline std::vector<Sample> read_samples(std::vector<std::string> paths) {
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

// One to three steps a mutant: a byte changed, a span cut, copied or cut off, one of the given
// insertions or a NUL put in, or two lines swapped
class Mutator {
public:
    Mutator(unsigned seed, std::vector<std::string> insertions)
        : random_(seed), insertions_(std::move(insertions)) {}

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
                text.insert(below(text.size() + 1), insertions_[below(insertions_.size())]);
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
    std::vector<std::string> insertions_;
};

struct Verdict {
    bool rejected = false;
    std::string problem;  // empty when the mutant was read, or rejected with its place
};

// Mutants of the samples in turn, with a test failure for each of the first ten problems. Most
// mutants must be rejected, and some must still read.
template <typename Check>
void check_mutants(const std::vector<Sample>& samples, Mutator& mutator, std::size_t count, Check check) {
    std::size_t rejected = 0;
    std::size_t failures = 0;
    for (std::size_t i = 0; i < count; ++i) {
        const Sample& sample = samples[i % samples.size()];
        const std::string text = mutator.mutate(sample.text);
        const Verdict verdict = check(text, sample.path);
        rejected += verdict.rejected;
        if (!verdict.problem.empty() && ++failures <= 10)
            ADD_FAILURE() << "mutant " << i << " of " << sample.path << ": " << verdict.problem;
    }
    EXPECT_EQ(failures, 0u);
    EXPECT_GT(rejected, count / 2);
    EXPECT_LT(rejected, count);
}

}  // namespace mutants
