#include "surrogate/receiver_stage.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <set>

#include "error.h"
#include "files.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

using bench::Edge;
using text::number;

constexpr double ps = 1e-12;

// A DC point counts as the grid's own when both swept values agree with it this closely
constexpr double grid_tolerance = 1e-6;

// Columns of the normalised fit whose pivot falls below this fraction of the largest are taken as
// undetermined
constexpr double rank_threshold = 1e-6;

std::string millivolts(double volts) { return text::fixed(volts * 1e3, 1) + " mV"; }

using bench::fill;
using bench::Pwl;

std::string join_lines(const std::vector<std::string>& lines) { return text::join(lines, "\n"); }

// Prepared cells

// The .include file of the setup that defines the cell, searched from the last, where our own contexts
// put the prepared cells. That file is the only place their text lives.
std::string prepared_text(const bench::DeckContext& context, const std::string& cell) {
    std::string wanted = ".subckt " + cell + " ";
    auto lines = text::split_lines(context.kit.setup);
    for (auto line = lines.rbegin(); line != lines.rend(); ++line) {
        auto words = text::split_words(*line);
        if (words.size() != 2 || text::lower(words[0]) != ".include") continue;
        std::string path(words[1]);
        if (path.size() >= 2 && (path.front() == '"' || path.front() == '\'')) path = path.substr(1, path.size() - 2);
        std::string body = files::read(path, "included file");
        if (body.find(wanted) != std::string::npos) return body;
    }
    throw Error("cell " + cell + ": no .include file of the kit setup defines it");
}

// Copies of the ramp deck

struct Copy {
    double slew = 0;
    Edge edge = Edge::rise;
    std::string prefix;   // r0_rise1
};

std::vector<Copy> ramp_copies(size_t receiver, const config::ReceiverCharacterisation& settings) {
    if (settings.pin_slews.empty()) throw Error("receiver characterisation: no pin slew");
    std::vector<Copy> copies;
    for (size_t s = 0; s < settings.pin_slews.size(); ++s)
        for (Edge edge : {Edge::rise, Edge::fall})
            copies.push_back({settings.pin_slews[s], edge,
                              "r" + std::to_string(receiver) + "_" + spice::edge_name(edge) + std::to_string(s)});
    return copies;
}

std::string copy_label(const Copy& copy) {
    return std::string(spice::edge_name(copy.edge)) + " copy at " + number(copy.slew / ps) + " ps";
}

bool is_vdd(const std::string& net) { return text::upper(net) == "VDD"; }

// Deck node of every non-rail net of the cell in one copy, and the nets brought out after its ports
struct CopyNodes {
    std::map<std::string, std::string> node_of_net;
    std::vector<std::string> brought_out;
};

std::string net_of_port(const kit::CellGraph& graph, const std::string& port) {
    auto found = graph.net_of_node.find(port);
    if (found == graph.net_of_node.end()) throw Error("cell " + graph.cell + " has no pin " + port);
    return found->second;
}

CopyNodes copy_nodes(const kit::CellGraph& graph, const config::Receiver& receiver, const std::string& prefix) {
    CopyNodes nodes;
    std::set<std::string> used, port_nets;
    auto own = [&](const std::string& net) {
        std::string node = prefix + "_" + text::lower(net);
        if (!used.insert(node).second)
            throw Error("cell " + graph.cell + ": nets whose names differ only in case (" + net + ")");
        return node;
    };
    net_of_port(graph, receiver.pin);
    for (const auto& port : graph.ports) {
        std::string net = net_of_port(graph, port);
        port_nets.insert(net);
        if (graph.rail(net) || nodes.node_of_net.count(net)) continue;
        if (port == receiver.pin)
            nodes.node_of_net[net] = own(net);
        else if (receiver.ties.count(port))
            nodes.node_of_net[net] = receiver.ties.at(port) ? "vdd" : "0";
        else if (receiver.pulses.count(port))
            nodes.node_of_net[net] = receiver.pulses.at(port) ? "pulse_high" : "pulse_low";
        else
            nodes.node_of_net[net] = own(net);
    }
    for (const auto& [net, members] : graph.nodes_of_net) {
        if (graph.rail(net) || port_nets.count(net)) continue;
        nodes.node_of_net[net] = own(net);
        nodes.brought_out.push_back(net);
    }
    return nodes;
}

// Deck node of a port of the cell in one copy
std::string port_node(const kit::CellGraph& graph, const CopyNodes& nodes, const std::string& port) {
    std::string net = net_of_port(graph, port);
    if (graph.rail(net)) return is_vdd(net) ? "vdd" : "0";
    return nodes.node_of_net.at(net);
}

std::string copy_cell_name(const config::Receiver& receiver, size_t index) {
    return receiver.cell + "_ramp" + std::to_string(index);
}

