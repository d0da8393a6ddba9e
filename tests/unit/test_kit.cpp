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

fs::path kit_netlist() { return expand_path("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"); }


// Fresh folder under the system temp directory, one per test
fs::path scratch_dir(const std::string& name) {
    fs::path dir = fs::temp_directory_path() / ("kaptra_kit_" + name + "_" + std::to_string(getpid()));
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}


std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    return lines;
}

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

TEST(KitNetlist, PreparesDevicesForOsdi) {
    PreparedCells prepared = prepare_cells(kit_netlist(), {"DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"});
    const std::string& text = prepared.text;

    int devices = 0;
    for (const std::string& line : lines_of(text)) {
        if (line.empty()) continue;
        ASSERT_NE(line[0], '+') << "continuation left: " << line;
        ASSERT_TRUE(line[0] != 'M' && line[0] != 'm') << "device not renamed: " << line;
        if (line[0] == 'N') {
            ++devices;
            EXPECT_NE(line.find(" nfin="), std::string::npos) << line;
        }
    }
    EXPECT_EQ(devices, 24 + 2);
    EXPECT_FALSE(std::regex_search(text, std::regex(R"((^|\s)[Ww]=)"))) << "a W= parameter is left";
    EXPECT_EQ(text.find('$'), std::string::npos);
    EXPECT_NE(text.find("\nNM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3\n"), std::string::npos);

    // The CLK instance runs over two + lines in the kit
    EXPECT_NE(text.find("\nx_PM_DFFHQNx1_ASAP7_75t_R%CLK vss CLK N_M0_g N_M12_g N_CLK_3 N_CLK_1 N_CLK_7"
                        " N_CLK_8 N_CLK_4 N_CLK_5 N_CLK_6 PM_DFFHQNx1_ASAP7_75t_R%CLK\n"),
              std::string::npos);
}

TEST(KitNetlist, ParasiticsAheadOfEachCellInRequestOrder) {
    PreparedCells prepared = prepare_cells(kit_netlist(), {"DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"});
    const std::string& text = prepared.text;

    size_t dff_parasitic = text.find(".subckt PM_DFFHQNx1_ASAP7_75t_R%CLK ");
    size_t dff = text.find(".subckt DFFHQNx1_ASAP7_75t_R ");
    size_t inv_parasitic = text.find(".subckt PM_INVx1_ASAP7_75t_R%A ");
    size_t inv = text.find(".subckt INVx1_ASAP7_75t_R ");
    ASSERT_NE(dff_parasitic, std::string::npos);
    ASSERT_NE(dff, std::string::npos);
    ASSERT_NE(inv_parasitic, std::string::npos);
    ASSERT_NE(inv, std::string::npos);
    EXPECT_LT(dff_parasitic, dff);
    EXPECT_LT(dff, inv_parasitic);
    EXPECT_LT(inv_parasitic, inv);

    // Every PM_ subcircuit the DFF uses, and no other cell's
    std::string kit = read_all(kit_netlist());
    std::regex pattern(R"(\.subckt (PM_DFFHQNx1_ASAP7_75t_R%\S+))");
    int parasitics = 0;
    for (std::sregex_iterator it(kit.begin(), kit.end(), pattern), end; it != end; ++it) {
        ++parasitics;
        EXPECT_NE(text.find(".subckt " + (*it)[1].str() + " "), std::string::npos) << (*it)[1].str();
    }
    EXPECT_GT(parasitics, 5);
    EXPECT_EQ(text.find("PM_INVx2_ASAP7_75t_R"), std::string::npos);

    std::vector<std::string> dff_ports{"VSS", "VDD", "CLK", "D", "QN"};
    std::vector<std::string> inv_ports{"VSS", "VDD", "A", "Y"};
    ASSERT_EQ(prepared.cells.size(), 2u);
    EXPECT_EQ(prepared.cells.at("DFFHQNx1_ASAP7_75t_R").ports, dff_ports);
    EXPECT_EQ(prepared.cells.at("INVx1_ASAP7_75t_R").ports, inv_ports);
}

