#include "kit/liberty_tables.h"

#include <zlib.h>

#include <algorithm>
#include <cctype>
#include <cmath>

#include "error.h"
#include "kit/liberty_tokens.h"
#include "kit/paths.h"
#include "text.h"

namespace kaptra::kit {

using spice::Edge;
using spice::edge_name;
using text::join;
using text::lower;
using text::parse_number;
using text::split_words;
using text::trim;

// Groups and attributes

namespace {

struct Attribute {
    std::string name;
    std::vector<std::string> values;
    std::vector<int> lines;  // of each value
    int line = 0;
    bool complex = false;  // name (a, b) rather than name : a
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
};

}  // namespace

struct LibertyLibrary {
    std::string source;
    Group root;
    double time_unit_s = 0, capacitance_unit_f = 0;
    std::map<std::string, const Group*> cells;
    std::map<std::string, const Group*> templates;
};

namespace {

std::string at_line(const std::string& source, int line) { return source + ":" + std::to_string(line); }

std::string group_title(const Group& group) { return group.type + " (" + join(group.names, ", ") + ")"; }

// Statements of the token stream into groups, with the file ending inside a group reported as truncated
class GroupParser {
public:
    GroupParser(const std::vector<LibertyToken>& tokens, const std::string& source)
        : tokens_(tokens), source_(source) {}

    Group parse() {
        Group root;
        statements(root, false);
        return root;
    }

private:
    const std::vector<LibertyToken>& tokens_;
    const std::string& source_;
    size_t at_ = 0;

    bool is(size_t at, char punct) const {
        return at < tokens_.size() && tokens_[at].kind == LibertyToken::Punct && tokens_[at].text[0] == punct;
    }

    [[noreturn]] void unexpected(const LibertyToken& token, const std::string& where) const {
        std::string shown = token.kind == LibertyToken::String ? "\"" + token.text + "\"" : token.text;
        throw Error(at_line(source_, token.line) + ": Liberty text " + shown + " not understood " + where);
    }

    [[noreturn]] void truncated(const std::string& title, int line) const {
        throw Error(source_ + ": Liberty file ends inside " + title + " opened at line " + std::to_string(line) +
                    ", so the file is truncated");
    }

    void statements(Group& group, bool inside) {
        while (true) {
            if (at_ >= tokens_.size()) {
                if (inside) truncated(group_title(group), group.line);
                return;
            }
            const LibertyToken& token = tokens_[at_];
            if (is(at_, '}')) {
                if (!inside) unexpected(token, "outside every group");
                ++at_;
                return;
            }
            if (is(at_, ';')) {
                ++at_;
                continue;
            }
            if (token.kind != LibertyToken::Word) unexpected(token, "where an attribute or group should start");

            if (is(at_ + 1, ':'))
                simple_attribute(group);
            else if (is(at_ + 1, '('))
                complex_or_group(group);
            else
                unexpected(token, "where an attribute or group should start");
        }
    }

    // name : value ; where the kit leaves out the semicolon at a line end (area : 0.05832)
    void simple_attribute(Group& group) {
        Attribute attribute;
        attribute.name = tokens_[at_].text;
        attribute.line = tokens_[at_].line;
        at_ += 2;
        while (at_ < tokens_.size()) {
            const LibertyToken& token = tokens_[at_];
            if (is(at_, ';')) {
                ++at_;
                break;
            }
            if (is(at_, '}') || (token.after_newline && !attribute.values.empty())) break;
            if (token.kind == LibertyToken::Punct) unexpected(token, "in attribute " + attribute.name);
            attribute.values.push_back(token.text);
            attribute.lines.push_back(token.line);
            ++at_;
        }
        group.attributes.push_back(std::move(attribute));
    }

