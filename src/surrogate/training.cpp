#include "surrogate/training.h"

#include <algorithm>

#include "error.h"
#include "text.h"

namespace kaptra::surrogate {

void check_budget(int runs, int limit, const std::string& arc) {
    if (runs > limit)
        throw Error(arc + ": " + std::to_string(runs) + " training runs, over the budget of " + std::to_string(limit) +
                    " per arc");
}

double coupled_stop(bench::Bench& bench, const config::Net& net, const Case& item, double settle) {
    Measured quiet;
    quiet.victim_input = bench::victim_input_crossing(bench.context(), net, item);
    quiet.far_settled = quiet.victim_input + settle;
    return bench.coupled_stop(quiet, item);
}

size_t TrainingPool::want(const std::string& arc, const Case& item) {
    std::string key = item.label() + " tstop=" + text::number(item.tstop);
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
    return index;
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

const TrainingRun& TrainingPool::at(size_t index) const {
    if (index >= runs_.size() || !done_[index])
        throw Error("training run " + std::to_string(index) + " of " + net_.name + " has not run");
    return runs_[index];
}

int TrainingPool::count(const std::string& arc) const {
    auto found = arcs_.find(arc);
    return found == arcs_.end() ? 0 : static_cast<int>(found->second.size());
}

std::vector<const TrainingRun*> TrainingPool::runs_of(const std::string& arc) const {
    std::vector<const TrainingRun*> runs;
    auto found = arcs_.find(arc);
    if (found == arcs_.end()) return runs;
    for (size_t index : found->second) runs.push_back(&at(index));
    return runs;
}

}  // namespace kaptra::surrogate
