#include "kit/lef.h"

#include <algorithm>

#include "error.h"
#include "files.h"
#include "text.h"

namespace kaptra::kit {

using text::is_space;
using text::join;
using text::parse_number;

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
    bool closed = false;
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
            layer.closed = i < tokens.size();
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
    // layers that lack the same values are named together
    std::vector<std::pair<std::string, std::vector<std::string>>> lacking;
    auto lack = [&](const std::string& layer, const std::string& reason) {
        for (auto& [known, layers] : lacking)
            if (known == reason) {
                layers.push_back(layer);
                return;
            }
        lacking.push_back({reason, {layer}});
    };
    int routing = 0;

    // A layer without its END takes in every layer after it
    std::vector<LefLayer> layers = lef_layers(tokenize_lef(text));
    for (const LefLayer& layer : layers)
        if (!layer.closed) throw Error(source_name + ": LAYER " + layer.name + " has no END " + layer.name);

    for (const LefLayer& layer : layers) {
        if (layer.type != "ROUTING") continue;
        ++routing;

        if (!layer.garbled.empty()) {
            lack(layer.name, "cannot read \"" + layer.garbled + "\"");
            continue;
        }
        std::vector<std::string> absent;
        if (!layer.has_resistance) absent.push_back("RESISTANCE RPERSQ");
        if (!layer.has_capacitance) absent.push_back("CAPACITANCE CPERSQDIST");
        if (!layer.has_width) absent.push_back("WIDTH");
        if (!absent.empty()) {
            lack(layer.name, "no " + join(absent, ", no "));
            continue;
        }
        std::vector<std::string> negative;
        if (layer.resistance < 0) negative.push_back("RESISTANCE RPERSQ");
        if (layer.capacitance < 0) negative.push_back("CAPACITANCE CPERSQDIST");
        if (layer.edge_capacitance < 0) negative.push_back("EDGECAPACITANCE");
        if (!negative.empty()) {
            lack(layer.name, "negative " + join(negative, ", negative "));
            continue;
        }
        if (!(layer.width > 0)) {
            lack(layer.name, "WIDTH is not positive");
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
    if (!lacking.empty()) {
        std::vector<std::string> groups;
        for (const auto& [reason, layers] : lacking) groups.push_back(join(layers, ", ") + " (" + reason + ")");
        throw Error(source_name + ": routing layers without wire RC values: " + join(groups, "; "));
    }
    return result;
}

std::map<std::string, LayerRC> read_lef_rc(const fs::path& lef) {
    return parse_lef_rc(files::read(lef, "technology LEF"), lef.string());
}

}  // namespace kaptra::kit
