#include "kit/cell_graph.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "error.h"
#include "text.h"

namespace kaptra::kit {

using text::join;
using text::split_lines;
using text::split_words;
using text::starts_with_nocase;
using text::trim;

namespace {

// The cell's .subckt block as lines of the prepared text
struct Block {
    std::vector<std::string> lines;
    size_t header = 0;
    size_t ends = 0;
};

bool is_dot_line(std::string_view line, std::string_view keyword) {
    return starts_with_nocase(line, keyword) &&
           (line.size() == keyword.size() || text::is_space(line[keyword.size()]));
}

bool has_equals(std::string_view word) { return word.find('=') != std::string_view::npos; }

Block find_block(const std::string& prepared_text, const std::string& cell) {
    Block block;
    for (std::string_view line : split_lines(prepared_text)) block.lines.emplace_back(line);

    bool found = false;
    for (size_t n = 0; n < block.lines.size() && !found; ++n) {
        std::string_view line = trim(block.lines[n]);
        if (!is_dot_line(line, ".subckt")) continue;
        auto words = split_words(line);
        if (words.size() > 1 && words[1] == cell) {
            block.header = n;
            found = true;
        }
    }
    if (!found) throw Error("cell " + cell + " is not in the prepared netlist");

    for (size_t n = block.header + 1; n < block.lines.size(); ++n) {
        if (is_dot_line(trim(block.lines[n]), ".ends")) {
            block.ends = n;
            return block;
        }
    }
    throw Error("cell " + cell + ": .subckt has no .ends in the prepared netlist");
}

template <typename Item>
void add_once(std::vector<Item>& items, const Item& item) {
    if (std::find(items.begin(), items.end(), item) == items.end()) items.push_back(item);
}

bool holds(const std::vector<std::string>& items, const std::string& item) {
    return std::find(items.begin(), items.end(), item) != items.end();
}

std::string port_net(const CellGraph& cell, const std::string& pin) {
    if (!holds(cell.ports, pin))
        throw Error("cell " + cell.cell + " has no pin " + pin + " (its pins: " + join(cell.ports, " ") + ")");
    return cell.net_of_node.at(pin);
}

}  // namespace

bool CellGraph::rail(const std::string& net) const {
    std::string name = text::lower(net);
    return name == "vdd" || name == "vss";
}

std::string CellGraph::node_for(const std::string& net) const {
    if (!nodes_of_net.count(net)) throw Error("cell " + cell + " has no net " + net);
    for (const std::string& port : ports)
        if (net_of_node.at(port) == net) return port;
    for (const Transistor& transistor : transistors)
        for (const std::string& node : transistor.nodes)
            if (net_of_node.at(node) == net) return node;
    throw Error("cell " + cell + ": net " + net + " reaches no port and no transistor terminal");
}

CellGraph read_cell_graph(const std::string& prepared_text, const std::string& cell) {
    Block block = find_block(prepared_text, cell);
    CellGraph graph;
    graph.cell = cell;

    // Ports
    auto header = split_words(trim(block.lines[block.header]));
    for (size_t i = 2; i < header.size() && !has_equals(header[i]); ++i) graph.ports.emplace_back(header[i]);

    // Devices and parasitic nets
    const std::string parasitic = "PM_" + cell + "%";
    std::map<std::string, std::string> placed;
    std::vector<std::string> order;
    std::set<std::string> names;
    for (size_t n = block.header + 1; n < block.ends; ++n) {
        std::string line(trim(block.lines[n]));
        if (line.empty() || line[0] == '*' || starts_with_nocase(line, "cc_")) continue;
        auto words = split_words(line);
        char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(line[0])));

