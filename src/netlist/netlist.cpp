// Extracted subcircuit netlist
#include "netlist/netlist.h"

#include "common/text.h"
#include "common/text_file.h"

#include <cctype>
#include <filesystem>
#include <fstream>
#include <istream>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "netlist/spice_value.h"

namespace fsig {

namespace {

bool is_space(char character) {
    return std::isspace(static_cast<unsigned char>(character)) != 0;
}

std::string trim_left(const std::string& text) {
    std::size_t start = 0;
    while (start < text.size() && is_space(text[start]))
        ++start;
    return text.substr(start);
}

// Cut an ngspice inline comment, which starts at a $ or ; after a blank
std::string strip_inline_comment(const std::string& text) {
    for (std::size_t position = 0; position < text.size(); ++position) {
        bool marker = text[position] == '$' || text[position] == ';';
        if (marker && (position == 0 || is_space(text[position - 1])))
            return text.substr(0, position);
    }
    return text;
}

// Split on blanks, with "key = value" closed up to "key=value"
std::vector<std::string> tokenize(const std::string& text) {
    std::vector<std::string> tokens;
    std::istringstream stream(text);
    std::string token;
    while (stream >> token) {
        bool joins = !tokens.empty() && (token.front() == '=' || tokens.back().back() == '=');
        if (joins)
            tokens.back() += token;
        else
            tokens.push_back(token);
    }
    return tokens;
}

struct LogicalLine {
    std::string raw;
    std::string text;
    int line = 0;
};

// Join continuation lines onto the card they continue
std::vector<LogicalLine> read_logical_lines(std::istream& input, const std::string& source) {
    std::vector<LogicalLine> lines;
    std::string physical;
    int number = 0;
    while (std::getline(input, physical)) {
        ++number;
        if (!physical.empty() && physical.back() == '\r')
            physical.pop_back();

        // Refuse binary data before any card is read, and show it escaped
        if (const std::size_t bad = first_non_text(physical); bad != std::string::npos)
            throw NetlistError(source, number,
                               fmt::format("line {} is not text (byte 0x{:02x} at column {}), it begins \"{}\"",
                                           number, static_cast<unsigned char>(physical[bad]), bad + 1,
                                           escape_bytes(physical, 12)));
        std::string text = trim_left(physical);

        if (!text.empty() && text.front() == '+') {
            bool open = !lines.empty() && !lines.back().text.empty() && lines.back().text.front() != '*';
            if (!open)
                throw NetlistError(source, number, "continuation line follows no card");
            lines.back().raw += "\n" + physical;
            lines.back().text += " " + strip_inline_comment(text.substr(1));
            continue;
        }
        if (!text.empty() && text.front() != '*')
            text = strip_inline_comment(text);
        lines.push_back({physical, text, number});
    }
    return lines;
}

bool glob_match(const char* name, const char* pattern) {
    for (; *pattern != '\0'; ++pattern, ++name) {
        if (*pattern == '*') {
            for (const char* rest = name;; ++rest) {
                if (glob_match(rest, pattern + 1))
                    return true;
                if (*rest == '\0')
                    return false;
            }
        }
        if (*name == '\0')
            return false;
        if (*pattern != '?' && *pattern != *name)
            return false;
    }
    return *name == '\0';
}

std::vector<Parameter> read_parameters(const std::vector<std::string>& tokens, std::size_t first,
                                       const std::string& source, int line) {
    std::vector<Parameter> parameters;
    for (std::size_t index = first; index < tokens.size(); ++index) {
        const std::string& token = tokens[index];
        std::size_t equal = token.find('=');
        if (equal == std::string::npos || equal == 0)
            throw NetlistError(source, line, fmt::format("{} is not a key=value parameter", token));
        parameters.push_back({lower_case(token.substr(0, equal)), token.substr(equal + 1)});
    }
    return parameters;
}

void check_node(const std::string& node, const std::string& element, const std::string& source, int line) {
    if (node.find_first_of("={}") != std::string::npos)
        throw NetlistError(source, line, fmt::format("{} has a missing or garbled node ({})", element, node));
}

class Reader {
public:
    Reader(const std::string& source, const ReadOptions& options) : source_(source), options_(options) {
        if (lower_case(options.resistor_pattern).rfind('r', 0) != 0)
            throw std::runtime_error(fmt::format("resistor pattern '{}' must begin with R", options.resistor_pattern));
        if (lower_case(options.capacitor_pattern).rfind('c', 0) != 0)
            throw std::runtime_error(
                fmt::format("capacitor pattern '{}' must begin with C", options.capacitor_pattern));
        netlist_.source = source;
    }

