// Port admittance check of a reduced network
#include "policy/admittance.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <Eigen/SparseLU>
#include <fmt/format.h>

namespace fsig {

namespace {

constexpr double band = 35e9;
constexpr double pi = 3.14159265358979323846;

using ComplexSparse = Eigen::SparseMatrix<std::complex<double>>;

}  // namespace

std::vector<double> check_frequencies() {
    std::vector<double> frequencies{0.0};
    for (int step = 1; step <= 10; ++step)
        frequencies.push_back(band * step / 10.0);
    return frequencies;
}

Eigen::MatrixXcd port_admittance(const Network& network, const std::vector<int>& ports, double frequency) {
    const int count = network.size();
    const std::complex<double> s(0.0, 2.0 * pi * frequency);

    // Split the nodes into ports and inner nodes, dropping dead ones at DC
    std::vector<int> place(static_cast<std::size_t>(count), -1);
    std::vector<bool> is_port(static_cast<std::size_t>(count), false);
    for (std::size_t position = 0; position < ports.size(); ++position) {
        place[ports[position]] = static_cast<int>(position);
        is_port[ports[position]] = true;
    }
    int inner = 0;
    for (int node = 0; node < count; ++node) {
        if (is_port[node])
            continue;
        bool dead = frequency == 0.0 ? network.conductance.coeff(node, node) == 0.0
                                     : network.conductance.coeff(node, node) == 0.0 &&
                                           network.capacitance.coeff(node, node) == 0.0;
        if (!dead)
            place[node] = inner++;
    }

    // Gather Y = G + sC by blocks
    const int outer = static_cast<int>(ports.size());
    Eigen::MatrixXcd port_block = Eigen::MatrixXcd::Zero(outer, outer);
    Eigen::MatrixXcd cross = Eigen::MatrixXcd::Zero(inner, outer);
    std::vector<Eigen::Triplet<std::complex<double>>> inner_entries;
    auto take = [&](const Eigen::SparseMatrix<double>& matrix, std::complex<double> scale) {
        for (int column = 0; column < matrix.outerSize(); ++column)
            for (Eigen::SparseMatrix<double>::InnerIterator entry(matrix, column); entry; ++entry) {
                int row = static_cast<int>(entry.row());
                if (entry.value() == 0.0 || place[row] < 0 || place[column] < 0)
                    continue;
                std::complex<double> value = scale * entry.value();
                if (is_port[row] && is_port[column])
                    port_block(place[row], place[column]) += value;
                else if (!is_port[row] && is_port[column])
                    cross(place[row], place[column]) += value;
                else if (!is_port[row] && !is_port[column])
                    inner_entries.emplace_back(place[row], place[column], value);
            }
    };
    take(network.conductance, 1.0);
    if (frequency != 0.0)
        take(network.capacitance, s);
    if (inner == 0)
        return port_block;

    // Eliminate the inner nodes: Y_pp - Y_pi Y_ii^-1 Y_ip
    ComplexSparse inner_block(inner, inner);
    inner_block.setFromTriplets(inner_entries.begin(), inner_entries.end());
    Eigen::SparseLU<ComplexSparse> solver;
    solver.compute(inner_block);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error(fmt::format("inner nodes cannot be eliminated at {:.4g} GHz: {}", frequency * 1e-9,
                                             solver.lastErrorMessage()));
    Eigen::MatrixXcd solved = solver.solve(cross);
    if (solver.info() != Eigen::Success || !solved.allFinite())
        throw std::runtime_error(fmt::format("inner solve failed at {:.4g} GHz", frequency * 1e-9));
    return port_block - cross.transpose() * solved;
}

ReductionCheck check_reduction(const Netlist& original, const Netlist& reduced, const std::string& reference) {
    NetworkOptions options{reference, {}};
    Network before = build_network(original, options);
    Network after = build_network(reduced, options);
    ReductionCheck check;
    check.nodes_before = before.size();
    check.nodes_after = after.size();

    // Match the original's ports in the reduced network
    std::vector<int> ports_before, ports_after;
    for (int node = 0; node < before.size(); ++node) {
        if (!before.terminal[node] && !before.on_reference(node))
            continue;
        auto found = after.index.find(before.nodes[node]);
        if (found == after.index.end())
            throw std::runtime_error(fmt::format("node {} of {} is missing from {}", before.nodes[node],
                                                 original.source, reduced.source));
        ports_before.push_back(node);
        ports_after.push_back(found->second);
    }
    check.ports = static_cast<int>(ports_before.size());

    // Judge every entry above the floor of its row's diagonal, and every entry of a row whose
    // diagonal lies below the admittance floor against that floor. The first entry judged is
    // the worst until one is worse, so a check with no error still names its place.
    for (double frequency : check_frequencies()) {
        Eigen::MatrixXcd expected = port_admittance(before, ports_before, frequency);
        Eigen::MatrixXcd found = port_admittance(after, ports_after, frequency);
        for (int row = 0; row < check.ports; ++row) {
            double diagonal = std::abs(expected(row, row));
            bool small_row = !(diagonal >= admittance_floor);
            for (int column = 0; column < check.ports; ++column) {
                double size = std::abs(expected(row, column));
                if (!small_row && !(size > entry_floor * diagonal))
                    continue;
                ++check.entries;
                double scale = small_row ? std::max(size, admittance_floor) : size;
                double error = std::abs(found(row, column) - expected(row, column)) / scale;
                if (!std::isfinite(error))
                    throw std::runtime_error(fmt::format("admittance of {} is not finite at {:.4g} GHz",
                                                         reduced.source, frequency * 1e-9));
                if (error > check.worst || check.worst_where.empty()) {
                    check.worst = error;
                    check.worst_where = fmt::format("Y({}, {}) at {:.4g} GHz", before.nodes[ports_before[row]],
                                                    before.nodes[ports_before[column]], frequency * 1e-9);
                }
            }
        }
    }
    if (check.entries == 0)
        throw std::runtime_error(fmt::format("{} has no admittance entry to judge", original.source));
    return check;
}

}  // namespace fsig
