#include <CLI/CLI.hpp>
#include <iostream>

#include "bench/bench.h"
#include "bench/check.h"
#include "bench/kit_tables.h"
#include "bench/segments.h"
#include "bench/study_sweep.h"
#include "surrogate/benchmark.h"
#include "config/config.h"
#include "error.h"
#include "kit/context.h"
#include "report/bench_step.h"
#include "report/study_step.h"
#include "text.h"

namespace fs = std::filesystem;
using namespace kaptra;

namespace {

const char* command_list = "kit, bench, kit-tables, check, segments, sweep, study or benchmark";

// A name given twice would run its benches twice
std::string repeated_name(const std::vector<std::string>& names) {
    for (size_t i = 0; i < names.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (names[i] == names[j]) return names[i];
    return "";
}

// The configuration with only the asked nets, in the asked order; Error naming an unknown one
config::Config with_nets(const config::Config& config, const std::vector<std::string>& names) {
    if (names.empty()) return config;
    config::Config chosen = config;
    chosen.nets.clear();
    for (const auto& name : names) chosen.nets.push_back(config.net(name));
    return chosen;
}

std::vector<std::string> corners_of(const config::Config& config, const std::vector<std::string>& asked) {
    if (!asked.empty()) {
        for (const auto& name : asked) config.kit.corner(name);
        return asked;
    }
    std::vector<std::string> names;
    for (const auto& corner : config.kit.corners) names.push_back(corner.name);
    return names;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"kaptra: crosstalk models of the nets that drive ASAP7 flip-flops"};
    std::string root = ".";
    app.add_option("--root", root, "repository root holding config/ and decks/; build/ is made below it")
        ->type_name("DIR");
    app.fallthrough();
    std::vector<std::string> corners;
    int workers = 0;

    auto* kit = app.add_subcommand("kit", "prepare the cells and print the header facts and wire values");
    kit->add_option("--corner", corners, "corners (default: all)");

    std::vector<std::string> nets;
    auto* bench = app.add_subcommand("bench", "run the coupled-net benches and write the short reports under build/");
    bench->add_option("--net", nets, "nets of config/nets.toml (default: all)");
    bench->add_option("--corner", corners, "corners (default: all)");
    bench->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)")->check(CLI::Range(1, 64));
    std::string report_dir;
    bench->add_option("--report", report_dir, "also write the committed report CORNER.md into this folder");

