#include "surrogate/benchmark.h"

#include <chrono>

#include "bench/bench.h"
#include "bench/sweep_file.h"
#include "error.h"
#include "kit/context.h"
#include "surrogate/core.h"
#include "surrogate/scalar_basis.h"
#include "surrogate/study.h"
#include "surrogate/training.h"
#include "surrogate/waveform_basis.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

using Clock = std::chrono::steady_clock;

double seconds_since(Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); }

// Seconds per evaluation of a model over count evaluations; the delays are summed so none is skipped
double time_model(const DelayModel& model, double slew, double ratio, double skew, int count, double& sink) {
    auto start = Clock::now();
    for (int i = 0; i < count; ++i) sink += model.coupled(slew, ratio, skew).delay;
    return seconds_since(start) / count;
}

}  // namespace

void benchmark_step(const config::Config& config, const std::string& net_name, const std::string& corner,
                    const std::filesystem::path& build_dir, int workers, int count, std::ostream& out) {
    if (count < 1) throw Error("benchmark: the evaluation count must be at least 1");
    const config::Net& net = config.net(net_name);
    config.kit.corner(corner);
    config::Surrogate settings = config::load_surrogate(config.root);
    bench::SweepFile sweep = bench::read_sweep(build_dir / "sweep" / corner / (net_name + ".csv"));

    kit::Context kit = kit::own_context(config, corner, build_dir / "kit");
    spice::RunnerOptions options = bench::runner_options(config, build_dir / "runs", build_dir / "cache");
    if (workers > 0) options.workers = workers;
    options.progress = false;
    spice::Runner runner(options);
    bench::Bench bench(config, bench::coupled_net_context(config, kit), runner, true);

    // load
    auto start = Clock::now();
    FittedNet fitted = fit_net(bench, net, settings);
    double load = seconds_since(start);

    // one point of the rise anti-phase arc
    size_t arc = 0;
    while (arc < fitted.delay_keys.size() &&
           !(fitted.delay_keys[arc].edge == Edge::rise && fitted.delay_keys[arc].phase == Phase::anti_phase))
        ++arc;
    if (arc == fitted.delay_keys.size()) throw Error("benchmark: " + net_name + " has no rise anti-phase arc");
    double slew = config.bench.report_slew, ratio = config.bench.report_ratio;
    Window window = fitted.waveform_delays[arc]->window(slew, ratio);
    double skew = 0.5 * (window.start + window.end);

    double sink = 0;
    double core = time_model(*fitted.core_delays[arc], slew, ratio, skew, count, sink);
    double waveform = time_model(*fitted.waveform_delays[arc], slew, ratio, skew, count, sink);
    double scalar = time_model(*fitted.scalar_delays[arc], slew, ratio, skew, count, sink);

    // the same point in ngspice, one worker, no cache
    spice::RunnerOptions direct_options = options;
    direct_options.workers = 1;
    direct_options.run_root = build_dir / "runs" / "benchmark";
    spice::Runner direct_runner(direct_options);
    bench::Bench direct(config, bench::coupled_net_context(config, kit), direct_runner, false);
    Case item = Case::coupled(Edge::rise, Phase::anti_phase, slew, ratio, skew, 0);
    item.tstop = coupled_stop(direct, net, item, fitted.waveform_delays[arc]->quiet_settle(slew));
    start = Clock::now();
    Measured run = direct.run(net, {item}).front();
    double spice_seconds = seconds_since(start);

    // accuracy on the sweep
    if (sweep.net != net_name || sweep.corner != corner)
        throw Error("sweep of " + sweep.net + " at " + sweep.corner + " given for " + net_name + " at " + corner);
    NetStudy study = score_net(fitted, sweep, config.bench, settings, bench.context().kit.line_capacitance(net));
    auto summary = [&](const std::string& basis) {
        std::vector<double> ratios;
        double worst = 0;
        int runs = 0;
        for (const auto& score : study.delays) {
            if (score.basis != basis) continue;
            ratios.insert(ratios.end(), score.delay_ratios.begin(), score.delay_ratios.end());
            worst = std::max(worst, score.worst_delay.value);
            runs = std::max(runs, score.runs);
        }
        return std::make_tuple(runs, median(ratios), worst);
    };

    int sweep_points = static_cast<int>(config.bench.slews.size() * config.bench.ratios.size()) * config.bench.skews;
    out << "benchmark " << net_name << " at " << corner << ": " << fitted.delay_keys[arc].name() << " at slew "
        << text::number(slew * 1e12) << " ps, ratio " << text::number(ratio) << ", skew " << text::fixed(skew * 1e12, 2)
        << " ps\n";
    out << "load (the three bases of the net fitted from their training runs, taken from the cache): "
        << text::fixed(load, 2) << " s\n";
    out << "ngspice run of the point: " << text::fixed(spice_seconds, 2) << " s, delay "
        << text::fixed(run.delay * 1e12, 2) << " ps\n";
    const std::vector<std::tuple<std::string, double, const DelayModel*>> bases{
        {"core", core, fitted.core_delays[arc].get()},
        {"waveform", waveform, fitted.waveform_delays[arc].get()},
        {"scalar", scalar, fitted.scalar_delays[arc].get()}};
    for (const auto& [basis, per, model_pointer] : bases) {
        auto [runs, median_ratio, worst] = summary(basis);
        const DelayModel& model = *model_pointer;
        out << basis << " basis: " << text::fixed(per * 1e6, 1) << " us per evaluation over " << count
            << " evaluations (delay " << text::fixed(model.coupled(slew, ratio, skew).delay * 1e12, 2)
            << " ps), ngspice run over evaluation " << text::fixed(spice_seconds / per, 0) << "\n";
        out << basis << " basis: " << runs << " runs per arc against the sweep's " << sweep_points << " ("
            << text::fixed(static_cast<double>(sweep_points) / runs, 1) << " times fewer), at a delay change error of "
            << text::fixed(median_ratio, 2) << " (median) and " << text::fixed(worst, 2)
            << " (worst) of the bound over the net's delay arcs\n";
    }
    if (sink == 0) out << "\n";
}

}  // namespace kaptra::surrogate
