// Liberty library header
#include "liberty/header.h"

#include <cmath>
#include <map>

#include <fmt/format.h>

namespace fsig {

namespace {

std::string format_number(double value) {
    return fmt::format("{:.10g}", value);
}

// Numbers agree when they match to ten significant digits, the precision the writer keeps
bool same_number(double first, double second) {
    if (first == second)
        return true;
    return std::fabs(first - second) <= 1e-9 * std::max(std::fabs(first), std::fabs(second));
}

bool same_list(const std::vector<double>& first, const std::vector<double>& second) {
    if (first.size() != second.size())
        return false;
    for (std::size_t index = 0; index < first.size(); ++index)
        if (!same_number(first[index], second[index]))
            return false;
    return true;
}

std::string format_list(const std::vector<double>& values) {
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + format_number(value);
    return text;
}

bool strictly_increasing(const std::vector<double>& axis) {
    for (std::size_t index = 1; index < axis.size(); ++index)
        if (!(axis[index] > axis[index - 1]))
            return false;
    return true;
}

class HeaderReader {
public:
    explicit HeaderReader(const LibertyFile& file) : file_(file), library_(file.library) {}

    LibraryHeader read() {
        LibraryHeader header;
        header.input_threshold_pct_rise = number("input_threshold_pct_rise");
        header.input_threshold_pct_fall = number("input_threshold_pct_fall");
        header.output_threshold_pct_rise = number("output_threshold_pct_rise");
        header.output_threshold_pct_fall = number("output_threshold_pct_fall");
        header.slew_lower_threshold_pct_rise = number("slew_lower_threshold_pct_rise");
        header.slew_lower_threshold_pct_fall = number("slew_lower_threshold_pct_fall");
        header.slew_upper_threshold_pct_rise = number("slew_upper_threshold_pct_rise");
        header.slew_upper_threshold_pct_fall = number("slew_upper_threshold_pct_fall");
        header.slew_derate_from_library = number("slew_derate_from_library");

        header.time_unit = text("time_unit");
        header.voltage_unit = text("voltage_unit");
        header.current_unit = text("current_unit");
        header.pulling_resistance_unit = text("pulling_resistance_unit");
        header.leakage_power_unit = text("leakage_power_unit");
        read_load_unit(header);

        header.nom_process = number("nom_process");
        header.nom_temperature = number("nom_temperature");
        header.nom_voltage = number("nom_voltage");

        header.default_operating_conditions = text("default_operating_conditions");
        read_operating_conditions(header);
        read_voltage_map(header);

        if (const LibertyAttribute* model = unique("driver_model"))
            header.driver_model = simple_text(file_, *model);
        read_driver_waveform(header);
        return header;
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw LibertyError(fmt::format("{}: {}", file_.where(line), message));
    }

    const LibertyAttribute* unique(const std::string& name) const {
        std::vector<const LibertyAttribute*> found = library_.attributes_named(name);
        if (found.size() > 1)
            fail(found[1]->line, fmt::format("'{}' is given twice in the library", name));
        return found.empty() ? nullptr : found.front();
    }

    const LibertyAttribute& required(const std::string& name) const {
        const LibertyAttribute* attribute = unique(name);
        if (attribute == nullptr)
            fail(library_.line, fmt::format("library {} lacks '{}'", library_.name(), name));
        return *attribute;
    }

    double number(const std::string& name) const {
        return simple_number(file_, required(name));
    }

    std::string text(const std::string& name) const {
        return simple_text(file_, required(name));
    }

    void read_load_unit(LibraryHeader& header) const {
        const LibertyAttribute& unit = required("capacitive_load_unit");
        if (!unit.complex || unit.values.size() != 2)
            fail(unit.line, "capacitive_load_unit needs a scale and a unit");
        header.capacitive_load_scale = parse_number(file_, unit.line, unit.values[0]);
        header.capacitive_load_unit = unit.values[1];
    }

