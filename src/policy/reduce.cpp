// TICER reduction of fast internal nodes
#include "policy/reduce.h"

#include <limits>
#include <stdexcept>

#include <fmt/format.h>

namespace fsig {

bool is_internal(const Network& network, int node) {
    return !network.terminal[node] && !network.on_reference(node);
}

double time_constant(const Network& network, int node) {
    double conductance = network.conductance.coeff(node, node);
    if (!(conductance > 0.0))
        return std::numeric_limits<double>::infinity();
    return network.capacitance.coeff(node, node) / conductance;
}

void ticer_eliminate(Network& network, int node) {
    std::vector<int> resistive = neighbours(network.conductance, node);
    std::vector<double> shares;
    double total = 0.0;
    for (int other : resistive) {
        shares.push_back(element(network.conductance, node, other));
        total += shares.back();
    }
    if (!(total > 0.0))
        throw std::runtime_error(fmt::format("node {} has no conductance to share its capacitance", network.nodes[node]));

    // Move each capacitance to the resistive neighbours
    std::vector<int> capacitive = neighbours(network.capacitance, node);
    std::vector<double> values;
    for (int other : capacitive)
        values.push_back(element(network.capacitance, node, other));
    detach(network.capacitance, node);
    for (std::size_t first = 0; first < capacitive.size(); ++first)
        for (std::size_t second = 0; second < resistive.size(); ++second)
            add_element(network.capacitance, capacitive[first], resistive[second],
                        values[first] * shares[second] / total);

    star_mesh(network.conductance, node);
}

ReduceResult reduce_network(const Netlist& netlist, const NetworkOptions& options, double tau) {
    if (!(tau > 0.0))
        throw std::runtime_error(fmt::format("tau {} s is not positive", tau));
    ReduceResult result{build_network(netlist, options), 0, 0, {}};
    Network& network = result.network;

    std::vector<bool> done(static_cast<std::size_t>(network.size()), false);
    for (int node = 0; node < network.size(); ++node)
        done[node] = !is_internal(network, node);

    // Take the fastest internal node each turn, until none is below tau
    while (true) {
        int pick = -1;
        double fastest = tau;
        for (int node = 0; node < network.size(); ++node) {
            if (done[node])
                continue;
            double constant = time_constant(network, node);
            if (constant < fastest) {
                fastest = constant;
                pick = node;
            }
        }
        if (pick < 0)
            break;
        done[pick] = true;

        std::size_t count = all_neighbours(network, pick).size();
        if (count > static_cast<std::size_t>(neighbour_limit)) {
            result.log.push_back(fmt::format("kept {} (tau {:.3g} fs): {} neighbours, above the limit of {}",
                                             network.nodes[pick], fastest * 1e15, count, neighbour_limit));
            ++result.kept_fast;
            continue;
        }
        ticer_eliminate(network, pick);
        ++result.eliminated;
    }
    return result;
}

}  // namespace fsig
