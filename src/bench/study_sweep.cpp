#include "bench/study_sweep.h"

#include <chrono>
#include <cmath>
#include <deque>
#include <sstream>

#include "bench/arc.h"
#include "bench/search.h"
#include "error.h"
#include "files.h"
#include "kit/context.h"
#include "report/provenance.h"
#include "text.h"

namespace kaptra::bench {

namespace {

bool at_pair(const config::Sweep& sweep, const std::string& net, double slew, double ratio) {
    bool reduced = sweep.reduced(net);
    const auto& slews = reduced ? sweep.reduced_slews : sweep.pair_slews;
    const auto& ratios = reduced ? sweep.reduced_ratios : sweep.pair_ratios;
    for (size_t i = 0; i < slews.size(); ++i)
        if (std::fabs(slews[i] - slew) < 1e-15 && ratios[i] == ratio) return true;
    return false;
}

// Slew and ratio pairs of a net's sweep: the whole axes grid, or a reduced net's own pairs
std::vector<std::pair<double, double>> swept_pairs(const config::Bench& settings, const std::string& net) {
    std::vector<std::pair<double, double>> pairs;
    if (settings.sweep.reduced(net)) {
        for (size_t i = 0; i < settings.sweep.reduced_slews.size(); ++i)
            pairs.emplace_back(settings.sweep.reduced_slews[i], settings.sweep.reduced_ratios[i]);
        return pairs;
    }
    for (double slew : settings.slews)
        for (double ratio : settings.ratios) pairs.emplace_back(slew, ratio);
    return pairs;
}

// One searched extreme, its bisection runs kept in order
struct Searched {
    const EdgeRecord* edge = nullptr;
    Phase phase = Phase::anti_phase;
    ExtremeSearch search;
    std::deque<Measured> runs;

