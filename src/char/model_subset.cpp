// Model library subset
#include "char/model_subset.h"

#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <deque>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <system_error>

#include <fmt/format.h>

#include "common/text.h"
#include "common/text_file.h"
#include "netlist/spice_value.h"

namespace fsig {

namespace fs = std::filesystem;

namespace {

const char* const marker_start = "* Subset of ";
const char* const marker_writer = " written by fsig models";

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

std::string trim(const std::string& text) {
    const char* blanks = " \t\r\n";
    const std::size_t first = text.find_first_not_of(blanks);
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(blanks) - first + 1);
}

// Lower-case first word of a card, or nothing for a blank or comment line
std::string keyword(const std::string& line) {
    const std::string text = trim(line);
    if (text.empty() || text.front() == '*') return "";
    return lower_case(text.substr(0, text.find_first_of(" \t")));
}

bool is_include(const std::string& word) {
    return word == ".include" || word == ".inc";
}

// Cut an inline comment, which starts at a $ or ; after a blank
std::string strip_inline_comment(const std::string& text) {
    for (std::size_t position = 1; position < text.size(); ++position) {
        const bool marker = text[position] == '$' || text[position] == ';';
        if (marker && (text[position - 1] == ' ' || text[position - 1] == '\t')) return text.substr(0, position);
    }
    return text;
}

std::string where(const fs::path& file, std::size_t index) {
    return fmt::format("{}:{}", file.string(), index + 1);
}

struct Subcircuit {
    std::string name;                  // lower case
    std::size_t first = 0;             // .subckt line
    std::size_t last = 0;              // .ends line
    std::set<std::string> instances;   // lower case
};

enum class FileKind { parameters, subcircuits, other };

struct ModelFile {
    std::string relative;
    fs::path path;
    FileKind kind = FileKind::other;
    std::string text;
    std::vector<std::string> lines;
    std::vector<Subcircuit> subcircuits;
    std::set<std::string> kept;
};

// Subcircuit name of an X card: the last word before the first parameter
std::string instance_name(const std::vector<std::string>& lines, std::size_t index) {
    std::string text = strip_inline_comment(trim(lines[index]));
    for (std::size_t next = index + 1; next < lines.size(); ++next) {
        const std::string more = trim(lines[next]);
        if (more.empty() || more.front() != '+') break;
        text += " " + strip_inline_comment(more.substr(1));
    }
    std::vector<std::string> words;
    for (const std::string& word : split_words(text)) {
        if (lower_case(word) == "params:") break;
        if (word.find('=') != std::string::npos) {
            // Drop the key of a "key = value" parameter
            if (word.front() == '=' && !words.empty()) words.pop_back();
            break;
        }
        words.push_back(word);
    }
    return words.size() >= 3 ? lower_case(words.back()) : "";
}

ModelFile read_model_file(const fs::path& folder, const std::string& relative, const std::string& included_at) {
    ModelFile file;
    file.relative = relative;
    file.path = folder / relative;
    try {
        file.text = read_text_file(file.path);
    } catch (const std::runtime_error&) {
        throw std::runtime_error(fmt::format("cannot read {}, included at {}", file.path.string(), included_at));
    }
    file.lines = split_lines(file.text);

    // Find the top-level subcircuits and the cards that decide the kind
    bool models = false;
    bool includes = false;
    int depth = 0;
    Subcircuit current;
    for (std::size_t index = 0; index < file.lines.size(); ++index) {
        const std::string word = keyword(file.lines[index]);
        if (word == ".subckt") {
            const std::vector<std::string> words = split_words(trim(file.lines[index]));
            if (words.size() < 2) throw std::runtime_error(where(file.path, index) + ": .subckt has no name");
            if (depth == 0) current = Subcircuit{lower_case(words[1]), index, index, {}};
            ++depth;
        } else if (word == ".ends") {
            if (depth == 0) throw std::runtime_error(where(file.path, index) + ": .ends without .subckt");
            if (--depth == 0) {
                current.last = index;
                file.subcircuits.push_back(current);
            }
        } else if (word == ".model") {
            models = true;
        } else if (is_include(word) || word == ".lib") {
            includes = true;
        } else if (depth > 0 && !word.empty() && word.front() == 'x') {
            const std::string name = instance_name(file.lines, index);
            if (!name.empty()) current.instances.insert(name);
        }
    }
    if (depth != 0)
        throw std::runtime_error(
            fmt::format("{}: subcircuit {} has no .ends", file.path.string(), current.name));

    if (!file.subcircuits.empty()) {
        if (includes)
            throw std::runtime_error(fmt::format("{} holds both subcircuits and includes, and fsig models follows "
                                                 "no include of a subcircuit file",
                                                 file.path.string()));
        file.kind = FileKind::subcircuits;
    } else if (!models && !includes) {
        file.kind = FileKind::parameters;
    }
    return file;
}

// Path of an include card, relative to the kit's folder and inside it
std::string include_path(const std::string& line, const std::string& at) {
    std::string rest = trim(trim(line).substr(keyword(line).size()));
    std::string path;
    if (!rest.empty() && (rest.front() == '"' || rest.front() == '\'')) {
        const std::size_t close = rest.find(rest.front(), 1);
        if (close == std::string::npos) throw std::runtime_error(at + ": the include path has no closing quote");
        path = rest.substr(1, close - 1);
        rest = trim(rest.substr(close + 1));
    } else {
        path = rest.substr(0, rest.find_first_of(" \t"));
        rest = trim(rest.substr(path.size()));
    }
    if (path.empty()) throw std::runtime_error(at + ": the include card names no file");
    if (!trim(strip_inline_comment(" " + rest)).empty())
        throw std::runtime_error(at + ": text after the include path: " + rest);

    const fs::path relative = fs::path(path).lexically_normal();
    if (relative.is_absolute())
        throw std::runtime_error(fmt::format("{}: the include path {} is absolute, and fsig models copies only "
                                             "files below the kit library's folder",
                                             at, path));
    if (relative.empty() || *relative.begin() == "..")
        throw std::runtime_error(
            fmt::format("{}: the include path {} leaves the kit library's folder", at, path));
    return relative.generic_string();
}

struct KitSection {
    std::string name;   // lower case
    std::size_t first = 0;
    std::size_t last = 0;
};

// Every section of the kit library, which must open and close in turn
std::vector<KitSection> find_sections(const fs::path& kit, const std::vector<std::string>& lines) {
    std::vector<KitSection> sections;
    std::optional<KitSection> open;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string word = keyword(lines[index]);
        const std::vector<std::string> words = split_words(strip_inline_comment(trim(lines[index])));
        if (word == ".lib" && words.size() == 2) {
            if (open)
                throw std::runtime_error(fmt::format("{}: section {} begins inside section {}, which has no .endl",
                                                     where(kit, index), words[1], open->name));
            const std::string name = lower_case(words[1]);
            for (const KitSection& section : sections)
                if (section.name == name)
                    throw std::runtime_error(fmt::format("{}: section {} is defined twice", where(kit, index), name));
            open = KitSection{name, index, index};
        } else if (word == ".lib" && words.size() < 2) {
            throw std::runtime_error(where(kit, index) + ": .lib names no section");
        } else if (word == ".endl") {
            if (!open) throw std::runtime_error(where(kit, index) + ": .endl outside a section");
            if (words.size() >= 2 && lower_case(words[1]) != open->name)
                throw std::runtime_error(fmt::format("{}: .endl {} closes section {}", where(kit, index), words[1],
                                                     open->name));
            open->last = index;
            sections.push_back(*open);
            open.reset();
        }
    }
    if (open) throw std::runtime_error(fmt::format("{}: section {} has no .endl", kit.string(), open->name));
    return sections;
}

