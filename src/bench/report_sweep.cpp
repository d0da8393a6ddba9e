#include "bench/report_sweep.h"

#include <sstream>

#include "bench/search.h"
#include "error.h"

namespace kaptra::bench {

void search_arc(Bench& bench, const EdgeRecord& edge, ArcRecord& arc) {
    const config::Bench& settings = bench.config().bench;
    auto evaluate = [&](const std::vector<double>& skews) {
        size_t first = arc.sweep.size();
        arc.sweep.resize(first + skews.size());
        Batch batch;
        for (size_t i = 0; i < skews.size(); ++i) {
            Case item = Case::coupled(edge.edge, arc.phase, edge.slew, edge.ratio, skews[i], 0);
            item.tstop = bench.coupled_stop(arc.quiet, item);
            batch.add(*edge.net, item, arc.sweep[first + i]);
        }
        batch.run(bench);
        std::vector<std::pair<bool, double>> values;
        for (size_t i = first; i < arc.sweep.size(); ++i)
            values.emplace_back(!arc.sweep[i].double_edge, arc.sweep[i].delay);
        return values;
    };
    SearchResult found;
    try {
        found = search_extreme(arc.window, settings.search_coarse, settings.search_bisection, arc.worst(),
                               Growth{settings.search_growth, arc.earliest}, evaluate);
    } catch (const Error& error) {
        throw Error(edge.name(arc.phase) + ": " + error.what());
    }
    arc.extreme = found.extreme;
    arc.searched = found.span;
}

int report_run_count(const config::Config& config) {
    const config::Bench& settings = config.bench;
    int search = settings.search_coarse + 2 * settings.search_bisection;
    int per_edge = 2 * (2 + search) + 3 + 2;
    int per_net = 2 * per_edge + 2 * static_cast<int>(settings.glitch_skews.size());
    return per_net * static_cast<int>(config.nets.size());
}

CornerRecords run_report(Bench& bench) {
    const config::Config& config = bench.config();
    CornerRecords report;
    report.corner = bench.context().kit.corner.name;
    report.slew = config.bench.report_slew;
    report.ratio = config.bench.report_ratio;
    report.edges = edge_records(bench, config.nets, report.slew, report.ratio);
    report.glitches = glitch_records(config.nets);

    // references, grounded runs and glitch sweeps
    Batch references;
    for (auto& edge : report.edges) add_references(references, bench, edge, {0.0, 1.0, 2.0});
    for (auto& glitch : report.glitches) add_glitch_sweep(references, bench, glitch, report.slew, report.ratio);
    references.run(bench);

    // direct extremes over skew
    for (auto& edge : report.edges) {
        set_windows(bench.context(), edge);
        for (Phase phase : phases) search_arc(bench, edge, edge.arc(phase));
        for (const auto& failure : failures(edge, report.corner)) report.failures.push_back(failure);
    }

    // grounded runs at the factors, where the node capacitance stays positive
    Batch at_factors;
    for (auto& edge : report.edges)
        for (Phase phase : {Phase::anti_phase, Phase::in_phase}) {
            double factor = edge.factor(phase);
            if (!(grounded_node_capacitance(edge.cint, edge.ratio, factor) > 0)) {
                std::ostringstream line;
                line << edge.name(phase) << " at " << report.corner << ": ratio " << edge.ratio << ", k " << factor;
                report.out_of_reach.push_back(line.str());
                bench.runner().skip_jobs(1);
                continue;
            }
            ArcRecord& arc = edge.arc(phase);
            arc.grounded_at_factor.emplace();
            at_factors.add(*edge.net, Case::grounded(edge.edge, edge.slew, edge.ratio, factor, bench.quiet_stop()),
                           *arc.grounded_at_factor);
        }
    at_factors.run(bench);
    for (const auto& edge : report.edges)
        for (Phase phase : phases)
            if (edge.arc(phase).grounded_at_factor && edge.arc(phase).grounded_at_factor->double_edge)
                throw Error(edge.name(phase) + ": grounded run at the factor has a double edge");

    report.runs = bench.runs();
    return report;
}

}  // namespace kaptra::bench
