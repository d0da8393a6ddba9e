#include "bench/bench.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "error.h"

namespace kaptra::bench {

namespace {

using spice::Crossings;
using spice::crossings;

double input_threshold(const kit::LibertyHeader& header, Edge edge) {
    return edge == Edge::rise ? header.input_threshold_rise : header.input_threshold_fall;
}

double slew_lower(const kit::LibertyHeader& header, Edge edge) {
    return edge == Edge::rise ? header.slew_lower_rise : header.slew_lower_fall;
}

double slew_upper(const kit::LibertyHeader& header, Edge edge) {
    return edge == Edge::rise ? header.slew_upper_rise : header.slew_upper_fall;
}

// Exactly one crossing of an input source, or an Error
double single_crossing(const spice::Waveform& wave, const std::string& signal, double level, Edge edge,
                       double t_from, const std::string& label) {
    Crossings found = crossings(wave.time, wave.at(signal), level, edge, t_from);
    if (found.count != 1)
        throw Error(label + ": " + signal + " crosses " + std::to_string(level) + " V " + std::to_string(found.count) +
                    " times in the " + spice::edge_name(edge) + " direction, expected once");
    return found.first;
}

Crossings require_crossing(const spice::Waveform& wave, const std::string& signal, double level, Edge edge,
                           double t_from, const std::string& label) {
    Crossings found = crossings(wave.time, wave.at(signal), level, edge, t_from);
    if (found.count == 0)
        throw Error(label + ": " + signal + " never crosses " + std::to_string(level) + " V in the " +
                    spice::edge_name(edge) + " direction");
    return found;
}

std::string ps_text(double seconds) {
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(2);
    out << seconds * 1e12;
    return out.str();
}

}  // namespace

Measured measure(const spice::Waveform& wave, const DeckContext& context, const config::Net& net, const Case& item) {
    const kit::LibertyHeader& header = context.thresholds;
    const config::Timing& timing = context.timing;
    double vdd = context.corner.vdd;
    Probes names = probes(net);
    std::string label = net.name + " " + item.label() + " at " + context.corner.name;
    double settled = timing.data_change + timing.settle_ramp;

    Measured result;
    result.item = item;

    // aggressor inputs
    bool rise = aggressors_rise(item);
    Edge aggressor_edge = rise ? Edge::rise : Edge::fall;
    double aggressor_level = input_threshold(header, aggressor_edge) * vdd;
    bool aggressors_switch = item.kind == CaseKind::coupled || item.kind == CaseKind::glitch;
    if (aggressors_switch) {
        result.aggressor_a = single_crossing(wave, names.aggressor_a_input, aggressor_level, aggressor_edge, 0, label);
        result.aggressor_b = single_crossing(wave, names.aggressor_b_input, aggressor_level, aggressor_edge, 0, label);
    }

    // aggressor line midpoint
    double aggressor_ramp_start = 0;
    if (aggressors_switch) {
        double start_level = (rise ? slew_lower(header, aggressor_edge) : slew_upper(header, aggressor_edge)) * vdd;
        double end_level = (rise ? slew_upper(header, aggressor_edge) : slew_lower(header, aggressor_edge)) * vdd;
        // The aggressor buffers can kick their lines while the run starts from zero, so the midpoint is
        // searched from the aggressor input ramp on, which may lie inside the settling interval.
        double level_share = rise ? input_threshold(header, aggressor_edge) : 1.0 - input_threshold(header, aggressor_edge);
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
        const auto& far = wave.at(names.far);
        auto before = std::lower_bound(wave.time.begin(), wave.time.end(), from);
        if (before == wave.time.end()) throw Error(label + ": the run ends before the aggressors switch");
        double level = far[before - wave.time.begin()];
        if (std::fabs(level - held) > 0.1 * vdd)
            throw Error(label + ": victim is at " + std::to_string(level) + " V, not at its held level, when the aggressors start");
        result.victim_input = result.aggressor_a;
        result.skew = result.aggressor_b - result.aggressor_a;
        result.peak_near = spice::peak_excursion(wave.time, wave.at(names.near), held, from);
        result.peak_far = spice::peak_excursion(wave.time, far, held, from);
        return result;
    }

    // victim at its start level before anything moves it
    Edge edge = item.edge;
    double check_time = timing.edge_start;
    if (aggressors_switch) check_time = std::min(check_time, aggressor_ramp_start);
    if (check_time < settled) {
        result.aggressors_in_settling = true;
    } else {
        double start_level = edge == Edge::rise ? 0.0 : vdd;
        auto at = std::lower_bound(wave.time.begin(), wave.time.end(), check_time);
        if (at == wave.time.end()) throw Error(label + ": the run ends before the edge");
        double level = wave.at(names.far)[at - wave.time.begin()];
        if (std::fabs(level - start_level) > 0.1 * vdd)
            throw Error(label + ": receiver at " + std::to_string(level) + " V before the edge, not at its start level");
    }

    // victim driver input
    Edge input_edge = driver_input_edge(net, item.edge);
    result.victim_input = single_crossing(wave, names.victim_input, input_threshold(header, input_edge) * vdd,
                                          input_edge, timing.edge_start - timing.settle_ramp, label);
    if (aggressors_switch) result.skew = result.aggressor_a - result.victim_input;

    // receiver
    bool first = (item.kind == CaseKind::coupled || item.kind == CaseKind::quiet) && item.phase == Phase::in_phase;
    result.far = require_crossing(wave, names.far, input_threshold(header, edge) * vdd, edge, settled, label);
    if (result.far.count > 1 && net.edge_sensitive()) {
        result.double_edge = true;
    } else {
        result.delay = (first ? result.far.first : result.far.last) - result.victim_input;
        double lower = slew_lower(header, edge) * vdd, upper = slew_upper(header, edge) * vdd;
        result.slew = spice::slew(wave.time, wave.at(names.far), lower, upper, edge,
                                  first ? spice::Pick::first : spice::Pick::last, header.slew_derate, settled,
                                  label + " " + names.far);
    }

    // victim timing for the skew window
    double lower = slew_lower(header, edge) * vdd, upper = slew_upper(header, edge) * vdd;
    double leave = edge == Edge::rise ? lower : upper;
    double arrive = edge == Edge::rise ? upper : lower;
    result.mid_start = require_crossing(wave, names.middle, leave, edge, settled, label).first;
    result.far_settled = require_crossing(wave, names.far, arrive, edge, settled, label).last;

    double final_level = wave.at(names.far).back();
    bool final_ok = edge == Edge::rise ? final_level > upper : final_level < lower;
    if (!final_ok)
        throw Error(label + ": receiver at " + std::to_string(final_level) + " V at the end of the run, not settled");
    return result;
}

Bench::Bench(const config::Config& config, DeckContext context, spice::Runner& runner, bool use_cache)
    : config_(config), context_(std::move(context)), runner_(runner), use_cache_(use_cache) {}

double Bench::quiet_stop() const { return context_.timing.edge_start + context_.timing.quiet_after; }

double Bench::coupled_stop(const Measured& quiet, const Case& item) const {
    const config::Timing& timing = context_.timing;
    double settle = quiet.far_settled - quiet.victim_input;
    double ramp = ramp_time(context_.thresholds, Edge::rise, item.slew);
    return quiet.victim_input + std::max(item.skew, 0.0) + ramp + timing.settle_after_factor * settle + timing.margin;
}

std::vector<Measured> Bench::run(const config::Net& net, const std::vector<Case>& cases) {
    std::vector<std::pair<const config::Net*, Case>> batch;
    for (const auto& item : cases) batch.emplace_back(&net, item);
    return run(batch);
}

std::vector<Measured> Bench::run(const std::vector<std::pair<const config::Net*, Case>>& batch) {
    std::vector<spice::Job> jobs;
    for (const auto& [net, item] : batch) {
        spice::Job job;
        job.name = net->name + " " + item.label() + " at " + context_.corner.name;
        job.deck = write_deck(context_, *net, item);
        job.use_cache = use_cache_;
        jobs.push_back(std::move(job));
    }
    std::vector<spice::JobResult> results = runner_.run(jobs);
    runs_ += static_cast<int>(jobs.size());
    std::vector<Measured> measured;
    for (size_t i = 0; i < batch.size(); ++i) {
        spice::Waveform wave = spice::parse_wrdata(results[i].raw, jobs[i].name);
        measured.push_back(measure(wave, context_, *batch[i].first, batch[i].second));
    }
    return measured;
}

std::vector<Case> timing_cases(const Bench& bench, Edge edge, Phase phase, double slew, double ratio) {
    Case quiet;
    quiet.kind = CaseKind::quiet;
    quiet.edge = edge;
    quiet.phase = phase;
    quiet.slew = slew;
    quiet.ratio = ratio;
    quiet.tstop = bench.quiet_stop();

    // victim held at its start level while the aggressors make the phase's move
    Case aggressors = quiet;
    aggressors.kind = CaseKind::glitch;
    aggressors.held_high = edge == Edge::fall;
    aggressors.aggressors_rise = aggressors_rise(quiet);
    aggressors.skew = 0;
    return {quiet, aggressors};
}

ArcTiming arc_timing(const Measured& quiet, const Measured& aggressors) {
    ArcTiming timing{quiet, aggressors, {}};
    timing.window = skew_window(quiet.mid_start - quiet.victim_input, quiet.far_settled - quiet.victim_input,
                                aggressors.aggressor_mid_start, aggressors.aggressor_mid_end);
    return timing;
}

namespace {

Case coupled_case(const Measured& quiet, Phase phase, double skew, const Bench& bench) {
    Case item = quiet.item;
    item.kind = CaseKind::coupled;
    item.phase = phase;
    item.skew = skew;
    item.tstop = bench.coupled_stop(quiet, item);
    return item;
}

std::vector<Case> glitch_cases(const Bench& bench, double slew, double ratio, bool held_high) {
    std::vector<Case> cases;
    double latest = 0;
    for (double skew : bench.config().bench.glitch_skews) latest = std::max(latest, skew);
    for (double skew : bench.config().bench.glitch_skews) {
        Case item;
        item.kind = CaseKind::glitch;
        item.held_high = held_high;
        item.aggressors_rise = !held_high;
        item.edge = held_high ? Edge::fall : Edge::rise;
        item.slew = slew;
        item.ratio = ratio;
        item.skew = skew;
        item.tstop = bench.quiet_stop() + latest;
        cases.push_back(item);
    }
    return cases;
}

double skew_error(const Measured& run) {
    if (run.item.kind == CaseKind::glitch) return std::fabs(run.aggressor_b - run.aggressor_a - run.item.skew);
    return std::max(std::fabs(run.aggressor_a - run.victim_input - run.item.skew),
                    std::fabs(run.aggressor_b - run.victim_input - run.item.skew));
}

Failure failure_of(const config::Net& net, const Measured& run, const std::string& corner) {
    return Failure{net.name, std::string(spice::edge_name(run.item.edge)) + "/" + phase_name(run.item.phase), corner,
                   run.item.slew, run.item.ratio, run.item.skew, run.far.count};
}

// Largest excursion over a glitch sweep, near or far end
std::pair<double, double> largest_peak(const std::vector<Measured>& sweep, bool far) {
    double peak = 0, skew = 0;
    for (const auto& run : sweep) {
        double value = far ? run.peak_far : run.peak_near;
        if (std::fabs(value) > std::fabs(peak)) {
            peak = value;
            skew = run.item.skew;
        }
    }
    return {peak, skew};
}

const Edge edges[] = {Edge::rise, Edge::fall};
const Phase phases[] = {Phase::in_phase, Phase::anti_phase};

}  // namespace

CheckResult run_check(Bench& bench) {
    const config::Config& config = bench.config();
    const std::string& corner = bench.context().corner.name;
    double slew = config.bench.check_slew, ratio = config.bench.check_ratio;
    CheckResult result;

    // quiet references, aggressor timing and glitch sweeps
    std::vector<std::pair<const config::Net*, Case>> first_batch;
    for (const auto& net : config.nets) {
        for (Edge edge : edges)
            for (Phase phase : phases)
                for (const auto& item : timing_cases(bench, edge, phase, slew, ratio)) first_batch.emplace_back(&net, item);
        for (bool held_high : {false, true})
            for (const auto& item : glitch_cases(bench, slew, ratio, held_high)) first_batch.emplace_back(&net, item);
    }
    std::vector<Measured> first = bench.run(first_batch);

    // skew sweeps
    std::vector<std::pair<const config::Net*, Case>> sweep_batch;
    size_t at = 0;
    std::vector<std::vector<Measured>> glitch_sweeps;
    for (const auto& net : config.nets) {
        for (Edge edge : edges)
            for (Phase phase : phases) {
                ArcTiming timing = arc_timing(first[at], first[at + 1]);
                at += 2;
                std::ostringstream line;
                line << net.name << " " << spice::edge_name(edge) << "/" << phase_name(phase) << " at " << corner
                     << ": quiet " << ps_text(timing.quiet.delay) << " ps, window " << ps_text(timing.window.start)
                     << " to " << ps_text(timing.window.end) << " ps";
                result.lines.push_back(line.str());
                for (double skew : spread(timing.window.start, timing.window.end, config.bench.check_skews))
                    sweep_batch.emplace_back(&net, coupled_case(timing.quiet, phase, skew, bench));
            }
        for (int level = 0; level < 2; ++level) {
            size_t count = config.bench.glitch_skews.size();
            glitch_sweeps.emplace_back(first.begin() + at, first.begin() + at + count);
            at += count;
        }
    }
    std::vector<Measured> sweeps = bench.run(sweep_batch);

    // skew error over every run whose aggressors switch
    for (const auto& run : first)
        if (run.item.kind == CaseKind::glitch) result.skew_err = std::max(result.skew_err, skew_error(run));
    for (const auto& run : sweeps) result.skew_err = std::max(result.skew_err, skew_error(run));

    // sense of each delay edge
    at = 0;
    size_t glitch_at = 0;
    for (const auto& net : config.nets) {
        for (Edge edge : edges) {
            std::vector<Point> points[2];
            for (int phase = 0; phase < 2; ++phase)
                for (int i = 0; i < config.bench.check_skews; ++i) {
                    const Measured& run = sweeps[at++];
                    if (run.double_edge)
                        result.failures.push_back(failure_of(net, run, corner));
                    else
                        points[phase].push_back(Point{run.item.skew, run.delay});
                }
            int violation = delay_sense_violations(points[0], points[1]);
            result.sense_violations += violation;
            std::ostringstream line;
            line << net.name << " " << spice::edge_name(edge) << " at " << corner << ": in-phase "
                 << ps_text(least(points[0]).value) << " to " << ps_text(greatest(points[0]).value)
                 << " ps, anti-phase " << ps_text(least(points[1]).value) << " to "
                 << ps_text(greatest(points[1]).value) << " ps" << (violation ? ", SENSE VIOLATION" : "");
            result.lines.push_back(line.str());
        }
        for (bool held_high : {false, true}) {
            const auto& sweep = glitch_sweeps[glitch_at++];
            auto near = largest_peak(sweep, false), far = largest_peak(sweep, true);
            double peak = std::fabs(far.first) >= std::fabs(near.first) ? far.first : near.first;
            int violation = glitch_sense_violation(peak, !held_high);
            result.sense_violations += violation;
            std::ostringstream line;
            line << net.name << " glitch held " << (held_high ? "high" : "low") << " at " << corner << ": near "
                 << near.first * 1e3 << " mV, far " << far.first * 1e3 << " mV"
                 << (violation ? ", SENSE VIOLATION" : "");
            result.lines.push_back(line.str());
        }
    }
    int early = 0;
    for (const auto& run : sweeps) early += run.aggressors_in_settling ? 1 : 0;
    if (early)
        result.lines.push_back(std::to_string(early) +
                               " swept runs place the aggressor ramps inside the settling interval, so their start level was not checked");
    for (const auto& failure : result.failures) {
        std::ostringstream line;
        line << "functional failure: " << failure.net << " " << failure.arc << " at " << failure.corner << ", slew "
             << ps_text(failure.slew) << " ps, ratio " << failure.ratio << ", skew " << ps_text(failure.skew)
             << " ps: " << failure.crossings << " crossings at the clock pin";
        result.lines.push_back(line.str());
    }
    result.runs = bench.runs();
    return result;
}

SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted,
                            const std::function<std::vector<std::pair<bool, double>>(const std::vector<double>&)>& evaluate) {
    auto better = [&](double a, double b) { return greatest_wanted ? a > b : a < b; };
    std::vector<double> skews = spread(window.start, window.end, coarse);
    auto values = evaluate(skews);
    SearchResult result;
    result.evaluations = static_cast<int>(skews.size());
    int best = -1;
    for (int i = 0; i < coarse; ++i)
        if (values[i].first && (best < 0 || better(values[i].second, values[best].second))) best = i;
    if (best < 0) throw Error("extreme search: no skew in the window has a delay");

    double low = skews[std::max(best - 1, 0)], high = skews[std::min(best + 1, coarse - 1)];
    Point current{skews[best], values[best].second};
    for (int step = 0; step < steps; ++step) {
        double left = 0.5 * (low + current.skew), right = 0.5 * (current.skew + high);
        auto pair = evaluate({left, right});
        result.evaluations += 2;
        bool left_better = pair[0].first && better(pair[0].second, current.value);
        bool right_better = pair[1].first && better(pair[1].second, current.value);
        if (left_better && (!right_better || better(pair[0].second, pair[1].second))) {
            high = current.skew;
            current = Point{left, pair[0].second};
        } else if (right_better) {
            low = current.skew;
            current = Point{right, pair[1].second};
        } else {
            low = left;
            high = right;
        }
    }
    result.extreme = current;
    return result;
}

