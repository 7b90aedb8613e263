// Cell interface from a kit library
#include "liberty/interface.h"

#include <algorithm>
#include <map>
#include <utility>

#include <fmt/format.h>

namespace fsig {

namespace {

const char* const table_kinds[] = {"cell_rise",       "cell_fall",       "rise_transition",
                                   "fall_transition", "rise_constraint", "fall_constraint"};

bool is_delay_table(const std::string& kind) {
    return kind == "cell_rise" || kind == "cell_fall" || kind == "rise_transition" || kind == "fall_transition";
}

std::string optional_text(const LibertyFile& file, const LibertyGroup& group, const std::string& name) {
    const LibertyAttribute* attribute = group.attribute(name);
    return attribute == nullptr ? std::string() : simple_text(file, *attribute);
}

class InterfaceReader {
public:
    explicit InterfaceReader(const LibertyFile& file) : file_(file) {}

    CellInterface read(const std::string& cell_name) {
        const LibertyGroup* found = nullptr;
        for (const LibertyGroup* cell : file_.library.children("cell")) {
            if (cell->name() != cell_name)
                continue;
            if (found != nullptr)
                throw LibertyError(fmt::format("{}: cell {} is defined twice", file_.where(cell->line), cell_name));
            found = cell;
        }
        if (found == nullptr)
            throw LibertyError(fmt::format("{}: no cell named {}", file_.path, cell_name));

        CellInterface cell;
        cell.name = cell_name;
        cell.area = simple_number(file_, require_attribute(file_, *found, "area"));
        for (const LibertyGroup* pg_pin : found->children("pg_pin"))
            cell.pg_pins.push_back(pg_pin->name());
        for (const LibertyGroup* pin : found->children("pin"))
            cell.pins.push_back(read_pin(*pin));
        std::vector<const LibertyGroup*> flip_flops = found->children("ff");
        if (flip_flops.size() > 1)
            throw LibertyError(fmt::format("{}: cell {} has more than one ff group",
                                           file_.where(flip_flops[1]->line), cell_name));
        if (!flip_flops.empty())
            cell.ff = read_flip_flop(*flip_flops.front());
        return cell;
    }

private:
    PinInterface read_pin(const LibertyGroup& group) {
        PinInterface pin;
        pin.name = group.name();
        if (pin.name.empty())
            throw LibertyError(fmt::format("{}: pin group has no name", file_.where(group.line)));
        pin.direction = simple_text(file_, require_attribute(file_, group, "direction"));
        pin.function = optional_text(file_, group, "function");
        pin.three_state = optional_text(file_, group, "three_state");
        for (const LibertyGroup* timing : group.children("timing"))
            pin.timing.push_back(read_timing(*timing));
        return pin;
    }

    TimingInterface read_timing(const LibertyGroup& group) {
        TimingInterface timing;
        timing.related_pin = simple_text(file_, require_attribute(file_, group, "related_pin"));
        timing.timing_sense = optional_text(file_, group, "timing_sense");
        timing.timing_type = optional_text(file_, group, "timing_type");
        for (const char* kind : table_kinds)
            for (const LibertyGroup* table : group.children(kind))
                timing.tables.push_back(read_axes(*table));
        return timing;
    }

    // Take the axes from the table, or from its template where the table has none
    TableAxes read_axes(const LibertyGroup& table) {
        TableAxes axes;
        axes.kind = table.type;
        axes.template_name = table.name();
        if (axes.template_name == "scalar")
            return axes;

        const LibertyGroup& table_template = find_template(table);
        axes.variable_1 = optional_text(file_, table_template, "variable_1");
        axes.variable_2 = optional_text(file_, table_template, "variable_2");
        axes.index_1 = index(table, table_template, "index_1");
        axes.index_2 = index(table, table_template, "index_2");
        if (!axes.variable_1.empty() && axes.index_1.empty())
            throw LibertyError(fmt::format("{}: {} has no index_1", file_.where(table.line), table.type));
        if (!axes.variable_2.empty() && axes.index_2.empty())
            throw LibertyError(fmt::format("{}: {} has no index_2", file_.where(table.line), table.type));
        return axes;
    }

