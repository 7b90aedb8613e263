// fsig command
#include <exception>
#include <iostream>
#include <string>

#include "app/commands.h"

int main(int argc, char** argv) {
    CLI::App app{"fringe-sigma cell and wire characterisation"};
    app.require_subcommand(1);
    app.set_version_flag("--version", std::string("fsig ") + FSIG_VERSION);

    fsig::add_netlist_commands(app);
    fsig::add_liberty_commands(app);
    fsig::add_char_commands(app);
    fsig::add_policy_commands(app);
    fsig::add_report_commands(app);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    } catch (const std::exception& error) {
        std::cerr << "fsig: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
