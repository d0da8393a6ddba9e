#include "surrogate/waveform_basis.h"

#include <algorithm>
#include <cmath>

#include "bench/arc.h"
#include "error.h"
#include "surrogate/fit.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

constexpr double ps = 1e-12;

}  // namespace

Case noise_case(Edge edge, Phase phase, double slew, double ratio, double tstop) {
    bool rise = bench::aggressors_rise(Case::coupled(edge, phase, slew, ratio, 0, tstop));
    return Case::glitch(edge == Edge::rise, rise, slew, ratio, 0, tstop);
}

double glitch_stop(const bench::DeckContext& context, const config::Bench& settings) {
    double latest = 0;
    for (double skew : settings.glitch_skews) latest = std::max(latest, skew);
    return context.timing.edge_start + context.timing.quiet_after + latest;
}

// Delay arc

WaveformDelayArc::WaveformDelayArc(const ArcKey& key, const bench::DeckContext& context,
                                   const config::Bench& bench_settings, const config::Surrogate& settings)
    : key_(key), figures_(arc_figures(context, key.net)), settings_(settings),
      glitch_stop_(glitch_stop(context, bench_settings)) {}

void WaveformDelayArc::want_references(TrainingPool& pool) {
    const config::WaveformBasis& plan = settings_.waveform;
    std::string arc = key_.name();
    double quiet_stop = pool.bench().quiet_stop();
    quiet_runs_.clear();
    noise_runs_.clear();
    start_noise_runs_.clear();
    grounded_runs_.clear();
    for (double slew : plan.quiet_slews)
        quiet_runs_.push_back(pool.want(arc, Case::quiet(key_.edge, key_.phase, slew, plan.reference_ratio, quiet_stop)));
    for (double slew : plan.noise_slews) {
        noise_runs_.push_back(
            pool.want(arc, noise_case(key_.edge, key_.phase, slew, plan.reference_ratio, glitch_stop_)));
        start_noise_runs_.push_back(
            pool.want(arc, Case::aggressors_only(key_.edge, key_.phase, slew, plan.reference_ratio, quiet_stop)));
    }
    for (double slew : plan.grounded_slews)
        for (double k : {0.0, 2.0})
            grounded_runs_.push_back(
                pool.want(arc, Case::grounded(key_.edge, slew, plan.reference_ratio, k, quiet_stop)));
}

void WaveformDelayArc::build_references(const TrainingPool& pool) {
    double vdd = figures_.vdd;
    double step = settings_.time_step;
    bench::Probes names = bench::probes(key_.net);
    double settled = figures_.timing.settled();
    bool rise = key_.edge == Edge::rise;
    double threshold = figures_.thresholds.input_threshold(key_.edge) * vdd;

    quiet_.clear();
    for (const RunHandle& handle : quiet_runs_) {
        const TrainingRun& run = pool.at(handle);
        Reference reference;
        reference.slew = run.item.slew;
        reference.measured = run.measured;
        double origin = run.measured.victim_input;
        reference.far = run_trace(run, names.far, origin, settled, step, 0, 1);
        reference.near = run_trace(run, names.near, origin, settled, step, 0, 1);
        reference.anchor = reference.far.reach(threshold, rise, settled - origin, key_.name() + " quiet receiver");
        quiet_.push_back(std::move(reference));
    }

    noise_.clear();
    double held = rise ? vdd : 0.0;
    for (const RunHandle& handle : noise_runs_) {
        const TrainingRun& run = pool.at(handle);
        Reference reference;
        reference.slew = run.item.slew;
        reference.measured = run.measured;
        double cc = run.item.ratio * figures_.cint;
        reference.far = run_trace(run, names.far, run.measured.aggressor_a, settled, step, held, 1 / cc);
        reference.anchor = reference.far.peak_time(0);
        noise_.push_back(std::move(reference));
    }

    start_noise_.clear();
    for (const RunHandle& handle : start_noise_runs_) {
        const TrainingRun& run = pool.at(handle);
        Reference reference;
        reference.slew = run.item.slew;
        reference.measured = run.measured;
        double cc = run.item.ratio * figures_.cint;
        reference.far = run_trace(run, names.far, run.measured.aggressor_a, settled, step, rise ? 0.0 : vdd, 1 / cc);
        reference.anchor = reference.far.peak_time(0);
        reference.aggressor = run_trace(run, names.aggressor_middle, run.measured.aggressor_a, settled, step, 0, 1);
        reference.aggressor_anchor = reference.anchor;
        start_noise_.push_back(std::move(reference));
    }

    std::vector<const TrainingRun*> grounded;
    for (const RunHandle& handle : grounded_runs_) grounded.push_back(&pool.at(handle));
    grounded_ = GroundedLine(grounded, figures_.cint, key_.name(), quiet_table());
    runs_ = pool.count(key_.name());
}