    void read_operating_conditions(LibraryHeader& header) const {
        for (const LibertyGroup* group : library_.children("operating_conditions")) {
            OperatingConditions conditions;
            conditions.name = group->name();
            if (conditions.name.empty())
                fail(group->line, "operating_conditions group has no name");
            conditions.process = simple_number(file_, require_attribute(file_, *group, "process"));
            conditions.temperature = simple_number(file_, require_attribute(file_, *group, "temperature"));
            conditions.voltage = simple_number(file_, require_attribute(file_, *group, "voltage"));
            conditions.tree_type = simple_text(file_, require_attribute(file_, *group, "tree_type"));
            for (const OperatingConditions& earlier : header.operating_conditions)
                if (earlier.name == conditions.name)
                    fail(group->line, fmt::format("operating_conditions {} is given twice", conditions.name));
            header.operating_conditions.push_back(conditions);
        }
        if (header.operating_conditions.empty())
            fail(library_.line, fmt::format("library {} lacks an operating_conditions group", library_.name()));

        bool named = false;
        for (const OperatingConditions& conditions : header.operating_conditions)
            named = named || conditions.name == header.default_operating_conditions;
        if (!named)
            fail(required("default_operating_conditions").line,
                 fmt::format("default_operating_conditions {} names no operating_conditions group",
                             header.default_operating_conditions));
    }

    void read_voltage_map(LibraryHeader& header) const {
        for (const LibertyAttribute* entry : library_.attributes_named("voltage_map")) {
            if (!entry->complex || entry->values.size() != 2)
                fail(entry->line, "voltage_map needs a name and a voltage");
            for (const auto& earlier : header.voltage_map)
                if (earlier.first == entry->values[0])
                    fail(entry->line, fmt::format("voltage_map {} is given twice", entry->values[0]));
            header.voltage_map.emplace_back(entry->values[0], parse_number(file_, entry->line, entry->values[1]));
        }
        if (header.voltage_map.empty())
            fail(library_.line, fmt::format("library {} lacks voltage_map", library_.name()));
    }

    void read_driver_waveform(LibraryHeader& header) const {
        std::vector<const LibertyGroup*> groups = library_.children("normalized_driver_waveform");
        if (groups.empty())
            return;
        if (groups.size() > 1)
            fail(groups[1]->line, "more than one normalized_driver_waveform is not supported");
        const LibertyGroup& group = *groups.front();

        DriverWaveform waveform;
        waveform.template_name = group.name();
        if (waveform.template_name.empty())
            fail(group.line, "normalized_driver_waveform names no template");
        bool have_template = false;
        for (const LibertyGroup* candidate : library_.children("lu_table_template"))
            have_template = have_template || candidate->name() == waveform.template_name;
        if (!have_template)
            fail(group.line, fmt::format("template {} of normalized_driver_waveform is not defined",
                                         waveform.template_name));

        waveform.name = simple_text(file_, require_attribute(file_, group, "driver_waveform_name"));
        waveform.index_1 = complex_number_list(file_, require_attribute(file_, group, "index_1"));
        waveform.index_2 = complex_number_list(file_, require_attribute(file_, group, "index_2"));
        const LibertyAttribute& values = require_attribute(file_, group, "values");
        for (const std::string& row : values.values)
            waveform.values.push_back(parse_number_list(file_, values.line, row));

        // Check the shape so that interpolation in slew cannot run off the table
        if (waveform.index_1.size() < 2 || !strictly_increasing(waveform.index_1))
            fail(group.line, "normalized_driver_waveform needs at least two increasing slews in index_1");
        if (waveform.index_2.size() < 2 || !strictly_increasing(waveform.index_2))
            fail(group.line, "normalized_driver_waveform needs at least two increasing voltages in index_2");
        if (waveform.values.size() != waveform.index_1.size())
            fail(values.line, fmt::format("normalized_driver_waveform has {} rows, index_1 has {}",
                                          waveform.values.size(), waveform.index_1.size()));
        for (const std::vector<double>& row : waveform.values)
            if (row.size() != waveform.index_2.size())
                fail(values.line, fmt::format("normalized_driver_waveform row has {} values, index_2 has {}",
                                              row.size(), waveform.index_2.size()));
        header.driver_waveform = std::move(waveform);
    }