    std::vector<double> index(const LibertyGroup& table, const LibertyGroup& table_template,
                              const std::string& name) {
        if (const LibertyAttribute* own = table.attribute(name))
            return complex_number_list(file_, *own);
        if (const LibertyAttribute* inherited = table_template.attribute(name))
            return complex_number_list(file_, *inherited);
        return {};
    }

    const LibertyGroup& find_template(const LibertyGroup& table) {
        if (templates_.empty())
            for (const LibertyGroup* candidate : file_.library.children("lu_table_template"))
                templates_.emplace(candidate->name(), candidate);
        auto found = templates_.find(table.name());
        if (found == templates_.end())
            throw LibertyError(fmt::format("{}: {} uses undefined template {}", file_.where(table.line), table.type,
                                           table.name()));
        return *found->second;
    }

    FlipFlopInterface read_flip_flop(const LibertyGroup& group) {
        FlipFlopInterface flip_flop;
        if (group.args.size() != 2)
            throw LibertyError(fmt::format("{}: ff group needs two state names", file_.where(group.line)));
        flip_flop.state = group.args[0];
        flip_flop.state_inverted = group.args[1];
        flip_flop.clocked_on = simple_text(file_, require_attribute(file_, group, "clocked_on"));
        flip_flop.next_state = simple_text(file_, require_attribute(file_, group, "next_state"));
        flip_flop.clear = optional_text(file_, group, "clear");
        flip_flop.preset = optional_text(file_, group, "preset");
        return flip_flop;
    }

    const LibertyFile& file_;
    std::map<std::string, const LibertyGroup*> templates_;
};

void merge_axis(std::vector<double>& axis, const std::vector<double>& more) {
    axis.insert(axis.end(), more.begin(), more.end());
    std::sort(axis.begin(), axis.end());
    axis.erase(std::unique(axis.begin(), axis.end()), axis.end());
}

}  // namespace

const PinInterface& CellInterface::pin(const std::string& pin_name) const {
    for (const PinInterface& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    throw std::runtime_error(fmt::format("cell {} has no pin {}", name, pin_name));
}

CellInterface read_cell_interface(const LibertyFile& file, const std::string& cell_name) {
    return InterfaceReader(file).read(cell_name);
}

std::vector<ArcAxes> union_axes(const CellInterface& cell) {
    std::vector<ArcAxes> arcs;
    std::map<std::pair<std::string, std::string>, std::size_t> slots;
    for (const PinInterface& pin : cell.pins) {
        if (pin.direction != "output" && pin.direction != "inout")
            continue;
        for (const TimingInterface& timing : pin.timing) {
            for (const TableAxes& table : timing.tables) {
                if (!is_delay_table(table.kind) || table.index_1.empty())
                    continue;

                // Sort the two axes by their variables, as a template may list load first
                const std::vector<double>* slew = nullptr;
                const std::vector<double>* load = nullptr;
                for (const auto& [variable, axis] : {std::pair(&table.variable_1, &table.index_1),
                                                     std::pair(&table.variable_2, &table.index_2)}) {
                    if (*variable == "input_net_transition" || *variable == "input_transition_time")
                        slew = axis;
                    else if (*variable == "total_output_net_capacitance")
                        load = axis;
                    else if (!variable->empty())
                        throw std::runtime_error(fmt::format("cell {} pin {}: {} has unsupported variable {}",
                                                             cell.name, pin.name, table.kind, *variable));
                }
                if (slew == nullptr || load == nullptr)
                    throw std::runtime_error(fmt::format("cell {} pin {}: {} against {} lacks a slew or load axis",
                                                         cell.name, pin.name, table.kind, timing.related_pin));

                auto key = std::make_pair(pin.name, timing.related_pin);
                auto [slot, added] = slots.emplace(key, arcs.size());
                if (added)
                    arcs.push_back({pin.name, timing.related_pin, {}, {}});
                merge_axis(arcs[slot->second].slew, *slew);
                merge_axis(arcs[slot->second].load, *load);
            }
        }
    }
    return arcs;
}

}  // namespace fsig
