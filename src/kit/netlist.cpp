#include "kit/netlist.h"

#include <algorithm>
#include <set>
#include <unordered_map>

#include "error.h"
#include "files.h"
#include "text.h"

namespace kaptra::kit {

using text::is_space;
using text::join;
using text::split_lines;
using text::split_words;
using text::starts_with_nocase;
using text::trim;

namespace {

struct Block {
    size_t first_line = 0;
    size_t last_line = 0;  // the .ends line
};

struct NetlistIndex {
    std::vector<std::string_view> lines;
    std::unordered_map<std::string, Block> blocks;
};

bool is_subckt_line(std::string_view line) {
    return starts_with_nocase(line, ".subckt") && (line.size() == 7 || is_space(line[7]));
}

bool is_ends_line(std::string_view line) {
    return starts_with_nocase(line, ".ends") && (line.size() == 5 || is_space(line[5]));
}

// Every top-level .subckt with its line range; nested ones stay inside their parent
NetlistIndex index_netlist(std::string_view text, const std::string& source_name) {
    NetlistIndex index;
    index.lines = split_lines(text);

    int depth = 0;
    std::string open_name;
    size_t open_line = 0;
    for (size_t n = 0; n < index.lines.size(); ++n) {
        std::string_view line = trim(index.lines[n]);
        if (line.empty() || line[0] != '.') continue;

        if (is_subckt_line(line)) {
            auto words = split_words(line);
            if (words.size() < 2)
                throw Error(source_name + ":" + std::to_string(n + 1) + ": .subckt without a name");
            if (depth == 0) {
                open_name = std::string(words[1]);
                open_line = n;
            }
            ++depth;
        } else if (is_ends_line(line)) {
            if (depth == 0)
                throw Error(source_name + ":" + std::to_string(n + 1) + ": .ends without .subckt");
            if (--depth == 0) {
                auto [known, added] = index.blocks.emplace(open_name, Block{open_line, n});
                if (!added)
                    throw Error(source_name + ":" + std::to_string(open_line + 1) + ": .subckt " + open_name +
                                " defined again (first on line " + std::to_string(known->second.first_line + 1) +
                                ")");
            }
        }
    }
    if (depth != 0) throw Error(source_name + ": .subckt " + open_name + " has no .ends");
    return index;
}

// Joins + continuation lines and drops comments and blank lines
std::vector<std::string> logical_lines(const NetlistIndex& index, const Block& block) {
    std::vector<std::string> result;
    for (size_t n = block.first_line; n <= block.last_line; ++n) {
        std::string_view line = trim(index.lines[n]);
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (!result.empty()) {
                result.back() += ' ';
                result.back() += trim(line.substr(1));
            }
            continue;
        }
        result.emplace_back(line);
    }
    return result;
}

// Drops the extractor's $X=, $w= and $layer= annotations. ngspice would skip them as comments, but
// the prepared text is far shorter without them.
std::string strip_annotations(const std::string& line) {
    for (size_t i = 1; i < line.size(); ++i) {
        if (line[i] == '$' && is_space(line[i - 1])) return std::string(trim(std::string_view(line).substr(0, i)));
    }
    return line;
}

std::vector<std::string> subckt_ports(const std::vector<std::string_view>& words) {
    std::vector<std::string> ports;
    for (size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string_view::npos || starts_with_nocase(words[i], "params:")) break;
        ports.emplace_back(words[i]);
    }
    return ports;
}

struct PreparedBlock {
    std::string text;
    Subcircuit header;
    std::vector<std::string> instantiates;
};