// Leading comment block of the kit library, which carries its licence
std::vector<std::string> preamble(const std::vector<std::string>& lines) {
    std::vector<std::string> block;
    for (const std::string& line : lines) {
        const std::string text = trim(line);
        if (text.empty() || text.front() != '*') break;
        block.push_back(line);
    }
    return block;
}

bool lies_within(const fs::path& inner, const fs::path& outer) {
    const fs::path relative = inner.lexically_relative(outer);
    return !relative.empty() && *relative.begin() != "..";
}

bool is_subset_folder(const fs::path& folder, const std::string& library_name) {
    std::string text;
    try {
        text = read_text_file(folder / library_name);
    } catch (const std::runtime_error&) {
        return false;
    }
    const std::string first = text.substr(0, text.find('\n'));
    return first.rfind(marker_start, 0) == 0 && first.find(marker_writer) != std::string::npos;
}

void check_output_folder(const fs::path& target, const fs::path& kit_file, const std::vector<std::string>& inputs) {
    const fs::path kit_folder = kit_file.parent_path();
    if (lies_within(target, kit_folder))
        throw std::runtime_error(
            fmt::format("the output folder {} lies in the kit's folder {}", target.string(), kit_folder.string()));
    if (lies_within(kit_folder, target))
        throw std::runtime_error(
            fmt::format("the output folder {} holds the kit's folder {}", target.string(), kit_folder.string()));
    for (const std::string& input : inputs) {
        const fs::path path = fs::weakly_canonical(fs::absolute(input));
        if (lies_within(path, target))
            throw std::runtime_error(
                fmt::format("the output folder {} is or holds the input {}", target.string(), input));
    }

    // Replace only an older subset
    std::error_code error;
    const fs::file_status status = fs::status(target, error);
    if (!fs::exists(status)) return;
    if (!fs::is_directory(status))
        throw std::runtime_error(fmt::format("the output {} exists and is not a folder", target.string()));
    if (!is_subset_folder(target, kit_file.filename().string()))
        throw std::runtime_error(fmt::format("the output folder {} exists and holds no subset written by fsig models, "
                                             "so it is not replaced",
                                             target.string()));
}

