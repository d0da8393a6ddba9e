#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "bench/case.h"
#include "bench/deck.h"
#include "bench/measure.h"
#include "config/config.h"
#include "spice/spice.h"

namespace kaptra::bench {

namespace fs = std::filesystem;

// Runs coupled-net decks of one corner through the pool and measures them
class Bench {
public:
    Bench(const config::Config& config, DeckContext context, spice::Runner& runner, bool use_cache);

    std::vector<Measured> run(const config::Net& net, const std::vector<Case>& cases);
    std::vector<Measured> run(const std::vector<std::pair<const config::Net*, Case>>& batch);

    // The same, keeping each run's waveforms
    struct Output {
        Measured measured;
        spice::Waveform wave;
    };
    std::vector<Output> run_waves(const std::vector<std::pair<const config::Net*, Case>>& batch);

    const DeckContext& context() const { return context_; }
    const config::Config& config() const { return config_; }
    spice::Runner& runner() { return runner_; }
    int runs() const { return runs_; }

    // Stop times
    double quiet_stop() const;
    double coupled_stop(const Measured& quiet, const Case& item) const;

private:
    const config::Config& config_;
    DeckContext context_;
    spice::Runner& runner_;
    bool use_cache_;
    int runs_ = 0;
};

// Stop of a coupled case: past the later input crossing by the ramp and the quiet run's settling, scaled
double coupled_stop(const kit::LibertyHeader& thresholds, const config::Timing& timing, const Measured& quiet,
                    const Case& item);

// Jobs gathered from several records, run together so the pool stays busy, each result stored in the
// field that asked for it
class Batch {
public:
    void add(const config::Net& net, const Case& item, Measured& into);
    size_t size() const { return jobs_.size(); }
    void run(Bench& bench);

private:
    std::vector<std::pair<const config::Net*, Case>> jobs_;
    std::vector<Measured*> targets_;
};

// Pool settings from the configuration, with the OSDI library of the kit
spice::RunnerOptions runner_options(const config::Config& config, const fs::path& run_root, const fs::path& cache_dir);

}  // namespace kaptra::bench
