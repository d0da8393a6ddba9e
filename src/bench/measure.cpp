#include "bench/measure.h"

#include <algorithm>
#include <cmath>

#include "error.h"
#include "text.h"

namespace kaptra::bench {

namespace {

using spice::Crossings;
using spice::crossings;

// Waveform::at names only the column, so a missing probe is reported here with the case
const std::vector<double>& column(const spice::Waveform& wave, const std::string& signal, const std::string& label) {
    for (size_t i = 0; i < wave.names.size(); ++i)
        if (wave.names[i] == signal) return wave.columns[i];
    throw Error(label + ": waveform has no column " + signal);
}

// Exactly one crossing of an input source, or an Error
double single_crossing(const spice::Waveform& wave, const std::string& signal, double level, Edge edge,
                       double t_from, const std::string& label) {
    Crossings found = crossings(wave.time, column(wave, signal, label), level, edge, t_from);
    if (found.count != 1)
        throw Error(label + ": " + signal + " crosses " + std::to_string(level) + " V " + std::to_string(found.count) +
                    " times in the " + spice::edge_name(edge) + " direction, expected once");
    return found.first;
}

// Sample at the first time point at or after time
double sample_at(const spice::Waveform& wave, const std::vector<double>& values, double time, const std::string& label,
                 const std::string& moment) {
    auto at = std::lower_bound(wave.time.begin(), wave.time.end(), time);
    if (at == wave.time.end()) throw Error(label + ": the run ends before " + moment);
    return values[at - wave.time.begin()];
}

Crossings require_crossing(const spice::Waveform& wave, const std::string& signal, double level, Edge edge,
                           double t_from, const std::string& label) {
    Crossings found = crossings(wave.time, column(wave, signal, label), level, edge, t_from);
    if (found.count == 0)
        throw Error(label + ": " + signal + " never crosses " + std::to_string(level) + " V in the " +
                    spice::edge_name(edge) + " direction");
    return found;
}

}  // namespace

Measured measure(const spice::Waveform& wave, const DeckContext& context, const config::Net& net, const Case& item) {
    const kit::LibertyHeader& header = context.kit.thresholds;
    const config::Timing& timing = context.timing;
    double vdd = context.kit.corner.vdd;
    Probes names = probes(net);
    std::string label = net.name + " " + item.label() + " at " + context.kit.corner.name;
    double settled = timing.settled();

    Measured result;
    result.item = item;

    // aggressor inputs
    bool rise = aggressors_rise(item);
    Edge aggressor_edge = rise ? Edge::rise : Edge::fall;
    double aggressor_level = header.input_threshold(aggressor_edge) * vdd;
    bool aggressors_switch = item.kind == CaseKind::coupled || item.kind == CaseKind::glitch;
    if (aggressors_switch) {
        result.aggressor_a = single_crossing(wave, names.aggressor_a_input, aggressor_level, aggressor_edge, 0, label);
        result.aggressor_b = single_crossing(wave, names.aggressor_b_input, aggressor_level, aggressor_edge, 0, label);
    }

    // aggressor line midpoint
    double aggressor_ramp_start = 0;
    if (aggressors_switch) {
        double start_level = (rise ? header.slew_lower(aggressor_edge) : header.slew_upper(aggressor_edge)) * vdd;
        double end_level = (rise ? header.slew_upper(aggressor_edge) : header.slew_lower(aggressor_edge)) * vdd;
        // The aggressor buffers can kick their lines while the run starts from zero, so the midpoint is
        // searched from the aggressor input ramp on, which may lie inside the settling interval.
        double level_share = rise ? header.input_threshold(aggressor_edge) : 1.0 - header.input_threshold(aggressor_edge);
        aggressor_ramp_start = std::min(result.aggressor_a, result.aggressor_b) -
                               level_share * ramp_time(header, aggressor_edge, item.slew);
        Crossings start =
            require_crossing(wave, names.aggressor_middle, start_level, aggressor_edge, aggressor_ramp_start, label);
        Crossings end =
            require_crossing(wave, names.aggressor_middle, end_level, aggressor_edge, aggressor_ramp_start, label);
        result.aggressor_mid_start = start.first - result.aggressor_a;
        result.aggressor_mid_end = end.last - result.aggressor_a;
    }

    if (item.kind == CaseKind::glitch) {
        double held = item.held_high ? vdd : 0.0;
        double from = aggressor_ramp_start;
        if (from < timing.driver_settled())
            throw Error(label + ": the aggressor ramps start at " + text::fixed(from * 1e12, 2) +
                        " ps, before the driver has settled at " + text::fixed(timing.driver_settled() * 1e12, 2) +
                        " ps, so the held level cannot be checked");
        const auto& far = column(wave, names.far, label);
        double level = sample_at(wave, far, from, label, "the aggressors switch");
        if (std::fabs(level - held) > level_tolerance * vdd)
            throw Error(label + ": victim is at " + std::to_string(level) + " V, not at its held level, when the aggressors start");
        result.victim_input = result.aggressor_a;
        result.skew = result.aggressor_b - result.aggressor_a;
        result.peak_near = spice::peak_excursion(wave.time, column(wave, names.near, label), held, from);
        result.peak_far = spice::peak_excursion(wave.time, far, held, from);
        return result;
    }

    // victim at its start level before anything moves it
    Edge edge = item.edge;
    double check_time = timing.edge_start;
    if (aggressors_switch) check_time = std::min(check_time, aggressor_ramp_start);
    // Swept windows keep the aggressors out of the whole settling interval. A run may still start them
    // during the receivers' pulse, where the victim's start level can be checked, but not earlier.
    if (check_time < timing.driver_settled())
        throw Error(label + ": the aggressor ramps start at " + text::fixed(check_time * 1e12, 2) +
                    " ps, before the driver has settled at " + text::fixed(timing.driver_settled() * 1e12, 2) +
                    " ps, so the start level cannot be checked");
    settled = std::min(settled, check_time);
    double start_level = edge == Edge::rise ? 0.0 : vdd;
    double level = sample_at(wave, column(wave, names.far, label), check_time, label, "the edge");
    if (std::fabs(level - start_level) > level_tolerance * vdd)
        throw Error(label + ": receiver at " + std::to_string(level) + " V before the edge, not at its start level");

    // victim driver input
    Edge input_edge = driver_input_edge(net, item.edge);
    result.victim_input = single_crossing(wave, names.victim_input, header.input_threshold(input_edge) * vdd,
                                          input_edge, timing.edge_start - timing.settle_ramp, label);
    if (aggressors_switch) result.skew = result.aggressor_a - result.victim_input;

    // receiver
    bool first = (item.kind == CaseKind::coupled || item.kind == CaseKind::quiet) && item.phase == Phase::in_phase;
    result.far = require_crossing(wave, names.far, header.input_threshold(edge) * vdd, edge, settled, label);
    if (result.far.count > 1 && net.edge_sensitive()) {
        result.double_edge = true;
    } else {
        result.delay = (first ? result.far.first : result.far.last) - result.victim_input;
        double lower = header.slew_lower(edge) * vdd, upper = header.slew_upper(edge) * vdd;
        result.slew = spice::slew(wave.time, column(wave, names.far, label), lower, upper, edge,
                                  first ? spice::Pick::first : spice::Pick::last, header.slew_derate, settled,
                                  label + " " + names.far);
    }

    // victim timing for the skew window
    double lower = header.slew_lower(edge) * vdd, upper = header.slew_upper(edge) * vdd;
    double leave = edge == Edge::rise ? lower : upper;
    double arrive = edge == Edge::rise ? upper : lower;
    result.mid_start = require_crossing(wave, names.middle, leave, edge, settled, label).first;
    result.far_settled = require_crossing(wave, names.far, arrive, edge, settled, label).last;

    double final_level = column(wave, names.far, label).back();
    bool final_ok = edge == Edge::rise ? final_level > upper : final_level < lower;
    if (!final_ok)
        throw Error(label + ": receiver at " + std::to_string(final_level) + " V at the end of the run, not settled");
    return result;
}

DriverTiming measure_driver(const spice::Waveform& wave, const DeckContext& context, const config::Net& net,
                            const Case& item) {
    const kit::LibertyHeader& header = context.kit.thresholds;
    double vdd = context.kit.corner.vdd;
    double settled = context.timing.settled();
    std::string label = net.name + " lumped " + spice::edge_name(item.edge) + " slew=" + text::number(item.slew * 1e12) +
                        "ps at " + context.kit.corner.name;
    const std::string output = "v(out)";
    const auto& out = column(wave, output, label);

    // output at its start level when the edge starts
    Edge edge = item.edge;
    double start = sample_at(wave, out, context.timing.edge_start, label, "the edge");
    double start_level = edge == Edge::rise ? 0.0 : vdd;
    if (std::fabs(start - start_level) > level_tolerance * vdd)
        throw Error(label + ": driver output at " + std::to_string(start) + " V before the edge, not at its start level");

    // input and output crossings
    Edge input_edge = driver_input_edge(net, edge);
    double input = single_crossing(wave, "v(vin)", header.input_threshold(input_edge) * vdd, input_edge,
                                   context.timing.edge_start - context.timing.settle_ramp, label);
    double output_crossing = single_crossing(wave, output, header.output_threshold(edge) * vdd, edge, settled, label);

    DriverTiming timing;
    timing.delay = output_crossing - input;
    double lower = header.slew_lower(edge) * vdd, upper = header.slew_upper(edge) * vdd;
    timing.transition = spice::slew(wave.time, out, lower, upper, edge, spice::Pick::last, header.slew_derate, settled,
                                    label + " " + output);
    double final_level = out.back();
    if (!(edge == Edge::rise ? final_level > upper : final_level < lower))
        throw Error(label + ": driver output at " + std::to_string(final_level) + " V at the end of the run, not settled");
    return timing;
}

double skew_error(const Measured& run) {
    if (run.item.kind == CaseKind::glitch) return std::fabs(run.aggressor_b - run.aggressor_a - run.item.skew);
    return std::max(std::fabs(run.aggressor_a - run.victim_input - run.item.skew),
                    std::fabs(run.aggressor_b - run.victim_input - run.item.skew));
}

}  // namespace kaptra::bench