CornerReport run_report(Bench& bench) {
    const config::Config& config = bench.config();
    const std::string& corner = bench.context().corner.name;
    double slew = config.bench.report_slew, ratio = config.bench.report_ratio;
    CornerReport report;
    report.corner = corner;
    report.slew = slew;
    report.ratio = ratio;
    for (const auto& net : config.nets) {
        double cint = bench.context().layer(net).capacitance_f_per_um * net.length_um;
        double cc = ratio * cint;

        // references, grounded runs and glitch sweeps
        std::vector<Case> first_cases;
        for (Edge edge : edges) {
            for (Phase phase : phases)
                for (const auto& item : timing_cases(bench, edge, phase, slew, ratio)) first_cases.push_back(item);
            for (double k : {0.0, 1.0, 2.0}) {
                Case grounded;
                grounded.kind = CaseKind::grounded;
                grounded.edge = edge;
                grounded.slew = slew;
                grounded.ratio = ratio;
                grounded.k = k;
                grounded.tstop = bench.quiet_stop();
                first_cases.push_back(grounded);
            }
        }
        for (bool held_high : {false, true})
            for (const auto& item : glitch_cases(bench, slew, ratio, held_high)) first_cases.push_back(item);
        std::vector<Measured> first = bench.run(net, first_cases);

        size_t at = 0;
        for (Edge edge : edges) {
            ArcReport arc;
            arc.net = net.name;
            arc.edge = spice::edge_name(edge);
            ArcTiming timing_in = arc_timing(first[at], first[at + 1]);
            ArcTiming timing_anti = arc_timing(first[at + 2], first[at + 3]);
            at += 4;
            arc.window_in = timing_in.window;
            arc.window_anti = timing_anti.window;
            arc.quiet_in = timing_in.quiet.delay;
            arc.quiet_anti = timing_anti.quiet.delay;
            for (const Measured* grounded : {&first[at], &first[at + 1], &first[at + 2]})
                if (grounded->double_edge) throw Error(net.name + ": grounded reference has a double edge");
            arc.delay_k0 = first[at].delay;
            arc.delay_k1 = first[at + 1].delay;
            arc.delay_k2 = first[at + 2].delay;
            at += 3;
            arc.coupling_cap = cc;
            arc.sensitivity = sensitivity(arc.delay_k0, arc.delay_k2, cc);

            // direct extremes over skew
            for (Phase phase : phases) {
                const ArcTiming& timing = phase == Phase::in_phase ? timing_in : timing_anti;
                std::vector<Measured> searched;
                auto evaluate = [&](const std::vector<double>& skews) {
                    std::vector<Case> cases;
                    for (double skew : skews) cases.push_back(coupled_case(timing.quiet, phase, skew, bench));
                    std::vector<std::pair<bool, double>> values;
                    for (const auto& run : bench.run(net, cases)) {
                        if (run.double_edge) report.failures.push_back(failure_of(net, run, corner));
                        values.emplace_back(!run.double_edge, run.delay);
                        searched.push_back(run);
                    }
                    return values;
                };
                bool worst = phase == Phase::anti_phase;
                SearchResult found = search_extreme(timing.window, config.bench.search_coarse,
                                                    config.bench.search_bisection, worst, evaluate);
                double quiet = worst ? arc.quiet_anti : arc.quiet_in;
                double factor = switch_factor(found.extreme.value, arc.delay_k0, arc.sensitivity, cc);
                double dcc = dcc_over_cc(found.extreme.value - quiet, arc.sensitivity, cc);
                double quiet_slew = timing.quiet.slew, extreme_slew = 0;
                for (const auto& run : searched)
                    if (!run.double_edge && run.item.skew == found.extreme.skew) extreme_slew = run.slew;
                if (worst) arc.slew_change_worst = extreme_slew - quiet_slew;
                else arc.slew_change_best = extreme_slew - quiet_slew;
                if (worst) {
                    arc.worst = found.extreme.value;
                    arc.worst_skew = found.extreme.skew;
                    arc.k_worst = factor;
                    arc.dcc_worst = dcc;
                } else {
                    arc.best = found.extreme.value;
                    arc.best_skew = found.extreme.skew;
                    arc.k_best = factor;
                    arc.dcc_best = dcc;
                }
            }

            // grounded runs at the factors, where the node capacitance stays positive
            std::vector<Case> grounded_cases;
            std::vector<bool> worst_of;
            for (bool worst : {true, false}) {
                double factor = worst ? arc.k_worst : arc.k_best;
                if (!(grounded_node_capacitance(cint, ratio, factor) > 0)) {
                    std::ostringstream line;
                    line << net.name << " " << arc.edge << "/" << (worst ? "anti_phase" : "in_phase") << " at "
                         << corner << ": ratio " << ratio << ", k " << factor;
                    report.out_of_reach.push_back(line.str());
                    continue;
                }
                Case grounded = first[at - 3].item;
                grounded.k = factor;
                grounded.tstop = bench.quiet_stop();
                grounded_cases.push_back(grounded);
                worst_of.push_back(worst);
            }
            std::vector<Measured> grounded_runs = bench.run(net, grounded_cases);
            for (size_t i = 0; i < grounded_runs.size(); ++i) {
                if (grounded_runs[i].double_edge) throw Error(net.name + ": grounded run at the factor has a double edge");
                if (worst_of[i]) {
                    arc.grounded_worst = grounded_runs[i].delay;
                    arc.grounded_worst_run = true;
                } else {
                    arc.grounded_best = grounded_runs[i].delay;
                    arc.grounded_best_run = true;
                }
            }
            report.arcs.push_back(arc);
        }
        for (bool held_high : {false, true}) {
            size_t count = config.bench.glitch_skews.size();
            std::vector<Measured> sweep(first.begin() + at, first.begin() + at + count);
            at += count;
            auto near = largest_peak(sweep, false), far = largest_peak(sweep, true);
            report.glitches.push_back(GlitchReport{net.name, held_high ? "high" : "low", near.first, far.first,
                                                   near.second, far.second});
        }
    }
    report.runs = bench.runs();
    return report;
}

}  // namespace kaptra::bench
