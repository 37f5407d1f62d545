// huceff histograms
#include "app/commands.h"
#include "app/report_files.h"

#include "char/cell_config.h"
#include "char/twin.h"
#include "checks/histograms.h"

#include <fmt/format.h>

#include <cstring>
#include <filesystem>
#include <iostream>
#include <memory>
#include <spawn.h>
#include <sys/wait.h>

extern char** environ;

namespace huceff::app {

namespace {

struct HistogramOptions {
    std::string cells = "cells/cells.toml";
    std::string report_json = "build/signoff/huceff_sky130/report.json";
    std::string lib_dir;
    std::string kit_lib;
    std::string corner = "tt_025C_1v80";
    std::string report;
    std::string plot_dir = "build/histograms";
};

// gnuplot's messages go to our stderr
void run_gnuplot(const std::string& script, const std::string& png) {
    std::filesystem::remove(png);
    std::string program = "gnuplot";
    std::vector<char*> arguments = {program.data(), const_cast<char*>(script.c_str()), nullptr};
    pid_t pid = 0;
    int error = posix_spawnp(&pid, program.c_str(), nullptr, nullptr, arguments.data(), environ);
    if (error != 0)
        throw std::runtime_error(fmt::format("cannot run gnuplot ({}); scripts/install-deps installs gnuplot-nox",
                                             std::strerror(error)));

    int status = 0;
    if (waitpid(pid, &status, 0) != pid)
        throw std::runtime_error(script + ": lost the gnuplot process");
    if (WIFSIGNALED(status))
        throw std::runtime_error(fmt::format("{}: gnuplot ended on signal {}", script, WTERMSIG(status)));
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error(fmt::format("{}: gnuplot exited with status {}", script, WEXITSTATUS(status)));
    std::error_code size_error;
    if (std::filesystem::file_size(png, size_error) == 0 || size_error)
        throw std::runtime_error(png + ": gnuplot wrote no plot");
}

void run_histograms(HistogramOptions options) {
    using namespace characterise;

    // Defaults that follow the corner
    if (options.lib_dir.empty()) options.lib_dir = default_lib_dir(options.corner);
    if (options.kit_lib.empty()) options.kit_lib = default_kit_lib(options.corner);
    if (options.report.empty()) options.report = default_report("histograms", options.corner);
    std::string process = options.corner.substr(0, options.corner.find('_'));
    std::string command_line = fmt::format(
        "huceff histograms --cells {} --report-json {} --lib-dir {} --kit-lib {} --corner {} --report {} --plot-dir {}",
        options.cells, options.report_json, options.lib_dir, shown_kit_path(options.kit_lib), options.corner,
        options.report, options.plot_dir);

    // Arc classes, signoff items and twin entries
    std::vector<CellConfig> cells = read_cell_config(options.cells);
    std::vector<checks::ClassifiedArc> arcs = checks::classify_cells(cells);
    checks::SignoffErrors signoff = checks::read_signoff_errors(options.report_json, process);
    std::vector<checks::ErrorSample> twin =
        checks::twin_errors(compare_cells_with_twins(cells, options.lib_dir, options.kit_lib));

    std::vector<checks::HistogramSource> sources(2);
    sources[0].name = "Signoff arcs";
    sources[0].plot_stem = "signoff";
    sources[0].count_heading = "signoff items";
    sources[0].description = fmt::format(
        "These are the {} delay and slew items of the arcs check in {}, grid and between points alike.",
        signoff.samples.size(), options.report_json);
    sources[0].edges = checks::signoff_edges;
    sources[0].decimals = 3;
    sources[0].samples = signoff.samples;
    sources[1].name = "Twin tables";
    sources[1].plot_stem = "twin";
    sources[1].count_heading = "twin entries";
    sources[1].description = fmt::format(
        "These are the {} entries of the twin comparison of the libraries in {} with {}.", twin.size(),
        options.lib_dir, shown_kit_path(options.kit_lib));
    sources[1].edges = checks::twin_edges;
    sources[1].decimals = 2;
    sources[1].samples = twin;
    for (auto& source : sources) {
        source.histograms = checks::build_histograms(source.samples, arcs, source.edges);
        std::cout << fmt::format("{}: {} errors over {} arcs\n", source.name, source.samples.size(), arcs.size());
    }

    // Plots before the report, so a failed plot leaves the old report alone
    std::filesystem::create_directories(options.plot_dir);
    for (const auto& source : sources) {
        std::string stem = options.plot_dir + "/" + source.plot_stem + "_" + process;
        write_report(stem + ".gp", checks::gnuplot_script(source, stem + ".png"));
        run_gnuplot(stem + ".gp", stem + ".png");
        std::cout << "plot written to " << stem << ".png\n";
    }

    write_report(options.report, checks::format_histogram_report(sources, arcs, signoff, options.corner, command_line));
    std::cout << "report written to " << options.report << "\n";
}

}  // namespace

void add_histograms_command(CLI::App& app) {
    auto options = std::make_shared<HistogramOptions>();
    CLI::App* command = app.add_subcommand("histograms", "Bin the signoff and twin errors per arc class, kind and edge");
    command->add_option("--cells", options->cells, "cell list")->capture_default_str();
    command->add_option("--report-json", options->report_json, "signoff's report.json")->capture_default_str();
    command->add_option("--lib-dir", options->lib_dir, "folder of our <cell>.lib files (default the characteriser's staging folder)");
    command->add_option("--kit-lib", options->kit_lib, "kit Liberty of the corner (default from $PDK_ROOT)");
    command->add_option("--corner", options->corner, "corner name")->capture_default_str();
    command->add_option("--report", options->report, "Markdown report (default reports/histograms_<process>.md)");
    command->add_option("--plot-dir", options->plot_dir, "folder of the PNG plots")->capture_default_str();
    command->callback([options] {
        try {
            run_histograms(*options);
        } catch (const std::exception& error) {
            std::cerr << "huceff histograms: " << error.what() << "\n";
            throw CLI::RuntimeError(1);
        }
    });
}

}  // namespace huceff::app
