// huceff liberty: read and round-trip Liberty files
#include "app/commands.h"
#include "liberty/library.h"

#include <iostream>
#include <memory>
#include <string>
#include <vector>

namespace huceff::app {

namespace {

struct ReadOptions {
    std::vector<std::string> files;
    bool list_skipped = false;
};

struct RoundtripOptions {
    std::string input;
    std::string output;
};

void run_read(const ReadOptions& options) {
    bool failed = false;
    for (const std::string& path : options.files) {
        try {
            liberty::Library library = liberty::read_library(path);
            std::cout << path << ": " << library.cells.size() << " cells, " << library.templates.size()
                      << " templates, " << library.skipped.size() << " skipped groups\n";
            for (const std::string& item : library.missing)
                std::cout << path << ": header item " << item << " is not set\n";
            for (const std::string& warning : library.warnings)
                std::cout << "warning: " << warning << "\n";
            if (options.list_skipped)
                for (const std::string& group : library.skipped)
                    std::cout << "  skipped " << group << "\n";
        } catch (const liberty::ReadError& error) {
            std::cerr << error.what() << "\n";
            failed = true;
        }
    }
    if (failed)
        throw CLI::RuntimeError(1);
}

void run_roundtrip(const RoundtripOptions& options) {
    liberty::Comparison comparison;
    try {
        liberty::Library original = liberty::read_library(options.input);
        // Exact numbers, as the kit's files hold values of seven and eight significant digits
        liberty::write_library(original, options.output, liberty::NumberStyle::exact);
        liberty::Library again = liberty::read_library(options.output);
        comparison = liberty::compare_libraries(original, again);
        std::cout << options.input << " -> " << options.output << ": " << comparison.numbers
                  << " numbers compared, " << comparison.differences.size() << " differences\n";
        if (!original.skipped.empty())
            std::cout << original.skipped.size() << " groups of the input have no place in the model and were not written\n";
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        throw CLI::RuntimeError(1);
    }

    // The first differences are enough to find the cause
    const std::size_t shown = 20;
    for (std::size_t i = 0; i < comparison.differences.size() && i < shown; ++i)
        std::cerr << comparison.differences[i] << "\n";
    if (comparison.differences.size() > shown)
        std::cerr << "... and " << comparison.differences.size() - shown << " more\n";
    if (!comparison.differences.empty())
        throw CLI::RuntimeError(1);
}

}  // namespace

void add_liberty_command(CLI::App& app) {
    CLI::App* liberty = app.add_subcommand("liberty", "Read and check Liberty files");
    liberty->require_subcommand(1);

    auto read_options = std::make_shared<ReadOptions>();
    CLI::App* read = liberty->add_subcommand("read", "Read Liberty files and count their cells, templates and skipped groups");
    read->add_option("files", read_options->files, "Liberty files")->required();
    read->add_flag("--skipped", read_options->list_skipped, "List every group the library model does not use");
    read->callback([read_options] { run_read(*read_options); });

    auto roundtrip_options = std::make_shared<RoundtripOptions>();
    CLI::App* roundtrip =
        liberty->add_subcommand("roundtrip", "Read a Liberty file, write it, read it back and compare every number");
    roundtrip->add_option("file", roundtrip_options->input, "Liberty file to read")->required();
    roundtrip->add_option("out", roundtrip_options->output, "Liberty file to write")->required();
    roundtrip->callback([roundtrip_options] { run_roundtrip(*roundtrip_options); });
}

}  // namespace huceff::app
