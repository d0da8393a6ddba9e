#include "support.h"
#include "kit/kit.h"

#include "error.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <unistd.h>

namespace {

using namespace kaptra::testing;

using namespace kaptra;
using namespace kaptra::kit;

fs::path case_file(const std::string& name) { return source_dir() / "tests/cases/kit" / name; }


// Paths

TEST(KitPaths, MissingFileIsNamed) {
    fs::path missing = expand_path("$PDK_ROOT/nokit/netlist/asap7sc7p5t_28_R.sp");
    std::string message = error_of([&] { prepare_cells(missing, {"INVx1_ASAP7_75t_R"}); });
    EXPECT_NE(message.find(missing.string()), std::string::npos) << message;
    EXPECT_NE(message.find("does not exist"), std::string::npos) << message;

    message = error_of([] { read_set_layer_rc(expand_path("$FLOW_HOME/platforms/nokit/setRC.tcl")); });
    EXPECT_NE(message.find("nokit/setRC.tcl"), std::string::npos) << message;

    message = error_of([] { read_liberty_header(case_file("nokit.lib")); });
    EXPECT_NE(message.find("nokit.lib"), std::string::npos) << message;
}


// Wire resistance and capacitance

TEST(KitWireRC, KitSetLayerRC) {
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

TEST(KitWireRC, GarbledSetLayerRCLine) {
    fs::path tcl = case_file("garbled_set_layer_rc.tcl");
    std::string message = error_of([&] { read_set_layer_rc(tcl); });
    EXPECT_NE(message.find(tcl.string() + ":3:"), std::string::npos) << message;

    message = error_of([] {
        parse_set_layer_rc("set_layer_rc -layer M4 -resistance 2.0E-02 -capacitance 1.9Q-01\n", "inline.tcl");
    });
    EXPECT_NE(message.find("inline.tcl:1:"), std::string::npos) << message;
    EXPECT_NE(message.find("capacitance"), std::string::npos) << message;
}

}  // namespace
