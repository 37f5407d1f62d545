// huceff char: characterise our cells into Liberty
#include "app/commands.h"
#include "char/characterise.h"

#include <algorithm>
#include <thread>

namespace huceff::app {

void add_char_command(CLI::App& app) {
    auto* command = app.add_subcommand("char", "Characterise the cells of cells.toml with ngspice into Liberty");
    static characterise::CharOptions options;
    options.workers = int(std::max(1u, std::thread::hardware_concurrency()));

    command->add_option("cells", options.only, "cells to characterise (default: all)");
    command->add_option("--cells-file", options.cells, "cell list")->capture_default_str();
    command->add_option("--grids", options.grids, "committed grids")->capture_default_str();
    command->add_option("--probes", options.probes, "probe sample, written by --check-grid and read by --check-probes")
        ->capture_default_str();
    command->add_option("--pinned", options.pinned, "probes that --refine, --check-grid and --check-probes judge beside their own")
        ->capture_default_str();
    command->add_option("--templates", options.templates, "deck templates")->capture_default_str();
    command->add_option("--corner", options.corner, "kit corner")->capture_default_str();
    command->add_option("--kit-lib", options.kit_lib, "kit Liberty of the corner (default: from $PDK_ROOT)");
    command->add_option("--out", options.out, "run folders")->capture_default_str();
    command->add_option("--lib-dir", options.lib_dir, "written libraries, one folder per corner")->capture_default_str();
    command->add_option("--pending", options.pending, "pending list")->capture_default_str();
    command->add_option("--limits", options.limits, "specification's limits, for --check-grid and --check-probes")
        ->capture_default_str();
    command->add_option("-j,--jobs", options.workers, "parallel ngspice runs")->capture_default_str();
    command->add_option("--retries", options.retries, "retries of a failed point")->capture_default_str();
    command->add_option("--step-scale", options.step_scale, "time step limit as a share of the usual, for a step study")
        ->capture_default_str()
        ->check(CLI::Range(0.01, 1.0));
    command->add_flag("--refine", options.refine, "refine the grid and write it to --grids");
    command->add_flag("--write-only", options.write_only, "write Liberty from the run folders without simulating");
    command->add_flag("--check-probes", options.check_probes,
                      "simulate the probe sample of the chosen cells afresh and judge it against the specification's limit");
    static std::vector<std::string> checked;
    auto* check_grid = command->add_option("--check-grid", checked,
                                           "repeat the refinement sweep on the committed grids of these cells (none or all: every cell)")
                           ->expected(0, CLI::detail::expected_max_vector_size);
    command->callback([check_grid] {
        options.check_grid = check_grid->count() > 0;
        if (options.refine + options.write_only + options.check_grid + options.check_probes > 1)
            throw CLI::ValidationError("--refine, --write-only, --check-grid and --check-probes exclude each other");

        // Cells named after --check-grid join the positional ones. CLI11 gives an empty value for the bare option.
        checked.erase(std::remove(checked.begin(), checked.end(), ""), checked.end());
        bool every = std::find(checked.begin(), checked.end(), "all") != checked.end();
        if (every && (checked.size() > 1 || !options.only.empty()))
            throw CLI::ValidationError("--check-grid all takes no other cell");
        if (!every) options.only.insert(options.only.end(), checked.begin(), checked.end());
        int status = characterise::run_char(options);
        if (status) throw CLI::RuntimeError(status);
    });
}

}  // namespace huceff::app