    // name (a, b) ; or name (a, b) { ... }
    void complex_or_group(Group& group) {
        const LibertyToken& name = tokens_[at_];
        std::vector<std::string> values;
        std::vector<int> lines;
        at_ += 2;
        while (true) {
            if (at_ >= tokens_.size()) truncated(name.text + " ( )", name.line);
            const LibertyToken& token = tokens_[at_];
            ++at_;
            if (is(at_ - 1, ')')) break;
            if (is(at_ - 1, ',')) continue;
            if (token.kind == LibertyToken::Punct) unexpected(token, "in " + name.text + " ( )");
            values.push_back(token.text);
            lines.push_back(token.line);
        }

        if (is(at_, '{')) {
            ++at_;
            Group child{name.text, values, name.line, {}, {}};
            statements(child, true);
            group.groups.push_back(std::move(child));
            return;
        }
        Attribute attribute{name.text, std::move(values), std::move(lines), name.line, true};
        group.attributes.push_back(std::move(attribute));
    }
};

// The one attribute of that name in the group, or nullptr; Error when it is given twice
const Attribute* find_attribute(const Group& group, const std::string& name, const std::string& source) {
    const Attribute* found = nullptr;
    for (const auto& attribute : group.attributes) {
        if (attribute.name != name) continue;
        if (found)
            throw Error(at_line(source, attribute.line) + ": " + name + " given twice in " + group_title(group) +
                        " (lines " + std::to_string(found->line) + " and " + std::to_string(attribute.line) + ")");
        found = &attribute;
    }
    return found;
}

// Value of a simple attribute that holds one word or string, or "" when it is absent
std::string simple_value(const Group& group, const std::string& name, const std::string& source) {
    const Attribute* attribute = find_attribute(group, name, source);
    if (!attribute) return "";
    if (attribute->complex || attribute->values.size() != 1)
        throw Error(at_line(source, attribute->line) + ": " + name + " in " + group_title(group) +
                    " should hold one value, not \"" + join(attribute->values, " ") + "\"");
    return attribute->values.front();
}

const Group* find_group(const Group& group, const std::string& type, const std::string& name) {
    for (const auto& child : group.groups)
        if (child.type == type && std::find(child.names.begin(), child.names.end(), name) != child.names.end())
            return &child;
    return nullptr;
}

// Units

double unit_scale(const Group& library, const std::string& name, const std::map<std::string, double>& scales,
                  const std::string& source) {
    const Attribute* attribute = find_attribute(library, name, source);
    if (!attribute || attribute->values.empty())
        throw Error(source + ": Liberty library has no " + name + ", so its tables have no unit");

    // Either "1ps" or (1, ff)
    double amount = 0;
    std::string unit;
    bool read = false;
    if (attribute->values.size() == 2) {
        read = parse_number(attribute->values[0], amount);
        unit = lower(attribute->values[1]);
    } else if (attribute->values.size() == 1) {
        read = split_quantity(attribute->values[0], amount, unit);
    }
    auto scale = scales.find(unit);
    if (!read || scale == scales.end() || !(amount > 0))
        throw Error(at_line(source, attribute->line) + ": Liberty " + name + " \"" + join(attribute->values, ",") +
                    "\" not understood");
    return amount * scale->second;
}

// Tables

std::vector<double> numbers_of(const Attribute& attribute, size_t value, const std::string& what,
                               const std::string& source) {
    std::vector<double> numbers;
    const std::string& row = attribute.values[value];
    size_t start = 0;
    while (true) {
        size_t comma = row.find(',', start);
        std::string_view item = trim(std::string_view(row).substr(start, comma - start));
        double number = 0;
        if (!parse_number(item, number))
            throw Error(at_line(source, attribute.lines[value]) + ": " + what + " number \"" + std::string(item) +
                        "\" not understood in \"" + row + "\"");
        numbers.push_back(number);
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return numbers;
}

// An index of the table, or of its template where the table gives none
std::vector<double> table_index(const Group& table, const Group& templ, const std::string& name,
                                const std::string& what, const std::string& source) {
    const Attribute* index = find_attribute(table, name, source);
    if (!index) index = find_attribute(templ, name, source);
    if (!index || index->values.empty())
        throw Error(at_line(source, table.line) + ": " + what + " has no " + name +
                    " in the table or its template " + group_title(templ));

    std::vector<double> points;
    for (size_t value = 0; value < index->values.size(); ++value)
        for (double point : numbers_of(*index, value, what + " " + name, source)) points.push_back(point);

    if (points.size() < 2)
        throw Error(at_line(source, index->line) + ": " + what + " " + name + " has " +
                    std::to_string(points.size()) + " point, and a lookup needs two or more");
    for (size_t k = 1; k < points.size(); ++k)
        if (!(points[k] > points[k - 1]))
            throw Error(at_line(source, index->line) + ": " + what + " " + name + " \"" + join(index->values, ", ") +
                        "\" is not strictly ascending");
    return points;
}

Table read_table(const LibertyLibrary& library, const Group& timing, const std::string& name,
                 const std::string& context) {
    const std::string& source = library.source;
    std::string what = context + " " + name;
    const Group* table = nullptr;
    for (const auto& child : timing.groups)
        if (child.type == name) {
            if (table)
                throw Error(at_line(source, child.line) + ": " + what + " given twice (lines " +
                            std::to_string(table->line) + " and " + std::to_string(child.line) + ")");
            table = &child;
        }
    if (!table)
        throw Error(at_line(source, timing.line) + ": " + context + " has no " + name + " table");

    if (table->names.size() != 1)
        throw Error(at_line(source, table->line) + ": " + what + " names no single template");
    auto templ = library.templates.find(table->names.front());
    if (templ == library.templates.end())
        throw Error(at_line(source, table->line) + ": " + what + " uses template " + table->names.front() +
                    ", which the library does not define");
    const Group& shape = *templ->second;

    std::string first = simple_value(shape, "variable_1", source);
    std::string second = simple_value(shape, "variable_2", source);
    if (!simple_value(shape, "variable_3", source).empty() || second.empty())
        throw Error(at_line(source, table->line) + ": " + what + " template " + table->names.front() +
                    " is not a table over two variables");
    const std::string slew = "input_net_transition", load = "total_output_net_capacitance";
    for (const auto& variable : {first, second})
        if (variable != slew && variable != load)
            throw Error(at_line(source, table->line) + ": " + what + " template " + table->names.front() +
                        " has variable " + variable + ", where " + slew + " and " + load + " are expected");
    if (first == second)
        throw Error(at_line(source, table->line) + ": " + what + " template " + table->names.front() +
                    " gives " + first + " twice");

    std::vector<double> index_1 = table_index(*table, shape, "index_1", what, source);
    std::vector<double> index_2 = table_index(*table, shape, "index_2", what, source);

    const Attribute* values = find_attribute(*table, "values", source);
    if (!values || values->values.empty())
        throw Error(at_line(source, table->line) + ": " + what + " has no values");
    if (values->values.size() != index_1.size())
        throw Error(at_line(source, values->line) + ": " + what + " has " + std::to_string(values->values.size()) +
                    " rows of values for " + std::to_string(index_1.size()) + " points of index_1");
    std::vector<std::vector<double>> rows;
    for (size_t row = 0; row < values->values.size(); ++row) {
        rows.push_back(numbers_of(*values, row, what + " values", source));
        if (rows.back().size() != index_2.size())
            throw Error(at_line(source, values->lines[row]) + ": " + what + " has " +
                        std::to_string(rows.back().size()) + " values in row " + std::to_string(row + 1) + " for " +
                        std::to_string(index_2.size()) + " points of index_2");
    }

    Table result;
    result.label = what + " at " + at_line(source, table->line);
    if (first == slew) {
        result.slews = std::move(index_1);
        result.loads = std::move(index_2);
        result.values = std::move(rows);
    } else {
        result.slews = std::move(index_2);
        result.loads = std::move(index_1);
        result.values.assign(result.slews.size(), std::vector<double>(result.loads.size()));
        for (size_t i = 0; i < result.loads.size(); ++i)
            for (size_t j = 0; j < result.slews.size(); ++j) result.values[j][i] = rows[i][j];
    }
    return result;
}

// Interval of the axis that holds x, or the nearest one, and the fraction of x along it
void locate(const std::vector<double>& axis, double x, size_t& interval, double& fraction) {
    size_t last = axis.size() - 1;
    if (x <= axis.front())
        interval = 0;
    else if (x >= axis.back())
        interval = last - 1;
    else
        interval = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
    fraction = (x - axis[interval]) / (axis[interval + 1] - axis[interval]);
}

// Timing groups

bool is_delay_type(const std::string& type) {
    return type == "combinational" || type == "combinational_rise" || type == "combinational_fall" ||
           type == "rising_edge" || type == "falling_edge";
}

std::string states_text(const std::map<std::string, int>& states) {
    std::vector<std::string> items;
    for (const auto& [pin, state] : states) items.push_back(pin + "=" + std::to_string(state));
    return items.empty() ? "no states" : join(items, ", ");
}

// Boolean expressions

class ConditionParser {
public:
    ConditionParser(const std::string& condition, const std::map<std::string, int>& states)
        : text_(condition), states_(states) {}

    bool evaluate() {
        bool value = disjunction();
        skip_space();
        if (at_ < text_.size()) fail();
        return value;
    }

private:
    const std::string& text_;
    const std::map<std::string, int>& states_;
    size_t at_ = 0;

    [[noreturn]] void fail() const {
        std::string rest = at_ < text_.size() ? "at \"" + text_.substr(at_) + "\"" : "at its end";
        throw Error("when \"" + text_ + "\" not understood " + rest);
    }

    void skip_space() {
        while (at_ < text_.size() && text::is_space(text_[at_])) ++at_;
    }

    bool take(const char* operators) {
        skip_space();
        if (at_ < text_.size() && std::string_view(operators).find(text_[at_]) != std::string_view::npos) {
            ++at_;
            return true;
        }
        return false;
    }

    bool disjunction() {
        bool value = conjunction();
        while (take("+|")) value = conjunction() || value;
        return value;
    }

    bool conjunction() {
        bool value = exclusive();
        while (take("*&")) value = exclusive() && value;
        return value;
    }

    bool exclusive() {
        bool value = negation();
        while (take("^")) value = negation() != value;
        return value;
    }

    bool negation() {
        if (take("!")) return !negation();
        bool value = primary();
        while (take("'")) value = !value;
        return value;
    }

    bool primary() {
        skip_space();
        if (at_ >= text_.size()) fail();
        char c = text_[at_];
        if (c == '(') {
            ++at_;
            bool value = disjunction();
            if (!take(")")) fail();
            return value;
        }
        if (c == '0' || c == '1') {
            ++at_;
            return c == '1';
        }
        if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_') fail();

        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_' ||
                                      text_[at_] == '[' || text_[at_] == ']'))
            ++at_;
        std::string pin = text_.substr(start, at_ - start);
        auto state = states_.find(pin);
        if (state == states_.end())
            throw Error("when \"" + text_ + "\" names pin " + pin + ", which the states do not hold (" +
                        states_text(states_) + ")");
        if (state->second != 0 && state->second != 1)
            throw Error("state of pin " + pin + " is " + std::to_string(state->second) + ", not 0 or 1");
        return state->second == 1;
    }
};

// Whole text read through zlib, which passes a plain file through unchanged
std::string read_text(const fs::path& liberty) {
    require_file(liberty, "Liberty file");
    gzFile file = gzopen(liberty.c_str(), "rb");
    if (!file) throw Error("Liberty file: cannot open " + liberty.string());
    gzbuffer(file, 1 << 17);

    std::string text;
    std::vector<char> chunk(1 << 18);
    while (true) {
        int count = gzread(file, chunk.data(), static_cast<unsigned>(chunk.size()));
        if (count <= 0) break;
        text.append(chunk.data(), static_cast<size_t>(count));
    }
    int code = Z_OK;
    const char* message = gzerror(file, &code);
    std::string reason = message ? message : "";
    gzclose(file);
    if (code != Z_OK) throw Error("Liberty file: cannot read " + liberty.string() + ": " + reason);
    return text;
}

}  // namespace