std::string pin_current_name(const Copy& copy) { return "i(vpin_" + copy.prefix + ")"; }

std::string voltage_name(const std::string& node) { return "v(" + node + ")"; }

// Value of a net in a run, "0" read as ground
const std::vector<double>* column(const spice::Waveform& run, const std::string& node) {
    if (node == "0") return nullptr;
    return &run.at(voltage_name(node));
}

double value_at(const std::vector<double>* values, size_t sample) { return values ? (*values)[sample] : 0.0; }

// Last sample at or before the measured edge's ramp
size_t settled_sample(const spice::Waveform& run, double edge_start) {
    if (run.time.empty() || run.time.front() > edge_start)
        throw Error("receiver ramp run: no sample before the edge at " + number(edge_start / ps) + " ps");
    size_t sample = 0;
    while (sample + 1 < run.time.size() && run.time[sample + 1] <= edge_start) ++sample;
    if (sample + 1 >= run.time.size())
        throw Error("receiver ramp run: the run ends at the edge at " + number(edge_start / ps) + " ps");
    return sample;
}

const config::Receiver& receiver_config(const config::Net& net, size_t index, const std::string& cell,
                                        const std::string& pin) {
    if (index >= net.receivers.size() || net.receivers[index].cell != cell || net.receivers[index].pin != pin)
        throw Error(net.name + ": found stages of " + cell + " " + pin + " do not match the net's receiver " +
                    std::to_string(index));
    return net.receivers[index];
}

// Sweep levels


std::string group_prefix(size_t receiver, size_t group) {
    return "r" + std::to_string(receiver) + "g" + std::to_string(group);
}

std::string meter_name(size_t receiver, size_t group) { return "i(vmeter_" + group_prefix(receiver, group) + ")"; }

std::string group_label(const FoundStages::Receiver& receiver, const kit::StageGroup& group) {
    return receiver.cell + " " + receiver.pin + " group to " + group.output;
}

// Bicubic Hermite table

// Weights of the three-point slope at node k, exact for a quadratic on any spacing
std::vector<std::pair<size_t, double>> slope_weights(const std::vector<double>& x, size_t k) {
    size_t n = x.size();
    if (n == 2) return {{0, -1 / (x[1] - x[0])}, {1, 1 / (x[1] - x[0])}};
    if (k == 0) {
        double h0 = x[1] - x[0], h1 = x[2] - x[1];
        // ((2 h0 + h1) s0 - h0 s1) / (h0 + h1)
        double a = (2 * h0 + h1) / (h0 + h1) / h0, b = h0 / (h0 + h1) / h1;
        return {{0, -a}, {1, a + b}, {2, -b}};
    }
    if (k == n - 1) {
        double h1 = x[n - 1] - x[n - 2], h0 = x[n - 2] - x[n - 3];
        double a = (2 * h1 + h0) / (h0 + h1) / h1, b = h1 / (h0 + h1) / h0;
        return {{n - 3, b}, {n - 2, -a - b}, {n - 1, a}};
    }
    double left = x[k] - x[k - 1], right = x[k + 1] - x[k];
    // (right s_left + left s_right) / (left + right)
    double a = right / (left + right) / left, b = left / (left + right) / right;
    return {{k - 1, -a}, {k, a - b}, {k + 1, b}};
}

size_t interval_of(const std::vector<double>& x, double value) {
    size_t i = std::upper_bound(x.begin(), x.end(), value) - x.begin();
    if (i == 0) return 0;
    return std::min(i - 1, x.size() - 2);
}

// Hermite basis on [0, 1]: values and slopes at the two ends, and their derivatives
void hermite(double t, double basis[4], double slope[4]) {
    double t2 = t * t, t3 = t2 * t;
    basis[0] = 2 * t3 - 3 * t2 + 1;
    basis[1] = -2 * t3 + 3 * t2;
    basis[2] = t3 - 2 * t2 + t;
    basis[3] = t3 - t2;
    slope[0] = 6 * t2 - 6 * t;
    slope[1] = -6 * t2 + 6 * t;
    slope[2] = 3 * t2 - 4 * t + 1;
    slope[3] = 3 * t2 - 2 * t;
}

struct TableValue {
    double value = 0, by_pin = 0, by_stage = 0;
};

