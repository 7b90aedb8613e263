// Timing shifts between netlist policies
#include "report/shifts.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <tuple>

#include "liberty/interpolate.h"

namespace fsig {

namespace {

constexpr double ps_per_ns = 1000.0;
constexpr double ff_per_pf = 1000.0;

struct TableKind {
    const char* name;
    const char* kind;
    std::optional<Table> TimingGroup::*table;
};

const TableKind table_kinds[] = {
    {"cell_rise", "delay", &TimingGroup::cell_rise},
    {"cell_fall", "delay", &TimingGroup::cell_fall},
    {"rise_transition", "transition", &TimingGroup::rise_transition},
    {"fall_transition", "transition", &TimingGroup::fall_transition},
};

double percent_of(double shift, double second, const std::string& where) {
    if (second == 0.0)
        throw std::runtime_error(where + ": the second policy's value is 0, so the shift has no percentage");
    return 100.0 * shift / std::fabs(second);
}

void check_shape(const Table& table, const char* which) {
    if (table.index_1.empty() || table.index_2.empty())
        throw std::runtime_error(fmt::format("the {} table has no slew and load axes", which));
    if (table.values.size() != table.index_1.size())
        throw std::runtime_error(fmt::format("the {} table has {} rows for {} slews", which, table.values.size(),
                                             table.index_1.size()));
    for (const auto& row : table.values)
        if (row.size() != table.index_2.size())
            throw std::runtime_error(fmt::format("the {} table has a row of {} values for {} loads", which,
                                                 row.size(), table.index_2.size()));
}

std::string arc_name(const std::string& output, const TimingGroup& group) {
    std::string name = fmt::format("{} to {} ({}", group.related_pin, output,
                                   group.timing_sense.empty() ? "no timing_sense" : group.timing_sense);
    if (!group.timing_type.empty()) name += ", " + group.timing_type;
    if (!group.when.empty()) name += ", when " + group.when;
    return name + ")";
}

// Refuse what is indexed by total load, because an equal index is then not an equal external load
void refuse_three_state(const Cell& cell, const std::string& path) {
    for (const Pin& pin : cell.pins) {
        if (!pin.three_state.empty())
            throw std::runtime_error(fmt::format(
                "{}: {} of {} is a three-state output, whose tables are indexed by total load and need the "
                "netlist's own {} capacitance to compare at equal external load, which the report does not "
                "do yet", path, pin.name, cell.name, pin.name));
        for (const TimingGroup& group : pin.timing)
            if (group.timing_type.rfind("three_state", 0) == 0)
                throw std::runtime_error(fmt::format(
                    "{}: timing group {} of {} is refused, because three-state tables are indexed by total load "
                    "and need the netlist's own {} capacitance to compare at equal external load, which the report "
                    "does not do yet", path, arc_name(pin.name, group), cell.name, pin.name));
    }
}

const Pin* find_pin(const Cell& cell, const std::string& name) {
    for (const Pin& pin : cell.pins)
        if (pin.name == name) return &pin;
    return nullptr;
}

// Timing groups of a cell by output, related pin, sense, type and condition
using ArcKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;

ArcKey arc_key(const std::string& output, const TimingGroup& group) {
    return {output, group.related_pin, group.timing_sense, group.timing_type, group.when};
}

std::map<ArcKey, const TimingGroup*> arcs_of(const Cell& cell, const std::string& path) {
    std::map<ArcKey, const TimingGroup*> arcs;
    for (const Pin& pin : cell.pins)
        for (const TimingGroup& group : pin.timing) {
            if (!arcs.emplace(arc_key(pin.name, group), &group).second)
                throw std::runtime_error(fmt::format("{}: {} of {} is given twice", path, arc_name(pin.name, group),
                                                     cell.name));
        }
    return arcs;
}

const SigmaTable* find_sigma(const TimingGroup& group, const std::string& kind, const std::string& sigma_type) {
    for (const SigmaTable& table : group.sigma)
        if (table.kind == kind && table.sigma_type == sigma_type) return &table;
    return nullptr;
}

// Summarise one table pair by its median and its worst point, in ps
void add_table_figures(std::vector<ShiftFigure>& figures, ShiftFigure figure, const Table& first_table,
                       const Table& second_table, const ShiftContext& context, const std::string& what) {
    std::vector<PointShift> points;
    try {
        points = table_shifts(first_table, second_table);
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{} against {}: {}: {}", context.first_path, context.second_path, what,
                                             error.what()));
    }
    std::vector<double> shifts, percents;
    for (const PointShift& point : points) {
        shifts.push_back(point.shift * ps_per_ns);
        percents.push_back(point.percent);
    }
    figure.statistic = "median";
    figure.shift = median(shifts);
    figure.percent = median(percents);
    figures.push_back(figure);

