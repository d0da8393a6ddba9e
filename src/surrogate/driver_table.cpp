// Driver current tables from ngspice, and the line drivers made of them

#include "surrogate/driver_table.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <map>
#include <string>

#include "error.h"
#include "files.h"
#include "kit/cell_graph.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

using text::number;

std::string ps(double seconds) { return number(seconds * 1e12) + " ps"; }

// Interval [x[i], x[i+1]] that holds value, for x rising with at least two points
size_t interval(const std::vector<double>& x, double value) {
    auto upper = std::upper_bound(x.begin(), x.end(), value);
    size_t i = upper == x.begin() ? 0 : static_cast<size_t>(upper - x.begin()) - 1;
    return std::min(i, x.size() - 2);
}

// Monotone piecewise cubic Hermite (Fritsch and Butland slopes, three-point ends)
struct Cubic {
    double value, slope;
};

double end_slope(double h0, double h1, double d0, double d1) {
    double slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (slope * d0 <= 0) return 0;
    if (d0 * d1 < 0 && std::fabs(slope) > 3 * std::fabs(d0)) return 3 * d0;
    return slope;
}

double knot_slope(const std::vector<double>& x, const std::vector<double>& y, size_t k) {
    size_t n = x.size();
    if (n == 2) return (y[1] - y[0]) / (x[1] - x[0]);
    if (k == 0)
        return end_slope(x[1] - x[0], x[2] - x[1], (y[1] - y[0]) / (x[1] - x[0]), (y[2] - y[1]) / (x[2] - x[1]));
    if (k == n - 1)
        return end_slope(x[n - 1] - x[n - 2], x[n - 2] - x[n - 3], (y[n - 1] - y[n - 2]) / (x[n - 1] - x[n - 2]),
                         (y[n - 2] - y[n - 3]) / (x[n - 2] - x[n - 3]));
    double h0 = x[k] - x[k - 1], h1 = x[k + 1] - x[k];
    double d0 = (y[k] - y[k - 1]) / h0, d1 = (y[k + 1] - y[k]) / h1;
    if (d0 * d1 <= 0) return 0;
    double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
    return (w0 + w1) / (w0 / d0 + w1 / d1);
}

Cubic hermite(const std::vector<double>& x, const std::vector<double>& y, double at) {
    size_t j = interval(x, at);
    double h = x[j + 1] - x[j];
    double s = (at - x[j]) / h;
    double d0 = knot_slope(x, y, j) * h, d1 = knot_slope(x, y, j + 1) * h;
    double s2 = s * s, s3 = s2 * s;
    double value = (2 * s3 - 3 * s2 + 1) * y[j] + (s3 - 2 * s2 + s) * d0 + (-2 * s3 + 3 * s2) * y[j + 1] +
                   (s3 - s2) * d1;
    double slope = ((6 * s2 - 6 * s) * y[j] + (3 * s2 - 4 * s + 1) * d0 + (-6 * s2 + 6 * s) * y[j + 1] +
                    (3 * s2 - 2 * s) * d1) /
                   h;
    return {value, slope};
}

// Rows around a time and the weight of the later one; the first and last rows hold outside the table
struct Rows {
    size_t first, second;
    double weight;
};

Rows rows_at(const std::vector<double>& time, double t) {
    if (time.size() == 1 || t <= time.front()) return {0, 0, 0};
    if (t >= time.back()) return {time.size() - 1, time.size() - 1, 0};
    size_t i = interval(time, t);
    return {i, i + 1, (t - time[i]) / (time[i + 1] - time[i])};
}

// Copy kinds of a run, in the order of a DriverSet
struct Kind {
    const char* name;
    bool victim;
    bench::Edge edge;   // of the output
};
constexpr std::array<Kind, 4> kinds = {{{"victim_rise", true, bench::Edge::rise},
                                        {"victim_fall", true, bench::Edge::fall},
                                        {"aggressor_rise", false, bench::Edge::rise},
                                        {"aggressor_fall", false, bench::Edge::fall}}};