        if (kind == 'N') {
            std::string model = words.size() > 5 ? text::lower(words[5]) : "";
            bool nmos = model.find("nmos") != std::string::npos;
            bool pmos = model.find("pmos") != std::string::npos;
            bool terminals = words.size() > 5 && std::none_of(words.begin() + 1, words.begin() + 6, has_equals);
            bool parameters = words.size() > 5 && std::all_of(words.begin() + 6, words.end(), has_equals);
            if (!terminals || !parameters || nmos == pmos)
                throw Error("cell " + cell + ": cannot read the transistor line '" + line + "'");

            Transistor transistor;
            transistor.name = std::string(words[0]);
            transistor.pmos = pmos;
            transistor.line = line;
            for (size_t i = 1; i <= 4; ++i) transistor.nodes.emplace_back(words[i]);
            if (!names.insert(transistor.name).second)
                throw Error("cell " + cell + ": transistor " + transistor.name + " is given twice");
            for (const std::string& node : transistor.nodes) add_once(order, node);
            graph.transistors.push_back(transistor);
            continue;
        }

        // The leading vss of a PM_ instance is not placed on any net. It is the parasitic network's ground,
        // which ngspice joins to VSS because node names ignore case.
        bool joins = kind == 'X' && words.size() > 3 && text::lower(words[1]) == "vss" &&
                     words.back().size() > parasitic.size() && words.back().substr(0, parasitic.size()) == parasitic &&
                     std::none_of(words.begin(), words.end(), has_equals);
        if (!joins) throw Error("cell " + cell + ": cannot place the line '" + line + "'");
        std::string net(words.back().substr(parasitic.size()));
        for (size_t i = 2; i + 1 < words.size(); ++i) {
            std::string node(words[i]);
            auto [known, added] = placed.emplace(node, net);
            if (!added && known->second != net)
                throw Error("cell " + cell + ": node " + node + " is on both net " + known->second + " and net " + net);
            add_once(order, node);
        }
    }
    for (const std::string& port : graph.ports) add_once(order, port);

    // Nets
    for (const std::string& node : order) {
        auto found = placed.find(node);
        const std::string& net = found == placed.end() ? node : found->second;
        graph.net_of_node[node] = net;
        graph.nodes_of_net[net].push_back(node);
    }
    for (Transistor& transistor : graph.transistors) {
        transistor.drain = graph.net_of_node.at(transistor.nodes[0]);
        transistor.gate = graph.net_of_node.at(transistor.nodes[1]);
        transistor.source = graph.net_of_node.at(transistor.nodes[2]);
        transistor.bulk = graph.net_of_node.at(transistor.nodes[3]);
    }
    return graph;
}

std::vector<std::string> output_stage_gates(const CellGraph& cell, const std::string& output) {
    std::string net = port_net(cell, output);
    std::vector<std::string> gates;
    for (const Transistor& transistor : cell.transistors)
        if (transistor.drain == net || transistor.source == net) add_once(gates, transistor.gate);
    if (gates.empty()) throw Error("cell " + cell.cell + ": no transistor drain or source is on output pin " + output);
    return gates;
}