// Swap the new folder into place in one step where the file system allows it
void move_into_place(const fs::path& built, const fs::path& target) {
    if (!fs::exists(target)) {
        fs::rename(built, target);
        return;
    }
    if (::renameat2(AT_FDCWD, built.c_str(), AT_FDCWD, target.c_str(), RENAME_EXCHANGE) == 0) {
        fs::remove_all(built);
        return;
    }
    if (errno != EINVAL && errno != ENOSYS)
        throw std::runtime_error(fmt::format("cannot move {} to {}: {}", built.string(), target.string(),
                                             std::strerror(errno)));
    const fs::path older =
        target.parent_path() / ("." + target.filename().string() + ".old" + std::to_string(::getpid()));
    fs::remove_all(older);
    fs::rename(target, older);
    fs::rename(built, target);
    fs::remove_all(older);
}

std::string join(const std::vector<std::string>& words, const char* separator) {
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : separator) + word;
    return text;
}

// First X card of the netlists that calls the subcircuit, as netlist, line and device, or nothing
std::string first_call(const std::vector<Netlist>& netlists, const std::string& name) {
    for (const Netlist& netlist : netlists)
        for (const Device& device : netlist.devices)
            if (device.letter() == 'X' && lower_case(device.model) == name)
                return fmt::format("{}:{}: {} calls {}", netlist.source, device.line, device.name, device.model);
    return "";
}

struct Card {
    int line = 0;
    std::vector<std::string> words;
};

// Element cards of a netlist with their continuations, and "key = value" closed up to one word
std::vector<Card> element_cards(const fs::path& netlist, const std::string& text) {
    std::vector<Card> cards;
    bool card = false;
    bool element = false;
    const std::vector<std::string> lines = split_lines(text);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string line = trim(lines[index]);
        if (line.empty() || line.front() == '*') {
            card = false;
            continue;
        }
        const std::vector<std::string> words =
            split_words(strip_inline_comment(" " + (line.front() == '+' ? line.substr(1) : line)));
        if (line.front() == '+') {
            if (!card) throw std::runtime_error(where(netlist, index) + ": continuation line follows no card");
        } else {
            card = !words.empty();
            element = card && line.front() != '.';
            if (element) cards.push_back(Card{static_cast<int>(index + 1), {}});
        }
        if (!element) continue;
        for (const std::string& word : words) {
            std::vector<std::string>& joined = cards.back().words;
            if (!joined.empty() && (word.front() == '=' || joined.back().back() == '='))
                joined.back() += word;
            else
                joined.push_back(word);
        }
    }
    return cards;
}

