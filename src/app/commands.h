// Subcommands of the huceff command
#pragma once

#include <CLI/CLI.hpp>

namespace huceff::app {

// Each adds its subcommand; a failing run throws CLI::RuntimeError(exit code)
void add_char_command(CLI::App& app);
void add_twin_command(CLI::App& app);
void add_liberty_command(CLI::App& app);
void add_pending_command(CLI::App& app);
void add_lookup_command(CLI::App& app);
void add_merge_command(CLI::App& app);
void add_net_command(CLI::App& app);
void add_histograms_command(CLI::App& app);

}  // namespace huceff::app
