// Library merge and header check
#include "liberty/merge.h"

#include <filesystem>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

#include "common/output_path.h"
#include "liberty/model_reader.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fsig {

namespace {

std::string describe(const HeaderDifference& difference, const std::string& first, const std::string& second) {
    return fmt::format("{}: {} in {}, {} in {}", difference.field, difference.first, first, difference.second, second);
}

}  // namespace

void merge_libraries(const std::string& header_path, const std::string& name, const std::string& output,
                     const std::vector<std::string>& inputs) {
    if (inputs.empty())
        throw std::runtime_error("merge needs at least one cell library");
    std::vector<std::string> every_input = inputs;
    every_input.push_back(header_path);
    check_output_path(output, every_input);

    LibraryHeader header = read_header_file(header_path);
    LibraryHeader first_header;
    std::vector<Cell> cells;
    std::map<std::string, std::string> origin;

    for (std::size_t index = 0; index < inputs.size(); ++index) {
        const std::string& input = inputs[index];
        LibertyFile file = read_liberty(input);
        LibraryHeader input_header = read_header(file);

        // Compare with the first input, then with the kit header
        if (index == 0) {
            first_header = input_header;
        } else {
            std::vector<HeaderDifference> differences =
                compare_headers(first_header, input_header, header_fields::all);
            if (!differences.empty())
                throw std::runtime_error(fmt::format("{}: header differs from {} ({})", input, inputs.front(),
                                                     describe(differences.front(), inputs.front(), input)));
        }
        std::vector<HeaderDifference> differences = compare_headers(header, input_header, header_fields::all);
        if (!differences.empty())
            throw std::runtime_error(fmt::format("{}: header differs from {} ({})", input, header_path,
                                                 describe(differences.front(), header_path, input)));

        std::vector<Cell> input_cells = read_cells(file);
        if (input_cells.empty())
            throw std::runtime_error(fmt::format("{}: holds no cell", input));
        for (Cell& cell : input_cells) {
            auto [found, added] = origin.emplace(cell.name, input);
            if (!added)
                throw std::runtime_error(fmt::format("cell {} is in both {} and {}", cell.name, found->second, input));
            cells.push_back(std::move(cell));
        }
    }

    write_library(output, name, header, cells,
                  fmt::format("Merged by fsig merge of fringe-sigma from {} cell files", inputs.size()));
}

HeaderCheck check_headers(const LibraryHeader& hd, const LibraryHeader& hdll,
                          const std::vector<std::pair<std::string, LibraryHeader>>& written) {
    using namespace header_fields;
    HeaderCheck check;

    for (const HeaderDifference& difference : compare_headers(hd, hdll, derate | driver | voltage_map))
        check.kit_differences.push_back(describe(difference, "hd", "hdll"));
    for (const HeaderDifference& difference :
         compare_headers(hd, hdll, thresholds | units | nom | operating_conditions))
        check.mismatches.push_back(describe(difference, "hd", "hdll"));

    if (written.empty()) check.mismatches.push_back("no written library was given to compare with hd");
    for (const auto& [path, header] : written)
        for (const HeaderDifference& difference : compare_headers(hd, header, all))
            check.mismatches.push_back(describe(difference, "hd", path));
    return check;
}

}  // namespace fsig