// The model's own quiet delay at every slew the arc trains at
QuietTable WaveformDelayArc::quiet_table() const {
    const config::WaveformBasis& plan = settings_.waveform;
    std::vector<double> slews = plan.quiet_slews;
    slews.insert(slews.end(), plan.noise_slews.begin(), plan.noise_slews.end());
    slews.insert(slews.end(), plan.grounded_slews.begin(), plan.grounded_slews.end());
    for (const config::PlacedRun& run : plan.corrections) slews.push_back(run.slew);
    std::sort(slews.begin(), slews.end());
    slews.erase(std::unique(slews.begin(), slews.end()), slews.end());

    QuietTable table;
    table.slews = slews;
    for (double slew : slews) table.delays.push_back(quiet(slew, 0.5).delay);
    return table;
}

void WaveformDelayArc::want_corrections(TrainingPool& pool) {
    const config::WaveformBasis& plan = settings_.waveform;
    std::string arc = key_.name();
    correction_runs_.clear();
    for (const config::PlacedRun& run : plan.corrections) {
        double slew = run.slew, ratio = run.ratio;
        const std::string& place = run.skew;
        Window range = window(slew, ratio);
        double skew = place == "start"    ? range.start
                      : place == "middle" ? 0.5 * (range.start + range.end)
                      : place == "end"    ? range.end
                                          : extreme(slew, ratio, figures_.cint, key_.phase == Phase::anti_phase, settings_.skew_step).skew;
        Case item = Case::coupled(key_.edge, key_.phase, slew, ratio, skew, 0);

        item.tstop = coupled_stop(pool.bench(), key_.net, item, quiet_settle(slew));
        correction_runs_.push_back(pool.want(arc, item));
    }
}

void WaveformDelayArc::fit_corrections(const TrainingPool& pool) {
    double vdd = figures_.vdd;
    const kit::LibertyHeader& header = figures_.thresholds;
    // the threshold and both slew levels, where the read delay and slew are taken
    double levels[3] = {header.input_threshold(key_.edge) * vdd, header.slew_lower(key_.edge) * vdd,
                        header.slew_upper(key_.edge) * vdd};
    bench::Probes names = bench::probes(key_.net);

    std::vector<double> rows_y, rows_a0, rows_a1, rows_a2, rows_w;
    // fitted on the uncorrected model
    correction_.setZero();
    for (const RunHandle& handle : correction_runs_) {
        const TrainingRun& run = pool.at(handle);
        Sampled sampled = sample(run.item.slew, run.item.ratio, run.item.skew);
        Trace direct = make_trace(run.wave.time, run.wave.at(names.far), run.measured.victim_input,
                                  run.item.label() + " " + names.far);
        for (size_t i = 0; i < sampled.time.size(); ++i) {
            double t = sampled.time[i];
            if (t > direct.time.back()) break;
            double v = direct.at(t);
            double residual = v - sampled.quiet[i] - sampled.noise[i];
            double weight = 0;
            for (double level : levels) {
                double distance = (v - level) / (0.1 * vdd);
                weight += std::exp(-distance * distance);
            }
            rows_y.push_back(residual);
            rows_a0.push_back(sampled.leaving[i]);
            rows_a1.push_back(sampled.noise[i] * sampled.transition[i]);
            rows_a2.push_back(sampled.moving[i]);
            rows_w.push_back(weight);
        }
    }
    Eigen::MatrixXd a(rows_y.size(), 3);
    Eigen::VectorXd y(rows_y.size()), w(rows_y.size());
    for (size_t i = 0; i < rows_y.size(); ++i) {
        a(i, 0) = rows_a0[i];
        a(i, 1) = rows_a1[i];
        a(i, 2) = rows_a2[i];
        y(i) = rows_y[i];
        w(i) = rows_w[i];
    }
    correction_ = least_squares(a, y, w, key_.name() + " waveform correction");
    runs_ = pool.count(key_.name());
}

