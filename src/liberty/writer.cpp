// Liberty writer
#include "liberty/writer.h"

#include "common/text_file.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>

namespace fsig {

namespace {

const std::map<std::string, std::string> pg_types = {
    {"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};

std::string number(double value) {
    if (!std::isfinite(value))
        throw std::runtime_error(fmt::format("cannot write the non-finite number {}", value));
    return fmt::format("{:.10g}", value);
}

std::string number_list(const std::vector<double>& values) {
    std::string text;
    for (double value : values) {
        if (!text.empty())
            text += ", ";
        text += number(value);
    }
    return text;
}

std::string template_name(const Table& table) {
    return fmt::format("fsig_delay_{}x{}", table.index_1.size(), table.index_2.size());
}

std::string placeholder_index(std::size_t size) {
    std::string text;
    for (std::size_t index = 1; index <= size; ++index)
        text += (index == 1 ? "" : ", ") + std::to_string(index);
    return text;
}

void check_axis(const std::vector<double>& axis, const std::string& where, const char* name) {
    if (axis.empty())
        throw std::runtime_error(fmt::format("{}: {} is empty", where, name));
    for (std::size_t index = 0; index < axis.size(); ++index) {
        if (!std::isfinite(axis[index]))
            throw std::runtime_error(fmt::format("{}: {} holds a non-finite value", where, name));
        if (index > 0 && !(axis[index] > axis[index - 1]))
            throw std::runtime_error(fmt::format("{}: {} is not strictly increasing at entry {}", where, name,
                                                 index + 1));
    }
}

bool is_scalar(const Table& table) {
    return table.index_1.empty() && table.index_2.empty();
}

void check_table(const Table& table, const std::string& where) {
    if (is_scalar(table)) {
        if (table.values.size() != 1 || table.values.front().size() != 1)
            throw std::runtime_error(where + ": a table without axes must hold exactly one value");
        number(table.values.front().front());
        return;
    }
    check_axis(table.index_1, where, "index_1");
    check_axis(table.index_2, where, "index_2");
    if (table.values.size() != table.index_1.size())
        throw std::runtime_error(fmt::format("{}: {} rows for {} slews", where, table.values.size(),
                                             table.index_1.size()));
    for (const std::vector<double>& row : table.values)
        if (row.size() != table.index_2.size())
            throw std::runtime_error(fmt::format("{}: a row has {} values for {} loads", where, row.size(),
                                                 table.index_2.size()));
}

std::vector<std::pair<const char*, const std::optional<Table>*>> tables_of(const TimingGroup& timing) {
    return {{"cell_rise", &timing.cell_rise},
            {"cell_fall", &timing.cell_fall},
            {"rise_transition", &timing.rise_transition},
            {"fall_transition", &timing.fall_transition}};
}

class LibraryWriter {
public:
    LibraryWriter(const LibraryHeader& header, const std::vector<Cell>& cells) : header_(header), cells_(cells) {}

    std::string write(const std::string& name) {
        check_cells();
        line(0, fmt::format("library (\"{}\") {{", name));
        write_header();
        write_templates();
        for (const Cell& cell : cells_)
            write_cell(cell);
        line(0, "}");
        return out_;
    }

private:
    void line(int depth, const std::string& text) {
        out_.append(static_cast<std::size_t>(depth) * 4, ' ');
        out_ += text;
        out_ += '\n';
    }

    void simple(int depth, const std::string& name, const std::string& value) {
        line(depth, fmt::format("{} : {};", name, value));
    }

    void quoted(int depth, const std::string& name, const std::string& value) {
        line(depth, fmt::format("{} : \"{}\";", name, value));
    }

    void check_cells() {
        std::set<std::string> names;
        std::set<std::string> mapped;
        for (const auto& entry : header_.voltage_map)
            mapped.insert(entry.first);

        for (const Cell& cell : cells_) {
            if (cell.name.empty())
                throw std::runtime_error("cannot write a cell without a name");
            if (!names.insert(cell.name).second)
                throw std::runtime_error(fmt::format("cell {} is given twice", cell.name));
            if (!(cell.area > 0.0) || !std::isfinite(cell.area))
                throw std::runtime_error(fmt::format("cell {} has area {}", cell.name, cell.area));
            for (const std::string& pg_pin : cell.pg_pins) {
                if (!pg_types.count(pg_pin))
                    throw std::runtime_error(fmt::format("cell {}: pg_pin {} has no known pg_type", cell.name, pg_pin));
                if (!mapped.count(pg_pin))
                    throw std::runtime_error(fmt::format("cell {}: pg_pin {} is not in the voltage_map", cell.name,
                                                         pg_pin));
            }
            for (const Pin& pin : cell.pins)
                check_pin(cell, pin);
        }
    }

    // Limit every pin to the smallest slew range that a written cell covers
    std::optional<double> default_max_transition() const {
        std::optional<double> least;
        for (const Cell& cell : cells_)
            for (const Pin& pin : cell.pins)
                if (pin.max_transition && (!least || *pin.max_transition < *least))
                    least = pin.max_transition;
        return least;
    }

    void check_pin(const Cell& cell, const Pin& pin) {
        if (pin.name.empty())
            throw std::runtime_error(fmt::format("cell {} has a pin without a name", cell.name));
        if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout")
            throw std::runtime_error(fmt::format("cell {} pin {} has direction '{}'", cell.name, pin.name,
                                                 pin.direction));
        if (pin.max_transition && !(*pin.max_transition > 0.0 && std::isfinite(*pin.max_transition)))
            throw std::runtime_error(fmt::format("cell {} pin {} has max_transition {}", cell.name, pin.name,
                                                 *pin.max_transition));

        std::set<std::tuple<std::string, std::string, std::string, std::string>> arcs;
        for (const TimingGroup& timing : pin.timing) {
            std::string where = fmt::format("cell {} pin {} timing from {}", cell.name, pin.name, timing.related_pin);
            if (timing.related_pin.empty())
                throw std::runtime_error(fmt::format("cell {} pin {} has a timing group without related_pin",
                                                     cell.name, pin.name));

            // Refuse a condition without its SDF form, and two groups that STA cannot tell apart
            if (timing.when.empty() != timing.sdf_cond.empty())
                throw std::runtime_error(where + " needs when and sdf_cond together");
            if (!arcs.insert({timing.related_pin, timing.timing_sense, timing.timing_type, timing.when}).second)
                throw std::runtime_error(fmt::format("{} is given twice for sense '{}' and when '{}'", where,
                                                     timing.timing_sense, timing.when));
            bool any = false;
            for (const auto& [kind, table] : tables_of(timing)) {
                if (!table->has_value())
                    continue;
                check_table(**table, where + " " + kind);
                if (!is_scalar(**table))
                    sizes_.insert({(*table)->index_1.size(), (*table)->index_2.size()});
                any = true;
            }
            if (!any)
                throw std::runtime_error(where + " has no table");

            check_sigma(timing, where);

            // Refuse a delay without its transition, which OpenSTA reports as missing
            if (timing.cell_rise.has_value() != timing.rise_transition.has_value())
                throw std::runtime_error(where + " needs cell_rise and rise_transition together");
            if (timing.cell_fall.has_value() != timing.fall_transition.has_value())
                throw std::runtime_error(where + " needs cell_fall and fall_transition together");
        }
    }

    // Require early and late of every table kind that has sigma, each on an axis grid of its own, never negative
    void check_sigma(const TimingGroup& timing, const std::string& where) {
        std::set<std::pair<std::string, std::string>> seen;
        for (const SigmaTable& sigma : timing.sigma) {
            const std::string name = fmt::format("{} ocv_sigma_{} {}", where, sigma.kind, sigma.sigma_type);
            if (sigma.sigma_type != "early" && sigma.sigma_type != "late")
                throw std::runtime_error(name + ": sigma_type must be early or late");
            const auto tables = tables_of(timing);
            const auto nominal = std::find_if(tables.begin(), tables.end(),
                                              [&](const auto& entry) { return sigma.kind == entry.first; });
            if (nominal == tables.end())
                throw std::runtime_error(name + ": no such table kind");
            if (!nominal->second->has_value())
                throw std::runtime_error(name + ": the group has no nominal " + sigma.kind + " table");
            if (!seen.insert({sigma.kind, sigma.sigma_type}).second)
                throw std::runtime_error(name + " is given twice");
            if (is_scalar(sigma.table))
                throw std::runtime_error(name + " needs index_1 and index_2");
            check_table(sigma.table, name);
            for (const auto& row : sigma.table.values)
                for (double value : row)
                    if (!(value >= 0.0))
                        throw std::runtime_error(fmt::format("{} holds {}, and a sigma cannot be negative", name,
                                                             value));
            sizes_.insert({sigma.table.index_1.size(), sigma.table.index_2.size()});
        }
        for (const auto& [kind, type] : seen)
            if (!seen.count({kind, type == "early" ? "late" : "early"}))
                throw std::runtime_error(fmt::format("{} ocv_sigma_{} has {} sigma without {}", where, kind, type,
                                                     type == "early" ? "late" : "early"));
    }

    void write_header() {
        if (header_.driver_model)
            line(1, "define (driver_model, library, string);");
        line(1, "technology (cmos);");
        quoted(1, "delay_model", "table_lookup");

        quoted(1, "time_unit", header_.time_unit);
        quoted(1, "voltage_unit", header_.voltage_unit);
        quoted(1, "current_unit", header_.current_unit);
        quoted(1, "pulling_resistance_unit", header_.pulling_resistance_unit);
        quoted(1, "leakage_power_unit", header_.leakage_power_unit);
        line(1, fmt::format("capacitive_load_unit ({}, \"{}\");", number(header_.capacitive_load_scale),
                            header_.capacitive_load_unit));

        simple(1, "input_threshold_pct_rise", number(header_.input_threshold_pct_rise));
        simple(1, "input_threshold_pct_fall", number(header_.input_threshold_pct_fall));
        simple(1, "output_threshold_pct_rise", number(header_.output_threshold_pct_rise));
        simple(1, "output_threshold_pct_fall", number(header_.output_threshold_pct_fall));
        simple(1, "slew_lower_threshold_pct_rise", number(header_.slew_lower_threshold_pct_rise));
        simple(1, "slew_lower_threshold_pct_fall", number(header_.slew_lower_threshold_pct_fall));
        simple(1, "slew_upper_threshold_pct_rise", number(header_.slew_upper_threshold_pct_rise));
        simple(1, "slew_upper_threshold_pct_fall", number(header_.slew_upper_threshold_pct_fall));
        simple(1, "slew_derate_from_library", number(header_.slew_derate_from_library));

        simple(1, "nom_process", number(header_.nom_process));
        simple(1, "nom_temperature", number(header_.nom_temperature));
        simple(1, "nom_voltage", number(header_.nom_voltage));
        for (const OperatingConditions& conditions : header_.operating_conditions) {
            line(1, fmt::format("operating_conditions (\"{}\") {{", conditions.name));
            simple(2, "process", number(conditions.process));
            simple(2, "temperature", number(conditions.temperature));
            simple(2, "voltage", number(conditions.voltage));
            quoted(2, "tree_type", conditions.tree_type);
            line(1, "}");
        }
        quoted(1, "default_operating_conditions", header_.default_operating_conditions);
        if (const std::optional<double> limit = default_max_transition())
            simple(1, "default_max_transition", number(*limit));

        for (const auto& [supply, voltage] : header_.voltage_map)
            line(1, fmt::format("voltage_map (\"{}\", {});", supply, number(voltage)));

        if (header_.driver_model)
            quoted(1, "driver_model", *header_.driver_model);
        if (header_.driver_waveform)
            write_driver_waveform(*header_.driver_waveform);
    }

    void write_driver_waveform(const DriverWaveform& waveform) {
        line(1, fmt::format("lu_table_template (\"{}\") {{", waveform.template_name));
        quoted(2, "variable_1", "input_net_transition");
        quoted(2, "variable_2", "normalized_voltage");
        line(2, fmt::format("index_1 (\"{}\");", placeholder_index(waveform.index_1.size())));
        line(2, fmt::format("index_2 (\"{}\");", placeholder_index(waveform.index_2.size())));
        line(1, "}");

        line(1, fmt::format("normalized_driver_waveform (\"{}\") {{", waveform.template_name));
        quoted(2, "driver_waveform_name", waveform.name);
        line(2, fmt::format("index_1 (\"{}\");", number_list(waveform.index_1)));
        line(2, fmt::format("index_2 (\"{}\");", number_list(waveform.index_2)));
        write_values(2, waveform.values);
        line(1, "}");
    }

    void write_templates() {
        for (const auto& [rows, columns] : sizes_) {
            line(1, fmt::format("lu_table_template (\"fsig_delay_{}x{}\") {{", rows, columns));
            quoted(2, "variable_1", "input_net_transition");
            quoted(2, "variable_2", "total_output_net_capacitance");
            line(2, fmt::format("index_1 (\"{}\");", placeholder_index(rows)));
            line(2, fmt::format("index_2 (\"{}\");", placeholder_index(columns)));
            line(1, "}");
        }
    }

    void write_values(int depth, const std::vector<std::vector<double>>& values) {
        if (values.size() == 1) {
            line(depth, fmt::format("values (\"{}\");", number_list(values.front())));
            return;
        }
        for (std::size_t row = 0; row < values.size(); ++row) {
            std::string text = fmt::format("\"{}\"", number_list(values[row]));
            if (row == 0)
                line(depth, "values (" + text + ", \\");
            else if (row + 1 < values.size())
                line(depth + 1, text + ", \\");
            else
                line(depth + 1, text + ");");
        }
    }

    void write_cell(const Cell& cell) {
        line(1, fmt::format("cell (\"{}\") {{", cell.name));
        simple(2, "area", number(cell.area));

        // Name the library's driver waveform, which a named waveform needs to apply
        if (header_.driver_waveform && !header_.driver_waveform->name.empty()) {
            quoted(2, "driver_waveform_rise", header_.driver_waveform->name);
            quoted(2, "driver_waveform_fall", header_.driver_waveform->name);
        }

        std::string power_pin;
        std::string ground_pin;
        for (const std::string& pg_pin : cell.pg_pins) {
            const std::string& type = pg_types.at(pg_pin);
            line(2, fmt::format("pg_pin (\"{}\") {{", pg_pin));
            quoted(3, "pg_type", type);
            quoted(3, "voltage_name", pg_pin);
            line(2, "}");
            if (type == "primary_power")
                power_pin = pg_pin;
            if (type == "primary_ground")
                ground_pin = pg_pin;
        }

        for (const Pin& pin : cell.pins)
            write_pin(pin, power_pin, ground_pin);
        line(1, "}");
    }

    void write_pin(const Pin& pin, const std::string& power_pin, const std::string& ground_pin) {
        line(2, fmt::format("pin (\"{}\") {{", pin.name));
        quoted(3, "direction", pin.direction);
        if (pin.capacitance)
            simple(3, "capacitance", number(*pin.capacitance));
        if (pin.rise_capacitance)
            simple(3, "rise_capacitance", number(*pin.rise_capacitance));
        if (pin.fall_capacitance)
            simple(3, "fall_capacitance", number(*pin.fall_capacitance));
        if (!pin.function.empty())
            quoted(3, "function", pin.function);
        if (!pin.three_state.empty())
            quoted(3, "three_state", pin.three_state);
        if (!power_pin.empty())
            quoted(3, "related_power_pin", power_pin);
        if (!ground_pin.empty())
            quoted(3, "related_ground_pin", ground_pin);
        if (pin.max_capacitance)
            simple(3, "max_capacitance", number(*pin.max_capacitance));
        if (pin.max_transition)
            simple(3, "max_transition", number(*pin.max_transition));

        for (const TimingGroup& timing : pin.timing) {
            line(3, "timing () {");
            quoted(4, "related_pin", timing.related_pin);
            if (!timing.timing_sense.empty())
                quoted(4, "timing_sense", timing.timing_sense);
            if (!timing.timing_type.empty())
                quoted(4, "timing_type", timing.timing_type);
            if (!timing.when.empty()) {
                quoted(4, "when", timing.when);
                quoted(4, "sdf_cond", timing.sdf_cond);
            }
            for (const auto& [kind, table] : tables_of(timing)) {
                if (!table->has_value())
                    continue;
                const Table& values = **table;
                if (is_scalar(values)) {
                    line(4, fmt::format("{} (\"scalar\") {{", kind));
                    write_values(5, values.values);
                    line(4, "}");
                    continue;
                }
                line(4, fmt::format("{} (\"{}\") {{", kind, template_name(values)));
                line(5, fmt::format("index_1 (\"{}\");", number_list(values.index_1)));
                line(5, fmt::format("index_2 (\"{}\");", number_list(values.index_2)));
                write_values(5, values.values);
                line(4, "}");
            }

            // Write the LVF tables in table order, early before late
            for (const auto& [kind, table] : tables_of(timing))
                for (const char* type : {"early", "late"})
                    for (const SigmaTable& sigma : timing.sigma) {
                        if (sigma.kind != kind || sigma.sigma_type != type)
                            continue;
                        line(4, fmt::format("ocv_sigma_{} (\"{}\") {{", kind, template_name(sigma.table)));
                        quoted(5, "sigma_type", type);
                        line(5, fmt::format("index_1 (\"{}\");", number_list(sigma.table.index_1)));
                        line(5, fmt::format("index_2 (\"{}\");", number_list(sigma.table.index_2)));
                        write_values(5, sigma.table.values);
                        line(4, "}");
                    }
            line(3, "}");
        }
        line(2, "}");
    }

    const LibraryHeader& header_;
    const std::vector<Cell>& cells_;
    std::set<std::pair<std::size_t, std::size_t>> sizes_;
    std::string out_;
};

}  // namespace

std::string format_library(const std::string& name, const LibraryHeader& header, const std::vector<Cell>& cells) {
    if (name.empty())
        throw std::runtime_error("library name is empty");
    return LibraryWriter(header, cells).write(name);
}

void write_library(const std::string& path, const std::string& name, const LibraryHeader& header,
                   const std::vector<Cell>& cells, const std::string& generator) {
    std::string text = format_library(name, header, cells);
    if (!generator.empty()) {
        if (generator.find("*/") != std::string::npos || generator.find('\n') != std::string::npos)
            throw std::runtime_error("generator line must be one line without a comment end");
        text = "/* " + generator + " */\n" + text;
    }

    replace_text_file(path, text);
}

}  // namespace fsig