TableValue evaluate(const StageTable& table, double pin, double stage) {
    const auto& x = table.pin_levels;
    const auto& y = table.stage_levels;
    if (x.size() < 2 || y.size() < 2 || table.table.size() != x.size())
        throw Error(table.label() + ": table is not a grid of at least two levels each way");
    for (const auto& row : table.table)
        if (row.size() != y.size()) throw Error(table.label() + ": table row is short of the stage levels");
    if (!(pin >= x.front() && pin <= x.back() && stage >= y.front() && stage <= y.back()))
        throw Error(table.label() + ": pin " + number(pin) + " V, stage " + number(stage) +
                    " V lies outside the table (pin " + number(x.front()) + " to " + number(x.back()) +
                    " V, stage " + number(y.front()) + " to " + number(y.back()) + " V)");

    size_t i = interval_of(x, pin), j = interval_of(y, stage);
    double hx = x[i + 1] - x[i], hy = y[j + 1] - y[j];
    const auto& f = table.table;

    // corner values, slopes and cross slopes, scaled to the cell
    double value[2][2], dx[2][2], dy[2][2], dxy[2][2];
    for (int a = 0; a < 2; ++a)
        for (int b = 0; b < 2; ++b) {
            size_t row = i + a, col = j + b;
            auto wx = slope_weights(x, row), wy = slope_weights(y, col);
            value[a][b] = f[row][col];
            dx[a][b] = dy[a][b] = dxy[a][b] = 0;
            for (const auto& [k, w] : wx) dx[a][b] += w * f[k][col];
            for (const auto& [k, w] : wy) dy[a][b] += w * f[row][k];
            for (const auto& [k, w] : wx)
                for (const auto& [m, v] : wy) dxy[a][b] += w * v * f[k][m];
            dx[a][b] *= hx;
            dy[a][b] *= hy;
            dxy[a][b] *= hx * hy;
        }

    double bx[4], sx[4], by[4], sy[4];
    hermite((pin - x[i]) / hx, bx, sx);
    hermite((stage - y[j]) / hy, by, sy);
    TableValue out;
    for (int a = 0; a < 2; ++a)
        for (int b = 0; b < 2; ++b) {
            double terms[4] = {value[a][b], dx[a][b], dy[a][b], dxy[a][b]};
            // (x basis, y basis) of each term: value, x slope, y slope, cross
            int ix[4] = {a, 2 + a, a, 2 + a}, iy[4] = {b, b, 2 + b, 2 + b};
            for (int k = 0; k < 4; ++k) {
                out.value += terms[k] * bx[ix[k]] * by[iy[k]];
                out.by_pin += terms[k] * sx[ix[k]] * by[iy[k]] / hx;
                out.by_stage += terms[k] * bx[ix[k]] * sy[iy[k]] / hy;
            }
        }
    return out;
}

// Cp hats

// Integral from knots.front() to v of the piecewise-linear function with values e at the knots, held at
// its end values beyond them
double hat_integral(const std::vector<double>& knots, const std::vector<double>& e, double v) {
    size_t n = knots.size();
    if (v <= knots.front()) return (v - knots.front()) * e.front();
    double sum = 0;
    for (size_t k = 0; k + 1 < n; ++k) {
        double a = knots[k], b = knots[k + 1];
        if (v <= b) {
            double ev = e[k] + (e[k + 1] - e[k]) * (v - a) / (b - a);
            return sum + 0.5 * (e[k] + ev) * (v - a);
        }
        sum += 0.5 * (e[k] + e[k + 1]) * (b - a);
    }
    return sum + (v - knots.back()) * e.back();
}

std::vector<double> cp_knot_volts(double vdd) {
    std::vector<double> knots;
    for (int k = 0; k < cp_knots; ++k) knots.push_back(vdd * k / (cp_knots - 1));
    return knots;
}

}  // namespace

std::vector<double> sweep_levels(const config::ReceiverCharacterisation& settings) {
    double span = settings.level_high - settings.level_low;
    if (!(settings.level_step > 0) || !(span > 0))
        throw Error("receiver characterisation: levels " + number(settings.level_low) + " to " +
                    number(settings.level_high) + " V at " + number(settings.level_step) + " V do not make a sweep");
    double intervals = span / settings.level_step;
    long count = std::lround(intervals);
    if (std::fabs(intervals - count) > 1e-6)
        throw Error("receiver characterisation: " + number(span) + " V of levels is not a whole number of " +
                    number(settings.level_step) + " V steps");
    std::vector<double> levels;
    for (long i = 0; i <= count; ++i) levels.push_back(settings.level_low + i * settings.level_step);
    return levels;
}

// Contexts

bench::DeckContext receiver_ramp_context(const config::Config& config, kit::Context kit) {
    bench::DeckContext context = bench::coupled_net_context(config, std::move(kit));
    context.deck_template = files::read(config.root / "decks/receiver_stage.sp", "deck template");
    return context;
}

bench::DeckContext receiver_dc_context(const config::Config& config, kit::Context kit) {
    bench::DeckContext context = bench::coupled_net_context(config, std::move(kit));
    context.deck_template = files::read(config.root / "decks/receiver_dc.sp", "deck template");
    return context;
}

// Ramp deck

