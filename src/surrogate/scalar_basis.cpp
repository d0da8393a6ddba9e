#include "surrogate/scalar_basis.h"

#include <algorithm>
#include <cmath>
#include <tuple>

#include "bench/arc.h"
#include "error.h"
#include "surrogate/fit.h"
#include "surrogate/waveform_basis.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

constexpr double slew_unit = 80e-12;

// Normalised slope of a trace on its own samples
std::vector<double> slope_density(const Trace& trace, double step) {
    std::vector<double> slope(trace.time.size(), 0.0);
    double total = 0;
    for (size_t i = 1; i + 1 < trace.time.size(); ++i) {
        slope[i] = std::fabs(trace.value[i + 1] - trace.value[i - 1]) / (trace.time[i + 1] - trace.time[i - 1]);
        total += slope[i] * step;
    }
    if (!(total > 0)) throw Error("overlap: a transition with no movement");
    for (double& value : slope) value /= total;
    return slope;
}

// The blended trace at slew, resampled at step over the span both training traces cover
Trace blended(const std::vector<double>& slews, const std::vector<Trace>& traces, const std::vector<double>& anchors,
              double slew, double step, const std::string& what) {
    double w = 0;
    size_t low = slew_interval(slews, slew, w, what);
    Blend mix = blend(traces[low], anchors[low], traces[low + 1], anchors[low + 1], w);
    double start = std::max(traces[low].time.front() + mix.low_shift, traces[low + 1].time.front() + mix.high_shift);
    double end = std::min(traces[low].time.back() + mix.low_shift, traces[low + 1].time.back() + mix.high_shift);
    Trace result;
    result.step = step;
    for (double t = start; t <= end; t += step) {
        result.time.push_back(t);
        result.value.push_back(mix.at(t));
    }
    if (result.time.size() < 2) throw Error(what + ": blended trace is empty");
    return result;
}

}  // namespace

double overlap(const Trace& first, const Trace& second, double shift, double step) {
    Trace a = resample(first, first.time.front(), step, static_cast<int>((first.time.back() - first.time.front()) / step) + 1);
    Trace b = resample(second, second.time.front(), step,
                       static_cast<int>((second.time.back() - second.time.front()) / step) + 1);
    std::vector<double> pa = slope_density(a, step), pb = slope_density(b, step);
    double sum = 0;
    for (size_t i = 0; i < a.time.size(); ++i) {
        double t = a.time[i] - shift - b.time.front();
        if (t < 0) continue;
        size_t j = static_cast<size_t>(std::lround(t / step));
        if (j >= b.time.size()) break;
        sum += std::min(pa[i], pb[j]) * step;
    }
    return sum;
}

// Delay arc

ScalarDelayArc::ScalarDelayArc(const ArcKey& key, const bench::DeckContext& context, const config::Surrogate& settings)
    : key_(key), figures_(arc_figures(context, key.net)), settings_(settings) {}

void ScalarDelayArc::want_references(TrainingPool& pool) {
    const config::ScalarBasis& plan = settings_.scalar;
    std::string arc = key_.name();
    double stop = pool.bench().quiet_stop();
    quiet_runs_.clear();
    grounded_runs_.clear();
    for (double slew : plan.quiet_slews)
        quiet_runs_.push_back(pool.want(arc, Case::quiet(key_.edge, key_.phase, slew, plan.reference_ratio, stop)));
    for (double slew : plan.grounded_slews)
        for (double k : {0.0, 2.0})
            grounded_runs_.push_back(pool.want(arc, Case::grounded(key_.edge, slew, plan.reference_ratio, k, stop)));
    timing_run_ = pool.want(arc, Case::aggressors_only(key_.edge, key_.phase, plan.centre_slew, plan.centre_ratio, stop));
}

void ScalarDelayArc::build_references(const TrainingPool& pool) {
    bench::Probes names = bench::probes(key_.net);
    double settled = figures_.timing.settled();
    double step = settings_.time_step;
    double vdd = figures_.vdd;

    quiet_slews_.clear();
    quiet_delay_.clear();
    quiet_slew_.clear();
    mid_start_.clear();
    far_settled_.clear();
    quiet_middle_.clear();
    middle_anchor_.clear();
    for (const RunHandle& handle : quiet_runs_) {
        const TrainingRun& run = pool.at(handle);
        const Measured& m = run.measured;
        if (m.double_edge) throw Error(key_.name() + ": quiet run " + run.item.label() + " has a double edge");
        quiet_slews_.push_back(run.item.slew);
        quiet_delay_.push_back(m.delay);
        quiet_slew_.push_back(m.slew);
        mid_start_.push_back(m.mid_start - m.victim_input);
        far_settled_.push_back(m.far_settled - m.victim_input);
        quiet_middle_.push_back(run_trace(run, names.middle, m.victim_input, settled, step));
        middle_anchor_.push_back(quiet_middle_.back().reach(0.5 * vdd, key_.edge == Edge::rise, quiet_middle_.back().time.front(),
                                                            key_.name() + " quiet middle"));
    }

    const TrainingRun& timing = pool.at(timing_run_);
    double origin = timing.measured.aggressor_a;
    aggressor_middle_ = run_trace(timing, names.aggressor_middle, origin, settled, step);
    Trace far = run_trace(timing, names.far, origin, settled, step);
    double start_level = key_.edge == Edge::rise ? 0.0 : vdd;
    noise_peak_ = far.peak_time(start_level);
    aggressor_mid_start_ = timing.measured.aggressor_mid_start;
    aggressor_mid_end_ = timing.measured.aggressor_mid_end;

    std::vector<const TrainingRun*> grounded;
    for (const RunHandle& handle : grounded_runs_) grounded.push_back(&pool.at(handle));
    grounded_ = GroundedLine(grounded, figures_.cint, key_.name());
    runs_ = pool.count(key_.name());
}