    Netlist read(std::istream& input) {
        int last = 0;
        for (const LogicalLine& line : read_logical_lines(input, source_)) {
            last = line.line;
            take(line);
        }
        if (state_ == State::before)
            throw NetlistError(source_, last, "no .subckt line");
        if (state_ == State::inside)
            throw NetlistError(source_, last, fmt::format("subcircuit {} has no .ends", netlist_.name));
        if (!block_placed_)
            netlist_.entries.insert(netlist_.entries.begin() + static_cast<std::ptrdiff_t>(ends_entry_),
                                    Netlist::Entry{Netlist::EntryKind::parasitics, "", 0});
        check_dangling();
        return std::move(netlist_);
    }

private:
    enum class State { before, inside, after };

    void add_text(const LogicalLine& line) {
        netlist_.entries.push_back({Netlist::EntryKind::text, line.raw, 0});
    }

    void take(const LogicalLine& line) {
        if (line.text.empty() || line.text.front() == '*') {
            add_text(line);
            return;
        }
        std::vector<std::string> tokens = tokenize(line.text);
        std::string keyword = lower_case(tokens.front());

        if (keyword.front() == '.') {
            if (keyword == ".subckt")
                open_subckt(tokens, line);
            else if (keyword == ".ends")
                close_subckt(line);
            else if (keyword == ".global")
                for (std::size_t index = 1; index < tokens.size(); ++index)
                    globals_.insert(lower_case(tokens[index]));
            add_text(line);
            return;
        }
        if (state_ != State::inside)
            throw NetlistError(source_, line.line, fmt::format("card {} is outside the subcircuit", tokens.front()));
        check_name(tokens.front(), line.line);

        switch (keyword.front()) {
        case 'x':
            read_subckt_device(tokens, line);
            break;
        case 'm':
            read_mosfet(tokens, line);
            break;
        case 'r':
        case 'c':
            read_two_node(tokens, line);
            break;
        default:
            throw NetlistError(source_, line.line,
                               fmt::format("unknown card {} (only X, M, R and C are read)", tokens.front()));
        }
    }

    void open_subckt(const std::vector<std::string>& tokens, const LogicalLine& line) {
        if (state_ == State::inside)
            throw NetlistError(source_, line.line, "nested .subckt");
        if (state_ == State::after)
            throw NetlistError(source_, line.line, "second .subckt, and only one subcircuit is read");
        if (tokens.size() < 2)
            throw NetlistError(source_, line.line, ".subckt has no name");
        netlist_.name = tokens[1];
        for (std::size_t index = 2; index < tokens.size(); ++index) {
            if (tokens[index].find('=') != std::string::npos)
                break;
            netlist_.ports.push_back(tokens[index]);
        }
        state_ = State::inside;
    }

    void close_subckt(const LogicalLine& line) {
        if (state_ != State::inside)
            throw NetlistError(source_, line.line, ".ends without .subckt");
        ends_entry_ = netlist_.entries.size();
        state_ = State::after;
    }

    void check_name(const std::string& name, int line) {
        if (!names_.insert(lower_case(name)).second)
            throw NetlistError(source_, line, fmt::format("element {} is defined twice", name));
    }

