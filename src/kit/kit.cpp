#include "kit/kit.h"

#include "error.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <string_view>
#include <unordered_map>

namespace kaptra::kit {

namespace {

// Text helpers

std::string lower(std::string_view text) {
    std::string result(text);
    for (char& c : result) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

std::string upper(std::string_view text) {
    std::string result(text);
    for (char& c : result) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return result;
}

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

std::string_view trim(std::string_view text) {
    while (!text.empty() && is_space(text.front())) text.remove_prefix(1);
    while (!text.empty() && is_space(text.back())) text.remove_suffix(1);
    return text;
}

bool starts_with_nocase(std::string_view text, std::string_view prefix) {
    if (text.size() < prefix.size()) return false;
    for (size_t i = 0; i < prefix.size(); ++i) {
        if (std::tolower(static_cast<unsigned char>(text[i])) != std::tolower(static_cast<unsigned char>(prefix[i])))
            return false;
    }
    return true;
}

std::vector<std::string_view> split_words(std::string_view text) {
    std::vector<std::string_view> words;
    size_t i = 0;
    while (i < text.size()) {
        while (i < text.size() && is_space(text[i])) ++i;
        size_t start = i;
        while (i < text.size() && !is_space(text[i])) ++i;
        if (i > start) words.push_back(text.substr(start, i - start));
    }
    return words;
}

std::vector<std::string_view> split_lines(std::string_view text) {
    std::vector<std::string_view> lines;
    size_t start = 0;
    while (start <= text.size()) {
        size_t end = text.find('\n', start);
        if (end == std::string_view::npos) end = text.size();
        std::string_view line = text.substr(start, end - start);
        if (!line.empty() && line.back() == '\r') line.remove_suffix(1);
        lines.push_back(line);
        if (end == text.size()) break;
        start = end + 1;
    }
    return lines;
}

std::string join(const std::vector<std::string>& items, const std::string& separator) {
    std::string result;
    for (size_t i = 0; i < items.size(); ++i) {
        if (i) result += separator;
        result += items[i];
    }
    return result;
}

// Whole token as a number
bool parse_number(std::string_view text, double& value) {
    std::string token(trim(text));
    if (token.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(token.c_str(), &end);
    return errno == 0 && end == token.c_str() + token.size();
}

std::string read_text(const fs::path& path, const std::string& what) {
    require_file(path, what);
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw Error(what + ": cannot open " + path.string());
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

}  // namespace

// Environment and paths

std::string require_env(const std::string& name) {
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw Error("environment variable " + name + " is not set");
    return value;
}

namespace {

std::string env_for_path(const std::string& name, const std::string& pattern) {
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw Error("environment variable " + name + " is not set (needed by " + pattern + ")");
    return value;
}

}  // namespace

std::string expand_path(const std::string& pattern, const std::string& process) {
    auto is_name_char = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };

    std::string result;
    size_t i = 0;
    while (i < pattern.size()) {
        char c = pattern[i];

        if (c == '$' && i + 1 < pattern.size() && pattern[i + 1] == '{') {
            size_t close = pattern.find('}', i + 2);
            if (close == std::string::npos) throw Error("unclosed ${ in path " + pattern);
            result += env_for_path(pattern.substr(i + 2, close - i - 2), pattern);
            i = close + 1;
            continue;
        }

        if (c == '$' && i + 1 < pattern.size() && is_name_char(pattern[i + 1]) &&
            !std::isdigit(static_cast<unsigned char>(pattern[i + 1]))) {
            size_t end = i + 1;
            while (end < pattern.size() && is_name_char(pattern[end])) ++end;
            result += env_for_path(pattern.substr(i + 1, end - i - 1), pattern);
            i = end;
            continue;
        }

        if (!process.empty() && pattern.compare(i, 9, "{PROCESS}") == 0) {
            result += upper(process);
            i += 9;
            continue;
        }
        if (!process.empty() && pattern.compare(i, 9, "{process}") == 0) {
            result += lower(process);
            i += 9;
            continue;
        }

        result += c;
        ++i;
    }
    return result;
}

void require_file(const fs::path& path, const std::string& what) {
    std::error_code error;
    auto status = fs::status(path, error);
    if (!fs::exists(status)) throw Error(what + ": " + path.string() + " does not exist");
    if (!fs::is_regular_file(status)) throw Error(what + ": " + path.string() + " is not a regular file");
}

// Netlist preparation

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
            if (depth == 0) {
                auto words = split_words(line);
                if (words.size() < 2)
                    throw Error(source_name + ":" + std::to_string(n + 1) + ": .subckt without a name");
                open_name = std::string(words[1]);
                open_line = n;
            }
            ++depth;
        } else if (is_ends_line(line)) {
            if (depth == 0)
                throw Error(source_name + ":" + std::to_string(n + 1) + ": .ends without .subckt");
            if (--depth == 0) index.blocks.emplace(open_name, Block{open_line, n});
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
        }

