// fsig subcommand registration
#pragma once

#include <CLI/CLI.hpp>

#include "netlist/netlist.h"

namespace fsig {

void add_netlist_commands(CLI::App& app);
void add_liberty_commands(CLI::App& app);
void add_char_commands(CLI::App& app);
void add_policy_commands(CLI::App& app);
void add_report_commands(CLI::App& app);
void add_models_command(CLI::App& app);

// Options --resistors and --capacitors of a command that reads netlists
void add_pattern_options(CLI::App* command, ReadOptions& read);

}  // namespace fsig
