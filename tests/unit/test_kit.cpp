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
fs::path fixture_file(const std::string& name) { return source_dir() / "tests/fixtures/kit" / name; }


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

// Netlist preparation

// Liberty header

void expect_tt_thresholds(const LibertyHeader& header) {
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.1);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.1);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.9);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.9);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(header.time_unit_s, 1e-12);
    EXPECT_DOUBLE_EQ(header.capacitance_unit_f, 1e-15);
    EXPECT_DOUBLE_EQ(header.voltage_unit_v, 1.0);
}

TEST(KitLiberty, ReadsKitCorners) {
    const std::string pattern = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{PROCESS}_nldm_220123.lib";

    LibertyHeader tt = read_liberty_header(expand_path(pattern, "TT"));
    expect_tt_thresholds(tt);
    EXPECT_DOUBLE_EQ(tt.nom_voltage, 0.7);
    EXPECT_DOUBLE_EQ(tt.nom_temperature, 25);

    LibertyHeader ss = read_liberty_header(expand_path(pattern, "SS"));
    EXPECT_DOUBLE_EQ(ss.nom_voltage, 0.63);
    EXPECT_DOUBLE_EQ(ss.nom_temperature, 100);
    EXPECT_DOUBLE_EQ(ss.time_unit_s, 1e-12);

    LibertyHeader ff = read_liberty_header(expand_path(pattern, "FF"));
    EXPECT_DOUBLE_EQ(ff.nom_voltage, 0.77);
    EXPECT_DOUBLE_EQ(ff.nom_temperature, 0);
    EXPECT_DOUBLE_EQ(ff.slew_upper_fall, 0.9);
}

TEST(KitLiberty, CopiedHeaderMatchesKit) {
    LibertyHeader header = read_liberty_header(fixture_file("seq_rvt_tt_header.lib"));
    expect_tt_thresholds(header);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
}

TEST(KitLiberty, DroppedAttributeIsNamed) {
    std::string text = read_all(fixture_file("seq_rvt_tt_header.lib"));
    size_t line = text.find("  slew_upper_threshold_pct_fall : 90;\n");
    ASSERT_NE(line, std::string::npos);
    text.erase(line, text.find('\n', line) + 1 - line);

    std::string message = error_of([&] { parse_liberty_header(text, "seq_rvt_tt_header.lib"); });
    EXPECT_NE(message.find("seq_rvt_tt_header.lib"), std::string::npos) << message;
    EXPECT_NE(message.find("slew_upper_threshold_pct_fall"), std::string::npos) << message;
    EXPECT_EQ(message.find("slew_upper_threshold_pct_rise"), std::string::npos) << message;
}

TEST(KitLiberty, AttributesInsideCellsDoNotCount) {
    std::string text = R"(library (inside) {
  time_unit : "1ps";
  cell (ONEx1) {
    nom_voltage : 0.7;
  }
})";
    std::string message = error_of([&] { parse_liberty_header(text, "inside.lib"); });
    EXPECT_NE(message.find("nom_voltage"), std::string::npos) << message;
    EXPECT_NE(message.find("input_threshold_pct_rise"), std::string::npos) << message;
    EXPECT_EQ(message.find("time_unit"), std::string::npos) << message;
}

TEST(KitLiberty, OtherUnits) {
    std::string text = read_all(fixture_file("seq_rvt_tt_header.lib"));
    auto swap = [&](const std::string& from, const std::string& to) {
        size_t at = text.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        text.replace(at, from.size(), to);
    };
    swap("time_unit : \"1ps\"", "time_unit : \"1ns\"");
    swap("capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)");
    swap("voltage_unit : \"1V\"", "voltage_unit : \"1mV\"");

    LibertyHeader header = parse_liberty_header(text, "units.lib");
    EXPECT_DOUBLE_EQ(header.time_unit_s, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit_f, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_unit_v, 1e-3);

    swap("time_unit : \"1ns\"", "time_unit : \"1fortnight\"");
    std::string message = error_of([&] { parse_liberty_header(text, "units.lib"); });
    EXPECT_NE(message.find("time_unit"), std::string::npos) << message;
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

TEST(KitWireRC, KitLefHasNoWireRC) {
    fs::path lef = expand_path("$FLOW_HOME/platforms/asap7/lef/asap7_tech_1x_201209.lef");
    std::string message = error_of([&] { read_lef_rc(lef); });
    EXPECT_NE(message.find(lef.string()), std::string::npos) << message;
    EXPECT_TRUE(contains(message, "M1, M2, M3, M4, M5, M6, M7, M8, M9, Pad (no RESISTANCE RPERSQ, no CAPACITANCE "
                                  "CPERSQDIST)"))
        << message;
    EXPECT_EQ(message.find("V1"), std::string::npos) << message;
}

TEST(KitWireRC, OwnLefArithmetic) {
    auto layers = read_lef_rc(case_file("wire_rc.lef"));
    ASSERT_EQ(layers.size(), 2u);

    // M1: 0.9 / 0.018 = 50 ohm/um, 0.0002 * 0.018 + 2 * 0.00005 = 1.036e-4 pF/um
    EXPECT_NEAR(layers.at("M1").resistance_ohm_per_um, 50.0, 1e-9);
    EXPECT_NEAR(layers.at("M1").capacitance_f_per_um, 1.036e-16, 1e-25);

    // M2: 0.6 / 0.024 = 25 ohm/um, 0.00015 * 0.024 = 3.6e-6 pF/um
    EXPECT_NEAR(layers.at("M2").resistance_ohm_per_um, 25.0, 1e-9);
    EXPECT_NEAR(layers.at("M2").capacitance_f_per_um, 3.6e-18, 1e-27);
}

TEST(KitWireRC, LefLayerWithoutCapacitance) {
    std::string message = error_of([] { read_lef_rc(case_file("no_capacitance.lef")); });
    EXPECT_NE(message.find("no_capacitance.lef"), std::string::npos) << message;
    EXPECT_NE(message.find("M2 (no CAPACITANCE CPERSQDIST)"), std::string::npos) << message;
    EXPECT_EQ(message.find("M1"), std::string::npos) << message;
}

}  // namespace
