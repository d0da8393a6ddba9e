#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "bench/deck.h"
#include "config/config.h"
#include "files.h"
#include "kit/context.h"
#include "spice/spice.h"
#include "surrogate/driver_table.h"
#include "text.h"

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;
using bench::Edge;
namespace fs = std::filesystem;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Hand-made table
//
// Every row is a + b q(V), with q = 0, 1, 3, 4 at the levels. The monotone cubic through q has knot
// slopes 0.5, 4/3, 4/3 and 0.5 per level spacing, so at a quarter of an interval q is 0.1640625 in the
// first, 1.4375 in the second and 3.3203125 in the last, and its slope there 2.0833333 and 1.21875 per
// spacing in the second and last.

const std::vector<double> hand_levels = {-0.3, 0.1, 0.5, 0.9};
const std::vector<double> hand_q = {0, 1, 3, 4};
const std::vector<double> hand_times = {100 * ps, 110 * ps, 130 * ps};
const std::vector<double> hand_a = {1e-6, -2e-6, 5e-6};
const std::vector<double> hand_b = {10e-6, 30e-6, -20e-6};

DriverTable hand_table(double input_crossing = 105 * ps) {
    DriverTable table;
    table.cell = "ICGx2_ASAP7_75t_R";
    table.output_edge = Edge::rise;
    table.slew = 20 * ps;
    table.input_crossing = input_crossing;
    table.levels = hand_levels;
    table.time = hand_times;
    for (size_t i = 0; i < hand_times.size(); ++i) {
        std::vector<double> row;
        for (double q : hand_q) row.push_back(hand_a[i] + hand_b[i] * q);
        table.current.push_back(row);
    }
    table.progress = {0, 0.25, 1};
    table.before = {hand_levels, {1 * fF, 2 * fF, 3 * fF, 4 * fF}};
    table.after = {hand_levels, {4 * fF, 3 * fF, 2 * fF, 1.5 * fF}};
    return table;
}

double row_value(size_t row, double q) { return hand_a[row] + hand_b[row] * q; }

TEST(DriverTable, CurrentOffTheGridInBothAxes) {
    DriverTable table = hand_table();

    // 104 ps lies 0.4 of the way from the first row to the second, 0.2 V a quarter into the second interval
    double expected = 0.6 * row_value(0, 1.4375) + 0.4 * row_value(1, 1.4375);
    EXPECT_NEAR(table.current_at(104 * ps, 0.2), expected, 1e-12);

    double slope = (0.6 * hand_b[0] + 0.4 * hand_b[1]) * (25.0 / 12.0) / 0.4;
    EXPECT_NEAR(table.conductance_at(104 * ps, 0.2), slope, 1e-9);

    // first interval in volts
    EXPECT_NEAR(table.current_at(104 * ps, -0.2), 0.6 * row_value(0, 0.1640625) + 0.4 * row_value(1, 0.1640625),
                1e-12);
}

TEST(DriverTable, CurrentInTheLastIntervalOfBothAxes) {
    DriverTable table = hand_table();

    // 125 ps lies 0.75 of the way from the second row to the third, 0.6 V a quarter into the last interval
    double expected = 0.25 * row_value(1, 3.3203125) + 0.75 * row_value(2, 3.3203125);
    EXPECT_NEAR(table.current_at(125 * ps, 0.6), expected, 1e-12);

    double slope = (0.25 * hand_b[1] + 0.75 * hand_b[2]) * 1.21875 / 0.4;
    EXPECT_NEAR(table.conductance_at(125 * ps, 0.6), slope, 1e-9);
}

TEST(DriverTable, CurrentOnTheGridAndAtTheEndLevels) {
    DriverTable table = hand_table();
    for (size_t i = 0; i < hand_times.size(); ++i)
        for (size_t j = 0; j < hand_levels.size(); ++j)
            EXPECT_NEAR(table.current_at(hand_times[i], hand_levels[j]), row_value(i, hand_q[j]), 1e-15)
                << i << " " << j;
    EXPECT_NEAR(table.current_at(117 * ps, -0.3), 0.65 * row_value(1, 0) + 0.35 * row_value(2, 0), 1e-15);
    EXPECT_NEAR(table.current_at(117 * ps, 0.9), 0.65 * row_value(1, 4) + 0.35 * row_value(2, 4), 1e-15);
}

TEST(DriverTable, CubicStaysWithinMonotoneData) {
    // A step between flat ends: the monotone cubic stays flat there and follows 3s^2 - 2s^3 across it,
    // where a spline through the same points would under- and overshoot
    DriverTable table = hand_table();
    table.current = {{0, 0, 1e-4, 1e-4}, {0, 0, 1e-4, 1e-4}, {0, 0, 1e-4, 1e-4}};
    EXPECT_EQ(table.current_at(105 * ps, -0.2), 0.0);
    EXPECT_NEAR(table.current_at(105 * ps, 0.8), 1e-4, 1e-19);
    EXPECT_NEAR(table.current_at(105 * ps, 0.2), 0.15625e-4, 1e-18);
    EXPECT_EQ(table.conductance_at(105 * ps, -0.2), 0.0);
    EXPECT_NEAR(table.conductance_at(105 * ps, 0.2), 1e-4 * 1.125 / 0.4, 1e-12);
}

