// Receiver first stages: tables, DC output, capacitance fit, and the stages of the real kit's receivers

#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "error.h"
#include "surrogate/receiver_stage.h"

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Biquadratic with every coefficient different, which the table must reproduce exactly
double biquadratic(double p, double n) {
    return 1 + 2 * p - 3 * n + 4 * p * n + 5 * p * p - 6 * n * n + 7 * p * p * n - 8 * p * n * n + 9 * p * p * n * n;
}
double biquadratic_by_pin(double p, double n) { return 2 + 4 * n + 10 * p + 14 * p * n - 8 * n * n + 18 * p * n * n; }
double biquadratic_by_stage(double p, double n) { return -3 + 4 * p - 12 * n + 7 * p * p - 16 * p * n + 18 * p * p * n; }

StageTable table_of(const std::vector<double>& pins, const std::vector<double>& stages,
                    const std::function<double(double, double)>& f) {
    StageTable table;
    table.cell = "CELL_TEST";
    table.pin = "A";
    table.output = "net7";
    table.pin_levels = pins;
    table.stage_levels = stages;
    table.table.assign(pins.size(), std::vector<double>(stages.size()));
    for (size_t i = 0; i < pins.size(); ++i)
        for (size_t j = 0; j < stages.size(); ++j) table.table[i][j] = f(pins[i], stages[j]);
    return table;
}

// Uneven levels both ways
StageTable biquadratic_table() {
    return table_of({-0.3, -0.1, 0.2, 0.35, 0.7, 1.0}, {-0.3, 0.0, 0.15, 0.5, 0.8, 1.0}, biquadratic);
}

// Table

TEST(ReceiverStageTable, CornersAllDiffer) {
    StageTable table = biquadratic_table();
    std::vector<double> corners = {table.table.front().front(), table.table.front().back(), table.table.back().front(),
                                   table.table.back().back()};
    for (size_t a = 0; a < corners.size(); ++a)
        for (size_t b = a + 1; b < corners.size(); ++b) EXPECT_NE(corners[a], corners[b]);
}

TEST(ReceiverStageTable, OffTheGridInBothAxesAndInTheLastInterval) {
    StageTable table = biquadratic_table();
    // first interval, inner, last interval of each axis, and the two axes' last intervals together
    std::vector<std::pair<double, double>> points = {{-0.25, -0.2}, {0.27, 0.33}, {0.9, 0.05},
                                                     {0.1, 0.93},   {0.96, 0.91}, {0.96, -0.29}};
    for (const auto& [p, n] : points) {
        EXPECT_NEAR(table.current(p, n), biquadratic(p, n), 1e-12) << p << " " << n;
        EXPECT_NEAR(table.current_by_pin(p, n), biquadratic_by_pin(p, n), 1e-11) << p << " " << n;
        EXPECT_NEAR(table.current_by_stage(p, n), biquadratic_by_stage(p, n), 1e-11) << p << " " << n;
    }
}

TEST(ReceiverStageTable, DerivativesAreThoseOfTheInterpolant) {
    // a table that the cubic cannot reproduce, so the slopes come from the patch alone
    StageTable table = table_of({-0.3, 0.0, 0.4, 0.7, 1.0}, {-0.3, 0.1, 0.35, 0.6, 1.0},
                                [](double p, double n) { return std::exp(2 * p) * std::sin(3 * n) + p * p * p * n; });
    double h = 1e-6;
    for (const auto& [p, n] : std::vector<std::pair<double, double>>{{0.21, 0.47}, {0.93, 0.88}, {-0.2, 0.2}}) {
        double by_pin = (table.current(p + h, n) - table.current(p - h, n)) / (2 * h);
        double by_stage = (table.current(p, n + h) - table.current(p, n - h)) / (2 * h);
        EXPECT_NEAR(table.current_by_pin(p, n), by_pin, 1e-6);
        EXPECT_NEAR(table.current_by_stage(p, n), by_stage, 1e-6);
    }
}