std::string copy_name(const Kind& kind, size_t level) { return std::string(kind.name) + "_" + std::to_string(level); }
std::string held_source(const Kind& kind, size_t level) { return "vhold_" + copy_name(kind, level); }
std::string gate_node(const Kind& kind, size_t level) { return "gate_" + copy_name(kind, level); }
std::string ramp_source(const Kind& kind, bool after) {
    return "vramp_" + std::string(kind.name) + (after ? "_after" : "_before");
}

// Levels, ramps and stop time of one run
struct RunPlan {
    std::vector<double> levels;
    double bottom = 0, top = 0;                   // ramp ends, a quarter of the level range beyond the end levels
    double before_start = 0, after_start = 0;     // ramp starts
    double stop = 0;
};

std::string run_label(const bench::DeckContext& context, const config::Net& net, double slew) {
    return "driver run of " + net.name + " at " + context.kit.corner.name + ", slew " + ps(slew);
}

RunPlan plan_run(const bench::DeckContext& context, const config::DriverCharacterisation& settings,
                 const std::string& where) {
    const config::Timing& timing = context.timing;
    auto fail = [&](const std::string& what) { return Error(where + ": " + what); };
    if (settings.levels < 2) throw fail("needs two levels or more, has " + std::to_string(settings.levels));
    if (!(settings.level_high > settings.level_low))
        throw fail("level_high " + number(settings.level_high) + " V must lie above level_low " +
                   number(settings.level_low) + " V");
    for (double value : {settings.step, settings.max_step, settings.table_step, settings.ramp_time,
                         settings.ramp_after_edge, settings.stop_after_edge})
        if (!(value > 0)) throw fail("every step, ramp and time after the edge must be positive");
    if (!(settings.table_start >= timing.driver_settled()))
        throw fail("the table starts at " + ps(settings.table_start) + ", before the driver has settled at " +
                   ps(timing.driver_settled()));
    if (!(settings.table_start + 2 * settings.ramp_time <= timing.edge_start))
        throw fail("the ramps before the edge, from " + ps(settings.table_start) + " for twice " +
                   ps(settings.ramp_time) + ", end after the edge at " + ps(timing.edge_start));

    // Levels are kept as the deck prints them, so the table holds the voltages that ngspice applied
    auto printed = [](double volts) { return std::stod(number(volts)); };
    RunPlan run;
    int last = settings.levels - 1;
    for (int j = 0; j <= last; ++j)
        run.levels.push_back(printed((settings.level_low * (last - j) + settings.level_high * j) / last));
    double margin = (settings.level_high - settings.level_low) / 4;
    run.bottom = printed(settings.level_low - margin);
    run.top = printed(settings.level_high + margin);
    run.before_start = settings.table_start;
    run.after_start = timing.edge_start + settings.ramp_after_edge;
    run.stop = std::max(timing.edge_start + settings.stop_after_edge, run.after_start + 2 * settings.ramp_time);
    return run;
}

bench::Case quiet_case(const Kind& kind, double slew, double stop) {
    return bench::Case::quiet(kind.edge, bench::Phase::anti_phase, slew, 0, stop);
}

double input_crossing(const bench::DeckContext& context, const config::Net& net, const Kind& kind, double slew,
                      double stop) {
    if (kind.victim) return bench::victim_input_crossing(context, net, quiet_case(kind, slew, stop));
    const kit::LibertyHeader& thresholds = context.kit.thresholds;
    double ramp = bench::ramp_time(thresholds, kind.edge, slew);
    double level = thresholds.input_threshold(kind.edge);
    return context.timing.edge_start + ramp * (kind.edge == bench::Edge::rise ? level : 1 - level);
}

// Linear between ngspice's points. At a repeated time the later value is taken, so a sample just after
// a breakpoint never mixes in the value from before it.
double sample(const std::vector<double>& time, const std::vector<double>& values, double t) {
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin()) return values.front();
    size_t i = static_cast<size_t>(upper - time.begin()) - 1;
    if (i + 1 >= time.size() || time[i] == t) return values[i];
    double weight = (t - time[i]) / (time[i + 1] - time[i]);
    return (1 - weight) * values[i] + weight * values[i + 1];
}