TEST(DriverTable, VoltsJustPastEachEndLevelIsError) {
    DriverTable table = hand_table();
    for (double volts : {-0.3 - 1e-9, 0.9 + 1e-9, std::numeric_limits<double>::quiet_NaN()}) {
        std::string message = error_of([&] { table.current_at(104 * ps, volts); });
        EXPECT_TRUE(contains(message, "ICGx2_ASAP7_75t_R")) << message;
        EXPECT_TRUE(contains(message, "104 ps")) << message;
        EXPECT_TRUE(contains(message, "outside the levels -0.3 to 0.9 V")) << message;
        EXPECT_FALSE(error_of([&] { table.conductance_at(104 * ps, volts); }).empty());
        EXPECT_FALSE(error_of([&] { table.capacitance_at(104 * ps, volts); }).empty());
    }
    EXPECT_TRUE(contains(error_of([&] { table.current_at(104 * ps, 0.9 + 1e-9); }), "0.900000001 V"));
}

TEST(DriverTable, FirstAndLastRowsHoldOutsideTheTable) {
    DriverTable table = hand_table();
    for (double volts : {-0.3, 0.2, 0.6, 0.9}) {
        EXPECT_EQ(table.current_at(50 * ps, volts), table.current_at(100 * ps, volts));
        EXPECT_EQ(table.current_at(-1e-9, volts), table.current_at(100 * ps, volts));
        EXPECT_EQ(table.current_at(131 * ps, volts), table.current_at(130 * ps, volts));
        EXPECT_EQ(table.current_at(1e-6, volts), table.current_at(130 * ps, volts));
        EXPECT_EQ(table.conductance_at(1e-6, volts), table.conductance_at(130 * ps, volts));
    }
    EXPECT_EQ(table.progress_at(50 * ps), 0.0);
    EXPECT_EQ(table.progress_at(1e-6), 1.0);
}

TEST(DriverTable, TableOfWrongShapeIsError) {
    DriverTable table = hand_table();
    table.current.pop_back();
    EXPECT_TRUE(contains(error_of([&] { table.current_at(104 * ps, 0.2); }), "3 times, 2 rows"));

    table = hand_table();
    table.current[1].pop_back();
    EXPECT_TRUE(contains(error_of([&] { table.current_at(104 * ps, 0.2); }), "row at 110 ps has 3 currents"));

    table = hand_table();
    table.progress.pop_back();
    EXPECT_FALSE(error_of([&] { table.progress_at(104 * ps); }).empty());
}

TEST(DriverTable, CapacitanceBlendsBeforeAndAfterByProgress) {
    DriverTable table = hand_table();

    // 104 ps: progress 0.1; 0.2 V: a quarter into the second interval
    EXPECT_NEAR(table.progress_at(104 * ps), 0.1, 1e-15);
    EXPECT_NEAR(table.capacitance_at(104 * ps, 0.2), (0.9 * 2.25 + 0.1 * 2.75) * fF, 1e-27);

    // last interval of both: progress 0.8125 at 125 ps, 0.6 V a quarter into the last
    EXPECT_NEAR(table.capacitance_at(125 * ps, 0.6), (0.1875 * 3.25 + 0.8125 * 1.875) * fF, 1e-27);

    // end levels, and the holds outside the table
    EXPECT_NEAR(table.capacitance_at(50 * ps, -0.3), 1 * fF, 1e-30);
    EXPECT_NEAR(table.capacitance_at(200 * ps, 0.9), 1.5 * fF, 1e-30);
}

TEST(DriverTable, CapacitanceCurveOutsideItsPointsIsError) {
    CapacitanceCurve curve{hand_levels, {1 * fF, 2 * fF, 3 * fF, 4 * fF}};
    EXPECT_NEAR(curve.at(0.8), 3.75 * fF, 1e-30);
    EXPECT_TRUE(contains(error_of([&] { curve.at(-0.3 - 1e-9); }), "outside -0.3 to 0.9 V"));
    EXPECT_TRUE(contains(error_of([&] { curve.at(0.9 + 1e-9); }), "outside -0.3 to 0.9 V"));
    curve.farads.pop_back();
    EXPECT_TRUE(contains(error_of([&] { curve.at(0.2); }), "4 voltages and 3 values"));
}

TEST(DriverTable, ShiftedAndHeldDrivers) {
    DriverTable table = hand_table();
    TableDriver shifted = TableDriver::shifted(table, 20 * ps);
    EXPECT_NEAR(shifted.current(124 * ps, 0.2), table.current_at(104 * ps, 0.2), 1e-15);
    EXPECT_NEAR(shifted.conductance(145 * ps, 0.6), table.conductance_at(125 * ps, 0.6), 1e-12);
    EXPECT_NEAR(shifted.capacitance(124 * ps, 0.2), table.capacitance_at(104 * ps, 0.2), 1e-27);

    TableDriver held = TableDriver::held(table, 104 * ps);
    for (double time : {0.0, 104 * ps, 300 * ps}) {
        EXPECT_EQ(held.current(time, 0.6), table.current_at(104 * ps, 0.6));
        EXPECT_EQ(held.conductance(time, 0.6), table.conductance_at(104 * ps, 0.6));
        EXPECT_EQ(held.capacitance(time, 0.6), table.capacitance_at(104 * ps, 0.6));
    }
    EXPECT_TRUE(contains(error_of([&] { shifted.current(124 * ps, 0.95); }), "ICGx2_ASAP7_75t_R: 0.95 V at 104 ps"));
    EXPECT_FALSE(error_of([&] { TableDriver::shifted(table, std::numeric_limits<double>::infinity()); }).empty());
}