const WaveformDelayArc::Reference& WaveformDelayArc::pick(const std::vector<Reference>& list, double slew, double& w,
                                                          size_t& low) const {
    std::vector<double> slews;
    for (const auto& reference : list) slews.push_back(reference.slew);
    low = slew_interval(slews, slew, w, key_.name());
    return list[low];
}

double WaveformDelayArc::from(double slew) const {
    Case item = Case::quiet(key_.edge, key_.phase, slew, 0.5, 0);
    return figures_.timing.settled() - figures_.input_crossing(key_.net, item);
}

WaveformDelayArc::Sampled WaveformDelayArc::sample(double slew, double ratio, double skew) const {
    if (quiet_.empty() || noise_.empty() || start_noise_.size() != noise_.size()) throw Error(key_.name() + ": the waveform basis has no references yet");
    double w_quiet = 0, w_noise = 0;
    size_t quiet_low = 0, noise_low = 0;
    pick(quiet_, slew, w_quiet, quiet_low);
    pick(noise_, slew, w_noise, noise_low);
    const Reference& q0 = quiet_[quiet_low];
    const Reference& q1 = quiet_[quiet_low + 1];
    const Reference& n0 = noise_[noise_low];
    const Reference& n1 = noise_[noise_low + 1];
    const Reference& m0 = start_noise_[noise_low];
    const Reference& m1 = start_noise_[noise_low + 1];
    Blend far = blend(q0.far, q0.anchor, q1.far, q1.anchor, w_quiet);
    Blend near = blend(q0.near, q0.anchor, q1.near, q1.anchor, w_quiet);
    Blend noise = blend(n0.far, n0.anchor, n1.far, n1.anchor, w_noise);
    Blend start_noise = blend(m0.far, m0.anchor, m1.far, m1.anchor, w_noise);
    Blend aggressor = blend(m0.aggressor, m0.aggressor_anchor, m1.aggressor, m1.aggressor_anchor, w_noise);

    double vdd = figures_.vdd;
    bool rise = key_.edge == Edge::rise;
    double cc = ratio * figures_.cint;
    double start = from(slew);
    double end = std::min(q0.far.time.back() + far.low_shift, q1.far.time.back() + far.high_shift);
    double step = settings_.time_step;

    // The driver has left its start level once its output has moved 2% of the swing.
    Sampled sampled;
    bool left = false;
    double aggressor_on = 0, noise_on = 0;
    for (double t = start; t <= end; t += step) {
        double u = (near.at(t) - (rise ? 0.0 : vdd)) / (rise ? vdd : -vdd);
        u = std::clamp(u, 0.0, 1.0);
        if (!left && u > 0.02) {
            aggressor_on = aggressor.at(t - skew);
            noise_on = start_noise.at(t - skew);
        }
        left = left || u > 0.02;
        double leaving = left ? 1 - u : 0.0;
        sampled.time.push_back(t);
        sampled.quiet.push_back(far.at(t));
        sampled.noise.push_back(cc * ((1 - u) * start_noise.at(t - skew) + u * noise.at(t - skew)));
        sampled.leaving.push_back(cc * leaving * (noise_on - start_noise.at(t - skew)));
        sampled.moving.push_back(cc * leaving * (aggressor.at(t - skew) - aggressor_on));
        sampled.transition.push_back(4 * u * (1 - u));
    }
    return sampled;
}