// Positional words of a card after its name, up to the first parameter
std::vector<std::string> positional(const std::vector<std::string>& words) {
    std::vector<std::string> found;
    for (std::size_t index = 1; index < words.size(); ++index) {
        if (words[index].find('=') != std::string::npos || lower_case(words[index]) == "params:") break;
        found.push_back(words[index]);
    }
    return found;
}

// Model name of a card, or nothing when it names none
std::string card_model(const Card& card, const fs::path& netlist) {
    const std::string& name = card.words.front();
    const char letter = static_cast<char>(std::toupper(static_cast<unsigned char>(name.front())));
    const std::vector<std::string> words = positional(card.words);
    const auto starts_with_letter = [](const std::string& word) {
        return std::isalpha(static_cast<unsigned char>(word.front())) != 0 || word.front() == '_';
    };

    // Take a word after the two nodes of an R or C card that is no number and no expression as its model
    if (letter == 'R' || letter == 'C') {
        const ValueUnit unit = letter == 'R' ? ValueUnit::ohm : ValueUnit::farad;
        for (std::size_t index = 2; index < words.size(); ++index) {
            try {
                parse_spice_value(words[index], unit);
            } catch (const std::runtime_error&) {
                if (starts_with_letter(words[index])) return words[index];
            }
        }
        return "";
    }

    // Take the last word after the least node count of a D, Q, J or M card, because an area factor or an off
    // flag may follow the model
    const std::map<char, std::size_t> least_nodes{{'D', 2}, {'Q', 3}, {'J', 3}, {'M', 4}};
    const auto nodes = least_nodes.find(letter);
    if (nodes == least_nodes.end()) return "";
    std::string model;
    for (std::size_t index = nodes->second; index < words.size(); ++index)
        if (starts_with_letter(words[index]) && lower_case(words[index]) != "off") model = words[index];
    if (model.empty())
        throw std::runtime_error(fmt::format("{}:{}: {} is a {} card that names no model", netlist.string(),
                                             card.line, name, letter));
    return model;
}

}  // namespace

