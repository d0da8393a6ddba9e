#include "bench/bench.h"

#include <algorithm>

#include "kit/paths.h"

namespace kaptra::bench {

Bench::Bench(const config::Config& config, DeckContext context, spice::Runner& runner, bool use_cache)
    : config_(config), context_(std::move(context)), runner_(runner), use_cache_(use_cache) {}

double Bench::quiet_stop() const { return context_.timing.edge_start + context_.timing.quiet_after; }

double Bench::coupled_stop(const Measured& quiet, const Case& item) const {
    return bench::coupled_stop(context_.kit.thresholds, context_.timing, quiet, item);
}

double coupled_stop(const kit::LibertyHeader& thresholds, const config::Timing& timing, const Measured& quiet,
                    const Case& item) {
    double settle = quiet.far_settled - quiet.victim_input;
    double ramp = ramp_time(thresholds, Edge::rise, item.slew);
    return quiet.victim_input + std::max(item.skew, 0.0) + ramp + timing.settle_after_factor * settle + timing.margin;
}

std::vector<Measured> Bench::run(const config::Net& net, const std::vector<Case>& cases) {
    std::vector<std::pair<const config::Net*, Case>> batch;
    for (const auto& item : cases) batch.emplace_back(&net, item);
    return run(batch);
}

std::vector<Measured> Bench::run(const std::vector<std::pair<const config::Net*, Case>>& batch) {
    std::vector<Measured> measured;
    for (auto& output : run_waves(batch)) measured.push_back(std::move(output.measured));
    return measured;
}

std::vector<Bench::Output> Bench::run_waves(const std::vector<std::pair<const config::Net*, Case>>& batch) {
    std::vector<spice::Job> jobs;
    for (const auto& [net, item] : batch) {
        spice::Job job;
        job.name = net->name + " " + item.label() + " at " + context_.kit.corner.name;
        job.deck = write_deck(context_, *net, item);
        job.use_cache = use_cache_;
        jobs.push_back(std::move(job));
    }
    std::vector<spice::JobResult> results = runner_.run(jobs);
    runs_ += static_cast<int>(jobs.size());

    std::vector<Output> outputs;
    for (size_t i = 0; i < batch.size(); ++i) {
        Output output;
        output.wave = spice::parse_wrdata(results[i].raw, jobs[i].name);
        output.measured = measure(output.wave, context_, *batch[i].first, batch[i].second);
        outputs.push_back(std::move(output));
    }
    return outputs;
}

void Batch::add(const config::Net& net, const Case& item, Measured& into) {
    jobs_.emplace_back(&net, item);
    targets_.push_back(&into);
}

void Batch::run(Bench& bench) {
    if (jobs_.empty()) return;
    std::vector<Measured> results = bench.run(jobs_);
    for (size_t i = 0; i < results.size(); ++i) *targets_[i] = std::move(results[i]);
    jobs_.clear();
    targets_.clear();
}

spice::RunnerOptions runner_options(const config::Config& config, const fs::path& run_root, const fs::path& cache_dir) {
    spice::RunnerOptions options;
    options.workers = config.bench.workers;
    options.run_root = run_root;
    options.cache_dir = cache_dir;
    options.osdi = kit::expand_path(config.kit.osdi);
    kit::require_file(options.osdi, "OSDI library");
    return options;
}

}  // namespace kaptra::bench