std::string write_receiver_ramp_deck(const bench::DeckContext& context, const config::Net& net,
                                     const config::ReceiverCharacterisation& settings) {
    if (context.deck_template.find("{{pin_sources}}") == std::string::npos)
        throw Error(net.name + ": the deck template is not the receiver ramp template (decks/receiver_stage.sp)");
    if (net.receivers.empty()) throw Error(net.name + ": no receiver to characterise");
    if (!(settings.stop_after_edge > 0)) throw Error(net.name + ": receiver ramps stop before the edge");
    const config::Timing& timing = context.timing;
    double vdd = context.kit.corner.vdd;

    std::vector<std::string> copy_cells, pin_sources, instances, probes;
    std::set<std::string> shared_probes;
    std::set<int> pulse_levels;
    for (size_t r = 0; r < net.receivers.size(); ++r) {
        const config::Receiver& receiver = net.receivers[r];
        std::string prepared = prepared_text(context, receiver.cell);
        kit::CellGraph graph = kit::read_cell_graph(prepared, receiver.cell);
        for (const auto& [pin, level] : receiver.pulses) pulse_levels.insert(level);

        std::string copy_cell = copy_cell_name(receiver, r);
        copy_cells.push_back(kit::port_copy(prepared, graph, copy_cell, copy_nodes(graph, receiver, "x").brought_out));

        for (const Copy& copy : ramp_copies(r, settings)) {
            CopyNodes nodes = copy_nodes(graph, receiver, copy.prefix);
            bool rise = copy.edge == Edge::rise;
            double start = rise ? 0 : vdd, other = rise ? vdd : 0;

            // pin settles with the driver, then ramps at the copy's slew
            Pwl pin;
            pin.add(0, start);
            pin.ramp(timing.pulse_start, timing.settle_ramp, other);
            pin.ramp(timing.pulse_end, timing.settle_ramp, start);
            pin.ramp(timing.edge_start, bench::ramp_time(context.kit.thresholds, copy.edge, copy.slew), other);
            pin_sources.push_back("vpin_" + copy.prefix + " " + port_node(graph, nodes, receiver.pin) + " 0 pwl(" +
                                  pin.text() + ")");

            std::string line = "x" + copy.prefix;
            for (const auto& port : graph.ports) line += " " + port_node(graph, nodes, port);
            for (const auto& brought : nodes.brought_out) line += " " + nodes.node_of_net.at(brought);
            instances.push_back(line + " " + copy_cell);

            probes.push_back(pin_current_name(copy));
            for (const auto& [net_name, node] : nodes.node_of_net) {
                if (node == "0") continue;
                if (node.rfind(copy.prefix + "_", 0) == 0)
                    probes.push_back(voltage_name(node));
                else
                    shared_probes.insert(voltage_name(node));
            }
        }
    }
    probes.insert(probes.end(), shared_probes.begin(), shared_probes.end());

    std::vector<std::string> pulse_lines;
    for (int level : pulse_levels) pulse_lines.push_back(bench::receiver_pulse_source(timing, vdd, level));
    if (pulse_lines.empty()) pulse_lines.push_back("* no receiver pin is pulsed");

    bool operating_point = bench::starts_at_operating_point(net);
    return fill(context.deck_template,
                {{"net", net.name},
                 {"corner", context.kit.corner.name},
                 {"edge_start_ps", number(timing.edge_start / ps)},
                 {"setup", context.kit.setup},
                 {"copies", join_lines(copy_cells)},
                 {"vdd", number(vdd)},
                 {"pin_sources", join_lines(pin_sources)},
                 {"receiver_pulses", join_lines(pulse_lines)},
                 {"instances", join_lines(instances)},
                 {"operating_point", operating_point ? " itl1=1000" : ""},
                 {"step", number(settings.step)},
                 {"tstop", number(timing.edge_start + settings.stop_after_edge)},
                 {"max_step", number(settings.max_step)},
                 {"uic", operating_point ? "" : " uic"},
                 {"probes", text::join(probes, " ")}});
}

// Stage finder