// Table lookup

Lookup Table::at(double slew, double load) const {
    for (auto [name, x] : {std::pair<const char*, double>{"slew", slew}, {"load", load}})
        if (!std::isfinite(x) || x < 0)
            throw Error(label + ": lookup at " + name + " " + text::number(x) + ", which is not a slew or load");

    size_t i = 0, j = 0;
    double along_slew = 0, along_load = 0;
    locate(slews, slew, i, along_slew);
    locate(loads, load, j, along_load);

    double low = (1 - along_load) * values[i][j] + along_load * values[i][j + 1];
    double high = (1 - along_load) * values[i + 1][j] + along_load * values[i + 1][j + 1];
    Lookup lookup;
    lookup.value = (1 - along_slew) * low + along_slew * high;
    lookup.extrapolated =
        slew < slews.front() || slew > slews.back() || load < loads.front() || load > loads.back();
    return lookup;
}

Lookup LibertyArc::delay_at(double input_slew_s, double load_f) const {
    Lookup lookup = delay.at(input_slew_s / time_unit_s, load_f / capacitance_unit_f);
    lookup.value *= time_unit_s;
    return lookup;
}

Lookup LibertyArc::transition_at(double input_slew_s, double load_f) const {
    Lookup lookup = transition.at(input_slew_s / time_unit_s, load_f / capacitance_unit_f);
    lookup.value *= time_unit_s;
    return lookup;
}

