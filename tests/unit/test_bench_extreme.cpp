// Searched extremes of the report point against direct runs beside their span, from ngspice runs

#include "support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "bench/arc.h"
#include "bench/report_sweep.h"
#include "kit/context.h"

namespace {

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

constexpr double ps = 1e-12;

// The searched best of one in-phase fall arc at 20 ps and ratio 0.7 must lie inside the span that the
// search covered, and a run one coarse spacing before that span must not be faster.
void expect_best_inside_span(const std::string& net, const std::string& corner) {
    config::Config config = config::load(source_dir());
    char pattern[] = "/tmp/kaptra-extreme-XXXXXX";
    fs::path folder = mkdtemp(pattern);
    DeckContext context = coupled_net_context(config, kit::own_context(config, corner, folder / "kit"));
    spice::RunnerOptions options = runner_options(config, folder / "runs", folder / "cache");
    options.progress = false;
    spice::Runner runner(options);
    Bench bench(config, context, runner, true);

    std::vector<config::Net> nets{config.net(net)};
    std::vector<EdgeRecord> edges = edge_records(bench, nets, 20 * ps, 0.7);
    EdgeRecord& edge = edges[1];
    ASSERT_EQ(edge.edge, Edge::fall);
    Batch references;
    add_references(references, bench, edge, {});
    references.run(bench);
    set_windows(context, edge);
    ArcRecord& arc = edge.in_phase;
    search_arc(bench, edge, arc);
    ASSERT_TRUE(arc.extreme);
    ASSERT_TRUE(arc.searched);

    const Window& span = *arc.searched;
    double spacing = (arc.window.end - arc.window.start) / (config.bench.search_coarse - 1);
    EXPECT_GT(arc.extreme->skew, span.start + 0.5 * spacing)
        << net << " at " << corner << ": best " << arc.extreme->value / ps << " ps at " << arc.extreme->skew / ps
        << " ps, searched from " << span.start / ps << " to " << span.end / ps << " ps";
    EXPECT_LT(arc.extreme->skew, span.end - 0.5 * spacing);

    Measured before;
    Batch outside;
    Case item = Case::coupled(edge.edge, arc.phase, edge.slew, edge.ratio, span.start - spacing, 0);
    item.tstop = bench.coupled_stop(arc.quiet, item);
    outside.add(*edge.net, item, before);
    outside.run(bench);
    ASSERT_FALSE(before.double_edge);
    EXPECT_GE(before.delay, arc.extreme->value)
        << net << " at " << corner << ": a run at " << (span.start - spacing) / ps << " ps gives "
        << before.delay / ps << " ps against the best " << arc.extreme->value / ps << " ps at "
        << arc.extreme->skew / ps << " ps";

    std::error_code ignored;
    fs::remove_all(folder, ignored);
}

// The window's start held the reported best of these two (53.4 ps at 20.2 ps of skew at tt, 71.0 ps at
// 25.2 ps at ss), while runs before it gave less delay.
TEST(BenchExtreme, AsrFallInPhaseBestInsideItsSpanAtTT) { expect_best_inside_span("q_asr", "tt"); }
TEST(BenchExtreme, DffhFallInPhaseBestInsideItsSpanAtSS) { expect_best_inside_span("q_dffh", "ss"); }

}  // namespace
