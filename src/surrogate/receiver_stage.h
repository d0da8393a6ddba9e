#pragma once

#include <map>
#include <string>
#include <vector>

#include "bench/deck.h"
#include "config/config.h"
#include "kit/cell_graph.h"
#include "spice/spice.h"
#include "surrogate/line_solver.h"

namespace kaptra::surrogate {

// One channel-connected group of a receiver pin's first stage: the static current of its own
// transistors into its stage node, I(Vpin, Vstage), cubic in both, with the pin, Miller and stage
// capacitances fitted on the pin ramps. count copies are lumped on the far node.
//
// The table is a bicubic Hermite patch per cell, with node slopes and cross slopes from three-point
// differences, so its derivatives are those of the same interpolant. Cp(p) is linear between its knots,
// which span the ramped range (0 to the supply), and holds its end values beyond them. Where a pin drives
// several groups, the pin's Cp is fitted once and carried by the first group, and the others carry zero.
struct StageTable : public ReceiverGroup {
    std::string cell, pin, output;   // output: the group's stage net
    int copies = 1;
    std::vector<double> pin_levels, stage_levels;   // rising volts
    std::vector<std::vector<double>> table;         // [pin][stage], amperes into the stage node
    std::vector<double> cp_volts, cp_farads;        // Cp(p), linear between points
    double cm = 0, cn = 0;

    int count() const override { return copies; }
    double current(double pin, double stage) const override;            // Error outside the levels
    double current_by_pin(double pin, double stage) const override;
    double current_by_stage(double pin, double stage) const override;
    double pin_capacitance(double pin) const override;
    double miller_capacitance() const override { return cm; }
    double stage_capacitance() const override { return cn; }
    std::string label() const;   // "CELL PIN group to OUTPUT"
};

// Every group of every receiver pin of a net, each receiver's count applied
struct ReceiverSet {
    std::vector<StageTable> groups;
    double cpu_seconds = -1;   // of the two characterisation runs together, -1 when not known
};

// Contexts whose template is decks/receiver_stage.sp (the pin ramps) or decks/receiver_dc.sp (the DC
// sweep) under the configuration's root
bench::DeckContext receiver_ramp_context(const config::Config& config, kit::Context kit);
bench::DeckContext receiver_dc_context(const config::Config& config, kit::Context kit);

// A side input may move by at most this fraction of the supply through the measured edge, and differ by
// at most this much between the rising and falling copies' settled states
constexpr double side_input_limit = 0.1;

// Knots of Cp(p), evenly spread from 0 to the supply
constexpr int cp_knots = 4;

// Transient deck of the net's receiver cells: per receiver, copies with every net of the cell brought out
// as a port, settled as in the coupled bench and then given pin ramps at each of settings.pin_slews, both
// ways; the pin source currents are written with the ports. The cells are read from the .include file of
// the context's setup that defines them.
std::string write_receiver_ramp_deck(const bench::DeckContext& context, const config::Net& net,
                                     const config::ReceiverCharacterisation& settings);

// Groups of each receiver pin from the ramp run's settled levels. Error naming the cell and pin when a
// pin has no group, when the measured edge moves a side input of a group by more than a tenth of the
// supply, when a side input's settled level differs by as much between the rising and falling copies, or
// when the rising and falling copies' levels give different groups.
struct FoundStages {
    struct Receiver {
        std::string cell, pin;
        int count = 1;
        kit::CellGraph graph;
        std::vector<kit::StageGroup> groups;
        std::map<std::string, double> levels;   // settled level of every net in the first rising copy
    };
    std::vector<Receiver> receivers;
};
FoundStages find_stages(const spice::Waveform& ramp_run, const bench::DeckContext& context, const config::Net& net,
                        const config::ReceiverCharacterisation& settings);

// Levels of the DC sweep of pin and stage, both ends included; Error unless the step divides the span
std::vector<double> sweep_levels(const config::ReceiverCharacterisation& settings);

// DC deck of every found group's own transistors, side inputs at their settled levels, pin and stage
// swept over the levels. Every group's pin is on one swept node, and every stage node is driven from one
// swept source through a controlled copy and its own 0 V meter, because .dc sweeps two sources only.
std::string write_receiver_dc_deck(const bench::DeckContext& context, const config::Net& net, const FoundStages& found,
                                   const config::ReceiverCharacterisation& settings);

// Stage tables of every found group, in the order of the receivers and their groups, from the DC run's
// wrdata text (capacitances left at zero). Error naming the group and the point when a point of the grid
// is missing, out of order, short or not a finite number, or a column is missing.
std::vector<StageTable> read_stage_tables(const std::string& dc_output, const FoundStages& found,
                                          const config::ReceiverCharacterisation& settings);

// One pin ramp of a receiver copy from the edge to the end of the run: the pin voltage, the current into
// the pin and every group's stage node
struct PinRamp {
    double slew = 0;
    bench::Edge edge = bench::Edge::rise;
    std::vector<double> time, pin, pin_current;
    std::vector<std::vector<double>> stages;   // [group][sample]
};
std::vector<PinRamp> pin_ramps(const spice::Waveform& ramp_run, const config::Net& net, const FoundStages& found,
                               size_t receiver, const bench::DeckContext& context,
                               const config::ReceiverCharacterisation& settings);

// Cp, Cm and Cn of one pin's groups (tables filled) by least squares on the ramps, each equation
// integrated over every step of the run:
//
//     stage: Cn dn + Cm d(n - p) = I(p, n) dt
//     pin:   Ipin dt = sum over groups (Cp(p) dp + Cm d(p - n))
//
// with Cp on cp_knots knots from 0 to vdd. Error naming the group when the fit is short of full rank or
// a fitted capacitance is not positive.
void fit_capacitances(std::vector<StageTable>& groups, const std::vector<PinRamp>& ramps, double vdd);

// Tables from the DC run, and Cp, Cm and Cn fitted by least squares on the ramp run. Error naming the
// group on a missing or garbled column, a table short of its sweep, or a fit without full rank.
ReceiverSet build_receivers(const spice::Waveform& ramp_run, const std::string& dc_output, const FoundStages& found,
                            const bench::DeckContext& context, const config::Net& net,
                            const config::ReceiverCharacterisation& settings);

}  // namespace kaptra::surrogate
