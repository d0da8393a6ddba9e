#include "support.h"
#include "kit/netlist.h"
#include "kit/paths.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <unistd.h>

namespace {

using namespace kaptra::testing;
using namespace kaptra::kit;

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

size_t count_of(const std::string& text, const std::string& part) {
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size())) ++count;
    return count;
}

// Preparation of the kit's cells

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
            EXPECT_TRUE(contains(line, " nfin=")) << line;
        }
    }
    EXPECT_EQ(devices, 24 + 2);
    EXPECT_FALSE(std::regex_search(text, std::regex(R"((^|\s)[Ww]=)"))) << "a W= parameter is left";
    EXPECT_FALSE(contains(text, "$"));
    EXPECT_TRUE(contains(text, "\nNM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3\n"));

    // The CLK instance runs over two + lines in the kit
    EXPECT_TRUE(contains(text, "\nx_PM_DFFHQNx1_ASAP7_75t_R%CLK vss CLK N_M0_g N_M12_g N_CLK_3 N_CLK_1 N_CLK_7"
                               " N_CLK_8 N_CLK_4 N_CLK_5 N_CLK_6 PM_DFFHQNx1_ASAP7_75t_R%CLK\n"));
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
        EXPECT_TRUE(contains(text, ".subckt " + (*it)[1].str() + " ")) << (*it)[1].str();
    }
    EXPECT_GT(parasitics, 5);
    EXPECT_FALSE(contains(text, "PM_INVx2_ASAP7_75t_R"));

    std::vector<std::string> dff_ports{"VSS", "VDD", "CLK", "D", "QN"};
    std::vector<std::string> inv_ports{"VSS", "VDD", "A", "Y"};
    ASSERT_EQ(prepared.cells.size(), 2u);
    EXPECT_EQ(prepared.cells.at("DFFHQNx1_ASAP7_75t_R").ports, dff_ports);
    EXPECT_EQ(prepared.cells.at("INVx1_ASAP7_75t_R").ports, inv_ports);
}