PreparedBlock prepare_block(const NetlistIndex& index, const Block& block) {
    PreparedBlock prepared;
    std::set<std::string> nested;
    for (const std::string& raw : logical_lines(index, block)) {
        std::string line = strip_annotations(raw);
        auto words = split_words(line);
        if (words.empty()) continue;
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(line[0])));

        // BSIM-CMG under OSDI takes nfin and rejects W, and OSDI instances must start with N
        if (kind == 'm') {
            std::string device = "N" + std::string(words[0]);
            for (size_t i = 1; i < words.size(); ++i) {
                if (starts_with_nocase(words[i], "w=")) continue;
                device += ' ';
                device += words[i];
            }
            line = device;
        } else if (kind == 'x') {
            for (size_t i = words.size(); i-- > 1;) {
                if (words[i].find('=') == std::string_view::npos) {
                    prepared.instantiates.emplace_back(words[i]);
                    break;
                }
            }
        } else if (is_subckt_line(line) && prepared.header.name.empty()) {
            prepared.header.name = std::string(words.size() > 1 ? words[1] : std::string_view());
            prepared.header.ports = subckt_ports(words);
        } else if (is_subckt_line(line) && words.size() > 1) {
            nested.emplace(words[1]);
        }

        prepared.text += line;
        prepared.text += '\n';
    }

    // A subcircuit defined inside this one travels with it
    auto& used = prepared.instantiates;
    used.erase(std::remove_if(used.begin(), used.end(), [&](const std::string& name) { return nested.count(name); }),
               used.end());
    return prepared;
}

}  // namespace

PreparedCells prepare_cells_text(const std::string& netlist_text, const std::vector<std::string>& cells,
                                 const std::string& source_name) {
    NetlistIndex index = index_netlist(netlist_text, source_name);

    std::vector<std::string> missing;
    for (const std::string& cell : cells) {
        if (!index.blocks.count(cell) && std::find(missing.begin(), missing.end(), cell) == missing.end())
            missing.push_back(cell);
    }
    if (!missing.empty())
        throw Error(source_name + ": cell" + (missing.size() > 1 ? "s" : "") + " not found: " + join(missing, ", "));

    PreparedCells result;
    std::set<std::string> emitted;

    // Depth-first so every PM_ subcircuit lands ahead of the cell that uses it
    std::vector<std::string> trail;
    auto emit = [&](const std::string& name, auto&& self) -> Subcircuit {
        auto found = index.blocks.find(name);
        if (found == index.blocks.end())
            throw Error(source_name + ": subcircuit " + name + " used by " + trail.back() + " is not defined");
        auto open = std::find(trail.begin(), trail.end(), name);
        if (open != trail.end()) {
            if (open + 1 == trail.end()) throw Error(source_name + ": subcircuit " + name + " instantiates itself");
            std::vector<std::string> loop(open, trail.end());
            loop.push_back(name);
            throw Error(source_name + ": subcircuits instantiate each other in a loop: " + join(loop, " -> "));
        }

        PreparedBlock block = prepare_block(index, found->second);
        if (emitted.count(name)) return block.header;

        trail.push_back(name);
        for (const std::string& child : block.instantiates) {
            if (!emitted.count(child)) self(child, self);
        }
        trail.pop_back();

        if (!result.text.empty()) result.text += '\n';
        result.text += block.text;
        emitted.insert(name);
        return block.header;
    };

    for (const std::string& cell : cells) {
        if (result.cells.count(cell)) continue;
        result.cells[cell] = emit(cell, emit);
    }
    return result;
}

PreparedCells prepare_cells(const fs::path& netlist, const std::vector<std::string>& cells) {
    return prepare_cells_text(files::read(netlist, "cell netlist"), cells, netlist.string());
}

std::map<std::string, Subcircuit> read_subcircuits(const fs::path& netlist) {
    std::string text = files::read(netlist, "prepared netlist");
    NetlistIndex index = index_netlist(text, netlist.string());

    std::map<std::string, Subcircuit> result;
    for (const auto& [name, block] : index.blocks) {
        // The header can run over + lines, and ngspice joins them across comment and blank lines too
        std::string header = strip_annotations(logical_lines(index, block).front());
        result[name] = Subcircuit{name, subckt_ports(split_words(header))};
    }
    return result;
}

}  // namespace kaptra::kit