TEST(KitNetlist, JoinsContinuationLines) {
    PreparedCells prepared = prepare_cells_text(read_all(case_file("continued_cell.sp")), {"SPLITx1"},
                                                "continued_cell.sp");
    std::vector<std::string> expected{
        ".subckt PM_SPLITx1%A vss 1 2",
        "r1 1 2 10.5",
        "c1 1 vss 0.01f",
        ".ends",
        "",
        ".subckt SPLITx1 VSS VDD A Y",
        "NM0 Y N_A_1 VSS VSS nmos_rvt L=2e-08 nfin=1",
        "NM1 Y N_A_1 VDD VDD pmos_rvt L=2e-08 nfin=1",
        "x_PM_SPLITx1%A vss A N_A_1 PM_SPLITx1%A",
        ".ends",
    };
    EXPECT_EQ(lines_of(prepared.text), expected);

    std::vector<std::string> ports{"VSS", "VDD", "A", "Y"};
    EXPECT_EQ(prepared.cells.at("SPLITx1").ports, ports);
}

TEST(KitNetlist, MissingCellIsNamed) {
    std::string message = error_of([] {
        prepare_cells(kit_netlist(), {"INVx1_ASAP7_75t_R", "NOCELLx1_ASAP7_75t_R", "NOCELLx2_ASAP7_75t_R"});
    });
    EXPECT_NE(message.find("NOCELLx1_ASAP7_75t_R"), std::string::npos) << message;
    EXPECT_NE(message.find("NOCELLx2_ASAP7_75t_R"), std::string::npos) << message;
    EXPECT_EQ(message.find("INVx1_ASAP7_75t_R"), std::string::npos) << message;
    EXPECT_NE(message.find("asap7sc7p5t_28_R.sp"), std::string::npos) << message;
}

TEST(KitNetlist, ReadsPreparedPortLists) {
    fs::path dir = scratch_dir("subcircuits");
    PreparedCells prepared = prepare_cells(kit_netlist(), {"DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"});
    std::ofstream(dir / "cells.spice") << prepared.text;

    auto subcircuits = read_subcircuits(dir / "cells.spice");
    ASSERT_TRUE(subcircuits.count("DFFHQNx1_ASAP7_75t_R"));
    ASSERT_TRUE(subcircuits.count("INVx1_ASAP7_75t_R"));
    std::vector<std::string> dff_ports{"VSS", "VDD", "CLK", "D", "QN"};
    EXPECT_EQ(subcircuits.at("DFFHQNx1_ASAP7_75t_R").ports, dff_ports);
    EXPECT_EQ(subcircuits.at("INVx1_ASAP7_75t_R").ports, prepared.cells.at("INVx1_ASAP7_75t_R").ports);

    // Header split over a + line
    auto split = read_subcircuits(case_file("continued_cell.sp"));
    std::vector<std::string> split_ports{"VSS", "VDD", "A", "Y"};
    ASSERT_TRUE(split.count("SPLITx1"));
    EXPECT_EQ(split.at("SPLITx1").ports, split_ports);

    fs::remove_all(dir);
}

// One ngspice run of the prepared inverter with the kit's BSIM-CMG model through OSDI
TEST(KitNgspice, PreparedInverterInverts) {
    fs::path dir = scratch_dir("ngspice");
    PreparedCells prepared = prepare_cells(kit_netlist(), {"INVx1_ASAP7_75t_R"});
    std::ofstream(dir / "cells.spice") << prepared.text;
    std::ofstream(dir / ".spiceinit") << "set num_threads=1\n"
                                      << "osdi " << expand_path("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi") << "\n";
    std::ofstream(dir / "deck.sp") << "* prepared INVx1 step response\n"
                                   << ".include " << expand_path("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm") << "\n"
                                   << ".include cells.spice\n"
                                   << "vdd vdd 0 0.7\n"
                                   << "vss vss 0 0\n"
                                   << "va a 0 pwl(0 0 50p 0 60p 0.7)\n"
                                   << "xinv vss vdd a y INVx1_ASAP7_75t_R\n"
                                   << "cload y 0 1f\n"
                                   << ".tran 1p 200p 0 1p uic\n"
                                   << ".meas tran y_before find v(y) at=40p\n"
                                   << ".meas tran y_after find v(y) at=190p\n"
                                   << ".end\n";

    std::string command = "cd '" + dir.string() + "' && ngspice -b deck.sp > run.log 2>&1";
    int status = std::system(command.c_str());
    std::string log = read_all(dir / "run.log");
    ASSERT_EQ(status, 0) << log;

    std::smatch before, after;
    ASSERT_TRUE(std::regex_search(log, before, std::regex(R"(y_before\s*=\s*(\S+))"))) << log;
    ASSERT_TRUE(std::regex_search(log, after, std::regex(R"(y_after\s*=\s*(\S+))"))) << log;
    EXPECT_GT(std::stod(before[1].str()), 0.65);
    EXPECT_LT(std::stod(after[1].str()), 0.05);

    fs::remove_all(dir);
}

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
