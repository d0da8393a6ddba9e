#include "support.h"
#include "config/config.h"
#include "kit/paths.h"
#include "kit/set_layer_rc.h"
#include "kit/wire.h"

#include <gtest/gtest.h>

namespace {

using namespace kaptra::testing;
using namespace kaptra::kit;

const char* kit_layer_list =
    "M1, M2, M3, M4, M5, M6, M7, M8, M9, Pad (no RESISTANCE RPERSQ, no CAPACITANCE CPERSQDIST)";

kaptra::config::Kit repository_kit(const std::string& source) {
    kaptra::config::Kit kit = kaptra::config::load(source_dir()).kit;
    kit.wire_source = source;
    return kit;
}

TEST(KitWire, SetLayerRCStatementGivesLefLayers) {
    kaptra::config::Kit kit = repository_kit("set_layer_rc");
    WireSource wire = read_wire(kit);

    EXPECT_TRUE(contains(wire.statement, "set_layer_rc in $FLOW_HOME/platforms/asap7/setRC.tcl")) << wire.statement;
    EXPECT_TRUE(contains(wire.statement, "because the technology LEF cannot give them "
                                         "($FLOW_HOME/platforms/asap7/lef/asap7_tech_1x_201209.lef: "))
        << wire.statement;
    EXPECT_TRUE(contains(wire.statement, kit_layer_list)) << wire.statement;

    auto expected = read_set_layer_rc(expand_path(kit.set_layer_rc));
    ASSERT_EQ(wire.layers.size(), expected.size());
    for (const auto& [name, layer] : expected) {
        ASSERT_TRUE(wire.layers.count(name)) << name;
        EXPECT_EQ(wire.layers.at(name).resistance_ohm_per_um, layer.resistance_ohm_per_um) << name;
        EXPECT_EQ(wire.layers.at(name).capacitance_f_per_um, layer.capacitance_f_per_um) << name;
    }
}

TEST(KitWire, TechLefOnThisKitIsAnError) {
    kaptra::config::Kit kit = repository_kit("tech_lef");
    std::string message = error_of([&] { read_wire(kit); });
    EXPECT_TRUE(contains(message, expand_path(kit.tech_lef))) << message;
    EXPECT_TRUE(contains(message, kit_layer_list)) << message;
}

// Our own LEF with values, under each source
TEST(KitWire, LefWithValues) {
    kaptra::config::Kit kit = repository_kit("tech_lef");
    kit.tech_lef = case_path("kit/wire_rc.lef").string();
    WireSource wire = read_wire(kit);
    EXPECT_TRUE(contains(wire.statement, "wire values come from the technology LEF " + kit.tech_lef))
        << wire.statement;
    ASSERT_EQ(wire.layers.size(), 2u);
    EXPECT_NEAR(wire.layers.at("M1").resistance_ohm_per_um, 50.0, 50.0 * 1e-12);

    kit.wire_source = "set_layer_rc";
    wire = read_wire(kit);
    EXPECT_TRUE(contains(wire.statement, "set_layer_rc in $FLOW_HOME/platforms/asap7/setRC.tcl")) << wire.statement;
    EXPECT_TRUE(contains(wire.statement, "although the technology LEF has values")) << wire.statement;
    EXPECT_EQ(wire.layers.size(), 7u);
}

TEST(KitWire, UnknownSourceIsNamed) {
    kaptra::config::Kit kit = repository_kit("nosource");
    std::string message = error_of([&] { read_wire(kit); });
    EXPECT_TRUE(contains(message, "nosource")) << message;
}

}  // namespace