FoundStages find_stages(const spice::Waveform& ramp_run, const bench::DeckContext& context, const config::Net& net,
                        const config::ReceiverCharacterisation& settings) {
    double vdd = context.kit.corner.vdd;
    double limit = side_input_limit * vdd;
    double edge_start = context.timing.edge_start;
    size_t settled = settled_sample(ramp_run, edge_start);

    FoundStages found;
    for (size_t r = 0; r < net.receivers.size(); ++r) {
        const config::Receiver& receiver = net.receivers[r];
        std::string name = receiver.cell + " " + receiver.pin;
        FoundStages::Receiver item;
        item.cell = receiver.cell;
        item.pin = receiver.pin;
        item.count = receiver.count;
        item.graph = kit::read_cell_graph(prepared_text(context, receiver.cell), receiver.cell);

        // settled levels of every copy
        std::vector<Copy> copies = ramp_copies(r, settings);
        std::vector<std::map<std::string, double>> levels(copies.size());
        std::vector<CopyNodes> nodes;
        for (size_t c = 0; c < copies.size(); ++c) {
            nodes.push_back(copy_nodes(item.graph, receiver, copies[c].prefix));
            for (const auto& [net_name, node] : nodes[c].node_of_net)
                levels[c][net_name] = value_at(column(ramp_run, node), settled);
        }
        item.levels = levels[0];

        // groups at the first rising and falling copies' levels
        item.groups = kit::pin_groups(item.graph, receiver.pin, levels[0], vdd);
        std::vector<kit::StageGroup> falling = kit::pin_groups(item.graph, receiver.pin, levels[1], vdd);
        if (item.groups.empty()) throw Error(name + ": the pin drives no channel-connected group");
        bool same = falling.size() == item.groups.size();
        for (size_t g = 0; same && g < falling.size(); ++g)
            same = falling[g].transistors == item.groups[g].transistors && falling[g].output == item.groups[g].output;
        if (!same)
            throw Error(name + ": the rising and falling copies' settled levels give different groups (" +
                        std::to_string(item.groups.size()) + " and " + std::to_string(falling.size()) + ")");

        // side inputs hold through the edge and agree between the copies
        for (const auto& group : item.groups)
            for (const auto& side : group.side_inputs) {
                double lowest = levels[0].at(side), highest = lowest;
                for (size_t c = 0; c < copies.size(); ++c) {
                    double start = levels[c].at(side);
                    lowest = std::min(lowest, start);
                    highest = std::max(highest, start);
                    const std::vector<double>* values = column(ramp_run, nodes[c].node_of_net.at(side));
                    if (!values) continue;
                    for (size_t k = settled; k < ramp_run.time.size(); ++k)
                        if (std::fabs((*values)[k] - start) > limit)
                            throw Error(name + ": side input " + side + " of the group to " + group.output +
                                        " moves by " + millivolts((*values)[k] - start) + " at " +
                                        number(ramp_run.time[k] / ps) + " ps in the " + copy_label(copies[c]) +
                                        " (limit " + millivolts(limit) + ")");
                }
                if (highest - lowest > limit)
                    throw Error(name + ": side input " + side + " of the group to " + group.output +
                                " settles " + millivolts(highest - lowest) +
                                " apart in the rising and falling copies (limit " + millivolts(limit) + ")");
            }
        found.receivers.push_back(std::move(item));
    }
    return found;
}

// DC deck

std::string write_receiver_dc_deck(const bench::DeckContext& context, const config::Net& net, const FoundStages& found,
                                   const config::ReceiverCharacterisation& settings) {
    if (context.deck_template.find("{{sweep}}") == std::string::npos)
        throw Error(net.name + ": the deck template is not the receiver DC template (decks/receiver_dc.sp)");
    std::vector<double> levels = sweep_levels(settings);

    std::vector<std::string> sides, groups, probes = {"v(pin)", "v(stage)"};
    for (size_t r = 0; r < found.receivers.size(); ++r) {
        const auto& receiver = found.receivers[r];
        const kit::CellGraph& graph = receiver.graph;
        for (size_t g = 0; g < receiver.groups.size(); ++g) {
            const kit::StageGroup& group = receiver.groups[g];
            std::string prefix = group_prefix(r, g);
            std::string label = group_label(receiver, group);
            std::set<std::string> channel(group.internal.begin(), group.internal.end());
            channel.insert(group.output);

            std::map<std::string, std::string> node_of_net;
            node_of_net[net_of_port(graph, receiver.pin)] = "pin";
            node_of_net[group.output] = prefix + "_stage";
            for (const auto& internal : group.internal) node_of_net[internal] = prefix + "_" + text::lower(internal);
            for (const auto& side : group.side_inputs) {
                if (channel.count(side)) continue;
                auto level = receiver.levels.find(side);
                if (level == receiver.levels.end()) throw Error(label + ": side input " + side + " has no settled level");
                std::string node = prefix + "_side_" + text::lower(side);
                node_of_net[side] = node;
                sides.push_back("vside_" + prefix + "_" + text::lower(side) + " " + node + " 0 " + number(level->second));
            }
            auto node = [&](const std::string& net_name, const std::string& device) {
                if (graph.rail(net_name)) return is_vdd(net_name) ? std::string("vdd") : std::string("0");
                auto found_node = node_of_net.find(net_name);
                if (found_node == node_of_net.end())
                    throw Error(label + ": net " + net_name + " of " + device + " is not the pin, a side input or a "
                                "channel net of the group");
                return found_node->second;
            };

            groups.push_back("* " + label);
            for (const auto& name : group.transistors) {
                auto device = std::find_if(graph.transistors.begin(), graph.transistors.end(),
                                           [&](const kit::Transistor& t) { return t.name == name; });
                if (device == graph.transistors.end()) throw Error(label + ": no transistor " + name + " in the cell");
                auto words = text::split_words(device->line);
                if (words.size() < 6) throw Error(label + ": transistor line too short: " + device->line);
                std::string line = "n" + prefix + "_" + text::lower(device->name) + " " + node(device->drain, name) +
                                   " " + node(device->gate, name) + " " + node(device->source, name) + " " +
                                   node(device->bulk, name);
                for (size_t w = 5; w < words.size(); ++w) line += " " + std::string(words[w]);
                groups.push_back(line);
            }
            groups.push_back("e_" + prefix + " " + prefix + "_drive 0 stage 0 1");
            groups.push_back("vmeter_" + prefix + " " + prefix + "_drive " + prefix + "_stage 0");
            probes.push_back(meter_name(r, g));
        }
    }
    if (groups.empty()) throw Error(net.name + ": no receiver group to sweep");
    if (sides.empty()) sides.push_back("* no side input");

    std::string axis = number(levels.front()) + " " + number(levels.back()) + " " + number(settings.level_step);
    return fill(context.deck_template, {{"net", net.name},
                                        {"corner", context.kit.corner.name},
                                        {"setup", context.kit.setup},
                                        {"vdd", number(context.kit.corner.vdd)},
                                        {"side_inputs", join_lines(sides)},
                                        {"groups", join_lines(groups)},
                                        {"sweep", "vpin " + axis + " vstage " + axis},
                                        {"probes", text::join(probes, " ")}});
}

