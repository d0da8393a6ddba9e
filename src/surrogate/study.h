#pragma once

#include <memory>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "bench/sweep_file.h"
#include "config/config.h"
#include "surrogate/model.h"

namespace kaptra::surrogate {

// Model against the direct searched extreme at one sweep pair
struct FactorScore {
    double slew = 0, ratio = 0;
    Factor direct, model;
    double delay_ratio = 0;   // |model - direct| extreme delay over max(5% of the direct delay change, 2 ps)
    bool no_direct = false;   // every direct run at the pair is a double edge, so there is no extreme
};

// An edge at one sweep pair: where the receiver's state changes between skew neighbours. Direct and model
// edges are paired one to one on equal from and to states, so an edge may have only one side.
struct EdgeScore {
    double slew = 0, ratio = 0;
    int from = 0, to = 0;        // states either side in skew order: the crossing count, -1 for a double edge
    bool has_direct = false;
    double direct = 0;           // skew, halfway between the neighbours
    double resolution = 0;       // half their distance
    bool has_model = false;      // without a direct edge, a miss
    double model = 0;
    bool no_reading = false;     // the model gave no figure somewhere on the scan, so its edges are unknown
};

// Worst point of an error list
struct Worst {
    bool found = false;
    double value = 0;         // ratio to the bound, or mV
    double error = 0;         // ps or mV
    double slew = 0, ratio = 0, skew = 0;
};

// One compared point of a delay arc, changes in seconds
struct PointRecord {
    double slew = 0, ratio = 0, skew = 0;
    std::string set;
    bool direct_double = false, model_double = false, no_reading = false;
    int direct_crossings = 0, model_crossings = 0;
    double direct_delay = 0, model_delay = 0, direct_slew = 0, model_slew = 0;
};

struct DelayScore {
    std::string basis, corner, net, arc, arc_class;   // arc_class: clock rise anti_phase
    int runs = 0;
    double cpu_units = -1;       // training CPU in bench-run units, where the basis counts it
    int points = 0;              // coupled runs of the sweep compared
    int misses = 0;              // points over the bound, in another state or without a reading, and extra edges
    int state_mismatches = 0;    // points where the model's state differs from the direct one
    int no_reading = 0;          // the model gave no figure (an Error at that point)
    int extra_edges = 0;         // model edges without a direct one
    std::vector<double> delay_ratios, slew_ratios;   // points with a delay in both
    std::vector<double> delay_errors;                // signed, model minus direct, seconds
    Worst worst_delay, worst_slew;
    std::vector<EdgeScore> edges;
    std::vector<FactorScore> factors;
    std::vector<PointRecord> records;
    std::string notes;
};

struct GlitchScore {
    std::string basis, corner, net, arc;
    int runs = 0;
    double cpu_units = -1;
    std::vector<double> near_errors, far_errors;   // |model - direct| in volts, one per glitch run
    Worst worst_near, worst_far;
    std::string notes;
};

struct NetStudy {
    std::vector<DelayScore> delays;
    std::vector<GlitchScore> glitches;
    int runs = 0;   // training runs simulated or taken from the cache for both bases
};

// One basis of one delay arc against every coupled row of the arc in the sweep, with the edges and the
// extremes at the sweep's pairs. A model Error or a figure that is not finite counts as a miss with no
// reading. Direct and model edges at a pair are paired without crossing in skew order, only on equal from
// and to states, taking the most pairs and of those the least summed distance. Error when a
// scored row has no quiet reference, a pair has fewer than two grid or step rows or no grounded
// reference, or the grounded rows give no positive sensitivity.
DelayScore score_delay(const DelayModel& model, const ArcKey& key, const bench::SweepFile& sweep,
                       const config::Bench& bench_settings, const config::Surrogate& settings, double cint,
                       const std::string& basis);

// One basis of one glitch arc against every glitch row of its held level; Error when there is none
GlitchScore score_glitch(const GlitchModel& model, const ArcKey& key, const bench::SweepFile& sweep,
                         const std::string& basis);

// Error bound of a delay or slew change: max(5% of the direct change, 2 ps)
double change_bound(double direct_change);

struct Against {
    double ratio = 0;
    bool over = false;
};

// An error against the change_bound of the direct change, both rounded to the 0.1 fs that the sweep file
// keeps. Error when either is not finite.
Against against_bound(double error, double direct_change);

// Median of a list; Error on an empty one
double median(std::vector<double> values);

class WaveformDelayArc;
class WaveformGlitchArc;
class ScalarDelayArc;
class ScalarGlitchArc;
class CoreDelayArc;
class CoreGlitchArc;
struct CoreTables;

// The three bases of every arc of one net: the driver basis's core, and the waveform and scalar
// regressions, each fitted within the run budget
struct FittedNet {
    std::vector<ArcKey> delay_keys, glitch_keys;
    std::shared_ptr<const CoreTables> core_tables;
    std::vector<std::unique_ptr<CoreDelayArc>> core_delays;
    std::vector<std::unique_ptr<CoreGlitchArc>> core_glitches;
    std::vector<std::unique_ptr<WaveformDelayArc>> waveform_delays;
    std::vector<std::unique_ptr<WaveformGlitchArc>> waveform_glitches;
    std::vector<std::unique_ptr<ScalarDelayArc>> scalar_delays;
    std::vector<std::unique_ptr<ScalarGlitchArc>> scalar_glitches;
    FittedNet();
    ~FittedNet();
    FittedNet(FittedNet&&) noexcept;
};

// Error when an arc of any basis is over the budget
FittedNet fit_net(bench::Bench& bench, const config::Net& net, const config::Surrogate& settings);

// Both bases of every arc of the net, each fitted within the run budget from the bench's runs and scored
// against every coupled, glitch, grounded and quiet row of the sweep. Error when the sweep is of another
// net or corner, lacks a quiet or grounded reference that a scored row needs, or an arc is over budget.
NetStudy study_net(bench::Bench& bench, const config::Net& net, const bench::SweepFile& sweep,
                   const config::Surrogate& settings);

// The scores of a net already fitted, cint its line's Cint L
NetStudy score_net(const FittedNet& fitted, const bench::SweepFile& sweep, const config::Bench& bench_settings,
                   const config::Surrogate& settings, double cint);

}  // namespace kaptra::surrogate
