// Liberty reader
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace fsig {

class LibertyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Simple attributes hold one value, complex attributes their arguments
struct LibertyAttribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
};

struct LibertyGroup {
    std::string type;
    std::vector<std::string> args;
    int line = 0;
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup> groups;

    std::string name() const { return args.empty() ? std::string() : args.front(); }
    const LibertyAttribute* attribute(const std::string& attribute_name) const;
    std::vector<const LibertyAttribute*> attributes_named(const std::string& attribute_name) const;
    std::vector<const LibertyGroup*> children(const std::string& group_type) const;
};

struct LibertyFile {
    std::string path;
    LibertyGroup library;

    std::string where(int line) const;
};

LibertyFile read_liberty(const std::string& path);
LibertyFile parse_liberty(const std::string& text, const std::string& source);

// Value helpers that throw with the file and line
const LibertyAttribute& require_attribute(const LibertyFile& file, const LibertyGroup& group,
                                          const std::string& name);
std::string simple_text(const LibertyFile& file, const LibertyAttribute& attribute);
double simple_number(const LibertyFile& file, const LibertyAttribute& attribute);
double parse_number(const LibertyFile& file, int line, const std::string& text);
std::vector<double> parse_number_list(const LibertyFile& file, int line, const std::string& text);
std::vector<double> complex_number_list(const LibertyFile& file, const LibertyAttribute& attribute,
                                        std::size_t argument = 0);

}  // namespace fsig