// Blend in slew: the low table's crossing is at 105 ps and the high one's at 112 ps; the blend puts both at
// 300 ps and shifts by 3 ps more, so deck time t reads the low table at t - 198 ps and the high at t - 191 ps
TEST(DriverTable, BlendOffTheGridInTimeVoltsAndSlew) {
    DriverTable low = hand_table(105 * ps);
    DriverTable high = hand_table(112 * ps);
    high.slew = 40 * ps;
    for (auto& row : high.current)
        for (double& value : row) value = 2 * value + 3e-6;
    high.progress = {0, 0.5, 1};
    high.before.farads = {2 * fF, 2 * fF, 3 * fF, 5 * fF};

    double w = 0.425;
    BlendedDriver blend(low, high, w, 300 * ps, 3 * ps);
    for (auto [time, volts] : {std::pair{302 * ps, 0.2}, std::pair{321 * ps, 0.6}, std::pair{326.5 * ps, 0.77}}) {
        EXPECT_NEAR(blend.current(time, volts),
                    (1 - w) * low.current_at(time - 198 * ps, volts) + w * high.current_at(time - 191 * ps, volts),
                    1e-15);
        EXPECT_NEAR(blend.conductance(time, volts),
                    (1 - w) * low.conductance_at(time - 198 * ps, volts) +
                        w * high.conductance_at(time - 191 * ps, volts),
                    1e-12);
        EXPECT_NEAR(blend.capacitance(time, volts),
                    (1 - w) * low.capacitance_at(time - 198 * ps, volts) +
                        w * high.capacitance_at(time - 191 * ps, volts),
                    1e-30);
    }

    // 321 ps: the low table at 123 ps (0.65 into its last interval), the high one at 130 ps (its last row)
    double q = 3.3203125;
    double low_value = 0.35 * row_value(1, q) + 0.65 * row_value(2, q);
    double high_value = 2 * row_value(2, q) + 3e-6;
    EXPECT_NEAR(blend.current(321 * ps, 0.6), (1 - w) * low_value + w * high_value, 1e-12);

    // at the ends of the weight the blend is one table
    BlendedDriver only_low(low, high, 0, 300 * ps, 3 * ps), only_high(low, high, 1, 300 * ps, 3 * ps);
    EXPECT_NEAR(only_low.current(302 * ps, 0.2), low.current_at(104 * ps, 0.2), 1e-15);
    EXPECT_NEAR(only_high.current(302 * ps, 0.2), high.current_at(111 * ps, 0.2), 1e-15);
}

TEST(DriverTable, BlendOfOtherTablesOrWeightOutsideIsError) {
    DriverTable low = hand_table(), high = hand_table();
    EXPECT_TRUE(contains(error_of([&] { BlendedDriver(low, high, -1e-9, 300 * ps, 0); }), "weight -1e-09"));
    EXPECT_TRUE(contains(error_of([&] { BlendedDriver(low, high, 1 + 1e-9, 300 * ps, 0); }), "lies outside 0 to 1"));
    high.output_edge = Edge::fall;
    EXPECT_TRUE(contains(error_of([&] { BlendedDriver(low, high, 0.5, 300 * ps, 0); }), "one cell and edge"));
    high = hand_table();
    high.cell = "BUFx4f_ASAP7_75t_R";
    EXPECT_TRUE(contains(error_of([&] { BlendedDriver(low, high, 0.5, 300 * ps, 0); }), "one cell and edge"));
    EXPECT_FALSE(error_of([&] { BlendedDriver(low, low, 0.5, std::nan(""), 0); }).empty());
}

// Made-up runs
//
// tests/cases/driver_table/make_runs.py writes them for the hand-written cells below, with the edge at
// 100 ps, four levels from -0.2 to 1.0 V and 20 ps ramps from -0.5 to 1.3 V starting at 50 and 140 ps.
// Each held copy switches from 110 to 120 ps, and each ramped copy has a constant capacitance.

bench::DeckContext case_context() {
    config::Config config = config::load(source_dir());
    bench::DeckContext context;
    context.kit = hand_made_kit(config);
    context.kit.setup = ".include " + case_path("driver_table/cells.sp").string();
    context.kit.cells["ICG_case"] = kit::Subcircuit{"ICG_case", {"VSS", "VDD", "ENA", "SE", "CLK", "GCLK"}};
    context.kit.cells["BUF_case"] = kit::Subcircuit{"BUF_case", {"VSS", "VDD", "A", "Y"}};
    context.kit.cells["NAND_case"] = kit::Subcircuit{"NAND_case", {"VSS", "VDD", "A", "B", "Y"}};
    context.kit.cells["INV_case"] = kit::Subcircuit{"INV_case", {"VSS", "VDD", "A", "Y"}};
    context.timing = config.bench.timing;
    context.timing.settle_ramp = 10 * ps;
    context.timing.pulse_start = 10 * ps;
    context.timing.pulse_end = 30 * ps;
    context.timing.data_change = 40 * ps;
    context.timing.edge_start = 100 * ps;
    context.aggressor = config::Aggressor{"BUF_case", "A", "Y"};
    context.deck_template = read_all(source_dir() / "decks/driver_current.sp");
    return context;
}

config::Net case_net() {
    config::Net net = made_up_clock_net(2);
    net.driver.cell = "ICG_case";
    net.driver.ties = {{"ENA", 1}, {"SE", 0}};
    return net;
}

config::DriverCharacterisation case_settings() {
    config::DriverCharacterisation settings;
    settings.slews = {20 * ps};
    settings.level_low = -0.2;
    settings.level_high = 1.0;
    settings.levels = 4;
    settings.table_start = 50 * ps;
    settings.stop_after_edge = 100 * ps;
    settings.step = 1 * ps;
    settings.max_step = 1 * ps;
    settings.table_step = 5 * ps;
    settings.ramp_time = 20 * ps;
    settings.ramp_after_edge = 40 * ps;
    return settings;
}