Prediction WaveformDelayArc::read(const Sampled& sampled, double ratio, bool with_noise) const {
    std::vector<double> value(sampled.time.size());
    for (size_t i = 0; i < value.size(); ++i) {
        value[i] = sampled.quiet[i];
        if (with_noise)
            value[i] += sampled.noise[i] * (1 + correction_(1) * sampled.transition[i]) +
                        correction_(0) * sampled.leaving[i] + correction_(2) * sampled.moving[i];
    }
    (void)ratio;
    return read_receiver(sampled.time, value, figures_, key_.net, key_.edge, key_.phase == Phase::in_phase,
                         sampled.time.front(), key_.name());
}

Prediction WaveformDelayArc::quiet(double slew, double ratio) const { return read(sample(slew, ratio, 0), ratio, false); }

Prediction WaveformDelayArc::coupled(double slew, double ratio, double skew) const {
    return read(sample(slew, ratio, skew), ratio, true);
}

double WaveformDelayArc::quiet_settle(double slew) const {
    std::vector<double> slews, settle;
    for (const auto& reference : quiet_) {
        slews.push_back(reference.slew);
        settle.push_back(reference.measured.far_settled - reference.measured.victim_input);
    }
    return linear_in_slew(slews, settle, slew, key_.name() + " quiet settling");
}

Window WaveformDelayArc::window(double slew, double ratio) const {
    std::vector<double> quiet_slews, mid_start, noise_slews, aggressor_start, aggressor_end;
    for (const auto& reference : quiet_) {
        quiet_slews.push_back(reference.slew);
        mid_start.push_back(reference.measured.mid_start - reference.measured.victim_input);
    }
    for (const auto& reference : noise_) {
        noise_slews.push_back(reference.slew);
        aggressor_start.push_back(reference.measured.aggressor_mid_start);
        aggressor_end.push_back(reference.measured.aggressor_mid_end);
    }
    std::string what = key_.name() + " window";
    return clamped_window(figures_, key_, slew, ratio,
                          bench::skew_window(linear_in_slew(quiet_slews, mid_start, slew, what),
                                             quiet_settle(slew),
                                             linear_in_slew(noise_slews, aggressor_start, slew, what),
                                             linear_in_slew(noise_slews, aggressor_end, slew, what)));
}

std::string WaveformDelayArc::notes() const {
    return "b0 " + text::fixed(correction_(0), 3) + ", b1 " + text::fixed(correction_(1), 3) + ", b2 " +
           text::number(correction_(2));
}

// Glitch arc

WaveformGlitchArc::WaveformGlitchArc(const ArcKey& key, const bench::DeckContext& context,
                                     const config::Bench& bench_settings, const config::Surrogate& settings)
    : key_(key), figures_(arc_figures(context, key.net)), settings_(settings),
      glitch_stop_(glitch_stop(context, bench_settings)) {}

void WaveformGlitchArc::want_runs(TrainingPool& pool) {
    const config::WaveformGlitch& plan = settings_.waveform_glitch;
    std::string arc = key_.name();
    double stop = glitch_stop_;
    noise_runs_.clear();
    correction_runs_.clear();
    for (double slew : plan.noise_slews)
        noise_runs_.push_back(pool.want(arc, Case::glitch(key_.held_high, !key_.held_high, slew, plan.noise_ratio, 0, stop)));
    for (const config::SkewedRun& run : plan.corrections)
        correction_runs_.push_back(
            pool.want(arc, Case::glitch(key_.held_high, !key_.held_high, run.slew, run.ratio, run.skew, stop)));
}

