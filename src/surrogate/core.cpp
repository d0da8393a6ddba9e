#include "surrogate/core.h"

#include <algorithm>
#include <cmath>

#include "bench/arc.h"
#include "bench/figures.h"
#include "error.h"
#include "surrogate/line_solver.h"
#include "surrogate/trace.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

constexpr double ps = 1e-12;

// The DC start lies this far before the first ramp, so every driver is at its settled level there
constexpr double start_lead = 10 * ps;

using bench::CaseKind;

double to_threshold(const kit::LibertyHeader& thresholds, Edge edge, double slew) {
    double level = thresholds.input_threshold(edge);
    return bench::ramp_time(thresholds, edge, slew) * (edge == Edge::rise ? level : 1.0 - level);
}

// One input source of the bench as a column: its start level, then a ramp starting at start
std::vector<double> ramp_column(const std::vector<double>& time, double from, double to, double start, double ramp) {
    std::vector<double> column(time.size());
    for (size_t i = 0; i < time.size(); ++i) {
        double share = ramp > 0 ? std::clamp((time[i] - start) / ramp, 0.0, 1.0) : (time[i] >= start ? 1.0 : 0.0);
        column[i] = from + share * (to - from);
    }
    return column;
}

// Stage level where the group's own current vanishes with its pin held at pin, found on the table's levels
// and refined by bisection, as the start of the solver's DC Newton
double stage_root(const StageTable& group, double pin, const std::string& label) {
    const std::vector<double>& levels = group.stage_levels;
    for (size_t i = 0; i + 1 < levels.size(); ++i) {
        double low = levels[i], high = levels[i + 1];
        double at_low = group.current(pin, low), at_high = group.current(pin, high);
        if (at_low == 0) return low;
        if ((at_low > 0) == (at_high > 0)) continue;
        for (int step = 0; step < 40; ++step) {
            double middle = 0.5 * (low + high);
            double at_middle = group.current(pin, middle);
            if ((at_middle > 0) == (at_low > 0)) {
                low = middle;
                at_low = at_middle;
            } else {
                high = middle;
            }
        }
        return 0.5 * (low + high);
    }
    throw Error(label + ": the receiver stage " + group.label() + " has no level where its current vanishes with its pin at " +
                text::fixed(pin, 3) + " V");
}

const DriverTable& victim_table(const DriverSet& set, Edge edge) {
    return edge == Edge::rise ? set.victim_rise : set.victim_fall;
}

const DriverTable& aggressor_table(const DriverSet& set, bool rise) {
    return rise ? set.aggressor_rise : set.aggressor_fall;
}

}  // namespace

// Line drivers of one case, alive for one solve
struct CoreModel::Drivers {
    std::unique_ptr<LineDriver> victim, aggressor_a, aggressor_b;
};

CoreModel::CoreModel(const ArcKey& key, const bench::DeckContext& context, std::shared_ptr<const CoreTables> tables,
                     const config::Core& settings)
    : key_(key), figures_(arc_figures(context, key.net)), corner_(context.kit.corner.name), tables_(std::move(tables)),
      settings_(settings), quiet_stop_(context.timing.edge_start + context.timing.quiet_after) {
    if (!tables_ || tables_->drivers.empty()) throw Error(key_.name() + ": the core has no driver tables");
    if (tables_->receivers.groups.empty()) throw Error(key_.name() + ": the core has no receiver stage");
    if (tables_->segments < 1) throw Error(key_.name() + ": the core has no line segments");
}