    void add_device(Device device) {
        netlist_.entries.push_back({Netlist::EntryKind::device, "", netlist_.devices.size()});
        netlist_.devices.push_back(std::move(device));
    }

    // Take the model as the last token before the first key=value
    void read_subckt_device(const std::vector<std::string>& tokens, const LogicalLine& line) {
        std::size_t first_parameter = 1;
        while (first_parameter < tokens.size() && tokens[first_parameter].find('=') == std::string::npos)
            ++first_parameter;
        if (first_parameter < 3)
            throw NetlistError(source_, line.line, fmt::format("{} has a missing node or model", tokens.front()));

        Device device{tokens.front(), {}, tokens[first_parameter - 1], "", {}, line.raw, line.line};
        for (std::size_t index = 1; index + 1 < first_parameter; ++index) {
            check_node(tokens[index], device.name, source_, line.line);
            device.nodes.push_back(tokens[index]);
        }
        device.parameters = read_parameters(tokens, first_parameter, source_, line.line);
        add_device(std::move(device));
    }

    void read_mosfet(const std::vector<std::string>& tokens, const LogicalLine& line) {
        std::size_t first_parameter = 1;
        while (first_parameter < tokens.size() && tokens[first_parameter].find('=') == std::string::npos)
            ++first_parameter;
        if (first_parameter != 6)
            throw NetlistError(source_, line.line,
                               fmt::format("{} needs four nodes and a model, found {} tokens before the parameters",
                                           tokens.front(), first_parameter - 1));

        Device device{tokens.front(), {}, tokens[5], "", {}, line.raw, line.line};
        for (std::size_t index = 1; index <= 4; ++index) {
            check_node(tokens[index], device.name, source_, line.line);
            device.nodes.push_back(tokens[index]);
        }
        device.parameters = read_parameters(tokens, 6, source_, line.line);
        add_device(std::move(device));
    }

    void read_two_node(const std::vector<std::string>& tokens, const LogicalLine& line) {
        const std::string& name = tokens.front();
        if (tokens.size() < 4)
            throw NetlistError(source_, line.line, fmt::format("{} needs two nodes and a value", name));
        check_node(tokens[1], name, source_, line.line);
        check_node(tokens[2], name, source_, line.line);

        bool resistor = std::tolower(static_cast<unsigned char>(name.front())) == 'r';
        const std::string& pattern = resistor ? options_.resistor_pattern : options_.capacitor_pattern;
        if (!matches_pattern(name, pattern)) {
            Device device{name, {tokens[1], tokens[2]}, "", tokens[3], {}, line.raw, line.line};
            device.parameters = read_parameters(tokens, 4, source_, line.line);
            add_device(std::move(device));
            return;
        }
        if (tokens.size() > 4)
            throw NetlistError(source_, line.line, fmt::format("{} has text after its value: {}", name, tokens[4]));

        double value = 0.0;
        try {
            value = parse_spice_value(tokens[3], resistor ? ValueUnit::ohm : ValueUnit::farad);
        } catch (const std::runtime_error& error) {
            throw NetlistError(source_, line.line, fmt::format("{}: {}", name, error.what()));
        }
        if (resistor && !(value > 0.0))
            throw NetlistError(source_, line.line, fmt::format("{} has resistance {}, which is not positive", name, value));
        if (!resistor && value < 0.0)
            throw NetlistError(source_, line.line, fmt::format("{} has negative capacitance {}", name, value));

        if (!block_placed_) {
            netlist_.entries.push_back({Netlist::EntryKind::parasitics, "", 0});
            block_placed_ = true;
        }
        ParasiticKind kind = resistor ? ParasiticKind::resistor : ParasiticKind::capacitor;
        netlist_.parasitics.push_back({kind, name, tokens[1], tokens[2], value, line.line});
    }