        prepared.text += line;
        prepared.text += '\n';
    }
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
        if (std::find(trail.begin(), trail.end(), name) != trail.end())
            throw Error(source_name + ": subcircuit " + name + " instantiates itself");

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
    return prepare_cells_text(read_text(netlist, "cell netlist"), cells, netlist.string());
}

std::map<std::string, Subcircuit> read_subcircuits(const fs::path& netlist) {
    std::string text = read_text(netlist, "prepared netlist");
    NetlistIndex index = index_netlist(text, netlist.string());

    std::map<std::string, Subcircuit> result;
    for (const auto& [name, block] : index.blocks) {
        // The header can run over + lines, so join them before reading ports
        std::string header(trim(index.lines[block.first_line]));
        for (size_t n = block.first_line + 1; n <= block.last_line; ++n) {
            std::string_view line = trim(index.lines[n]);
            if (line.empty() || line[0] != '+') break;
            header += ' ';
            header += trim(line.substr(1));
        }
        header = strip_annotations(header);
        result[name] = Subcircuit{name, subckt_ports(split_words(header))};
    }
    return result;
}

// Liberty header

namespace {

struct LibertyToken {
    enum Kind { Word, String, Punct } kind;
    std::string text;
};

// Words, quoted strings and the punctuation ( ) { } : ; , with comments and \ line joins removed.
// Stops after the first "cell (" so the cell groups are never tokenized.
std::vector<LibertyToken> tokenize_liberty_header(std::string_view text) {
    std::vector<LibertyToken> tokens;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (is_space(c) || c == '\\') {
            ++i;
        } else if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
            size_t end = text.find("*/", i + 2);
            i = end == std::string_view::npos ? text.size() : end + 2;
        } else if (c == '/' && i + 1 < text.size() && text[i + 1] == '/') {
            size_t end = text.find('\n', i);
            i = end == std::string_view::npos ? text.size() : end;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string_view::npos) end = text.size();
            tokens.push_back({LibertyToken::String, std::string(text.substr(i + 1, end - i - 1))});
            i = end + 1;
        } else if (std::string_view("(){}:;,").find(c) != std::string_view::npos) {
            tokens.push_back({LibertyToken::Punct, std::string(1, c)});
            ++i;
            if (c == '(' && tokens.size() >= 2 && tokens[tokens.size() - 2].kind == LibertyToken::Word &&
                tokens[tokens.size() - 2].text == "cell")
                break;
        } else {
            size_t start = i;
            while (i < text.size() && !is_space(text[i]) && text[i] != '"' && text[i] != '\\' &&
                   std::string_view("(){}:;,").find(text[i]) == std::string_view::npos)
                ++i;
            tokens.push_back({LibertyToken::Word, std::string(text.substr(start, i - start))});
        }
    }
    return tokens;
}

// Library-level simple attributes (name : value) and complex ones (name (a, b)) ahead of the first cell
std::map<std::string, std::vector<std::string>> library_attributes(const std::vector<LibertyToken>& tokens) {
    std::map<std::string, std::vector<std::string>> attributes;
    int depth = 0;
    size_t i = 0;
    auto is = [&](size_t at, const char* punct) {
        return at < tokens.size() && tokens[at].kind == LibertyToken::Punct && tokens[at].text == punct;
    };

    while (i < tokens.size()) {
        if (is(i, "{")) {
            ++depth;
            ++i;
            continue;
        }
        if (is(i, "}")) {
            --depth;
            ++i;
            continue;
        }
        if (tokens[i].kind != LibertyToken::Word) {
            ++i;
            continue;
        }

        const std::string& name = tokens[i].text;
        if (name == "cell" && is(i + 1, "(")) break;

        if (is(i + 1, ":")) {
            size_t at = i + 2;
            std::vector<std::string> values;
            while (at < tokens.size() && !is(at, ";") && !is(at, "}") && !is(at, "{")) {
                if (tokens[at].kind != LibertyToken::Punct) values.push_back(tokens[at].text);
                ++at;
            }
            if (depth == 1 && !attributes.count(name)) attributes[name] = values;
            i = at;
            continue;
        }

        if (is(i + 1, "(")) {
            size_t at = i + 2;
            std::vector<std::string> values;
            while (at < tokens.size() && !is(at, ")")) {
                if (tokens[at].kind != LibertyToken::Punct) values.push_back(tokens[at].text);
                ++at;
            }
            ++at;
            if (is(at, "{")) {
                i = at;  // group, counted by the brace
                continue;
            }
            if (depth == 1 && !attributes.count(name)) attributes[name] = values;
            i = at;
            continue;
        }
        ++i;
    }
    return attributes;
}

