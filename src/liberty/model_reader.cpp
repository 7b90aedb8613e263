// Cell models from a written library
#include "liberty/model_reader.h"

#include <set>

#include <fmt/format.h>

namespace fsig {

namespace {

// The reader accepts only what the writer writes, so that a merge cannot drop a group silently
class ModelReader {
public:
    explicit ModelReader(const LibertyFile& file) : file_(file) {}

    std::vector<Cell> read() {
        std::vector<Cell> cells;
        for (const LibertyGroup* group : file_.library.children("cell"))
            cells.push_back(read_cell(*group));
        return cells;
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw LibertyError(fmt::format("{}: {}", file_.where(line), message));
    }

    void allow_only(const LibertyGroup& group, const std::set<std::string>& attributes,
                    const std::set<std::string>& groups) const {
        for (const LibertyAttribute& attribute : group.attributes) {
            if (!attributes.count(attribute.name))
                fail(attribute.line, fmt::format("attribute '{}' in {} ({}) is not supported in a written library",
                                                 attribute.name, group.type, group.name()));
            if (group.attributes_named(attribute.name).size() > 1)
                fail(attribute.line, fmt::format("attribute '{}' is given twice in {} ({})", attribute.name,
                                                 group.type, group.name()));
        }
        for (const LibertyGroup& child : group.groups)
            if (!groups.count(child.type))
                fail(child.line, fmt::format("group '{}' in {} ({}) is not supported in a written library",
                                             child.type, group.type, group.name()));
    }

    std::optional<double> optional_number(const LibertyGroup& group, const std::string& name) const {
        const LibertyAttribute* attribute = group.attribute(name);
        if (attribute == nullptr)
            return std::nullopt;
        return simple_number(file_, *attribute);
    }

    std::string optional_text(const LibertyGroup& group, const std::string& name) const {
        const LibertyAttribute* attribute = group.attribute(name);
        return attribute == nullptr ? std::string() : simple_text(file_, *attribute);
    }

    Cell read_cell(const LibertyGroup& group) const {
        allow_only(group, {"area", "driver_waveform_rise", "driver_waveform_fall"}, {"pg_pin", "pin"});
        Cell cell;
        cell.name = group.name();
        if (cell.name.empty())
            fail(group.line, "cell group has no name");
        cell.area = simple_number(file_, require_attribute(file_, group, "area"));
        for (const LibertyGroup* pg_pin : group.children("pg_pin")) {
            allow_only(*pg_pin, {"pg_type", "voltage_name"}, {});
            cell.pg_pins.push_back(pg_pin->name());
        }
        for (const LibertyGroup* pin : group.children("pin"))
            cell.pins.push_back(read_pin(*pin));
        return cell;
    }

    Pin read_pin(const LibertyGroup& group) const {
        allow_only(group,
                   {"direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                    "max_transition", "function", "three_state", "related_power_pin", "related_ground_pin"},
                   {"timing"});
        Pin pin;
        pin.name = group.name();
        pin.direction = simple_text(file_, require_attribute(file_, group, "direction"));
        pin.function = optional_text(group, "function");
        pin.three_state = optional_text(group, "three_state");
        pin.capacitance = optional_number(group, "capacitance");
        pin.rise_capacitance = optional_number(group, "rise_capacitance");
        pin.fall_capacitance = optional_number(group, "fall_capacitance");
        pin.max_capacitance = optional_number(group, "max_capacitance");
        pin.max_transition = optional_number(group, "max_transition");
        for (const LibertyGroup* timing : group.children("timing"))
            pin.timing.push_back(read_timing(*timing));
        return pin;
    }

    TimingGroup read_timing(const LibertyGroup& group) const {
        allow_only(group, {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond"},
                   {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "ocv_sigma_cell_rise",
                    "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition"});
        TimingGroup timing;
        timing.related_pin = simple_text(file_, require_attribute(file_, group, "related_pin"));
        timing.timing_sense = optional_text(group, "timing_sense");
        timing.timing_type = optional_text(group, "timing_type");
        timing.when = optional_text(group, "when");
        timing.sdf_cond = optional_text(group, "sdf_cond");
        timing.cell_rise = read_table(group, "cell_rise");
        timing.cell_fall = read_table(group, "cell_fall");
        timing.rise_transition = read_table(group, "rise_transition");
        timing.fall_transition = read_table(group, "fall_transition");
        timing.sigma = read_sigma(group);
        return timing;
    }

    // Read every LVF table, each kind at most once as early and once as late
    std::vector<SigmaTable> read_sigma(const LibertyGroup& timing) const {
        std::vector<SigmaTable> tables;
        for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            const std::string type = std::string("ocv_sigma_") + kind;
            for (const LibertyGroup* group : timing.children(type)) {
                allow_only(*group, {"sigma_type", "index_1", "index_2", "values"}, {});
                const std::string sigma_type = simple_text(file_, require_attribute(file_, *group, "sigma_type"));
                if (sigma_type != "early" && sigma_type != "late")
                    fail(group->line, fmt::format("{} has sigma_type '{}', not early or late", type, sigma_type));
                for (const SigmaTable& other : tables)
                    if (other.kind == kind && other.sigma_type == sigma_type)
                        fail(group->line, fmt::format("{} {} is given twice in one timing group", type, sigma_type));
                if (group->name() == "scalar")
                    fail(group->line, type + " needs its index_1 and index_2");
                tables.push_back({kind, sigma_type, read_grid_table(*group, type)});
            }
        }
        return tables;
    }

    std::optional<Table> read_table(const LibertyGroup& timing, const std::string& kind) const {
        std::vector<const LibertyGroup*> groups = timing.children(kind);
        if (groups.empty())
            return std::nullopt;
        if (groups.size() > 1)
            fail(groups[1]->line, fmt::format("{} is given twice in one timing group", kind));
        const LibertyGroup& group = *groups.front();
        allow_only(group, {"index_1", "index_2", "values"}, {});

        Table table;
        if (group.name() == "scalar") {
            const LibertyAttribute& values = require_attribute(file_, group, "values");
            if (group.attribute("index_1") || group.attribute("index_2") || values.values.size() != 1)
                fail(group.line, fmt::format("scalar {} must hold one value and no index", kind));
            table.values.push_back(parse_number_list(file_, values.line, values.values.front()));
            if (table.values.front().size() != 1)
                fail(values.line, fmt::format("scalar {} must hold one value", kind));
            return table;
        }
        return read_grid_table(group, kind);
    }

    Table read_grid_table(const LibertyGroup& group, const std::string& kind) const {
        Table table;
        table.index_1 = complex_number_list(file_, require_attribute(file_, group, "index_1"));
        table.index_2 = complex_number_list(file_, require_attribute(file_, group, "index_2"));
        const LibertyAttribute& values = require_attribute(file_, group, "values");
        if (values.values.size() != table.index_1.size())
            fail(values.line, fmt::format("{} has {} rows, index_1 has {} entries", kind, values.values.size(),
                                          table.index_1.size()));
        for (const std::string& row : values.values) {
            table.values.push_back(parse_number_list(file_, values.line, row));
            if (table.values.back().size() != table.index_2.size())
                fail(values.line, fmt::format("{} row has {} values, index_2 has {} entries", kind,
                                              table.values.back().size(), table.index_2.size()));
        }
        return table;
    }

    const LibertyFile& file_;
};

}  // namespace

std::vector<Cell> read_cells(const LibertyFile& file) {
    return ModelReader(file).read();
}

}  // namespace fsig