double ScalarDelayArc::quiet_value(const std::vector<double>& values, double slew) const {
    return linear_in_slew(quiet_slews_, values, slew, key_.name() + " quiet");
}

double ScalarDelayArc::edge_skew(double slew) const { return quiet_value(quiet_delay_, slew) - noise_peak_; }

double ScalarDelayArc::alignment(double slew, double skew) const {
    Trace middle = blended(quiet_slews_, quiet_middle_, middle_anchor_, slew, settings_.time_step,
                           key_.name() + " quiet middle");
    return overlap(middle, aggressor_middle_, skew, settings_.time_step);
}

Window ScalarDelayArc::window(double slew, double ratio) const {
    return clamped_window(figures_, key_, slew, ratio,
                          bench::skew_window(quiet_value(mid_start_, slew), quiet_value(far_settled_, slew),
                                             aggressor_mid_start_, aggressor_mid_end_));
}

void ScalarDelayArc::want_coupled(TrainingPool& pool) {
    const config::ScalarBasis& plan = settings_.scalar;
    std::string arc = key_.name();
    coupled_runs_.clear();
    auto add = [&](double slew, double ratio, double skew) {
        Window range = window(slew, ratio);
        skew = std::clamp(skew, range.start, range.end);
        Case item = Case::coupled(key_.edge, key_.phase, slew, ratio, skew, 0);
        item.tstop = coupled_stop(pool.bench(), key_.net, item, quiet_value(far_settled_, slew));
        coupled_runs_.push_back(pool.want(arc, item));
    };
    double centre_edge = edge_skew(plan.centre_slew);
    add(plan.centre_slew, plan.centre_ratio, window(plan.centre_slew, plan.centre_ratio).start);
    add(plan.centre_slew, plan.centre_ratio, centre_edge - plan.edge_offset);
    add(plan.centre_slew, plan.centre_ratio, centre_edge + plan.edge_offset);
    for (const config::SlewRatio& corner : plan.corners)
        add(corner.slew, corner.ratio, edge_skew(corner.slew) - plan.edge_offset);
}

Eigen::VectorXd ScalarDelayArc::terms(double slew, double ratio, double skew) const {
    double cc = ratio * figures_.cint;
    double s = slew / slew_unit;
    double a = alignment(slew, skew);
    Eigen::VectorXd row(4);
    row << cc, cc * a, cc * s, cc * s * a;
    return row;
}

void ScalarDelayArc::fit(const TrainingPool& pool) {
    std::vector<Eigen::VectorXd> rows[2];
    std::vector<double> delays[2], slews[2];
    for (const RunHandle& handle : coupled_runs_) {
        const TrainingRun& run = pool.at(handle);
        if (run.measured.double_edge) continue;
        const Case& item = run.item;
        int side = item.skew < edge_skew(item.slew) ? 0 : 1;
        rows[side].push_back(terms(item.slew, item.ratio, item.skew));
        delays[side].push_back(run.measured.delay - quiet_value(quiet_delay_, item.slew));
        slews[side].push_back(run.measured.slew - quiet_value(quiet_slew_, item.slew));
    }

    Side* sides[2] = {&before_, &after_};
    for (int side = 0; side < 2; ++side) {
        int count = static_cast<int>(rows[side].size());
        sides[side]->points = count;
        if (count == 0) continue;
        // Half as many terms as points: an exactly determined side extrapolated to thousands of ps.
        int used = std::clamp(count / 2, 1, 4);
        // terms in the order b1, b3, b2, b4
        const int order[4] = {0, 1, 2, 3};
        Eigen::MatrixXd a(count, used);
        Eigen::VectorXd y_delay(count), y_slew(count);
        for (int i = 0; i < count; ++i) {
            for (int j = 0; j < used; ++j) a(i, j) = rows[side][i](order[j]);
            y_delay(i) = delays[side][i];
            y_slew(i) = slews[side][i];
        }
        std::string what = key_.name() + (side == 0 ? " before" : " after") + " the edge";
        Eigen::VectorXd weights = Eigen::VectorXd::Ones(count);
        Eigen::VectorXd delay = least_squares(a, y_delay, weights, what), slew = least_squares(a, y_slew, weights, what);
        sides[side]->delay = Eigen::VectorXd::Zero(4);
        sides[side]->slew = Eigen::VectorXd::Zero(4);
        for (int j = 0; j < used; ++j) {
            sides[side]->delay(order[j]) = delay(j);
            sides[side]->slew(order[j]) = slew(j);
        }
    }
    if (before_.points == 0 && after_.points == 0) throw Error(key_.name() + ": no coupled run has a delay");
    if (before_.points == 0) before_ = after_;
    if (after_.points == 0) after_ = before_;
    runs_ = pool.count(key_.name());
}

