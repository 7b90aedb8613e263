// fsig report commands
#include <fmt/format.h>

#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <stdexcept>

#include "app/commands.h"
#include "report/shift_report.h"

namespace fsig {

namespace fs = std::filesystem;

namespace {

struct ShiftOptions {
    ShiftRequest request;
    std::vector<std::string> pairs;
    ShiftOutputs outputs;
};

std::string shell_word(const std::string& word) {
    if (!word.empty() && word.find_first_not_of("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789"
                                                "_-./:=,+@%") == std::string::npos)
        return word;
    std::string quoted = "'";
    for (char c : word) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

// Rebuild the command line from the kernel's copy, with the program by its file name
std::string command_line() {
    std::ifstream in("/proc/self/cmdline", std::ios::binary);
    std::string text;
    std::string word;
    bool first = true;
    while (std::getline(in, word, '\0')) {
        if (first) word = fs::path(word).filename().string();
        text += (first ? "" : " ") + shell_word(word);
        first = false;
    }
    if (text.empty()) throw std::runtime_error("cannot read the command line from /proc/self/cmdline");
    return text;
}

std::string utc_now() {
    const std::time_t now = std::time(nullptr);
    std::tm utc{};
    if (::gmtime_r(&now, &utc) == nullptr) throw std::runtime_error("cannot read the clock");
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M UTC", &utc);
    return text;
}

void run_shifts(ShiftOptions& options) {
    if (!options.pairs.empty()) {
        options.request.pairs.clear();
        for (const auto& text : options.pairs) options.request.pairs.push_back(parse_policy_pair(text));
    }
    options.outputs.command = command_line();
    options.outputs.date = utc_now();
    const std::size_t count = write_shift_report(options.request, options.outputs);
    std::cout << fmt::format("report: {} figures, {} pairs, {} sample, written to {} and {}", count,
                             options.request.pairs.size(), options.request.sample, options.outputs.csv,
                             options.outputs.markdown)
              << std::endl;
}

}  // namespace

void add_report_commands(CLI::App& app) {
    CLI::App* report = app.add_subcommand("report", "write comparison reports")->require_subcommand(1);

    // Shift of each arc between two policies
    auto options = std::make_shared<ShiftOptions>();
    CLI::App* shifts = report->add_subcommand("shifts", "timing and pin capacitance shift between netlist policies");
    shifts->add_option("--cells", options->request.cells, "the twin table, whose sample's twins are compared")
        ->capture_default_str();
    shifts->add_option("--sample", options->request.sample,
                       "the sample whose twins are compared: ci reads [ci] twins and full reads [full] twins")
        ->check(CLI::IsMember({"ci", "full"}))
        ->capture_default_str();
    shifts->add_option("--corner", options->request.corner, "corner name, as in the [[corner]] table")->required();
    shifts->add_option("--cell-lib", options->request.cell_lib,
                       "the Liberty of each cell, with {lib}, {policy}, {cell} and {corner}")
        ->required();
    shifts->add_option("--pair", options->pairs,
                       "a pair FIRST:SECOND to compare (repeat for each); by default grounded:coupled, "
                       "reduced:coupled and coupled:plain");
    shifts->add_option("--lib", options->request.libraries, "a library column of the twin table (repeat for each)")
        ->capture_default_str();
    shifts->add_option("--csv", options->outputs.csv, "CSV of every figure")->required();
    shifts->add_option("--markdown", options->outputs.markdown, "short Markdown summary")->required();
    shifts->add_option("--run", options->outputs.run, "the run behind the report, with its commit")->required();
    shifts->callback([options] { run_shifts(*options); });
}

}  // namespace fsig