TEST(ReceiverStageTable, GridPointsAreTheTableValues) {
    StageTable table = table_of({-0.3, 0.0, 0.4, 0.7, 1.0}, {-0.3, 0.1, 0.35, 0.6, 1.0},
                                [](double p, double n) { return std::exp(2 * p) * std::sin(3 * n) + p * p * p * n; });
    for (size_t i = 0; i < table.pin_levels.size(); ++i)
        for (size_t j = 0; j < table.stage_levels.size(); ++j)
            EXPECT_NEAR(table.current(table.pin_levels[i], table.stage_levels[j]), table.table[i][j], 1e-12);
}

TEST(ReceiverStageTable, JustPastEachEndOfTheLevelsIsAnError) {
    StageTable table = biquadratic_table();
    EXPECT_NO_THROW(table.current(-0.3, 1.0));
    EXPECT_NO_THROW(table.current(1.0, -0.3));
    double past = 1e-6;
    std::string message = error_of([&] { table.current(-0.3 - past, 0.5); });
    EXPECT_TRUE(contains(message, "CELL_TEST A group to net7: pin -0.300001 V, stage 0.5 V lies outside the table"))
        << message;
    message = error_of([&] { table.current_by_pin(1.0 + past, 0.5); });
    EXPECT_TRUE(contains(message, "pin 1.000001 V, stage 0.5 V lies outside")) << message;
    message = error_of([&] { table.current_by_stage(0.5, -0.3 - past); });
    EXPECT_TRUE(contains(message, "pin 0.5 V, stage -0.300001 V lies outside")) << message;
    message = error_of([&] { table.current(0.5, 1.0 + past); });
    EXPECT_TRUE(contains(message, "pin 0.5 V, stage 1.000001 V lies outside")) << message;
    message = error_of([&] { table.current(std::nan(""), 0.5); });
    EXPECT_TRUE(contains(message, "lies outside the table")) << message;
}

TEST(ReceiverStageTable, PinCapacitanceIsLinearAndHeldBeyondItsKnots) {
    StageTable table = biquadratic_table();
    table.cp_volts = {0.0, 0.35, 0.7};
    table.cp_farads = {0.3 * fF, 0.2 * fF, 0.26 * fF};
    EXPECT_NEAR(table.pin_capacitance(0.1), (0.3 - 0.1 / 0.35 * 0.1) * fF, 1e-24);
    EXPECT_NEAR(table.pin_capacitance(0.6), (0.2 + 0.25 / 0.35 * 0.06) * fF, 1e-24);
    EXPECT_EQ(table.pin_capacitance(-0.2), 0.3 * fF);
    EXPECT_EQ(table.pin_capacitance(0.9), 0.26 * fF);
    table.cp_farads.clear();
    EXPECT_TRUE(contains(error_of([&] { table.pin_capacitance(0.1); }), "CELL_TEST A group to net7: no fitted pin"));
}

// DC output

config::ReceiverCharacterisation three_level_settings() {
    config::ReceiverCharacterisation settings;
    settings.pin_slews = {10 * ps, 30 * ps, 90 * ps};
    settings.level_low = -0.3;
    settings.level_high = 1.0;
    settings.level_step = 0.65;
    return settings;
}

// Two groups on one pin and one on the next, as the DC deck numbers them
FoundStages made_up_stages() {
    FoundStages found;
    FoundStages::Receiver first;
    first.cell = "CELL_TEST";
    first.pin = "A";
    first.count = 3;
    first.groups.resize(2);
    first.groups[0].output = "net7";
    first.groups[1].output = "net9";
    FoundStages::Receiver second;
    second.cell = "CELL_OTHER";
    second.pin = "B";
    second.groups.resize(1);
    second.groups[0].output = "QB";
    found.receivers = {first, second};
    return found;
}

std::string dc_case(const std::string& name) { return read_all(case_path("receiver_stage/" + name)); }