// Splits "1ps", "1 ps" or "10mV" into the leading number and the unit
bool split_quantity(const std::string& text, double& number, std::string& unit) {
    std::string value(trim(text));
    size_t end = 0;
    try {
        number = std::stod(value, &end);
    } catch (const std::exception&) {
        return false;
    }
    unit = lower(trim(std::string_view(value).substr(end)));
    return true;
}

}  // namespace

LibertyHeader parse_liberty_header(const std::string& text, const std::string& source_name) {
    auto attributes = library_attributes(tokenize_liberty_header(text));

    std::vector<std::string> missing;
    std::vector<std::string> garbled;
    auto value_of = [&](const std::string& name) -> const std::vector<std::string>* {
        auto found = attributes.find(name);
        if (found == attributes.end() || found->second.empty()) {
            missing.push_back(name);
            return nullptr;
        }
        return &found->second;
    };

    auto number = [&](const std::string& name, double scale) {
        const auto* values = value_of(name);
        double value = 0;
        if (values && !parse_number(values->front(), value)) garbled.push_back(name + " \"" + values->front() + "\"");
        return value * scale;
    };

    // Time, voltage and capacitance units carry their scale in the text
    auto unit = [&](const std::string& name, const std::vector<std::string>& values,
                    const std::map<std::string, double>& scales) {
        double amount = 0;
        std::string suffix;
        std::string shown = join(values, ",");
        if (values.size() == 2) {
            if (!parse_number(values[0], amount)) {
                garbled.push_back(name + " (" + shown + ")");
                return 0.0;
            }
            suffix = lower(values[1]);
        } else if (!split_quantity(values.front(), amount, suffix)) {
            garbled.push_back(name + " \"" + shown + "\"");
            return 0.0;
        }
        auto scale = scales.find(suffix);
        if (scale == scales.end()) {
            garbled.push_back(name + " \"" + shown + "\"");
            return 0.0;
        }
        return amount * scale->second;
    };

    LibertyHeader header;
    header.input_threshold_rise = number("input_threshold_pct_rise", 0.01);
    header.input_threshold_fall = number("input_threshold_pct_fall", 0.01);
    header.output_threshold_rise = number("output_threshold_pct_rise", 0.01);
    header.output_threshold_fall = number("output_threshold_pct_fall", 0.01);
    header.slew_lower_rise = number("slew_lower_threshold_pct_rise", 0.01);
    header.slew_upper_rise = number("slew_upper_threshold_pct_rise", 0.01);
    header.slew_lower_fall = number("slew_lower_threshold_pct_fall", 0.01);
    header.slew_upper_fall = number("slew_upper_threshold_pct_fall", 0.01);
    header.slew_derate = number("slew_derate_from_library", 1);

    if (const auto* values = value_of("time_unit"))
        header.time_unit_s = unit("time_unit", *values, {{"ps", 1e-12}, {"ns", 1e-9}, {"s", 1}});
    if (const auto* values = value_of("capacitive_load_unit"))
        header.capacitance_unit_f = unit("capacitive_load_unit", *values, {{"ff", 1e-15}, {"pf", 1e-12}});
    if (const auto* values = value_of("voltage_unit"))
        header.voltage_unit_v = unit("voltage_unit", *values, {{"v", 1}, {"mv", 1e-3}});

    header.nom_voltage = number("nom_voltage", 1);
    header.nom_temperature = number("nom_temperature", 1);

    if (!missing.empty())
        throw Error(source_name + ": Liberty library attribute" + (missing.size() > 1 ? "s" : "") +
                    " missing ahead of the first cell: " + join(missing, ", "));
    if (!garbled.empty())
        throw Error(source_name + ": Liberty library attribute" + (garbled.size() > 1 ? "s" : "") +
                    " not understood: " + join(garbled, ", "));
    return header;
}

