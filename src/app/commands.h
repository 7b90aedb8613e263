// fsig subcommand registration
#pragma once

#include <CLI/CLI.hpp>

namespace fsig {

void add_netlist_commands(CLI::App& app);
void add_liberty_commands(CLI::App& app);
void add_char_commands(CLI::App& app);
void add_policy_commands(CLI::App& app);
void add_report_commands(CLI::App& app);

}  // namespace fsig
