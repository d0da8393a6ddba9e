#include "surrogate/training.h"

#include <algorithm>
#include <sstream>

#include "error.h"
#include "text.h"

namespace kaptra::surrogate {

void check_budget(int runs, int limit, const std::string& arc) {
    if (runs > limit)
        throw Error(arc + ": " + std::to_string(runs) + " training runs, over the budget of " + std::to_string(limit) +
                    " per arc");
}

namespace {

// A case's label and stop time, with every value written out in full when other's would read the same
std::string described(const Case& item, const Case& other) {
    std::string text = item.label() + " tstop=" + text::number(item.tstop * 1e9) + "ns";
    if (text != other.label() + " tstop=" + text::number(other.tstop * 1e9) + "ns") return text;
    std::ostringstream exact;
    exact.precision(17);
    exact << " (slew " << item.slew << " s, ratio " << item.ratio << ", skew " << item.skew << " s, k " << item.k
          << ", tstop " << item.tstop << " s)";
    return text + exact.str();
}

}  // namespace

double coupled_stop(bench::Bench& bench, const config::Net& net, const Case& item, double settle) {
    Measured quiet;
    quiet.victim_input = bench::victim_input_crossing(bench.context(), net, item);
    quiet.far_settled = quiet.victim_input + settle;
    return bench.coupled_stop(quiet, item);
}

TrainingPool::Key TrainingPool::key_of(const Case& item) {
    return Key{static_cast<int>(item.kind), static_cast<int>(item.edge), static_cast<int>(item.phase),
               item.slew, item.ratio, item.skew, item.k, item.held_high, item.aggressors_rise, item.tstop};
}

RunHandle TrainingPool::want(const std::string& arc, const Case& item) {
    Key key = key_of(item);
    auto found = index_.find(key);
    size_t index = 0;
    if (found == index_.end()) {
        index = runs_.size();
        runs_.push_back(TrainingRun{item, {}, {}});
        done_.push_back(false);
        index_[key] = index;
    } else {
        index = found->second;
    }
    std::vector<size_t>& used = arcs_[arc];
    if (std::find(used.begin(), used.end(), index) == used.end()) used.push_back(index);
    return RunHandle{index, item};
}

void TrainingPool::run() {
    std::vector<std::pair<const config::Net*, Case>> batch;
    std::vector<size_t> targets;
    for (size_t i = 0; i < runs_.size(); ++i)
        if (!done_[i]) {
            batch.emplace_back(&net_, runs_[i].item);
            targets.push_back(i);
        }
    if (batch.empty()) return;
    std::vector<bench::Bench::Output> outputs = bench_.run_waves(batch);
    for (size_t i = 0; i < targets.size(); ++i) {
        runs_[targets[i]].measured = std::move(outputs[i].measured);
        runs_[targets[i]].wave = std::move(outputs[i].wave);
        done_[targets[i]] = true;
    }
}

const TrainingRun& TrainingPool::at(const RunHandle& handle) const {
    if (handle.index >= runs_.size())
        throw Error("training run " + std::to_string(handle.index) + " of " + net_.name + ", asked for as " +
                    described(handle.item, handle.item) + ", is not in the pool of " + std::to_string(runs_.size()));
    const TrainingRun& run = runs_[handle.index];
    if (key_of(run.item) != key_of(handle.item))
        throw Error("training run " + std::to_string(handle.index) + " of " + net_.name + " is " +
                    described(run.item, handle.item) + ", not " + described(handle.item, run.item) + " as asked");
    if (!done_[handle.index])
        throw Error("training run " + std::to_string(handle.index) + " of " + net_.name + " (" +
                    described(handle.item, handle.item) + ") has not run");
    return run;
}

int TrainingPool::count(const std::string& arc) const {
    auto found = arcs_.find(arc);
    return found == arcs_.end() ? 0 : static_cast<int>(found->second.size());
}

std::vector<const TrainingRun*> TrainingPool::runs_of(const std::string& arc) const {
    std::vector<const TrainingRun*> runs;
    auto found = arcs_.find(arc);
    if (found == arcs_.end()) return runs;
    for (size_t index : found->second) runs.push_back(&at(RunHandle{index, runs_[index].item}));
    return runs;
}

}  // namespace kaptra::surrogate