    const LibertyFile& file_;
    const LibertyGroup& library_;
};

void compare_number(std::vector<HeaderDifference>& differences, const std::string& field, double first,
                    double second) {
    if (!same_number(first, second))
        differences.push_back({field, format_number(first), format_number(second)});
}

void compare_text(std::vector<HeaderDifference>& differences, const std::string& field,
                  const std::string& first, const std::string& second) {
    if (first != second)
        differences.push_back({field, first, second});
}

void compare_waveforms(std::vector<HeaderDifference>& differences, const std::optional<DriverWaveform>& first,
                       const std::optional<DriverWaveform>& second) {
    if (!first || !second) {
        if (first.has_value() != second.has_value())
            differences.push_back({"normalized_driver_waveform", first ? "present" : "absent",
                                   second ? "present" : "absent"});
        return;
    }
    compare_text(differences, "normalized_driver_waveform template", first->template_name, second->template_name);
    compare_text(differences, "driver_waveform_name", first->name, second->name);
    if (!same_list(first->index_1, second->index_1))
        differences.push_back({"normalized_driver_waveform index_1", format_list(first->index_1),
                               format_list(second->index_1)});
    if (!same_list(first->index_2, second->index_2))
        differences.push_back({"normalized_driver_waveform index_2", format_list(first->index_2),
                               format_list(second->index_2)});
    if (first->values.size() != second->values.size()) {
        differences.push_back({"normalized_driver_waveform rows", std::to_string(first->values.size()),
                               std::to_string(second->values.size())});
        return;
    }
    for (std::size_t row = 0; row < first->values.size(); ++row)
        if (!same_list(first->values[row], second->values[row])) {
            differences.push_back({fmt::format("normalized_driver_waveform values row {}", row + 1),
                                   format_list(first->values[row]), format_list(second->values[row])});
            return;
        }
}

}  // namespace

Thresholds LibraryHeader::thresholds() const {
    Thresholds fractions;
    fractions.input_rise = input_threshold_pct_rise / 100.0;
    fractions.input_fall = input_threshold_pct_fall / 100.0;
    fractions.output_rise = output_threshold_pct_rise / 100.0;
    fractions.output_fall = output_threshold_pct_fall / 100.0;
    fractions.slew_lower_rise = slew_lower_threshold_pct_rise / 100.0;
    fractions.slew_lower_fall = slew_lower_threshold_pct_fall / 100.0;
    fractions.slew_upper_rise = slew_upper_threshold_pct_rise / 100.0;
    fractions.slew_upper_fall = slew_upper_threshold_pct_fall / 100.0;
    return fractions;
}

std::vector<WaveformPoint> LibraryHeader::driver_ramp(double slew) const {
    if (!driver_waveform)
        throw std::runtime_error(fmt::format("library has no normalized_driver_waveform (driver_model {})",
                                             driver_model.value_or("absent")));
    if (!(slew > 0.0) || !std::isfinite(slew))
        throw std::runtime_error(fmt::format("driver waveform slew must be positive, got {}", slew));

    // Interpolate between the two bracketing rows, or extrapolate with the end interval
    const DriverWaveform& waveform = *driver_waveform;
    std::size_t lower = 0;
    while (lower + 2 < waveform.index_1.size() && slew >= waveform.index_1[lower + 1])
        ++lower;
    double start = waveform.index_1[lower];
    double fraction = (slew - start) / (waveform.index_1[lower + 1] - start);

    std::vector<WaveformPoint> points;
    for (std::size_t column = 0; column < waveform.index_2.size(); ++column) {
        double low = waveform.values[lower][column];
        double high = waveform.values[lower + 1][column];
        points.push_back({low + fraction * (high - low), waveform.index_2[column]});
    }
    return points;
}

LibraryHeader read_header(const LibertyFile& file) {
    return HeaderReader(file).read();
}

LibraryHeader read_header_file(const std::string& path) {
    return read_header(read_liberty(path));
}

std::vector<HeaderDifference> compare_headers(const LibraryHeader& first, const LibraryHeader& second,
                                              unsigned fields) {
    std::vector<HeaderDifference> differences;

    if (fields & header_fields::thresholds) {
        compare_number(differences, "input_threshold_pct_rise", first.input_threshold_pct_rise,
                       second.input_threshold_pct_rise);
        compare_number(differences, "input_threshold_pct_fall", first.input_threshold_pct_fall,
                       second.input_threshold_pct_fall);
        compare_number(differences, "output_threshold_pct_rise", first.output_threshold_pct_rise,
                       second.output_threshold_pct_rise);
        compare_number(differences, "output_threshold_pct_fall", first.output_threshold_pct_fall,
                       second.output_threshold_pct_fall);
        compare_number(differences, "slew_lower_threshold_pct_rise", first.slew_lower_threshold_pct_rise,
                       second.slew_lower_threshold_pct_rise);
        compare_number(differences, "slew_lower_threshold_pct_fall", first.slew_lower_threshold_pct_fall,
                       second.slew_lower_threshold_pct_fall);
        compare_number(differences, "slew_upper_threshold_pct_rise", first.slew_upper_threshold_pct_rise,
                       second.slew_upper_threshold_pct_rise);
        compare_number(differences, "slew_upper_threshold_pct_fall", first.slew_upper_threshold_pct_fall,
                       second.slew_upper_threshold_pct_fall);
    }

    if (fields & header_fields::units) {
        compare_text(differences, "time_unit", first.time_unit, second.time_unit);
        compare_text(differences, "voltage_unit", first.voltage_unit, second.voltage_unit);
        compare_text(differences, "current_unit", first.current_unit, second.current_unit);
        compare_text(differences, "pulling_resistance_unit", first.pulling_resistance_unit,
                     second.pulling_resistance_unit);
        compare_text(differences, "leakage_power_unit", first.leakage_power_unit, second.leakage_power_unit);
        compare_number(differences, "capacitive_load_unit scale", first.capacitive_load_scale,
                       second.capacitive_load_scale);
        compare_text(differences, "capacitive_load_unit", first.capacitive_load_unit, second.capacitive_load_unit);
    }

    if (fields & header_fields::nom) {
        compare_number(differences, "nom_process", first.nom_process, second.nom_process);
        compare_number(differences, "nom_temperature", first.nom_temperature, second.nom_temperature);
        compare_number(differences, "nom_voltage", first.nom_voltage, second.nom_voltage);
    }

    if (fields & header_fields::operating_conditions) {
        compare_text(differences, "default_operating_conditions", first.default_operating_conditions,
                     second.default_operating_conditions);
        std::map<std::string, const OperatingConditions*> others;
        for (const OperatingConditions& conditions : second.operating_conditions)
            others[conditions.name] = &conditions;
        for (const OperatingConditions& conditions : first.operating_conditions) {
            std::string field = "operating_conditions " + conditions.name;
            auto found = others.find(conditions.name);
            if (found == others.end()) {
                differences.push_back({field, "present", "absent"});
                continue;
            }
            const OperatingConditions& other = *found->second;
            compare_number(differences, field + " process", conditions.process, other.process);
            compare_number(differences, field + " temperature", conditions.temperature, other.temperature);
            compare_number(differences, field + " voltage", conditions.voltage, other.voltage);
            compare_text(differences, field + " tree_type", conditions.tree_type, other.tree_type);
            others.erase(found);
        }
        for (const auto& extra : others)
            differences.push_back({"operating_conditions " + extra.first, "absent", "present"});
    }

    if (fields & header_fields::derate)
        compare_number(differences, "slew_derate_from_library", first.slew_derate_from_library,
                       second.slew_derate_from_library);

    if (fields & header_fields::driver) {
        compare_text(differences, "driver_model", first.driver_model.value_or("absent"),
                     second.driver_model.value_or("absent"));
        compare_waveforms(differences, first.driver_waveform, second.driver_waveform);
    }

    if (fields & header_fields::voltage_map) {
        std::map<std::string, double> others(second.voltage_map.begin(), second.voltage_map.end());
        for (const auto& [name, voltage] : first.voltage_map) {
            auto found = others.find(name);
            if (found == others.end()) {
                differences.push_back({"voltage_map " + name, format_number(voltage), "absent"});
                continue;
            }
            compare_number(differences, "voltage_map " + name, voltage, found->second);
            others.erase(found);
        }
        for (const auto& [name, voltage] : others)
            differences.push_back({"voltage_map " + name, "absent", format_number(voltage)});
    }
    return differences;
}

}  // namespace fsig
