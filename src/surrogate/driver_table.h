#pragma once

#include <string>
#include <vector>

#include "bench/deck.h"
#include "config/config.h"
#include "spice/spice.h"
#include "surrogate/line_solver.h"

namespace kaptra::surrogate {

// Capacitance of a driver output against its voltage, from an output ramp with the input held. Levels
// outside the rails where the ramps read no positive capacitance hold the nearest positive reading.
struct CapacitanceCurve {
    std::vector<double> volts, farads;
    double at(double v) const;   // linear between points; Error outside them
};

// Output current of one driver copy at one input slew, its output held at each level in turn:
// I(t, Vo) into the output node, cubic in Vo and linear in t. Before the table's first time the first
// row holds, after its last time the last row, because the characterisation starts after the settling
// interval and ends with the output settled. The output capacitance is the ramp capacitance before the
// edge, blended toward the one after it by the progress of the output stage's gate node (0 to 1).
struct DriverTable {
    std::string cell;
    bench::Edge output_edge = bench::Edge::rise;   // direction of the output at the table's edge
    double slew = 0;                                // input slew, seconds
    double input_crossing = 0;                      // input threshold crossing, deck time
    std::vector<double> levels;                     // rising volts
    std::vector<double> time;                       // rising deck times, step apart
    std::vector<std::vector<double>> current;       // [time][level], amperes into the node
    std::vector<double> progress;                   // [time]
    CapacitanceCurve before, after;

    // Error naming the cell when volts lies outside the levels
    double current_at(double t, double volts) const;
    double conductance_at(double t, double volts) const;
    double capacitance_at(double t, double volts) const;
    double progress_at(double t) const;
};

// The tables of one training slew: the victim driver at both output edges, the aggressor (BUFx4f) at both
struct DriverSet {
    double slew = 0;
    DriverTable victim_rise, victim_fall, aggressor_rise, aggressor_fall;
    double cpu_seconds = -1;   // of the characterisation run, -1 when not known
};

// A table seen through time as a line driver: shifted by shift (a table time of t - shift at deck time t)
// or held at one table time (a driver that stays at the level it starts from)
class TableDriver : public LineDriver {
public:
    static TableDriver shifted(const DriverTable& table, double shift);
    static TableDriver held(const DriverTable& table, double at);
    double current(double time, double volts) const override;
    double conductance(double time, double volts) const override;
    double capacitance(double time, double volts) const override;

private:
    const DriverTable* table_ = nullptr;
    double shift_ = 0;
    bool held_ = false;
    double at_ = 0;
};

// Two tables of the same copy at the training slews around a slew, blended at weight w with their time
// axes aligned at the input crossing, which the blend puts at crossing (deck time), shifted further by
// shift
class BlendedDriver : public LineDriver {
public:
    BlendedDriver(const DriverTable& low, const DriverTable& high, double w, double crossing, double shift);
    double current(double time, double volts) const override;
    double conductance(double time, double volts) const override;
    double capacitance(double time, double volts) const override;

private:
    const DriverTable* low_;
    const DriverTable* high_;
    double w_, low_shift_, high_shift_;
};

// The coupled-net context with decks/driver_current.sp as its template
bench::DeckContext driver_current_context(const config::Config& config, kit::Context kit);

// decks/driver_current.sp for one training slew of a net. The context's setup must include the prepared
// cells, because the output stage gate is brought out of a copy of each cell.
std::string write_driver_deck(const bench::DeckContext& context, const config::Net& net,
                              const config::DriverCharacterisation& settings, double slew);

// The tables of a finished run of that deck, from the table start to the stop at the table step. Error
// naming the net, corner and slew for a column that is missing, not finite or cut short, a gate node
// that does not swing by half the supply and a capacitance that is not positive. cpu_seconds stays -1,
// because the waveform does not carry it.
DriverSet read_driver_run(const spice::Waveform& wave, const bench::DeckContext& context, const config::Net& net,
                          const config::DriverCharacterisation& settings, double slew);

}  // namespace kaptra::surrogate