void check_shape(const DriverTable& table) {
    if (table.levels.size() < 2 || table.time.empty() || table.current.size() != table.time.size() ||
        table.progress.size() != table.time.size())
        throw Error("driver table of " + table.cell + ": needs two levels or more and one current row and one "
                    "progress value per time, has " + std::to_string(table.levels.size()) + " levels, " +
                    std::to_string(table.time.size()) + " times, " + std::to_string(table.current.size()) +
                    " rows and " + std::to_string(table.progress.size()) + " progress values");
}

void check_level(const DriverTable& table, double t, double volts) {
    if (!(volts >= table.levels.front() && volts <= table.levels.back()))
        throw Error("driver table of " + table.cell + ": " + number(volts) + " V at " + ps(t) +
                    " lies outside the levels " + number(table.levels.front()) + " to " +
                    number(table.levels.back()) + " V");
}

Cubic current_cubic(const DriverTable& table, double t, double volts) {
    check_shape(table);
    check_level(table, t, volts);
    Rows rows = rows_at(table.time, t);
    auto at_row = [&](size_t row) {
        if (table.current[row].size() != table.levels.size())
            throw Error("driver table of " + table.cell + ": row at " + ps(table.time[row]) + " has " +
                        std::to_string(table.current[row].size()) + " currents for " +
                        std::to_string(table.levels.size()) + " levels");
        return hermite(table.levels, table.current[row], volts);
    };
    Cubic first = at_row(rows.first);
    if (rows.weight == 0) return first;
    Cubic second = at_row(rows.second);
    return {(1 - rows.weight) * first.value + rows.weight * second.value,
            (1 - rows.weight) * first.slope + rows.weight * second.slope};
}

}  // namespace

// Tables and their interpolation

double CapacitanceCurve::at(double v) const {
    if (volts.size() < 2 || farads.size() != volts.size())
        throw Error("capacitance curve needs two points or more with one capacitance each, has " +
                    std::to_string(volts.size()) + " voltages and " + std::to_string(farads.size()) + " values");
    if (!(v >= volts.front() && v <= volts.back()))
        throw Error("capacitance curve: " + number(v) + " V lies outside " + number(volts.front()) + " to " +
                    number(volts.back()) + " V");
    size_t i = interval(volts, v);
    double weight = (v - volts[i]) / (volts[i + 1] - volts[i]);
    return (1 - weight) * farads[i] + weight * farads[i + 1];
}

double DriverTable::current_at(double t, double volts) const { return current_cubic(*this, t, volts).value; }

double DriverTable::conductance_at(double t, double volts) const { return current_cubic(*this, t, volts).slope; }

double DriverTable::progress_at(double t) const {
    check_shape(*this);
    Rows rows = rows_at(time, t);
    return (1 - rows.weight) * progress[rows.first] + rows.weight * progress[rows.second];
}

double DriverTable::capacitance_at(double t, double volts) const {
    check_level(*this, t, volts);
    double p = progress_at(t);
    return (1 - p) * before.at(volts) + p * after.at(volts);
}

TableDriver TableDriver::shifted(const DriverTable& table, double shift) {
    if (!std::isfinite(shift)) throw Error("driver table of " + table.cell + ": shift " + number(shift) + " s");
    TableDriver driver;
    driver.table_ = &table;
    driver.shift_ = shift;
    return driver;
}

TableDriver TableDriver::held(const DriverTable& table, double at) {
    if (!std::isfinite(at)) throw Error("driver table of " + table.cell + ": held at " + number(at) + " s");
    TableDriver driver;
    driver.table_ = &table;
    driver.held_ = true;
    driver.at_ = at;
    return driver;
}

double TableDriver::current(double time, double volts) const {
    return table_->current_at(held_ ? at_ : time - shift_, volts);
}

double TableDriver::conductance(double time, double volts) const {
    return table_->conductance_at(held_ ? at_ : time - shift_, volts);
}

