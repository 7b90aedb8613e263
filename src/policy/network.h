// Parasitic RC network
#pragma once

#include <map>
#include <string>
#include <vector>

#include <Eigen/SparseCore>

#include "netlist/netlist.h"

namespace fsig {

// Node limit of one elimination, which bounds the fill it makes
constexpr int neighbour_limit = 64;

struct NetworkOptions {
    std::string reference;               // substrate net, required
    std::vector<std::string> keep;       // nodes kept as if they were device terminals
};

// Capacitance and conductance as nodal (Laplacian) matrices over every node of the netlist,
// the reference's nodes among them. An off-diagonal entry is minus the element between two
// nodes, and a diagonal entry is the total at its node.
struct Network {
    std::vector<std::string> nodes;
    std::map<std::string, int> index;
    std::vector<int> conductor;          // node to conductor, by union-find over the resistors
    std::vector<bool> terminal;          // port, global, device terminal or kept node
    std::vector<bool> retained;          // per conductor: it holds a terminal
    std::vector<bool> has_resistor;      // per conductor
    int reference_node = -1;             // the node named by the reference option
    int reference_conductor = -1;
    Eigen::SparseMatrix<double> capacitance;
    Eigen::SparseMatrix<double> conductance;

    int size() const { return static_cast<int>(nodes.size()); }
    bool on_reference(int node) const { return conductor[node] == reference_conductor; }
    std::vector<int> conductor_nodes(int id) const;
};

Network build_network(const Netlist& netlist, const NetworkOptions& options);

// Refuse a reference that is not the net of the n-channel bodies (fourth terminal of every
// device whose model contains nfet), bodies on more than one net, and a netlist without an
// n-channel device. Nets are joined over the resistors, so VNB.t0 is the net of VNB.
void check_substrate(const Netlist& netlist, const std::string& reference);

// Element between two nodes, and every node joined to one by a nonzero element
double element(const Eigen::SparseMatrix<double>& matrix, int first, int second);
std::vector<int> neighbours(const Eigen::SparseMatrix<double>& matrix, int node);

// Neighbours of a node in either matrix, in node order
std::vector<int> all_neighbours(const Network& network, int node);

// Add an element between two different nodes, keeping every row sum zero
void add_element(Eigen::SparseMatrix<double>& matrix, int first, int second, double value);

// Remove every element at a node
void detach(Eigen::SparseMatrix<double>& matrix, int node);

// Eliminate a node by star-mesh, the exact Schur complement of that node
void star_mesh(Eigen::SparseMatrix<double>& matrix, int node);

// Copy of the netlist whose parasitic block holds the network's elements. With
// keep_resistors the input's resistor cards are written as they were read. The first line
// is "* CELL " and the note, which begins with the policy and a comma ("grounded, written
// by ..."), and the input's lines follow it.
Netlist write_network(const Netlist& input, const Network& network, bool keep_resistors,
                      const std::string& note);

}  // namespace fsig
