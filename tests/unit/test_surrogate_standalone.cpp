// Fitted arcs as plain values, and training runs asked for and read back by their exact case

#include "support.h"
#include "surrogate_fitting.h"

#include <gtest/gtest.h>

#include <memory>
#include <type_traits>
#include <vector>

#include "surrogate/scalar_basis.h"
#include "surrogate/training.h"
#include "surrogate/waveform_basis.h"

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;
using kaptra::surrogate::Edge;
using kaptra::surrogate::Phase;

constexpr double ps = 1e-12;

// A reference member would make an arc unassignable, so these fail to compile on one
static_assert(std::is_copy_constructible_v<WaveformDelayArc> && std::is_copy_assignable_v<WaveformDelayArc>);
static_assert(std::is_copy_constructible_v<WaveformGlitchArc> && std::is_copy_assignable_v<WaveformGlitchArc>);
static_assert(std::is_copy_constructible_v<ScalarDelayArc> && std::is_copy_assignable_v<ScalarDelayArc>);
static_assert(std::is_copy_constructible_v<ScalarGlitchArc> && std::is_copy_assignable_v<ScalarGlitchArc>);
static_assert(std::is_copy_assignable_v<ArcKey> && std::is_copy_assignable_v<GroundedLine>);

ArcKey rise_anti_phase(const config::Config& config) {
    return ArcKey{config.net("clk_icg"), false, Edge::rise, Phase::anti_phase, false};
}

// Both rounds of the waveform basis's training
void fit(WaveformDelayArc& arc, TrainingPool& pool) {
    arc.want_references(pool);
    pool.run();
    arc.build_references(pool);
    arc.want_corrections(pool);
    pool.run();
    arc.fit_corrections(pool);
}

class SurrogateStandalone : public ::testing::Test {
protected:
    static void SetUpTestSuite() {
        bench_ = new SurrogateBench;
        settings_ = new config::Surrogate(config::load_surrogate(source_dir()));
    }
    static void TearDownTestSuite() {
        delete settings_;
        delete bench_;
    }

    static bench::Bench& bench() { return *bench_->bench; }
    static const config::Net& net() { return bench_->config->net("clk_icg"); }

    static SurrogateBench* bench_;
    static config::Surrogate* settings_;
};

SurrogateBench* SurrogateStandalone::bench_ = nullptr;
config::Surrogate* SurrogateStandalone::settings_ = nullptr;

// A copy

struct Point {
    double slew, ratio, share;   // skew at this share of the window
};
const Point points[] = {{20 * ps, 0.7, 0.5}, {40 * ps, 0.5, 0.25}, {80 * ps, 0.85, 0.75}};

struct Reading {
    Window window;
    Prediction quiet, coupled;
    double delay_k0 = 0, sensitivity = 0;
};

Reading read(const WaveformDelayArc& arc, const Point& point) {
    Reading reading;
    reading.window = arc.window(point.slew, point.ratio);
    double skew = reading.window.start + point.share * (reading.window.end - reading.window.start);
    reading.quiet = arc.quiet(point.slew, point.ratio);
    reading.coupled = arc.coupled(point.slew, point.ratio, skew);
    reading.delay_k0 = arc.grounded().delay_k0(point.slew, point.ratio);
    reading.sensitivity = arc.grounded().sensitivity(point.slew);
    return reading;
}

void expect_same(const Prediction& copy, const Prediction& original, const std::string& what) {
    EXPECT_EQ(copy.double_edge, original.double_edge) << what;
    EXPECT_EQ(copy.crossings, original.crossings) << what;
    EXPECT_EQ(copy.delay, original.delay) << what;
    EXPECT_EQ(copy.slew, original.slew) << what;
}

