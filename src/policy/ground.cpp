// Floating elimination and grounding
#include "policy/ground.h"

#include <stdexcept>

#include <fmt/format.h>

namespace fsig {

namespace {

std::string member_list(const Network& network, int conductor) {
    std::string names;
    for (int node : network.conductor_nodes(conductor))
        names += (names.empty() ? "" : " ") + network.nodes[node];
    return names;
}

}  // namespace

void eliminate_floating(Network& network, std::vector<std::string>& log) {
    std::vector<int> floating;
    for (int node = 0; node < network.size(); ++node) {
        int conductor = network.conductor[node];
        if (network.retained[conductor])
            continue;
        if (network.has_resistor[conductor])
            throw std::runtime_error(fmt::format(
                "floating conductor {{{}}} contains a resistor, and one capacitance cannot stand for its dynamics",
                member_list(network, conductor)));
        floating.push_back(node);
    }

    // Take the floating node with the fewest neighbours each turn, by name on a tie
    while (!floating.empty()) {
        std::size_t pick = 0;
        std::size_t fewest = 0;
        for (std::size_t candidate = 0; candidate < floating.size(); ++candidate) {
            std::size_t count = all_neighbours(network, floating[candidate]).size();
            bool better = candidate == 0 || count < fewest ||
                          (count == fewest && network.nodes[floating[candidate]] < network.nodes[floating[pick]]);
            if (better) {
                pick = candidate;
                fewest = count;
            }
        }
        int node = floating[pick];
        if (fewest > static_cast<std::size_t>(neighbour_limit))
            throw std::runtime_error(fmt::format(
                "floating node {} has {} neighbours, above the limit of {}; write the coupled netlist instead",
                network.nodes[node], fewest, neighbour_limit));

        star_mesh(network.capacitance, node);
        log.push_back(fmt::format("eliminated floating conductor {} ({} neighbours)", network.nodes[node], fewest));
        floating.erase(floating.begin() + static_cast<std::ptrdiff_t>(pick));
    }
}

void ground_coupling(Network& network, std::vector<std::string>& log) {
    const int reference = network.reference_node;
    int moved = 0;
    double total = 0.0;
    for (int first = 0; first < network.size(); ++first) {
        for (int second : neighbours(network.capacitance, first)) {
            if (second <= first)
                continue;
            bool same = network.conductor[first] == network.conductor[second];
            if (same || network.on_reference(first) || network.on_reference(second))
                continue;

            // Remove the coupling and put its full value on each end
            double value = element(network.capacitance, first, second);
            add_element(network.capacitance, first, second, -value);
            add_element(network.capacitance, first, reference, value);
            add_element(network.capacitance, second, reference, value);
            ++moved;
            total += value;
        }
    }
    log.push_back(fmt::format("grounded {} coupling capacitances ({:.6g} fF) at both ends to {}", moved,
                              total * 1e15, network.nodes[reference]));
}

GroundResult ground_network(const Netlist& netlist, const NetworkOptions& options) {
    GroundResult result{build_network(netlist, options), {}};
    eliminate_floating(result.network, result.log);
    ground_coupling(result.network, result.log);
    return result;
}

}  // namespace fsig
