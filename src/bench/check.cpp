#include "bench/check.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <sstream>

#include "error.h"
#include "kit/context.h"
#include "kit/paths.h"
#include "text.h"

namespace kaptra::bench {

namespace {

std::string ps_text(double seconds) { return text::fixed(seconds * 1e12, 2); }

}  // namespace

int check_run_count(const config::Config& config) {
    const config::Bench& settings = config.bench;
    int per_net = 2 * 2 * (2 + settings.check_skews) + 2 * static_cast<int>(settings.glitch_skews.size());
    return per_net * static_cast<int>(config.nets.size());
}

CheckResult run_check(Bench& bench) {
    const config::Config& config = bench.config();
    const std::string& corner = bench.context().kit.corner.name;
    double slew = config.bench.check_slew, ratio = config.bench.check_ratio;
    CheckResult result;
    result.edges = edge_records(bench, config.nets, slew, ratio);
    result.glitches = glitch_records(config.nets);

    // references and glitch sweeps
    Batch references;
    for (auto& edge : result.edges) add_references(references, bench, edge, {});
    for (auto& glitch : result.glitches) add_glitch_sweep(references, bench, glitch, slew, ratio);
    references.run(bench);

    // skew sweeps
    Batch sweeps;
    for (auto& edge : result.edges) {
        set_windows(bench.context(), edge);
        for (Phase phase : phases) add_sweep(sweeps, bench, edge, edge.arc(phase), config.bench.check_skews);
    }
    sweeps.run(bench);

    summarize_check(result, config.nets, corner);
    result.runs = bench.runs();
    return result;
}

void summarize_check(CheckResult& result, const std::vector<config::Net>& nets, const std::string& corner) {
    // windows
    for (const auto& edge : result.edges)
        for (Phase phase : phases) {
            const ArcRecord& arc = edge.arc(phase);
            std::ostringstream line;
            line << edge.name(phase) << " at " << corner << ": quiet " << ps_text(arc.quiet.delay) << " ps, window "
                 << ps_text(arc.window.start) << " to " << ps_text(arc.window.end) << " ps";
            result.lines.push_back(line.str());
        }

    // skew error over every run whose aggressors switch
    for (const auto& edge : result.edges)
        for (Phase phase : phases) {
            const ArcRecord& arc = edge.arc(phase);
            result.skew_err = std::max(result.skew_err, skew_error(arc.timing));
            for (const auto& run : arc.sweep) result.skew_err = std::max(result.skew_err, skew_error(run));
        }
    for (const auto& glitch : result.glitches)
        for (const auto& run : glitch.sweep) result.skew_err = std::max(result.skew_err, skew_error(run));

    // sense of each delay edge and glitch arc, net by net
    size_t checked = 0;
    for (const auto& net : nets) {
        for (const auto& edge : result.edges) {
            if (edge.net != &net) continue;
            ++checked;
            for (const auto& failure : failures(edge, corner)) result.failures.push_back(failure);
            std::vector<Point> in_phase = edge.in_phase.delays(), anti_phase = edge.anti_phase.delays();
            for (Phase phase : phases)
                if (edge.arc(phase).delays().empty())
                    throw Error(edge.name(phase) + " at " + corner + ": no swept point has a delay, so the sense "
                                "check cannot run");
            int violation = delay_sense_violations(in_phase, anti_phase);
            result.sense_violations += violation;
            std::ostringstream line;
            line << net.name << " " << spice::edge_name(edge.edge) << " at " << corner << ": in-phase "
                 << ps_text(least(in_phase).value) << " to " << ps_text(greatest(in_phase).value)
                 << " ps, anti-phase " << ps_text(least(anti_phase).value) << " to "
                 << ps_text(greatest(anti_phase).value) << " ps" << (violation ? ", SENSE VIOLATION" : "");
            result.lines.push_back(line.str());
        }
        for (const auto& glitch : result.glitches) {
            if (glitch.net != &net) continue;
            ++checked;
            int violation = glitch_sense_violation(glitch.peak(), !glitch.held_high);
            result.sense_violations += violation;
            std::ostringstream line;
            line << net.name << " glitch held " << (glitch.held_high ? "high" : "low") << " at " << corner
                 << ": near " << glitch.largest(false).value * 1e3 << " mV, far "
                 << glitch.largest(true).value * 1e3 << " mV" << (violation ? ", SENSE VIOLATION" : "");
            result.lines.push_back(line.str());
        }
    }

    // Records are matched to nets by address, so a record made from a copy of the net list would
    // otherwise go unchecked.
    size_t records = result.edges.size() + result.glitches.size();
    if (checked != records)
        throw Error("check at " + corner + ": " + std::to_string(records - checked) +
                    " edge or glitch records belong to no net of the list");

    for (const auto& edge : result.edges)
        for (Phase phase : phases) {
            const ArcRecord& arc = edge.arc(phase);
            if (arc.window_clamped)
                result.lines.push_back(edge.name(phase) + " at " + corner + ": window start moved from " +
                                       ps_text(arc.window_open) + " to " + ps_text(arc.window.start) +
                                       " ps to keep the aggressor ramps out of the settling interval");
        }
    for (const auto& failure : result.failures) {
        std::ostringstream line;
        line << "functional failure: " << failure.net << " " << failure.arc << " at " << failure.corner << ", slew "
             << ps_text(failure.slew) << " ps, ratio " << failure.ratio << ", skew " << ps_text(failure.skew)
             << " ps: " << failure.crossings << " crossings at the " << failure.pin << " pin";
        result.lines.push_back(line.str());
    }
}

std::string check_figures(const CheckResult& result) {
    std::ostringstream out;
    out << "sense_violations = " << result.sense_violations << "\n";
    out.precision(4);
    out << "skew_err_ps = " << result.skew_err * 1e12 << "\n";
    return out.str();
}

void check_step(const config::Config& full, int workers, std::ostream& out, std::ostream& log) {
    auto start = std::chrono::steady_clock::now();
    config::Config config = full.sample();
    kit::Context kit = kit::signoff_context(config);
    std::string wire = kit.wire.statement;
    std::string corner = kit.corner.name;
    fs::path folder = kit::require_env("SIGNOFF_DIR");
    spice::RunnerOptions options = runner_options(config, folder / "runs", folder / "no_cache");
    if (workers > 0) options.workers = workers;
    spice::Runner runner(options);
    Bench bench(config, coupled_net_context(config, std::move(kit)), runner, false);
    runner.start_step("check " + corner, check_run_count(config));
    CheckResult result = run_check(bench);
    runner.finish_step();
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    log << wire << "\n";
    for (const auto& line : result.lines) log << line << "\n";
    log << "check " << corner << ": " << runner.stats().runs << " ngspice runs, " << text::fixed(seconds, 0)
        << " s\n";
    out << check_figures(result);
}

}  // namespace kaptra::bench
