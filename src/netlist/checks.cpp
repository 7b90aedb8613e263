// Port and device checks of extracted netlists
#include "netlist/checks.h"

#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>
#include <fmt/ranges.h>

namespace fsig {

namespace {

const std::vector<std::string> compared_parameters = {"w", "l", "ad", "as", "pd", "ps"};

std::string joined(const std::vector<std::string>& items) {
    return fmt::format("{}", fmt::join(items, " "));
}

// Compared view of one device
struct Signature {
    std::string model;
    std::vector<std::string> nodes;
    std::vector<std::optional<double>> numbers;
    std::string key;
};

Signature signature(const Device& device, bool coupled, const std::string& source) {
    Signature result;
    result.model = device.letter() + std::string(":") + lower_case(device.model) + lower_case(device.value);
    for (const std::string& node : device.nodes)
        result.nodes.push_back(coupled ? base_net(node) : node);
    try {
        for (const std::string& key : compared_parameters)
            result.numbers.push_back(device.number(key));
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(fmt::format("{}: {}", source, error.what()));
    }

    result.key = result.model + " | " + joined(result.nodes);
    for (const std::optional<double>& number : result.numbers)
        result.key += number ? fmt::format(" {:.9g}", *number) : std::string(" -");
    return result;
}

std::string show(const std::optional<double>& number) {
    return number ? fmt::format("{:.9g}", *number) : std::string("absent");
}

// Name the first field in which two devices differ
std::string difference(const Signature& coupled, const Signature& plain) {
    if (coupled.model != plain.model)
        return fmt::format("model ({} against {})", coupled.model, plain.model);
    if (coupled.nodes.size() != plain.nodes.size())
        return fmt::format("node count ({} against {})", coupled.nodes.size(), plain.nodes.size());
    for (std::size_t index = 0; index < plain.nodes.size(); ++index)
        if (coupled.nodes[index] != plain.nodes[index])
            return fmt::format("node {} ({} against {})", index + 1, coupled.nodes[index], plain.nodes[index]);
    for (std::size_t index = 0; index < compared_parameters.size(); ++index)
        if (show(coupled.numbers[index]) != show(plain.numbers[index]))
            return fmt::format("{} ({} against {})", compared_parameters[index], show(coupled.numbers[index]),
                               show(plain.numbers[index]));
    return "nothing";
}

}  // namespace

std::vector<std::string> read_cdl_ports(const std::string& path, const std::string& cell) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(fmt::format("cannot open CDL {}", path));

    // Join continuation lines and keep each card's first line number
    std::vector<std::pair<int, std::string>> cards;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (!line.empty() && line.front() == '+' && !cards.empty())
            cards.back().second += " " + line.substr(1);
        else
            cards.emplace_back(number, line);
    }

    std::vector<std::string> ports;
    int found_at = 0;
    for (const auto& [card_line, text] : cards) {
        std::vector<std::string> tokens = split_words(text);
        if (tokens.size() < 2 || lower_case(tokens[0]) != ".subckt" || tokens[1] != cell)
            continue;
        if (found_at != 0)
            throw std::runtime_error(
                fmt::format("{}:{}: cell {} is defined again (first at line {})", path, card_line, cell, found_at));
        found_at = card_line;
        for (std::size_t index = 2; index < tokens.size() && tokens[index].find('=') == std::string::npos; ++index)
            ports.push_back(tokens[index]);
    }
    if (found_at == 0)
        throw std::runtime_error(fmt::format("CDL {} has no .subckt {}", path, cell));
    return ports;
}

void check_ports(const Netlist& netlist, const std::string& cell, const std::vector<std::string>& cdl_ports) {
    if (netlist.name != cell)
        throw std::runtime_error(fmt::format("{}: subcircuit is {}, expected {}", netlist.source, netlist.name, cell));
    if (netlist.ports == cdl_ports)
        return;

    // Describe missing and extra ports before a change of order
    std::vector<std::string> missing;
    std::vector<std::string> extra;
    for (const std::string& port : cdl_ports)
        if (std::find(netlist.ports.begin(), netlist.ports.end(), port) == netlist.ports.end())
            missing.push_back(port);
    for (const std::string& port : netlist.ports)
        if (std::find(cdl_ports.begin(), cdl_ports.end(), port) == cdl_ports.end())
            extra.push_back(port);

    std::string reason;
    if (!missing.empty())
        reason += fmt::format(", missing {}", joined(missing));
    if (!extra.empty())
        reason += fmt::format(", extra {}", joined(extra));
    if (reason.empty() && netlist.ports.size() != cdl_ports.size())
        reason = ", a port is repeated";
    if (reason.empty())
        reason = ", the order differs";
    throw std::runtime_error(fmt::format("{}: ports of {} are ({}), the CDL has ({}){}", netlist.source, cell,
                                         joined(netlist.ports), joined(cdl_ports), reason));
}

std::string base_net(const std::string& node) {
    std::size_t dot = node.rfind('.');
    if (dot == std::string::npos || dot + 2 > node.size() || dot == 0)
        return node;
    char kind = node[dot + 1];
    bool digits = dot + 2 < node.size() &&
                  std::all_of(node.begin() + static_cast<std::ptrdiff_t>(dot + 2), node.end(),
                              [](char character) { return std::isdigit(static_cast<unsigned char>(character)); });
    return (kind == 't' || kind == 'n') && digits ? node.substr(0, dot) : node;
}

void check_plain(const Netlist& coupled, const Netlist& plain) {
    for (const Parasitic& parasitic : plain.parasitics)
        throw NetlistError(plain.source, parasitic.line,
                           fmt::format("plain netlist holds {}, a wiring element", parasitic.name));
    for (const Device& device : plain.devices)
        if (device.letter() == 'R' || device.letter() == 'C')
            throw NetlistError(plain.source, device.line,
                               fmt::format("plain netlist holds {}, a wiring element", device.name));
    if (coupled.devices.size() != plain.devices.size())
        throw std::runtime_error(fmt::format("{} has {} devices and {} has {}", coupled.source, coupled.devices.size(),
                                             plain.source, plain.devices.size()));

    // Pair devices on equal signatures
    std::vector<Signature> coupled_signatures;
    std::multimap<std::string, std::size_t> unmatched;
    for (const Device& device : coupled.devices) {
        coupled_signatures.push_back(signature(device, true, coupled.source));
        unmatched.emplace(coupled_signatures.back().key, coupled_signatures.size() - 1);
    }
    for (const Device& device : plain.devices) {
        Signature wanted = signature(device, false, plain.source);
        auto match = unmatched.find(wanted.key);
        if (match != unmatched.end()) {
            unmatched.erase(match);
            continue;
        }

        // Compare with the coupled device of the same name when it is left over
        std::string detail;
        for (const auto& [key, index] : unmatched) {
            if (coupled.devices[index].name == device.name) {
                detail = fmt::format(", and coupled {} (line {}) differs in {}", device.name,
                                     coupled.devices[index].line, difference(coupled_signatures[index], wanted));
                break;
            }
        }
        throw NetlistError(plain.source, device.line,
                           fmt::format("plain device {} matches no device of {}{}", device.name, coupled.source, detail));
    }
}

}  // namespace fsig
