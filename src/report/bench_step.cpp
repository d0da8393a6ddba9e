#include "report/bench_step.h"

#include <chrono>
#include <iostream>

#include "bench/bench.h"
#include "bench/kit_tables.h"
#include "error.h"
#include "bench/report_sweep.h"
#include "kit/context.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "report/results.h"
#include "text.h"

namespace kaptra::report {

void require_report_folder(const fs::path& dir) {
    if (dir.empty()) return;
    fs::path whole = fs::absolute(dir).lexically_normal();
    if (whole.filename().empty()) whole = whole.parent_path();
    fs::path probe = whole;
    std::error_code code;
    while (!fs::exists(probe, code) && probe.has_relative_path()) probe = probe.parent_path();
    if (fs::is_directory(probe, code)) return;
    if (probe == whole)
        throw Error("--report " + dir.string() + " names a file, not a folder (the reports are written into a folder)");
    throw Error("--report " + dir.string() + " cannot be made, because " + probe.string() + " is not a folder");
}

void bench_corner(const config::Config& config, const std::string& corner, const BenchOptions& options) {
    auto start = std::chrono::steady_clock::now();
    require_report_folder(options.committed_dir);
    kit::Context kit = kit::own_context(config, corner, options.build_dir / "kit");
    std::string wire = kit.wire.statement;
    spice::RunnerOptions runner_options =
        bench::runner_options(config, options.build_dir / "runs", options.build_dir / "cache");
    if (options.workers > 0) runner_options.workers = options.workers;
    spice::Runner runner(runner_options);
    std::vector<kit::LibertyTables> tables = bench::read_kit_tables(config, kit.corner);
    bench::DeckContext lumped = bench::lumped_load_context(config, kit);
    bench::Bench bench(config, bench::coupled_net_context(config, std::move(kit)), runner, true);

    runner.start_step("bench " + corner, bench::report_run_count(config));
    bench::CornerRecords records = bench::run_report(bench);
    runner.finish_step();

    records.driver_arcs = bench::kit_table_step(config, tables, lumped, runner);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    Source source;
    source.command = options.command_line;
    source.commit = commit_of(config.root);
    source.ngspice = ngspice_release(runner.ngspice_version());
    source.wire = wire;
    source.workers = runner_options.workers;
    source.simulated = runner.stats().runs;
    source.cached = runner.stats().cached;
    source.repeated = runner.stats().repeated;
    source.seconds = seconds;
    std::string markdown = corner_markdown(records, source);
    write_corner_results(options.build_dir, corner, markdown, corner_csv(records));
    std::vector<std::string> written{(options.build_dir / "results" / corner / "report.md").string(),
                                     (options.build_dir / "results" / corner / "arcs.csv").string()};
    if (!options.committed_dir.empty()) {
        write_committed_report(options.committed_dir, corner, markdown);
        written.push_back((options.committed_dir / (corner + ".md")).string());
    }
    std::cerr << "bench " << corner << ": " << spice::run_counts(runner.stats()) << ", " << text::fixed(seconds, 0)
              << " s; wrote " << text::join(written, ", ") << "\n";
    double median = bench::median_error(records.driver_arcs);
    if (median > bench::kit_median_limit)
        throw Error("bench " + corner + ": the median error of the driver arcs against the kit's tables is " +
                    text::fixed(median * 100, 1) + "%, over the " + text::fixed(bench::kit_median_limit * 100, 0) +
                    "% limit; the report was written");
}

}  // namespace kaptra::report
