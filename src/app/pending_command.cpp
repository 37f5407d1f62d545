// huceff pending: print the list of unmet figures
#include "app/commands.h"
#include "checks/pending.h"

#include <iostream>

namespace huceff::app {

void add_pending_command(CLI::App& app) {
    auto* command = app.add_subcommand("pending", "Print the pending list, and fail where a row names an accuracy check");
    static std::string path = "signoff/pending";
    static std::string absent, corner, library = "huceff_sky130";
    command->add_option("file", path, "pending list")->capture_default_str();
    auto* absent_option = command->add_option("--absent", absent, "only say whether a row leaves this cell out");
    command->add_option("--corner", corner, "corner of --absent")->needs(absent_option);
    command->add_option("--library", library, "signoff's library name, for --absent")->capture_default_str();

    command->callback([absent_option] {
        auto rows = checks::read_pending(path);

        // One cell's absence, for scripts
        if (absent_option->count()) {
            if (corner.empty()) throw CLI::ValidationError("--absent needs --corner");
            std::string key = checks::absence_key(rows, library, absent, corner);
            if (key.empty()) std::cout << "not listed\n";
            else std::cout << "listed " << key << "\n";
            return;
        }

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
