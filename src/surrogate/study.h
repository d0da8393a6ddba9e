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
};

// An edge of the direct sweep at one pair: where the receiver's crossing count changes between neighbours
struct EdgeScore {
    double slew = 0, ratio = 0;
    double direct = 0;        // skew, halfway between the neighbours
    double resolution = 0;    // half their distance
    bool found = false;       // the model has an edge on the scanned range
    double model = 0;         // the model's nearest edge
    bool double_edge = false; // a boundary of a double-edge region
};

// Worst point of an error list
struct Worst {
    double value = 0;         // ratio to the bound, or mV
    double error = 0;         // ps or mV
    double slew = 0, ratio = 0, skew = 0;
};

struct DelayScore {
    std::string basis, corner, arc, arc_class;   // arc_class: clock rise anti_phase
    int runs = 0;
    int points = 0;              // coupled runs of the sweep compared
    int misses = 0;              // over the bound, a state mismatch or no model reading
    int state_mismatches = 0;    // clock and reset arcs: model and direct disagree on a double edge
    int no_reading = 0;          // the model gave no figure (an Error at that point)
    std::vector<double> delay_ratios, slew_ratios;   // points with a delay in both
    std::vector<double> delay_errors;                // signed, model minus direct, seconds
    Worst worst_delay, worst_slew;
    std::vector<EdgeScore> edges;
    std::vector<FactorScore> factors;
    std::string notes;
};

struct GlitchScore {
    std::string basis, corner, arc;
    int runs = 0;
    std::vector<double> near_errors, far_errors;   // |model - direct| in volts, one per glitch run
    Worst worst_near, worst_far;
    std::string notes;
};

struct NetStudy {
    std::vector<DelayScore> delays;
    std::vector<GlitchScore> glitches;
    int runs = 0;   // training runs simulated or taken from the cache for both bases
};

// Error bound of a delay or slew change: max(5% of the direct change, 2 ps)
double change_bound(double direct_change);

// Median of a list; Error on an empty one
double median(std::vector<double> values);

// Both bases of every arc of the net, each fitted within the run budget from the bench's runs and scored
// against every coupled, glitch, grounded and quiet row of the sweep. Error when the sweep is of another
// net or corner, lacks a quiet or grounded reference that a scored row needs, or an arc is over budget.
NetStudy study_net(bench::Bench& bench, const config::Net& net, const bench::SweepFile& sweep,
                   const config::Surrogate& settings);

}  // namespace kaptra::surrogate
