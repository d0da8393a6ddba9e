#include "surrogate/study.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "bench/arc.h"
#include "error.h"
#include "surrogate/core.h"
#include "surrogate/scalar_basis.h"
#include "surrogate/training.h"
#include "surrogate/waveform_basis.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

constexpr double ps = 1e-12;

using bench::SweepRow;

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)) + 1e-18; }

const SweepRow& reference_row(const bench::SweepFile& sweep, const std::string& set, const Case& like, double k = 1) {
    for (const auto& row : sweep.rows) {
        if (row.set != set || row.item.edge != like.edge || !same(row.item.slew, like.slew) ||
            !same(row.item.ratio, like.ratio))
            continue;
        if (set == "quiet" && row.item.phase != like.phase) continue;
        if (set == "grounded" && row.item.k != k) continue;
        return row;
    }
    throw Error("sweep of " + sweep.net + " at " + sweep.corner + " has no " + set + " row for " +
                spice::edge_name(like.edge) + " " + bench::phase_name(like.phase) + " at slew " +
                text::number(like.slew / ps) + " ps, ratio " + text::number(like.ratio) +
                (set == "grounded" ? ", k " + text::number(k) : ""));
}

void keep_worst(Worst& worst, double value, double error, const Case& item) {
    if (!worst.found || value > worst.value) worst = Worst{true, value, error, item.slew, item.ratio, item.skew};
}

// State of the receiver: its crossing count, or on a clock or reset pin single (1) or double edge (-1)
int state_of(bool sensitive, bool double_edge, int crossings) {
    if (!sensitive) return crossings;
    return double_edge ? -1 : 1;
}

struct Change {
    double skew = 0, resolution = 0;
    int from = 0, to = 0;
};

// points sorted by skew
std::vector<Change> changes(const std::vector<std::pair<double, int>>& points) {
    std::vector<Change> found;
    for (size_t i = 0; i + 1 < points.size(); ++i)
        if (points[i].second != points[i + 1].second)
            found.push_back(Change{0.5 * (points[i].first + points[i + 1].first),
                                   0.5 * (points[i + 1].first - points[i].first), points[i].second,
                                   points[i + 1].second});
    return found;
}

struct Tally {
    int pairs = 0;
    double distance = 0;
};

bool better(const Tally& a, const Tally& b) { return a.pairs != b.pairs ? a.pairs > b.pairs : a.distance < b.distance; }

// Order-keeping pairs of equal states as (direct, model) indices: the most pairs, then the least summed
// distance. On a tie the earlier model edge is taken.
std::vector<std::pair<size_t, size_t>> pair_edges(const std::vector<Change>& direct, const std::vector<Change>& model) {
    enum Step { skip_direct, skip_model, take };
    size_t rows = direct.size(), columns = model.size();
    std::vector<std::vector<Tally>> best(rows + 1, std::vector<Tally>(columns + 1));
    std::vector<std::vector<Step>> step(rows + 1, std::vector<Step>(columns + 1, skip_direct));
    for (size_t i = rows; i-- > 0;)
        for (size_t j = columns; j-- > 0;) {
            Tally chosen = best[i + 1][j];
            Step how = skip_direct;
            if (better(best[i][j + 1], chosen)) {
                chosen = best[i][j + 1];
                how = skip_model;
            }
            if (direct[i].from == model[j].from && direct[i].to == model[j].to) {
                Tally taken{best[i + 1][j + 1].pairs + 1,
                            best[i + 1][j + 1].distance + std::fabs(direct[i].skew - model[j].skew)};
                if (!better(chosen, taken)) {
                    chosen = taken;
                    how = take;
                }
            }
            best[i][j] = chosen;
            step[i][j] = how;
        }

    std::vector<std::pair<size_t, size_t>> pairs;
    for (size_t i = 0, j = 0; i < rows && j < columns;) {
        Step how = step[i][j];
        if (how == take) pairs.emplace_back(i, j);
        if (how != skip_model) ++i;
        if (how != skip_direct) ++j;
    }
    return pairs;
}

}  // namespace

