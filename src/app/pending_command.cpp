// huceff pending: print the list of unmet figures
#include "app/commands.h"
#include "checks/pending.h"

#include <iostream>

namespace huceff::app {

void add_pending_command(CLI::App& app) {
    auto* command = app.add_subcommand("pending", "Print the pending list, and fail where a row names an accuracy check");
    static std::string path = "signoff/pending";
    command->add_option("file", path, "pending list")->capture_default_str();

    command->callback([] {
        auto rows = checks::read_pending(path);
        std::cout << "pending (" << rows.size() << " rows, " << path << "):\n";
        for (const auto& row : rows) std::cout << "  " << row.key << "  " << row.reason << "\n";

        auto bad = checks::accuracy_rows(rows);
        for (const auto& row : bad)
            std::cerr << path << ":" << row.line << ": accuracy check '" << row.key
                      << "' may not stand in the pending list\n";
        if (!bad.empty()) throw CLI::RuntimeError(1);
    });
}

}  // namespace huceff::app
