// huceff lookup: one NLDM table lookup with its entries, weights and flags
#include "app/commands.h"
#include "liberty/library.h"
#include "nldm/arc.h"
#include "nldm/lookup.h"

#include <fmt/format.h>

#include <iostream>
#include <memory>
#include <optional>
#include <string>

namespace huceff::app {

namespace {

struct LookupOptions {
    std::string library;
    std::string cell;
    std::string from;
    std::string to;
    std::string table;
    std::optional<std::string> when;
    double slew = 0;
    double load = 0;
};

std::string load_unit(const liberty::Header& header) {
    if (header.capacitive_load_unit.empty())
        return "";
    return fmt::format("{:g}{}", header.capacitive_load_scale, header.capacitive_load_unit);
}

void print_result(const LookupOptions& options, const liberty::Library& library, const nldm::Lookup& lookup,
                  const nldm::Result& result) {
    const liberty::Table& table = lookup.table();
    std::cout << fmt::format("{} {} to {} {} ({}, {}:{})\n", options.cell, options.from, options.to, table.name,
                             table.template_name, table.where.file, table.where.line);
    std::cout << fmt::format("slew {:g} ({}), load {:g} ({})\n", options.slew, library.header.time_unit, options.load,
                             load_unit(library.header));
    std::cout << fmt::format("value {:.7g}\n", result.value);

    // Entries with their index values
    for (std::size_t k = 0; k < result.entry_count; ++k) {
        const nldm::Entry& entry = result.entries[k];
        std::string where;
        for (std::size_t axis = 0; axis < lookup.dimensions(); ++axis) {
            const std::size_t position = axis == 0 ? entry.index_1 : entry.index_2;
            where += fmt::format("{}index_{}[{}] = {:g}", axis == 0 ? "" : ", ", axis + 1, position,
                                 table.indexes[axis][position]);
        }
        if (where.empty())
            where = "scalar";
        std::cout << fmt::format("entry {}: value {:.7g}, weight {:.6f}\n", where, entry.value, entry.weight);
    }

    std::cout << fmt::format("extrapolation: slew {}, load {}\n", nldm::name_of(result.slew),
                             nldm::name_of(result.load));
}

void run_lookup(const LookupOptions& options) {
    try {
        const liberty::Library library = liberty::read_library(options.library);
        nldm::check_units(library);
        const liberty::TimingGroup& timing =
            nldm::find_timing(library, options.cell, options.from, options.to, options.when);
        const std::string arc = "arc " + options.from + " to " + options.to + " of " + options.cell;
        const nldm::Lookup lookup(nldm::find_table(timing, options.table, arc));
        print_result(options, library, lookup, lookup.at(options.slew, options.load));
    } catch (const std::exception& error) {
        std::cerr << "huceff lookup: " << error.what() << "\n";
        throw CLI::RuntimeError(1);
    }
}

}  // namespace

void add_lookup_command(CLI::App& app) {
    auto options = std::make_shared<LookupOptions>();
    CLI::App* command = app.add_subcommand("lookup", "Look one arc's table up at an input slew and a load");
    command->add_option("library", options->library, "Liberty file")->required();
    command->add_option("cell", options->cell, "cell name")->required();
    command->add_option("--from", options->from, "related (input) pin")->required();
    command->add_option("--to", options->to, "output pin")->required();
    command->add_option("--table", options->table, "cell_rise, cell_fall, rise_transition or fall_transition")
        ->required();
    command->add_option("--slew", options->slew, "input slew in the library's time unit")->required();
    command->add_option("--load", options->load, "load in the library's capacitive load unit")->required();
    command->add_option("--when", options->when,
                        "the timing group's when condition, or one that holds in the same states");
    command->callback([options] { run_lookup(*options); });
}

}  // namespace huceff::app
