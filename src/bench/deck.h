#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/config.h"
#include "kit/kit.h"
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
    std::string label() const;
};

// Everything a deck needs that is not the case itself
struct DeckContext {
    config::Corner corner;
    std::string setup;   // include lines for models, temperature and cells
    std::map<std::string, kit::Subcircuit> cells;
    kit::LibertyHeader thresholds;
    std::map<std::string, kit::LayerRC> wires;   // by routing layer
    const kit::LayerRC& layer(const config::Net& net) const;
    config::Timing timing;
    config::Aggressor aggressor;
    std::string deck_template;
};

// Setup lines for our own runs and for runs under signoff's header and netlist
std::string own_setup(const std::string& models, double temp, const std::string& cells);
std::string signoff_setup(const std::string& header, const std::string& netlist);

// Time at which the victim driver input crosses its input threshold on the measured edge
double victim_input_crossing(const DeckContext& context, const config::Net& net, const Case& item);

// Input edge of the victim driver for a victim edge
Edge driver_input_edge(const config::Net& net, Edge victim_edge);

// Direction of the aggressors in a coupled or quiet case
bool aggressors_rise(const Case& item);

// Full ramp time of an input of the given Liberty slew
double ramp_time(const kit::LibertyHeader& thresholds, Edge edge, double slew);

// Deck text. Throws Error for a grounded case whose node capacitance is not positive (callers check
// first and list such points) and for a cell or pin that the netlist does not have.
std::string write_deck(const DeckContext& context, const config::Net& net, const Case& item);

// Node names of the probes
struct Probes {
    std::string victim_input = "v(vin)", victim_data = "v(vdata)";
    std::string aggressor_a_input = "v(ina)", aggressor_b_input = "v(inb)";
    std::string near, middle, far, aggressor_middle;
};
Probes probes(const config::Net& net);

}  // namespace kaptra::bench