bool liberty_condition(const std::string& condition, const std::map<std::string, int>& states) {
    return ConditionParser(condition, states).evaluate();
}

// Library

LibertyTables LibertyTables::parse(const std::string& text, const std::string& source_name) {
    auto library = std::make_shared<LibertyLibrary>();
    library->source = source_name;
    library->root = GroupParser(tokenize_liberty(text), source_name).parse();

    const Group& root = library->root;
    if (root.groups.size() != 1 || root.groups.front().type != "library" || !root.attributes.empty())
        throw Error(source_name + ": Liberty file should hold exactly one library group and nothing else");
    const Group& top = root.groups.front();

    library->time_unit_s = unit_scale(top, "time_unit", {{"ps", 1e-12}, {"ns", 1e-9}, {"s", 1}}, source_name);
    library->capacitance_unit_f =
        unit_scale(top, "capacitive_load_unit", {{"ff", 1e-15}, {"pf", 1e-12}}, source_name);

    for (const auto& group : top.groups) {
        std::map<std::string, const Group*>* index = nullptr;
        if (group.type == "cell")
            index = &library->cells;
        else if (group.type == "lu_table_template")
            index = &library->templates;
        else
            continue;
        if (group.names.size() != 1)
            throw Error(at_line(source_name, group.line) + ": " + group_title(group) + " should have one name");
        auto [found, added] = index->emplace(group.names.front(), &group);
        if (!added)
            throw Error(at_line(source_name, group.line) + ": " + group_title(group) + " given twice (lines " +
                        std::to_string(found->second->line) + " and " + std::to_string(group.line) + ")");
    }

    LibertyTables tables;
    tables.library_ = std::move(library);
    return tables;
}

