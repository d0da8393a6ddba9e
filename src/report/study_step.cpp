#include "report/study_step.h"

#include <chrono>
#include <map>

#include "bench/bench.h"
#include "error.h"
#include "files.h"
#include "kit/context.h"
#include "report/bench_step.h"
#include "report/provenance.h"
#include "report/study_report.h"
#include "surrogate/study.h"
#include "text.h"

namespace kaptra::report {

void study_step(const config::Config& config, const bench::SweepSelection& selection, const fs::path& build_dir,
                int workers, const fs::path& report_dir, const std::string& command_line, std::ostream& out) {
    auto start = std::chrono::steady_clock::now();
    require_report_folder(report_dir);
    config::Surrogate settings = config::load_surrogate(config.root);
    StudySource source;
    source.command = command_line;
    source.commit = commit_of(config.root);

    // every sweep and its record first
    std::map<std::string, bench::SweepFile> sweeps;
    for (const auto& corner : selection.corners)
        for (const auto& name : selection.nets) {
            fs::path file = build_dir / "sweep" / corner / (name + ".csv");
            sweeps[corner + "/" + name] = bench::read_sweep(file);
            fs::path record = fs::path(file).replace_extension(".source");
            if (!fs::is_regular_file(record))
                throw Error(record.string() + ": no record of the run that made the sweep (kaptra sweep writes it)");
            source.sweeps.push_back(std::string(text::trim(files::read(record, "sweep record"))));
        }

    std::vector<surrogate::NetStudy> studies;
    spice::RunnerStats counts;
    for (const auto& corner : selection.corners) {
        kit::Context kit = kit::own_context(config, corner, build_dir / "kit");
        spice::RunnerOptions options = bench::runner_options(config, build_dir / "runs", build_dir / "cache");
        if (workers > 0) options.workers = workers;
        spice::Runner runner(options);
        bench::Bench bench(config, bench::coupled_net_context(config, std::move(kit)), runner, true);
        for (const auto& name : selection.nets) {
            studies.push_back(surrogate::study_net(bench, config.net(name), sweeps.at(corner + "/" + name), settings));
            out << study_lines(studies.back()) << std::flush;
            files::write(build_dir / "study" / corner / (name + "-points.csv"), study_points_csv(studies.back()));
        }
        counts.runs += runner.stats().runs;
        counts.cached += runner.stats().cached;
        counts.repeated += runner.stats().repeated;
    }
    source.simulated = counts.runs;
    source.cached = counts.cached;
    source.repeated = counts.repeated;
    source.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    write_study_report(studies, source, report_dir);
    out << "study: " << source.training_runs() << " training runs (" << spice::run_counts(counts) << "), "
        << text::fixed(source.seconds, 0) << " s; wrote " << report_dir.string() << " and the points under "
        << (build_dir / "study").string() << "\n"
        << std::flush;
}

}  // namespace kaptra::report