LibertyHeader read_liberty_header(const fs::path& liberty) {
    require_file(liberty, "Liberty file");
    std::ifstream stream(liberty);
    if (!stream) throw Error("Liberty file: cannot open " + liberty.string());

    // Only the library group ahead of the first cell is needed, and the file runs to megabytes
    std::string text;
    std::string line;
    while (std::getline(stream, line)) {
        text += line;
        text += '\n';
        std::string_view content = trim(line);
        if (content.rfind("cell", 0) == 0 && trim(content.substr(4)).rfind('(', 0) == 0) break;
    }
    return parse_liberty_header(text, liberty.string());
}

// Wire resistance and capacitance

namespace {

// LEF words and quoted strings, with # comments removed; ';' is a word of its own
std::vector<std::string> tokenize_lef(std::string_view text) {
    std::vector<std::string> tokens;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (is_space(c)) {
            ++i;
        } else if (c == '#') {
            size_t end = text.find('\n', i);
            i = end == std::string_view::npos ? text.size() : end;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string_view::npos) end = text.size();
            tokens.emplace_back(text.substr(i, std::min(end + 1, text.size()) - i));
            i = end + 1;
        } else if (c == ';') {
            tokens.emplace_back(";");
            ++i;
        } else {
            size_t start = i;
            while (i < text.size() && !is_space(text[i]) && text[i] != ';' && text[i] != '"') ++i;
            tokens.emplace_back(text.substr(start, i - start));
        }
    }
    return tokens;
}

struct LefLayer {
    std::string name;
    std::string type;
    bool has_width = false, has_resistance = false, has_capacitance = false;
    double width = 0, resistance = 0, capacitance = 0, edge_capacitance = 0;
    std::string garbled;
};

void read_layer_statement(const std::vector<std::string>& statement, LefLayer& layer) {
    if (statement.empty()) return;
    const std::string& keyword = statement[0];
    auto value_at = [&](size_t at, double& value) {
        if (at >= statement.size() || !parse_number(statement[at], value)) {
            if (layer.garbled.empty()) layer.garbled = join(statement, " ");
            return false;
        }
        return true;
    };

    if (keyword == "TYPE" && statement.size() > 1) {
        layer.type = statement[1];
    } else if (keyword == "WIDTH" && statement.size() == 2) {
        layer.has_width = value_at(1, layer.width);
    } else if (keyword == "RESISTANCE" && statement.size() > 1 && statement[1] == "RPERSQ") {
        layer.has_resistance = value_at(2, layer.resistance);
    } else if (keyword == "CAPACITANCE" && statement.size() > 1 && statement[1] == "CPERSQDIST") {
        layer.has_capacitance = value_at(2, layer.capacitance);
    } else if (keyword == "EDGECAPACITANCE") {
        value_at(1, layer.edge_capacitance);
    }
}

std::vector<LefLayer> lef_layers(const std::vector<std::string>& tokens) {
    std::vector<LefLayer> layers;
    size_t i = 0;

    // Skips to the token after "END name"
    auto skip_block = [&](const std::string& name) {
        while (i + 1 < tokens.size() && !(tokens[i] == "END" && tokens[i + 1] == name)) ++i;
        i = std::min(i + 2, tokens.size());
    };

    while (i < tokens.size()) {
        const std::string& keyword = tokens[i];

        if (keyword == "LAYER" && i + 1 < tokens.size()) {
            LefLayer layer;
            layer.name = tokens[i + 1];
            i += 2;
            std::vector<std::string> statement;
            while (i < tokens.size() && !(tokens[i] == "END" && i + 1 < tokens.size() && tokens[i + 1] == layer.name)) {
                if (tokens[i] == ";") {
                    read_layer_statement(statement, layer);
                    statement.clear();
                } else {
                    statement.push_back(tokens[i]);
                }
                ++i;
            }
            i = std::min(i + 2, tokens.size());
            layers.push_back(layer);
        } else if (keyword == "END" && i + 1 < tokens.size() && tokens[i + 1] == "LIBRARY") {
            break;
        } else if (keyword == "UNITS" || keyword == "PROPERTYDEFINITIONS" || keyword == "SPACING") {
            skip_block(keyword);
        } else if (keyword == "BEGINEXT") {
            while (i < tokens.size() && tokens[i] != "ENDEXT") ++i;
            ++i;
        } else if ((keyword == "VIA" || keyword == "VIARULE" || keyword == "SITE" || keyword == "MACRO" ||
                    keyword == "NONDEFAULTRULE") &&
                   i + 1 < tokens.size()) {
            std::string name = tokens[i + 1];
            i += 2;
            skip_block(name);
        } else {
            while (i < tokens.size() && tokens[i] != ";") ++i;
            ++i;
        }
    }
    return layers;
}

}  // namespace