DelayScore score_delay(const DelayModel& model, const ArcKey& key, const bench::SweepFile& sweep,
                       const config::Bench& bench_settings, const config::Surrogate& settings, double cint,
                       const std::string& basis) {
    DelayScore score;
    score.basis = basis;
    score.corner = sweep.corner;
    score.net = sweep.net;
    score.arc = key.name();
    score.arc_class = key.net.net_class + " " + spice::edge_name(key.edge) + " " + bench::phase_name(key.phase);
    score.runs = model.runs();
    score.cpu_units = model.cpu_units();
    score.notes = model.notes();
    bool sensitive = key.net.edge_sensitive();

    std::map<std::pair<double, double>, Prediction> quiet_model;
    for (const auto& row : sweep.rows) {
        if (row.item.kind != bench::CaseKind::coupled || row.item.edge != key.edge || row.item.phase != key.phase)
            continue;
        const SweepRow& quiet = reference_row(sweep, "quiet", row.item);
        ++score.points;
        PointRecord record;
        record.slew = row.item.slew;
        record.ratio = row.item.ratio;
        record.skew = row.item.skew;
        record.set = row.set;
        record.direct_double = row.double_edge;
        record.direct_crossings = row.crossings;
        record.direct_delay = row.delay - quiet.delay;
        record.direct_slew = row.slew - quiet.slew;
        Prediction point, reference;
        try {
            auto pair = std::make_pair(row.item.slew, row.item.ratio);
            if (!quiet_model.count(pair)) quiet_model[pair] = model.quiet(row.item.slew, row.item.ratio);
            reference = quiet_model[pair];
            point = model.coupled(row.item.slew, row.item.ratio, row.item.skew);
            for (double figure : {reference.delay, reference.slew, point.delay, point.slew})
                if (!std::isfinite(figure)) throw Error("model figure is not finite");
        } catch (const Error&) {
            record.no_reading = true;
            score.records.push_back(record);
            ++score.no_reading;
            ++score.misses;
            continue;
        }
        record.model_double = point.double_edge;
        record.model_crossings = point.crossings;
        record.model_delay = point.delay - reference.delay;
        record.model_slew = point.slew - reference.slew;
        score.records.push_back(record);

        // a point in another state is one miss, and a data point still has its delay scored
        bool mismatch = state_of(sensitive, point.double_edge, point.crossings) !=
                        state_of(sensitive, row.double_edge, row.crossings);
        if (mismatch) {
            ++score.state_mismatches;
            ++score.misses;
        }
        if (row.double_edge || (sensitive && point.double_edge)) continue;

        double direct = row.delay - quiet.delay, modelled = point.delay - reference.delay;
        double direct_slew = row.slew - quiet.slew, modelled_slew = point.slew - reference.slew;
        Against delay = against_bound(modelled - direct, direct);
        Against slew = against_bound(modelled_slew - direct_slew, direct_slew);
        score.delay_ratios.push_back(delay.ratio);
        score.slew_ratios.push_back(slew.ratio);
        score.delay_errors.push_back(modelled - direct);
        keep_worst(score.worst_delay, delay.ratio, modelled - direct, row.item);
        keep_worst(score.worst_slew, slew.ratio, modelled_slew - direct_slew, row.item);
        if (!mismatch && (delay.over || slew.over)) ++score.misses;
    }

    // edges and extremes at the sweep's pairs
    const config::Sweep& pairs = bench_settings.sweep;
    bool reduced = pairs.reduced(key.net.name);
    const std::vector<double>& pair_slews = reduced ? pairs.reduced_slews : pairs.pair_slews;
    const std::vector<double>& pair_ratios = reduced ? pairs.reduced_ratios : pairs.pair_ratios;
    for (size_t p = 0; p < pair_slews.size(); ++p) {
        double slew = pair_slews[p], ratio = pair_ratios[p];
        std::vector<std::pair<double, int>> direct_states;
        std::vector<bench::Point> delays;
        for (const auto& row : sweep.rows) {
            if (row.item.kind != bench::CaseKind::coupled || row.item.edge != key.edge ||
                row.item.phase != key.phase || !same(row.item.slew, slew) || !same(row.item.ratio, ratio))
                continue;
            if (row.set == "grid" || row.set == "step")
                direct_states.emplace_back(row.item.skew, state_of(sensitive, row.double_edge, row.crossings));
            if (!row.double_edge) delays.push_back(bench::Point{row.item.skew, row.delay});
        }
        // every pair is on the sweep's axes, so fewer rows means the sweep was made with other pairs
        if (direct_states.size() < 2)
            throw Error("sweep of " + sweep.net + " at " + sweep.corner + " has " +
                        std::to_string(direct_states.size()) + " grid or step rows for " + spice::edge_name(key.edge) +
                        " " + bench::phase_name(key.phase) + " at slew " + text::number(slew / ps) + " ps, ratio " +
                        text::number(ratio) + ", need two");
        std::sort(direct_states.begin(), direct_states.end());

        std::vector<std::pair<double, int>> model_states;
        double first = direct_states.front().first, last = direct_states.back().first;
        bool scanned = true;
        try {
            for (double skew = first; skew <= last + 1e-3 * settings.skew_step; skew += settings.skew_step) {
                Prediction point = model.coupled(slew, ratio, skew);
                model_states.emplace_back(skew, state_of(sensitive, point.double_edge, point.crossings));
            }
        } catch (const Error&) {
            scanned = false;
            model_states.clear();
        }

        // pairing
        std::vector<Change> direct_edges = changes(direct_states), model_edges = changes(model_states);
        std::vector<int> partner(direct_edges.size(), -1);
        std::vector<bool> paired(model_edges.size(), false);
        for (const auto& [i, j] : pair_edges(direct_edges, model_edges)) {
            partner[i] = static_cast<int>(j);
            paired[j] = true;
        }
        auto edge_of = [&](const Change& change) {
            EdgeScore edge;
            edge.slew = slew;
            edge.ratio = ratio;
            edge.from = change.from;
            edge.to = change.to;
            return edge;
        };
        std::vector<EdgeScore> edges;
        for (size_t i = 0; i < direct_edges.size(); ++i) {
            EdgeScore edge = edge_of(direct_edges[i]);
            edge.has_direct = true;
            edge.direct = direct_edges[i].skew;
            edge.resolution = direct_edges[i].resolution;
            edge.no_reading = !scanned;
            if (partner[i] >= 0) {
                edge.has_model = true;
                edge.model = model_edges[static_cast<size_t>(partner[i])].skew;
            }
            edges.push_back(edge);
        }
        for (size_t j = 0; j < model_edges.size(); ++j) {
            if (paired[j]) continue;
            EdgeScore edge = edge_of(model_edges[j]);
            edge.has_model = true;
            edge.model = model_edges[j].skew;
            edges.push_back(edge);
            ++score.extra_edges;
            ++score.misses;
        }
        std::stable_sort(edges.begin(), edges.end(), [](const EdgeScore& a, const EdgeScore& b) {
            return (a.has_direct ? a.direct : a.model) < (b.has_direct ? b.direct : b.model);
        });
        score.edges.insert(score.edges.end(), edges.begin(), edges.end());

        // extremes
        if (delays.empty()) {
            FactorScore factor;
            factor.slew = slew;
            factor.ratio = ratio;
            factor.no_direct = true;
            factor.delay_ratio = INFINITY;
            score.factors.push_back(factor);
            continue;
        }
        bool worst = key.phase == Phase::anti_phase;
        bench::Point extreme = worst ? bench::greatest(delays) : bench::least(delays);
        Case like = Case::coupled(key.edge, key.phase, slew, ratio, 0, 0);
        const SweepRow& quiet = reference_row(sweep, "quiet", like);
        double k0 = reference_row(sweep, "grounded", like, 0).delay, k2 = reference_row(sweep, "grounded", like, 2).delay;
        double cc = ratio * cint;
        FactorScore factor;
        factor.slew = slew;
        factor.ratio = ratio;
        factor.direct.skew = extreme.skew;
        factor.direct.delay = extreme.value;
        try {
            double sensitivity = bench::sensitivity(k0, k2, cc);
            factor.direct.k = bench::switch_factor(extreme.value, k0, sensitivity, cc);
            factor.direct.dcc = bench::dcc_over_cc(extreme.value - quiet.delay, sensitivity, cc);
        } catch (const Error& error) {
            throw Error("sweep of " + sweep.net + " at " + sweep.corner + ", " + spice::edge_name(key.edge) + " " +
                        bench::phase_name(key.phase) + " at slew " + text::number(slew / ps) + " ps, ratio " +
                        text::number(ratio) + ": " + error.what());
        }
        try {
            factor.model = model.extreme(slew, ratio, cint, worst, settings.skew_step);
            double change = factor.direct.delay - quiet.delay;
            factor.delay_ratio = against_bound(factor.model.delay - factor.direct.delay, change).ratio;
        } catch (const Error&) {
            factor.delay_ratio = INFINITY;
        }
        score.factors.push_back(factor);
    }
    return score;
}