    void feed(const SkewValues& values) {
        try {
            search.feed(values);
        } catch (const Error& error) {
            throw Error(edge->name(phase) + " at slew " + text::number(edge->slew * 1e12) + " ps, ratio " +
                        text::number(edge->ratio) + ": " + error.what());
        }
    }
};

}  // namespace

std::vector<std::pair<size_t, size_t>> edge_intervals(const std::vector<Measured>& grid) {
    std::vector<std::pair<size_t, size_t>> found;
    for (size_t i = 0; i + 1 < grid.size(); ++i)
        if (grid[i].far.count != grid[i + 1].far.count || grid[i].double_edge != grid[i + 1].double_edge)
            found.emplace_back(i, i + 1);
    if (!found.empty()) return found;

    double largest = -1;
    for (size_t i = 0; i + 1 < grid.size(); ++i) {
        if (grid[i].double_edge || grid[i + 1].double_edge) continue;
        double jump = std::fabs(grid[i + 1].delay - grid[i].delay);
        if (jump > largest) {
            largest = jump;
            found = {{i, i + 1}};
        }
    }
    return found;
}

std::vector<double> inner_steps(double start, double end, double step) {
    if (!(step > 0)) throw Error("edge step " + text::number(step * 1e12) + " ps must be positive");

    // A NaN end would never stop the loop below
    if (!std::isfinite(start) || !std::isfinite(end))
        throw Error("edge interval from " + text::number(start * 1e12) + " ps to " + text::number(end * 1e12) +
                    " ps is not finite");
    std::vector<double> skews;
    for (int i = 1;; ++i) {
        double skew = start + i * step;
        if (skew > end - 0.25 * step) break;
        skews.push_back(skew);
    }
    return skews;
}

void check_sweep_pairs(const config::Bench& settings) {
    const config::Sweep& sweep = settings.sweep;
    auto check = [&](const std::vector<double>& slews, const std::vector<double>& ratios, const std::string& what) {
        for (size_t i = 0; i < slews.size(); ++i) {
            bool slew_on_axis = false;
            for (double slew : settings.slews) slew_on_axis = slew_on_axis || std::fabs(slew - slews[i]) < 1e-15;
            bool ratio_on_axis = false;
            for (double ratio : settings.ratios) ratio_on_axis = ratio_on_axis || ratio == ratios[i];
            for (size_t j = 0; j < i; ++j)
                if (std::fabs(slews[j] - slews[i]) < 1e-15 && ratios[j] == ratios[i])
                    throw Error("config/bench.toml: " + what + " " + std::to_string(i) + " repeats pair " +
                                std::to_string(j) + " (slew " + text::number(slews[i] * 1e12) + " ps, ratio " +
                                text::number(ratios[i]) + ")");
            if (!slew_on_axis || !ratio_on_axis)
                throw Error("config/bench.toml: " + what + " " + std::to_string(i) + " (slew " +
                            text::number(slews[i] * 1e12) + " ps, ratio " + text::number(ratios[i]) +
                            ") is not on axes.slews_ps and axes.ratios");
        }
    };
    check(sweep.pair_slews, sweep.pair_ratios, "sweep pair");
    check(sweep.reduced_slews, sweep.reduced_ratios, "reduced sweep pair");
}

int study_sweep_run_count(const config::Config& config, const std::string& net) {
    const config::Bench& settings = config.bench;
    bool reduced = settings.sweep.reduced(net);
    int pairs = reduced ? static_cast<int>(settings.sweep.reduced_slews.size())
                        : static_cast<int>(settings.slews.size() * settings.ratios.size());
    int searched_pairs = static_cast<int>(reduced ? settings.sweep.reduced_slews.size() : settings.sweep.pair_slews.size());
    int references = 2 * 6, glitch = 2 * static_cast<int>(settings.glitch_skews.size());
    int grid = 4 * settings.skews;
    int searched = searched_pairs * 4 * 2 * settings.search_bisection;
    return pairs * (references + glitch + grid) + searched;
}

SweepFile run_study_sweep(Bench& bench, const config::Net& net) {
    const config::Bench& settings = bench.config().bench;
    std::vector<config::Net> nets{net};
    SweepFile sweep;
    sweep.net = net.name;
    sweep.corner = bench.context().kit.corner.name;

    // references, grounded runs and glitch grid of every slew and ratio
    std::vector<EdgeRecord> edges;
    std::deque<GlitchRecord> glitches;
    std::vector<std::pair<double, double>> pairs = swept_pairs(settings, net.name);
    for (const auto& [slew, ratio] : pairs)
        for (auto& edge : edge_records(bench, nets, slew, ratio)) edges.push_back(edge);
    Batch references;
    for (auto& edge : edges) add_references(references, bench, edge, {0.0, 2.0});
    for (const auto& [slew, ratio] : pairs)
        for (bool held_high : {false, true}) {
            glitches.push_back(GlitchRecord{&nets[0], held_high, {}});
            add_glitch_sweep(references, bench, glitches.back(), slew, ratio);
        }
    references.run(bench);

    // skew grid of every delay arc
    Batch grid;
    for (auto& edge : edges) {
        set_windows(bench.context(), edge);
        for (Phase phase : phases) add_sweep(grid, bench, edge, edge.arc(phase), settings.skews);
    }
    grid.run(bench);

    // searched extremes from the grid, and the steps across each edge, at the listed pairs
    std::deque<Searched> searches;
    std::deque<Measured> steps;
    Batch round;
    for (const auto& edge : edges) {
        if (!at_pair(settings.sweep, net.name, edge.slew, edge.ratio)) continue;
        for (Phase phase : phases) {
            const ArcRecord& arc = edge.arc(phase);
            searches.push_back(Searched{&edge, phase,
                                        ExtremeSearch(arc.window, settings.skews, settings.search_bisection, arc.worst(),
                                                      Growth{settings.search_growth, arc.earliest}),
                                        {}});
            SkewValues values;
            for (const auto& run : arc.sweep) values.emplace_back(!run.double_edge, run.delay);
            searches.back().feed(values);

            for (const auto& [low, high] : edge_intervals(arc.sweep))
                for (double skew : inner_steps(arc.sweep[low].item.skew, arc.sweep[high].item.skew,
                                               settings.sweep.edge_step)) {
                    Case item = Case::coupled(edge.edge, phase, edge.slew, edge.ratio, skew, 0);
                    item.tstop = bench.coupled_stop(arc.quiet, item);
                    steps.emplace_back();
                    round.add(*edge.net, item, steps.back());
                }
        }
    }
    while (true) {
        std::vector<std::pair<Searched*, size_t>> asked;
        for (auto& searched : searches) {
            if (searched.search.done()) continue;
            const ArcRecord& arc = searched.edge->arc(searched.phase);
            size_t first = searched.runs.size();
            for (double skew : searched.search.next()) {
                Case item = Case::coupled(searched.edge->edge, searched.phase, searched.edge->slew,
                                          searched.edge->ratio, skew, 0);
                item.tstop = bench.coupled_stop(arc.quiet, item);
                searched.runs.emplace_back();
                round.add(*searched.edge->net, item, searched.runs.back());
            }
            asked.emplace_back(&searched, first);
        }
        if (round.size() == 0) break;
        round.run(bench);
        for (auto& [searched, first] : asked) {
            SkewValues values;
            for (size_t i = first; i < searched->runs.size(); ++i)
                values.emplace_back(!searched->runs[i].double_edge, searched->runs[i].delay);
            searched->feed(values);
        }
    }

    // rows
    for (const auto& edge : edges) {
        for (Phase phase : phases) {
            sweep.rows.push_back(sweep_row("quiet", edge.arc(phase).quiet));
            sweep.rows.push_back(sweep_row("timing", edge.arc(phase).timing));
        }
        for (const auto& [k, run] : edge.grounded) sweep.rows.push_back(sweep_row("grounded", run));
        for (Phase phase : phases)
            for (const auto& run : edge.arc(phase).sweep) sweep.rows.push_back(sweep_row("grid", run));
    }
    for (const auto& run : steps) sweep.rows.push_back(sweep_row("step", run));
    for (const auto& searched : searches)
        for (const auto& run : searched.runs) sweep.rows.push_back(sweep_row("search", run));
    for (const auto& glitch : glitches)
        for (const auto& run : glitch.sweep) sweep.rows.push_back(sweep_row("glitch", run));
    return sweep;
}

SweepSelection sweep_selection(const config::Config& config, const std::vector<std::string>& nets,
                               const std::vector<std::string>& corners) {
    SweepSelection selection{nets.empty() ? config.bench.sweep.nets : nets,
                             corners.empty() ? config.bench.sweep.corners : corners};
    for (const auto& name : selection.nets) config.net(name);
    for (const auto& name : selection.corners) config.kit.corner(name);
    return selection;
}

void sweep_step(const config::Config& config, const SweepSelection& selection, const fs::path& build_dir, int workers,
                std::ostream& log) {
    const std::vector<std::string>& nets = selection.nets;
    const std::vector<std::string>& corners = selection.corners;
    check_sweep_pairs(config.bench);
    std::string commit = report::commit_of(config.root);
    for (const auto& corner : corners) {
        kit::Context kit = kit::own_context(config, corner, build_dir / "kit");
        spice::RunnerOptions options = runner_options(config, build_dir / "runs", build_dir / "cache");
        if (workers > 0) options.workers = workers;
        spice::Runner runner(options);
        Bench bench(config, coupled_net_context(config, std::move(kit)), runner, true);
        for (const auto& name : nets) {
            const config::Net& net = config.net(name);
            auto start = std::chrono::steady_clock::now();
            spice::RunnerStats before = runner.stats();
            runner.start_step("sweep " + name + " " + corner, study_sweep_run_count(config, name));
            SweepFile sweep = run_study_sweep(bench, net);
            runner.finish_step();
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

            fs::path file = build_dir / "sweep" / corner / (name + ".csv");
            fs::path record = build_dir / "sweep" / corner / (name + ".source");
            files::write(file, sweep_csv(sweep));
            int double_edges = 0;
            for (const auto& row : sweep.rows) double_edges += row.double_edge ? 1 : 0;
            spice::RunnerStats counts;
            counts.runs = runner.stats().runs - before.runs;
            counts.cached = runner.stats().cached - before.cached;
            counts.repeated = runner.stats().repeated - before.repeated;
            std::ostringstream line;
            line << "sweep " << name << " " << corner << ": " << sweep.rows.size() << " rows, "
                 << spice::run_counts(counts) << ", " << double_edges << " double edges, " << text::fixed(seconds, 0)
                 << " s";
            files::write(record, line.str() + ", " + std::to_string(options.workers) + " workers, commit " + commit + "\n");
            log << line.str() << "; wrote " << file.string() << ", " << record.string() << "\n" << std::flush;
        }
    }
}

}  // namespace kaptra::bench
