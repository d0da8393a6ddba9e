#pragma once

#include <Eigen/Dense>

#include "config/config.h"
#include "surrogate/training.h"

namespace kaptra::surrogate {

// Overlap of two transitions: the integral of the smaller of their slopes, each normalised to unit area,
// with the second shifted later by shift. 1 for the same transition at zero shift, 0 for transitions
// that never meet. Error for traces with no movement.
double overlap(const Trace& first, const Trace& second, double shift, double step);

// Delay change fitted directly, on each side of an edge placed from the reference runs:
//
//     dd(s, rho, tau) = Cc (b1 + b2 s + b3 A(tau; s) + b4 s A(tau; s))
//
// A is the overlap of the victim's quiet transition and the aggressors' transition at the wire midpoint.
// The edge lies where the aggressors' noise peak at the receiver meets the victim's quiet crossing. A side
// keeps half as many terms as it has points (at least one), in the order b1, b3, b2, b4, and a side with
// no point takes the other side's. The slew change is fitted on the same terms. The model has no double edge.
class ScalarDelayArc : public DelayModel {
public:
    ScalarDelayArc(const ArcKey& key, const bench::DeckContext& context, const config::Surrogate& settings);

    // Training in two rounds: references (quiet, grounded, aggressors only), then the coupled runs
    void want_references(TrainingPool& pool);
    void build_references(const TrainingPool& pool);
    void want_coupled(TrainingPool& pool);
    void fit(const TrainingPool& pool);

    Prediction quiet(double slew, double ratio) const override;
    Prediction coupled(double slew, double ratio, double skew) const override;
    Window window(double slew, double ratio) const override;
    const GroundedLine& grounded() const override { return grounded_; }
    int runs() const override { return runs_; }
    std::string notes() const override;

    double edge_skew(double slew) const;
    double alignment(double slew, double skew) const;

private:
    struct Side {
        Eigen::VectorXd delay, slew;
        int points = 0;
    };
    double quiet_value(const std::vector<double>& values, double slew) const;
    Eigen::VectorXd terms(double slew, double ratio, double skew) const;

    ArcKey key_;
    ArcFigures figures_;
    config::Surrogate settings_;
    std::vector<double> quiet_slews_, quiet_delay_, quiet_slew_, mid_start_, far_settled_;
    std::vector<Trace> quiet_middle_;
    std::vector<double> middle_anchor_;
    Trace aggressor_middle_;
    double noise_peak_ = 0;                       // after aggressor a's input crossing
    double aggressor_mid_start_ = 0, aggressor_mid_end_ = 0;
    GroundedLine grounded_;
    Side before_, after_;
    std::vector<RunHandle> quiet_runs_, grounded_runs_, coupled_runs_;
    RunHandle timing_run_;
    int runs_ = 0;
};

// Glitch peak fitted directly at each end: peak = b0 + Cc (b1 + b2 s + b3 A + b4 s A), with A the overlap
// of the aggressors' midpoint transition with itself shifted by the skew
class ScalarGlitchArc : public GlitchModel {
public:
    ScalarGlitchArc(const ArcKey& key, const bench::DeckContext& context, const config::Bench& bench_settings,
                    const config::Surrogate& settings);
    void want_runs(TrainingPool& pool);
    void fit(const TrainingPool& pool);
    double peak(bool far_end, double slew, double ratio, double skew) const override;
    int runs() const override { return runs_; }
    std::string notes() const override;

private:
    Eigen::VectorXd terms(double slew, double ratio, double skew) const;
    ArcKey key_;
    ArcFigures figures_;
    config::Surrogate settings_;
    double glitch_stop_ = 0;
    std::vector<double> slews_;
    std::vector<Trace> aggressor_middle_;   // one per training slew
    std::vector<double> anchors_;
    Eigen::VectorXd near_, far_;
    std::vector<RunHandle> runs_of_;
    int runs_ = 0;
};

}  // namespace kaptra::surrogate