GlitchScore score_glitch(const GlitchModel& model, const ArcKey& key, const bench::SweepFile& sweep,
                         const std::string& basis) {
    GlitchScore score;
    score.basis = basis;
    score.corner = sweep.corner;
    score.net = key.net.name;
    score.arc = key.name();
    score.runs = model.runs();
    score.cpu_units = model.cpu_units();
    score.notes = model.notes();
    for (const auto& row : sweep.rows) {
        if (row.set != "glitch" || row.item.held_high != key.held_high) continue;
        double near = std::fabs(model.peak(false, row.item.slew, row.item.ratio, row.item.skew) - row.peak_near);
        double far = std::fabs(model.peak(true, row.item.slew, row.item.ratio, row.item.skew) - row.peak_far);
        score.near_errors.push_back(near);
        score.far_errors.push_back(far);
        keep_worst(score.worst_near, near * 1e3, near, row.item);
        keep_worst(score.worst_far, far * 1e3, far, row.item);
    }
    if (score.near_errors.empty()) throw Error("sweep of " + sweep.net + " at " + sweep.corner + " has no glitch rows for " + key.name());
    return score;
}

double change_bound(double direct_change) { return std::max(0.05 * std::fabs(direct_change), 2 * ps); }

// The error is rounded as well as the bound, because scaling ps to seconds leaves a few ulps. An error typed
// equal to the 2 ps floor, as 112 ps - 110 ps, comes out 2.000000000000006 ps.
Against against_bound(double error, double direct_change) {
    constexpr double step = 1e-4 * ps;
    if (!std::isfinite(error) || !std::isfinite(direct_change))
        throw Error("error " + text::number(error / ps) + " ps against a change of " + text::number(direct_change / ps) +
                    " ps: not a finite number");
    double error_steps = std::round(std::fabs(error) / step), bound_steps = std::round(change_bound(direct_change) / step);
    return Against{error_steps / bound_steps, error_steps > bound_steps};
}

