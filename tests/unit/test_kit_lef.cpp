#include "support.h"
#include "kit/lef.h"
#include "kit/paths.h"

#include <gtest/gtest.h>

namespace {

using namespace kaptra::testing;
using namespace kaptra::kit;

fs::path kit_lef() { return expand_path("$FLOW_HOME/platforms/asap7/lef/asap7_tech_1x_201209.lef"); }

TEST(KitLef, KitLefHasNoWireRC) {
    fs::path lef = kit_lef();
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string() + ": routing layers without wire RC values: ")) << message;
    EXPECT_TRUE(contains(message, "M1, M2, M3, M4, M5, M6, M7, M8, M9, Pad (no RESISTANCE RPERSQ, no CAPACITANCE "
                                  "CPERSQDIST)"))
        << message;
    EXPECT_FALSE(contains(message, "V1")) << message;
}

TEST(KitLef, OwnLefArithmetic) {
    auto layers = read_lef_rc(case_path("kit/wire_rc.lef"));
    ASSERT_EQ(layers.size(), 2u);

    // M1: 0.9 ohm/sq / 0.018 um = 50 ohm/um
    //     (0.0002 pF/um^2 * 0.018 um + 2 * 0.00005 pF/um) = 3.6e-6 + 1e-4 = 1.036e-4 pF/um = 1.036e-16 F/um
    EXPECT_EQ(layers.at("M1").layer, "M1");
    EXPECT_NEAR(layers.at("M1").resistance_ohm_per_um, 50.0, 50.0 * 1e-12);
    EXPECT_NEAR(layers.at("M1").capacitance_f_per_um, 1.036e-16, 1.036e-16 * 1e-12);

    // M2, no EDGECAPACITANCE: 0.6 / 0.024 = 25 ohm/um, 0.00015 * 0.024 = 3.6e-6 pF/um = 3.6e-18 F/um
    EXPECT_NEAR(layers.at("M2").resistance_ohm_per_um, 25.0, 25.0 * 1e-12);
    EXPECT_NEAR(layers.at("M2").capacitance_f_per_um, 3.6e-18, 3.6e-18 * 1e-12);
}

TEST(KitLef, LayerWithoutCapacitanceIsNamed) {
    fs::path lef = case_path("kit/no_capacitance.lef");
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string() + ": routing layers without wire RC values: M2 (no CAPACITANCE "
                                                 "CPERSQDIST)"))
        << message;
    EXPECT_FALSE(contains(message, "M1")) << message;
}

// Layers that lack different values form one group each, in the order the file first gives them
TEST(KitLef, TwoGroupsNamedInFileOrder) {
    fs::path lef = case_path("kit/lacking_two_groups.lef");
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string() + ": routing layers without wire RC values: M1, M3 (no CAPACITANCE "
                                                 "CPERSQDIST); M2 (no WIDTH)"))
        << message;

    lef = case_path("kit/lacking_two_groups_swapped.lef");
    message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string() + ": routing layers without wire RC values: M2 (no WIDTH); M1, M3 "
                                                 "(no CAPACITANCE CPERSQDIST)"))
        << message;
}

TEST(KitLef, GarbledValuesAreNamed) {
    fs::path lef = case_path("kit/garbled_values.lef");
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string())) << message;
    EXPECT_TRUE(contains(message, "M1 (cannot read \"RESISTANCE RPERSQ 0.9x\")")) << message;
    EXPECT_TRUE(contains(message, "M2 (cannot read \"EDGECAPACITANCE 5e-5e\")")) << message;
    EXPECT_TRUE(contains(message, "M3 (WIDTH is not positive)")) << message;
}

TEST(KitLef, NegativeValuesAreNamed) {
    fs::path lef = case_path("kit/negative_values.lef");
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string() + ": routing layers without wire RC values: M1 (negative RESISTANCE "
                                                 "RPERSQ); M2 (negative EDGECAPACITANCE)"))
        << message;
    EXPECT_FALSE(contains(message, "M3")) << message;
}

TEST(KitLef, LayerWithoutEndIsNamed) {
    fs::path lef = case_path("kit/layer_without_end.lef");
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string() + ": LAYER V1 has no END V1")) << message;
}

TEST(KitLef, NoRoutingLayersIsNamed) {
    fs::path lef = case_path("kit/no_routing_layers.lef");
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_TRUE(contains(message, lef.string() + ": no routing layers")) << message;
}

// We test a folder only. These tests run as root here, and root reads a file whatever its permission bits.
TEST(KitLef, UnreadableLefIsNamed) {
    fs::path folder = case_path("kit");
    std::string message = error_of([&] { read_lef_rc(folder); });
    EXPECT_TRUE(contains(message, "technology LEF: " + folder.string() + " is not a regular file")) << message;

    fs::path missing = expand_path("$FLOW_HOME/platforms/nokit/lef/asap7_tech_1x_201209.lef");
    message = error_of([&] { read_lef_rc(missing); });
    EXPECT_TRUE(contains(message, "technology LEF: " + missing.string() + " does not exist")) << message;
}

}  // namespace
