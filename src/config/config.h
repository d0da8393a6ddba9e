#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace kaptra::config {

namespace fs = std::filesystem;

struct Corner {
    std::string name;     // tt
    std::string process;  // TT, as in the kit's file names
    double vdd = 0;
    double temp = 0;
};

struct Kit {
    std::string name;     // folder of the kit, substituted for {kit}
    std::string flavour;  // R, L or SL, substituted for {flavour}; every cell name ends in _ and the flavour
    std::string root;     // the kit's own folder
    std::string netlist, osdi, models, liberty, tech_lef;  // patterns with $PDK_ROOT, $FLOW_HOME, {PROCESS}
    std::vector<std::string> liberty_tables;               // NLDM libraries of the driver cells, same patterns
    std::string wire_source;                               // set_layer_rc or tech_lef
    std::string set_layer_rc;
    std::vector<Corner> corners;
    const Corner& corner(const std::string& name) const;
};

// gate: output follows input. flop and flop_fall: the rising or falling clock edge launches data.
// latch: held transparent through its enable pin, and the measured edge starts at its data input.
struct Driver {
    std::string cell;
    std::string kind;
    std::string input;    // driven by the ramp
    std::string data;     // flop kinds only
    std::string enable;   // latch only, held at its transparent level by ties
    std::string output;
    bool inverting = false;
    std::map<std::string, int> ties;  // 1 = VDD, 0 = VSS
    bool flop() const { return kind == "flop" || kind == "flop_fall"; }
};

struct Receiver {
    std::string cell;
    std::string pin;
    int count = 1;
    std::map<std::string, int> ties;
    std::map<std::string, int> pulses;  // pulsed once away from this level while settling, then held at it
};

struct Net {
    std::string name;
    std::string net_class;  // clock, data, reset
    std::string layer;
    double length_um = 0;
    int segments = 0;
    Driver driver;
    std::vector<Receiver> receivers;
    bool edge_sensitive() const { return net_class == "clock" || net_class == "reset"; }
};

struct Aggressor {
    std::string cell, input, output;
};

// Settling events in the order they happen, each after the ramp of the one before
struct Timing {
    double settle_ramp = 0;
    double pulse_start = 0, pulse_end = 0;                    // driver input pulse away from its start level
    double data_change = 0;                                   // flop data moves to its launched level
    double receiver_pulse_start = 0, receiver_pulse_end = 0;  // receivers' pulsed pins
    double edge_start = 0;
    double quiet_after = 0, settle_after_factor = 0, margin = 0, step = 0, max_step = 0;
    double driver_settled() const { return data_change + settle_ramp; }  // the victim net at its start level
    double settled() const { return receiver_pulse_end + settle_ramp; }     // every storage cell set
};

// The direct sweep of the surrogate study: every arc over the whole axes grid, and at the listed slew and
// ratio pairs a searched extreme and a finer skew step across each edge
struct Sweep {
    std::vector<std::string> nets, corners;
    std::vector<double> pair_slews, pair_ratios;
    double edge_step = 0;
    // Nets swept at their own pairs only, each pair with its references, grid, extremes and edge steps
    std::vector<std::string> reduced_nets;
    std::vector<double> reduced_slews, reduced_ratios;
    bool reduced(const std::string& net) const;
};

struct Bench {
    std::vector<double> slews, ratios;
    int skews = 0;
    double report_slew = 0, report_ratio = 0;
    double check_slew = 0, check_ratio = 0;
    int check_skews = 0;
    std::vector<std::string> check_nets;  // the fixed sample that signoff's bench sweeps
    double kit_tables_slew = 0;
    std::vector<double> glitch_skews;
    int search_coarse = 0, search_bisection = 0, search_growth = 0;
    Timing timing;
    int workers = 2;
    double segments_limit = 0;
    std::vector<int> segments_counts;
    Sweep sweep;
};