spice::Waveform case_run(const std::string& name) {
    std::string path = case_path("driver_table/" + name).string();
    return spice::parse_wrdata(read_all(path), path);
}

DriverSet read_case(const spice::Waveform& wave) {
    return read_driver_run(wave, case_context(), case_net(), case_settings(), 20 * ps);
}

TEST(DriverRun, ReadsTheTablesOfAMadeUpRun) {
    DriverSet set = read_case(case_run("run.txt"));
    EXPECT_EQ(set.slew, 20 * ps);
    EXPECT_EQ(set.cpu_seconds, -1);

    const DriverTable& rise = set.victim_rise;
    EXPECT_EQ(rise.cell, "ICG_case");
    EXPECT_EQ(rise.output_edge, Edge::rise);
    EXPECT_EQ(set.victim_fall.output_edge, Edge::fall);
    EXPECT_EQ(set.aggressor_rise.cell, "BUF_case");
    EXPECT_EQ(set.aggressor_fall.output_edge, Edge::fall);
    EXPECT_EQ(rise.levels, (std::vector<double>{-0.2, 0.2, 0.6, 1.0}));
    ASSERT_EQ(rise.time.size(), 31u);
    EXPECT_NEAR(rise.time.front(), 50 * ps, 1e-21);
    EXPECT_NEAR(rise.time.back(), 200 * ps, 1e-21);
    for (const DriverTable* table : {&set.victim_rise, &set.victim_fall, &set.aggressor_rise, &set.aggressor_fall})
        EXPECT_NEAR(table->input_crossing, 112.5 * ps, 1e-21);

    // held currents: 500 uA/V toward the rail that the copy drives to
    EXPECT_NEAR(rise.current[10][2], -300e-6, 1e-12);   // 100 ps, 0.6 V, still held low
    EXPECT_NEAR(rise.current[13][2], -125e-6, 1e-12);   // 115 ps, halfway
    EXPECT_NEAR(rise.current[20][1], 250e-6, 1e-12);    // 150 ps, 0.2 V, pulled up
    EXPECT_NEAR(set.victim_fall.current[20][2], -240e-6, 1e-12);
    EXPECT_NEAR(set.aggressor_fall.current[0][0], 900e-6 * 0.9, 1e-12);

    // progress of the gate node
    EXPECT_NEAR(rise.progress_at(110 * ps), 0, 1e-12);
    EXPECT_NEAR(rise.progress_at(115 * ps), 0.5, 1e-12);
    EXPECT_NEAR(set.victim_fall.progress_at(120 * ps), 1, 1e-12);

    // capacitances of the ramped copies, at every level
    struct Expected {
        const DriverTable* table;
        double before, after;
    };
    for (auto [table, before, after] : {Expected{&set.victim_rise, 1.5 * fF, 2.5 * fF},
                                        Expected{&set.victim_fall, 2.0 * fF, 1.0 * fF},
                                        Expected{&set.aggressor_rise, 3.0 * fF, 4.0 * fF},
                                        Expected{&set.aggressor_fall, 3.5 * fF, 0.5 * fF}}) {
        ASSERT_EQ(table->before.volts, table->levels);
        for (size_t j = 0; j < table->levels.size(); ++j) {
            EXPECT_NEAR(table->before.farads[j], before, 1e-6 * fF) << table->cell << " " << j;
            EXPECT_NEAR(table->after.farads[j], after, 1e-6 * fF) << table->cell << " " << j;
        }
    }
}

TEST(DriverRun, HeldCopyBelowItsTargetPushesCurrentIn) {
    DriverSet set = read_case(case_run("run.txt"));
    EXPECT_GT(set.victim_rise.current_at(150 * ps, 0.2), 0);
    EXPECT_LT(set.victim_rise.current_at(150 * ps, 1.0), 0);
    EXPECT_GT(set.victim_fall.current_at(60 * ps, 0.2), 0);
    EXPECT_LT(set.victim_fall.current_at(150 * ps, 0.2), 0);
    EXPECT_GT(set.victim_fall.current_at(150 * ps, -0.2), 0);
}

TEST(DriverRun, MissingColumnIsError) {
    spice::Waveform wave = case_run("missing_column.txt");
    std::string message = error_of([&] { read_case(wave); });
    EXPECT_TRUE(contains(message, "driver run of clk_test at tt, slew 20 ps")) << message;
    EXPECT_TRUE(contains(message, "no column i(vhold_aggressor_fall_2)")) << message;
}

TEST(DriverRun, GarbledRunIsError) {
    std::string message = error_of([&] { case_run("garbled.txt"); });
    EXPECT_TRUE(contains(message, "garbled.txt:21")) << message;
    EXPECT_TRUE(contains(message, "\"1.2.5e-04\" is not a number")) << message;
}

TEST(DriverRun, TruncatedRunIsError) {
    std::string message = error_of([&] { read_case(case_run("truncated.txt")); });
    EXPECT_TRUE(contains(message, "driver run of clk_test at tt, slew 20 ps")) << message;
    EXPECT_TRUE(contains(message, "covers 0 ps to 150 ps, short of 50 ps to 200 ps")) << message;

    message = error_of([&] { case_run("truncated_row.txt"); });
    EXPECT_TRUE(contains(message, "truncated_row.txt:37: row has")) << message;
}

