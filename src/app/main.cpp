// fsig command
#include <exception>
#include <iostream>
#include <string>

#include "app/commands.h"
#include "run/interrupt.h"

int main(int argc, char** argv) {
    CLI::App app{"fringe-sigma cell and wire characterisation"};
    app.require_subcommand(1);
    app.set_version_flag("--version", std::string("fsig ") + FSIG_VERSION);

    fsig::add_netlist_commands(app);
    fsig::add_liberty_commands(app);
    fsig::add_char_commands(app);
    fsig::add_policy_commands(app);
    fsig::add_report_commands(app);
    fsig::add_models_command(app);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    } catch (const fsig::Interrupted& stop) {
        std::cerr << "fsig: " << stop.what() << "\n";
        return stop.exit_status();
    } catch (const std::exception& error) {
        std::cerr << "fsig: " << error.what() << "\n";
        return 1;
    }

    // Report a stop that came after the last output was written in full
    if (const int signal = fsig::stop_signal()) {
        std::cerr << "fsig: stopped by " << fsig::signal_name(signal)
                  << " after the command had written its output\n";
        return 128 + signal;
    }
    return 0;
}
