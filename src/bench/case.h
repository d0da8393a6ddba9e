#pragma once

#include <string>

#include "config/config.h"
#include "spice/measure.h"

namespace kaptra::bench {

using spice::Edge;

enum class Phase { in_phase, anti_phase };
enum class CaseKind { quiet, coupled, grounded, glitch };

const char* phase_name(Phase phase);
const char* kind_name(CaseKind kind);

struct Case {
    CaseKind kind = CaseKind::quiet;
    Edge edge = Edge::rise;           // victim edge; for a glitch, the edge the victim starts from
    Phase phase = Phase::anti_phase;  // coupled, and the held level of a quiet case
    double slew = 0;                  // victim input slew; for a glitch, the aggressors' input slew
    double ratio = 0;                 // Cc / Cint
    double skew = 0;                  // aggressor input crossing minus victim input crossing; glitch: b minus a
    double k = 1;                     // grounded factor
    bool held_high = false;           // glitch: victim level
    bool aggressors_rise = true;      // glitch: aggressor edge
    double tstop = 0;

    // Aggressors held at the level they start from in the coupled case of the same phase
    static Case quiet(Edge edge, Phase phase, double slew, double ratio, double tstop);
    static Case coupled(Edge edge, Phase phase, double slew, double ratio, double skew, double tstop);
    static Case grounded(Edge edge, double slew, double ratio, double k, double tstop);
    static Case glitch(bool held_high, bool aggressors_rise, double slew, double ratio, double skew, double tstop);

    // Victim held at its start level while both aggressors make the move of the phase at zero skew
    static Case aggressors_only(Edge edge, Phase phase, double slew, double ratio, double tstop);

    std::string label() const;
};

// Victim level before the measured edge, or its held level in a glitch case
bool victim_starts_high(const Case& item);

// Direction of the aggressors in a coupled or quiet case, and the set one of a glitch
bool aggressors_rise(const Case& item);

// Input edge of the victim driver for a victim edge
Edge driver_input_edge(const config::Net& net, Edge victim_edge);

}  // namespace kaptra::bench
