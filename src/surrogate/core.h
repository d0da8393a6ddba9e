#pragma once

#include <map>
#include <memory>
#include <string>
#include <tuple>
#include <vector>

#include "bench/bench.h"
#include "surrogate/driver_table.h"
#include "surrogate/model.h"
#include "surrogate/receiver_stage.h"

namespace kaptra::surrogate {

// What the driver basis of one net at one corner is solved from: the driver tables of every training
// slew, the receivers' first stages and the bench's wire, with the characterisation's cost
struct CoreTables {
    std::vector<DriverSet> drivers;   // rising training slews
    ReceiverSet receivers;
    int segments = 0;
    double resistance = 0;            // whole line, ohms
    double cint = 0;                  // Cint L, farads
    int runs = 0;                     // characterisation runs
    double cpu_seconds = 0;           // of those runs, each at the CPU of the ngspice run that made it
    bool cpu_known = true;            // false when a cache entry did not record its run's CPU
    double unit_cpu_seconds = 0;      // one coupled bench run of the net, run afresh in the same step
};

// Runs the characterisation decks of a net at the bench's corner (one driver run per training slew, the
// receivers' ramp run and their DC run) and one uncached quiet bench run as the unit of CPU. Error naming
// the deck of a failed run, a missing column or a table that cannot be built.
CoreTables characterise(bench::Bench& bench, const config::Net& net, const config::Core& settings);

// The core as a model of one arc: each point is a solve of the three lines with the arc's driver tables
// and receiver stages, read by the bench's own measurement. A fitted arc holds its tables through shared
// ownership of values, so a copy outlives the bench, the configuration and the runs it came from.
class CoreModel {
public:
    CoreModel(const ArcKey& key, const bench::DeckContext& context, std::shared_ptr<const CoreTables> tables,
              const config::Core& settings);

    // Figures of one case as the bench measures them. Error naming the arc and the point when the solve
    // fails, a node leaves its table, or the measurement finds no crossing.
    bench::Measured evaluate(const Case& item) const;

    // Waveforms of one case on the solver's grid with the bench's probe names
    spice::Waveform waveform(const Case& item) const;

    const ArcKey& key() const { return key_; }
    const CoreTables& tables() const { return *tables_; }
    const ArcFigures& figures() const { return figures_; }

    // The quiet case of an edge and phase, kept after its first solve
    const bench::Measured& quiet_run(Edge edge, Phase phase, double slew, double ratio) const;
    // Stop of a coupled case as the bench sets it, from the core's own quiet run
    double coupled_stop(const Case& item) const;

private:
    struct Drivers;
    ArcKey key_;
    ArcFigures figures_;
    std::string corner_;
    std::shared_ptr<const CoreTables> tables_;
    config::Core settings_;
    double quiet_stop_ = 0;
    mutable std::map<std::tuple<int, int, double, double>, bench::Measured> quiet_runs_;
};

class CoreDelayArc : public DelayModel {
public:
    CoreDelayArc(const ArcKey& key, const bench::DeckContext& context, std::shared_ptr<const CoreTables> tables,
                 const config::Core& settings);
    Prediction quiet(double slew, double ratio) const override;
    Prediction coupled(double slew, double ratio, double skew) const override;
    Window window(double slew, double ratio) const override;
    const GroundedLine& grounded() const override { return grounded_; }
    int runs() const override { return model_.tables().runs; }
    double cpu_units() const override;
    std::string notes() const override;
    const CoreModel& model() const { return model_; }

private:
    CoreModel model_;
    GroundedLine grounded_;
};

class CoreGlitchArc : public GlitchModel {
public:
    CoreGlitchArc(const ArcKey& key, const bench::DeckContext& context, std::shared_ptr<const CoreTables> tables,
                  const config::Core& settings, double stop);
    double peak(bool far_end, double slew, double ratio, double skew) const override;
    int runs() const override { return model_.tables().runs; }
    double cpu_units() const override;
    std::string notes() const override;

private:
    CoreModel model_;
    double stop_ = 0;
};

// Characterisation CPU over the unit run's, -1 when a run's CPU is not known
double cpu_units(const CoreTables& tables);

// Prediction of a measured run
Prediction prediction_of(const bench::Measured& measured);

}  // namespace kaptra::surrogate
