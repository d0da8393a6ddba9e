#pragma once

#include <deque>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "bench/bench.h"
#include "surrogate/model.h"

namespace kaptra::surrogate {

// Error naming the arc when it uses more runs than the limit
void check_budget(int runs, int limit, const std::string& arc);

// Stop time of a coupled run as the bench sets it from the quiet run of its slew, with settle the quiet
// receiver's settling time after the victim input crossing
double coupled_stop(bench::Bench& bench, const config::Net& net, const Case& item, double settle);

// A run asked for from a training pool, with the case it was asked for
struct RunHandle {
    size_t index = 0;
    Case item;
};

// Training runs of one net at one corner, each case once by its exact values. A case asked for by
// several arcs runs once and counts for each of them.
class TrainingPool {
public:
    TrainingPool(bench::Bench& bench, const config::Net& net) : bench_(bench), net_(net) {}

    // The run of item, asked for by arc
    RunHandle want(const std::string& arc, const Case& item);
    // Runs every case asked for and not yet run, in one batch
    void run();

    // Error when the run has not run or is not the handle's case, naming both cases
    const TrainingRun& at(const RunHandle& handle) const;
    int count(const std::string& arc) const;
    std::vector<const TrainingRun*> runs_of(const std::string& arc) const;
    bench::Bench& bench() { return bench_; }
    const config::Net& net() const { return net_; }

private:
    using Key = std::tuple<int, int, int, double, double, double, double, bool, bool, double>;
    static Key key_of(const Case& item);

    bench::Bench& bench_;
    const config::Net& net_;
    std::deque<TrainingRun> runs_;
    std::vector<bool> done_;
    std::map<Key, size_t> index_;
    std::map<std::string, std::vector<size_t>> arcs_;     // runs of each arc, each once
};

}  // namespace kaptra::surrogate