// DC output

std::vector<StageTable> read_stage_tables(const std::string& dc_output, const FoundStages& found,
                                          const config::ReceiverCharacterisation& settings) {
    std::vector<double> levels = sweep_levels(settings);
    std::vector<StageTable> tables;
    std::vector<std::string> meters;
    for (size_t r = 0; r < found.receivers.size(); ++r)
        for (size_t g = 0; g < found.receivers[r].groups.size(); ++g) {
            const auto& receiver = found.receivers[r];
            StageTable table;
            table.cell = receiver.cell;
            table.pin = receiver.pin;
            table.output = receiver.groups[g].output;
            table.copies = receiver.count;
            table.pin_levels = table.stage_levels = levels;
            table.table.assign(levels.size(), std::vector<double>(levels.size(), 0.0));
            tables.push_back(std::move(table));
            meters.push_back(meter_name(r, g));
        }
    if (tables.empty()) throw Error("receiver DC output: no group to read");

    std::vector<std::string> every_group;
    for (const auto& table : tables) every_group.push_back(table.label());
    std::string all = text::join(every_group, ", ");
    auto point = [&](size_t i, size_t j) {
        return "pin " + number(levels[i]) + " V, stage " + number(levels[j]) + " V";
    };

    // header
    auto lines = text::split_lines(dc_output);
    size_t line = 0;
    while (line < lines.size() && text::split_words(lines[line]).empty()) ++line;
    if (line == lines.size()) throw Error("receiver DC output of " + all + ": empty");
    auto header = text::split_words(lines[line++]);
    auto index_of = [&](const std::string& name, const std::string& owner) {
        for (size_t k = 1; k < header.size(); ++k)
            if (header[k] == name) return k;
        throw Error("receiver DC output of " + owner + ": no column " + name);
    };
    size_t pin_column = index_of("v(pin)", all), stage_column = index_of("v(stage)", all);
    std::vector<size_t> meter_columns;
    for (size_t t = 0; t < tables.size(); ++t) meter_columns.push_back(index_of(meters[t], tables[t].label()));

    // rows: the pin sweeps fastest
    size_t count = levels.size() * levels.size(), row = 0;
    for (; line < lines.size(); ++line) {
        auto words = text::split_words(lines[line]);
        if (words.empty()) continue;
        if (row == count)
            throw Error("receiver DC output of " + all + ": more rows than the " + std::to_string(count) +
                        " points of the grid");
        size_t i = row % levels.size(), j = row / levels.size();
        if (words.size() != header.size())
            throw Error("receiver DC output of " + all + ": the row of " + point(i, j) + " has " +
                        std::to_string(words.size()) + " values, the header " + std::to_string(header.size()));
        auto read = [&](size_t k, const std::string& owner) {
            double value;
            if (!text::parse_number(words[k], value))
                throw Error("receiver DC output of " + owner + ": \"" + std::string(words[k]) + "\" at " + point(i, j) +
                            " is not a finite number");
            return value;
        };
        double pin = read(pin_column, all), stage = read(stage_column, all);
        if (std::fabs(pin - levels[i]) > grid_tolerance || std::fabs(stage - levels[j]) > grid_tolerance)
            throw Error("receiver DC output of " + all + ": row " + std::to_string(row + 1) + " is at pin " +
                        number(pin) + " V, stage " + number(stage) + " V where the grid has " + point(i, j));
        for (size_t t = 0; t < tables.size(); ++t) tables[t].table[i][j] = -read(meter_columns[t], tables[t].label());
        ++row;
    }
    if (row < count)
        throw Error("receiver DC output of " + all + ": the point " + point(row % levels.size(), row / levels.size()) +
                    " and the " + std::to_string(count - row - 1) + " after it are missing");
    return tables;
}