// The copy is read after the arc, its pool, its key, its settings, the bench, the runner and the
// configuration are gone
TEST_F(SurrogateStandalone, CopyOutlivesWhatItWasFittedFrom) {
    std::vector<Reading> original;
    Factor original_extreme;
    std::unique_ptr<WaveformDelayArc> copy;
    double cint = 0, step = 0;
    {
        auto own = std::make_unique<SurrogateBench>();
        auto settings = std::make_unique<config::Surrogate>(config::load_surrogate(source_dir()));
        auto key = std::make_unique<ArcKey>(rise_anti_phase(*own->config));
        auto pool = std::make_unique<TrainingPool>(*own->bench, key->net);
        auto arc = std::make_unique<WaveformDelayArc>(*key, own->bench->context(), own->config->bench, *settings);
        fit(*arc, *pool);
        ASSERT_EQ(arc->runs(), 12);
        cint = own->bench->context().kit.line_capacitance(key->net);
        step = settings->skew_step;

        for (const Point& point : points) original.push_back(read(*arc, point));
        original_extreme = arc->extreme(40 * ps, 0.5, cint, true, step);
        copy = std::make_unique<WaveformDelayArc>(*arc);

        arc.reset();
        pool.reset();
        key.reset();
        settings.reset();
        own.reset();
    }

    for (size_t i = 0; i < std::size(points); ++i) {
        Reading reading = read(*copy, points[i]);
        std::string what = "point " + std::to_string(i);
        EXPECT_EQ(reading.window.start, original[i].window.start) << what;
        EXPECT_EQ(reading.window.end, original[i].window.end) << what;
        expect_same(reading.quiet, original[i].quiet, what + " quiet");
        expect_same(reading.coupled, original[i].coupled, what + " coupled");
        EXPECT_EQ(reading.delay_k0, original[i].delay_k0) << what;
        EXPECT_EQ(reading.sensitivity, original[i].sensitivity) << what;
    }
    Factor extreme = copy->extreme(40 * ps, 0.5, cint, true, step);
    EXPECT_EQ(extreme.skew, original_extreme.skew);
    EXPECT_EQ(extreme.delay, original_extreme.delay);
    EXPECT_EQ(extreme.k, original_extreme.k);
    EXPECT_EQ(extreme.dcc, original_extreme.dcc);
    EXPECT_NE(copy->notes(), "");
}

// Each run's values stay together: the places of two correction runs swapped between their tables
// move those two runs and change the fitted correction
TEST_F(SurrogateStandalone, SwappedPlacesMoveTheirRunsAndChangeTheFit) {
    ASSERT_EQ(settings_->waveform.corrections[1].skew, "middle");
    ASSERT_EQ(settings_->waveform.corrections[2].skew, "start");
    config::Surrogate swapped = *settings_;
    std::swap(swapped.waveform.corrections[1].skew, swapped.waveform.corrections[2].skew);

    ArcKey key = rise_anti_phase(*bench_->config);
    TrainingPool pool(bench(), key.net), swapped_pool(bench(), key.net);
    WaveformDelayArc arc(key, bench().context(), bench_->config->bench, *settings_);
    WaveformDelayArc moved(key, bench().context(), bench_->config->bench, swapped);
    fit(arc, pool);
    fit(moved, swapped_pool);

    int coupled = 0;
    for (const TrainingRun* run : swapped_pool.runs_of(key.name())) {
        const Case& item = run->item;
        if (item.kind != bench::CaseKind::coupled) continue;
        ++coupled;
        Window window = moved.window(item.slew, item.ratio);
        if (item.slew == 40 * ps) {
            EXPECT_EQ(item.ratio, 0.5);
            EXPECT_EQ(item.skew, window.start) << item.label();
        }
        if (item.slew == 80 * ps) {
            EXPECT_EQ(item.ratio, 0.7);
            EXPECT_EQ(item.skew, 0.5 * (window.start + window.end)) << item.label();
        }
    }
    EXPECT_EQ(coupled, 4);

    Eigen::VectorXd before = arc.correction(), after = moved.correction();
    EXPECT_FALSE(before.isApprox(after, 1e-3)) << "b0 b1 b2 " << before.transpose() << " and, swapped, "
                                               << after.transpose();
}

// The pool

TEST_F(SurrogateStandalone, WrongCaseForAHandleNamesBoth) {
    TrainingPool pool(bench(), net());
    double stop = bench().quiet_stop();
    RunHandle quiet = pool.want("probe", Case::quiet(Edge::rise, Phase::anti_phase, 10 * ps, 0.85, stop));
    RunHandle grounded = pool.want("probe", Case::grounded(Edge::rise, 20 * ps, 0.85, 0, stop));
    pool.run();
    EXPECT_EQ(pool.at(quiet).item.kind, bench::CaseKind::quiet);
    EXPECT_EQ(pool.at(grounded).item.kind, bench::CaseKind::grounded);

    std::string message = error_of([&] { pool.at(RunHandle{quiet.index, grounded.item}); });
    EXPECT_TRUE(contains(message, "training run 0 of clk_icg is quiet rise anti_phase slew=10ps ratio=0.85")) << message;
    EXPECT_TRUE(contains(message, "not grounded rise k=0 slew=20ps ratio=0.85")) << message;

    message = error_of([&] { pool.at(RunHandle{grounded.index, quiet.item}); });
    EXPECT_TRUE(contains(message, "training run 1 of clk_icg is grounded rise k=0 slew=20ps")) << message;
    EXPECT_TRUE(contains(message, "not quiet rise anti_phase slew=10ps")) << message;

    message = error_of([&] { pool.at(RunHandle{2, quiet.item}); });
    EXPECT_TRUE(contains(message, "training run 2 of clk_icg, asked for as quiet rise anti_phase slew=10ps")) << message;
    EXPECT_TRUE(contains(message, "is not in the pool of 2")) << message;
}

