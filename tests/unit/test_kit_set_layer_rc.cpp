#include "support.h"
#include "kit/paths.h"
#include "kit/set_layer_rc.h"

#include <gtest/gtest.h>

namespace {

using namespace kaptra::testing;
using namespace kaptra::kit;

TEST(KitSetLayerRC, ReadsKitFile) {
    auto layers = read_set_layer_rc(expand_path("$FLOW_HOME/platforms/asap7/setRC.tcl"));
    ASSERT_EQ(layers.size(), 7u);
    for (const char* name : {"M1", "M2", "M3", "M4", "M5", "M6", "M7"}) EXPECT_TRUE(layers.count(name)) << name;
    EXPECT_FALSE(layers.count("V1"));

    // set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01
    EXPECT_NEAR(layers.at("M2").resistance_ohm_per_um, 46.2311, 1e-9);
    EXPECT_NEAR(layers.at("M2").capacitance_f_per_um, 0.184542e-15, 1e-24);
    EXPECT_EQ(layers.at("M2").layer, "M2");
    EXPECT_NEAR(layers.at("M7").resistance_ohm_per_um, 12.5311, 1e-9);
    EXPECT_NEAR(layers.at("M7").capacitance_f_per_um, 0.147030e-15, 1e-24);
}

// kOhm/um and fF/um in the file, ohm/um and F/um out
TEST(KitSetLayerRC, ScalesUnits) {
    auto layers = read_set_layer_rc(case_path("kit/set_layer_rc_units.tcl"));
    ASSERT_EQ(layers.size(), 5u);
    EXPECT_FALSE(layers.count("V1"));
    EXPECT_FALSE(layers.count("M5"));

    // M1: 0.25 kOhm/um = 250 ohm/um, 0.2 fF/um = 2e-16 F/um
    EXPECT_NEAR(layers.at("M1").resistance_ohm_per_um, 250.0, 250.0 * 1e-12);
    EXPECT_NEAR(layers.at("M1").capacitance_f_per_um, 2e-16, 2e-16 * 1e-12);

    // M2: 4E-2 kOhm/um = 40 ohm/um, 1.5E-01 fF/um = 1.5e-16 F/um
    EXPECT_NEAR(layers.at("M2").resistance_ohm_per_um, 40.0, 40.0 * 1e-12);
    EXPECT_NEAR(layers.at("M2").capacitance_f_per_um, 1.5e-16, 1.5e-16 * 1e-12);

    EXPECT_EQ(layers.at("M6").resistance_ohm_per_um, 0.0);
    EXPECT_EQ(layers.at("M6").capacitance_f_per_um, 0.0);
}

// A layer given twice takes the later line, as a second set_layer_rc does in OpenROAD
TEST(KitSetLayerRC, LaterLineWinsInBothOrders) {
    auto layers = read_set_layer_rc(case_path("kit/set_layer_rc_units.tcl"));
    EXPECT_NEAR(layers.at("M3").resistance_ohm_per_um, 100.0, 100.0 * 1e-12);
    EXPECT_NEAR(layers.at("M3").capacitance_f_per_um, 1e-16, 1e-16 * 1e-12);
    EXPECT_NEAR(layers.at("M4").resistance_ohm_per_um, 300.0, 300.0 * 1e-12);
    EXPECT_NEAR(layers.at("M4").capacitance_f_per_um, 3e-16, 3e-16 * 1e-12);
}

// Unparsed lines, each named by file and line number

TEST(KitSetLayerRC, MissingValueIsNamed) {
    fs::path tcl = case_path("kit/garbled_set_layer_rc.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_TRUE(contains(message, tcl.string() + ":3: option -capacitance has no value")) << message;

    message = error_of([] {
        parse_set_layer_rc("set_layer_rc -layer M4 -resistance 2.0E-02 -capacitance 1.9Q-01\n", "inline.tcl");
    });
    EXPECT_TRUE(contains(message, "inline.tcl:1: capacitance is not a number")) << message;
}

TEST(KitSetLayerRC, UnknownOptionIsNamed) {
    fs::path tcl = case_path("kit/set_layer_rc_unknown_option.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_TRUE(contains(message, tcl.string() + ":3: unknown option -res")) << message;
}

TEST(KitSetLayerRC, NotANumberIsNamedAfterAContinuedLine) {
    fs::path tcl = case_path("kit/set_layer_rc_not_a_number.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_TRUE(contains(message, tcl.string() + ":4: resistance is not a number")) << message;
    EXPECT_TRUE(contains(message, "4.O0E-02")) << message;
}

TEST(KitSetLayerRC, NoLayerIsNamed) {
    fs::path tcl = case_path("kit/set_layer_rc_no_layer.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_TRUE(contains(message, tcl.string() + ":3: set_layer_rc without -layer")) << message;
}

TEST(KitSetLayerRC, NoCapacitanceIsNamed) {
    fs::path tcl = case_path("kit/set_layer_rc_no_capacitance.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_TRUE(contains(message, tcl.string() + ":2:")) << message;
    EXPECT_TRUE(contains(message, "-capacitance")) << message;
}

TEST(KitSetLayerRC, NegativeValueIsNamed) {
    fs::path tcl = case_path("kit/set_layer_rc_negative.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_TRUE(contains(message, tcl.string() + ":3: capacitance is negative")) << message;
    EXPECT_TRUE(contains(message, "-capacitance -1E-09")) << message;
}

TEST(KitSetLayerRC, NoLayerLinesIsNamed) {
    fs::path tcl = case_path("kit/set_layer_rc_none.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_TRUE(contains(message, tcl.string() + ": no set_layer_rc -layer lines")) << message;
}

TEST(KitSetLayerRC, MissingFileIsNamed) {
    fs::path missing = expand_path("$FLOW_HOME/platforms/nokit/setRC.tcl");
    std::string message = error_of([&] { read_set_layer_rc(missing); });
    EXPECT_TRUE(contains(message, "set_layer_rc file: " + missing.string() + " does not exist")) << message;
}

}  // namespace