std::map<std::string, LayerRC> parse_lef_rc(const std::string& text, const std::string& source_name) {
    std::map<std::string, LayerRC> result;
    std::vector<std::string> lacking;
    int routing = 0;

    for (const LefLayer& layer : lef_layers(tokenize_lef(text))) {
        if (layer.type != "ROUTING") continue;
        ++routing;

        if (!layer.garbled.empty()) {
            lacking.push_back(layer.name + " (cannot read \"" + layer.garbled + "\")");
            continue;
        }
        std::vector<std::string> absent;
        if (!layer.has_resistance) absent.push_back("RESISTANCE RPERSQ");
        if (!layer.has_capacitance) absent.push_back("CAPACITANCE CPERSQDIST");
        if (!layer.has_width || layer.width <= 0) absent.push_back("WIDTH");
        if (!absent.empty()) {
            lacking.push_back(layer.name + " (no " + join(absent, ", no ") + ")");
            continue;
        }

        // RPERSQ is ohm per square, CPERSQDIST pF/um^2 and EDGECAPACITANCE pF/um on each side
        LayerRC rc;
        rc.layer = layer.name;
        rc.resistance_ohm_per_um = layer.resistance / layer.width;
        rc.capacitance_f_per_um = (layer.capacitance * layer.width + 2 * layer.edge_capacitance) * 1e-12;
        result[layer.name] = rc;
    }

    if (routing == 0) throw Error(source_name + ": no routing layers (LAYER ... TYPE ROUTING)");
    if (!lacking.empty())
        throw Error(source_name + ": routing layers without wire RC values: " + join(lacking, ", "));
    return result;
}

std::map<std::string, LayerRC> read_lef_rc(const fs::path& lef) {
    return parse_lef_rc(read_text(lef, "technology LEF"), lef.string());
}

std::map<std::string, LayerRC> parse_set_layer_rc(const std::string& text, const std::string& source_name) {
    std::map<std::string, LayerRC> result;
    auto lines = split_lines(text);

    for (size_t n = 0; n < lines.size(); ++n) {
        size_t line_number = n + 1;
        std::string command(trim(lines[n]));
        while (!command.empty() && command.back() == '\\' && n + 1 < lines.size()) {
            command.pop_back();
            command += ' ';
            command += trim(lines[++n]);
        }
        command = std::string(trim(std::string_view(command).substr(0, command.find(';'))));

        auto words = split_words(command);
        if (words.empty() || words[0] != "set_layer_rc") continue;
        if (std::find(words.begin(), words.end(), "-via") != words.end()) continue;

        auto fail = [&](const std::string& why) {
            return Error(source_name + ":" + std::to_string(line_number) + ": " + why + ": " + command);
        };

        std::string layer;
        double resistance = 0, capacitance = 0;
        bool has_resistance = false, has_capacitance = false;
        for (size_t i = 1; i < words.size(); i += 2) {
            if (i + 1 >= words.size()) throw fail("option " + std::string(words[i]) + " has no value");
            std::string_view option = words[i], value = words[i + 1];
            if (option == "-layer") {
                layer = std::string(value);
            } else if (option == "-resistance") {
                if (!parse_number(value, resistance)) throw fail("resistance is not a number");
                has_resistance = true;
            } else if (option == "-capacitance") {
                if (!parse_number(value, capacitance)) throw fail("capacitance is not a number");
                has_capacitance = true;
            } else {
                throw fail("unknown option " + std::string(option));
            }
        }
        if (layer.empty()) throw fail("set_layer_rc without -layer or -via");
        if (!has_resistance || !has_capacitance) throw fail("set_layer_rc needs both -resistance and -capacitance");

        // kOhm/um and fF/um in the file
        result[layer] = LayerRC{layer, resistance * 1e3, capacitance * 1e-15};
    }

    if (result.empty()) throw Error(source_name + ": no set_layer_rc -layer lines");
    return result;
}

std::map<std::string, LayerRC> read_set_layer_rc(const fs::path& tcl) {
    return parse_set_layer_rc(read_text(tcl, "set_layer_rc file"), tcl.string());
}

}  // namespace kaptra::kit