TEST(ReceiverStageDcOutput, TablesTakeTheCurrentIntoTheStage) {
    std::vector<StageTable> tables = read_stage_tables(dc_case("dc_good.txt"), made_up_stages(), three_level_settings());
    ASSERT_EQ(tables.size(), 3u);
    EXPECT_EQ(tables[0].label(), "CELL_TEST A group to net7");
    EXPECT_EQ(tables[1].label(), "CELL_TEST A group to net9");
    EXPECT_EQ(tables[2].label(), "CELL_OTHER B group to QB");
    EXPECT_EQ(tables[0].copies, 3);
    EXPECT_EQ(tables[2].copies, 1);
    ASSERT_EQ(tables[1].pin_levels.size(), 3u);
    ASSERT_EQ(tables[1].stage_levels.size(), 3u);
    for (size_t k = 0; k < 3; ++k) {
        EXPECT_NEAR(tables[1].pin_levels[k], -0.3 + 0.65 * k, 1e-12);
        EXPECT_NEAR(tables[1].stage_levels[k], -0.3 + 0.65 * k, 1e-12);
    }

    // the file's meter currents, negated; the pin sweeps fastest
    EXPECT_NEAR(tables[0].table[0][0], 1.2e-6, 1e-18);
    EXPECT_NEAR(tables[0].table[2][0], 3.2e-6, 1e-18);
    EXPECT_NEAR(tables[0].table[0][2], 1.6e-6, 1e-18);
    EXPECT_NEAR(tables[1].table[1][1], 4.63e-6, 1e-18);
    EXPECT_NEAR(tables[2].table[2][2], 10.32e-6, 1e-18);
    EXPECT_NEAR(tables[2].table[1][2], 7.26e-6, 1e-18);
}