double median(std::vector<double> values) {
    if (values.empty()) throw Error("median of an empty list");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

FittedNet::FittedNet() = default;
FittedNet::~FittedNet() = default;
FittedNet::FittedNet(FittedNet&&) noexcept = default;

FittedNet fit_net(bench::Bench& bench, const config::Net& net, const config::Surrogate& settings) {
    const bench::DeckContext& context = bench.context();
    const config::Bench& bench_settings = bench.config().bench;
    FittedNet fitted;
    for (Edge edge : bench::edges)
        for (Phase phase : bench::phases) fitted.delay_keys.push_back(ArcKey{net, false, edge, phase, false});
    for (bool held_high : {false, true})
        fitted.glitch_keys.push_back(ArcKey{net, true, Edge::rise, Phase::anti_phase, held_high});

    // driver basis core
    fitted.core_tables = std::make_shared<const CoreTables>(characterise(bench, net, settings.core));
    for (const auto& key : fitted.delay_keys)
        fitted.core_delays.push_back(std::make_unique<CoreDelayArc>(key, context, fitted.core_tables, settings.core));
    for (const auto& key : fitted.glitch_keys)
        fitted.core_glitches.push_back(
            std::make_unique<CoreGlitchArc>(key, context, fitted.core_tables, settings.core, glitch_stop(context, bench_settings)));

    // waveform basis
    TrainingPool waveform_pool(bench, net);
    for (const auto& key : fitted.delay_keys) {
        fitted.waveform_delays.push_back(std::make_unique<WaveformDelayArc>(key, context, bench_settings, settings));
        fitted.waveform_delays.back()->want_references(waveform_pool);
    }
    for (const auto& key : fitted.glitch_keys) {
        fitted.waveform_glitches.push_back(std::make_unique<WaveformGlitchArc>(key, context, bench_settings, settings));
        fitted.waveform_glitches.back()->want_runs(waveform_pool);
    }
    waveform_pool.run();
    for (auto& arc : fitted.waveform_delays) {
        arc->build_references(waveform_pool);
        arc->want_corrections(waveform_pool);
    }
    waveform_pool.run();
    for (auto& arc : fitted.waveform_delays) arc->fit_corrections(waveform_pool);
    for (auto& arc : fitted.waveform_glitches) arc->fit(waveform_pool);

    // scalar basis
    TrainingPool scalar_pool(bench, net);
    for (const auto& key : fitted.delay_keys) {
        fitted.scalar_delays.push_back(std::make_unique<ScalarDelayArc>(key, context, settings));
        fitted.scalar_delays.back()->want_references(scalar_pool);
    }
    for (const auto& key : fitted.glitch_keys) {
        fitted.scalar_glitches.push_back(std::make_unique<ScalarGlitchArc>(key, context, bench_settings, settings));
        fitted.scalar_glitches.back()->want_runs(scalar_pool);
    }
    scalar_pool.run();
    for (auto& arc : fitted.scalar_delays) {
        arc->build_references(scalar_pool);
        arc->want_coupled(scalar_pool);
    }
    scalar_pool.run();
    for (auto& arc : fitted.scalar_delays) arc->fit(scalar_pool);
    for (auto& arc : fitted.scalar_glitches) arc->fit(scalar_pool);

    // budgets
    for (size_t i = 0; i < fitted.delay_keys.size(); ++i) {
        check_budget(fitted.waveform_delays[i]->runs(), settings.runs_per_arc, "waveform basis " + fitted.delay_keys[i].name());
        check_budget(fitted.scalar_delays[i]->runs(), settings.runs_per_arc, "scalar basis " + fitted.delay_keys[i].name());
        check_budget(fitted.core_delays[i]->runs(), settings.runs_per_arc, "driver basis " + fitted.delay_keys[i].name());
    }
    for (size_t i = 0; i < fitted.glitch_keys.size(); ++i) {
        check_budget(fitted.waveform_glitches[i]->runs(), settings.runs_per_arc,
                     "waveform basis " + fitted.glitch_keys[i].name());
        check_budget(fitted.scalar_glitches[i]->runs(), settings.runs_per_arc, "scalar basis " + fitted.glitch_keys[i].name());
    }
    return fitted;
}

NetStudy study_net(bench::Bench& bench, const config::Net& net, const bench::SweepFile& sweep,
                   const config::Surrogate& settings) {
    const bench::DeckContext& context = bench.context();
    if (sweep.net != net.name || sweep.corner != context.kit.corner.name)
        throw Error("sweep of " + sweep.net + " at " + sweep.corner + " given for " + net.name + " at " +
                    context.kit.corner.name);
    return score_net(fit_net(bench, net, settings), sweep, bench.config().bench, settings,
                     context.kit.line_capacitance(net));
}

NetStudy score_net(const FittedNet& fitted, const bench::SweepFile& sweep, const config::Bench& bench_settings,
                   const config::Surrogate& settings, double cint) {
    NetStudy study;
    for (size_t i = 0; i < fitted.delay_keys.size(); ++i) {
        const ArcKey& key = fitted.delay_keys[i];
        study.delays.push_back(score_delay(*fitted.core_delays[i], key, sweep, bench_settings, settings, cint, "core"));
        study.delays.push_back(score_delay(*fitted.waveform_delays[i], key, sweep, bench_settings, settings, cint, "waveform"));
        study.delays.push_back(score_delay(*fitted.scalar_delays[i], key, sweep, bench_settings, settings, cint, "scalar"));
    }
    for (size_t i = 0; i < fitted.glitch_keys.size(); ++i) {
        const ArcKey& key = fitted.glitch_keys[i];
        study.glitches.push_back(score_glitch(*fitted.core_glitches[i], key, sweep, "core"));
        study.glitches.push_back(score_glitch(*fitted.waveform_glitches[i], key, sweep, "waveform"));
        study.glitches.push_back(score_glitch(*fitted.scalar_glitches[i], key, sweep, "scalar"));
    }
    return study;
}

}  // namespace kaptra::surrogate
