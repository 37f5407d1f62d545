// huceff merge: one Liberty file from several, for mapping tools
#include "app/commands.h"
#include "liberty/merge.h"

#include <filesystem>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

namespace huceff::app {

namespace {

struct MergeOptions {
    std::string output;
    std::vector<std::string> inputs;
    std::string name;
};

void run_merge(const MergeOptions& options) {
    namespace fs = std::filesystem;
    try {
        // Inputs are read before the output is written, so an input named as output would be replaced
        std::error_code error;
        const fs::path output = fs::weakly_canonical(options.output, error);
        for (const std::string& input : options.inputs)
            if (!error && fs::weakly_canonical(input, error) == output)
                throw std::runtime_error("cannot merge: output " + options.output + " is also an input");

        const std::string name = options.name.empty() ? fs::path(options.output).stem().string() : options.name;
        const liberty::Library merged = liberty::merge_libraries(options.inputs, name);
        liberty::write_library(merged, options.output);
        std::cout << options.output << ": library " << merged.name << " with " << merged.cells.size() << " cells and "
                  << merged.templates.size() << " templates from " << options.inputs.size() << " files\n";
    } catch (const std::exception& failure) {
        std::cerr << failure.what() << "\n";
        throw CLI::RuntimeError(1);
    }
}

}  // namespace

void add_merge_command(CLI::App& app) {
    auto options = std::make_shared<MergeOptions>();
    CLI::App* merge = app.add_subcommand(
        "merge", "Merge Liberty files with equal headers into one library, for mapping tools that read one file");
    merge->add_option("out", options->output, "Liberty file to write; its folder must exist")->required();
    merge->add_option("in", options->inputs, "Liberty files to merge")->required();
    merge->add_option("--name", options->name, "library name, the output's file name without .lib by default");
    merge->callback([options] { run_merge(*options); });
}

}  // namespace huceff::app