std::vector<StageGroup> pin_groups(const CellGraph& cell, const std::string& pin,
                                   const std::map<std::string, double>& levels, double vdd) {
    const std::string where = "cell " + cell.cell + " pin " + pin;
    if (!(vdd > 0) || !std::isfinite(vdd)) throw Error(where + ": supply " + text::number(vdd) + " V is not positive");
    std::string pin_net = port_net(cell, pin);
    const std::vector<Transistor>& transistors = cell.transistors;

    auto level = [&](const std::string& net) {
        if (cell.rail(net)) return text::lower(net) == "vdd" ? vdd : 0.0;
        auto found = levels.find(net);
        if (found == levels.end()) throw Error(where + ": no settled level for net " + net);
        if (!std::isfinite(found->second)) throw Error(where + ": settled level of net " + net + " is not a number");
        return found->second;
    };
    auto held_off = [&](const Transistor& transistor) {
        if (transistor.gate == pin_net) return false;
        double gate = level(transistor.gate);
        return transistor.pmos ? std::fabs(gate - vdd) <= 0.1 * vdd : std::fabs(gate) <= 0.1 * vdd;
    };
    auto channel = [&](const Transistor& transistor) {
        std::vector<std::string> nets;
        for (const std::string& net : {transistor.drain, transistor.source})
            if (!cell.rail(net)) add_once(nets, net);
        return nets;
    };

    std::map<std::string, std::vector<size_t>> on_channel;
    for (size_t i = 0; i < transistors.size(); ++i)
        for (const std::string& net : channel(transistors[i])) on_channel[net].push_back(i);

    // Components grown from each pin-gated transistor
    std::vector<int> group_of(transistors.size(), -1);
    int groups = 0;
    for (size_t seed = 0; seed < transistors.size(); ++seed) {
        if (transistors[seed].gate != pin_net || group_of[seed] >= 0) continue;
        std::vector<size_t> queue = {seed};
        group_of[seed] = groups;
        while (!queue.empty()) {
            size_t at = queue.back();
            queue.pop_back();
            for (const std::string& net : channel(transistors[at])) {
                for (size_t next : on_channel[net]) {
                    if (group_of[next] >= 0 || held_off(transistors[next])) continue;
                    group_of[next] = groups;
                    queue.push_back(next);
                }
            }
        }
        ++groups;
    }
    if (groups == 0) throw Error(where + " drives no transistor gate");

    // Output, side inputs and stack nodes of each group
    std::vector<StageGroup> result;
    for (int g = 0; g < groups; ++g) {
        StageGroup group;
        std::vector<std::string> channel_nets, gate_nets;
        for (size_t i = 0; i < transistors.size(); ++i) {
            if (group_of[i] != g) continue;
            group.transistors.push_back(transistors[i].name);
            for (const std::string& net : channel(transistors[i])) add_once(channel_nets, net);
            add_once(gate_nets, transistors[i].gate);
        }

        std::vector<std::string> outputs;
        for (const std::string& net : channel_nets) {
            bool port = std::any_of(cell.ports.begin(), cell.ports.end(),
                                    [&](const std::string& name) { return cell.net_of_node.at(name) == net; });
            bool gate_elsewhere = false;
            for (size_t i = 0; i < transistors.size(); ++i)
                if (group_of[i] != g && transistors[i].gate == net) gate_elsewhere = true;
            if (port || gate_elsewhere) outputs.push_back(net);
        }
        if (outputs.size() != 1)
            throw Error(where + ": the group " + join(group.transistors, " ") + " has " +
                        (outputs.empty() ? "no output among its channel nets " + join(channel_nets, " ")
                                         : std::to_string(outputs.size()) + " outputs " + join(outputs, " ")));
        group.output = outputs.front();

        for (const std::string& net : gate_nets) {
            if (net == pin_net || cell.rail(net)) continue;
            level(net);
            group.side_inputs.push_back(net);
        }
        for (const std::string& net : channel_nets)
            if (net != group.output) group.internal.push_back(net);
        result.push_back(group);
    }
    return result;
}

std::string port_copy(const std::string& prepared_text, const CellGraph& cell, const std::string& new_name,
                      const std::vector<std::string>& nets) {
    if (new_name.empty() || split_words(new_name).size() != 1 || split_words(new_name)[0] != new_name)
        throw Error("cell " + cell.cell + ": '" + new_name + "' cannot name a subcircuit");
    Block block = find_block(prepared_text, cell.cell);

    // Extra ports
    std::vector<std::string> extra;
    for (const std::string& net : nets) {
        std::string node = cell.node_for(net);
        if (holds(cell.ports, node))
            throw Error("cell " + cell.cell + ": net " + net + " is already brought out as port " + node);
        if (holds(extra, node)) throw Error("cell " + cell.cell + ": net " + net + " is listed twice for the port copy");
        extra.push_back(node);
    }

    auto header = split_words(trim(block.lines[block.header]));
    std::string copy = ".subckt " + new_name;
    size_t i = 2;
    for (; i < header.size() && !has_equals(header[i]); ++i) copy += " " + std::string(header[i]);
    for (const std::string& node : extra) copy += " " + node;
    for (; i < header.size(); ++i) copy += " " + std::string(header[i]);
    copy += "\n";

    for (size_t n = block.header + 1; n < block.ends; ++n) copy += block.lines[n] + "\n";
    auto ends = split_words(trim(block.lines[block.ends]));
    copy += ends.size() > 1 ? ".ends " + new_name + "\n" : std::string(trim(block.lines[block.ends])) + "\n";
    return copy;
}

}  // namespace kaptra::kit
