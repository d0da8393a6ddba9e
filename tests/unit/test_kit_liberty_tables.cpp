#include "support.h"
#include "kit/liberty_tables.h"
#include "kit/paths.h"

#include <gtest/gtest.h>
#include <zlib.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <limits>

namespace {

using namespace kaptra::testing;
using namespace kaptra::kit;
using kaptra::spice::Edge;

fs::path tables_case(const std::string& name) { return case_path("kit/liberty_tables/" + name); }

LibertyTables grid() { return LibertyTables::read(tables_case("grid.lib")); }
LibertyTables arcs() { return LibertyTables::read(tables_case("arcs.lib")); }

LibertyArc grid_rise() { return grid().arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); }

using Changes = std::vector<std::pair<std::string, std::string>>;

// grid.lib's text with the first match of each piece replaced
std::string grid_with(const Changes& changes) {
    std::string text = read_all(tables_case("grid.lib"));
    for (const auto& [from, to] : changes) {
        size_t at = text.find(from);
        if (at == std::string::npos) {
            ADD_FAILURE() << "grid.lib has no \"" << from << "\"";
            continue;
        }
        text.replace(at, from.size(), to);
    }
    return text;
}

// Line of a place in the text, from 1
std::string line_at(const std::string& text, size_t at) {
    return std::to_string(1 + std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

std::string line_of(const std::string& text, const std::string& piece) {
    size_t at = text.find(piece);
    if (at == std::string::npos) {
        ADD_FAILURE() << "no \"" << piece << "\" in the text";
        return "?";
    }
    return line_at(text, at);
}

// The first value of an arc's delay table, which arcs.lib sets to a tag of its own for every timing group
double tag_of(const LibertyArc& arc) { return arc.delay.values.front().front(); }

std::string arc_error(const std::string& cell, const std::string& related, const std::string& pin, Edge input,
                      Edge output, const std::map<std::string, int>& states = {}) {
    LibertyTables tables = arcs();
    return error_of([&] { tables.arc(cell, related, pin, input, output, states); });
}

std::string no_arc(const std::string& cell, const std::string& related, const std::string& pin, Edge input,
                   Edge output) {
    return cell + " has no delay arc from " + related + " " + kaptra::spice::edge_name(input) + " to " + pin + " " +
           kaptra::spice::edge_name(output) + " in " + tables_case("arcs.lib").string();
}

void expect_no_arc(const std::string& cell, const std::string& related, const std::string& pin, Edge input,
                   Edge output) {
    EXPECT_EQ(arc_error(cell, related, pin, input, output), no_arc(cell, related, pin, input, output));
}

fs::path kit_file(const std::string& name) { return expand_path("$FLOW_HOME/platforms/asap7/lib/NLDM/" + name); }

// Interpolation on GRIDx1 cell_rise: slews 10, 20, 40 by loads 1, 2, 4, 8
//   5   7  12  20
//   8  11  17  28
//  13  18  27  45

TEST(KitLibertyTables, InterpolatesOffGridInBothAxes) {
    LibertyArc arc = grid_rise();

    // slew 14 lies 0.4 of the way from 10 to 20, load 2.5 a quarter of the way from 2 to 4
    double at_slew_10 = 7 + 0.25 * (12 - 7);
    double at_slew_20 = 11 + 0.25 * (17 - 11);
    double expected = at_slew_10 + 0.4 * (at_slew_20 - at_slew_10);
    Lookup lookup = arc.delay.at(14, 2.5);
    EXPECT_DOUBLE_EQ(lookup.value, expected);
    EXPECT_FALSE(lookup.extrapolated);

    Lookup seconds = arc.delay_at(14e-12, 2.5e-15);
    EXPECT_NEAR(seconds.value, expected * 1e-12, 1e-9 * expected * 1e-12);
    EXPECT_FALSE(seconds.extrapolated);
}

TEST(KitLibertyTables, InterpolatesInLastInterval) {
    LibertyArc arc = grid_rise();

    // slew 35 lies 0.75 of the way from 20 to 40, load 5 a quarter of the way from 4 to 8
    double at_slew_20 = 17 + 0.25 * (28 - 17);
    double at_slew_40 = 27 + 0.25 * (45 - 27);
    Lookup lookup = arc.delay.at(35, 5);
    EXPECT_DOUBLE_EQ(lookup.value, at_slew_20 + 0.75 * (at_slew_40 - at_slew_20));
    EXPECT_FALSE(lookup.extrapolated);
}

TEST(KitLibertyTables, ExactGridPointsGiveTheirValues) {
    LibertyArc arc = grid_rise();
    EXPECT_EQ(arc.delay.at(20, 4).value, 17);
    EXPECT_EQ(arc.delay.at(10, 1).value, 5);
    EXPECT_EQ(arc.delay.at(40, 8).value, 45);
    EXPECT_EQ(arc.delay.at(40, 1).value, 13);
    EXPECT_FALSE(arc.delay.at(40, 8).extrapolated);
    EXPECT_FALSE(arc.delay.at(10, 1).extrapolated);
}

TEST(KitLibertyTables, ExtendsPastLastLoad) {
    LibertyArc arc = grid_rise();

    // load 10 lies 1.5 intervals past 4 on the last interval 4 to 8
    Lookup lookup = arc.delay.at(20, 10);
    EXPECT_DOUBLE_EQ(lookup.value, 17 + 1.5 * (28 - 17));
    EXPECT_TRUE(lookup.extrapolated);

    // and off the grid in slew as well, halfway from 20 to 40
    double at_slew_20 = 17 + 1.5 * (28 - 17);
    double at_slew_40 = 27 + 1.5 * (45 - 27);
    lookup = arc.delay.at(30, 10);
    EXPECT_DOUBLE_EQ(lookup.value, at_slew_20 + 0.5 * (at_slew_40 - at_slew_20));
    EXPECT_TRUE(lookup.extrapolated);

    // just past the last load
    EXPECT_TRUE(arc.delay.at(20, 8.001).extrapolated);
}

TEST(KitLibertyTables, ExtendsBelowFirstSlew) {
    LibertyArc arc = grid_rise();

    // slew 5 lies half an interval below 10 on the first interval 10 to 20, load 3 halfway from 2 to 4
    double at_slew_10 = 7 + 0.5 * (12 - 7);
    double at_slew_20 = 11 + 0.5 * (17 - 11);
    Lookup lookup = arc.delay.at(5, 3);
    EXPECT_DOUBLE_EQ(lookup.value, at_slew_10 - 0.5 * (at_slew_20 - at_slew_10));
    EXPECT_TRUE(lookup.extrapolated);

    EXPECT_TRUE(arc.delay.at(9.999, 2).extrapolated);
    EXPECT_TRUE(arc.delay.at(20, 0.5).extrapolated);
}

TEST(KitLibertyTables, OutputEdgePicksTables) {
    LibertyTables tables = grid();
    LibertyArc rise = tables.arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {});
    LibertyArc fall = tables.arc("GRIDx1", "A", "Y", Edge::fall, Edge::fall, {});

    // values at slew 20 and load 4 of cell_rise, rise_transition, cell_fall and fall_transition
    EXPECT_EQ(rise.delay.at(20, 4).value, 17);
    EXPECT_EQ(rise.transition.at(20, 4).value, 9);
    EXPECT_EQ(fall.delay.at(20, 4).value, 18);
    EXPECT_EQ(fall.transition.at(20, 4).value, 8);
    EXPECT_NEAR(fall.transition_at(20e-12, 4e-15).value, 8e-12, 1e-24);
    EXPECT_EQ(fall.input_edge, Edge::fall);
    EXPECT_EQ(fall.timing_sense, "positive_unate");
    EXPECT_EQ(fall.timing_type, "combinational");
}

// GRIDx1's tables give their own index_2, which differs from the template's
TEST(KitLibertyTables, TableIndexOverridesTemplate) {
    LibertyArc arc = grid_rise();
    EXPECT_EQ(arc.delay.slews, (std::vector<double>{10, 20, 40}));
    EXPECT_EQ(arc.delay.loads, (std::vector<double>{1, 2, 4, 8}));
    EXPECT_EQ(arc.transition.loads, (std::vector<double>{1, 2, 4, 8}));
}

TEST(KitLibertyTables, SwappedVariablesGiveSameLookups) {
    LibertyArc plain = grid_rise();
    LibertyArc swapped =
        LibertyTables::read(tables_case("grid_swapped.lib")).arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {});
    EXPECT_EQ(swapped.delay.slews, plain.delay.slews);
    EXPECT_EQ(swapped.delay.loads, plain.delay.loads);

    for (auto [slew, load] : std::vector<std::pair<double, double>>{
             {14, 2.5}, {35, 5}, {20, 4}, {40, 8}, {20, 10}, {5, 3}, {50, 0.5}}) {
        Lookup expected = plain.delay.at(slew, load);
        Lookup found = swapped.delay.at(slew, load);
        EXPECT_DOUBLE_EQ(found.value, expected.value) << slew << ", " << load;
        EXPECT_EQ(found.extrapolated, expected.extrapolated) << slew << ", " << load;
        EXPECT_DOUBLE_EQ(swapped.transition.at(slew, load).value, plain.transition.at(slew, load).value)
            << slew << ", " << load;
    }
}

