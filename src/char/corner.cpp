// Corner table of cells.toml
#include "char/corner.h"

#include <fmt/format.h>

#include <cmath>
#include <stdexcept>

#include "char/toml_file.h"

namespace fsig {

namespace {

bool same_value(double first, double second) { return std::fabs(first - second) <= 1e-9 * std::max(1.0, std::fabs(first)); }

}  // namespace

Corner read_corner(const std::string& path, const std::string& name) {
    toml::table table = read_toml_file(path, "corner table", "give the project's cells.toml with --cells");
    const auto* corners = table["corner"].as_array();
    if (!corners) throw std::runtime_error(path + " has no [[corner]] table");

    // Find the named corner and check each of its fields
    for (const auto& item : *corners) {
        const auto* entry = item.as_table();
        if (!entry) throw std::runtime_error(path + ": a [[corner]] entry is not a table");
        if ((*entry)["name"].value_or(std::string()) != name) continue;
        Corner corner;
        corner.name = name;
        const auto section = (*entry)["section"].value<std::string>();
        const auto mismatch = (*entry)["mismatch"].value<std::string>();
        const auto vdd = (*entry)["vdd"].value<double>();
        const auto temp = (*entry)["temp"].value<double>();
        if (!section || section->empty() || !mismatch || mismatch->empty() || !vdd || !temp)
            throw std::runtime_error(path + ": corner " + name + " needs section, mismatch, vdd and temp");
        if (!(*vdd > 0.0)) throw std::runtime_error(path + ": corner " + name + " has a supply of no volts");
        corner.section = *section;
        corner.mismatch = *mismatch;
        corner.vdd = *vdd;
        corner.temp = *temp;
        return corner;
    }
    throw std::runtime_error("corner " + name + " is in no [[corner]] table of " + path);
}

void check_header_corner(const LibraryHeader& header, const Corner& corner) {
    auto refuse = [&](const std::string& what) {
        throw std::runtime_error("the header is not of corner " + corner.name + ": " + what);
    };
    if (header.default_operating_conditions != corner.name)
        refuse("its default_operating_conditions is " + header.default_operating_conditions);
    for (const OperatingConditions& conditions : header.operating_conditions) {
        if (conditions.name != header.default_operating_conditions) continue;
        if (!same_value(conditions.voltage, corner.vdd))
            refuse(fmt::format("operating_conditions voltage {} V, the corner {} V", conditions.voltage, corner.vdd));
        if (!same_value(conditions.temperature, corner.temp))
            refuse(fmt::format("operating_conditions temperature {} C, the corner {} C", conditions.temperature,
                               corner.temp));
    }
    if (!same_value(header.nominal_voltage(), corner.vdd))
        refuse(fmt::format("nom_voltage {} V, the corner {} V", header.nominal_voltage(), corner.vdd));
    if (!same_value(header.nominal_temperature(), corner.temp))
        refuse(fmt::format("nom_temperature {} C, the corner {} C", header.nominal_temperature(), corner.temp));
}

}  // namespace fsig