spice::Waveform CoreModel::waveform(const Case& item) const {
    const CoreTables& tables = *tables_;
    const config::Timing& timing = figures_.timing;
    const kit::LibertyHeader& thresholds = figures_.thresholds;
    const config::Net& net = key_.net;
    double vdd = figures_.vdd;
    std::string label = key_.name() + " " + item.label() + " at " + corner_;

    // training slews around the case's slew
    std::vector<double> slews;
    for (const auto& set : tables.drivers) slews.push_back(set.slew);
    double w = 0;
    size_t low = 0;
    if (slews.size() == 1) {
        if (std::fabs(item.slew - slews[0]) > 1e-15)
            throw Error(label + ": the core holds the drivers at one slew only, " + text::number(slews[0] / ps) + " ps");
    } else {
        low = slew_interval(slews, item.slew, w, label + " driver slew");
    }
    const DriverSet& below = tables.drivers[low];
    const DriverSet& above = tables.drivers[slews.size() == 1 ? low : low + 1];
    auto blended = [&](const DriverTable& a, const DriverTable& b, double crossing) {
        return std::make_unique<BlendedDriver>(a, b, w, crossing, 0.0);
    };

    // drivers and ramps of the case
    Drivers drivers;
    bool glitch = item.kind == CaseKind::glitch;
    bool switching = item.kind == CaseKind::coupled || glitch;
    bool rise = bench::aggressors_rise(item);
    Edge aggressor_edge = rise ? Edge::rise : Edge::fall;
    double victim_crossing = 0, crossing_a = 0, crossing_b = 0;
    std::vector<double> ramp_starts;
    if (glitch) {
        const DriverTable& held = victim_table(tables.drivers.front(), item.held_high ? Edge::fall : Edge::rise);
        drivers.victim = std::make_unique<TableDriver>(TableDriver::held(held, held.time.front()));
        crossing_a = timing.edge_start + to_threshold(thresholds, aggressor_edge, item.slew);
        crossing_b = crossing_a + item.skew;
    } else {
        victim_crossing = figures_.input_crossing(net, item);
        drivers.victim = blended(victim_table(below, item.edge), victim_table(above, item.edge), victim_crossing);
        ramp_starts.push_back(timing.edge_start);
        crossing_a = crossing_b = victim_crossing + item.skew;
    }
    if (switching) {
        drivers.aggressor_a = blended(aggressor_table(below, rise), aggressor_table(above, rise), crossing_a);
        drivers.aggressor_b = blended(aggressor_table(below, rise), aggressor_table(above, rise), crossing_b);
        double lead = to_threshold(thresholds, aggressor_edge, item.slew);
        ramp_starts.push_back(crossing_a - lead);
        ramp_starts.push_back(crossing_b - lead);
    } else {
        const DriverTable& held = aggressor_table(tables.drivers.front(), rise);
        drivers.aggressor_a = std::make_unique<TableDriver>(TableDriver::held(held, held.time.front()));
        drivers.aggressor_b = std::make_unique<TableDriver>(TableDriver::held(held, held.time.front()));
    }
    double first_ramp = *std::min_element(ramp_starts.begin(), ramp_starts.end());
    double start = std::max(timing.driver_settled(), first_ramp - start_lead);
    if (first_ramp < start)
        throw Error(label + ": a ramp starts at " + text::fixed(first_ramp / ps, 2) +
                    " ps, before the driver has settled, so the core has no DC start for it");
    if (!(item.tstop > start)) throw Error(label + ": stop time is before the core's DC start");

    // lines of the case
    double cc = item.ratio * tables.cint;
    int n = tables.segments;
    LineNetwork network;
    network.segments = n;
    network.r_segment = tables.resistance / n;
    network.c_ground_victim = (tables.cint - cc) / n;
    network.c_ground_aggressor = (tables.cint - 0.5 * cc) / n;
    network.c_couple = 0.5 * cc / n;
    network.grounded = item.kind == CaseKind::grounded;
    network.k = item.k;
    if (network.grounded && !(bench::grounded_node_capacitance(tables.cint, item.ratio, item.k) > 0))
        throw Error(label + ": grounded node capacitance is not positive");

    // DC start from the levels the lines start at, each stage from the root of its own current there
    StartLevels levels;
    levels.victim = bench::victim_starts_high(item) ? vdd : 0.0;
    levels.aggressor_a = levels.aggressor_b = rise ? 0.0 : vdd;
    std::vector<const ReceiverGroup*> receivers;
    for (const auto& group : tables.receivers.groups) {
        receivers.push_back(&group);
        levels.stages.push_back(stage_root(group, levels.victim, label));
    }
    SolverSettings solver;
    solver.step = settings_.solver_step;
    solver.newton_limit = settings_.newton_limit;
    solver.tolerance = settings_.newton_tolerance;
    LineSolution solution = solve_lines(network, *drivers.victim, *drivers.aggressor_a, *drivers.aggressor_b, receivers,
                                        levels, start, item.tstop, solver, label);

    // the bench's probes
    bench::Probes names = bench::probes(net);
    spice::Waveform wave;
    wave.time = solution.time;
    auto add = [&](const std::string& name, std::vector<double> column) {
        wave.names.push_back(name);
        wave.columns.push_back(std::move(column));
    };
    if (glitch) {
        add(names.victim_input, std::vector<double>(wave.time.size(), 0.0));
    } else {
        Edge input_edge = bench::driver_input_edge(net, item.edge);
        double from = input_edge == Edge::rise ? 0.0 : vdd;
        add(names.victim_input, ramp_column(wave.time, from, vdd - from, timing.edge_start,
                                            bench::ramp_time(thresholds, input_edge, item.slew)));
    }
    double aggressor_from = rise ? 0.0 : vdd;
    double aggressor_ramp = bench::ramp_time(thresholds, aggressor_edge, item.slew);
    double lead = to_threshold(thresholds, aggressor_edge, item.slew);
    double never = wave.time.back() + 1.0;
    add(names.aggressor_a_input, ramp_column(wave.time, aggressor_from, vdd - aggressor_from,
                                             switching ? crossing_a - lead : never, aggressor_ramp));
    add(names.aggressor_b_input, ramp_column(wave.time, aggressor_from, vdd - aggressor_from,
                                             switching ? crossing_b - lead : never, aggressor_ramp));
    add(names.near, solution.victim.front());
    add(names.middle, solution.victim[n / 2]);
    add(names.far, solution.victim[n]);
    add(names.aggressor_middle, solution.aggressor_a[n / 2]);
    return wave;
}