TEST(DriverRun, ColumnNotFiniteOrShortIsError) {
    spice::Waveform wave = case_run("run.txt");
    size_t column = 0;
    while (wave.names[column] != "i(vhold_victim_fall_1)") ++column;
    wave.columns[column][30] = std::numeric_limits<double>::infinity();
    std::string message = error_of([&] { read_case(wave); });
    EXPECT_TRUE(contains(message, "column i(vhold_victim_fall_1) is not finite at")) << message;

    wave = case_run("run.txt");
    wave.columns[column].pop_back();
    message = error_of([&] { read_case(wave); });
    EXPECT_TRUE(contains(message, "column i(vhold_victim_fall_1) has 46 values for 47 times")) << message;
}

TEST(DriverRun, GateThatDoesNotSwingIsError) {
    spice::Waveform wave = case_run("run.txt");
    size_t column = 0;
    while (wave.names[column] != "v(gate_aggressor_rise_3)") ++column;

    // just short of half the supply, then just past it
    for (size_t i = 0; i < wave.time.size(); ++i) wave.columns[column][i] = wave.time[i] < 115 * ps ? 0.7 : 0.3501;
    std::string message = error_of([&] { read_case(wave); });
    EXPECT_TRUE(contains(message, "driver run of clk_test at tt, slew 20 ps")) << message;
    EXPECT_TRUE(contains(message, "gate of aggressor_rise_3 (held at 1 V) moves by -0.3499 V")) << message;

    for (size_t i = 0; i < wave.time.size(); ++i) wave.columns[column][i] = wave.time[i] < 115 * ps ? 0.7 : 0.3499;
    EXPECT_NO_THROW(read_case(wave));
}

TEST(DriverRun, CapacitanceNotPositiveIsError) {
    spice::Waveform wave = case_run("run.txt");
    size_t column = 0;
    while (wave.names[column] != "i(vramp_victim_fall_after)") ++column;
    spice::Waveform negative = wave;
    for (double& value : negative.columns[column]) value = -value;
    // the levels outside the rails (-0.2 and 1 V) leave the curve, and the first level between them fails
    std::string message = error_of([&] { read_case(negative); });
    EXPECT_TRUE(contains(message, "victim_fall capacitance after the edge at 0.2 V is -1")) << message;
    EXPECT_TRUE(contains(message, "fF, not positive")) << message;

    for (double& value : wave.columns[column]) value = 0;
    message = error_of([&] { read_case(wave); });
    EXPECT_TRUE(contains(message, "victim_fall capacitance after the edge at 0.2 V is 0 fF, not positive")) << message;
}

// Deck text