TEST(KitNetlist, JoinsContinuationLines) {
    PreparedCells prepared = prepare_cells_text(read_all(case_path("kit/continued_cell.sp")), {"SPLITx1"},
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

// Port lists and dot commands at their limits, read the same way by both readers
TEST(KitNetlist, PortListLimits) {
    fs::path netlist = case_path("kit/port_limits.sp");
    std::map<std::string, std::vector<std::string>> expected{
        {"PARAMx1", {"params_in", "Y"}},
        {"VALUEx1", {"A", "Y"}},
        {"NEXTLINEx1", {"A", "Y"}},
        {"COMMENTx1", {"A", "Y"}},
        {"UPPERx1", {"A", "Y"}},
        {"NODEx1", {"A", "Y"}},
    };
    std::vector<std::string> cells;
    for (const auto& [name, ports] : expected) cells.push_back(name);

    PreparedCells prepared = prepare_cells(netlist, cells);
    auto subcircuits = read_subcircuits(netlist);
    ASSERT_EQ(subcircuits.size(), expected.size());
    for (const auto& [name, ports] : expected) {
        EXPECT_EQ(prepared.cells.at(name).ports, ports) << name << " prepared";
        ASSERT_TRUE(subcircuits.count(name)) << name;
        EXPECT_EQ(subcircuits.at(name).ports, ports) << name << " read";
    }

    // Only a $ after white space starts an annotation
    EXPECT_TRUE(contains(prepared.text, "\nr1 A Y$1 1k\nr2 Y$1 Y 1k\n")) << prepared.text;
    EXPECT_TRUE(contains(prepared.text, "\n.SUBCKT UPPERx1 A Y\nR1 A Y 1k\n.ENDS UPPERx1\n")) << prepared.text;
}

TEST(KitNetlist, NestedSubcircuitStaysInside) {
    PreparedCells prepared = prepare_cells(case_path("kit/nested_subcircuit.sp"), {"OUTERx1"});
    std::vector<std::string> expected{
        ".subckt PM_OUTERx1%A VSS 1 2",
        "r1 1 2 10",
        ".ends",
        "",
        ".subckt OUTERx1 A Y",
        ".subckt INNERx1 P Q",
        "x_PM_OUTERx1%A 0 P Q PM_OUTERx1%A",
        ".ends INNERx1",
        "x0 A Y INNERx1",
        ".ends OUTERx1",
    };
    EXPECT_EQ(lines_of(prepared.text), expected);
    std::vector<std::string> ports{"A", "Y"};
    EXPECT_EQ(prepared.cells.at("OUTERx1").ports, ports);
}

// Structure errors

TEST(KitNetlist, SubcktWithoutNameIsNamed) {
    fs::path netlist = case_path("kit/subckt_without_name.sp");
    std::string message = error_of([&] { prepare_cells(netlist, {"GOODx1"}); });
    EXPECT_TRUE(contains(message, netlist.string() + ":6: .subckt without a name")) << message;
}

TEST(KitNetlist, NestedSubcktWithoutNameIsNamed) {
    fs::path netlist = case_path("kit/nested_without_name.sp");
    std::string message = error_of([&] { prepare_cells(netlist, {"OUTERx1"}); });
    EXPECT_TRUE(contains(message, netlist.string() + ":3: .subckt without a name")) << message;
}

TEST(KitNetlist, SubcktDefinedTwiceIsNamed) {
    fs::path netlist = case_path("kit/defined_twice.sp");
    std::string message = error_of([&] { prepare_cells(netlist, {"TWICEx1"}); });
    EXPECT_TRUE(contains(message, netlist.string() + ":6: .subckt TWICEx1 defined again (first on line 2)"))
        << message;

    message = error_of([&] { read_subcircuits(netlist); });
    EXPECT_TRUE(contains(message, ".subckt TWICEx1 defined again")) << message;
}

TEST(KitNetlist, EndsWithoutSubcktIsNamed) {
    fs::path netlist = case_path("kit/ends_without_subckt.sp");
    std::string message = error_of([&] { prepare_cells(netlist, {"GOODx1"}); });
    EXPECT_TRUE(contains(message, netlist.string() + ":6: .ends without .subckt")) << message;
}

TEST(KitNetlist, SubcktWithoutEndsIsNamed) {
    fs::path netlist = case_path("kit/subckt_without_ends.sp");
    std::string message = error_of([&] { prepare_cells(netlist, {"GOODx1"}); });
    EXPECT_TRUE(contains(message, netlist.string())) << message;
    EXPECT_TRUE(contains(message, ".subckt OPENx1 has no .ends")) << message;

    message = error_of([&] { read_subcircuits(netlist); });
    EXPECT_TRUE(contains(message, ".subckt OPENx1 has no .ends")) << message;
}

TEST(KitNetlist, UndefinedSubcircuitIsNamed) {
    fs::path netlist = case_path("kit/undefined_subcircuit.sp");
    std::string message = error_of([&] { prepare_cells(netlist, {"USESx1"}); });
    EXPECT_TRUE(contains(message, netlist.string())) << message;
    EXPECT_TRUE(contains(message, "subcircuit PM_GONEx1%A used by USESx1 is not defined")) << message;
}

TEST(KitNetlist, SelfInstanceIsNamed) {
    fs::path netlist = case_path("kit/self_instance.sp");
    std::string message = error_of([&] { prepare_cells(netlist, {"LOOPx1"}); });
    EXPECT_TRUE(contains(message, netlist.string())) << message;
    EXPECT_TRUE(contains(message, "subcircuit LOOPx1 instantiates itself")) << message;

    message = error_of([&] { prepare_cells(netlist, {"RINGx1"}); });
    EXPECT_TRUE(contains(message, "in a loop: RINGx1 -> RINGx2 -> RINGx1")) << message;
}

TEST(KitNetlist, MissingCellsAreEachNamed) {
    std::string message = error_of([] {
        prepare_cells(kit_netlist(), {"INVx1_ASAP7_75t_R", "NOCELLx1_ASAP7_75t_R", "NOCELLx2_ASAP7_75t_R",
                                      "NOCELLx1_ASAP7_75t_R"});
    });
    EXPECT_TRUE(contains(message, kit_netlist().string() + ": cells not found")) << message;
    EXPECT_EQ(count_of(message, "NOCELLx1_ASAP7_75t_R"), 1u) << message;
    EXPECT_EQ(count_of(message, "NOCELLx2_ASAP7_75t_R"), 1u) << message;
    EXPECT_FALSE(contains(message, "INVx1_ASAP7_75t_R")) << message;

    message = error_of([] { prepare_cells(kit_netlist(), {"NOCELLx1_ASAP7_75t_R"}); });
    EXPECT_TRUE(contains(message, ": cell not found: NOCELLx1_ASAP7_75t_R")) << message;
}

TEST(KitNetlist, MissingNetlistIsNamed) {
    fs::path missing = expand_path("$PDK_ROOT/nokit/netlist/asap7sc7p5t_28_R.sp");
    std::string message = error_of([&] { prepare_cells(missing, {"INVx1_ASAP7_75t_R"}); });
    EXPECT_TRUE(contains(message, "cell netlist: " + missing.string() + " does not exist")) << message;

    message = error_of([&] { read_subcircuits(missing); });
    EXPECT_TRUE(contains(message, missing.string() + " does not exist")) << message;
}

// Prepared netlists, as signoff gives them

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
    auto split = read_subcircuits(case_path("kit/continued_cell.sp"));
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

}  // namespace
