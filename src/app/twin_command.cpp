// huceff twin
#include "app/commands.h"
#include "app/report_files.h"

#include "char/cell_config.h"
#include "checks/monotonicity.h"
#include "checks/pending.h"
#include "char/twin.h"

#include <fmt/format.h>
#include <iostream>
#include <memory>

namespace huceff::app {

namespace {

struct TwinOptions {
    std::string cells = "cells/cells.toml";
    std::string lib_dir;
    std::string kit_lib;
    std::string corner = "tt_025C_1v80";
    std::string report;
    std::string monotonicity_report;
    std::string pending = "signoff/pending";
    std::string library = "huceff_sky130";  // signoff's name of the library, the NAME of its pending keys
};

void run_twin(TwinOptions options) {
    using namespace characterise;

    // Defaults that follow the corner
    if (options.lib_dir.empty()) options.lib_dir = default_lib_dir(options.corner);
    if (options.kit_lib.empty()) options.kit_lib = default_kit_lib(options.corner);
    if (options.report.empty()) options.report = default_report("twin", options.corner);
    if (options.monotonicity_report.empty()) options.monotonicity_report = default_report("monotonicity", options.corner);
    std::string command_line =
        fmt::format("huceff twin --cells {} --lib-dir {} --kit-lib {} --corner {} --report {} --monotonicity-report {}",
                    options.cells, options.lib_dir, shown_kit_path(options.kit_lib), options.corner, options.report,
                    options.monotonicity_report);

    std::vector<CellConfig> cells = read_cell_config(options.cells);
    std::vector<TwinResult> results = compare_cells_with_twins(cells, options.lib_dir, options.kit_lib);
    // A cell the pending list leaves out is reported, and its miss does not fail the run
    auto rows = checks::read_pending(options.pending);
    bool all_pass = true;
    for (const auto& result : results) {
        bool listed = checks::lists_cell_absent(rows, options.library, result.cell, options.corner);
        std::cout << format_twin_line(result) << (listed && !result.pass ? " (listed as not present)" : "") << "\n";
        all_pass = all_pass && (result.pass || listed);
    }

    // Monotonicity, whose findings fail nothing
    checks::MonotonicityCheck monotonicity = checks::check_monotonicity(cells, options.lib_dir, options.kit_lib);
    bool all_checked = true;
    for (const auto& result : monotonicity.results) {
        bool listed = checks::lists_cell_absent(rows, options.library, result.cell, options.corner);
        std::cout << checks::format_monotonicity_line(result)
                  << (listed && !result.error.empty() ? " (listed as not present)" : "") << "\n";
        all_checked = all_checked && (result.error.empty() || listed);
    }

    write_report(options.report, format_twin_report(results, options.corner, command_line));
    std::cout << "report written to " << options.report << "\n";
    write_report(options.monotonicity_report, checks::format_monotonicity_report(monotonicity, options.corner, command_line));
    std::cout << "monotonicity report written to " << options.monotonicity_report << "\n";
    if (!all_pass)
        std::cerr << "huceff twin: a cell missed the twin median or could not be compared\n";
    if (!all_checked)
        std::cerr << "huceff twin: the monotonicity of a cell's tables could not be checked\n";
    if (!all_pass || !all_checked)
        throw CLI::RuntimeError(1);
}

}  // namespace

void add_twin_command(CLI::App& app) {
    auto options = std::make_shared<TwinOptions>();
    CLI::App* command = app.add_subcommand("twin", "Compare our cells' delay and slew tables with their kit twins");
    command->add_option("--cells", options->cells, "cell list")->capture_default_str();
    command->add_option("--lib-dir", options->lib_dir, "folder of our <cell>.lib files (default the characteriser's staging folder)");
    command->add_option("--kit-lib", options->kit_lib, "kit Liberty of the corner (default from $PDK_ROOT)");
    command->add_option("--corner", options->corner, "corner name")->capture_default_str();
    command->add_option("--pending", options->pending, "pending list")->capture_default_str();
    command->add_option("--report", options->report, "Markdown report (default reports/twin_<process>.md)");
    command->add_option("--monotonicity-report", options->monotonicity_report,
                        "Markdown report of the monotonicity findings (default reports/monotonicity_<process>.md)");
    command->callback([options] {
        try {
            run_twin(*options);
        } catch (const CLI::RuntimeError&) {
            throw;
        } catch (const std::exception& error) {
            std::cerr << "huceff twin: " << error.what() << "\n";
            throw CLI::RuntimeError(1);
        }
    });
}

}  // namespace huceff::app
