#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "bench/figures.h"

namespace kaptra::bench {

// One delay arc: a net's victim edge under one aggressor phase
struct ArcRecord {
    Phase phase = Phase::anti_phase;
    Measured quiet;                   // aggressors held at the level they start from
    Measured timing;                  // victim held at its start level, aggressors switching at zero skew
    Window window;
    double earliest = 0;              // first skew whose aggressor ramps start after the settling interval
    std::optional<Window> searched;   // coarse points of the extreme search, grown points included
    bool window_clamped = false;      // the start moved later to keep aggressor ramps out of the settling interval
    double window_open = 0;           // start before that move
    std::vector<Measured> sweep;      // coupled runs in the order they ran
    std::optional<Point> extreme;     // searched worst (anti-phase) or best (in-phase) delay over skew
    std::optional<Measured> grounded_at_factor;

    bool worst() const { return phase == Phase::anti_phase; }
    bool grown() const { return searched && (searched->start < window.start || searched->end > window.end); }
    std::vector<Point> delays() const;   // swept points that have a delay
    double extreme_slew() const;         // receiver slew of the swept run at the extreme; Error when none
};

// Both arcs of one victim edge, which share the grounded references
struct EdgeRecord {
    const config::Net* net = nullptr;
    Edge edge = Edge::rise;
    double slew = 0, ratio = 0;
    double cint = 0;           // whole-line Cint L
    double coupling_cap = 0;   // Cc = ratio Cint L
    ArcRecord in_phase, anti_phase;
    std::map<double, Measured> grounded;   // by factor k

    ArcRecord& arc(Phase phase) { return phase == Phase::in_phase ? in_phase : anti_phase; }
    const ArcRecord& arc(Phase phase) const { return phase == Phase::in_phase ? in_phase : anti_phase; }
    const Measured& grounded_at(double k) const;   // Error naming the net and edge when not run
    double sensitivity() const;                     // from the k = 0 and k = 2 runs
    double factor(Phase phase) const;               // switch factor at the arc's extreme
    double dcc(Phase phase) const;                  // dCc/Cc at the arc's extreme
    std::string name(Phase phase) const;            // clk_icg rise/anti_phase
};

// A glitch arc: victim held at one level while the aggressors push against it
struct GlitchRecord {
    const config::Net* net = nullptr;
    bool held_high = false;
    std::vector<Measured> sweep;

    // largest signed peak over the sweep with its skew, the first of two equally large; Error when empty
    Point largest(bool far_end) const;
    double peak() const;                 // larger of the near and far peaks, the far end winning a tie
};

// A point written as a functional failure instead of a delay
struct Failure {
    std::string net, arc, corner;
    std::string pin;   // the net's class, clock or reset
    double slew = 0, ratio = 0, skew = 0;
    int crossings = 0;
};

// Double edges of both arcs' sweeps, in-phase first, in the order run
std::vector<Failure> failures(const EdgeRecord& edge, const std::string& corner);

// Records of every edge of the nets, with quiet and timing references of both phases and grounded
// references at the given factors added to the batch
std::vector<EdgeRecord> edge_records(const Bench& bench, const std::vector<config::Net>& nets, double slew,
                                     double ratio);
void add_references(Batch& batch, const Bench& bench, EdgeRecord& edge, const std::vector<double>& factors);

// First skew of a coupled case whose aggressor ramps start after the settling interval, the victim input
// crossing at victim_input
double earliest_skew(const DeckContext& context, const Case& item, double victim_input);
double earliest_skew(const kit::LibertyHeader& thresholds, const config::Timing& timing, const Case& item,
                     double victim_input);

// Window of each arc from its quiet and timing runs, starting no earlier than the first skew whose
// aggressor ramps start after the settling interval. Error when nothing of the window is left.
void set_windows(const DeckContext& context, EdgeRecord& edge);

// count coupled runs spread evenly across the arc's window
void add_sweep(Batch& batch, const Bench& bench, const EdgeRecord& edge, ArcRecord& arc, int count);

// Glitch arcs of the nets, held low and held high, each swept over the configured aggressor skews
std::vector<GlitchRecord> glitch_records(const std::vector<config::Net>& nets);
void add_glitch_sweep(Batch& batch, const Bench& bench, GlitchRecord& glitch, double slew, double ratio);

extern const Edge edges[2];
extern const Phase phases[2];

}  // namespace kaptra::bench
