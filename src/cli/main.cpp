#include <CLI/CLI.hpp>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <memory>

#include "bench/bench.h"
#include "bench/report.h"
#include "bench/setup.h"
#include "config/config.h"
#include "error.h"
#include "kit/kit.h"
#include "spice/spice.h"

namespace fs = std::filesystem;
using namespace kaptra;

namespace {

std::string command_output(const std::string& command) {
    std::string text;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return text;
    char buffer[256];
    while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
    pclose(pipe);
    while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
    return text;
}

void write_file(const fs::path& path, const std::string& text) {
    if (!path.parent_path().empty()) fs::create_directories(path.parent_path());
    fs::path temporary = path;
    temporary += ".tmp";
    {
        std::ofstream out(temporary);
        out << text;
        if (!out) throw Error("cannot write " + path.string());
    }
    fs::rename(temporary, path);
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

int kit_command(const config::Config& config, const std::vector<std::string>& corners) {
    for (const auto& name : corners_of(config, corners)) {
        std::string wire;
        bench::DeckContext context = bench::own_context(config, name, "build/kit", &wire);
        const auto& header = context.thresholds;
        std::cout << name << ": thresholds in " << header.input_threshold_rise * 100 << "% out "
                  << header.output_threshold_rise * 100 << "% slew " << header.slew_lower_rise * 100 << "-"
                  << header.slew_upper_rise * 100 << "% derate " << header.slew_derate << ", "
                  << context.cells.size() << " cells prepared in build/kit/cells.sp\n";
        std::cout << name << ": " << wire << "\n";
        try {
            kit::read_lef_rc(kit::expand_path(config.kit.tech_lef));
        } catch (const Error& error) {
            std::cout << name << ": " << error.what() << "\n";
        }
        for (const auto& net : config.nets) {
            const auto& layer = context.layer(net);
            std::cout << name << ": " << net.name << " on " << net.layer << ", " << layer.resistance_ohm_per_um
                      << " ohm/um, " << layer.capacitance_f_per_um * 1e15 << " fF/um\n";
        }
    }
    return 0;
}

int bench_command(const config::Config& config, const std::vector<std::string>& corners, int workers,
                  const std::string& report_dir, const std::string& command_line) {
    std::string commit = command_output("git rev-parse --short HEAD 2>/dev/null");
    std::string dirty = command_output("git status --porcelain -- src decks config 2>/dev/null");
    if (commit.empty()) commit = "unknown";
    else if (!dirty.empty()) commit += " with uncommitted changes";
    for (const auto& name : corners_of(config, corners)) {
        auto start = std::chrono::steady_clock::now();
        std::string wire;
        bench::DeckContext context = bench::own_context(config, name, "build/kit", &wire);
        spice::RunnerOptions options = bench::runner_options(config, "build/runs", "build/cache");
        if (workers > 0) options.workers = workers;
        spice::Runner runner(options);
        bench::Bench bench(config, context, runner, true);
        bench::CornerReport report = bench::run_report(bench);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        std::string version = runner.ngspice_version();
        auto found = version.find("ngspice-");
        if (found != std::string::npos) version = version.substr(found, version.find(' ', found) - found);
        bench::ReportSource source{command_line, commit, version, wire,
                                   runner.stats().runs, runner.stats().cached, seconds};
        std::string markdown = bench::report_markdown(report, source);
        write_file(fs::path("build/results") / name / "report.md", markdown);
        write_file(fs::path("build/results") / name / "arcs.csv", bench::report_csv(report));
        if (!report_dir.empty()) write_file(fs::path(report_dir) / (name + ".md"), markdown);
        std::cerr << "bench " << name << ": " << runner.stats().runs << " ngspice runs, " << runner.stats().cached
                  << " cached, " << std::fixed << std::setprecision(0) << seconds << " s\n";
    }
    return 0;
}

int check_command(const config::Config& config, int workers) {
    auto start = std::chrono::steady_clock::now();
    std::string wire;
    bench::DeckContext context = bench::signoff_context(config, &wire);
    fs::path folder = kit::require_env("SIGNOFF_DIR");
    spice::RunnerOptions options = bench::runner_options(config, folder / "runs", folder / "no_cache");
    if (workers > 0) options.workers = workers;
    spice::Runner runner(options);
    bench::Bench bench(config, context, runner, false);
    bench::CheckResult result = bench::run_check(bench);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    std::cerr << wire << "\n";
    for (const auto& line : result.lines) std::cerr << line << "\n";
    std::cerr << "check " << context.corner.name << ": " << runner.stats().runs << " ngspice runs, " << std::fixed
              << std::setprecision(0) << seconds << " s\n";
    std::cout << "sense_violations = " << result.sense_violations << "\n";
    std::cout << std::setprecision(4) << "skew_err_ps = " << result.skew_err * 1e12 << "\n";
    return 0;
}

int segments_command(const config::Config& config, const std::string& net_name, const std::string& corner,
                     int workers) {
    const config::Net& base = config.net(net_name);
    bench::DeckContext context = bench::own_context(config, corner, "build/kit");
    spice::RunnerOptions options = bench::runner_options(config, "build/runs", "build/cache");
    if (workers > 0) options.workers = workers;
    spice::Runner runner(options);
    bench::Bench bench(config, context, runner, true);

    std::vector<double> delays;
    for (int count : config.bench.segments_counts) {
        config::Net net = base;
        net.segments = count;
        auto cases = bench::timing_cases(bench, bench::Edge::rise, bench::Phase::anti_phase,
                                         config.bench.report_slew, config.bench.report_ratio);
        auto quiet = bench.run(net, {cases.front()});
        delays.push_back(quiet.front().delay);
        std::cout << net_name << " at " << corner << ": N = " << count << ", quiet rise delay " << std::setprecision(6)
                  << quiet.front().delay * 1e12 << " ps\n";
    }
    int chosen = bench::converged_segments(config.bench.segments_counts, delays, config.bench.segments_limit);
    std::cout << net_name << ": segments = " << chosen << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"kaptra: crosstalk models of the nets that drive ASAP7 flip-flops"};
    app.require_subcommand(1);
    std::string root = ".";
    app.add_option("--root", root, "repository root holding config/ and decks/");
    std::vector<std::string> corners;
    int workers = 0;

    auto* kit = app.add_subcommand("kit", "prepare the cells and print the header facts and wire values");
    kit->add_option("--corner", corners, "corners (default: all)");

    auto* bench = app.add_subcommand("bench", "run the coupled-net benches and write the short reports");
    bench->add_option("--corner", corners, "corners (default: all)");
    bench->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)");
    std::string report_dir;
    bench->add_option("--report", report_dir, "folder that receives CORNER.md");

    auto* check = app.add_subcommand("check", "signoff bench: sweeps under $SIGNOFF_HEADER and $SIGNOFF_NETLIST");
    check->add_option("--workers", workers, "ngspice workers (default: config/bench.toml)");

    auto* segments = app.add_subcommand("segments", "segment count of a net by the convergence rule");
    std::string net_name, corner = "tt";
    segments->add_option("--net", net_name)->required();
    segments->add_option("--corner", corner);
    segments->add_option("--workers", workers);

    CLI11_PARSE(app, argc, argv);

    std::string command_line = "kaptra";
    for (int i = 1; i < argc; ++i) command_line += std::string(" ") + argv[i];

    try {
        config::Config config = config::load(root);
        if (*kit) return kit_command(config, corners);
        if (*bench) return bench_command(config, corners, workers, report_dir, command_line);
        if (*check) return check_command(config, workers);
        if (*segments) return segments_command(config, net_name, corner, workers);
    } catch (const std::exception& error) {
        std::cerr << "kaptra: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