// Stage table

std::string StageTable::label() const { return cell + " " + pin + " group to " + output; }

double StageTable::current(double pin, double stage) const { return evaluate(*this, pin, stage).value; }
double StageTable::current_by_pin(double pin, double stage) const { return evaluate(*this, pin, stage).by_pin; }
double StageTable::current_by_stage(double pin, double stage) const { return evaluate(*this, pin, stage).by_stage; }

double StageTable::pin_capacitance(double pin) const {
    if (cp_volts.empty() || cp_volts.size() != cp_farads.size())
        throw Error(label() + ": no fitted pin capacitance");
    if (!std::isfinite(pin)) throw Error(label() + ": pin voltage is not a number");
    if (pin <= cp_volts.front()) return cp_farads.front();
    if (pin >= cp_volts.back()) return cp_farads.back();
    size_t k = interval_of(cp_volts, pin);
    double w = (pin - cp_volts[k]) / (cp_volts[k + 1] - cp_volts[k]);
    return cp_farads[k] + w * (cp_farads[k + 1] - cp_farads[k]);
}

// Ramps and fit

std::vector<PinRamp> pin_ramps(const spice::Waveform& ramp_run, const config::Net& net, const FoundStages& found,
                               size_t receiver, const bench::DeckContext& context,
                               const config::ReceiverCharacterisation& settings) {
    if (receiver >= found.receivers.size()) throw Error(net.name + ": no found receiver " + std::to_string(receiver));
    const auto& item = found.receivers[receiver];
    const config::Receiver& configured = receiver_config(net, receiver, item.cell, item.pin);
    size_t start = settled_sample(ramp_run, context.timing.edge_start);

    std::vector<PinRamp> ramps;
    for (const Copy& copy : ramp_copies(receiver, settings)) {
        CopyNodes nodes = copy_nodes(item.graph, configured, copy.prefix);
        PinRamp ramp;
        ramp.slew = copy.slew;
        ramp.edge = copy.edge;
        const auto& pin = ramp_run.at(voltage_name(port_node(item.graph, nodes, item.pin)));
        const auto& source = ramp_run.at(pin_current_name(copy));
        std::vector<const std::vector<double>*> stages;
        for (const auto& group : item.groups) stages.push_back(column(ramp_run, nodes.node_of_net.at(group.output)));
        ramp.stages.resize(stages.size());
        for (size_t k = start; k < ramp_run.time.size(); ++k) {
            ramp.time.push_back(ramp_run.time[k]);
            ramp.pin.push_back(pin[k]);
            // the source's current flows out of the pin node
            ramp.pin_current.push_back(-source[k]);
            for (size_t g = 0; g < stages.size(); ++g) ramp.stages[g].push_back(value_at(stages[g], k));
        }
        ramps.push_back(std::move(ramp));
    }
    return ramps;
}