struct Config {
    fs::path root;  // repository root; decks/ lives there
    Kit kit;
    Aggressor aggressor;
    std::vector<Net> nets;
    Bench bench;
    const Net& net(const std::string& name) const;
    std::vector<std::string> cells() const;  // every cell the nets use, once, in order of first use
    Config sample() const;                   // the same configuration with only the check's nets
};

// Runs of the surrogate's candidate bases, per arc, from config/surrogate.toml. Slews in seconds. Each
// listed run is one table of the file, so its slew, ratio and skew stay together.
struct PlacedRun {
    double slew = 0, ratio = 0;
    std::string skew;   // extreme (of the uncorrected model), start, middle or end of the model's window
};
struct SkewedRun {
    double slew = 0, ratio = 0, skew = 0;
};
struct SlewRatio {
    double slew = 0, ratio = 0;
};
struct WaveformBasis {
    double reference_ratio = 0;                    // quiet, noise and grounded runs
    std::vector<double> quiet_slews, noise_slews, grounded_slews;
    std::vector<PlacedRun> corrections;
};
struct WaveformGlitch {
    double noise_ratio = 0;
    std::vector<double> noise_slews;
    std::vector<SkewedRun> corrections;
};
struct ScalarBasis {
    double reference_ratio = 0;                    // quiet and grounded runs
    std::vector<double> quiet_slews, grounded_slews;
    double centre_slew = 0, centre_ratio = 0;      // aggressors-only run and three coupled skews
    std::vector<SlewRatio> corners;                // one coupled run each, just before the edge
    double edge_offset = 0;                        // coupled skews this far either side of the edge
};
struct ScalarGlitch {
    std::vector<SkewedRun> runs;
};
// Driver basis: characterisation runs of the driver cells and the receivers' first stages. Times in seconds.
struct DriverCharacterisation {
    std::vector<double> slews;           // training slews, one run each
    double level_low = 0, level_high = 0;
    int levels = 0;                      // held output levels, evenly spaced, both ends included
    double table_start = 0;              // deck time of a table's first row, after the driver has settled
    double stop_after_edge = 0;          // the run ends this long after the measured edge's ramp starts
    double step = 0, max_step = 0;       // .tran
    double table_step = 0;               // step of the current tables
    double ramp_time = 0;                // output ramp of the capacitance copies, each way
    double ramp_after_edge = 0;          // the after-edge ramp starts this long after the edge's ramp
};
struct ReceiverCharacterisation {
    std::vector<double> pin_slews;       // pin ramps of the fitted capacitances
    double level_low = 0, level_high = 0, level_step = 0;   // DC sweep of pin and stage, volts
    double stop_after_edge = 0;
    double step = 0, max_step = 0;
};
struct Core {
    DriverCharacterisation driver;
    ReceiverCharacterisation receiver;
    double solver_step = 0;
    double grounded_ratio = 0;           // ratio of the solved grounded line
    int newton_limit = 0;
    double newton_tolerance = 0;         // volts
};

struct Surrogate {
    int runs_per_arc = 0;
    double time_step = 0;      // sample step of a modelled waveform
    double skew_step = 0;      // step of the modelled extreme and edge over skew
    WaveformBasis waveform;
    WaveformGlitch waveform_glitch;
    ScalarBasis scalar;
    ScalarGlitch scalar_glitch;
    Core core;
};

// Reads config/surrogate.toml under root, with the same errors as load()
Surrogate load_surrogate(const fs::path& root);

// Reads config/kit.toml, config/nets.toml and config/bench.toml under root. {kit} and {flavour} are
// substituted in the kit's path patterns; $PDK_ROOT, $FLOW_HOME and {PROCESS} are left for the kit reader.
// A missing file, a missing, unknown or out-of-range key and a value of the wrong type are Errors naming
// the file, line and column where toml++ knows them, and the key. Times in the files are in ps.
Config load(const fs::path& root);

}  // namespace kaptra::config