double TableDriver::capacitance(double time, double volts) const {
    return table_->capacitance_at(held_ ? at_ : time - shift_, volts);
}

BlendedDriver::BlendedDriver(const DriverTable& low, const DriverTable& high, double w, double crossing,
                             double shift)
    : low_(&low), high_(&high), w_(w) {
    if (low.cell != high.cell || low.output_edge != high.output_edge)
        throw Error("driver blend of " + low.cell + " " + spice::edge_name(low.output_edge) + " with " + high.cell +
                    " " + spice::edge_name(high.output_edge) + ": the tables must be of one cell and edge");
    if (!(w >= 0 && w <= 1))
        throw Error("driver blend of " + low.cell + ": weight " + number(w) + " lies outside 0 to 1");
    if (!std::isfinite(crossing) || !std::isfinite(shift))
        throw Error("driver blend of " + low.cell + ": crossing " + number(crossing) + " s and shift " +
                    number(shift) + " s must be finite");
    low_shift_ = crossing + shift - low.input_crossing;
    high_shift_ = crossing + shift - high.input_crossing;
}

double BlendedDriver::current(double time, double volts) const {
    return (1 - w_) * low_->current_at(time - low_shift_, volts) + w_ * high_->current_at(time - high_shift_, volts);
}

double BlendedDriver::conductance(double time, double volts) const {
    return (1 - w_) * low_->conductance_at(time - low_shift_, volts) +
           w_ * high_->conductance_at(time - high_shift_, volts);
}

double BlendedDriver::capacitance(double time, double volts) const {
    return (1 - w_) * low_->capacitance_at(time - low_shift_, volts) +
           w_ * high_->capacitance_at(time - high_shift_, volts);
}

// Characterisation deck

bench::DeckContext driver_current_context(const config::Config& config, kit::Context kit) {
    bench::DeckContext context = bench::coupled_net_context(config, std::move(kit));
    context.deck_template = files::read(config.root / "decks/driver_current.sp", "deck template");
    return context;
}

