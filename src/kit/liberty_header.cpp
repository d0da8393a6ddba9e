#include "kit/liberty_header.h"

#include <fstream>
#include <map>

#include "error.h"
#include "kit/liberty_tokens.h"
#include "kit/paths.h"
#include "text.h"

namespace kaptra::kit {

using text::join;
using text::lower;
using text::parse_number;
using text::trim;

namespace {

// Library-level simple attributes (name : value) and complex ones (name (a, b)) ahead of the first cell,
// with the values of each time an attribute is given
using Attributes = std::map<std::string, std::vector<std::vector<std::string>>>;

Attributes library_attributes(const std::vector<LibertyToken>& tokens) {
    Attributes attributes;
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
            if (depth == 1) attributes[name].push_back(values);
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
            if (depth == 1) attributes[name].push_back(values);
            i = at;
            continue;
        }
        ++i;
    }
    return attributes;
}

}  // namespace

double LibertyHeader::input_threshold(spice::Edge edge) const {
    return edge == spice::Edge::rise ? input_threshold_rise : input_threshold_fall;
}

double LibertyHeader::output_threshold(spice::Edge edge) const {
    return edge == spice::Edge::rise ? output_threshold_rise : output_threshold_fall;
}

double LibertyHeader::slew_lower(spice::Edge edge) const {
    return edge == spice::Edge::rise ? slew_lower_rise : slew_lower_fall;
}

double LibertyHeader::slew_upper(spice::Edge edge) const {
    return edge == spice::Edge::rise ? slew_upper_rise : slew_upper_fall;
}

LibertyHeader parse_liberty_header(const std::string& text, const std::string& source_name) {
    auto attributes = library_attributes(tokenize_liberty(text, true));

    std::vector<std::string> missing;
    std::vector<std::string> garbled;
    auto value_of = [&](const std::string& name) -> const std::vector<std::string>* {
        auto found = attributes.find(name);
        if (found == attributes.end()) {
            missing.push_back(name);
            return nullptr;
        }

        // Given again with another value, we cannot tell which one the library means
        const auto& given = found->second;
        std::vector<std::string> shown;
        for (const auto& values : given) shown.push_back("\"" + join(values, ",") + "\"");
        for (const auto& values : given)
            if (values != given.front()) {
                garbled.push_back(name + " given as " + join(shown, " and "));
                return nullptr;
            }

        if (given.front().empty()) {
            missing.push_back(name);
            return nullptr;
        }
        return &given.front();
    };

    auto number = [&](const std::string& name, double scale) {
        const auto* values = value_of(name);
        double value = 0;
        if (values && (values->size() != 1 || !parse_number(values->front(), value)))
            garbled.push_back(name + " \"" + join(*values, " ") + "\"");
        return value * scale;
    };

    auto percent = [&](const std::string& name) {
        double value = number(name, 1);
        if (value < 0 || value > 100)
            garbled.push_back(name + " \"" + attributes.at(name).front().front() + "\" outside 0 to 100");
        return value * 0.01;
    };

    // Slew thresholds of one edge, the lower one strictly below the upper one
    auto slew_pair = [&](const std::string& edge, double& low, double& high) {
        size_t faults = missing.size() + garbled.size();
        low = percent("slew_lower_threshold_pct_" + edge);
        high = percent("slew_upper_threshold_pct_" + edge);
        if (missing.size() + garbled.size() == faults && low >= high)
            garbled.push_back("slew_lower_threshold_pct_" + edge + " not below slew_upper_threshold_pct_" + edge);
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
    header.input_threshold_rise = percent("input_threshold_pct_rise");
    header.input_threshold_fall = percent("input_threshold_pct_fall");
    header.output_threshold_rise = percent("output_threshold_pct_rise");
    header.output_threshold_fall = percent("output_threshold_pct_fall");
    slew_pair("rise", header.slew_lower_rise, header.slew_upper_rise);
    slew_pair("fall", header.slew_lower_fall, header.slew_upper_fall);
    header.slew_derate = number("slew_derate_from_library", 1);

    if (const auto* values = value_of("time_unit"))
        header.time_unit_s = unit("time_unit", *values, {{"ps", 1e-12}, {"ns", 1e-9}, {"s", 1}});
    if (const auto* values = value_of("capacitive_load_unit"))
        header.capacitance_unit_f = unit("capacitive_load_unit", *values, {{"ff", 1e-15}, {"pf", 1e-12}});
    if (const auto* values = value_of("voltage_unit"))
        header.voltage_unit_v = unit("voltage_unit", *values, {{"v", 1}, {"mv", 1e-3}});

    header.nom_voltage = number("nom_voltage", 1);
    header.nom_temperature = number("nom_temperature", 1);

    // Both lists go in one message, so a fix of one does not just uncover the other
    std::vector<std::string> faults;
    if (!missing.empty())
        faults.push_back(std::string("attribute") + (missing.size() > 1 ? "s" : "") +
                         " missing ahead of the first cell: " + join(missing, ", "));
    if (!garbled.empty())
        faults.push_back(std::string("attribute") + (garbled.size() > 1 ? "s" : "") +
                         " not understood: " + join(garbled, ", "));
    if (!faults.empty()) throw Error(source_name + ": Liberty library " + join(faults, "; "));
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

}  // namespace kaptra::kit
