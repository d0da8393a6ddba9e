#include "bench/arc.h"

#include "error.h"
#include "text.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "error.h"

namespace kaptra::bench {

const Edge edges[2] = {Edge::rise, Edge::fall};
const Phase phases[2] = {Phase::in_phase, Phase::anti_phase};

std::vector<Point> ArcRecord::delays() const {
    std::vector<Point> points;
    for (const auto& run : sweep)
        if (!run.double_edge) points.push_back(Point{run.item.skew, run.delay});
    return points;
}

double ArcRecord::extreme_slew() const {
    if (!extreme) throw Error(std::string(phase_name(phase)) + " arc has no searched extreme");
    const Measured* found = nullptr;
    for (const auto& run : sweep)
        if (!run.double_edge && run.item.skew == extreme->skew) found = &run;
    if (!found) {
        std::ostringstream message;
        message << phase_name(phase) << " arc: no swept run with a delay at the extreme skew " << extreme->skew * 1e12
                << " ps";
        throw Error(message.str());
    }
    return found->slew;
}

const Measured& EdgeRecord::grounded_at(double k) const {
    auto found = grounded.find(k);
    if (found == grounded.end())
        throw Error(net->name + " " + spice::edge_name(edge) + ": no grounded reference at k = " + std::to_string(k));
    if (found->second.double_edge)
        throw Error(net->name + " " + spice::edge_name(edge) + ": grounded reference at k = " + std::to_string(k) +
                    " has a double edge");
    return found->second;
}

double EdgeRecord::sensitivity() const {
    return bench::sensitivity(grounded_at(0).delay, grounded_at(2).delay, coupling_cap);
}

double EdgeRecord::factor(Phase phase) const {
    const ArcRecord& record = arc(phase);
    if (!record.extreme) throw Error(name(phase) + ": no searched extreme");
    return switch_factor(record.extreme->value, grounded_at(0).delay, sensitivity(), coupling_cap);
}

double EdgeRecord::dcc(Phase phase) const {
    const ArcRecord& record = arc(phase);
    if (!record.extreme) throw Error(name(phase) + ": no searched extreme");
    return dcc_over_cc(record.extreme->value - record.quiet.delay, sensitivity(), coupling_cap);
}

std::string EdgeRecord::name(Phase phase) const {
    return net->name + " " + spice::edge_name(edge) + "/" + phase_name(phase);
}

Point GlitchRecord::largest(bool far_end) const {
    if (sweep.empty()) throw Error(net->name + " glitch held " + (held_high ? "high" : "low") + ": no swept run");
    auto value_of = [&](const Measured& run) { return far_end ? run.peak_far : run.peak_near; };
    Point peak{sweep.front().item.skew, value_of(sweep.front())};
    for (const auto& run : sweep)
        if (std::fabs(value_of(run)) > std::fabs(peak.value)) peak = Point{run.item.skew, value_of(run)};
    return peak;
}

double GlitchRecord::peak() const {
    double near = largest(false).value, far = largest(true).value;
    return std::fabs(far) >= std::fabs(near) ? far : near;
}

std::vector<Failure> failures(const EdgeRecord& edge, const std::string& corner) {
    std::vector<Failure> found;
    for (Phase phase : phases)
        for (const auto& run : edge.arc(phase).sweep)
            if (run.double_edge)
                found.push_back(Failure{edge.net->name,
                                        std::string(spice::edge_name(run.item.edge)) + "/" + phase_name(run.item.phase),
                                        corner, edge.net->net_class, run.item.slew, run.item.ratio, run.item.skew,
                                        run.far.count});
    return found;
}

std::vector<EdgeRecord> edge_records(const Bench& bench, const std::vector<config::Net>& nets, double slew,
                                     double ratio) {
    std::vector<EdgeRecord> records;
    for (const auto& net : nets)
        for (Edge edge : edges) {
            EdgeRecord record;
            record.net = &net;
            record.edge = edge;
            record.slew = slew;
            record.ratio = ratio;
            record.cint = bench.context().kit.line_capacitance(net);
            record.coupling_cap = ratio * record.cint;
            record.in_phase.phase = Phase::in_phase;
            record.anti_phase.phase = Phase::anti_phase;
            records.push_back(record);
        }
    return records;
}

void add_references(Batch& batch, const Bench& bench, EdgeRecord& edge, const std::vector<double>& factors) {
    for (Phase phase : phases) {
        ArcRecord& arc = edge.arc(phase);
        batch.add(*edge.net, Case::quiet(edge.edge, phase, edge.slew, edge.ratio, bench.quiet_stop()), arc.quiet);
        batch.add(*edge.net, Case::aggressors_only(edge.edge, phase, edge.slew, edge.ratio, bench.quiet_stop()),
                  arc.timing);
    }
    for (double k : factors)
        batch.add(*edge.net, Case::grounded(edge.edge, edge.slew, edge.ratio, k, bench.quiet_stop()), edge.grounded[k]);
}

double earliest_skew(const DeckContext& context, const Case& item, double victim_input) {
    return earliest_skew(context.kit.thresholds, context.timing, item, victim_input);
}

double earliest_skew(const kit::LibertyHeader& thresholds, const config::Timing& timing, const Case& item,
                     double victim_input) {
    Edge aggressor_edge = aggressors_rise(item) ? Edge::rise : Edge::fall;
    double level = thresholds.input_threshold(aggressor_edge);
    double to_threshold =
        ramp_time(thresholds, aggressor_edge, item.slew) * (aggressor_edge == Edge::rise ? level : 1.0 - level);
    return timing.settled() + to_threshold - victim_input;
}

void set_windows(const DeckContext& context, EdgeRecord& edge) {
    for (Phase phase : phases) {
        ArcRecord& arc = edge.arc(phase);
        arc.window = skew_window(arc.quiet.mid_start - arc.quiet.victim_input,
                                 arc.quiet.far_settled - arc.quiet.victim_input, arc.timing.aggressor_mid_start,
                                 arc.timing.aggressor_mid_end);

        // Aggressor ramps that start inside the settling interval would leave the start level unchecked,
        // so the window starts no earlier than the first skew whose ramps start after it.
        Case item = Case::coupled(edge.edge, phase, edge.slew, edge.ratio, 0, 0);
        double earliest = earliest_skew(context, item, arc.quiet.victim_input);
        arc.earliest = earliest;
        arc.window_clamped = arc.window.start < earliest;
        if (arc.window_clamped) {
            arc.window_open = arc.window.start;
            arc.window.start = earliest;
            if (!(arc.window.end > arc.window.start))
                throw Error(edge.name(phase) + ": the skew window ends at " + text::fixed(arc.window.end * 1e12, 2) +
                            " ps, before the settling interval allows aggressors (" +
                            text::fixed(earliest * 1e12, 2) + " ps); timing.edge_start_ps must move later");
        }
    }
}

void add_sweep(Batch& batch, const Bench& bench, const EdgeRecord& edge, ArcRecord& arc, int count) {
    std::vector<double> skews = spread(arc.window.start, arc.window.end, count);
    arc.sweep.resize(skews.size());
    for (size_t i = 0; i < skews.size(); ++i) {
        Case item = Case::coupled(edge.edge, arc.phase, edge.slew, edge.ratio, skews[i], 0);
        item.tstop = bench.coupled_stop(arc.quiet, item);
        batch.add(*edge.net, item, arc.sweep[i]);
    }
}

std::vector<GlitchRecord> glitch_records(const std::vector<config::Net>& nets) {
    std::vector<GlitchRecord> records;
    for (const auto& net : nets)
        for (bool held_high : {false, true}) records.push_back(GlitchRecord{&net, held_high, {}});
    return records;
}

void add_glitch_sweep(Batch& batch, const Bench& bench, GlitchRecord& glitch, double slew, double ratio) {
    const std::vector<double>& skews = bench.config().bench.glitch_skews;
    double latest = 0;
    for (double skew : skews) latest = std::max(latest, skew);
    glitch.sweep.resize(skews.size());
    for (size_t i = 0; i < skews.size(); ++i)
        batch.add(*glitch.net,
                  Case::glitch(glitch.held_high, !glitch.held_high, slew, ratio, skews[i], bench.quiet_stop() + latest),
                  glitch.sweep[i]);
}

}  // namespace kaptra::bench