bench::Measured CoreModel::evaluate(const Case& item) const {
    spice::Waveform wave = waveform(item);
    bench::DeckContext context;
    context.kit.thresholds = figures_.thresholds;
    context.kit.corner.name = corner_;
    context.kit.corner.vdd = figures_.vdd;
    context.timing = figures_.timing;
    try {
        return bench::measure(wave, context, key_.net, item);
    } catch (const Error& error) {
        throw Error("core model of " + key_.name() + ": " + error.what());
    }
}

const bench::Measured& CoreModel::quiet_run(Edge edge, Phase phase, double slew, double ratio) const {
    auto key = std::make_tuple(static_cast<int>(edge), static_cast<int>(phase), slew, ratio);
    auto found = quiet_runs_.find(key);
    if (found == quiet_runs_.end())
        found = quiet_runs_.emplace(key, evaluate(Case::quiet(edge, phase, slew, ratio, quiet_stop_))).first;
    return found->second;
}

double CoreModel::coupled_stop(const Case& item) const {
    const bench::Measured& quiet = quiet_run(item.edge, item.phase, item.slew, item.ratio);
    return bench::coupled_stop(figures_.thresholds, figures_.timing, quiet, item);
}

Prediction prediction_of(const bench::Measured& measured) {
    Prediction result;
    result.double_edge = measured.double_edge;
    result.crossings = measured.far.count;
    result.delay = measured.delay;
    result.slew = measured.slew;
    return result;
}

// Delay arc

CoreDelayArc::CoreDelayArc(const ArcKey& key, const bench::DeckContext& context,
                           std::shared_ptr<const CoreTables> tables, const config::Core& settings)
    : model_(key, context, tables, settings) {
    std::vector<double> slews, k0, k2;
    double stop = context.timing.edge_start + context.timing.quiet_after;
    for (const auto& set : model_.tables().drivers) {
        slews.push_back(set.slew);
        for (double k : {0.0, 2.0}) {
            bench::Measured run = model_.evaluate(Case::grounded(key.edge, set.slew, settings.grounded_ratio, k, stop));
            if (run.double_edge) throw Error(key.name() + ": the core's grounded k = " + text::number(k) + " solve has a double edge");
            (k == 0 ? k0 : k2).push_back(run.delay);
        }
    }
    grounded_ = GroundedLine::from_delays(slews, k0, k2, settings.grounded_ratio, model_.tables().cint,
                                          key.name() + " core grounded line");
}

Prediction CoreDelayArc::quiet(double slew, double ratio) const {
    const ArcKey& key = model_.key();
    return prediction_of(model_.quiet_run(key.edge, key.phase, slew, ratio));
}

Prediction CoreDelayArc::coupled(double slew, double ratio, double skew) const {
    const ArcKey& key = model_.key();
    Case item = Case::coupled(key.edge, key.phase, slew, ratio, skew, 0);
    item.tstop = model_.coupled_stop(item);
    return prediction_of(model_.evaluate(item));
}

Window CoreDelayArc::window(double slew, double ratio) const {
    const ArcKey& key = model_.key();
    const bench::Measured& quiet = model_.quiet_run(key.edge, key.phase, slew, ratio);
    Case timing_item = Case::aggressors_only(key.edge, key.phase, slew, ratio, quiet.item.tstop);
    bench::Measured timing = model_.evaluate(timing_item);
    Window window = bench::skew_window(quiet.mid_start - quiet.victim_input, quiet.far_settled - quiet.victim_input,
                                       timing.aggressor_mid_start, timing.aggressor_mid_end);
    return clamped_window(model_.figures(), key, slew, ratio, window);
}

double cpu_units(const CoreTables& tables) {
    if (!tables.cpu_known || !(tables.unit_cpu_seconds > 0)) return -1;
    return tables.cpu_seconds / tables.unit_cpu_seconds;
}

double CoreDelayArc::cpu_units() const { return surrogate::cpu_units(model_.tables()); }
double CoreGlitchArc::cpu_units() const { return surrogate::cpu_units(model_.tables()); }