void fit_capacitances(std::vector<StageTable>& groups, const std::vector<PinRamp>& ramps, double vdd) {
    if (groups.empty()) throw Error("capacitance fit: no group");
    if (ramps.empty()) throw Error(groups.front().label() + ": no pin ramp to fit the capacitances on");
    if (!(vdd > 0)) throw Error(groups.front().label() + ": supply " + number(vdd) + " V is not positive");
    size_t count = groups.size();
    std::vector<double> knots = cp_knot_volts(vdd);
    size_t unknowns = knots.size() + 2 * count;
    auto cm_column = [&](size_t g) { return knots.size() + 2 * g; };
    auto cn_column = [&](size_t g) { return knots.size() + 2 * g + 1; };

    // knot integrals of the hats
    std::vector<std::vector<double>> hats(knots.size(), std::vector<double>(knots.size(), 0.0));
    for (size_t k = 0; k < knots.size(); ++k) hats[k][k] = 1;

    // rows per step, each scaled by 1 / sqrt(dt) so that every picosecond weighs the same
    std::vector<std::vector<double>> rows;
    std::vector<double> rhs;
    for (const PinRamp& ramp : ramps) {
        size_t samples = ramp.time.size();
        if (samples < 2 || ramp.pin.size() != samples || ramp.pin_current.size() != samples ||
            ramp.stages.size() != count)
            throw Error(groups.front().label() + ": pin ramp of the " + spice::edge_name(ramp.edge) + " copy at " +
                        number(ramp.slew / ps) + " ps is short or lacks a group's stage");
        for (const auto& stage : ramp.stages)
            if (stage.size() != samples) throw Error(groups.front().label() + ": stage waveform is short");

        std::vector<std::vector<double>> current(count, std::vector<double>(samples));
        for (size_t g = 0; g < count; ++g)
            for (size_t k = 0; k < samples; ++k) current[g][k] = groups[g].current(ramp.pin[k], ramp.stages[g][k]);

        for (size_t k = 0; k + 1 < samples; ++k) {
            double dt = ramp.time[k + 1] - ramp.time[k];
            if (!(dt > 0)) continue;
            double scale = 1 / std::sqrt(dt);
            double dp = ramp.pin[k + 1] - ramp.pin[k];

            for (size_t g = 0; g < count; ++g) {
                double dn = ramp.stages[g][k + 1] - ramp.stages[g][k];
                std::vector<double> row(unknowns, 0.0);
                row[cm_column(g)] = (dn - dp) * scale;
                row[cn_column(g)] = dn * scale;
                rows.push_back(std::move(row));
                rhs.push_back(0.5 * dt * (current[g][k] + current[g][k + 1]) * scale);
            }

            std::vector<double> row(unknowns, 0.0);
            for (size_t c = 0; c < knots.size(); ++c)
                row[c] = (hat_integral(knots, hats[c], ramp.pin[k + 1]) - hat_integral(knots, hats[c], ramp.pin[k])) *
                         scale;
            for (size_t g = 0; g < count; ++g)
                row[cm_column(g)] = (dp - (ramp.stages[g][k + 1] - ramp.stages[g][k])) * scale;
            rows.push_back(std::move(row));
            rhs.push_back(0.5 * dt * (ramp.pin_current[k] + ramp.pin_current[k + 1]) * scale);
        }
    }

    Eigen::MatrixXd design(rows.size(), unknowns);
    Eigen::VectorXd target(rows.size());
    for (size_t i = 0; i < rows.size(); ++i) {
        for (size_t c = 0; c < unknowns; ++c) design(i, c) = rows[i][c];
        target(i) = rhs[i];
    }
    Eigen::VectorXd norms = design.colwise().norm();
    for (size_t c = 0; c < unknowns; ++c) {
        if (!std::isfinite(norms(c))) throw Error(groups.front().label() + ": the fit has a value that is not a number");
        if (norms(c) > 0) design.col(c) /= norms(c);
    }

    auto unknown_name = [&](size_t c) {
        if (c < knots.size()) return groups.front().label() + " (Cp at " + number(knots[c]) + " V)";
        size_t g = (c - knots.size()) / 2;
        return groups[g].label() + ((c - knots.size()) % 2 ? " (Cn)" : " (Cm)");
    };

    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design);
    qr.setThreshold(rank_threshold);
    if (static_cast<size_t>(qr.rank()) < unknowns) {
        std::vector<std::string> loose;
        for (size_t k = qr.rank(); k < unknowns; ++k) loose.push_back(unknown_name(qr.colsPermutation().indices()(k)));
        throw Error("capacitance fit without full rank, " + std::to_string(qr.rank()) + " of " +
                    std::to_string(unknowns) + ": the ramps do not determine " + text::join(loose, ", "));
    }
    Eigen::VectorXd solution = qr.solve(target);
    for (size_t c = 0; c < unknowns; ++c) solution(c) /= norms(c);

    for (size_t c = 0; c < unknowns; ++c)
        if (!(solution(c) > 0))
            throw Error(unknown_name(c) + ": fitted capacitance " + number(solution(c) * 1e15) + " fF is not positive");

    for (size_t g = 0; g < count; ++g) {
        groups[g].cp_volts = knots;
        groups[g].cp_farads.assign(knots.size(), 0.0);
        if (g == 0)
            for (size_t c = 0; c < knots.size(); ++c) groups[g].cp_farads[c] = solution(c);
        groups[g].cm = solution(cm_column(g));
        groups[g].cn = solution(cn_column(g));
    }
}

ReceiverSet build_receivers(const spice::Waveform& ramp_run, const std::string& dc_output, const FoundStages& found,
                            const bench::DeckContext& context, const config::Net& net,
                            const config::ReceiverCharacterisation& settings) {
    std::vector<StageTable> tables = read_stage_tables(dc_output, found, settings);
    ReceiverSet set;
    size_t next = 0;
    for (size_t r = 0; r < found.receivers.size(); ++r) {
        size_t count = found.receivers[r].groups.size();
        std::vector<StageTable> pin(tables.begin() + next, tables.begin() + next + count);
        fit_capacitances(pin, pin_ramps(ramp_run, net, found, r, context, settings), context.kit.corner.vdd);
        for (auto& table : pin) set.groups.push_back(std::move(table));
        next += count;
    }
    return set;
}

}  // namespace kaptra::surrogate
