// Parasitic RC network
#include "policy/network.h"

#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace fsig {

namespace {

// Names after .global cards, anywhere in the file
std::set<std::string> global_names(const Netlist& netlist) {
    std::set<std::string> names{"0", "gnd"};
    for (const Netlist::Entry& entry : netlist.entries) {
        if (entry.kind != Netlist::EntryKind::text)
            continue;
        std::istringstream stream(entry.text);
        std::string word;
        if (!(stream >> word) || lower_case(word) != ".global")
            continue;
        while (stream >> word)
            names.insert(lower_case(word));
    }
    return names;
}

struct UnionFind {
    std::vector<int> parent;

    explicit UnionFind(int size) : parent(static_cast<std::size_t>(size)) {
        std::iota(parent.begin(), parent.end(), 0);
    }

    int find(int node) {
        while (parent[node] != node) {
            parent[node] = parent[parent[node]];
            node = parent[node];
        }
        return node;
    }

    void join(int first, int second) {
        first = find(first);
        second = find(second);
        if (first != second)
            parent[std::max(first, second)] = std::min(first, second);
    }
};

}  // namespace

std::vector<int> Network::conductor_nodes(int id) const {
    std::vector<int> members;
    for (int node = 0; node < size(); ++node)
        if (conductor[node] == id)
            members.push_back(node);
    return members;
}

Network build_network(const Netlist& netlist, const NetworkOptions& options) {
    if (options.reference.empty())
        throw std::runtime_error("a reference net is required (the substrate net, VNB in sky130 cells)");
    Network network;

    // Number the nodes in order of first appearance
    auto add_node = [&network](const std::string& name) {
        auto [found, added] = network.index.emplace(name, static_cast<int>(network.nodes.size()));
        if (added)
            network.nodes.push_back(name);
        return found->second;
    };
    for (const std::string& port : netlist.ports)
        add_node(port);
    for (const Device& device : netlist.devices)
        for (const std::string& node : device.nodes)
            add_node(node);
    for (const Parasitic& parasitic : netlist.parasitics) {
        add_node(parasitic.first);
        add_node(parasitic.second);
    }
    const int count = network.size();

    // Mark ports, globals, device terminals and kept nodes
    network.terminal.assign(static_cast<std::size_t>(count), false);
    for (const std::string& port : netlist.ports)
        network.terminal[network.index.at(port)] = true;
    std::set<std::string> globals = global_names(netlist);
    for (int node = 0; node < count; ++node)
        if (globals.count(lower_case(network.nodes[node])) != 0)
            network.terminal[node] = true;
    for (const Device& device : netlist.devices)
        for (const std::string& node : device.nodes)
            network.terminal[network.index.at(node)] = true;
    for (const std::string& name : options.keep) {
        auto found = network.index.find(name);
        if (found == network.index.end())
            throw std::runtime_error(fmt::format("kept node {} is not a node of {}", name, netlist.source));
        network.terminal[found->second] = true;
    }

    // Join conductors over the resistors
    UnionFind sets(count);
    for (const Parasitic& parasitic : netlist.parasitics)
        if (parasitic.kind == ParasiticKind::resistor)
            sets.join(network.index.at(parasitic.first), network.index.at(parasitic.second));
    std::map<int, int> numbering;
    network.conductor.resize(static_cast<std::size_t>(count));
    for (int node = 0; node < count; ++node) {
        auto [found, added] = numbering.emplace(sets.find(node), static_cast<int>(numbering.size()));
        network.conductor[node] = found->second;
    }
    network.retained.assign(numbering.size(), false);
    network.has_resistor.assign(numbering.size(), false);
    for (int node = 0; node < count; ++node)
        if (network.terminal[node])
            network.retained[network.conductor[node]] = true;
    for (const Parasitic& parasitic : netlist.parasitics)
        if (parasitic.kind == ParasiticKind::resistor)
            network.has_resistor[network.conductor[network.index.at(parasitic.first)]] = true;

    // Find the reference, which is never node 0 unless it is named
    auto reference = network.index.find(options.reference);
    if (reference == network.index.end())
        throw std::runtime_error(
            fmt::format("reference {} is not a node of {}", options.reference, netlist.source));
    network.reference_node = reference->second;
    network.reference_conductor = network.conductor[reference->second];

    // Fill both matrices
    network.capacitance.resize(count, count);
    network.conductance.resize(count, count);
    for (const Parasitic& parasitic : netlist.parasitics) {
        int first = network.index.at(parasitic.first);
        int second = network.index.at(parasitic.second);
        if (parasitic.kind == ParasiticKind::resistor)
            add_element(network.conductance, first, second, 1.0 / parasitic.value);
        else
            add_element(network.capacitance, first, second, parasitic.value);
    }
    return network;
}

