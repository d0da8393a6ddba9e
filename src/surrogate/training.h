#pragma once

#include <deque>
#include <map>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "surrogate/model.h"

namespace kaptra::surrogate {

// Error naming the arc when it uses more runs than the limit
void check_budget(int runs, int limit, const std::string& arc);

// Stop time of a coupled run as the bench sets it from the quiet run of its slew, with settle the quiet
// receiver's settling time after the victim input crossing
double coupled_stop(bench::Bench& bench, const config::Net& net, const Case& item, double settle);

// Training runs of one net at one corner. A case asked for by several arcs runs once and counts for
// each of them.
class TrainingPool {
public:
    TrainingPool(bench::Bench& bench, const config::Net& net) : bench_(bench), net_(net) {}

    // Index of the run of item, asked for by arc
    size_t want(const std::string& arc, const Case& item);
    // Runs every case asked for and not yet run, in one batch
    void run();

    const TrainingRun& at(size_t index) const;
    int count(const std::string& arc) const;
    std::vector<const TrainingRun*> runs_of(const std::string& arc) const;
    bench::Bench& bench() { return bench_; }
    const config::Net& net() const { return net_; }

private:
    bench::Bench& bench_;
    const config::Net& net_;
    std::deque<TrainingRun> runs_;
    std::vector<bool> done_;
    std::map<std::string, size_t> index_;                 // by case label and stop time
    std::map<std::string, std::vector<size_t>> arcs_;     // runs of each arc, each once
};

}  // namespace kaptra::surrogate
