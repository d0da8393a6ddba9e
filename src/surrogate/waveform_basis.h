#pragma once

#include <Eigen/Dense>

#include "config/config.h"
#include "surrogate/training.h"

namespace kaptra::surrogate {

// Receiver waveform of a delay arc as the quiet waveform plus the noise per unit Cc shifted by the skew,
// with a correction per unit Cc:
//
//     n(t) = (1 - u(t)) g_start(t - tau; s) + u(t) g_final(t - tau; s)
//     v(t) = v_q(t; s) + Cc (n(t) (1 + b1 phi(t)) + b0 f(t) + b2 m(t))
//
// u is the quiet driver output's share of its swing. g_start and g_final are the noise with the victim
// held at its start and its final level, so noise that lands before the edge sees the start level's
// holding. The driver has left its start level at t_on, where u first passes 2%, and from then on
// sigma = 1 - u (before it, 0). f = sigma (g_start(t_on - tau) - g_start(t - tau)) is the start-level
// noise held at its t_on value, less what the held driver would have drained since. m = sigma (a(t - tau)
// - a(t_on - tau)) is the aggressor midpoint's movement since t_on, in volts. phi = 4 u (1 - u). All three
// vanish at a held level, where the noise runs already hold the truth, and are large while the switching
// driver sinks little of the injected charge. b0, b1 and b2 are fitted by least squares on the coupled
// runs' receiver waveforms, weighted toward the threshold and both slew levels. Delay and slew come from
// the modelled waveform by the bench's crossing rules.
//
// A fitted arc holds values only, so it can be copied and outlives the pool, the bench and the
// configuration it was fitted from.
class WaveformDelayArc : public DelayModel {
public:
    WaveformDelayArc(const ArcKey& key, const bench::DeckContext& context, const config::Bench& bench_settings,
                     const config::Surrogate& settings);

    // Training in two rounds: references first, then coupled runs at the uncorrected extreme
    void want_references(TrainingPool& pool);
    void build_references(const TrainingPool& pool);
    void want_corrections(TrainingPool& pool);
    void fit_corrections(const TrainingPool& pool);

    Prediction quiet(double slew, double ratio) const override;
    Prediction coupled(double slew, double ratio, double skew) const override;
    Window window(double slew, double ratio) const override;
    const GroundedLine& grounded() const override { return grounded_; }
    int runs() const override { return runs_; }
    std::string notes() const override;
    const Eigen::VectorXd& correction() const { return correction_; }
    double quiet_settle(double slew) const;   // quiet receiver settled, after the victim input crossing

    // The uncorrected model's waveform and the correction's terms at one point, on the model's grid
    struct Sampled {
        std::vector<double> time, quiet;
        std::vector<double> noise;        // Cc n(t)
        std::vector<double> leaving;      // Cc f(t)
        std::vector<double> transition;   // phi(t)
        std::vector<double> moving;       // Cc m(t)
    };
    Sampled sample(double slew, double ratio, double skew) const;

private:
    struct Reference {
        double slew = 0;
        Trace far, near, aggressor;
        double anchor = 0;    // receiver threshold crossing (quiet) or noise peak (noise)
        double aggressor_anchor = 0;
        Measured measured;
    };
    const Reference& pick(const std::vector<Reference>& list, double slew, double& w, size_t& low) const;
    Prediction read(const Sampled& sampled, double ratio, bool with_noise) const;
    double from(double slew) const;   // start of the modelled waveform, after the settling interval
    QuietTable quiet_table() const;

    ArcKey key_;
    ArcFigures figures_;
    config::Surrogate settings_;
    double glitch_stop_ = 0;
    std::vector<Reference> quiet_, noise_, start_noise_;
    GroundedLine grounded_;
    Eigen::VectorXd correction_ = Eigen::VectorXd::Zero(3);
    std::vector<RunHandle> quiet_runs_, noise_runs_, start_noise_runs_, grounded_runs_, correction_runs_;
    int runs_ = 0;
};

// Glitch peak as the superposed noise of the two aggressors, each carrying half of Cc:
//
//     peak = (1 + c0 + c1 s) peak of Cc (g(t; s) + g(t - tau; s)) / 2 + c2
//
// with g the zero-skew noise per unit Cc, and c0, c1, c2 fitted at each end on the coupled glitch runs'
// peaks. The offset c2 keeps the peak linear in Cc without passing through zero, because the held
// driver lets the peak grow a little faster than Cc.
class WaveformGlitchArc : public GlitchModel {
public:
    WaveformGlitchArc(const ArcKey& key, const bench::DeckContext& context, const config::Bench& bench_settings,
                      const config::Surrogate& settings);
    void want_runs(TrainingPool& pool);
    void fit(const TrainingPool& pool);
    double peak(bool far_end, double slew, double ratio, double skew) const override;
    double uncorrected_peak(bool far_end, double slew, double ratio, double skew) const;
    int runs() const override { return runs_; }
    std::string notes() const override;

private:
    struct Noise {
        double slew = 0;
        Trace near, far;
        double near_anchor = 0, far_anchor = 0;
    };
    ArcKey key_;
    ArcFigures figures_;
    config::Surrogate settings_;
    double glitch_stop_ = 0;
    std::vector<Noise> noise_;
    Eigen::Vector3d near_gain_ = Eigen::Vector3d::Zero(), far_gain_ = Eigen::Vector3d::Zero();
    std::vector<RunHandle> noise_runs_, correction_runs_;
    int runs_ = 0;
};

// Case of the noise run of a delay arc: victim held at its final level, aggressors moving as in the phase
Case noise_case(Edge edge, Phase phase, double slew, double ratio, double tstop);

// Stop time of a glitch run, as the sweep's glitch grid sets it
double glitch_stop(const bench::DeckContext& context, const config::Bench& settings);


}  // namespace kaptra::surrogate