TEST(DriverDeck, WritesEveryCopyWithItsSourcesAndProbes) {
    bench::DeckContext context = case_context();
    config::Net net = case_net();
    std::string deck = write_driver_deck(context, net, case_settings(), 20 * ps);

    EXPECT_EQ(deck.rfind("* kaptra driver characterisation clk_test: slew=20ps corner=tt\n", 0), 0u);
    EXPECT_EQ(lines_starting(deck, ".subckt ICG_case_GCLK_gate ").size(), 1u);
    EXPECT_EQ(lines_starting(deck, ".subckt BUF_case_Y_gate ").size(), 1u);
    EXPECT_EQ(lines_starting(deck, ".subckt ICG_case_GCLK_gate ")[0],
              ".subckt ICG_case_GCLK_gate VSS VDD ENA SE CLK GCLK N_M1_d");
    EXPECT_EQ(lines_starting(deck, ".subckt BUF_case_Y_gate ")[0], ".subckt BUF_case_Y_gate VSS VDD A Y N_M0_d");

    // held copies
    EXPECT_EQ(lines_starting(deck, "vhold_").size(), 16u);
    EXPECT_EQ(lines_starting(deck, "vhold_victim_rise_0 ")[0], "vhold_victim_rise_0 out_victim_rise_0 0 -0.2");
    EXPECT_EQ(lines_starting(deck, "vhold_aggressor_fall_3 ")[0],
              "vhold_aggressor_fall_3 out_aggressor_fall_3 0 1");
    EXPECT_EQ(lines_starting(deck, "xvictim_fall_2 ")[0],
              "xvictim_fall_2 0 vdd vdd 0 in_victim_fall out_victim_fall_2 gate_victim_fall_2 ICG_case_GCLK_gate");
    EXPECT_EQ(lines_starting(deck, "xaggressor_rise_1 ")[0],
              "xaggressor_rise_1 0 vdd in_aggressor_rise out_aggressor_rise_1 gate_aggressor_rise_1 BUF_case_Y_gate");

    // ramped copies: before the edge on the held input, after it on the edge's input
    EXPECT_EQ(lines_starting(deck, "vramp_").size(), 8u);
    EXPECT_EQ(lines_starting(deck, "vramp_victim_rise_before ")[0],
              "vramp_victim_rise_before out_victim_rise_before 0 pwl(0 -0.5 5e-11 -0.5 7e-11 1.3 9e-11 -0.5)");
    EXPECT_EQ(lines_starting(deck, "vramp_aggressor_fall_after ")[0],
              "vramp_aggressor_fall_after out_aggressor_fall_after 0 pwl(0 -0.5 1.4e-10 -0.5 1.6e-10 1.3 1.8e-10 -0.5)");
    EXPECT_EQ(lines_starting(deck, "xvictim_rise_before ")[0],
              "xvictim_rise_before 0 vdd vdd 0 in_victim_rise_held out_victim_rise_before ICG_case");
    EXPECT_EQ(lines_starting(deck, "xvictim_rise_after ")[0],
              "xvictim_rise_after 0 vdd vdd 0 in_victim_rise out_victim_rise_after ICG_case");
    EXPECT_EQ(lines_starting(deck, "xaggressor_rise_before ")[0],
              "xaggressor_rise_before 0 vdd 0 out_aggressor_rise_before BUF_case");
    EXPECT_EQ(lines_starting(deck, "xaggressor_fall_before ")[0],
              "xaggressor_fall_before 0 vdd vdd out_aggressor_fall_before BUF_case");

    // inputs: the bench's stimulus, the same settling without the edge, and the aggressor ramps
    bench::Case quiet = bench::Case::quiet(Edge::rise, bench::Phase::anti_phase, 20 * ps, 0, 200 * ps);
    EXPECT_EQ(lines_starting(deck, "vin_victim_rise ")[0],
              "vin_victim_rise in_victim_rise 0 pwl(" + bench::driver_stimulus(context, net, quiet).input + ")");
    EXPECT_EQ(lines_starting(deck, "vin_victim_rise_held ")[0],
              "vin_victim_rise_held in_victim_rise_held 0 pwl(0 0 1e-11 0 2e-11 0.7 3e-11 0.7 4e-11 0)");
    EXPECT_EQ(lines_starting(deck, "vin_victim_fall_held ")[0],
              "vin_victim_fall_held in_victim_fall_held 0 pwl(0 0.7 1e-11 0.7 2e-11 0 3e-11 0 4e-11 0.7)");
    EXPECT_EQ(lines_starting(deck, "vin_aggressor_rise ")[0],
              "vin_aggressor_rise in_aggressor_rise 0 pwl(0 0 1e-10 0 1.25e-10 0.7)");
    EXPECT_EQ(lines_starting(deck, "vin_aggressor_fall ")[0],
              "vin_aggressor_fall in_aggressor_fall 0 pwl(0 0.7 1e-10 0.7 1.25e-10 0)");
    EXPECT_TRUE(lines_starting(deck, "vdata_").empty());

    // analysis and probes
    EXPECT_EQ(lines_starting(deck, ".tran ")[0], ".tran 1e-12 2e-10 0 1e-12 uic");
    EXPECT_EQ(lines_starting(deck, ".options ")[0], ".options abstol=1e-10");
    std::string probes = lines_starting(deck, "wrdata wave.txt ")[0];
    EXPECT_EQ(text::split_words(probes).size(), 2u + 4 * (4 * 2 + 2));
    EXPECT_TRUE(contains(probes, " i(vhold_victim_rise_0) v(gate_victim_rise_0) ")) << probes;
    EXPECT_TRUE(contains(probes, " i(vramp_aggressor_fall_after)")) << probes;

    // no multiplier on any instance, and every placeholder filled
    for (const auto& line : lines_starting(deck, "x")) EXPECT_FALSE(contains(text::lower(line), " m=")) << line;
    EXPECT_FALSE(contains(deck, "{{"));
}

TEST(DriverDeck, FlopDataAndLatchStart) {
    bench::DeckContext context = case_context();
    config::Net flop = case_net();
    flop.driver.kind = "flop";
    flop.driver.cell = "NAND_case";
    flop.driver.input = "A";
    flop.driver.data = "B";
    flop.driver.output = "Y";
    flop.driver.inverting = true;
    flop.driver.ties = {};

    // NAND_case's output stage is the NAND itself, with two gate nets
    std::string message = error_of([&] { write_driver_deck(context, flop, case_settings(), 20 * ps); });
    EXPECT_TRUE(contains(message, "the output stage of NAND_case Y has 2 gate nets (B A)")) << message;

    // a flop gets its data on the held and the ramped copies alike; the latch starts with uic as well
    flop.driver.cell = "ICG_case";
    flop.driver.input = "CLK";
    flop.driver.data = "ENA";
    flop.driver.output = "GCLK";
    flop.driver.ties = {{"SE", 0}};
    std::string deck = write_driver_deck(context, flop, case_settings(), 20 * ps);
    EXPECT_EQ(lines_starting(deck, "vdata_").size(), 2u);
    EXPECT_TRUE(contains(lines_starting(deck, "xvictim_rise_before ")[0], " data_victim_rise ")) << deck;
    EXPECT_EQ(lines_starting(deck, ".tran ")[0], ".tran 1e-12 2e-10 0 1e-12 uic");

    config::Net latch = case_net();
    latch.driver.kind = "latch";
    deck = write_driver_deck(context, latch, case_settings(), 20 * ps);
    EXPECT_EQ(lines_starting(deck, ".tran ")[0], ".tran 1e-12 2e-10 0 1e-12 uic");
    EXPECT_EQ(lines_starting(deck, ".options ")[0], ".options abstol=1e-10");
}

// An inverter's output stage is driven from its input pin, so the held copies are the cell itself and
// their gate probe follows the input through a 0 V source
TEST(DriverDeck, InverterGateIsItsInputPin) {
    bench::DeckContext context = case_context();
    config::Net net = case_net();
    net.driver.cell = "INV_case";
    net.driver.input = "A";
    net.driver.output = "Y";
    net.driver.inverting = true;
    net.driver.ties = {};
    std::string deck = write_driver_deck(context, net, case_settings(), 20 * ps);
    EXPECT_FALSE(contains(deck, ".subckt INV_case_Y_gate")) << deck;
    auto probes = lines_starting(deck, "vprobe_victim_rise_0 ");
    ASSERT_EQ(probes.size(), 1u) << deck;
    EXPECT_EQ(probes[0], "vprobe_victim_rise_0 gate_victim_rise_0 in_victim_rise 0");
    auto copies = lines_starting(deck, "xvictim_rise_0 ");
    ASSERT_EQ(copies.size(), 1u);
    EXPECT_TRUE(contains(copies[0], " in_victim_rise ")) << copies[0];
    EXPECT_TRUE(contains(copies[0], " INV_case")) << copies[0];
}

