// Access resistance of transistor terminals
#include "netlist/access.h"

#include "common/text.h"
#include "netlist/checks.h"

#include <array>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <fmt/format.h>

namespace fsig {

namespace {

// Sheet resistances in milliohm per square of the resist classes of sky130A's ngspice extraction
// style, in the tech file's order: wells 0 to 3, diffusion 4 to 11, poly 12 to 16, local
// interconnect 17 and metals 18 to 23
const std::array<long, 24> sky130a_classes = {4400000, 2200000, 950000, 3050000, 120000, 197000, 114000, 191000,
                                              120000,  197000,  114000, 191000,  48200,  319800, 2000000, 48200,
                                              48200,   12800,   125,    125,     47,     47,     29,     5};
constexpr std::size_t first_diffusion = 4;
constexpr std::size_t last_diffusion = 11;
constexpr std::size_t first_contacted = 17;

const std::array<const char*, 2> terminal_keys = {"nrd", "nrs"};
const std::array<std::size_t, 2> terminal_nodes = {0, 2};
const std::array<const char*, 2> terminal_names = {"drain", "source"};

long whole_number(const std::string& token, const std::string& source, int line) {
    std::size_t used = 0;
    long value = 0;
    try {
        value = std::stol(token, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != token.size() || value < 0)
        throw NetlistError(source, line, fmt::format("cannot read the area or perimeter {}", token));
    return value;
}

// Name a node the way ext2spice -t# prints it
std::string printed_name(std::string name) {
    if (name.size() >= 2 && name.front() == '"' && name.back() == '"')
        name = name.substr(1, name.size() - 2);
    while (!name.empty() && name.back() == '#')
        name.pop_back();
    return name;
}

// Check that a device is a transistor of the kit, whose terminals this module judges
void require_transistor(const Device& device, const std::string& source) {
    std::string model = lower_case(device.model);
    bool kit_fet = model.rfind("sky130_fd_pr__nfet", 0) == 0 || model.rfind("sky130_fd_pr__pfet", 0) == 0;
    if (!(device.letter() == 'M' || (device.letter() == 'X' && kit_fet)))
        throw NetlistError(source, device.line,
                           fmt::format("{} has model {}, which is not a sky130 transistor, so its access "
                                       "resistance cannot be judged",
                                       device.name, device.model));
    if (device.nodes.size() != 4)
        throw NetlistError(source, device.line,
                           fmt::format("{} has {} nodes, and a transistor has four", device.name, device.nodes.size()));
}

// Read a terminal's nrd or nrs, naming the line when it is garbled or given twice
std::optional<double> terminal_value(const Device& device, const std::string& key, const std::string& source) {
    int given = 0;
    for (const Parameter& parameter : device.parameters)
        given += parameter.key == key ? 1 : 0;
    if (given > 1)
        throw NetlistError(source, device.line, fmt::format("{} gives {} {} times", device.name, key, given));
    try {
        return device.number(key);
    } catch (const std::runtime_error& error) {
        throw NetlistError(source, device.line, error.what());
    }
}

bool contacted_terminal(const DiffusionNets& contacts, const Device& device, std::size_t node,
                        const std::string& source) {
    std::string net = base_net(device.nodes[node]);
    auto found = contacts.contacted.find(net);
    if (found == contacts.contacted.end())
        throw NetlistError(source, device.line,
                           fmt::format("{} terminal of {} is on net {}, which is no diffusion net of {}",
                                       terminal_names[node == 0 ? 0 : 1], device.name, net, contacts.source));
    return found->second;
}

std::string show(const std::optional<double>& value) {
    return value ? fmt::format("{:g}", *value) : std::string("the models' default");
}

}  // namespace

DiffusionNets parse_ext_contacts(std::istream& input, const std::string& source) {
    DiffusionNets result;
    result.source = source;
    bool tech = false;
    bool style = false;
    bool classes = false;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::vector<std::string> tokens = split_words(line);
        if (tokens.empty())
            continue;

        // Check the extraction's technology, style and resist classes before any node
        if (tokens[0] == "tech") {
            if (tokens.size() != 2 || tokens[1] != "sky130A")
                throw NetlistError(source, number, "the extraction's technology is not sky130A");
            tech = true;
        } else if (tokens[0] == "style") {
            if (tokens.size() != 2 || tokens[1].rfind("ngspice", 0) != 0)
                throw NetlistError(source, number, "the extraction style is not sky130A's ngspice style");
            style = true;
        } else if (tokens[0] == "resistclasses") {
            std::vector<long> values;
            for (std::size_t index = 1; index < tokens.size(); ++index)
                values.push_back(whole_number(tokens[index], source, number));
            if (!std::equal(values.begin(), values.end(), sky130a_classes.begin(), sky130a_classes.end()))
                throw NetlistError(source, number,
                                   "the resist classes differ from those of sky130A's ngspice extraction style");
            classes = true;
        } else if (tokens[0] == "node") {
            if (!tech || !style || !classes)
                throw NetlistError(source, number, "a node record comes before the tech, style and resistclasses lines");

            // Read name, resistance, capacitance, position, type and one area and perimeter per class
            std::size_t expected = 7 + 2 * sky130a_classes.size();
            if (tokens.size() != expected)
                throw NetlistError(source, number,
                                   fmt::format("node record has {} fields, expected {}", tokens.size(), expected));
            bool diffusion = false;
            bool contacted = false;
            for (std::size_t index = 0; index < sky130a_classes.size(); ++index) {
                long area = whole_number(tokens[7 + 2 * index], source, number);
                whole_number(tokens[8 + 2 * index], source, number);
                if (area > 0 && index >= first_diffusion && index <= last_diffusion)
                    diffusion = true;
                if (area > 0 && index >= first_contacted)
                    contacted = true;
            }
            std::string name = printed_name(tokens[1]);
            if (name.empty())
                throw NetlistError(source, number, "node record has an empty name");
            if (diffusion && !result.contacted.emplace(name, contacted).second)
                throw NetlistError(source, number, fmt::format("node {} is recorded twice", name));
        }
    }
    if (!tech || !style || !classes)
        throw std::runtime_error(fmt::format("{} has no tech, style or resistclasses line", source));
    if (result.contacted.empty())
        throw std::runtime_error(fmt::format("{} records no diffusion net", source));
    return result;
}

DiffusionNets read_ext_contacts(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(fmt::format("cannot open {}", path));
    return parse_ext_contacts(input, path);
}

int set_access(Netlist& netlist, AccessPolicy policy, const DiffusionNets* contacts) {
    if (policy == AccessPolicy::plain && contacts == nullptr)
        throw std::runtime_error("the plain policy needs the contacts of the Magic extraction");
    int zeroed = 0;
    for (Device& device : netlist.devices) {
        require_transistor(device, netlist.source);

        // Drop nrd and nrs, then give zero where the policy asks for it
        std::vector<Parameter> kept;
        for (const Parameter& parameter : device.parameters)
            if (parameter.key != "nrd" && parameter.key != "nrs")
                kept.push_back(parameter);
        for (std::size_t side = 0; side < 2; ++side) {
            bool zero = policy == AccessPolicy::rc ||
                        !contacted_terminal(*contacts, device, terminal_nodes[side], netlist.source);
            if (zero) {
                kept.push_back({terminal_keys[side], "0"});
                ++zeroed;
            }
        }
        device.parameters = kept;

        // Write the card afresh from its fields
        std::string text = device.name;
        for (const std::string& node : device.nodes)
            text += " " + node;
        text += " " + device.model;
        for (const Parameter& parameter : device.parameters)
            text += " " + parameter.key + "=" + parameter.value;
        device.text = text;
    }
    return zeroed;
}

int check_access(const Netlist& netlist, AccessPolicy policy, const DiffusionNets* contacts) {
    if (policy == AccessPolicy::plain && contacts == nullptr)
        throw std::runtime_error("the plain check needs the contacts of the Magic extraction");
    if (policy == AccessPolicy::plain && !netlist.parasitics.empty())
        throw NetlistError(netlist.source, netlist.parasitics.front().line,
                           "a plain netlist holds a parasitic element");
    if (policy == AccessPolicy::rc && netlist.count(ParasiticKind::resistor) == 0)
        throw std::runtime_error(fmt::format("{} holds no parasitic resistor, so it is no RC netlist", netlist.source));

    // Collect the nodes that an extracted resistor touches
    std::set<std::string> networked;
    for (const Parasitic& parasitic : netlist.parasitics)
        if (parasitic.kind == ParasiticKind::resistor) {
            networked.insert(parasitic.first);
            networked.insert(parasitic.second);
        }

    int judged = 0;
    for (const Device& device : netlist.devices) {
        require_transistor(device, netlist.source);
        for (std::size_t side = 0; side < 2; ++side) {
            const std::string& node = device.nodes[terminal_nodes[side]];
            std::optional<double> value = terminal_value(device, terminal_keys[side], netlist.source);
            std::string where = fmt::format("{} terminal {} of {}", terminal_names[side], node, device.name);
            if (policy == AccessPolicy::rc) {
                if (networked.count(node) == 0)
                    throw NetlistError(netlist.source, device.line,
                                       fmt::format("{} has no extracted network, so its access resistance is missing",
                                                   where));
                if (!value || *value != 0.0)
                    throw NetlistError(netlist.source, device.line,
                                       fmt::format("{} has an extracted network and {} {}, so its access "
                                                   "resistance counts twice; it needs {}=0",
                                                   where, terminal_keys[side], show(value), terminal_keys[side]));
            } else if (contacted_terminal(*contacts, device, terminal_nodes[side], netlist.source)) {
                if (value)
                    throw NetlistError(netlist.source, device.line,
                                       fmt::format("{} is contacted and has {}={:g}; it keeps the models' default",
                                                   where, terminal_keys[side], *value));
            } else if (!value || *value != 0.0) {
                throw NetlistError(netlist.source, device.line,
                                   fmt::format("{} has no contact and {} {}; it needs {}=0", where,
                                               terminal_keys[side], show(value), terminal_keys[side]));
            }
            ++judged;
        }
    }
    if (judged == 0)
        throw std::runtime_error(fmt::format("{} holds no transistor", netlist.source));
    return judged;
}

}  // namespace fsig
