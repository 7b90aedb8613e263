// Shared helpers of the policy tests
#pragma once

#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "netlist/netlist.h"
#include "policy/network.h"

namespace policy_test {

inline std::string case_path(const std::string& name) {
    return std::string(FSIG_SOURCE_DIR) + "/tests/cases/policy/" + name;
}

inline fsig::Netlist read_case(const std::string& name) {
    std::cout << "policy: reading " << name << "\n";
    return fsig::read_netlist(case_path(name));
}

inline int node(const fsig::Network& network, const std::string& name) {
    return network.index.at(name);
}

// Element between two named nodes, in farads or siemens
inline double between(const Eigen::SparseMatrix<double>& matrix, const fsig::Network& network,
                      const std::string& first, const std::string& second) {
    return fsig::element(matrix, node(network, first), node(network, second));
}

// Dense Schur complement that eliminates the given nodes, in the order of the remaining ones
inline Eigen::MatrixXd dense_schur(const Eigen::SparseMatrix<double>& matrix, const std::vector<int>& gone,
                                   std::vector<int>& kept) {
    Eigen::MatrixXd dense(matrix);
    kept.clear();
    for (int index = 0; index < dense.rows(); ++index)
        if (std::find(gone.begin(), gone.end(), index) == gone.end())
            kept.push_back(index);
    auto pick = [&dense](const std::vector<int>& rows, const std::vector<int>& columns) {
        Eigen::MatrixXd block(rows.size(), columns.size());
        for (std::size_t row = 0; row < rows.size(); ++row)
            for (std::size_t column = 0; column < columns.size(); ++column)
                block(row, column) = dense(rows[row], columns[column]);
        return block;
    };
    Eigen::MatrixXd inner = pick(gone, gone);
    return pick(kept, kept) - pick(kept, gone) * inner.inverse() * pick(gone, kept);
}

// Netlist written and read back, as a command writes it
inline fsig::Netlist round_trip(const fsig::Netlist& netlist) {
    std::ostringstream text;
    fsig::write_netlist(netlist, text);
    std::istringstream input(text.str());
    return fsig::parse_netlist(input, "written.spice");
}

}  // namespace policy_test
