// fsig liberty commands
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "app/commands.h"
#include "char/montecarlo.h"
#include "liberty/header.h"
#include "liberty/merge.h"

namespace fsig {

namespace {

struct MergeOptions {
    std::string header_from;
    std::string name;
    std::string output;
    std::string commit = "unknown";
    std::string cells;
    std::vector<std::string> inputs;
};

struct HeaderCheckOptions {
    std::string hd;
    std::string hdll;
    std::vector<std::string> written;
};

void run_merge(const MergeOptions& options) {
    MergeRecord record;
    record.commit = options.commit;
    if (!options.cells.empty()) {
        const MonteCarloPlan plan = read_montecarlo_plan(options.cells);
        record.seed = plan.seed;
        record.samples = plan.samples;
    }
    merge_libraries(options.header_from, options.name, options.output, options.inputs, record);
    std::cout << fmt::format("merged {} libraries into {}\n", options.inputs.size(), options.output);
}

void run_header_check(const HeaderCheckOptions& options) {
    LibraryHeader hd = read_header_file(options.hd);
    LibraryHeader hdll = read_header_file(options.hdll);
    std::vector<std::pair<std::string, LibraryHeader>> written;
    for (const std::string& path : options.written)
        written.emplace_back(path, read_header_file(path));

    HeaderCheck check = check_headers(hd, hdll, written);
    for (const std::string& line : check.kit_differences)
        std::cout << "kit difference: " << line << "\n";
    for (const std::string& line : check.mismatches)
        std::cout << "mismatch: " << line << "\n";
    if (!check.passed())
        throw std::runtime_error(fmt::format("header check failed with {} mismatches", check.mismatches.size()));
    std::cout << fmt::format("header check passed: hd and hdll agree on the shared fields, {} written headers equal hd\n",
                             written.size());
}

}  // namespace

void add_liberty_commands(CLI::App& app) {
    auto merge = std::make_shared<MergeOptions>();
    CLI::App* merge_command = app.add_subcommand("merge", "merge per-cell libraries under the hd kit header");
    merge_command->add_option("--header-from", merge->header_from, "kit Liberty whose header is written")
        ->required();
    merge_command->add_option("--name", merge->name, "name of the merged library")->required();
    merge_command->add_option("-o,--output", merge->output, "merged Liberty file")->required();
    merge_command->add_option("--commit", merge->commit, "commit that the header comment names, unknown outside git")
        ->capture_default_str();
    merge_command->add_option("--cells", merge->cells,
                              "twin table whose [montecarlo] seed and sample count every cell with LVF must match");
    merge_command->add_option("cell-files", merge->inputs, "per-cell Liberty files")->required();
    merge_command->callback([merge] { run_merge(*merge); });

    auto check = std::make_shared<HeaderCheckOptions>();
    CLI::App* check_command = app.add_subcommand("header-check", "compare Liberty headers with the hd kit");
    check_command->add_option("--hd", check->hd, "hd kit Liberty (plain text)")->required();
    check_command->add_option("--hdll", check->hdll, "hdll kit Liberty (plain text)")->required();
    check_command->add_option("--written", check->written, "written Liberty files")->required();
    check_command->callback([check] { run_header_check(*check); });
}

}  // namespace fsig