std::string write_driver_deck(const bench::DeckContext& context, const config::Net& net,
                              const config::DriverCharacterisation& settings, double slew) {
    std::string where = run_label(context, net, slew);
    if (!(slew > 0)) throw Error(where + ": the slew must be positive");
    RunPlan run = plan_run(context, settings, where);
    double vdd = context.kit.corner.vdd;
    const config::Driver& driver = net.driver;
    const config::Aggressor& aggressor = context.aggressor;

    // cells with the output stage gate as an extra port
    std::string prepared = spice::expand_includes(context.kit.setup, std::filesystem::current_path());
    bench::DeckContext local = context;
    std::map<std::string, std::string> gate_ports;   // copy cell to its gate port
    std::string cell_copies;
    auto bring_out = [&](const std::string& cell, const std::string& output) {
        std::string name = cell + "_" + output + "_gate";
        if (gate_ports.count(name)) return name;
        if (gate_ports.count(cell)) return cell;
        kit::CellGraph graph = kit::read_cell_graph(prepared, cell);
        std::vector<std::string> gates = kit::output_stage_gates(graph, output);
        if (gates.size() != 1)
            throw Error(where + ": the output stage of " + cell + " " + output + " has " +
                        std::to_string(gates.size()) + " gate nets (" + text::join(gates, " ") +
                        "), and its progress needs exactly one");
        // An output stage driven straight from a pin (INVx2) needs no copy, and its pin is probed
        for (const std::string& pin : graph.ports)
            if (graph.net_of_node.count(pin) && graph.net_of_node.at(pin) == gates.front()) {
                gate_ports[cell] = pin;
                return cell;
            }
        std::string port = graph.node_for(gates.front());
        cell_copies += kit::port_copy(prepared, graph, name, gates);
        if (cell_copies.back() != '\n') cell_copies += "\n";
        auto known = local.kit.cells.find(cell);
        if (known == local.kit.cells.end()) throw Error(where + ": cell " + cell + " is not in the prepared netlist");
        kit::Subcircuit copy = known->second;
        copy.name = name;
        copy.ports.push_back(port);
        local.kit.cells[name] = copy;
        gate_ports[name] = port;
        return name;
    };
    std::string victim_copy = bring_out(driver.cell, driver.output);
    std::string aggressor_copy = bring_out(aggressor.cell, aggressor.output);
    if (!cell_copies.empty()) cell_copies.pop_back();

    auto victim_nodes = [&](const std::string& input, const std::string& data, const std::string& output) {
        std::map<std::string, std::string> nodes = bench::tie_nodes(driver.ties);
        nodes[driver.input] = input;
        if (!driver.data.empty()) nodes[driver.data] = data;
        nodes[driver.output] = output;
        return nodes;
    };
    auto aggressor_nodes = [&](const std::string& input, const std::string& output) {
        return std::map<std::string, std::string>{{aggressor.input, input}, {aggressor.output, output}};
    };

    std::string inputs, held, ramps, probes;
    for (const Kind& kind : kinds) {
        std::string name = kind.name;
        bool rise = kind.edge == bench::Edge::rise;

        // inputs: the bench's own stimulus, and for the copy ramped before the edge the same settling
        // with the input left at its pre-edge level
        std::string input = "in_" + name, data = "data_" + name, held_input;
        if (kind.victim) {
            bench::Case quiet = quiet_case(kind, slew, run.stop);
            bench::DriverStimulus stimulus = bench::driver_stimulus(context, net, quiet);
            bench::Case still = bench::Case::glitch(bench::victim_starts_high(quiet), true, slew, 0, 0, run.stop);
            held_input = input + "_held";
            inputs += "vin_" + name + " " + input + " 0 pwl(" + stimulus.input + ")\n";
            inputs += "vin_" + name + "_held " + held_input + " 0 pwl(" +
                      bench::driver_stimulus(context, net, still).input + ")\n";
            if (!driver.data.empty()) inputs += "vdata_" + name + " " + data + " 0 pwl(" + stimulus.data + ")\n";
        } else {
            bench::Pwl ramp;
            ramp.add(0, rise ? 0 : vdd);
            ramp.ramp(context.timing.edge_start, bench::ramp_time(context.kit.thresholds, kind.edge, slew),
                      rise ? vdd : 0);
            held_input = rise ? "0" : "vdd";
            inputs += "vin_" + name + " " + input + " 0 pwl(" + ramp.text() + ")\n";
        }

        // held copies
        held += "* " + name + "\n";
        for (size_t j = 0; j < run.levels.size(); ++j) {
            std::string output = "out_" + copy_name(kind, j);
            std::map<std::string, std::string> nodes =
                kind.victim ? victim_nodes(input, data, output) : aggressor_nodes(input, output);
            const std::string& copy = kind.victim ? victim_copy : aggressor_copy;
            const std::string& gate_port = gate_ports.at(copy);
            auto bound = nodes.find(gate_port);
            if (bound == nodes.end())
                nodes[gate_port] = gate_node(kind, j);
            else
                held += "vprobe_" + copy_name(kind, j) + " " + gate_node(kind, j) + " " + bound->second + " 0\n";
            held += bench::instance(local, copy_name(kind, j), copy, nodes) + "\n";
            held += held_source(kind, j) + " " + output + " 0 " + number(run.levels[j]) + "\n";
            probes += " i(" + held_source(kind, j) + ") v(" + gate_node(kind, j) + ")";
        }

        // ramped copies
        ramps += "* " + name + "\n";
        for (bool after : {false, true}) {
            std::string suffix = after ? "_after" : "_before";
            std::string output = "out_" + name + suffix;
            std::string copy_input = after ? input : held_input;
            std::map<std::string, std::string> nodes =
                kind.victim ? victim_nodes(copy_input, data, output) : aggressor_nodes(copy_input, output);
            const std::string& cell = kind.victim ? driver.cell : aggressor.cell;
            double start = after ? run.after_start : run.before_start;
            bench::Pwl ramp;
            ramp.add(0, run.bottom);
            ramp.add(start, run.bottom);
            ramp.add(start + settings.ramp_time, run.top);
            ramp.add(start + 2 * settings.ramp_time, run.bottom);
            ramps += bench::instance(local, name + suffix, cell, nodes) + "\n";
            ramps += ramp_source(kind, after) + " " + output + " 0 pwl(" + ramp.text() + ")\n";
            probes += " i(" + ramp_source(kind, after) + ")";
        }
    }
    inputs.pop_back();
    held.pop_back();
    ramps.pop_back();

    return bench::fill(context.deck_template,
                       {{"net", net.name},
                        {"case", "slew=" + number(slew * 1e12) + "ps corner=" + context.kit.corner.name},
                        {"levels", std::to_string(run.levels.size())},
                        {"level_low", number(settings.level_low)},
                        {"level_high", number(settings.level_high)},
                        {"edge_start_ps", number(context.timing.edge_start * 1e12)},
                        {"vdd", number(vdd)},
                        {"setup", context.kit.setup},
                        {"cell_copies", cell_copies},
                        {"inputs", inputs},
                        {"held", held},
                        {"ramps", ramps},
                        {"step", number(settings.step)},
                        {"tstop", number(run.stop)},
                        {"max_step", number(settings.max_step)},
                        // Every copy starts with uic, the latch too. With its outputs held and ramped the
                        // deck has no operating point for DHLx1 (gmin and source stepping fail at tt), and a
                        // transparent latch settles from uic long before the table starts.
                        {"operating_point", ""},
                        {"uic", " uic"},
                        {"probes", probes.substr(1)}});
}

