#pragma once

#include <functional>
#include <string>
#include <vector>

#include "bench/deck.h"
#include "bench/figures.h"
#include "config/config.h"
#include "spice/measure.h"
#include "spice/spice.h"

namespace kaptra::bench {

// Figures of one run, in seconds and volts
struct Measured {
    Case item;
    double victim_input = 0;       // victim driver input crossing; glitch: aggressor a's crossing
    double aggressor_a = 0, aggressor_b = 0;
    double skew = 0;               // measured, same sense as Case::skew
    spice::Crossings far;          // receiver crossings of the input threshold
    bool double_edge = false;      // more than one crossing on a clock or reset pin
    bool aggressors_in_settling = false;  // aggressor ramps start before the settling ends
    double delay = 0;              // from victim_input to the picked receiver crossing; unset on a double edge
    double slew = 0;               // at the receiver
    double mid_start = 0;          // victim leaves its start level at the wire midpoint
    double far_settled = 0;        // victim reaches its final level at the receiver
    double aggressor_mid_start = 0, aggressor_mid_end = 0;  // aggressor line midpoint, from aggressor a's input
    double peak_near = 0, peak_far = 0;                     // glitch: signed excursion from the held level
};

// Reads the figures of one run. A missing crossing is an Error naming the case and the signal.
Measured measure(const spice::Waveform& wave, const DeckContext& context, const config::Net& net, const Case& item);

// A point written as a functional failure instead of a delay
struct Failure {
    std::string net, arc, corner;
    double slew = 0, ratio = 0, skew = 0;
    int crossings = 0;
};

// Runs decks for one corner through the pool and measures them
class Bench {
public:
    Bench(const config::Config& config, DeckContext context, spice::Runner& runner, bool use_cache);

    std::vector<Measured> run(const config::Net& net, const std::vector<Case>& cases);
    std::vector<Measured> run(const std::vector<std::pair<const config::Net*, Case>>& batch);

    const DeckContext& context() const { return context_; }
    const config::Config& config() const { return config_; }
    int runs() const { return runs_; }

    // Stop times
    double quiet_stop() const;
    double coupled_stop(const Measured& quiet, const Case& item) const;

private:
    const config::Config& config_;
    DeckContext context_;
    spice::Runner& runner_;
    bool use_cache_;
    int runs_ = 0;
};

// Quiet reference and skew window of one delay arc
struct ArcTiming {
    Measured quiet;
    Measured aggressors;   // victim held at its start level, aggressors switching at zero skew
    Window window;
};

// Cases that give an arc's timing, and the window they give
std::vector<Case> timing_cases(const Bench& bench, Edge edge, Phase phase, double slew, double ratio);
ArcTiming arc_timing(const Measured& quiet, const Measured& aggressors);

// Signoff sweep: sense violations and skew error of every net at one corner
struct CheckResult {
    int sense_violations = 0;
    double skew_err = 0;
    std::vector<Failure> failures;
    std::vector<std::string> lines;  // per-arc details for the log
    int runs = 0;
};
CheckResult run_check(Bench& bench);

// Committed report figures of one corner
struct ArcReport {
    std::string net, edge;
    double quiet_in = 0, quiet_anti = 0;         // quiet delays with aggressors at the in- and anti-phase level
    double delay_k0 = 0, delay_k1 = 0, delay_k2 = 0;
    double sensitivity = 0, coupling_cap = 0;
    double worst = 0, worst_skew = 0, best = 0, best_skew = 0;
    double k_worst = 0, k_best = 0, dcc_worst = 0, dcc_best = 0;
    double slew_change_worst = 0, slew_change_best = 0;       // receiver slew at the extreme minus quiet
    double grounded_worst = 0, grounded_best = 0;   // grounded runs at k_worst and k_best
    bool grounded_worst_run = false, grounded_best_run = false;
    Window window_in, window_anti;
};
struct GlitchReport {
    std::string net, level;
    double peak_near = 0, peak_far = 0, skew_near = 0, skew_far = 0;
};
struct CornerReport {
    std::string corner;
    double slew = 0, ratio = 0;
    std::vector<ArcReport> arcs;
    std::vector<GlitchReport> glitches;
    std::vector<Failure> failures;
    std::vector<std::string> out_of_reach;  // grounded points whose node capacitance is not positive
    int runs = 0;
};
CornerReport run_report(Bench& bench);

// Direct extreme over skew: coarse points across the window, then bisection steps of two runs each.
// evaluate returns false for a point with no delay (a double edge). Error when no coarse point has one.
struct SearchResult {
    Point extreme;
    int evaluations = 0;
};
SearchResult search_extreme(const Window& window, int coarse, int steps, bool greatest_wanted,
                            const std::function<std::vector<std::pair<bool, double>>(const std::vector<double>&)>& evaluate);

}  // namespace kaptra::bench