std::string CoreDelayArc::notes() const {
    const CoreTables& tables = model_.tables();
    std::string note = std::to_string(tables.runs) + " characterisation runs shared by every arc of the net";
    if (tables.cpu_known && tables.unit_cpu_seconds > 0)
        note += ", " + text::fixed(tables.cpu_seconds, 1) + " s of CPU (" +
                text::fixed(tables.cpu_seconds / tables.unit_cpu_seconds, 1) + " bench-run units)";
    return note;
}

// Glitch arc

CoreGlitchArc::CoreGlitchArc(const ArcKey& key, const bench::DeckContext& context,
                             std::shared_ptr<const CoreTables> tables, const config::Core& settings, double stop)
    : model_(key, context, tables, settings), stop_(stop) {}

double CoreGlitchArc::peak(bool far_end, double slew, double ratio, double skew) const {
    const ArcKey& key = model_.key();
    bench::Measured run = model_.evaluate(Case::glitch(key.held_high, !key.held_high, slew, ratio, skew, stop_));
    return far_end ? run.peak_far : run.peak_near;
}

std::string CoreGlitchArc::notes() const {
    return std::to_string(model_.tables().runs) + " characterisation runs shared by every arc of the net";
}

// Characterisation

CoreTables characterise(bench::Bench& bench, const config::Net& net, const config::Core& settings) {
    const bench::DeckContext& context = bench.context();
    const config::Config& config = bench.config();
    std::string corner = context.kit.corner.name;
    CoreTables tables;
    tables.segments = net.segments;
    tables.resistance = context.kit.layer(net).resistance_ohm_per_um * net.length_um;
    tables.cint = context.kit.line_capacitance(net);

    bench::DeckContext driver_context = driver_current_context(config, context.kit);
    bench::DeckContext ramp_context = receiver_ramp_context(config, context.kit);
    bench::DeckContext dc_context = receiver_dc_context(config, context.kit);

    // driver runs, the receivers' ramp run and the unit of CPU, in one batch
    std::vector<spice::Job> jobs;
    for (double slew : settings.driver.slews) {
        spice::Job job;
        job.name = net.name + " driver characterisation slew=" + text::number(slew / ps) + "ps at " + corner;
        job.deck = write_driver_deck(driver_context, net, settings.driver, slew);
        jobs.push_back(job);
    }
    spice::Job ramp;
    ramp.name = net.name + " receiver ramps at " + corner;
    ramp.deck = write_receiver_ramp_deck(ramp_context, net, settings.receiver);
    jobs.push_back(ramp);
    spice::Job unit;
    unit.name = net.name + " quiet bench run (unit of CPU) at " + corner;
    unit.deck = bench::write_deck(context, net,
                                  Case::quiet(Edge::rise, Phase::anti_phase, config.bench.report_slew,
                                              config.bench.report_ratio, bench.quiet_stop()));
    unit.use_cache = false;
    jobs.push_back(unit);
    std::vector<spice::JobResult> results = bench.runner().run(jobs);

    auto count_cpu = [&](const spice::JobResult& result) {
        if (result.cpu_seconds < 0) tables.cpu_known = false;
        else tables.cpu_seconds += result.cpu_seconds;
    };
    for (size_t i = 0; i < settings.driver.slews.size(); ++i) {
        spice::Waveform wave = spice::parse_wrdata(results[i].raw, jobs[i].name);
        tables.drivers.push_back(read_driver_run(wave, driver_context, net, settings.driver, settings.driver.slews[i]));
        tables.drivers.back().cpu_seconds = results[i].cpu_seconds;
        count_cpu(results[i]);
    }
    const spice::JobResult& ramp_result = results[settings.driver.slews.size()];
    count_cpu(ramp_result);
    tables.unit_cpu_seconds = results.back().cpu_seconds;
    if (!(tables.unit_cpu_seconds > 0)) throw Error(unit.name + ": no CPU time was recorded for the unit run");

    // receivers' DC run
    spice::Waveform ramp_wave = spice::parse_wrdata(ramp_result.raw, ramp.name);
    FoundStages found = find_stages(ramp_wave, ramp_context, net, settings.receiver);
    spice::Job dc;
    dc.name = net.name + " receiver stages DC at " + corner;
    dc.deck = write_receiver_dc_deck(dc_context, net, found, settings.receiver);
    dc.analysis = spice::Analysis::dc;
    size_t levels = sweep_levels(settings.receiver).size();
    dc.expected_rows = static_cast<int>(levels * levels);
    spice::JobResult dc_result = bench.runner().run({dc}).front();
    count_cpu(dc_result);
    tables.receivers = build_receivers(ramp_wave, dc_result.raw, found, ramp_context, net, settings.receiver);
    tables.receivers.cpu_seconds = ramp_result.cpu_seconds + dc_result.cpu_seconds;
    tables.runs = static_cast<int>(settings.driver.slews.size()) + 2;
    return tables;
}

}  // namespace kaptra::surrogate