// Tables of a finished run

DriverSet read_driver_run(const spice::Waveform& wave, const bench::DeckContext& context, const config::Net& net,
                          const config::DriverCharacterisation& settings, double slew) {
    std::string where = run_label(context, net, slew);
    RunPlan run = plan_run(context, settings, where);
    double vdd = context.kit.corner.vdd;

    std::map<std::string, size_t> index;
    for (size_t i = 0; i < wave.names.size(); ++i) index[wave.names[i]] = i;
    auto column = [&](const std::string& name) -> const std::vector<double>& {
        auto found = index.find(name);
        if (found == index.end()) throw Error(where + ": the run has no column " + name);
        const std::vector<double>& values = wave.columns.at(found->second);
        if (values.size() != wave.time.size())
            throw Error(where + ": column " + name + " has " + std::to_string(values.size()) + " values for " +
                        std::to_string(wave.time.size()) + " times");
        for (size_t i = 0; i < values.size(); ++i)
            if (!std::isfinite(values[i]))
                throw Error(where + ": column " + name + " is not finite at " + ps(wave.time[i]));
        return values;
    };

    // The last point must reach the stop within the nine digits that wrdata prints
    if (wave.time.empty() || wave.time.front() > settings.table_start ||
        wave.time.back() < run.stop * (1 - 1e-8))
        throw Error(where + ": the run covers " + (wave.time.empty() ? std::string("no time") :
                    ps(wave.time.front()) + " to " + ps(wave.time.back())) + ", short of " +
                    ps(settings.table_start) + " to " + ps(run.stop));

    std::vector<double> grid;
    size_t count = static_cast<size_t>(std::floor((run.stop - settings.table_start) / settings.table_step + 1e-6)) + 1;
    for (size_t i = 0; i < count; ++i) grid.push_back(settings.table_start + static_cast<double>(i) * settings.table_step);

    // C = (I_down - I_up) / (2 dV/dt), with the ramp source's current into the node from the cell; the
    // static current is the same both ways at one voltage and cancels
    double slope = (run.top - run.bottom) / settings.ramp_time;
    auto capacitance = [&](const Kind& kind, bool after) {
        const std::vector<double>& current = column("i(" + ramp_source(kind, after) + ")");
        double start = after ? run.after_start : run.before_start;
        std::vector<double> farads;
        for (double level : run.levels) {
            double up = start + (level - run.bottom) / slope;
            double down = start + settings.ramp_time + (run.top - level) / slope;
            farads.push_back((sample(wave.time, current, down) - sample(wave.time, current, up)) / (2 * slope));
        }

        // Beyond the rails the output stage's gate follows the ramp through its gate-drain capacitance, and
        // the difference of the two ramps can turn negative below ground (DFFLQNx2 at tt, BUFx4f at ss).
        // Such a level reads no capacitance, so the curve holds the last positive level's value out to the
        // end of the levels. Between the rails every level must read positive.
        size_t first = 0, last = farads.size();
        for (size_t i = 0; i < farads.size(); ++i)
            if (!(farads[i] > 0) && run.levels[i] < 0) first = i + 1;
        for (size_t i = farads.size(); i-- > 0;)
            if (!(farads[i] > 0) && run.levels[i] > vdd) last = i;
        CapacitanceCurve curve;
        for (size_t i = first; i < last; ++i) {
            if (!(farads[i] > 0))
                throw Error(where + ": " + kind.name + " capacitance " + (after ? "after" : "before") +
                            " the edge at " + number(run.levels[i]) + " V is " + number(farads[i] * 1e15) +
                            " fF, not positive");
            curve.volts.push_back(run.levels[i]);
            curve.farads.push_back(farads[i]);
        }
        if (curve.volts.size() < 2 || curve.volts.front() > 0 || curve.volts.back() < vdd)
            throw Error(where + ": " + kind.name + " capacitance " + (after ? "after" : "before") +
                        " the edge is positive only from " + (curve.volts.empty() ? std::string("no level") :
                        number(curve.volts.front()) + " to " + number(curve.volts.back()) + " V") +
                        ", which does not cover the rails");
        for (size_t i = first; i-- > 0;) {
            curve.volts.insert(curve.volts.begin(), run.levels[i]);
            curve.farads.insert(curve.farads.begin(), curve.farads.front());
        }
        for (size_t i = last; i < run.levels.size(); ++i) {
            curve.volts.push_back(run.levels[i]);
            curve.farads.push_back(curve.farads.back());
        }
        return curve;
    };

    auto table_of = [&](const Kind& kind) {
        DriverTable table;
        table.cell = kind.victim ? net.driver.cell : context.aggressor.cell;
        table.output_edge = kind.edge;
        table.slew = slew;
        table.input_crossing = input_crossing(context, net, kind, slew, run.stop);
        table.levels = run.levels;
        table.time = grid;
        table.current.assign(grid.size(), std::vector<double>(run.levels.size()));
        table.progress.assign(grid.size(), 0.0);

        // ngspice's i(v) flows into the source's positive terminal, which is the current the cell pushes
        // into its output node
        for (size_t j = 0; j < run.levels.size(); ++j) {
            const std::vector<double>& current = column("i(" + held_source(kind, j) + ")");
            for (size_t i = 0; i < grid.size(); ++i) table.current[i][j] = sample(wave.time, current, grid[i]);

            const std::vector<double>& gate = column("v(" + gate_node(kind, j) + ")");
            double first = sample(wave.time, gate, grid.front()), last = sample(wave.time, gate, grid.back());
            if (!(std::fabs(last - first) >= 0.5 * vdd))
                throw Error(where + ": the output stage gate of " + copy_name(kind, j) + " (held at " +
                            number(run.levels[j]) + " V) moves by " + number(last - first) + " V from " +
                            ps(grid.front()) + " to " + ps(grid.back()) + ", less than half the supply");
            for (size_t i = 0; i < grid.size(); ++i)
                table.progress[i] += (sample(wave.time, gate, grid[i]) - first) / (last - first) /
                                     static_cast<double>(run.levels.size());
        }
        table.before = capacitance(kind, false);
        table.after = capacitance(kind, true);
        return table;
    };

    DriverSet set;
    set.slew = slew;
    set.victim_rise = table_of(kinds[0]);
    set.victim_fall = table_of(kinds[1]);
    set.aggressor_rise = table_of(kinds[2]);
    set.aggressor_fall = table_of(kinds[3]);
    return set;
}

}  // namespace kaptra::surrogate