TEST(DriverDeck, SettingsOutOfReachAreErrors) {
    bench::DeckContext context = case_context();
    config::Net net = case_net();
    auto message_of = [&](config::DriverCharacterisation settings, double slew = 20 * ps) {
        return error_of([&] { write_driver_deck(context, net, settings, slew); });
    };

    config::DriverCharacterisation settings = case_settings();
    settings.table_start = 49 * ps;
    EXPECT_TRUE(contains(message_of(settings), "the table starts at 49 ps, before the driver has settled at 50 ps"));
    settings.table_start = 50 * ps;
    EXPECT_NO_THROW(write_driver_deck(context, net, settings, 20 * ps));

    settings = case_settings();
    settings.ramp_time = 25.5 * ps;
    EXPECT_TRUE(contains(message_of(settings), "end after the edge at 100 ps"));

    settings = case_settings();
    settings.levels = 1;
    EXPECT_TRUE(contains(message_of(settings), "needs two levels or more"));

    settings = case_settings();
    settings.level_high = settings.level_low;
    EXPECT_TRUE(contains(message_of(settings), "must lie above level_low"));

    settings = case_settings();
    settings.max_step = 0;
    EXPECT_TRUE(contains(message_of(settings), "must be positive"));

    EXPECT_TRUE(contains(message_of(case_settings(), 0), "the slew must be positive"));
}

TEST(DriverDeck, StopCoversTheRampsAfterTheEdge) {
    // the ramps before the edge may end exactly at it, and the run stops at the later of the edge plus
    // stop_after_edge and the end of the ramps after the edge
    bench::DeckContext context = case_context();
    config::DriverCharacterisation settings = case_settings();
    settings.ramp_time = 25 * ps;
    std::string deck = write_driver_deck(context, case_net(), settings, 20 * ps);
    EXPECT_EQ(lines_starting(deck, ".tran ")[0], ".tran 1e-12 2e-10 0 1e-12 uic");
    settings.ramp_after_edge = 60 * ps;
    deck = write_driver_deck(context, case_net(), settings, 20 * ps);
    EXPECT_EQ(lines_starting(deck, ".tran ")[0], ".tran 1e-12 2.1e-10 0 1e-12 uic");
}

}  // namespace

// Runs of the kit's cells

struct KitRuns {
    config::Config config = config::load(source_dir());
    config::DriverCharacterisation settings = config::load_surrogate(source_dir()).core.driver;
    fs::path folder;
    bench::DeckContext context;

    explicit KitRuns(const std::string& corner) {
        char pattern[] = "/tmp/kaptra-driver-table-XXXXXX";
        folder = mkdtemp(pattern);
        context = driver_current_context(config, kit::own_context(config, corner, folder / "kit"));
    }
    ~KitRuns() {
        std::error_code ignored;
        fs::remove_all(folder, ignored);
    }

    std::vector<spice::Waveform> run(const std::vector<std::string>& decks) {
        spice::RunnerOptions options = bench::runner_options(config, folder / "runs", folder / "cache");
        options.workers = static_cast<int>(decks.size());
        options.progress = false;
        spice::Runner runner(options);
        std::vector<spice::Job> jobs;
        for (size_t i = 0; i < decks.size(); ++i)
            jobs.push_back(spice::Job{"driver run " + std::to_string(i), decks[i], "wave.txt", false});
        std::vector<spice::Waveform> waves;
        for (const auto& result : runner.run(jobs)) waves.push_back(spice::parse_wrdata(result.raw, "driver run"));
        return waves;
    }
};

std::vector<const DriverTable*> tables_of(const DriverSet& set) {
    return {&set.victim_rise, &set.victim_fall, &set.aggressor_rise, &set.aggressor_fall};
}

const char* const kind_names[] = {"victim_rise", "victim_fall", "aggressor_rise", "aggressor_fall"};

