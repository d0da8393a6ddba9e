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
};

// Every group of every receiver pin of a net, each receiver's count applied
struct ReceiverSet {
    std::vector<StageTable> groups;
    double cpu_seconds = -1;   // of the two characterisation runs together, -1 when not known
};

// Transient deck of the net's receiver cells: per receiver, copies with every net of the cell brought out
// as a port, settled as in the coupled bench and then given pin ramps at each of settings.pin_slews, both
// ways; the pin source currents are written with the ports
std::string write_receiver_ramp_deck(const bench::DeckContext& context, const config::Net& net,
                                     const config::ReceiverCharacterisation& settings);

// Groups of each receiver pin from the ramp run's settled levels. Error naming the cell and pin when a
// pin has no group, or when the measured edge moves a side input of a group by more than a tenth of the
// supply.
struct FoundStages {
    struct Receiver {
        std::string cell, pin;
        int count = 1;
        kit::CellGraph graph;
        std::vector<kit::StageGroup> groups;
        std::map<std::string, double> levels;   // settled level of every net
    };
    std::vector<Receiver> receivers;
};
FoundStages find_stages(const spice::Waveform& ramp_run, const bench::DeckContext& context, const config::Net& net,
                        const config::ReceiverCharacterisation& settings);

// DC deck of every found group's own transistors, side inputs at their settled levels, pin and stage
// swept over the levels
std::string write_receiver_dc_deck(const bench::DeckContext& context, const config::Net& net, const FoundStages& found,
                                   const config::ReceiverCharacterisation& settings);

// Tables from the DC run, and Cp, Cm and Cn fitted by least squares on the ramp run. Error naming the
// group on a missing or garbled column, a table short of its sweep, or a fit without full rank.
ReceiverSet build_receivers(const spice::Waveform& ramp_run, const std::string& dc_output, const FoundStages& found,
                            const bench::DeckContext& context, const config::Net& net,
                            const config::ReceiverCharacterisation& settings);

}  // namespace kaptra::surrogate