Prediction ScalarDelayArc::quiet(double slew, double) const {
    Prediction result;
    result.crossings = 1;
    result.delay = quiet_value(quiet_delay_, slew);
    result.slew = quiet_value(quiet_slew_, slew);
    return result;
}

Prediction ScalarDelayArc::coupled(double slew, double ratio, double skew) const {
    const Side& side = skew < edge_skew(slew) ? before_ : after_;
    Eigen::VectorXd row = terms(slew, ratio, skew);
    Prediction result = quiet(slew, ratio);
    result.delay += row.dot(side.delay);
    result.slew += row.dot(side.slew);
    return result;
}

std::string ScalarDelayArc::notes() const {
    return "points before the edge " + std::to_string(before_.points) + ", after " + std::to_string(after_.points);
}

// Glitch arc

ScalarGlitchArc::ScalarGlitchArc(const ArcKey& key, const bench::DeckContext& context,
                                 const config::Bench& bench_settings, const config::Surrogate& settings)
    : key_(key), figures_(arc_figures(context, key.net)), settings_(settings),
      glitch_stop_(glitch_stop(context, bench_settings)) {}

void ScalarGlitchArc::want_runs(TrainingPool& pool) {
    const config::ScalarGlitch& plan = settings_.scalar_glitch;
    runs_of_.clear();
    for (const config::SkewedRun& run : plan.runs)
        runs_of_.push_back(pool.want(key_.name(), Case::glitch(key_.held_high, !key_.held_high, run.slew, run.ratio,
                                                               run.skew, glitch_stop_)));
}

Eigen::VectorXd ScalarGlitchArc::terms(double slew, double ratio, double skew) const {
    Trace middle = blended(slews_, aggressor_middle_, anchors_, slew, settings_.time_step, key_.name() + " aggressor middle");
    double a = overlap(middle, middle, skew, settings_.time_step);
    double cc = ratio * figures_.cint;
    double s = slew / slew_unit;
    Eigen::VectorXd row(5);
    row << 1, cc, cc * s, cc * a, cc * s * a;
    return row;
}

void ScalarGlitchArc::fit(const TrainingPool& pool) {
    bench::Probes names = bench::probes(key_.net);
    double vdd = figures_.vdd;
    slews_.clear();
    aggressor_middle_.clear();
    anchors_.clear();
    // by slew, then in the pool's order
    std::vector<std::tuple<double, size_t, size_t>> by_slew;
    for (size_t i = 0; i < runs_of_.size(); ++i) by_slew.emplace_back(pool.at(runs_of_[i]).item.slew, runs_of_[i].index, i);
    std::sort(by_slew.begin(), by_slew.end());
    for (const auto& [slew, index, i] : by_slew) {
        if (!slews_.empty() && slews_.back() == slew) continue;
        const TrainingRun& run = pool.at(runs_of_[i]);
        slews_.push_back(slew);
        aggressor_middle_.push_back(run_trace(run, names.aggressor_middle, run.measured.aggressor_a,
                                                 figures_.timing.settled(), settings_.time_step));
        anchors_.push_back(aggressor_middle_.back().reach(0.5 * vdd, !key_.held_high, aggressor_middle_.back().time.front(),
                                                          key_.name() + " aggressor middle"));
    }

    size_t count = runs_of_.size();
    Eigen::MatrixXd a(count, 5);
    Eigen::VectorXd near(count), far(count);
    for (size_t i = 0; i < count; ++i) {
        const TrainingRun& run = pool.at(runs_of_[i]);
        a.row(i) = terms(run.item.slew, run.item.ratio, run.item.skew).transpose();
        near(i) = run.measured.peak_near;
        far(i) = run.measured.peak_far;
    }
    Eigen::VectorXd weights = Eigen::VectorXd::Ones(count);
    near_ = least_squares(a, near, weights, key_.name() + " near peak");
    far_ = least_squares(a, far, weights, key_.name() + " far peak");
    runs_ = pool.count(key_.name());
}

double ScalarGlitchArc::peak(bool far_end, double slew, double ratio, double skew) const {
    return terms(slew, ratio, skew).dot(far_end ? far_ : near_);
}

std::string ScalarGlitchArc::notes() const { return "5 terms at each end from " + std::to_string(runs_of_.size()) + " runs"; }

}  // namespace kaptra::surrogate
