#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "bench/case.h"
#include "config/config.h"
#include "kit/context.h"

namespace kaptra::bench {

// The coupled-net template with its own settings, over the kit context of one corner
struct DeckContext {
    kit::Context kit;
    config::Timing timing;
    config::Aggressor aggressor;
    std::string deck_template;
};

// Points of a PWL source
struct Pwl {
    std::vector<std::pair<double, double>> points;
    void add(double time, double value) { points.emplace_back(time, value); }
    // ramp from the current level to value, starting at start over ramp seconds; Error unless it starts
    // after the last point
    void ramp(double start, double ramp_time, double value);
    std::string text() const;
};

// Template with every {{key}} replaced; Error naming a placeholder left without a value
std::string fill(std::string text, const std::map<std::string, std::string>& values);

// Instance line x<name> of a cell with ports bound by name. Unnamed ports go to their own node
// <name>_<port>, VSS to 0 and VDD to vdd. Error for a cell or pin that the context does not have.
std::string instance(const DeckContext& context, const std::string& name, const std::string& cell_name,
                     const std::map<std::string, std::string>& nodes);

// Tied pins on vdd or 0
std::map<std::string, std::string> tie_nodes(const std::map<std::string, int>& ties);

// ".options" additions and the .tran suffix of a net's decks: itl1=1000 for a deck that starts at the
// operating point, uic for every other
std::string operating_point_options(const config::Net& net);
std::string uic_option(const config::Net& net);

// Reads decks/coupled_net.sp under the configuration's root
DeckContext coupled_net_context(const config::Config& config, kit::Context kit);

// Time at which the victim driver input crosses its input threshold on the measured edge
double victim_input_crossing(const DeckContext& context, const config::Net& net, const Case& item);
double victim_input_crossing(const kit::LibertyHeader& thresholds, const config::Timing& timing,
                             const config::Net& net, const Case& item);

// Full ramp time of an input of the given Liberty slew
double ramp_time(const kit::LibertyHeader& thresholds, Edge edge, double slew);

// Decks of a transparent latch driver start at ngspice's operating point, with no settling pulse on its
// input, and every other deck starts with uic
bool starts_at_operating_point(const config::Net& net);

// PWL texts of the victim driver's input and data sources: the settling pulse, the flop data change and
// the measured edge, or a held input for a glitch
struct DriverStimulus {
    std::string input, data;
};
DriverStimulus driver_stimulus(const DeckContext& context, const config::Net& net, const Case& item);

// Instance line of the victim driver on vin and vdata with its output on output_node and its ties held
std::string driver_instance(const DeckContext& context, const config::Net& net, const std::string& output_node);

// Source of the receivers' pulsed pins held at level (0 or 1): away from it and back while the net settles
std::string receiver_pulse_source(const config::Timing& timing, double vdd, int level);

// Deck text. Error for a grounded case whose node capacitance is not positive (callers check first and
// list such points) and for a cell or pin that the netlist does not have.
std::string write_deck(const DeckContext& context, const config::Net& net, const Case& item);

// Reads decks/lumped_load.sp: the victim driver alone with one capacitor on its output
DeckContext lumped_load_context(const config::Config& config, kit::Context kit);

// Lumped-load deck of a quiet case's driver stimulus with load farads on the driver output (node out)
std::string write_lumped_deck(const DeckContext& context, const config::Net& net, const Case& item, double load);

// Node names of the probes
struct Probes {
    std::string victim_input = "v(vin)", victim_data = "v(vdata)";
    std::string aggressor_a_input = "v(ina)", aggressor_b_input = "v(inb)";
    std::string near, middle, far, aggressor_middle;
};
Probes probes(const config::Net& net);

}  // namespace kaptra::bench