    const PointShift& worst = points[worst_index(shifts)];
    figure.statistic = "worst";
    figure.shift = worst.shift * ps_per_ns;
    figure.percent = worst.percent;
    figure.slew = worst.slew;
    figure.load = worst.load;
    figure.first_value = worst.first * ps_per_ns;
    figure.second_value = worst.second * ps_per_ns;
    figures.push_back(figure);
}

}  // namespace

PolicyPair parse_policy_pair(const std::string& text) {
    const auto colon = text.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == text.size() ||
        text.find(':', colon + 1) != std::string::npos)
        throw std::runtime_error("a policy pair is written FIRST:SECOND (coupled:plain), not '" + text + "'");
    PolicyPair pair{text.substr(0, colon), text.substr(colon + 1)};
    if (pair.first == pair.second) throw std::runtime_error("the pair " + text + " compares a policy with itself");
    return pair;
}

std::vector<PolicyPair> default_policy_pairs() {
    return {{"grounded", "coupled"}, {"reduced", "coupled"}, {"coupled", "plain"}};
}

std::vector<PointShift> table_shifts(const Table& first, const Table& second) {
    check_shape(first, "first");
    check_shape(second, "second");
    const bool same_axes = first.index_1 == second.index_1 && first.index_2 == second.index_2;

    std::vector<PointShift> points;
    for (std::size_t i = 0; i < first.index_1.size(); ++i)
        for (std::size_t j = 0; j < first.index_2.size(); ++j) {
            PointShift point;
            point.slew = first.index_1[i];
            point.load = first.index_2[j];
            point.first = first.values[i][j];
            point.second = same_axes ? second.values[i][j] : interpolate(second, point.slew, point.load);
            point.shift = point.first - point.second;
            point.percent = percent_of(point.shift, point.second,
                                       fmt::format("at slew {} ns and load {} pF", point.slew, point.load));
            points.push_back(point);
        }
    return points;
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("the median of no values");
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    if (values.size() % 2 == 1) return values[middle];
    return 0.5 * (values[middle - 1] + values[middle]);
}

std::size_t worst_index(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("the worst of no values");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < values.size(); ++k)
        if (std::fabs(values[k]) > std::fabs(values[worst])) worst = k;
    return worst;
}