SubsetSummary write_model_subset(const fs::path& kit, const std::vector<std::string>& sections,
                                 const std::vector<std::string>& devices, const fs::path& output,
                                 const std::vector<std::string>& protected_inputs,
                                 const std::vector<Netlist>& netlists) {
    if (sections.empty()) throw std::runtime_error("no model section was requested");
    if (devices.empty()) throw std::runtime_error("no device subcircuit was named, so the subset would be empty");
    if (output.empty()) throw std::runtime_error("no output folder was given");
    const fs::path kit_file = fs::weakly_canonical(fs::absolute(kit));
    const fs::path kit_folder = kit_file.parent_path();
    fs::path target = fs::weakly_canonical(fs::absolute(output));
    if (target.filename().empty()) target = target.parent_path();
    std::vector<std::string> inputs = protected_inputs;
    inputs.push_back(kit.string());
    check_output_folder(target, kit_file, inputs);

    // Read the kit library and find the requested sections
    std::string kit_text;
    try {
        kit_text = read_text_file(kit_file);
    } catch (const std::runtime_error&) {
        throw std::runtime_error("cannot read the kit library " + kit.string());
    }
    const std::vector<std::string> kit_lines = split_lines(kit_text);
    const std::vector<KitSection> found = find_sections(kit_file, kit_lines);
    std::vector<KitSection> chosen;
    for (const std::string& name : sections) {
        const std::string wanted = lower_case(name);
        for (const KitSection& section : chosen)
            if (section.name == wanted) throw std::runtime_error("section " + name + " is requested twice");
        auto match = std::find_if(found.begin(), found.end(),
                                  [&](const KitSection& section) { return section.name == wanted; });
        if (match == found.end()) throw std::runtime_error(fmt::format("{} has no section {}", kit.string(), name));
        chosen.push_back(*match);
    }
    std::map<std::string, std::string> device_names;
    for (const std::string& device : devices)
        device_names.emplace(lower_case(device), device);

    // Read every included file once
    std::map<std::string, std::unique_ptr<ModelFile>> files;
    std::vector<std::vector<std::pair<std::size_t, ModelFile*>>> includes(chosen.size());
    for (std::size_t number = 0; number < chosen.size(); ++number) {
        const KitSection& section = chosen[number];
        std::set<std::string> seen;
        for (std::size_t index = section.first + 1; index < section.last; ++index) {
            const std::string word = keyword(kit_lines[index]);
            if (word == ".lib")
                throw std::runtime_error(fmt::format("{}: section {} loads another library section, which fsig "
                                                     "models does not follow",
                                                     where(kit_file, index), section.name));
            if (!is_include(word)) continue;
            const std::string relative = include_path(kit_lines[index], where(kit_file, index));
            if (!seen.insert(relative).second)
                throw std::runtime_error(fmt::format("{}: section {} includes {} twice", where(kit_file, index),
                                                     section.name, relative));
            auto& file = files[relative];
            if (!file)
                file = std::make_unique<ModelFile>(read_model_file(kit_folder, relative, where(kit_file, index)));
            includes[number].emplace_back(index, file.get());
        }
    }

    // Keep the devices of each section and the subcircuits that they instance
    SubsetSummary summary;
    std::set<std::string> kept_everywhere;
    std::vector<std::set<const ModelFile*>> kept_files(chosen.size());
    for (std::size_t number = 0; number < chosen.size(); ++number) {
        const std::string& section = chosen[number].name;
        std::map<std::string, std::vector<std::pair<ModelFile*, const Subcircuit*>>> definitions;
        for (const auto& [index, file] : includes[number])
            for (const Subcircuit& subcircuit : file->subcircuits)
                definitions[subcircuit.name].emplace_back(file, &subcircuit);

        std::deque<std::string> queue;
        for (const auto& [name, spelling] : device_names)
            queue.push_back(name);
        std::set<std::string> needed;
        std::map<std::string, std::string> instanced_by;
        while (!queue.empty()) {
            const std::string name = queue.front();
            queue.pop_front();
            if (!needed.insert(name).second) continue;
            const auto match = definitions.find(name);
            const std::string what = instanced_by.count(name) != 0
                                         ? fmt::format("subcircuit {}, instanced by {},", name, instanced_by[name])
                                         : "device " + device_names.at(name);
            if (match == definitions.end()) {
                const std::string call = instanced_by.count(name) == 0 ? first_call(netlists, name) : "";
                if (!call.empty())
                    throw std::runtime_error(fmt::format("{}, which no subcircuit of section {} in {} defines, so "
                                                         "the subset would not hold it",
                                                         call, section, kit.string()));
                throw std::runtime_error(
                    fmt::format("{} is defined by no subcircuit of section {} in {}", what, section, kit.string()));
            }
            if (match->second.size() > 1) {
                std::vector<std::string> places;
                for (const auto& [file, subcircuit] : match->second)
                    places.push_back(where(file->path, subcircuit->first));
                throw std::runtime_error(fmt::format("{} is defined {} times in section {} ({})", what,
                                                     match->second.size(), section, join(places, ", ")));
            }
            const auto& [file, subcircuit] = match->second.front();
            file->kept.insert(name);
            kept_files[number].insert(file);
            for (const std::string& instance : subcircuit->instances)
                if (needed.count(instance) == 0) {
                    instanced_by.emplace(instance, name);
                    queue.push_back(instance);
                }
        }
        kept_everywhere.insert(needed.begin(), needed.end());
    }
    summary.subcircuits.assign(kept_everywhere.begin(), kept_everywhere.end());

    // Write the header, the kit's licence block and each section without its dropped includes
    std::map<std::string, std::string> written;
    std::vector<std::string> spellings;
    for (const auto& [name, spelling] : device_names)
        spellings.push_back(spelling);
    std::vector<std::string> section_names;
    for (const KitSection& section : chosen)
        section_names.push_back(split_words(trim(kit_lines[section.first]))[1]);
    std::string library =
        fmt::format("{}{}{}: sections {}, devices {}\n", marker_start, fs::absolute(kit).lexically_normal().string(),
                    marker_writer, join(section_names, " "), join(spellings, " "));
    for (const std::string& line : preamble(kit_lines))
        library += line + "\n";
    for (std::size_t number = 0; number < chosen.size(); ++number) {
        SubsetSection summary_section{section_names[number], {}, {}, {}};
        std::map<std::size_t, const ModelFile*> include_at;
        for (const auto& [index, file] : includes[number])
            include_at[index] = file;
        library += "\n";
        for (std::size_t index = chosen[number].first; index <= chosen[number].last; ++index) {
            const auto include = include_at.find(index);
            if (include == include_at.end()) {
                library += kit_lines[index] + "\n";
                continue;
            }
            const ModelFile* file = include->second;
            const bool pruned = file->kind == FileKind::subcircuits && kept_files[number].count(file) != 0;
            if (file->kind == FileKind::parameters || pruned) {
                library += kit_lines[index] + "\n";
                (pruned ? summary_section.pruned : summary_section.copied).push_back(file->relative);
            } else {
                summary_section.dropped.push_back(file->relative);
            }
        }
        summary.sections.push_back(summary_section);
    }
    if (files.count(kit_file.filename().string()) != 0)
        throw std::runtime_error(fmt::format("{} includes a file of its own name, which the subset library would "
                                             "overwrite",
                                             kit.string()));
    written[kit_file.filename().string()] = library;

    // Write the parameter files whole, and the subcircuit files with their top-level lines and kept subcircuits
    for (const auto& [relative, file] : files) {
        if (file->kind == FileKind::parameters) {
            written[relative] = file->text;
            continue;
        }
        if (file->kind != FileKind::subcircuits || file->kept.empty()) continue;
        std::vector<bool> keep(file->lines.size(), true);
        for (const Subcircuit& subcircuit : file->subcircuits)
            if (file->kept.count(subcircuit.name) == 0)
                std::fill(keep.begin() + static_cast<std::ptrdiff_t>(subcircuit.first),
                          keep.begin() + static_cast<std::ptrdiff_t>(subcircuit.last) + 1, false);
        std::string text;
        for (std::size_t index = 0; index < file->lines.size(); ++index)
            if (keep[index]) text += file->lines[index] + "\n";
        written[relative] = text;
    }

    // Build the folder beside the output, then move it into place
    fs::create_directories(target.parent_path());
    const fs::path built =
        target.parent_path() / ("." + target.filename().string() + ".tmp" + std::to_string(::getpid()));
    try {
        fs::remove_all(built);
        fs::create_directory(built);
        for (const auto& [relative, text] : written) {
            const fs::path path = built / relative;
            fs::create_directories(path.parent_path());
            write_text_file(path, text);
        }
        move_into_place(built, target);
    } catch (...) {
        std::error_code ignored;
        fs::remove_all(built, ignored);
        throw;
    }
    summary.library = target / kit_file.filename();
    return summary;
}