void WaveformGlitchArc::fit(const TrainingPool& pool) {
    double vdd = figures_.vdd;
    double held = key_.held_high ? vdd : 0.0;
    bench::Probes names = bench::probes(key_.net);
    double settled = figures_.timing.settled();

    noise_.clear();
    for (const RunHandle& handle : noise_runs_) {
        const TrainingRun& run = pool.at(handle);
        double cc = run.item.ratio * figures_.cint;
        Noise noise;
        noise.slew = run.item.slew;
        noise.near = run_trace(run, names.near, run.measured.aggressor_a, settled, settings_.time_step, held, 1 / cc);
        noise.far = run_trace(run, names.far, run.measured.aggressor_a, settled, settings_.time_step, held, 1 / cc);
        noise.near_anchor = noise.near.peak_time(0);
        noise.far_anchor = noise.far.peak_time(0);
        noise_.push_back(std::move(noise));
    }

    for (bool far_end : {false, true}) {
        size_t count = correction_runs_.size();
        Eigen::MatrixXd a(count, 3);
        Eigen::VectorXd y(count);
        for (size_t i = 0; i < count; ++i) {
            const TrainingRun& run = pool.at(correction_runs_[i]);
            double model = uncorrected_peak(far_end, run.item.slew, run.item.ratio, run.item.skew);
            a(i, 0) = model;
            a(i, 1) = model * run.item.slew / (80 * ps);
            a(i, 2) = 1;
            y(i) = (far_end ? run.measured.peak_far : run.measured.peak_near) - model;
        }
        Eigen::VectorXd gain = least_squares(a, y, Eigen::VectorXd::Ones(count),
                                             key_.name() + (far_end ? " far" : " near") + " glitch gain");
        (far_end ? far_gain_ : near_gain_) = gain;
    }
    runs_ = pool.count(key_.name());
}

double WaveformGlitchArc::uncorrected_peak(bool far_end, double slew, double ratio, double skew) const {
    if (noise_.empty()) throw Error(key_.name() + ": the waveform basis has no noise runs yet");
    std::vector<double> slews;
    for (const auto& noise : noise_) slews.push_back(noise.slew);
    double w = 0;
    size_t low = slew_interval(slews, slew, w, key_.name());
    const Noise& n0 = noise_[low];
    const Noise& n1 = noise_[low + 1];
    Blend g = far_end ? blend(n0.far, n0.far_anchor, n1.far, n1.far_anchor, w)
                      : blend(n0.near, n0.near_anchor, n1.near, n1.near_anchor, w);
    const Trace& base = far_end ? n0.far : n0.near;
    double cc = ratio * figures_.cint;
    double start = base.time.front() + std::min(0.0, skew);
    double end = base.time.back() + std::max(0.0, skew);
    double peak = 0;
    for (double t = start; t <= end; t += settings_.time_step) {
        double v = 0.5 * cc * (g.at(t) + g.at(t - skew));
        if (std::fabs(v) > std::fabs(peak)) peak = v;
    }
    return peak;
}

double WaveformGlitchArc::peak(bool far_end, double slew, double ratio, double skew) const {
    const Eigen::Vector3d& gain = far_end ? far_gain_ : near_gain_;
    return uncorrected_peak(far_end, slew, ratio, skew) * (1 + gain(0) + gain(1) * slew / (80 * ps)) + gain(2);
}

std::string WaveformGlitchArc::notes() const {
    return "near c0 " + text::fixed(near_gain_(0), 3) + " c1 " + text::fixed(near_gain_(1), 3) + " c2 " +
           text::fixed(near_gain_(2) * 1e3, 1) + " mV, far c0 " + text::fixed(far_gain_(0), 3) + " c1 " +
           text::fixed(far_gain_(1), 3) + " c2 " + text::fixed(far_gain_(2) * 1e3, 1) + " mV";
}

}  // namespace kaptra::surrogate
