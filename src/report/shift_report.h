// Policy shift report files
#pragma once

#include <string>
#include <vector>

#include "liberty/model.h"
#include "report/shifts.h"

namespace fsig {

// One row of the [[twin]] table
struct Twin {
    std::string function;
    std::string hd;
    std::string hdll;
    std::string substitute;

    const std::string& cell(const std::string& library) const;
};

// The twins that [SAMPLE] twins names, in its order (ci or full)
std::vector<Twin> read_twins(const std::string& cells_path, const std::string& sample);

// The twins that [ci] twins names, in its order
std::vector<Twin> read_ci_twins(const std::string& cells_path);

struct ShiftRequest {
    std::string cells = "cells.toml";
    std::string sample = "ci";               // the table of cells.toml whose twins are compared
    std::string corner;
    std::string cell_lib;                    // with {lib}, {policy}, {cell} and {corner}
    std::vector<PolicyPair> pairs = default_policy_pairs();
    std::vector<std::string> libraries{"hd", "hdll"};
};

std::string cell_lib_path(const std::string& pattern, const std::string& library, const std::string& policy,
                          const std::string& cell, const std::string& corner);

// Every Liberty file that the request reads, in report order
std::vector<std::string> shift_input_files(const ShiftRequest& request, const std::vector<Twin>& twins);

// The one cell of a file that fsig char wrote at the corner
Cell read_policy_cell(const std::string& path, const std::string& cell, const std::string& corner);

// Every figure of every library, twin and pair. Fails naming every missing file before reading any.
std::vector<ShiftFigure> collect_shifts(const ShiftRequest& request, const std::vector<Twin>& twins);

// What the Markdown summary says about its own run
struct ReportStamp {
    std::string run;
    std::string command;
    std::string date;
    std::string corner;
    std::string sample = "ci";
    std::string csv;
    std::vector<PolicyPair> pairs;
    std::vector<Twin> twins;
};

std::string shifts_csv(const std::vector<ShiftFigure>& figures);
std::string shifts_markdown(const std::vector<ShiftFigure>& figures, const ReportStamp& stamp);

// Writes to a temporary name beside the path and renames it into place
void write_report_file(const std::string& path, const std::string& text);

struct ShiftOutputs {
    std::string csv;
    std::string markdown;
    std::string run;
    std::string command;
    std::string date;
};

// Reads every input and writes both files, refusing an output that is an input or the other
// output. Returns the count of figures.
std::size_t write_shift_report(const ShiftRequest& request, const ShiftOutputs& outputs);

}  // namespace fsig