    // Refuse a parasitic node that no other element, port or global touches. The count is of
    // elements, so a resistor from a node to itself still leaves that node dangling.
    void check_dangling() const {
        std::map<std::string, int> touches;
        auto count = [&touches](const std::vector<std::string>& nodes) {
            for (const std::string& node : std::set<std::string>(nodes.begin(), nodes.end()))
                ++touches[node];
        };
        for (const Device& device : netlist_.devices)
            count(device.nodes);
        for (const Parasitic& parasitic : netlist_.parasitics)
            count({parasitic.first, parasitic.second});

        std::set<std::string> ports(netlist_.ports.begin(), netlist_.ports.end());
        for (const Parasitic& parasitic : netlist_.parasitics)
            for (const std::string& node : {parasitic.first, parasitic.second}) {
                bool outside = ports.count(node) != 0 || globals_.count(lower_case(node)) != 0;
                if (touches.at(node) == 1 && !outside)
                    throw NetlistError(source_, parasitic.line,
                                       fmt::format("{} connects {}, which touches nothing else (no other element, "
                                                   "port or global)",
                                                   parasitic.name, node));
            }
    }

    std::string source_;
    ReadOptions options_;
    Netlist netlist_;
    State state_ = State::before;
    std::set<std::string> names_;
    std::set<std::string> globals_{"0", "gnd"};
    bool block_placed_ = false;
    std::size_t ends_entry_ = 0;
};

}  // namespace

NetlistError::NetlistError(const std::string& source, int line, const std::string& message)
    : std::runtime_error(fmt::format("{}:{}: {}", source, line, message)), line_(line) {}

char Device::letter() const {
    return static_cast<char>(std::toupper(static_cast<unsigned char>(name.front())));
}

std::optional<double> Device::number(const std::string& key) const {
    std::string wanted = lower_case(key);
    for (const Parameter& parameter : parameters) {
        if (parameter.key != wanted)
            continue;
        try {
            return parse_spice_value(parameter.value);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(fmt::format("line {}: {} parameter {}: {}", line, name, wanted, error.what()));
        }
    }
    return std::nullopt;
}

std::size_t Netlist::count(ParasiticKind kind) const {
    std::size_t total = 0;
    for (const Parasitic& parasitic : parasitics)
        total += parasitic.kind == kind ? 1 : 0;
    return total;
}

std::size_t Netlist::node_count() const {
    std::set<std::string> nodes(ports.begin(), ports.end());
    for (const Device& device : devices)
        nodes.insert(device.nodes.begin(), device.nodes.end());
    for (const Parasitic& parasitic : parasitics) {
        nodes.insert(parasitic.first);
        nodes.insert(parasitic.second);
    }
    return nodes.size();
}

bool matches_pattern(const std::string& name, const std::string& pattern) {
    return glob_match(lower_case(name).c_str(), lower_case(pattern).c_str());
}

Netlist parse_netlist(std::istream& input, const std::string& source, const ReadOptions& options) {
    return Reader(source, options).read(input);
}

Netlist read_netlist(const std::string& path, const ReadOptions& options) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(fmt::format("cannot open netlist {}", path));
    return parse_netlist(input, path, options);
}

void write_netlist(const Netlist& netlist, std::ostream& output) {
    for (const Netlist::Entry& entry : netlist.entries) {
        switch (entry.kind) {
        case Netlist::EntryKind::text:
            output << entry.text << '\n';
            break;
        case Netlist::EntryKind::device:
            output << netlist.devices.at(entry.device).text << '\n';
            break;
        case Netlist::EntryKind::parasitics:
            // Write the shortest text that reads back to the same double
            for (const Parasitic& parasitic : netlist.parasitics)
                output << fmt::format("{} {} {} {}\n", parasitic.name, parasitic.first, parasitic.second,
                                      parasitic.value);
            break;
        }
    }
}

void write_netlist_file(const Netlist& netlist, const std::string& path) {
    std::ostringstream text;
    write_netlist(netlist, text);
    replace_text_file(path, text.str());
}

}  // namespace fsig