std::vector<ShiftFigure> compare_cells(const Cell& first, const Cell& second, const ShiftContext& context) {
    const std::string& first_path = context.first_path;
    const std::string& second_path = context.second_path;
    if (first.name != second.name)
        throw std::runtime_error(fmt::format("{} holds {} and {} holds {}", first_path, first.name, second_path,
                                             second.name));
    refuse_three_state(first, first_path);
    refuse_three_state(second, second_path);

    ShiftFigure base;
    base.library = context.library;
    base.cell = first.name;
    base.corner = context.corner;
    base.first = context.pair.first;
    base.second = context.pair.second;
    std::vector<ShiftFigure> figures;

    // Match the arcs of both policies
    const auto first_arcs = arcs_of(first, first_path);
    const auto second_arcs = arcs_of(second, second_path);
    auto missing_arc = [&](const ArcKey& key, const TimingGroup& group, const std::string& has,
                           const std::string& lacks) {
        return std::runtime_error(fmt::format("arc {} of {} is in {} and missing from {}",
                                              arc_name(std::get<0>(key), group), first.name, has, lacks));
    };
    for (const auto& [key, group] : second_arcs)
        if (!first_arcs.count(key)) throw missing_arc(key, *group, second_path, first_path);

    for (const Pin& pin : first.pins)
        for (const TimingGroup& group : pin.timing) {
            const ArcKey key = arc_key(pin.name, group);
            const auto match = second_arcs.find(key);
            if (match == second_arcs.end()) throw missing_arc(key, group, first_path, second_path);
            const TimingGroup& other = *match->second;

            for (const TableKind& kind : table_kinds) {
                const auto& first_table = group.*(kind.table);
                const auto& second_table = other.*(kind.table);
                if (!first_table && !second_table) continue;
                if (!first_table || !second_table)
                    throw std::runtime_error(fmt::format("{} of arc {} of {} is in {} and missing from {}", kind.name,
                                                         arc_name(pin.name, group), first.name,
                                                         first_table ? first_path : second_path,
                                                         first_table ? second_path : first_path));
                ShiftFigure figure = base;
                figure.kind = kind.kind;
                figure.pin = pin.name;
                figure.related_pin = group.related_pin;
                figure.timing_sense = group.timing_sense;
                figure.when = group.when;
                figure.quantity = kind.name;
                add_table_figures(figures, figure, *first_table, *second_table, context,
                                  fmt::format("{} of arc {}", kind.name, arc_name(pin.name, group)));
            }

            // Compare each sigma table that both policies carry
            for (const TableKind& kind : table_kinds)
                for (const char* sigma_type : {"early", "late"}) {
                    const SigmaTable* first_sigma = find_sigma(group, kind.name, sigma_type);
                    const SigmaTable* second_sigma = find_sigma(other, kind.name, sigma_type);
                    if (!first_sigma && !second_sigma) continue;
                    if (!first_sigma || !second_sigma)
                        throw std::runtime_error(fmt::format(
                            "{} sigma of {} of arc {} of {} is in {} and missing from {}", sigma_type, kind.name,
                            arc_name(pin.name, group), first.name, first_sigma ? first_path : second_path,
                            first_sigma ? second_path : first_path));
                    ShiftFigure figure = base;
                    figure.kind = "sigma";
                    figure.pin = pin.name;
                    figure.related_pin = group.related_pin;
                    figure.timing_sense = group.timing_sense;
                    figure.when = group.when;
                    figure.quantity = kind.name;
                    figure.sigma_type = sigma_type;
                    add_table_figures(figures, figure, first_sigma->table, second_sigma->table, context,
                                      fmt::format("{} sigma of {} of arc {}", sigma_type, kind.name,
                                                  arc_name(pin.name, group)));
                }
        }

    // Compare the input capacitances pin by pin
    for (const Pin& pin : second.pins)
        if (!find_pin(first, pin.name))
            throw std::runtime_error(fmt::format("{}: pin {} is in {} and missing from {}", first.name, pin.name,
                                                 second_path, first_path));
    for (const Pin& pin : first.pins) {
        const Pin* other = find_pin(second, pin.name);
        if (!other)
            throw std::runtime_error(fmt::format("{}: pin {} is in {} and missing from {}", first.name, pin.name,
                                                 first_path, second_path));
        if (pin.direction != other->direction)
            throw std::runtime_error(fmt::format("{}: pin {} is an {} in {} and an {} in {}", first.name, pin.name,
                                                 pin.direction, first_path, other->direction, second_path));
        if (pin.direction != "input") continue;

        const std::pair<const char*, std::optional<double> Pin::*> capacitances[] = {
            {"rise_capacitance", &Pin::rise_capacitance}, {"fall_capacitance", &Pin::fall_capacitance}};
        for (const auto& [name, member] : capacitances) {
            const auto& first_value = pin.*member;
            const auto& second_value = other->*member;
            if (!first_value || !second_value)
                throw std::runtime_error(fmt::format("{}: pin {} has no {} in {}", first.name, pin.name, name,
                                                     first_value ? second_path : first_path));
            ShiftFigure figure = base;
            figure.kind = "capacitance";
            figure.pin = pin.name;
            figure.quantity = name;
            figure.statistic = "value";
            figure.first_value = *first_value * ff_per_pf;
            figure.second_value = *second_value * ff_per_pf;
            figure.shift = *figure.first_value - *figure.second_value;
            figure.percent = percent_of(figure.shift, *figure.second_value,
                                        fmt::format("{} {} of pin {}", first.name, name, pin.name));
            figures.push_back(figure);
        }
    }
    return figures;
}

}  // namespace fsig
