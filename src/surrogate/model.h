#pragma once

#include <string>
#include <vector>

#include "bench/case.h"
#include "bench/deck.h"
#include "bench/figures.h"
#include "bench/measure.h"
#include "spice/spice.h"
#include "surrogate/trace.h"

namespace kaptra::surrogate {

using bench::Case;
using bench::Edge;
using bench::Measured;
using bench::Phase;
using bench::Window;

// A delay arc or a glitch arc of one net at one corner
struct ArcKey {
    config::Net net;
    bool glitch = false;
    Edge edge = Edge::rise;             // delay arc
    Phase phase = Phase::anti_phase;    // delay arc
    bool held_high = false;             // glitch arc; its aggressors push against the held level
    std::string name() const;           // clk_icg rise/anti_phase, clk_icg glitch/held_low
};

// Kit and timing figures of one corner that a fitted arc reads, copied in so that the arc needs neither
// the deck context nor the bench once it is fitted
struct ArcFigures {
    kit::LibertyHeader thresholds;
    std::string corner;
    double vdd = 0;
    config::Timing timing;
    double cint = 0;   // Cint L of the net's whole line

    double input_crossing(const config::Net& net, const Case& item) const;   // victim driver input
};
ArcFigures arc_figures(const bench::DeckContext& context, const config::Net& net);

// What the bench's crossing rules read off a receiver waveform
struct Prediction {
    bool double_edge = false;
    int crossings = 0;
    double delay = 0, slew = 0;   // unset on a double edge
};

// Receiver figures of a waveform sampled on time (relative to the victim input crossing) by the bench's
// rules: first crossing for an in-phase arc, last otherwise, a double edge on a clock or reset pin. Error
// when the waveform never crosses the threshold or a slew level.
Prediction read_receiver(const std::vector<double>& time, const std::vector<double>& value,
                         const ArcFigures& figures, const config::Net& net, Edge edge, bool first, double t_from,
                         const std::string& label);

// One training run with its waveforms
struct TrainingRun {
    Case item;
    Measured measured;
    spice::Waveform wave;
};

// Column of a run as a trace from the time from on (both absolute), its times taken from origin and its
// values as (v - offset) scale, resampled at step for constant-time lookup
Trace run_trace(const TrainingRun& run, const std::string& name, double origin, double from, double step,
                double offset = 0, double scale = 1);

// A model's skew window from its quiet and aggressor timing, started no earlier than the first skew whose
// aggressor ramps start after the settling interval; Error naming the arc when nothing is left
Window clamped_window(const ArcFigures& figures, const ArcKey& key, double slew, double ratio, Window window);

// Quiet delay of an arc's own model at rising slews
struct QuietTable {
    std::vector<double> slews, delays;
};

// Grounded k = 0 and k = 2 delays at one or more training slews of one ratio. The grounded delay is a
// straight line in (k - 1) ratio, so S and d_g(0) follow at every ratio. Between training slews the
// delays are linear in slew. From a single slew they move with the quiet delay's own change from that
// slew, read from the quiet table (its own value at a listed slew, linear between), and S is taken as
// the same at every slew.
class GroundedLine {
public:
    GroundedLine() = default;
    // runs hold k = 0 and k = 2 at every slew; Error naming the missing one, a double edge, or a single
    // slew without a quiet table of two or more rising slews around it
    GroundedLine(const std::vector<const TrainingRun*>& runs, double cint, const std::string& label,
                 QuietTable quiet = {});
    // k = 0 and k = 2 delays already known at two or more rising slews of one ratio; Error otherwise
    static GroundedLine from_delays(std::vector<double> slews, std::vector<double> k0, std::vector<double> k2,
                                    double ratio, double cint, const std::string& label);
    double sensitivity(double slew) const;                  // s/F
    double delay_k0(double slew, double ratio) const;
    double delay_k1(double slew) const;

private:
    std::vector<double> slews_, k0_, k2_;
    double ratio_ = 0, cint_ = 0;
    std::string label_;
    QuietTable quiet_;
    double linear(const std::vector<double>& values, double slew) const;
    double quiet_delay(double slew) const;
};

// Switch factor and dCc/Cc of an extreme delay at a slew and ratio
struct Factor {
    double skew = 0, delay = 0;
    double k = 0, dcc = 0;
};

// Common face of the two bases for a delay arc
class DelayModel {
public:
    virtual ~DelayModel() = default;
    virtual Prediction quiet(double slew, double ratio) const = 0;
    virtual Prediction coupled(double slew, double ratio, double skew) const = 0;
    virtual Window window(double slew, double ratio) const = 0;
    virtual const GroundedLine& grounded() const = 0;
    virtual int runs() const = 0;
    virtual double cpu_units() const { return -1; }   // training CPU in bench-run units, -1 when not counted
    virtual std::string notes() const { return {}; }

    // Largest (anti-phase) or smallest (in-phase) delay over the model's window at a step of step
    // seconds, outside any double edge; Error when every point is a double edge
    Factor extreme(double slew, double ratio, double cint, bool worst, double step) const;
};

class GlitchModel {
public:
    virtual ~GlitchModel() = default;
    virtual double peak(bool far_end, double slew, double ratio, double skew) const = 0;   // signed, volts
    virtual int runs() const = 0;
    virtual double cpu_units() const { return -1; }
    virtual std::string notes() const { return {}; }
};

}  // namespace kaptra::surrogate