std::vector<std::string> used_subcircuits(const std::vector<Netlist>& netlists) {
    std::set<std::string> defined;
    for (const Netlist& netlist : netlists)
        defined.insert(lower_case(netlist.name));
    std::set<std::string> seen;
    std::vector<std::string> used;
    for (const Netlist& netlist : netlists)
        for (const Device& device : netlist.devices) {
            if (device.letter() == 'M')
                throw std::runtime_error(fmt::format("{}:{}: {} is an M card of model {}, and fsig models keeps "
                                                     "device subcircuits only",
                                                     netlist.source, device.line, device.name, device.model));
            if (device.letter() != 'X' || defined.count(lower_case(device.model)) != 0) continue;
            if (seen.insert(lower_case(device.model)).second) used.push_back(device.model);
        }
    if (used.empty()) throw std::runtime_error("the netlists instance no device subcircuit");
    return used;
}

void check_model_cards(const fs::path& netlist) {
    std::string text;
    try {
        text = read_text_file(netlist);
    } catch (const std::runtime_error&) {
        throw std::runtime_error("cannot read netlist " + netlist.string());
    }
    for (const Card& card : element_cards(netlist, text)) {
        const std::string model = card_model(card, netlist);
        if (!model.empty())
            throw std::runtime_error(fmt::format("{}:{}: {} names model {}, which the subset would not hold, because "
                                                 "fsig models keeps device subcircuits only",
                                                 netlist.string(), card.line, card.words.front(), model));
    }
}

}  // namespace fsig