    auto* check = app.add_subcommand("check", "signoff bench: sweeps under $SIGNOFF_HEADER and $SIGNOFF_NETLIST");
    check->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)")->check(CLI::Range(1, 64));

    auto* kit_tables = app.add_subcommand("kit-tables", "each driver arc with a lumped load against the kit's NLDM table");
    kit_tables->add_option("--net", nets, "nets of config/nets.toml (default: all)");
    kit_tables->add_option("--corner", corners, "corners (default: all)");
    kit_tables->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)")->check(CLI::Range(1, 64));

    auto* segments = app.add_subcommand("segments", "segment count of a net by the convergence rule");
    std::string net_name, corner = "tt";
    segments->add_option("--net", net_name, "net of config/nets.toml")->required();
    segments->add_option("--corner", corner, "corner (default: tt)");
    segments->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)")->check(CLI::Range(1, 64));

    auto* sweep = app.add_subcommand("sweep", "direct sweep of the surrogate study, written under build/sweep");
    sweep->add_option("--net", nets, "nets (default: config/bench.toml sweep.nets)");
    sweep->add_option("--corner", corners, "corners (default: config/bench.toml sweep.corners)");
    sweep->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)")->check(CLI::Range(1, 64));

    auto* study = app.add_subcommand("study", "fit the three surrogate bases and score them against the sweep under build/sweep");
    study->add_option("--net", nets, "nets (default: config/bench.toml sweep.nets)");
    study->add_option("--corner", corners, "corners (default: config/bench.toml sweep.corners)");
    study->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)")->check(CLI::Range(1, 64));
    std::string study_report;
    study->add_option("--report", study_report, "folder of the score tables and histograms (default: build/study)");

    auto* benchmark = app.add_subcommand("benchmark", "time one evaluation of each surrogate basis against one ngspice run");
    std::string benchmark_net = "clk_icg";
    int evaluations = 1000;
    benchmark->add_option("--net", benchmark_net, "net with a sweep under build/sweep (default: clk_icg)");
    benchmark->add_option("--corner", corner, "corner (default: tt)");
    benchmark->add_option("--count", evaluations, "evaluations timed per basis (default: 1000)")->check(CLI::Range(1, 1000000));
    benchmark->add_option("--workers", workers, "ngspice workers for the training runs (default: config/bench.toml)")
        ->check(CLI::Range(1, 64));

    // Left-over words are taken here so that an unknown command is named, not only reported missing
    app.allow_extras();
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error) == 0 ? 0 : 2;
    }
    if (app.get_subcommands().empty()) {
        std::vector<std::string> words = app.remaining();
        if (words.empty())
            std::cerr << "kaptra: a command is required (" << command_list << ")\n";
        else
            std::cerr << "kaptra: unknown command " << words.front() << " (" << command_list << ")\n";
        return 2;
    }
    if (!app.remaining().empty()) {
        std::cerr << "kaptra: unexpected argument " << app.remaining().front()
                  << " (options of a command go after it, --root before or after it)\n";
        return 2;
    }
    for (const auto* names : {&nets, &corners}) {
        std::string twice = repeated_name(*names);
        if (!twice.empty()) {
            std::cerr << "kaptra: " << (names == &nets ? "--net " : "--corner ") << twice << " is given twice\n";
            return 2;
        }
    }

    // The committed reports cover every net, so a report of a few nets must not overwrite them
    if (*bench && !report_dir.empty() && !nets.empty()) {
        std::cerr << "kaptra: bench --report writes the committed reports of every net and cannot take --net\n";
        return 2;
    }

    std::string command_line = "kaptra";
    for (int i = 1; i < argc; ++i) command_line += std::string(" ") + argv[i];
    fs::path build_dir = fs::path(root) / "build";

    try {
        config::Config config = config::load(root);
        if (*kit) {
            for (const auto& name : corners_of(config, corners))
                std::cout << kaptra::kit::describe(kaptra::kit::own_context(config, name, build_dir / "kit"), config);
        } else if (*bench) {
            config::Config chosen = with_nets(config, nets);
            std::vector<std::string> chosen_corners = corners_of(config, corners);
            report::require_report_folder(report_dir);
            report::BenchOptions options{build_dir, workers, report_dir, command_line};
            for (const auto& name : chosen_corners) report::bench_corner(chosen, name, options);
        } else if (*kit_tables) {
            config::Config chosen = with_nets(config, nets);
            std::vector<std::string> missed;
            for (const auto& name : corners_of(config, corners)) {
                bench::KitTableResult result = bench::report_kit_tables(chosen, name, build_dir, workers, std::cout);
                if (!result.passed()) missed.push_back(name + " (" + text::fixed(result.median * 100, 1) + "%)");
            }
            if (!missed.empty()) {
                std::cerr << "kaptra: the median error of the driver arcs against the kit's tables is over "
                          << text::fixed(bench::kit_median_limit * 100, 0) << "% at " << text::join(missed, ", ") << "\n";
                return 1;
            }
        } else if (*check) {
            bench::check_step(config, workers, std::cout, std::cerr);
        } else if (*sweep) {
            bench::sweep_step(config, bench::sweep_selection(config, nets, corners), build_dir, workers, std::cout);
        } else if (*study) {
            bench::SweepSelection selection = bench::sweep_selection(config, nets, corners);
            fs::path report_dir = study_report.empty() ? build_dir / "study" : fs::path(study_report);
            report::study_step(config, selection, build_dir, workers, report_dir, command_line, std::cout);
        } else if (*benchmark) {
            surrogate::benchmark_step(config, benchmark_net, corner, build_dir, workers, evaluations, std::cout);
        } else if (*segments) {
            bench::segments_step(config, net_name, corner, build_dir, workers, std::cout);
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "kaptra: " << error.what() << "\n";
        return 1;
    } catch (...) {
        std::cerr << "kaptra: stopped on an unknown exception\n";
        return 1;
    }
}
