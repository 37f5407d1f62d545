// huceff command line
#include "app/commands.h"

#include <exception>
#include <iostream>

int main(int argc, char** argv) {
    CLI::App app{"huceff: NLDM characterisation and stage delay with effective capacitance"};
    app.require_subcommand(1);

    huceff::app::add_char_command(app);
    huceff::app::add_twin_command(app);
    huceff::app::add_liberty_command(app);
    huceff::app::add_pending_command(app);
    huceff::app::add_lookup_command(app);
    huceff::app::add_merge_command(app);
    huceff::app::add_histograms_command(app);
    huceff::app::add_net_command(app);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& e) {
        return app.exit(e);
    } catch (const std::exception& e) {
        std::cerr << "huceff: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