TEST_F(SurrogateStandalone, CaseNotYetRunIsNamed) {
    TrainingPool pool(bench(), net());
    RunHandle quiet =
        pool.want("probe", Case::quiet(Edge::fall, Phase::in_phase, 40 * ps, 0.5, bench().quiet_stop()));
    std::string message = error_of([&] { pool.at(quiet); });
    EXPECT_TRUE(contains(message, "training run 0 of clk_icg (quiet fall in_phase slew=40ps ratio=0.5")) << message;
    EXPECT_TRUE(contains(message, "has not run")) << message;
}

// Runs are kept by their exact values, so two cases whose labels read the same are two runs
TEST_F(SurrogateStandalone, CasesApartBelowTheLabelsDigitsAreTwoRuns) {
    TrainingPool pool(bench(), net());
    double stop = bench().quiet_stop();
    Case first = Case::quiet(Edge::rise, Phase::anti_phase, 10 * ps, 0.85, stop);
    Case second = Case::quiet(Edge::rise, Phase::anti_phase, 10 * ps * (1 + 1e-8), 0.85, stop);
    ASSERT_EQ(first.label(), second.label());

    RunHandle a = pool.want("probe", first), b = pool.want("probe", second), again = pool.want("probe", first);
    EXPECT_NE(a.index, b.index);
    EXPECT_EQ(again.index, a.index);
    EXPECT_EQ(pool.count("probe"), 2);

    // the message writes both out in full
    std::string message = error_of([&] { pool.at(RunHandle{a.index, second}); });
    EXPECT_TRUE(contains(message, "(slew 9.9999999999999994e-12 s, ratio 0.84999999999999998")) << message;
    EXPECT_TRUE(contains(message, "(slew 1.0000000099999999e-11 s")) << message;

    // an arc that asks twice counts the run once
    pool.want("other", first);
    pool.want("other", first);
    EXPECT_EQ(pool.count("other"), 1);
}

// Building twice

TEST_F(SurrogateStandalone, ScalarReferencesBuiltTwiceReadTheSame) {
    ArcKey key = rise_anti_phase(*bench_->config);
    TrainingPool pool(bench(), key.net);
    ScalarDelayArc arc(key, bench().context(), *settings_);
    arc.want_references(pool);
    pool.run();
    arc.build_references(pool);

    const double slews[] = {10 * ps, 25 * ps, 80 * ps};
    std::vector<Prediction> quiet;
    std::vector<double> grounded;
    for (double slew : slews) {
        quiet.push_back(arc.quiet(slew, 0.5));
        grounded.push_back(arc.grounded().delay_k0(slew, 0.5));
    }
    double edge = arc.edge_skew(20 * ps), alignment = arc.alignment(20 * ps, edge);
    Window window = arc.window(20 * ps, 0.7);
    int runs = arc.runs();

    arc.build_references(pool);
    for (size_t i = 0; i < std::size(slews); ++i) {
        expect_same(arc.quiet(slews[i], 0.5), quiet[i], "quiet " + std::to_string(i));
        EXPECT_EQ(arc.grounded().delay_k0(slews[i], 0.5), grounded[i]) << i;
    }
    EXPECT_EQ(arc.edge_skew(20 * ps), edge);
    EXPECT_EQ(arc.alignment(20 * ps, edge), alignment);
    EXPECT_EQ(arc.window(20 * ps, 0.7).start, window.start);
    EXPECT_EQ(arc.window(20 * ps, 0.7).end, window.end);
    EXPECT_EQ(arc.runs(), runs);
    EXPECT_EQ(runs, 7);
}

}  // namespace