LibertyTables LibertyTables::read(const fs::path& liberty) { return parse(read_text(liberty), liberty.string()); }

const std::string& LibertyTables::source() const { return library_->source; }
double LibertyTables::time_unit_s() const { return library_->time_unit_s; }
double LibertyTables::capacitance_unit_f() const { return library_->capacitance_unit_f; }

bool LibertyTables::has_cell(const std::string& cell) const { return library_->cells.count(cell) > 0; }

namespace {

const Group& cell_group(const LibertyLibrary& library, const std::string& cell) {
    auto found = library.cells.find(cell);
    if (found == library.cells.end()) throw Error(library.source + ": Liberty file has no cell " + cell);
    return *found->second;
}

const Group& pin_group(const LibertyLibrary& library, const Group& cell, const std::string& pin) {
    const Group* found = find_group(cell, "pin", pin);
    if (!found)
        throw Error(library.source + ": cell " + cell.names.front() + " has no pin " + pin);
    return *found;
}

}  // namespace

double LibertyTables::pin_capacitance(const std::string& cell, const std::string& pin, Edge edge) const {
    const LibertyLibrary& library = *library_;
    const Group& group = pin_group(library, cell_group(library, cell), pin);

    const Attribute* attribute =
        find_attribute(group, edge == Edge::rise ? "rise_capacitance" : "fall_capacitance", library.source);
    if (!attribute) attribute = find_attribute(group, "capacitance", library.source);
    if (!attribute)
        throw Error(library.source + ": cell " + cell + " pin " + pin + " has no capacitance or " +
                    (edge == Edge::rise ? "rise_capacitance" : "fall_capacitance"));

    double value = 0;
    if (attribute->complex || attribute->values.size() != 1 || !parse_number(attribute->values.front(), value) ||
        value < 0)
        throw Error(at_line(library.source, attribute->line) + ": cell " + cell + " pin " + pin + " " +
                    attribute->name + " \"" + join(attribute->values, " ") + "\" not understood");
    return value * library.capacitance_unit_f;
}