void check_substrate(const Netlist& netlist, const std::string& reference) {
    Network network = build_network(netlist, {reference, {}});

    // Gather the bodies of the n-channel devices on one net
    const Device* first = nullptr;
    int body_conductor = -1;
    for (const Device& device : netlist.devices) {
        if (lower_case(device.model).find("nfet") == std::string::npos)
            continue;
        if (device.nodes.size() < 4)
            throw NetlistError(netlist.source, device.line,
                               fmt::format("n-channel device {} has no fourth (body) terminal", device.name));
        int conductor = network.conductor[network.index.at(device.nodes[3])];
        if (first == nullptr) {
            first = &device;
            body_conductor = conductor;
        } else if (conductor != body_conductor) {
            throw NetlistError(netlist.source, device.line,
                               fmt::format("n-channel bodies are on more than one net: {} has body {} and {} has "
                                           "body {}, and no resistor joins them",
                                           first->name, first->nodes[3], device.name, device.nodes[3]));
        }
    }
    if (first == nullptr)
        throw std::runtime_error(fmt::format(
            "{} has no n-channel device (model containing nfet), whose body would name the substrate net",
            netlist.source));

    // Name the substrate by its port when it has one
    if (network.reference_conductor != body_conductor) {
        std::string substrate = first->nodes[3];
        for (const std::string& port : netlist.ports)
            if (network.conductor[network.index.at(port)] == body_conductor) {
                substrate = port;
                break;
            }
        throw std::runtime_error(fmt::format("reference {} is not the substrate net of {}, which is {} (the body of "
                                             "n-channel device {} is {})",
                                             reference, netlist.source, substrate, first->name, first->nodes[3]));
    }
}

double element(const Eigen::SparseMatrix<double>& matrix, int first, int second) {
    return -matrix.coeff(first, second);
}

std::vector<int> neighbours(const Eigen::SparseMatrix<double>& matrix, int node) {
    std::vector<int> found;
    for (Eigen::SparseMatrix<double>::InnerIterator entry(matrix, node); entry; ++entry)
        if (entry.row() != node && entry.value() != 0.0)
            found.push_back(static_cast<int>(entry.row()));
    std::sort(found.begin(), found.end());
    return found;
}

std::vector<int> all_neighbours(const Network& network, int node) {
    std::vector<int> capacitive = neighbours(network.capacitance, node);
    std::vector<int> resistive = neighbours(network.conductance, node);
    std::vector<int> both;
    std::set_union(capacitive.begin(), capacitive.end(), resistive.begin(), resistive.end(),
                   std::back_inserter(both));
    return both;
}

void add_element(Eigen::SparseMatrix<double>& matrix, int first, int second, double value) {
    if (first == second || value == 0.0)
        return;
    matrix.coeffRef(first, second) -= value;
    matrix.coeffRef(second, first) -= value;
    matrix.coeffRef(first, first) += value;
    matrix.coeffRef(second, second) += value;
}

void detach(Eigen::SparseMatrix<double>& matrix, int node) {
    for (int other : neighbours(matrix, node))
        add_element(matrix, node, other, -element(matrix, node, other));

    // Clear what rounding left on the diagonal and the cancelled entries
    matrix.coeffRef(node, node) = 0.0;
    for (Eigen::SparseMatrix<double>::InnerIterator entry(matrix, node); entry; ++entry)
        entry.valueRef() = 0.0;
}

void star_mesh(Eigen::SparseMatrix<double>& matrix, int node) {
    std::vector<int> around = neighbours(matrix, node);
    std::vector<double> values;
    double total = 0.0;
    for (int other : around) {
        values.push_back(element(matrix, node, other));
        total += values.back();
    }

    // Join every pair of neighbours by the product over the total
    detach(matrix, node);
    if (total == 0.0)
        return;
    for (std::size_t first = 0; first < around.size(); ++first)
        for (std::size_t second = first + 1; second < around.size(); ++second)
            add_element(matrix, around[first], around[second], values[first] * values[second] / total);
}

Netlist write_network(const Netlist& input, const Network& network, bool keep_resistors, const std::string& note) {
    Netlist output = input;
    output.parasitics.clear();

    // Take element names that no device uses
    std::set<std::string> taken;
    for (const Device& device : input.devices)
        taken.insert(lower_case(device.name));
    if (keep_resistors)
        for (const Parasitic& parasitic : input.parasitics)
            if (parasitic.kind == ParasiticKind::resistor)
                taken.insert(lower_case(parasitic.name));
    int serial = 0;
    auto fresh_name = [&](char letter) {
        std::string name;
        do
            name = fmt::format("{}{}", letter, serial++);
        while (taken.count(lower_case(name)) != 0);
        return name;
    };

    // Write the elements of a matrix in node order
    auto write_matrix = [&](const Eigen::SparseMatrix<double>& matrix, ParasiticKind kind) {
        serial = 0;
        for (int first = 0; first < network.size(); ++first)
            for (int second : neighbours(matrix, first)) {
                if (second <= first)
                    continue;
                double value = element(matrix, first, second);
                if (!(value > 0.0))
                    throw std::runtime_error(fmt::format("element between {} and {} came out as {}",
                                                         network.nodes[first], network.nodes[second], value));
                bool resistor = kind == ParasiticKind::resistor;
                output.parasitics.push_back({kind, fresh_name(resistor ? 'R' : 'C'), network.nodes[first],
                                             network.nodes[second], resistor ? 1.0 / value : value, 0});
            }
    };
    if (keep_resistors) {
        for (const Parasitic& parasitic : input.parasitics)
            if (parasitic.kind == ParasiticKind::resistor)
                output.parasitics.push_back(parasitic);
    } else {
        write_matrix(network.conductance, ParasiticKind::resistor);
    }
    write_matrix(network.capacitance, ParasiticKind::capacitor);

    // Name the cell, policy and writer on the first line, ahead of the input's own header
    output.entries.insert(output.entries.begin(),
                          Netlist::Entry{Netlist::EntryKind::text, fmt::format("* {} {}", input.name, note), 0});
    return output;
}

}  // namespace fsig