TEST(KitLibertyTables, LookupOutsideSlewsAndLoadsFails) {
    LibertyArc arc = grid_rise();
    std::string message = error_of([&] { arc.delay.at(std::numeric_limits<double>::quiet_NaN(), 2); });
    EXPECT_TRUE(contains(message, "GRIDx1 pin Y from A cell_rise")) << message;
    EXPECT_TRUE(contains(message, "lookup at slew nan")) << message;

    message = error_of([&] { arc.delay_at(20e-12, -1e-15); });
    EXPECT_TRUE(contains(message, "lookup at load -1")) << message;
    EXPECT_TRUE(contains(message, "grid.lib")) << message;
}

TEST(KitLibertyTables, OtherUnits) {
    std::string text =
        grid_with({{"\"1ps\"", "\"1ns\""}, {"capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)"}});
    LibertyArc arc = LibertyTables::parse(text, "units.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {});
    EXPECT_DOUBLE_EQ(arc.time_unit_s, 1e-9);
    EXPECT_DOUBLE_EQ(arc.capacitance_unit_f, 1e-12);
    EXPECT_NEAR(arc.delay_at(20e-9, 4e-12).value, 17e-9, 1e-20);
}

// Edges and senses

TEST(KitLibertyTables, EdgeArcNeedsItsClockEdge) {
    LibertyTables tables = arcs();
    EXPECT_EQ(tag_of(tables.arc("FALLFLOPx1", "CLK", "QN", Edge::fall, Edge::rise, {})), 110);
    EXPECT_EQ(tag_of(tables.arc("FALLFLOPx1", "CLK", "QN", Edge::fall, Edge::fall, {})), 114);
    EXPECT_EQ(tag_of(tables.arc("RISEFLOPx1", "CLK", "Q", Edge::rise, Edge::fall, {})), 124);

    std::string message = arc_error("FALLFLOPx1", "CLK", "QN", Edge::rise, Edge::rise);
    EXPECT_EQ(message, no_arc("FALLFLOPx1", "CLK", "QN", Edge::rise, Edge::rise));
    message = arc_error("RISEFLOPx1", "CLK", "Q", Edge::fall, Edge::fall);
    EXPECT_EQ(message, no_arc("RISEFLOPx1", "CLK", "Q", Edge::fall, Edge::fall));
}

// FALLFLOPx1 D holds a setup_falling group related to CLK, which is a constraint
TEST(KitLibertyTables, ConstraintIsNoDelayArc) {
    std::string message = arc_error("FALLFLOPx1", "CLK", "D", Edge::fall, Edge::rise);
    EXPECT_EQ(message, no_arc("FALLFLOPx1", "CLK", "D", Edge::fall, Edge::rise));
}

TEST(KitLibertyTables, UnateSenses) {
    LibertyTables tables = arcs();

    // A positive_unate
    EXPECT_EQ(tag_of(tables.arc("UNATEx1", "A", "Y", Edge::rise, Edge::rise, {})), 210);
    EXPECT_EQ(tag_of(tables.arc("UNATEx1", "A", "Y", Edge::fall, Edge::fall, {})), 214);
    expect_no_arc("UNATEx1", "A", "Y", Edge::rise, Edge::fall);
    expect_no_arc("UNATEx1", "A", "Y", Edge::fall, Edge::rise);

    // B negative_unate, without a timing_type
    LibertyArc inverting = tables.arc("UNATEx1", "B", "Y", Edge::rise, Edge::fall, {});
    EXPECT_EQ(tag_of(inverting), 224);
    EXPECT_EQ(inverting.timing_type, "combinational");
    EXPECT_EQ(tag_of(tables.arc("UNATEx1", "B", "Y", Edge::fall, Edge::rise, {})), 220);
    expect_no_arc("UNATEx1", "B", "Y", Edge::rise, Edge::rise);
    expect_no_arc("UNATEx1", "B", "Y", Edge::fall, Edge::fall);

    // C non_unate
    EXPECT_EQ(tag_of(tables.arc("UNATEx1", "C", "Y", Edge::rise, Edge::rise, {})), 230);
    EXPECT_EQ(tag_of(tables.arc("UNATEx1", "C", "Y", Edge::rise, Edge::fall, {})), 234);
    EXPECT_EQ(tag_of(tables.arc("UNATEx1", "C", "Y", Edge::fall, Edge::rise, {})), 230);
    EXPECT_EQ(tag_of(tables.arc("UNATEx1", "C", "Y", Edge::fall, Edge::fall, {})), 234);
}

TEST(KitLibertyTables, CombinationalRiseAndFall) {
    LibertyTables tables = arcs();

    // A has a non_unate combinational_rise group and a combinational_fall one
    EXPECT_EQ(tag_of(tables.arc("SPLITx1", "A", "Y", Edge::rise, Edge::rise, {})), 310);
    EXPECT_EQ(tag_of(tables.arc("SPLITx1", "A", "Y", Edge::fall, Edge::rise, {})), 310);
    EXPECT_EQ(tag_of(tables.arc("SPLITx1", "A", "Y", Edge::rise, Edge::fall, {})), 320);
    EXPECT_EQ(tag_of(tables.arc("SPLITx1", "A", "Y", Edge::fall, Edge::fall, {})), 320);

    // B only a positive_unate combinational_rise, C only a negative_unate combinational_fall
    EXPECT_EQ(tag_of(tables.arc("SPLITx1", "B", "Y", Edge::rise, Edge::rise, {})), 330);
    expect_no_arc("SPLITx1", "B", "Y", Edge::fall, Edge::fall);
    expect_no_arc("SPLITx1", "B", "Y", Edge::fall, Edge::rise);
    EXPECT_EQ(tag_of(tables.arc("SPLITx1", "C", "Y", Edge::rise, Edge::fall, {})), 340);
    expect_no_arc("SPLITx1", "C", "Y", Edge::fall, Edge::rise);
    expect_no_arc("SPLITx1", "C", "Y", Edge::fall, Edge::fall);
}

// SHAREDx1 has one group with related_pin "A B"
TEST(KitLibertyTables, RelatedPinListCountsEachName) {
    LibertyTables tables = arcs();
    EXPECT_EQ(tag_of(tables.arc("SHAREDx1", "A", "Y", Edge::rise, Edge::fall, {})), 714);
    EXPECT_EQ(tag_of(tables.arc("SHAREDx1", "B", "Y", Edge::fall, Edge::rise, {})), 710);
}

// When conditions

// GATEDx1 GCLK from CLK: combinational_fall under "(EN * !SE)" and under "(!EN * SE)", and an
// unconditioned combinational group
TEST(KitLibertyTables, TrueConditionWinsOverNone) {
    LibertyTables tables = arcs();
    LibertyArc enabled = tables.arc("GATEDx1", "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 1}, {"SE", 0}});
    EXPECT_EQ(tag_of(enabled), 410);
    EXPECT_EQ(enabled.when, "(EN * !SE)");
    EXPECT_EQ(tag_of(tables.arc("GATEDx1", "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 0}, {"SE", 1}})), 420);

    for (int state : {0, 1}) {
        LibertyArc neither =
            tables.arc("GATEDx1", "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", state}, {"SE", state}});
        EXPECT_EQ(tag_of(neither), 434) << state;
        EXPECT_EQ(neither.when, "") << state;
    }

    // only the unconditioned group has a rising output
    EXPECT_EQ(tag_of(tables.arc("GATEDx1", "CLK", "GCLK", Edge::rise, Edge::rise, {{"EN", 1}, {"SE", 0}})), 430);
}

// OVERLAPx1 holds "EN" then "SE", OVERLAPREVx1 the same groups in the other order
TEST(KitLibertyTables, TwoTrueConditionsAreAmbiguous) {
    LibertyTables tables = arcs();
    for (const std::string cell : {"OVERLAPx1", "OVERLAPREVx1"}) {
        EXPECT_EQ(tag_of(tables.arc(cell, "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 1}, {"SE", 0}})), 510)
            << cell;
        EXPECT_EQ(tag_of(tables.arc(cell, "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 0}, {"SE", 1}})), 520)
            << cell;

        std::string message = arc_error(cell, "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 1}, {"SE", 1}});
        EXPECT_TRUE(contains(message, cell + " has 2 delay arcs from CLK fall to GCLK fall in " +
                                          tables_case("arcs.lib").string()))
            << message;
        EXPECT_TRUE(contains(message, "ambiguous")) << message;
        EXPECT_TRUE(contains(message, "\"EN\" at line")) << message;
        EXPECT_TRUE(contains(message, "\"SE\" at line")) << message;
    }
}

TEST(KitLibertyTables, TwoUnconditionedArcsAreAmbiguous) {
    std::string text = read_all(tables_case("arcs.lib"));
    size_t cell = text.find("cell (TWINx1)");
    size_t first = text.find("timing ()", cell);
    size_t second = text.find("timing ()", first + 1);
    std::string message = arc_error("TWINx1", "A", "Y", Edge::rise, Edge::rise);
    EXPECT_TRUE(contains(message, "TWINx1 has 2 unconditioned delay arcs from A rise to Y rise")) << message;
    EXPECT_TRUE(contains(message, "ambiguous: line " + line_at(text, first) + " and line " + line_at(text, second)))
        << message;
}

TEST(KitLibertyTables, FalseConditionsAreCountedWhenNoArcIsLeft) {
    std::string message = arc_error("OVERLAPx1", "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 0}, {"SE", 0}});
    EXPECT_EQ(message, no_arc("OVERLAPx1", "CLK", "GCLK", Edge::fall, Edge::fall) +
                           " (2 arcs have a when condition that is false with EN=0, SE=0)");
}

TEST(KitLibertyTables, ConditionPinMissingFromStatesIsNamed) {
    std::string message = arc_error("GATEDx1", "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 1}});
    EXPECT_TRUE(contains(message, "arcs.lib:")) << message;
    EXPECT_TRUE(contains(message, "GATEDx1")) << message;
    EXPECT_TRUE(contains(message, "when \"(EN * !SE)\" names pin SE, which the states do not hold")) << message;

    message = arc_error("GATEDx1", "CLK", "GCLK", Edge::fall, Edge::fall, {{"EN", 2}, {"SE", 0}});
    EXPECT_TRUE(contains(message, "state of pin EN is 2, not 0 or 1")) << message;
}

TEST(KitLibertyTables, ConditionOperators) {
    auto holds = [](const std::string& condition, int a, int b, int c) {
        return liberty_condition(condition, {{"A", a}, {"B", b}, {"C", c}});
    };
    EXPECT_TRUE(holds("!A", 0, 0, 0));
    EXPECT_FALSE(holds("A'", 1, 0, 0));
    EXPECT_TRUE(holds("A''", 1, 0, 0));
    EXPECT_TRUE(holds("A * B", 1, 1, 0));
    EXPECT_FALSE(holds("A & B", 1, 0, 0));
    EXPECT_TRUE(holds("A + B", 0, 1, 0));
    EXPECT_FALSE(holds("A | B", 0, 0, 1));
    EXPECT_TRUE(holds("A ^ B", 1, 0, 0));
    EXPECT_FALSE(holds("A ^ B", 1, 1, 0));
    EXPECT_TRUE(holds("1", 0, 0, 0));
    EXPECT_FALSE(holds("0 + A", 0, 0, 0));

    // ! and ' bind tightest, then ^, then * and &, then + and |
    EXPECT_FALSE(holds("!A * B", 0, 0, 0));
    EXPECT_FALSE(holds("A' * B", 0, 0, 0));
    EXPECT_FALSE(holds("A + B * C", 0, 1, 0));
    EXPECT_TRUE(holds("(A + B) * !C", 0, 1, 0));
    EXPECT_FALSE(holds("A ^ B * C", 1, 0, 0));
    EXPECT_TRUE(holds("A ^ (B * C)", 1, 0, 0));

    for (const std::string garbled : {"A B", "(A + B", "A +", "A # B", ""}) {
        std::string message = error_of([&] { holds(garbled, 1, 1, 1); });
        EXPECT_TRUE(contains(message, "when \"" + garbled + "\" not understood")) << message;
    }
}

// Unknown cells and pins

TEST(KitLibertyTables, UnknownCellOrPinIsNamed) {
    std::string file = tables_case("arcs.lib").string();
    EXPECT_EQ(arc_error("NOCELLx1", "A", "Y", Edge::rise, Edge::fall), file + ": Liberty file has no cell NOCELLx1");
    EXPECT_EQ(arc_error("UNATEx1", "A", "Z", Edge::rise, Edge::rise), file + ": cell UNATEx1 has no pin Z");
    EXPECT_EQ(arc_error("UNATEx1", "D", "Y", Edge::rise, Edge::rise), file + ": cell UNATEx1 has no pin D");

    LibertyTables tables = arcs();
    EXPECT_TRUE(tables.has_cell("UNATEx1"));
    EXPECT_FALSE(tables.has_cell("NOCELLx1"));
}

// Pin capacitance

TEST(KitLibertyTables, PinCapacitanceByEdge) {
    LibertyTables tables = grid();

    // A has the larger rise capacitance, B the larger fall capacitance, C only capacitance
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("GRIDx1", "A", Edge::rise), 1.5e-15);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("GRIDx1", "A", Edge::fall), 1.25e-15);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("GRIDx1", "B", Edge::rise), 0.5e-15);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("GRIDx1", "B", Edge::fall), 0.625e-15);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("GRIDx1", "C", Edge::rise), 0.75e-15);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("GRIDx1", "C", Edge::fall), 0.75e-15);

    std::string file = tables_case("grid.lib").string();
    std::string message = error_of([&] { tables.pin_capacitance("GRIDx1", "Q", Edge::rise); });
    EXPECT_EQ(message, file + ": cell GRIDx1 has no pin Q");
    message = error_of([&] { tables.pin_capacitance("GRIDx1", "Y", Edge::fall); });
    EXPECT_EQ(message, file + ": cell GRIDx1 pin Y has no capacitance or fall_capacitance");
    message = error_of([&] { tables.pin_capacitance("NOCELLx1", "A", Edge::fall); });
    EXPECT_EQ(message, file + ": Liberty file has no cell NOCELLx1");
}

TEST(KitLibertyTables, GarbledCapacitanceIsNamed) {
    std::string text = grid_with({{"capacitance : 0.75;", "capacitance : 0.7S;"}});
    std::string line = line_of(text, "0.7S");
    LibertyTables tables = LibertyTables::parse(text, "garbled.lib");
    std::string message = error_of([&] { tables.pin_capacitance("GRIDx1", "C", Edge::rise); });
    EXPECT_EQ(message, "garbled.lib:" + line + ": cell GRIDx1 pin C capacitance \"0.7S\" not understood");
}

// Missing and garbled input

TEST(KitLibertyTables, MissingFileIsNamed) {
    fs::path missing = tables_case("nokit.lib");
    std::string message = error_of([&] { LibertyTables::read(missing); });
    EXPECT_EQ(message, "Liberty file: " + missing.string() + " does not exist");
}

// NOTABLEx1 Y from A lacks cell_rise, from B lacks rise_transition
TEST(KitLibertyTables, MissingTableIsNamed) {
    std::string message = arc_error("NOTABLEx1", "A", "Y", Edge::rise, Edge::rise);
    EXPECT_TRUE(contains(message, "arcs.lib:")) << message;
    EXPECT_TRUE(contains(message, "NOTABLEx1 pin Y from A has no cell_rise table")) << message;

    message = arc_error("NOTABLEx1", "B", "Y", Edge::rise, Edge::rise);
    EXPECT_TRUE(contains(message, "NOTABLEx1 pin Y from B has no rise_transition table")) << message;

    // the falling tables are all there
    EXPECT_EQ(tag_of(arcs().arc("NOTABLEx1", "A", "Y", Edge::fall, Edge::fall, {})), 814);
}

TEST(KitLibertyTables, GarbledValueIsNamed) {
    std::string text = grid_with({{"\"8, 11, 17, 28\"", "\"8, 11, 1x7, 28\""}});
    LibertyTables tables = LibertyTables::parse(text, "garbled.lib");
    std::string message = error_of([&] { tables.arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    std::string line = line_of(text, "1x7");
    EXPECT_TRUE(contains(message, "garbled.lib:" + line + ": GRIDx1 pin Y from A cell_rise values")) << message;
    EXPECT_TRUE(contains(message, "number \"1x7\" not understood")) << message;

    // the falling tables do not hold it
    EXPECT_EQ(tables.arc("GRIDx1", "A", "Y", Edge::fall, Edge::fall, {}).delay.at(20, 4).value, 18);
}

TEST(KitLibertyTables, GarbledIndexIsNamed) {
    std::string text = grid_with({{"index_2 (\"1, 2, 4, 8\")", "index_2 (\"1, 2, four, 8\")"}});
    std::string message = error_of(
        [&] { LibertyTables::parse(text, "garbled.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "garbled.lib:" + line_of(text, "four") + ": GRIDx1 pin Y from A cell_rise index_2"))
        << message;
    EXPECT_TRUE(contains(message, "number \"four\" not understood")) << message;
}

TEST(KitLibertyTables, IndexOutOfOrderOrTooShortIsNamed) {
    std::string text = grid_with({{"index_2 (\"1, 2, 4, 8\")", "index_2 (\"1, 4, 2, 8\")"}});
    std::string message = error_of(
        [&] { LibertyTables::parse(text, "order.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    std::string line = line_of(text, "1, 4, 2, 8");
    EXPECT_TRUE(contains(message, "order.lib:" + line + ": GRIDx1 pin Y from A cell_rise index_2 \"1, 4, 2, 8\" "
                                                         "is not strictly ascending"))
        << message;

    text = grid_with({{"index_2 (\"1, 2, 4, 8\")", "index_2 (\"1, 2, 2, 8\")"}});
    message = error_of(
        [&] { LibertyTables::parse(text, "order.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "index_2 \"1, 2, 2, 8\" is not strictly ascending")) << message;

    text = grid_with({{"index_1 (\"10, 20, 40\")", "index_1 (\"10\")"}});
    message = error_of(
        [&] { LibertyTables::parse(text, "short.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "short.lib:" + line_of(text, "index_1 (\"10\")") +
                                      ": GRIDx1 pin Y from A cell_rise index_1 has 1 point"))
        << message;
}

TEST(KitLibertyTables, ValuesShapeMismatchIsNamed) {
    std::string text = grid_with({{"            \"8, 11, 17, 28\", \\\n", ""}});
    std::string message = error_of(
        [&] { LibertyTables::parse(text, "rows.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "rows.lib:")) << message;
    EXPECT_TRUE(contains(message, "GRIDx1 pin Y from A cell_rise has 2 rows of values for 3 points of index_1"))
        << message;

    text = grid_with({{"\"8, 11, 17, 28\"", "\"8, 11, 17\""}});
    message = error_of(
        [&] { LibertyTables::parse(text, "columns.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "columns.lib:" + line_of(text, "\"8, 11, 17\"") +
                                      ": GRIDx1 pin Y from A cell_rise has 3 values in row 2 for 4 points of index_2"))
        << message;
}

TEST(KitLibertyTables, UnknownVariableIsNamed) {
    std::string text = grid_with({{"variable_2 : total_output_net_capacitance;", "variable_2 : output_net_length;"}});
    std::string message = error_of(
        [&] { LibertyTables::parse(text, "variable.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "variable.lib:")) << message;
    EXPECT_TRUE(contains(message, "GRIDx1 pin Y from A cell_rise template delay_3x4 has variable output_net_length"))
        << message;

    text = grid_with({{"    variable_2 : total_output_net_capacitance;\n", ""}});
    message = error_of(
        [&] { LibertyTables::parse(text, "one_axis.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "GRIDx1 pin Y from A cell_rise template delay_3x4 is not a table over two variables"))
        << message;

    text = grid_with({{"variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;"}});
    message = error_of(
        [&] { LibertyTables::parse(text, "twice.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "template delay_3x4 gives input_net_transition twice")) << message;

    text = grid_with({{"cell_rise (delay_3x4)", "cell_rise (delay_9x9)"}});
    message = error_of(
        [&] { LibertyTables::parse(text, "template.lib").arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_TRUE(contains(message, "cell_rise uses template delay_9x9, which the library does not define")) << message;
}

TEST(KitLibertyTables, TruncatedFileIsNamed) {
    std::string whole = read_all(tables_case("grid.lib"));
    std::string text = whole.substr(0, whole.find("cell_fall (delay_3x4) {") + 24);
    std::string message = error_of([&] { LibertyTables::parse(text, "cut.lib"); });
    EXPECT_EQ(message, "cut.lib: Liberty file ends inside cell_fall (delay_3x4) opened at line " +
                           line_of(whole, "cell_fall (delay_3x4)") + ", so the file is truncated");

    text = whole.substr(0, whole.rfind('}'));
    message = error_of([&] { LibertyTables::parse(text, "cut.lib"); });
    EXPECT_TRUE(contains(message, "cut.lib: Liberty file ends inside library (grid) opened at line 2")) << message;

    text = whole.substr(0, whole.find("\"9, 10, 14, 21\"") + 5);
    message = error_of([&] { LibertyTables::parse(text, "cut.lib"); });
    EXPECT_TRUE(contains(message, "ends inside values (")) << message;
    EXPECT_TRUE(contains(message, "so the file is truncated")) << message;

    message = error_of([&] { LibertyTables::parse(whole + "}\n", "extra.lib"); });
    EXPECT_TRUE(contains(message, "extra.lib:" + std::to_string(std::count(whole.begin(), whole.end(), '\n') + 1) +
                                      ": Liberty text } not understood outside every group"))
        << message;
}

TEST(KitLibertyTables, MissingOrGarbledUnitIsNamed) {
    std::string message =
        error_of([&] { LibertyTables::parse(grid_with({{"  time_unit : \"1ps\";\n", ""}}), "unit.lib"); });
    EXPECT_EQ(message, "unit.lib: Liberty library has no time_unit, so its tables have no unit");

    message = error_of(
        [&] { LibertyTables::parse(grid_with({{"  capacitive_load_unit (1,ff);\n", ""}}), "unit.lib"); });
    EXPECT_EQ(message, "unit.lib: Liberty library has no capacitive_load_unit, so its tables have no unit");

    message = error_of([&] { LibertyTables::parse(grid_with({{"\"1ps\"", "\"1parsec\""}}), "unit.lib"); });
    EXPECT_EQ(message, "unit.lib:4: Liberty time_unit \"1parsec\" not understood");

    message = error_of([&] { LibertyTables::parse(grid_with({{"(1,ff)", "(1,furlong)"}}), "unit.lib"); });
    EXPECT_EQ(message, "unit.lib:5: Liberty capacitive_load_unit \"1,furlong\" not understood");
}

TEST(KitLibertyTables, TextOutsideGrammarIsNamed) {
    std::string text = grid_with({{"direction : input;", "direction input;"}});
    std::string message = error_of([&] { LibertyTables::parse(text, "grammar.lib"); });
    EXPECT_EQ(message, "grammar.lib:" + line_of(text, "direction input;") +
                           ": Liberty text direction not understood where an attribute or group should start");

    message = error_of([&] { LibertyTables::parse("", "empty.lib"); });
    EXPECT_EQ(message, "empty.lib: Liberty file should hold exactly one library group and nothing else");
}

// Gzip

// Fresh folder under the system temp directory
fs::path scratch_dir() {
    std::string pattern = (fs::temp_directory_path() / "kaptra-liberty-XXXXXX").string();
    if (!mkdtemp(pattern.data())) ADD_FAILURE() << "cannot create " << pattern;
    return pattern;
}

void write_gzip(const fs::path& path, const std::string& text) {
    gzFile file = gzopen(path.c_str(), "wb");
    ASSERT_NE(file, nullptr) << path;
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(file), Z_OK);
}

TEST(KitLibertyTables, ReadsGzip) {
    fs::path folder = scratch_dir();
    fs::path packed = folder / "grid.lib.gz";
    write_gzip(packed, read_all(tables_case("grid.lib")));

    LibertyArc arc = LibertyTables::read(packed).arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {});
    EXPECT_EQ(arc.delay.at(20, 4).value, 17);
    EXPECT_TRUE(contains(arc.source, packed.string() + ":")) << arc.source;

    // a gzip file under a plain name is read by its content
    fs::path renamed = folder / "grid.lib";
    fs::copy_file(packed, renamed);
    EXPECT_EQ(LibertyTables::read(renamed).arc("GRIDx1", "A", "Y", Edge::rise, Edge::rise, {}).delay.at(20, 4).value,
              17);
    fs::remove_all(folder);
}

TEST(KitLibertyTables, TruncatedGzipIsNamed) {
    fs::path folder = scratch_dir();
    fs::path packed = folder / "grid.lib.gz";
    write_gzip(packed, read_all(tables_case("grid.lib")));
    fs::resize_file(packed, fs::file_size(packed) / 2);

    std::string message = error_of([&] { LibertyTables::read(packed); });
    EXPECT_TRUE(contains(message, "Liberty file: cannot read " + packed.string())) << message;
    fs::remove_all(folder);
}

// Kit files

TEST(KitLibertyTables, KitFlopArcs) {
    fs::path seq = kit_file("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib");
    LibertyTables tables = LibertyTables::read(seq);
    EXPECT_DOUBLE_EQ(tables.time_unit_s(), 1e-12);
    EXPECT_DOUBLE_EQ(tables.capacitance_unit_f(), 1e-15);
    for (const char* cell : {"ICGx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R",
                             "SDFHx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"})
        EXPECT_TRUE(tables.has_cell(cell)) << cell;

    LibertyArc arc = tables.arc("DFFLQNx2_ASAP7_75t_R", "CLK", "QN", Edge::fall, Edge::rise, {});
    EXPECT_EQ(arc.timing_type, "falling_edge");
    // asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib, DFFLQNx2 QN cell_rise from CLK, slew 40, load 23.04
    EXPECT_EQ(arc.delay.at(40, 23.04).value, 121.659);
    EXPECT_NEAR(arc.delay_at(40e-12, 23.04e-15).value, 121.659e-12, 1e-9 * 121.659e-12);
    EXPECT_FALSE(arc.delay.at(40, 92.16).extrapolated);

    std::string message =
        error_of([&] { tables.arc("DFFLQNx2_ASAP7_75t_R", "CLK", "QN", Edge::rise, Edge::rise, {}); });
    EXPECT_EQ(message, "DFFLQNx2_ASAP7_75t_R has no delay arc from CLK rise to QN rise in " + seq.string());

    LibertyArc gated =
        tables.arc("ICGx2_ASAP7_75t_R", "CLK", "GCLK", Edge::fall, Edge::fall, {{"ENA", 1}, {"SE", 0}});
    EXPECT_EQ(gated.when, "(ENA) + (!ENA * SE)");
    EXPECT_EQ(gated.timing_type, "combinational_fall");
    // asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib, ICGx2 GCLK fall_transition under "(ENA) + (!ENA * SE)", slew 5, load 1.44
    EXPECT_EQ(gated.transition.at(5, 1.44).value, 7.94542);
}

TEST(KitLibertyTables, KitInverterArcs) {
    fs::path invbuf = kit_file("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
    LibertyTables tables = LibertyTables::read(invbuf);
    EXPECT_TRUE(tables.has_cell("BUFx4f_ASAP7_75t_R"));

    LibertyArc arc = tables.arc("INVx2_ASAP7_75t_R", "A", "Y", Edge::rise, Edge::fall, {});
    EXPECT_EQ(arc.timing_sense, "negative_unate");
    // asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz, INVx2 Y cell_fall from A, slew 20, load 11.52
    EXPECT_EQ(arc.delay.at(20, 11.52).value, 27.4291);

    std::string message = error_of([&] { tables.arc("INVx2_ASAP7_75t_R", "A", "Y", Edge::rise, Edge::rise, {}); });
    EXPECT_EQ(message, "INVx2_ASAP7_75t_R has no delay arc from A rise to Y rise in " + invbuf.string());

    EXPECT_GT(tables.pin_capacitance("INVx2_ASAP7_75t_R", "A", Edge::rise), 0);
}

}  // namespace