LibertyArc LibertyTables::arc(const std::string& cell, const std::string& related_pin, const std::string& pin,
                              Edge input_edge, Edge output_edge, const std::map<std::string, int>& states) const {
    const LibertyLibrary& library = *library_;
    const std::string& source = library.source;
    const Group& cell_data = cell_group(library, cell);
    const Group& pin_data = pin_group(library, cell_data, pin);
    pin_group(library, cell_data, related_pin);

    std::string wanted = related_pin + " " + edge_name(input_edge) + " to " + pin + " " + edge_name(output_edge);

    // Timing groups whose type, edges and sense fit
    struct Candidate {
        const Group* timing;
        std::string type, sense, when;
    };
    std::vector<Candidate> candidates;
    for (const auto& timing : pin_data.groups) {
        if (timing.type != "timing") continue;
        std::string where = at_line(source, timing.line) + ": " + cell + " pin " + pin + " timing";

        const Attribute* related = find_attribute(timing, "related_pin", source);
        if (!related) throw Error(where + " has no related_pin");
        bool relates = false;
        for (const auto& value : related->values)
            for (auto name : split_words(value)) relates = relates || name == related_pin;
        if (!relates) continue;

        std::string type = simple_value(timing, "timing_type", source);
        if (type.empty()) type = "combinational";
        if (!is_delay_type(type)) continue;
        std::string sense = simple_value(timing, "timing_sense", source);

        if (type == "rising_edge" || type == "falling_edge") {
            if ((type == "rising_edge") != (input_edge == Edge::rise)) continue;
        } else {
            if (type == "combinational_rise" && output_edge != Edge::rise) continue;
            if (type == "combinational_fall" && output_edge != Edge::fall) continue;
            if (sense == "positive_unate") {
                if (output_edge != input_edge) continue;
            } else if (sense == "negative_unate") {
                if (output_edge == input_edge) continue;
            } else if (sense != "non_unate") {
                throw Error(where + " from " + related_pin + " has timing_sense \"" + sense +
                            "\", where positive_unate, negative_unate or non_unate is expected");
            }
        }
        candidates.push_back({&timing, type, sense, simple_value(timing, "when", source)});
    }

    // Conditions against the states
    std::vector<const Candidate*> true_conditions, unconditioned;
    size_t false_conditions = 0;
    for (const auto& candidate : candidates) {
        if (candidate.when.empty()) {
            unconditioned.push_back(&candidate);
            continue;
        }
        bool holds = false;
        try {
            holds = liberty_condition(candidate.when, states);
        } catch (const Error& error) {
            throw Error(at_line(source, candidate.timing->line) + ": " + cell + " arc from " + wanted + ": " +
                        error.what());
        }
        if (holds)
            true_conditions.push_back(&candidate);
        else
            ++false_conditions;
    }

    const std::vector<const Candidate*>& left = true_conditions.empty() ? unconditioned : true_conditions;
    if (left.empty()) {
        std::string message = cell + " has no delay arc from " + wanted + " in " + source;
        if (false_conditions > 0)
            message += " (" + std::to_string(false_conditions) + " arc" + (false_conditions > 1 ? "s have" : " has") +
                       " a when condition that is false with " + states_text(states) + ")";
        throw Error(message);
    }
    if (left.size() > 1) {
        std::vector<std::string> shown;
        for (const auto* candidate : left)
            shown.push_back(candidate->when.empty() ? "line " + std::to_string(candidate->timing->line)
                                                    : "\"" + candidate->when + "\" at line " +
                                                          std::to_string(candidate->timing->line));
        if (left.front()->when.empty())
            throw Error(cell + " has " + std::to_string(left.size()) + " unconditioned delay arcs from " + wanted +
                        " in " + source + ", so the arc is ambiguous: " + join(shown, " and "));
        throw Error(cell + " has " + std::to_string(left.size()) + " delay arcs from " + wanted + " in " + source +
                    " whose when conditions are all true with " + states_text(states) +
                    ", so the arc is ambiguous: " + join(shown, " and "));
    }

    const Candidate& chosen = *left.front();
    std::string context = cell + " pin " + pin + " from " + related_pin;
    bool rise = output_edge == Edge::rise;

    LibertyArc arc;
    arc.cell = cell;
    arc.related_pin = related_pin;
    arc.pin = pin;
    arc.timing_type = chosen.type;
    arc.timing_sense = chosen.sense;
    arc.when = chosen.when;
    arc.input_edge = input_edge;
    arc.output_edge = output_edge;
    arc.delay = read_table(library, *chosen.timing, rise ? "cell_rise" : "cell_fall", context);
    arc.transition = read_table(library, *chosen.timing, rise ? "rise_transition" : "fall_transition", context);
    arc.time_unit_s = library.time_unit_s;
    arc.capacitance_unit_f = library.capacitance_unit_f;
    arc.source = at_line(source, chosen.timing->line);
    return arc;
}

}  // namespace kaptra::kit
