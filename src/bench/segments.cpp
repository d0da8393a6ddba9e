#include "bench/segments.h"

#include <iomanip>

#include "bench/figures.h"
#include "kit/context.h"

namespace kaptra::bench {

int sweep_segments(Bench& bench, const config::Net& base, std::ostream& log) {
    const config::Bench& settings = bench.config().bench;
    const std::string& corner = bench.context().kit.corner.name;
    std::vector<double> delays;
    for (int count : settings.segments_counts) {
        config::Net net = base;
        net.segments = count;
        Case quiet = Case::quiet(Edge::rise, Phase::anti_phase, settings.report_slew, settings.report_ratio,
                                 bench.quiet_stop());
        double delay = bench.run(net, {quiet}).front().delay;
        delays.push_back(delay);
        log << base.name << " at " << corner << ": N = " << count << ", quiet rise delay " << std::setprecision(6)
            << delay * 1e12 << " ps\n";
    }
    int chosen = converged_segments(settings.segments_counts, delays, settings.segments_limit);
    log << base.name << ": segments = " << chosen << "\n";
    return chosen;
}

void segments_step(const config::Config& config, const std::string& net, const std::string& corner,
                   const fs::path& build_dir, int workers, std::ostream& log) {
    const config::Net& base = config.net(net);
    kit::Context kit = kit::own_context(config, corner, build_dir / "kit");
    spice::RunnerOptions options = runner_options(config, build_dir / "runs", build_dir / "cache");
    if (workers > 0) options.workers = workers;
    spice::Runner runner(options);
    Bench bench(config, coupled_net_context(config, std::move(kit)), runner, true);
    runner.start_step("segments " + net + " " + corner, static_cast<int>(config.bench.segments_counts.size()));
    sweep_segments(bench, base, log);
    runner.finish_step();
}

}  // namespace kaptra::bench
