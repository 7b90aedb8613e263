// Extracted subcircuit netlist
#pragma once

#include <cstddef>
#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace fsig {

// Error in a netlist file, with the line where it was found
class NetlistError : public std::runtime_error {
public:
    NetlistError(const std::string& source, int line, const std::string& message);
    int line() const { return line_; }

private:
    int line_;
};

// Name patterns (glob, any case) of the parasitic resistors and capacitors
struct ReadOptions {
    std::string resistor_pattern = "R*";
    std::string capacitor_pattern = "C*";
};

enum class ParasiticKind { resistor, capacitor };

// Two-node resistor (ohm) or capacitor (farad) of the parasitic block
struct Parasitic {
    ParasiticKind kind = ParasiticKind::capacitor;
    std::string name;
    std::string first;
    std::string second;
    double value = 0.0;
    int line = 0;
};

struct Parameter {
    std::string key;
    std::string value;
};

// Card kept as read: X and M cards, and R or C cards outside the patterns
struct Device {
    std::string name;
    std::vector<std::string> nodes;
    std::string model;
    std::string value;
    std::vector<Parameter> parameters;
    std::string text;
    int line = 0;

    char letter() const;
    std::optional<double> number(const std::string& key) const;
};

struct Netlist {
    enum class EntryKind { text, device, parasitics };

    // One piece of the file in its order: verbatim text, a device, or
    // the place where the parasitic block is written
    struct Entry {
        EntryKind kind = EntryKind::text;
        std::string text;
        std::size_t device = 0;
    };

    std::string source;
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::vector<Parasitic> parasitics;
    std::vector<Entry> entries;

    std::size_t count(ParasiticKind kind) const;
    std::size_t node_count() const;
};

bool matches_pattern(const std::string& name, const std::string& pattern);

Netlist parse_netlist(std::istream& input, const std::string& source, const ReadOptions& options = {});
Netlist read_netlist(const std::string& path, const ReadOptions& options = {});

// Write every entry in order. Inline comments on parasitic cards are not
// kept, because the parasitic block is written afresh.
void write_netlist(const Netlist& netlist, std::ostream& output);
void write_netlist_file(const Netlist& netlist, const std::string& path);

}  // namespace fsig