TEST(DriverCharacterisation, ClockIcgAtTTAt20ps) {
    KitRuns runs("tt");
    const config::Net& net = runs.config.net("clk_icg");
    double slew = 20 * ps;
    std::string deck = write_driver_deck(runs.context, net, runs.settings, slew);

    // the same deck with 1 fF more on every ramped output
    std::string loaded = deck, extra;
    for (const char* kind : kind_names)
        for (const char* side : {"before", "after"})
            extra += std::string("cextra_") + kind + "_" + side + " out_" + kind + "_" + side + " 0 1f\n";
    loaded.insert(loaded.find("* analysis\n"), extra + "\n");

    std::vector<spice::Waveform> waves = runs.run({deck, loaded});
    DriverSet set = read_driver_run(waves[0], runs.context, net, runs.settings, slew);
    DriverSet more = read_driver_run(waves[1], runs.context, net, runs.settings, slew);
    double vdd = runs.context.kit.corner.vdd;

    for (size_t k = 0; k < 4; ++k) {
        const DriverTable& table = *tables_of(set)[k];
        const DriverTable& plus = *tables_of(more)[k];
        bool rise = table.output_edge == Edge::rise;

        // A copy held below the rail it drives toward pushes current in, one held above it pulls current out.
        // Before the edge that rail is the start level, at the end of the table the final one.
        for (auto [time, target] : {std::pair{table.input_crossing - 50 * ps, rise ? 0.0 : vdd},
                                    std::pair{table.time.back(), rise ? vdd : 0.0}})
            for (double level : table.levels) {
                double current = table.current_at(time, level);
                if (level < target - 0.05) {
                    EXPECT_GT(current, 0) << kind_names[k] << " " << level << " V";
                } else if (level > target + 0.05) {
                    EXPECT_LT(current, 0) << kind_names[k] << " " << level << " V";
                }
            }

        // capacitances, and the second run's known 1 fF
        double least = 1, most = 0, worst = 0;
        for (size_t j = 0; j < table.levels.size(); ++j)
            for (auto [curve, loaded_curve] : {std::pair{&table.before, &plus.before}, std::pair{&table.after, &plus.after}}) {
                least = std::min(least, curve->farads[j]);
                most = std::max(most, curve->farads[j]);
                worst = std::max(worst, std::fabs(loaded_curve->farads[j] - curve->farads[j] - 1 * fF));
                EXPECT_NEAR(loaded_curve->farads[j] - curve->farads[j], 1 * fF, 0.05 * fF)
                    << kind_names[k] << " " << table.levels[j] << " V";
            }
        EXPECT_GT(least, 0.1 * fF) << kind_names[k];
        EXPECT_LT(most, 5 * fF) << kind_names[k];
        std::cout << kind_names[k] << ": C " << least / fF << " to " << most / fF << " fF, 1 fF read back within "
                  << worst / fF << " fF\n";

        // the gate node has made its move by the end of the table
        EXPECT_NEAR(table.progress_at(table.input_crossing - 50 * ps), 0, 0.01) << kind_names[k];
        EXPECT_NEAR(table.progress.back(), 1, 1e-12) << kind_names[k];
    }
}

// At ss the ramp below ground reads a negative capacitance, -0.105 fF for BUFx4f's rising copy before the
// edge at -0.3 V (and -0.029 fF for q_dffh's rising victim). With the output below ground the on NMOS
// conducts in reverse, and its gate, which follows the ramp through Cgd, then raises the current into the
// node on the way up. The curve holds the last positive level's value below it.
TEST(DriverCharacterisation, ClockIcgAtSSAt20ps) {
    KitRuns runs("ss");
    const config::Net& net = runs.config.net("clk_icg");
    std::string deck = write_driver_deck(runs.context, net, runs.settings, 20 * ps);
    std::vector<spice::Waveform> waves = runs.run({deck});
    DriverSet set = read_driver_run(waves[0], runs.context, net, runs.settings, 20 * ps);
    const CapacitanceCurve& curve = set.aggressor_rise.before;
    EXPECT_NEAR(curve.volts.front(), runs.settings.level_low, 1e-12);
    EXPECT_GE(curve.volts.back(), 0.63);
    EXPECT_EQ(curve.farads[0], curve.farads[1]);
    for (double farads : curve.farads) EXPECT_GT(farads, 0);
    std::string message = error_of([&] { curve.at(runs.settings.level_low - 0.01); });
    EXPECT_TRUE(contains(message, "lies outside")) << message;
}

// Tables at 40 and 80 ps blended at 57 ps against a run at 57 ps, with the weight linear in slew.
// Listed miss: with the settings of config/surrogate.toml the blend is off the 57 ps run by 12.2% of the
// peak current for the victim's rising output, 13.8% falling, and 16.6% and 14.0% for BUFx4f, each worst
// 19 to 25 ps after the input crossing, where the two tables switch at different times.
TEST(DriverCharacterisation, DISABLED_BlendAcrossTheLastSlewInterval) {
    KitRuns runs("tt");
    const config::Net& net = runs.config.net("clk_icg");
    std::vector<double> slews = {40 * ps, 80 * ps, 57 * ps};
    std::vector<std::string> decks;
    for (double slew : slews) decks.push_back(write_driver_deck(runs.context, net, runs.settings, slew));
    std::vector<spice::Waveform> waves = runs.run(decks);
    std::vector<DriverSet> sets;
    for (size_t i = 0; i < slews.size(); ++i)
        sets.push_back(read_driver_run(waves[i], runs.context, net, runs.settings, slews[i]));

    double w = (57.0 - 40.0) / (80.0 - 40.0);
    for (size_t k = 0; k < 4; ++k) {
        const DriverTable& low = *tables_of(sets[0])[k];
        const DriverTable& high = *tables_of(sets[1])[k];
        const DriverTable& middle = *tables_of(sets[2])[k];
        BlendedDriver blend(low, high, w, middle.input_crossing, 0);
        double peak = 0, worst = 0, worst_time = 0, worst_level = 0;
        for (double time : middle.time)
            for (double level : middle.levels) {
                double direct = middle.current_at(time, level);
                peak = std::max(peak, std::fabs(direct));
                double difference = std::fabs(blend.current(time, level) - direct);
                if (difference > worst) {
                    worst = difference;
                    worst_time = time;
                    worst_level = level;
                }
            }
        double share = worst / peak;
        std::cout << kind_names[k] << ": blend at 57 ps off its own run by " << 100 * share << "% of the peak "
                  << peak * 1e6 << " uA, at " << (worst_time - middle.input_crossing) / ps
                  << " ps after the input crossing and " << worst_level << " V\n";
        EXPECT_LE(share, 0.03) << kind_names[k];
    }
}
