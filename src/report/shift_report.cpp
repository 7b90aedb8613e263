// Policy shift report files
#include "report/shift_report.h"

#include <fmt/format.h>

#include <algorithm>
#include <cstddef>
#include <filesystem>
#include <map>
#include <stdexcept>


#include "char/corner.h"
#include "char/toml_file.h"
#include "char/deck.h"
#include "common/output_path.h"
#include "common/text_file.h"
#include "liberty/header.h"
#include "liberty/model_reader.h"
#include "liberty/reader.h"

namespace fsig {

namespace fs = std::filesystem;

namespace {

std::string replace_field(std::string pattern, const std::string& field, const std::string& value) {
    for (auto at = pattern.find(field); at != std::string::npos; at = pattern.find(field, at + value.size()))
        pattern.replace(at, field.size(), value);
    return pattern;
}

// Put the path in front of a message that does not start with it
std::runtime_error with_path(const std::string& path, const std::exception& error) {
    const std::string message = error.what();
    if (message.rfind(path, 0) == 0) return std::runtime_error(message);
    return std::runtime_error(path + ": " + message);
}

std::string csv_field(const std::string& text) {
    if (text.find_first_of(",\"\n") == std::string::npos) return text;
    return "\"" + replace_field(text, "\"", "\"\"") + "\"";
}

std::string optional_number(const std::optional<double>& value) {
    return value ? fmt::format("{:.9g}", *value) : std::string();
}

std::string signed_figure(double value) {
    return fmt::format("{:+.2f}", value);
}

// Escape the bar of a Liberty or, which would otherwise split a table cell
std::string markdown_cell(const std::string& text) {
    return replace_field(text, "|", "\\|");
}

std::string short_sense(const std::string& sense) {
    if (sense == "positive_unate") return "positive";
    if (sense == "negative_unate") return "negative";
    return sense;
}

}  // namespace

const std::string& Twin::cell(const std::string& library) const {
    if (library == "hd") return hd;
    if (library == "hdll") return hdll;
    throw std::runtime_error("library " + library + " is not a column of the twin table (hd, hdll)");
}

std::vector<Twin> read_twins(const std::string& cells_path, const std::string& sample) {
    if (sample != "ci" && sample != "full")
        throw std::runtime_error("the sample is ci or full, not '" + sample + "'");
    toml::table table = read_toml_file(cells_path, "twin table");

    // Read every row of the twin table
    const auto* rows = table["twin"].as_array();
    if (!rows) throw std::runtime_error(cells_path + " has no [[twin]] table");
    std::vector<Twin> every;
    for (const auto& item : *rows) {
        const auto* row = item.as_table();
        if (!row) throw std::runtime_error(cells_path + ": a [[twin]] entry is not a table");
        Twin twin;
        twin.function = (*row)["function"].value_or(std::string());
        twin.hd = (*row)["hd"].value_or(std::string());
        twin.hdll = (*row)["hdll"].value_or(std::string());
        twin.substitute = (*row)["substitute"].value_or(std::string());
        if (twin.function.empty() || twin.hd.empty() || twin.hdll.empty())
            throw std::runtime_error(cells_path + ": every [[twin]] needs function, hd and hdll");
        every.push_back(twin);
    }

    // Keep the ones that the sample names
    const auto* names = table[sample]["twins"].as_array();
    if (!names || names->empty())
        throw std::runtime_error(fmt::format("{} names no twin in [{}] twins", cells_path, sample));
    std::vector<Twin> chosen;
    for (const auto& item : *names) {
        const auto name = item.value<std::string>();
        if (!name) throw std::runtime_error(fmt::format("{}: [{}] twins must hold function names", cells_path, sample));
        auto found = std::find_if(every.begin(), every.end(), [&](const Twin& twin) { return twin.function == *name; });
        if (found == every.end())
            throw std::runtime_error(fmt::format("{}: [{}] names twin {}, which no [[twin]] row holds", cells_path,
                                                 sample, *name));
        if (std::any_of(chosen.begin(), chosen.end(), [&](const Twin& twin) { return twin.function == *name; }))
            throw std::runtime_error(fmt::format("{}: [{}] names twin {} twice", cells_path, sample, *name));
        chosen.push_back(*found);
    }
    return chosen;
}

std::vector<Twin> read_ci_twins(const std::string& cells_path) {
    return read_twins(cells_path, "ci");
}

std::string cell_lib_path(const std::string& pattern, const std::string& library, const std::string& policy,
                          const std::string& cell, const std::string& corner) {
    if (pattern.find("{policy}") == std::string::npos || pattern.find("{cell}") == std::string::npos)
        throw std::runtime_error("the cell Liberty pattern " + pattern + " needs {policy} and {cell}");
    std::string path = replace_field(pattern, "{lib}", library);
    path = replace_field(path, "{policy}", policy);
    path = replace_field(path, "{cell}", cell);
    path = replace_field(path, "{corner}", corner);
    const auto left = path.find('{');
    if (left != std::string::npos)
        throw std::runtime_error("the cell Liberty pattern " + pattern + " has an unknown field at " +
                                 path.substr(left) + "; the fields are {lib}, {policy}, {cell} and {corner}");
    return path;
}

std::vector<std::string> shift_input_files(const ShiftRequest& request, const std::vector<Twin>& twins) {
    std::vector<std::string> policies;
    for (const PolicyPair& pair : request.pairs)
        for (const std::string& policy : {pair.first, pair.second})
            if (std::find(policies.begin(), policies.end(), policy) == policies.end()) policies.push_back(policy);

    std::vector<std::string> files;
    for (const std::string& library : request.libraries)
        for (const Twin& twin : twins)
            for (const std::string& policy : policies)
                files.push_back(cell_lib_path(request.cell_lib, library, policy, twin.cell(library), request.corner));
    return files;
}

Cell read_policy_cell(const std::string& path, const std::string& cell, const std::string& corner) {
    try {
        const LibertyFile file = read_liberty(path);

        // Check the corner and units of the header
        const LibraryHeader header = read_header(file);
        if (header.default_operating_conditions != corner)
            throw std::runtime_error("its default_operating_conditions is " + header.default_operating_conditions +
                                     ", not " + corner);
        check_written_units(header);

        std::vector<Cell> cells = read_cells(file);
        if (cells.size() != 1 || cells.front().name != cell)
            throw std::runtime_error(fmt::format("it holds {} cells and must hold exactly {}", cells.size(), cell));
        return cells.front();
    } catch (const std::exception& error) {
        throw with_path(path, error);
    }
}

std::vector<ShiftFigure> collect_shifts(const ShiftRequest& request, const std::vector<Twin>& twins) {
    if (request.pairs.empty()) throw std::runtime_error("no policy pair to compare");
    if (request.libraries.empty()) throw std::runtime_error("no library to compare");
    read_corner(request.cells, request.corner);

    // Name every missing file at once
    std::string missing;
    for (const std::string& path : shift_input_files(request, twins))
        if (!fs::is_regular_file(path)) missing += "\n  " + path;
    if (!missing.empty()) throw std::runtime_error("cell Liberty files are missing:" + missing);

    std::vector<ShiftFigure> figures;
    for (const std::string& library : request.libraries)
        for (const Twin& twin : twins) {
            const std::string& cell = twin.cell(library);
            for (const PolicyPair& pair : request.pairs) {
                ShiftContext context;
                context.library = library;
                context.corner = request.corner;
                context.pair = pair;
                context.first_path = cell_lib_path(request.cell_lib, library, pair.first, cell, request.corner);
                context.second_path = cell_lib_path(request.cell_lib, library, pair.second, cell, request.corner);
                const Cell first = read_policy_cell(context.first_path, cell, request.corner);
                const Cell second = read_policy_cell(context.second_path, cell, request.corner);
                for (ShiftFigure& figure : compare_cells(first, second, context)) figures.push_back(figure);
            }
        }
    return figures;
}

std::string shifts_csv(const std::vector<ShiftFigure>& figures) {
    std::string text =
        "library,cell,corner,first,second,kind,pin,related_pin,timing_sense,when,quantity,sigma_type,statistic,shift,"
        "unit,percent,slew_ns,load_pf,first_value,second_value\n";
    for (const ShiftFigure& figure : figures) {
        const std::string unit = figure.kind == "capacitance" ? "fF" : "ps";
        const std::vector<std::string> fields{
            figure.library, figure.cell, figure.corner, figure.first, figure.second, figure.kind, figure.pin,
            figure.related_pin, figure.timing_sense, figure.when, figure.quantity, figure.sigma_type, figure.statistic,
            fmt::format("{:.6g}", figure.shift), unit, fmt::format("{:.6g}", figure.percent),
            optional_number(figure.slew), optional_number(figure.load), optional_number(figure.first_value),
            optional_number(figure.second_value)};
        for (std::size_t k = 0; k < fields.size(); ++k) text += (k ? "," : "") + csv_field(fields[k]);
        text += "\n";
    }
    return text;
}

std::string shifts_markdown(const std::vector<ShiftFigure>& figures, const ReportStamp& stamp) {
    std::string pairs;
    for (std::size_t k = 0; k < stamp.pairs.size(); ++k)
        pairs += (k == 0 ? "" : k + 1 == stamp.pairs.size() ? " and " : ", ") + stamp.pairs[k].first + " against " +
                 stamp.pairs[k].second;

    std::string text = fmt::format("# Policy shifts at {}\n\n", stamp.corner);
    text += "Run: " + stamp.run + "\n\n";
    text += "Command: `" + stamp.command + "`\n\n";
    text += "Date: " + stamp.date + "\n\n";
    text += fmt::format(
        "This table is generated by `fsig report shifts` from the cell libraries that `fsig char` wrote. It compares "
        "{}. A shift is the first policy's value minus the second's at equal input slew and external load, in ps or "
        "fF and in percent of the second policy's value. The median is taken over every point of a table, and the "
        "worst is the point of largest absolute shift, with its sign. The grounded and coupled netlists are not "
        "equivalent, because grounding removes the transfer through coupling capacitance, so every row is a "
        "measured shift and not a pass or a fail. The transition tables and every worst point are in `{}`.\n",
        pairs, stamp.csv);
    text += fmt::format("\nThe compared cells are the twins of the {} sample in the twin table.\n", stamp.sample);
    for (const Twin& twin : stamp.twins)
        if (!twin.substitute.empty())
            text += fmt::format("\nThe {} twin uses the substitute {}.\n", twin.function, twin.substitute);

    // Gather the delay and capacitance figures by row, with one column group per pair
    struct Row {
        std::string label;
        std::map<std::string, std::string> cells;
    };
    std::vector<Row> delay_rows, sigma_rows, capacitance_rows;
    bool has_sigma = false;
    auto row_for = [](std::vector<Row>& rows, const std::string& label) -> Row& {
        for (Row& row : rows)
            if (row.label == label) return row;
        rows.push_back({label, {}});
        return rows.back();
    };
    for (std::size_t k = 0; k < figures.size(); ++k) {
        const ShiftFigure& figure = figures[k];
        const std::string pair = figure.first + ":" + figure.second;
        if (figure.kind == "sigma") has_sigma = true;
        const bool delay_table = figure.quantity == "cell_rise" || figure.quantity == "cell_fall";
        if ((figure.kind == "delay" || (figure.kind == "sigma" && delay_table)) && figure.statistic == "median") {
            if (k + 1 >= figures.size() || figures[k + 1].statistic != "worst")
                throw std::logic_error("a median figure must be followed by its worst figure");
            const ShiftFigure& worst = figures[k + 1];
            std::string label = fmt::format("{} | {} | {} to {} ({}{}) | {}", figure.library, figure.cell,
                                            figure.related_pin, figure.pin, short_sense(figure.timing_sense),
                                            figure.when.empty() ? "" : ", when " + markdown_cell(figure.when),
                                            figure.quantity);
            if (figure.kind == "sigma") label += " | " + figure.sigma_type;
            row_for(figure.kind == "sigma" ? sigma_rows : delay_rows, label).cells[pair] =
                fmt::format("{} ({}%) | {}", signed_figure(figure.shift), signed_figure(figure.percent),
                            signed_figure(worst.shift));
        }
        if (figure.quantity == "rise_capacitance" || figure.quantity == "fall_capacitance") {
            const std::string label = fmt::format("{} | {} | {} | {}", figure.library, figure.cell, figure.pin,
                                                  figure.quantity == "rise_capacitance" ? "rise" : "fall");
            row_for(capacitance_rows, label).cells[pair] =
                fmt::format("{:+.4f} ({}%)", figure.shift, signed_figure(figure.percent));
        }
    }

    // Write one table with a column group per pair
    auto write_table = [&stamp, &text](const std::string& head, const std::string& group, int width,
                                       const std::vector<Row>& rows) {
        const auto label_columns = std::count(head.begin(), head.end(), '|') - 1;
        std::string rule = "|";
        for (std::ptrdiff_t column = 0; column < label_columns; ++column) rule += "---|";
        text += "\n" + head;
        for (const PolicyPair& pair : stamp.pairs) {
            text += fmt::format(" {}{} |", pair.label(), group);
            for (int column = 0; column < width; ++column) rule += "---|";
        }
        text += "\n" + rule + "\n";
        for (const Row& row : rows) {
            text += "| " + row.label + " |";
            for (const PolicyPair& pair : stamp.pairs) {
                auto found = row.cells.find(pair.label());
                text += " " + (found != row.cells.end() ? found->second : std::string(width - 1, '|')) + " |";
            }
            text += "\n";
        }
    };
    write_table("| Library | Cell | Arc | Table |", " median, ps (%) | worst, ps", 2, delay_rows);
    write_table("| Library | Cell | Pin | Capacitance |", ", fF (%)", 1, capacitance_rows);

    // Write the sigma part, or say that there is none
    text += "\n## Sigma\n\n";
    if (!has_sigma) {
        text += "No sigma: the compared libraries carry no LVF.\n";
        return text;
    }
    text += "The early and late LVF sigma of each delay table is compared on the sigma grid of the first policy, in "
            "ps and in percent of the second policy's sigma, with the median and worst taken as for the delay "
            "tables. Only arcs with sigma in both policies are listed, because a sigma table that one policy "
            "carries and the other lacks stops the report. The transition sigma is in the CSV.\n";
    write_table("| Library | Cell | Arc | Table | Sigma |", " median, ps (%) | worst, ps", 2, sigma_rows);
    return text;
}

void write_report_file(const std::string& path, const std::string& text) {
    const fs::path target(path);
    if (target.has_parent_path()) fs::create_directories(target.parent_path());
    replace_text_file(target, text);
}

std::size_t write_shift_report(const ShiftRequest& request, const ShiftOutputs& outputs) {
    if (outputs.run.empty()) throw std::runtime_error("the run behind the report must be named (command, commit)");
    const std::vector<Twin> twins = read_twins(request.cells, request.sample);

    // Refuse outputs that are inputs or each other
    std::vector<std::string> inputs{request.cells};
    for (const std::string& path : shift_input_files(request, twins))
        if (fs::exists(path)) inputs.push_back(path);
    check_output_path(outputs.csv, inputs);
    check_output_path(outputs.markdown, inputs);
    if (fs::weakly_canonical(outputs.csv) == fs::weakly_canonical(outputs.markdown))
        throw std::runtime_error("the CSV and the Markdown summary are both " + outputs.markdown);

    const std::vector<ShiftFigure> figures = collect_shifts(request, twins);

    // Format both before writing either
    ReportStamp stamp;
    stamp.run = outputs.run;
    stamp.command = outputs.command;
    stamp.date = outputs.date;
    stamp.corner = request.corner;
    stamp.sample = request.sample;
    stamp.csv = outputs.csv;
    stamp.pairs = request.pairs;
    stamp.twins = twins;
    const std::string markdown = shifts_markdown(figures, stamp);
    write_report_file(outputs.csv, shifts_csv(figures));
    write_report_file(outputs.markdown, markdown);
    return figures.size();
}

}  // namespace fsig