TEST(ReceiverStageDcOutput, GarbledValueNamesTheGroupAndPoint) {
    std::string message =
        error_of([] { read_stage_tables(dc_case("dc_garbled.txt"), made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, "receiver DC output of CELL_TEST A group to net9: \"1.2.3e-06\" at pin 0.35 V, "
                                  "stage 0.35 V is not a finite number"))
        << message;
}

TEST(ReceiverStageDcOutput, NotANumberNamesTheGroupAndPoint) {
    std::string message =
        error_of([] { read_stage_tables(dc_case("dc_not_finite.txt"), made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, "CELL_OTHER B group to QB: \"nan\" at pin 0.35 V, stage 0.35 V")) << message;
}

TEST(ReceiverStageDcOutput, MissingPointsAreNamed) {
    std::string message =
        error_of([] { read_stage_tables(dc_case("dc_short.txt"), made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, "the point pin 0.35 V, stage 1 V and the 1 after it are missing")) << message;
    EXPECT_TRUE(contains(message, "CELL_TEST A group to net7, CELL_TEST A group to net9, CELL_OTHER B group to QB"))
        << message;
}

TEST(ReceiverStageDcOutput, ShortRowIsAnError) {
    std::string message =
        error_of([] { read_stage_tables(dc_case("dc_short_row.txt"), made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, "the row of pin 1 V, stage 0.35 V has 5 values, the header 6")) << message;
}

TEST(ReceiverStageDcOutput, PointsOutOfOrderAreAnError) {
    std::string message =
        error_of([] { read_stage_tables(dc_case("dc_out_of_order.txt"), made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, "row 2 is at pin 1 V, stage -0.3 V where the grid has pin 0.35 V, stage -0.3 V"))
        << message;
}

TEST(ReceiverStageDcOutput, MissingColumnNamesTheGroup) {
    std::string message =
        error_of([] { read_stage_tables(dc_case("dc_missing_column.txt"), made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, "receiver DC output of CELL_OTHER B group to QB: no column i(vmeter_r1g0)")) << message;
}

TEST(ReceiverStageDcOutput, ExtraRowAndEmptyOutputAreErrors) {
    std::string message =
        error_of([] { read_stage_tables(dc_case("dc_extra_row.txt"), made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, "more rows than the 9 points of the grid")) << message;
    message = error_of([] { read_stage_tables("\n\n", made_up_stages(), three_level_settings()); });
    EXPECT_TRUE(contains(message, ": empty")) << message;
}

TEST(ReceiverStageDcOutput, LevelsThatDoNotMakeWholeStepsAreAnError) {
    config::ReceiverCharacterisation settings = three_level_settings();
    settings.level_step = 0.6;
    std::string message = error_of([&] { read_stage_tables(dc_case("dc_good.txt"), made_up_stages(), settings); });
    EXPECT_TRUE(contains(message, "1.3 V of levels is not a whole number of 0.6 V steps")) << message;
}

// Capacitance fit on a made-up stage

constexpr double vdd = 0.7;

double logistic(double x) { return 1 / (1 + std::exp(-x)); }

// A resistive inverter whose pull-up and pull-down turn over around its threshold
std::function<double(double, double)> inverter(double conductance, double threshold, double width) {
    return [=](double p, double n) {
        return conductance * (logistic((threshold - p) / width) * (vdd - n) - logistic((p - threshold) / width) * n);
    };
}

struct MadeUpGroup {
    StageTable table;
    double cm = 0, cn = 0;
};

MadeUpGroup made_up_group(const std::string& output, std::function<double(double, double)> f, double cm, double cn) {
    std::vector<double> levels;
    for (int i = 0; i <= 52; ++i) levels.push_back(-0.3 + 0.025 * i);
    MadeUpGroup group{table_of(levels, levels, f), cm, cn};
    group.table.output = output;
    return group;
}

std::vector<double> made_up_cp() { return {0.32 * fF, 0.27 * fF, 0.24 * fF, 0.30 * fF}; }

double cp_at(double p) {
    StageTable knots;
    knots.cp_volts = {0, vdd / 3, 2 * vdd / 3, vdd};
    knots.cp_farads = made_up_cp();
    return knots.pin_capacitance(p);
}

// Raised-cosine pin ramp starting at 20 ps, each stage integrated by the trapezoidal rule at a step far
// finer than the 0.5 ps samples, and the pin current from the equations at each sample
PinRamp made_up_ramp(const std::vector<MadeUpGroup>& groups, bench::Edge edge, double slew) {
    double start = edge == bench::Edge::rise ? 0 : vdd, other = vdd - start;
    double ramp = slew / 0.8, begin = 20 * ps;
    auto pin = [&](double t) {
        if (t <= begin) return start;
        if (t >= begin + ramp) return other;
        return start + (other - start) * 0.5 * (1 - std::cos(M_PI * (t - begin) / ramp));
    };
    auto pin_slope = [&](double t) {
        if (t <= begin || t >= begin + ramp) return 0.0;
        return (other - start) * 0.5 * M_PI / ramp * std::sin(M_PI * (t - begin) / ramp);
    };

    PinRamp out;
    out.slew = slew;
    out.edge = edge;
    out.stages.resize(groups.size());
    double fine = 0.005 * ps;
    int per_sample = 100, samples = 601;
    std::vector<double> stage(groups.size(), 0.5 * vdd);

    // settle each stage with the pin held
    for (int k = 0; k < 40000; ++k)
        for (size_t g = 0; g < groups.size(); ++g) {
            const auto& group = groups[g];
            stage[g] += fine * group.table.current(start, stage[g]) / (group.cn + group.cm);
        }

    auto step = [&](double t) {
        for (size_t g = 0; g < groups.size(); ++g) {
            const auto& group = groups[g];
            double c = group.cn + group.cm, p0 = pin(t), p1 = pin(t + fine), n0 = stage[g], n1 = n0;
            double i0 = group.table.current(p0, n0);
            for (int iteration = 0; iteration < 50; ++iteration) {
                double residual = c * (n1 - n0) - 0.5 * fine * (i0 + group.table.current(p1, n1)) - group.cm * (p1 - p0);
                double slope = c - 0.5 * fine * group.table.current_by_stage(p1, n1);
                double update = residual / slope;
                n1 -= update;
                if (std::fabs(update) < 1e-12) break;
            }
            stage[g] = n1;
        }
    };

    for (int k = 0; k < samples; ++k) {
        double t = k * per_sample * fine;
        double slope = pin_slope(t), current = cp_at(pin(t)) * slope;
        for (size_t g = 0; g < groups.size(); ++g) {
            const auto& group = groups[g];
            double stage_slope = (group.table.current(pin(t), stage[g]) + group.cm * slope) / (group.cn + group.cm);
            current += group.cm * (slope - stage_slope);
            out.stages[g].push_back(stage[g]);
        }
        out.time.push_back(t);
        out.pin.push_back(pin(t));
        out.pin_current.push_back(current);
        if (k + 1 < samples)
            for (int j = 0; j < per_sample; ++j) step(t + j * fine);
    }
    return out;
}

std::vector<PinRamp> made_up_ramps(const std::vector<MadeUpGroup>& groups) {
    std::vector<PinRamp> ramps;
    for (double slew : {10 * ps, 30 * ps, 90 * ps})
        for (bench::Edge edge : {bench::Edge::rise, bench::Edge::fall}) ramps.push_back(made_up_ramp(groups, edge, slew));
    return ramps;
}

std::vector<StageTable> tables_of(const std::vector<MadeUpGroup>& groups) {
    std::vector<StageTable> tables;
    for (const auto& group : groups) tables.push_back(group.table);
    return tables;
}

std::vector<MadeUpGroup> two_groups() {
    return {made_up_group("net7", inverter(1e-4, 0.35, 0.05), 0.06 * fF, 0.45 * fF),
            made_up_group("net9", inverter(6e-5, 0.42, 0.04), 0.035 * fF, 0.7 * fF)};
}

TEST(ReceiverStageFit, RecoversTheCapacitancesOfTwoGroupsOnOnePin) {
    std::vector<MadeUpGroup> groups = two_groups();
    std::vector<StageTable> tables = tables_of(groups);
    fit_capacitances(tables, made_up_ramps(groups), vdd);

    std::vector<double> cp = made_up_cp();
    ASSERT_EQ(tables[0].cp_farads.size(), cp.size());
    for (size_t k = 0; k < cp.size(); ++k) {
        EXPECT_NEAR(tables[0].cp_volts[k], vdd * k / 3, 1e-12);
        EXPECT_NEAR(tables[0].cp_farads[k] / cp[k], 1, 0.01) << "knot " << k;
        EXPECT_EQ(tables[1].cp_farads[k], 0) << "knot " << k;
    }
    for (size_t g = 0; g < groups.size(); ++g) {
        EXPECT_NEAR(tables[g].cm / groups[g].cm, 1, 0.01) << tables[g].label();
        EXPECT_NEAR(tables[g].cn / groups[g].cn, 1, 0.01) << tables[g].label();
    }
}

TEST(ReceiverStageFit, RecoversTheCapacitancesOfOneGroup) {
    std::vector<MadeUpGroup> groups = {two_groups()[1]};
    std::vector<StageTable> tables = tables_of(groups);
    fit_capacitances(tables, made_up_ramps(groups), vdd);
    std::vector<double> cp = made_up_cp();
    for (size_t k = 0; k < cp.size(); ++k) EXPECT_NEAR(tables[0].cp_farads[k] / cp[k], 1, 0.01) << "knot " << k;
    EXPECT_NEAR(tables[0].cm / groups[0].cm, 1, 0.01);
    EXPECT_NEAR(tables[0].cn / groups[0].cn, 1, 0.01);
}

TEST(ReceiverStageFit, NegativeMillerCapacitanceNamesTheGroup) {
    std::vector<MadeUpGroup> groups = two_groups();
    groups[1].cm = -0.02 * fF;
    std::vector<StageTable> tables = tables_of(groups);
    std::string message = error_of([&] { fit_capacitances(tables, made_up_ramps(groups), vdd); });
    EXPECT_TRUE(contains(message, "CELL_TEST A group to net9 (Cm): fitted capacitance -0.0")) << message;
    EXPECT_TRUE(contains(message, "fF is not positive")) << message;
}

TEST(ReceiverStageFit, StageThatNeverMovesIsShortOfFullRank) {
    std::vector<MadeUpGroup> groups = two_groups();
    groups[1] = made_up_group("net9", [](double, double) { return 0.0; }, 0.0, 0.7 * fF);
    std::vector<StageTable> tables = tables_of(groups);
    std::string message = error_of([&] { fit_capacitances(tables, made_up_ramps(groups), vdd); });
    EXPECT_TRUE(contains(message, "capacitance fit without full rank, 7 of 8: the ramps do not determine "
                                  "CELL_TEST A group to net9 (Cn)"))
        << message;
}

TEST(ReceiverStageFit, RampWithoutAGroupStageIsAnError) {
    std::vector<MadeUpGroup> groups = two_groups();
    std::vector<PinRamp> ramps = made_up_ramps({groups[0]});
    std::vector<StageTable> tables = tables_of(groups);
    std::string message = error_of([&] { fit_capacitances(tables, ramps, vdd); });
    EXPECT_TRUE(contains(message, "pin ramp of the rise copy at 10 ps is short or lacks a group's stage")) << message;
}

}  // namespace
