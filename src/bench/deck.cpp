#include "bench/deck.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "bench/figures.h"
#include "error.h"
#include "files.h"
#include "text.h"

namespace kaptra::bench {

namespace {

using text::number;

const kit::Subcircuit& cell(const DeckContext& context, const std::string& name) {
    auto found = context.kit.cells.find(name);
    if (found == context.kit.cells.end()) throw Error("cell " + name + " is not in the prepared netlist");
    return found->second;
}

}  // namespace

void Pwl::ramp(double start, double ramp_time, double value) {
    if (!(start > points.back().first))
        throw Error("a ramp at " + number(start * 1e12) + " ps does not start after the previous point at " +
                    number(points.back().first * 1e12) + " ps");
    add(start, points.back().second);
    add(start + ramp_time, value);
}

std::string Pwl::text() const {
    std::string out;
    for (const auto& [time, value] : points) out += number(time) + " " + number(value) + " ";
    if (!out.empty()) out.pop_back();
    return out;
}

std::string fill(std::string text, const std::map<std::string, std::string>& values) {
    for (const auto& [key, value] : values) {
        std::string token = "{{" + key + "}}";
        for (size_t at = text.find(token); at != std::string::npos; at = text.find(token, at + value.size()))
            text.replace(at, token.size(), value);
    }
    size_t left = text.find("{{");
    if (left != std::string::npos)
        throw Error("deck template: no value for " + text.substr(left, text.find("}}", left) + 2 - left));
    return text;
}

std::string instance(const DeckContext& context, const std::string& name, const std::string& cell_name,
                     const std::map<std::string, std::string>& nodes) {
    const kit::Subcircuit& subcircuit = cell(context, cell_name);
    for (const auto& [port, node] : nodes) {
        bool found = false;
        for (const auto& known : subcircuit.ports) found = found || known == port;
        if (!found) throw Error("cell " + cell_name + " has no pin " + port);
    }
    std::string line = "x" + name;
    for (const auto& port : subcircuit.ports) {
        auto bound = nodes.find(port);
        if (bound != nodes.end())
            line += " " + bound->second;
        else if (port == "VSS")
            line += " 0";
        else if (port == "VDD")
            line += " vdd";
        else
            line += " " + name + "_" + port;
    }
    return line + " " + cell_name;
}

std::map<std::string, std::string> tie_nodes(const std::map<std::string, int>& ties) {
    std::map<std::string, std::string> nodes;
    for (const auto& [pin, level] : ties) nodes[pin] = level ? "vdd" : "0";
    return nodes;
}

// At ff the operating point of q_dhl with its flop receiver does not converge within ngspice's default
// 100 DC iterations, so decks that start there allow 1000
std::string operating_point_options(const config::Net& net) {
    return starts_at_operating_point(net) ? " itl1=1000" : "";
}

std::string uic_option(const config::Net& net) { return starts_at_operating_point(net) ? "" : " uic"; }

DeckContext coupled_net_context(const config::Config& config, kit::Context kit) {
    DeckContext context;
    context.kit = std::move(kit);
    context.timing = config.bench.timing;
    context.aggressor = config.aggressor;
    context.deck_template = files::read(config.root / "decks/coupled_net.sp", "deck template");
    return context;
}

DeckContext lumped_load_context(const config::Config& config, kit::Context kit) {
    DeckContext context = coupled_net_context(config, std::move(kit));
    context.deck_template = files::read(config.root / "decks/lumped_load.sp", "deck template");
    return context;
}

double ramp_time(const kit::LibertyHeader& thresholds, Edge edge, double slew) {
    double lower = thresholds.slew_lower(edge);
    double upper = thresholds.slew_upper(edge);
    if (!(upper > lower) || !(thresholds.slew_derate > 0)) throw Error("Liberty header: slew thresholds out of order");
    return slew * thresholds.slew_derate / (upper - lower);
}

double victim_input_crossing(const DeckContext& context, const config::Net& net, const Case& item) {
    return victim_input_crossing(context.kit.thresholds, context.timing, net, item);
}

double victim_input_crossing(const kit::LibertyHeader& thresholds, const config::Timing& timing,
                             const config::Net& net, const Case& item) {
    Edge input_edge = driver_input_edge(net, item.edge);
    double ramp = ramp_time(thresholds, input_edge, item.slew);
    double level = thresholds.input_threshold(input_edge);
    return timing.edge_start + ramp * (input_edge == Edge::rise ? level : 1.0 - level);
}

Probes probes(const config::Net& net) {
    Probes names;
    int n = net.segments;
    names.near = "v(v0)";
    names.middle = "v(v" + std::to_string(n / 2) + ")";
    names.far = "v(v" + std::to_string(n) + ")";
    names.aggressor_middle = "v(a" + std::to_string(n / 2) + ")";
    return names;
}

// A data pulse leaves the middle node of one input stack of a transparent latch behind a pass transistor
// that brings it toward the rail only in subthreshold, so the D-to-Q delay of DHLx1 at tt still moved by
// 0.13 ps when the edge came 1 ns later. The latch stores nothing, so it needs no pulse, and its decks
// start at the operating point with every node settled.
bool starts_at_operating_point(const config::Net& net) { return net.driver.kind == "latch"; }

DriverStimulus driver_stimulus(const DeckContext& context, const config::Net& net, const Case& item) {
    const config::Timing& timing = context.timing;
    double vdd = context.kit.corner.vdd;
    const config::Driver& driver = net.driver;
    bool glitch = item.kind == CaseKind::glitch;
    bool victim_start_high = victim_starts_high(item);
    bool victim_final_high = glitch ? victim_start_high : !victim_start_high;

    // The input pulses away from the level it holds before the measured edge and comes back, so the net
    // makes both edges while settling. A flop's clock makes its capturing edge first and data moves after.
    Pwl input, data;
    bool input_start_high;
    if (driver.flop()) {
        input_start_high = driver.kind == "flop_fall";
        bool data_start = victim_start_high != driver.inverting;
        bool data_final = victim_final_high != driver.inverting;
        data.add(0, data_start ? vdd : 0);
        data.ramp(timing.data_change, timing.settle_ramp, data_final ? vdd : 0);
    } else {
        input_start_high = victim_start_high != driver.inverting;
        data.add(0, 0);
    }
    double start_level = input_start_high ? vdd : 0, other_level = input_start_high ? 0 : vdd;
    input.add(0, start_level);
    if (!starts_at_operating_point(net)) {
        input.ramp(timing.pulse_start, timing.settle_ramp, other_level);
        input.ramp(timing.pulse_end, timing.settle_ramp, start_level);
    }
    if (!glitch) {
        Edge input_edge = driver_input_edge(net, item.edge);
        if ((input_edge == Edge::rise) == input_start_high)
            throw Error(net.name + " " + item.label() + ": the driver input would start at the level of its measured edge");
        input.ramp(timing.edge_start, ramp_time(context.kit.thresholds, input_edge, item.slew), other_level);
    }
    return {input.text(), data.text()};
}

std::string driver_instance(const DeckContext& context, const config::Net& net, const std::string& output_node) {
    const config::Driver& driver = net.driver;
    auto nodes = tie_nodes(driver.ties);
    nodes[driver.input] = "vin";
    if (!driver.data.empty()) nodes[driver.data] = "vdata";
    nodes[driver.output] = output_node;
    return instance(context, "driver", driver.cell, nodes);
}

std::string receiver_pulse_source(const config::Timing& timing, double vdd, int level) {
    double held = level ? vdd : 0, away = level ? 0 : vdd;
    Pwl pulse;
    pulse.add(0, held);
    pulse.ramp(timing.receiver_pulse_start, timing.settle_ramp, away);
    pulse.ramp(timing.receiver_pulse_end, timing.settle_ramp, held);
    std::string name = level ? "high" : "low";
    return "vreceiver_" + name + " pulse_" + name + " 0 pwl(" + pulse.text() + ")";
}

std::string write_deck(const DeckContext& context, const config::Net& net, const Case& item) {
    const config::Timing& timing = context.timing;
    double vdd = context.kit.corner.vdd;
    bool glitch = item.kind == CaseKind::glitch;
    bool victim_start_high = victim_starts_high(item);
    DriverStimulus stimulus = driver_stimulus(context, net, item);

    // aggressor inputs
    bool rise = aggressors_rise(item);
    Edge aggressor_edge = rise ? Edge::rise : Edge::fall;
    double aggressor_ramp = ramp_time(context.kit.thresholds, aggressor_edge, item.slew);
    double aggressor_level = context.kit.thresholds.input_threshold(aggressor_edge);
    double to_threshold = aggressor_ramp * (rise ? aggressor_level : 1.0 - aggressor_level);
    Pwl aggressor_a, aggressor_b;
    aggressor_a.add(0, rise ? 0 : vdd);
    aggressor_b.add(0, rise ? 0 : vdd);
    if (item.kind == CaseKind::coupled) {
        double crossing = victim_input_crossing(context, net, item) + item.skew;
        aggressor_a.ramp(crossing - to_threshold, aggressor_ramp, rise ? vdd : 0);
        aggressor_b.ramp(crossing - to_threshold, aggressor_ramp, rise ? vdd : 0);
    } else if (glitch) {
        double crossing = timing.edge_start + to_threshold;
        aggressor_a.ramp(crossing - to_threshold, aggressor_ramp, rise ? vdd : 0);
        aggressor_b.ramp(crossing + item.skew - to_threshold, aggressor_ramp, rise ? vdd : 0);
    }

    // lines
    double length = net.length_um;
    double cint = context.kit.layer(net).capacitance_f_per_um * length;
    double cc = item.ratio * cint;
    int n = net.segments;
    if (item.kind == CaseKind::grounded && !(grounded_node_capacitance(cint, item.ratio, item.k) > 0))
        throw Error(net.name + " " + item.label() + ": grounded node capacitance is not positive at ratio " +
                    number(item.ratio) + " and k " + number(item.k));
    std::ostringstream wire;
    for (int i = 0; i < n; ++i)
        for (const char* line : {"v", "a", "b"})
            wire << "r" << line << i << " " << line << i << " " << line << i + 1 << " {rseg}\n";
    for (int i = 0; i <= n; ++i) {
        double share = (i == 0 || i == n) ? 0.5 : 1.0;
        std::string scale = share == 0.5 ? "0.5*" : "";
        wire << "cgv" << i << " v" << i << " 0 {" << scale << "cground_v}\n";
        wire << "cga" << i << " a" << i << " 0 {" << scale << "cground_a}\n";
        wire << "cgb" << i << " b" << i << " 0 {" << scale << "cground_a}\n";
        if (item.kind == CaseKind::grounded) {
            wire << "ccva" << i << " v" << i << " 0 {" << scale << number(item.k) << "*ccouple}\n";
            wire << "ccvb" << i << " v" << i << " 0 {" << scale << number(item.k) << "*ccouple}\n";
            wire << "ccav" << i << " a" << i << " 0 {" << scale << "ccouple}\n";
            wire << "ccbv" << i << " b" << i << " 0 {" << scale << "ccouple}\n";
        } else {
            wire << "ccva" << i << " v" << i << " a" << i << " {" << scale << "ccouple}\n";
            wire << "ccvb" << i << " v" << i << " b" << i << " {" << scale << "ccouple}\n";
        }
    }

    // instances
    std::string driver_line = driver_instance(context, net, "v0");

    std::string aggressor_lines =
        instance(context, "aggressor_a", context.aggressor.cell,
                 {{context.aggressor.input, "ina"}, {context.aggressor.output, "a0"}}) + "\n" +
        instance(context, "aggressor_b", context.aggressor.cell,
                 {{context.aggressor.input, "inb"}, {context.aggressor.output, "b0"}});

    // Pulsed receiver pins share one source per held level
    std::string receiver_lines, pulse_lines;
    std::set<int> pulse_levels;
    int index = 0;
    for (const auto& receiver : net.receivers) {
        auto nodes = tie_nodes(receiver.ties);
        for (const auto& [pin, level] : receiver.pulses) {
            nodes[pin] = level ? "pulse_high" : "pulse_low";
            pulse_levels.insert(level);
        }
        nodes[receiver.pin] = "v" + std::to_string(n);
        for (int copy = 0; copy < receiver.count; ++copy)
            receiver_lines += instance(context, "receiver" + std::to_string(index++), receiver.cell, nodes) + "\n";
    }
    if (!receiver_lines.empty()) receiver_lines.pop_back();
    for (int level : pulse_levels) pulse_lines += receiver_pulse_source(timing, vdd, level) + "\n";
    if (pulse_lines.empty()) pulse_lines = "* no receiver pin is pulsed";
    else pulse_lines.pop_back();

    std::ostringstream initial;
    initial << ".ic";
    double victim_level = victim_start_high ? vdd : 0.0, aggressor_level_start = rise ? 0.0 : vdd;
    for (int i = 0; i <= n; ++i)
        initial << " v(v" << i << ")=" << number(victim_level) << " v(a" << i << ")=" << number(aggressor_level_start)
                << " v(b" << i << ")=" << number(aggressor_level_start);

    Probes names = probes(net);
    std::string probe_list = names.victim_input + " " + names.victim_data + " " + names.aggressor_a_input + " " +
                             names.aggressor_b_input + " " + names.near + " " + names.middle + " " + names.far + " " +
                             names.aggressor_middle;

    if (!(item.tstop > timing.edge_start)) throw Error("deck " + item.label() + ": stop time is before the edge");

    return fill(context.deck_template,
                {{"net", net.name},
                 {"case", item.label() + " corner=" + context.kit.corner.name},
                 {"segments", std::to_string(n)},
                 {"length_um", number(length)},
                 {"layer", net.layer},
                 {"edge_start_ps", number(timing.edge_start * 1e12)},
                 {"vdd", number(vdd)},
                 {"r_segment", number(context.kit.layer(net).resistance_ohm_per_um * length / n)},
                 {"c_ground_victim", number((cint - cc) / n)},
                 {"c_ground_aggressor", number((cint - 0.5 * cc) / n)},
                 {"c_couple", number(0.5 * cc / n)},
                 {"setup", context.kit.setup},
                 {"victim_input", stimulus.input},
                 {"victim_data", stimulus.data},
                 {"receiver_pulses", pulse_lines},
                 {"aggressor_a", aggressor_a.text()},
                 {"aggressor_b", aggressor_b.text()},
                 {"driver", driver_line},
                 {"aggressors", aggressor_lines},
                 {"wire", wire.str()},
                 {"receivers", receiver_lines},
                 {"initial", initial.str()},
                 {"step", number(timing.step)},
                 {"tstop", number(item.tstop)},
                 {"max_step", number(timing.max_step)},
                 {"operating_point", operating_point_options(net)},
                 {"uic", uic_option(net)},
                 {"probes", probe_list}});
}

std::string write_lumped_deck(const DeckContext& context, const config::Net& net, const Case& item, double load) {
    if (item.kind != CaseKind::quiet) throw Error(net.name + " " + item.label() + ": a lumped-load deck takes a quiet case");
    if (!(load > 0)) throw Error(net.name + " " + item.label() + ": lumped load " + number(load) + " F is not positive");
    if (!(item.tstop > context.timing.edge_start))
        throw Error("deck " + item.label() + ": stop time is before the edge");
    DriverStimulus stimulus = driver_stimulus(context, net, item);
    double vdd = context.kit.corner.vdd;
    return fill(context.deck_template,
                {{"net", net.name},
                 {"case", "lumped " + std::string(spice::edge_name(item.edge)) + " slew=" + number(item.slew * 1e12) +
                              "ps load=" + number(load * 1e15) + "fF corner=" + context.kit.corner.name},
                 {"edge_start_ps", number(context.timing.edge_start * 1e12)},
                 {"setup", context.kit.setup},
                 {"vdd", number(vdd)},
                 {"victim_input", stimulus.input},
                 {"victim_data", stimulus.data},
                 {"driver", driver_instance(context, net, "out")},
                 {"c_load", number(load)},
                 {"out_start", number(victim_starts_high(item) ? vdd : 0.0)},
                 {"step", number(context.timing.step)},
                 {"tstop", number(item.tstop)},
                 {"max_step", number(context.timing.max_step)},
                 {"operating_point", operating_point_options(net)},
                 {"uic", uic_option(net)}});
}

}  // namespace kaptra::bench
