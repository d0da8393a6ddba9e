#include "support.h"
#include "ngspice_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "bench/bench.h"
#include "files.h"
#include "kit/cell_graph.h"
#include "kit/context.h"
#include "kit/netlist.h"
#include "kit/paths.h"
#include "spice/spice.h"
#include "text.h"

namespace {

using namespace kaptra;
using namespace kaptra::testing;
using kit::CellGraph;
using kit::StageGroup;
using Strings = std::vector<std::string>;
namespace fs = std::filesystem;

constexpr double supply = 0.7;

const std::string& hand_cells() {
    static const std::string text = read_all(case_path("cell_graph/cells.sp"));
    return text;
}

CellGraph hand_cell(const std::string& name) { return kit::read_cell_graph(hand_cells(), name); }

const kit::Transistor& transistor(const CellGraph& cell, const std::string& name) {
    for (const auto& item : cell.transistors)
        if (item.name == name) return item;
    throw std::logic_error("no transistor " + name);
}

// Reading hand-written cells

TEST(KitCellGraph, ReadsTheInverter) {
    CellGraph cell = hand_cell("INVx1_case");
    EXPECT_EQ(cell.cell, "INVx1_case");
    EXPECT_EQ(cell.ports, (Strings{"VSS", "VDD", "A", "Y"}));
    ASSERT_EQ(cell.transistors.size(), 2u);

    const auto& n = cell.transistors[0];
    EXPECT_EQ(n.name, "NM0");
    EXPECT_FALSE(n.pmos);
    EXPECT_EQ(n.drain, "Y");
    EXPECT_EQ(n.gate, "A");
    EXPECT_EQ(n.source, "VSS");
    EXPECT_EQ(n.bulk, "VSS");
    EXPECT_EQ(n.nodes, (Strings{"N_M0_d", "N_M0_g", "VSS", "VSS"}));
    EXPECT_EQ(n.line, "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2");

    const auto& p = cell.transistors[1];
    EXPECT_TRUE(p.pmos);
    EXPECT_EQ(p.drain, "Y");
    EXPECT_EQ(p.gate, "A");
    EXPECT_EQ(p.source, "VDD");

    EXPECT_EQ(cell.net_of_node.at("N_M1_g"), "A");
    EXPECT_EQ(cell.net_of_node.at("Y"), "Y");
    EXPECT_EQ(cell.nodes_of_net.at("Y"), (Strings{"N_M0_d", "N_M1_d", "Y"}));
    EXPECT_EQ(cell.nodes_of_net.at("VDD"), (Strings{"VDD"}));
    EXPECT_EQ(cell.nodes_of_net.size(), 4u);
}

TEST(KitCellGraph, JoinsStackNodesIntoTheirNumberedNet) {
    CellGraph cell = hand_cell("NAND2x1_case");
    EXPECT_EQ(transistor(cell, "NM0").drain, "5");
    EXPECT_EQ(transistor(cell, "NM1").source, "5");
    EXPECT_EQ(transistor(cell, "NM1").drain, "Y");
    EXPECT_EQ(transistor(cell, "NM3").gate, "B");
    EXPECT_EQ(cell.nodes_of_net.at("5"), (Strings{"N_M0_d", "N_M1_s"}));
}

TEST(KitCellGraph, DirectlyWiredNodesAreNetsOfTheirOwnName) {
    CellGraph cell = hand_cell("PASSx1_case");
    EXPECT_EQ(transistor(cell, "NM0").drain, "X");
    EXPECT_EQ(transistor(cell, "NM0").source, "Y");
    EXPECT_EQ(cell.nodes_of_net.at("X"), (Strings{"X"}));
}

TEST(KitCellGraph, RailsAreVddAndVss) {
    CellGraph cell = hand_cell("INVx1_case");
    EXPECT_TRUE(cell.rail("VDD"));
    EXPECT_TRUE(cell.rail("VSS"));
    EXPECT_TRUE(cell.rail("vss"));
    EXPECT_FALSE(cell.rail("Y"));
    EXPECT_FALSE(cell.rail("VDD2"));
}

TEST(KitCellGraph, NodeForIsThePortOrTheFirstTerminal) {
    CellGraph cell = hand_cell("CKINVx1_case");
    EXPECT_EQ(cell.node_for("A"), "A");
    EXPECT_EQ(cell.node_for("Y"), "Y");
    EXPECT_EQ(cell.node_for("VSS"), "VSS");
    EXPECT_EQ(cell.node_for("5"), "N_M0_d");
    EXPECT_EQ(cell.node_for("6"), "N_M2_d");
    EXPECT_EQ(cell.node_for("CLKN"), "N_M3_g");
}

TEST(KitCellGraph, NodeForAnUnknownNetFails) {
    CellGraph cell = hand_cell("CKINVx1_case");
    std::string message = error_of([&] { cell.node_for("7"); });
    EXPECT_TRUE(contains(message, "CKINVx1_case")) << message;
    EXPECT_TRUE(contains(message, "net 7")) << message;
}

// Refused cells

TEST(KitCellGraph, MissingCellFails) {
    std::string message = error_of([] { hand_cell("NOR2x1_case"); });
    EXPECT_TRUE(contains(message, "NOR2x1_case")) << message;
}

TEST(KitCellGraph, PmSubcircuitIsNotACell) {
    std::string message = error_of([] { hand_cell("PM_INVx1_case%A"); });
    EXPECT_TRUE(contains(message, "cannot place")) << message;
}

TEST(KitCellGraph, GarbledTransistorLineFails) {
    std::string text = read_all(case_path("cell_graph/broken.sp"));
    std::string message = error_of([&] { kit::read_cell_graph(text, "GARBLEDx1_case"); });
    EXPECT_TRUE(contains(message, "GARBLEDx1_case")) << message;
    EXPECT_TRUE(contains(message, "NM0 Y N_M0_g VSS nmos_rvt")) << message;
}

TEST(KitCellGraph, TransistorWithoutDeviceModelFails) {
    std::string text = ".subckt ODDx1_case VSS VDD A Y\nNM0 Y A VSS VSS resistor_rvt L=2e-08 nfin=1\n.ends\n";
    std::string message = error_of([&] { kit::read_cell_graph(text, "ODDx1_case"); });
    EXPECT_TRUE(contains(message, "ODDx1_case")) << message;
    EXPECT_TRUE(contains(message, "resistor_rvt")) << message;
}

TEST(KitCellGraph, UnknownBodyLineFails) {
    std::string text = read_all(case_path("cell_graph/broken.sp"));
    std::string message = error_of([&] { kit::read_cell_graph(text, "STRAYx1_case"); });
    EXPECT_TRUE(contains(message, "STRAYx1_case")) << message;
    EXPECT_TRUE(contains(message, "R1 Y VSS 1k")) << message;
}

TEST(KitCellGraph, ParasiticNetOfAnotherCellFails) {
    std::string text = ".subckt ODDx1_case VSS VDD A Y\nNM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1\n"
                       "x_PM_INVx1_case%A vss A N_M0_g PM_INVx1_case%A\n.ends\n";
    std::string message = error_of([&] { kit::read_cell_graph(text, "ODDx1_case"); });
    EXPECT_TRUE(contains(message, "PM_INVx1_case%A")) << message;
}

TEST(KitCellGraph, NodeOnTwoNetsFails) {
    std::string text = ".subckt ODDx1_case VSS VDD A Y\nNM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1\n"
                       "x_PM_ODDx1_case%A vss A N_M0_g PM_ODDx1_case%A\n"
                       "x_PM_ODDx1_case%B vss N_M0_g PM_ODDx1_case%B\n.ends\n";
    std::string message = error_of([&] { kit::read_cell_graph(text, "ODDx1_case"); });
    EXPECT_TRUE(contains(message, "N_M0_g is on both net A and net B")) << message;
}

// Output stage

TEST(KitCellGraph, OutputStageOfTheNand) {
    EXPECT_EQ(kit::output_stage_gates(hand_cell("NAND2x1_case"), "Y"), (Strings{"B", "A"}));
    EXPECT_EQ(kit::output_stage_gates(hand_cell("INVx1_case"), "Y"), (Strings{"A"}));
}

TEST(KitCellGraph, OutputStageOfAnInputFails) {
    std::string message = error_of([] { kit::output_stage_gates(hand_cell("INVx1_case"), "A"); });
    EXPECT_TRUE(contains(message, "INVx1_case")) << message;
    EXPECT_TRUE(contains(message, "output pin A")) << message;
}

TEST(KitCellGraph, OutputStageOfAMissingPinFails) {
    std::string message = error_of([] { kit::output_stage_gates(hand_cell("INVx1_case"), "Z"); });
    EXPECT_TRUE(contains(message, "has no pin Z")) << message;
}

// Port copies

TEST(KitCellGraph, PortCopyBringsOutInnerNets) {
    CellGraph cell = hand_cell("CKINVx1_case");
    std::string copy = kit::port_copy(hand_cells(), cell, "CKINVx1_probe", {"CLKN", "5"});
    auto lines = text::split_lines(copy);
    ASSERT_GE(lines.size(), 3u);
    EXPECT_EQ(lines[0], ".subckt CKINVx1_probe VSS VDD A CLK Y N_M3_g N_M0_d");
    EXPECT_EQ(lines[1], "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1");
    EXPECT_EQ(copy.substr(copy.size() - 7), "\n.ends\n");

    std::string original = hand_cells();
    size_t start = original.find(".subckt CKINVx1_case");
    size_t end = original.find(".ends", start);
    std::string body = original.substr(original.find('\n', start) + 1, end - original.find('\n', start) - 1);
    EXPECT_TRUE(contains(copy, body));
}

TEST(KitCellGraph, PortCopyNamesTheCopyOnItsEndsLine) {
    std::string text = ".subckt ODDx1_case VSS VDD A Y\nNM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1\n.ends ODDx1_case\n";
    CellGraph cell = kit::read_cell_graph(text, "ODDx1_case");
    EXPECT_EQ(kit::port_copy(text, cell, "ODDx1_copy", {}),
              ".subckt ODDx1_copy VSS VDD A Y\nNM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1\n.ends ODDx1_copy\n");
}

TEST(KitCellGraph, PortCopyOfAPortFails) {
    CellGraph cell = hand_cell("CKINVx1_case");
    std::string message = error_of([&] { kit::port_copy(hand_cells(), cell, "CKINVx1_probe", {"5", "Y"}); });
    EXPECT_TRUE(contains(message, "CKINVx1_case")) << message;
    EXPECT_TRUE(contains(message, "net Y is already brought out")) << message;
}

TEST(KitCellGraph, PortCopyOfAnUnknownNetFails) {
    CellGraph cell = hand_cell("CKINVx1_case");
    std::string message = error_of([&] { kit::port_copy(hand_cells(), cell, "CKINVx1_probe", {"9"}); });
    EXPECT_TRUE(contains(message, "has no net 9")) << message;
}

TEST(KitCellGraph, PortCopyOfANetTwiceFails) {
    CellGraph cell = hand_cell("CKINVx1_case");
    std::string message = error_of([&] { kit::port_copy(hand_cells(), cell, "CKINVx1_probe", {"5", "6", "5"}); });
    EXPECT_TRUE(contains(message, "net 5 is listed twice")) << message;
}

// Channel-connected groups

TEST(KitCellGraph, InverterIsOneGroup) {
    auto groups = kit::pin_groups(hand_cell("INVx1_case"), "A", {}, supply);
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].transistors, (Strings{"NM0", "NM1"}));
    EXPECT_EQ(groups[0].output, "Y");
    EXPECT_TRUE(groups[0].side_inputs.empty());
    EXPECT_TRUE(groups[0].internal.empty());
}

TEST(KitCellGraph, NandWithItsOtherInputHighLeavesThePmosOut) {
    auto groups = kit::pin_groups(hand_cell("NAND2x1_case"), "A", {{"B", supply}, {"Y", 0}, {"5", 0}}, supply);
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].transistors, (Strings{"NM0", "NM1", "NM2"}));
    EXPECT_EQ(groups[0].output, "Y");
    EXPECT_EQ(groups[0].side_inputs, (Strings{"B"}));
    EXPECT_EQ(groups[0].internal, (Strings{"5"}));
}

TEST(KitCellGraph, NandWithItsOtherInputLowHasAGroupWithoutOutput) {
    std::string message =
        error_of([] { kit::pin_groups(hand_cell("NAND2x1_case"), "A", {{"B", 0}}, supply); });
    EXPECT_TRUE(contains(message, "NAND2x1_case pin A")) << message;
    EXPECT_TRUE(contains(message, "group NM0 has no output among its channel nets 5")) << message;
}

TEST(KitCellGraph, ClockDrivesTheClockedStageAndTheInverterApart) {
    std::map<std::string, double> levels = {{"A", 0}, {"CLKN", supply}, {"Y", supply}, {"5", 0}, {"6", supply}};
    auto groups = kit::pin_groups(hand_cell("CKINVx1_case"), "CLK", levels, supply);
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].transistors, (Strings{"NM1"}));
    EXPECT_EQ(groups[0].output, "Y");
    EXPECT_TRUE(groups[0].side_inputs.empty());
    EXPECT_EQ(groups[0].internal, (Strings{"5"}));
    EXPECT_EQ(groups[1].transistors, (Strings{"NM4", "NM5"}));
    EXPECT_EQ(groups[1].output, "CLKN");
    EXPECT_TRUE(groups[1].side_inputs.empty());
    EXPECT_TRUE(groups[1].internal.empty());
}

TEST(KitCellGraph, ClockedInverterOpenTakesItsWholeStack) {
    auto groups = kit::pin_groups(hand_cell("CKINVx1_case"), "A", {{"CLK", supply}, {"CLKN", 0}}, supply);
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].transistors, (Strings{"NM0", "NM1", "NM2", "NM3"}));
    EXPECT_EQ(groups[0].output, "Y");
    EXPECT_EQ(groups[0].side_inputs, (Strings{"CLK", "CLKN"}));
    EXPECT_EQ(groups[0].internal, (Strings{"5", "6"}));
}

TEST(KitCellGraph, NmosGateJustPastATenthOfTheSupplyIsCrossed) {
    auto groups = [](double a) {
        return kit::pin_groups(hand_cell("CKINVx1_case"), "CLK", {{"A", a}, {"CLKN", supply}}, supply);
    };
    EXPECT_EQ(groups(0.099 * supply)[0].transistors, (Strings{"NM1"}));
    auto crossed = groups(0.101 * supply);
    EXPECT_EQ(crossed[0].transistors, (Strings{"NM0", "NM1"}));
    EXPECT_EQ(crossed[0].side_inputs, (Strings{"A"}));
}

TEST(KitCellGraph, PmosGateJustPastATenthBelowTheSupplyIsCrossed) {
    auto groups = [](double clock_bar) {
        return kit::pin_groups(hand_cell("CKINVx1_case"), "CLK", {{"A", 0}, {"CLKN", clock_bar}}, supply);
    };
    EXPECT_EQ(groups(0.901 * supply)[0].transistors, (Strings{"NM1"}));
    auto crossed = groups(0.899 * supply);
    EXPECT_EQ(crossed[0].transistors, (Strings{"NM1", "NM2", "NM3"}));
    EXPECT_EQ(crossed[0].output, "Y");
    EXPECT_EQ(crossed[0].side_inputs, (Strings{"A", "CLKN"}));
    EXPECT_EQ(crossed[0].internal, (Strings{"5", "6"}));
}

TEST(KitCellGraph, PinDrivingNoGateFails) {
    std::string message = error_of([] { kit::pin_groups(hand_cell("INVx1_case"), "Y", {}, supply); });
    EXPECT_TRUE(contains(message, "INVx1_case pin Y drives no transistor gate")) << message;
}

TEST(KitCellGraph, GroupWithTwoOutputsFails) {
    std::string message = error_of([] { kit::pin_groups(hand_cell("PASSx1_case"), "A", {}, supply); });
    EXPECT_TRUE(contains(message, "PASSx1_case pin A")) << message;
    EXPECT_TRUE(contains(message, "group NM0 has 2 outputs X Y")) << message;
}

TEST(KitCellGraph, MissingSideInputLevelFails) {
    std::string message = error_of([] { kit::pin_groups(hand_cell("NAND2x1_case"), "A", {{"Y", 0}}, supply); });
    EXPECT_TRUE(contains(message, "NAND2x1_case pin A")) << message;
    EXPECT_TRUE(contains(message, "no settled level for net B")) << message;
}

TEST(KitCellGraph, GroupsOfAMissingPinFail) {
    std::string message = error_of([] { kit::pin_groups(hand_cell("INVx1_case"), "B", {}, supply); });
    EXPECT_TRUE(contains(message, "has no pin B")) << message;
}

TEST(KitCellGraph, GroupsWithoutASupplyFail) {
    std::string message = error_of([] { kit::pin_groups(hand_cell("INVx1_case"), "A", {}, 0); });
    EXPECT_TRUE(contains(message, "supply")) << message;
}

// Kit cells

const Strings& kit_cells() {
    static const Strings cells = {"DFFHQNx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R",
                                  "SDFHx1_ASAP7_75t_R",   "DFFLQNx2_ASAP7_75t_R",    "DHLx1_ASAP7_75t_R",
                                  "INVx2_ASAP7_75t_R",    "BUFx4f_ASAP7_75t_R"};
    return cells;
}

const kit::PreparedCells& prepared_kit() {
    static const kit::PreparedCells prepared =
        kit::prepare_cells(kit::expand_path("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"), kit_cells());
    return prepared;
}

CellGraph kit_cell(const std::string& name) { return kit::read_cell_graph(prepared_kit().text, name + "_ASAP7_75t_R"); }

TEST(KitCellGraph, ReadsEveryKitCell) {
    for (const std::string& name : kit_cells()) {
        CellGraph cell = kit::read_cell_graph(prepared_kit().text, name);
        EXPECT_EQ(cell.ports, prepared_kit().cells.at(name).ports) << name;
        EXPECT_FALSE(cell.transistors.empty()) << name;
        for (const auto& [net, nodes] : cell.nodes_of_net) EXPECT_NO_THROW(cell.node_for(net)) << name << " " << net;
    }
    EXPECT_EQ(kit_cell("DFFHQNx1").transistors.size(), 24u);
    EXPECT_EQ(kit_cell("INVx2").transistors.size(), 4u);
}

TEST(KitCellGraph, KitOutputStagesHaveOneGate) {
    const std::vector<std::pair<std::string, std::string>> outputs = {
        {"ICGx2", "GCLK"}, {"DFFHQNx1", "QN"}, {"DFFLQNx2", "QN"},    {"DHLx1", "Q"},
        {"SDFHx1", "QN"},  {"DFFASRHQNx1", "QN"}, {"INVx2", "Y"}, {"BUFx4f", "Y"}};
    for (const auto& [name, pin] : outputs) {
        Strings gates = kit::output_stage_gates(kit_cell(name), pin);
        EXPECT_EQ(gates.size(), 1u) << name << " " << pin << ": " << text::join(gates, " ");
    }
    EXPECT_EQ(kit::output_stage_gates(kit_cell("INVx2"), "Y"), (Strings{"A"}));
}

// Settled levels from ngspice

enum class Drive { low, high, high_pulse, low_pulse, rise };

// Inputs of one held state and the level that the named output must settle to
struct HeldState {
    std::string cell;
    std::map<std::string, Drive> inputs;
    std::string output;
    int output_level = 0;
};

std::string source_of(Drive drive, double vdd) {
    std::string high = text::number(vdd);
    switch (drive) {
        case Drive::low: return "0";
        case Drive::high: return high;
        case Drive::high_pulse: return "pwl(0 0 200p 0 220p " + high + " 500p " + high + " 520p 0)";
        case Drive::low_pulse: return "pwl(0 " + high + " 200p " + high + " 220p 0 500p 0 520p " + high + ")";
        case Drive::rise: return "pwl(0 0 200p 0 220p " + high + ")";
    }
    throw std::logic_error("unknown drive");
}

struct Simulation {
    fs::path folder;
    config::Config config;
    kit::Context context;
    std::string spiceinit;
    std::map<std::string, std::map<std::string, double>> levels;
};

Simulation& simulation() {
    static Simulation* state = [] {
        auto* created = new Simulation;
        char pattern[] = "/tmp/kaptra-cell-graph-XXXXXX";
        created->folder = mkdtemp(pattern);
        created->config = config::load(source_dir());
        created->context = kit::own_context(created->config, "tt", created->folder / "kit");
        spice::RunnerOptions options =
            bench::runner_options(created->config, created->folder / "runs", created->folder / "cache");
        options.progress = false;
        created->spiceinit = spice::Runner(options).spiceinit_text();
        std::atexit([] {
            std::error_code ignored;
            fs::remove_all(simulation().folder, ignored);
        });
        return created;
    }();
    return *state;
}

// Level of every net at the end of a short transient at tt that holds the cell in the given state. Every
// net that is not a port comes out through a port copy. The deck starts with uic because the flops have
// no unique operating point, and it needs abstol=1e-10 like our benches, or DFFLQNx2 stops on a time step
// too small at 285 ps.
const std::map<std::string, double>& settled_levels(const std::string& label, const HeldState& state) {
    Simulation& sim = simulation();
    auto known = sim.levels.find(label);
    if (known != sim.levels.end()) return known->second;

    double vdd = sim.context.corner.vdd;
    CellGraph cell = kit_cell(state.cell);
    Strings inner;
    for (const auto& [net, nodes] : cell.nodes_of_net)
        if (!cell.rail(net) && !std::count(cell.ports.begin(), cell.ports.end(), cell.node_for(net)))
            inner.push_back(net);

    // Top-level node of each net
    std::map<std::string, std::string> top;
    std::set<std::string> taken;
    for (const auto& [net, nodes] : cell.nodes_of_net) {
        std::string name = text::lower(net);
        std::string node = name == "vss" ? "0" : name == "vdd" ? "vdd" : "n_" + name;
        if (!taken.insert(node).second) throw std::logic_error(state.cell + ": two nets on node " + node);
        top[net] = node;
    }

    std::string deck = "* settled levels of " + state.cell + ", " + label + "\n" + sim.context.setup + "\n";
    deck += kit::port_copy(prepared_kit().text, cell, cell.cell + "_levels", inner);
    deck += "vsupply vdd 0 " + text::number(vdd) + "\n";
    for (const std::string& port : cell.ports) {
        if (cell.rail(port) || port == state.output) continue;
        auto drive = state.inputs.find(port);
        if (drive == state.inputs.end()) throw std::logic_error(state.cell + ": no drive for " + port);
        deck += "v" + text::lower(port) + " " + top.at(port) + " 0 " + source_of(drive->second, vdd) + "\n";
    }
    deck += "xcell";
    for (const std::string& port : cell.ports) deck += " " + top.at(cell.net_of_node.at(port));
    for (const std::string& net : inner) deck += " " + top.at(net);
    deck += " " + cell.cell + "_levels\n";
    deck += ".options abstol=1e-10\n.tran 2p 1500p uic\n";
    deck += ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset wr_precision=10\nwrdata wave.txt";
    for (const auto& [net, node] : top)
        if (node != "0" && node != "vdd") deck += " v(" + node + ")";
    deck += "\n.endc\n.end\n";

    // Run and read the last sample
    fs::path folder = sim.folder / label;
    run_ngspice_in(folder, sim.spiceinit, deck);
    std::string raw = files::read(folder / "wave.txt", "levels waveform");
    spice::Waveform wave = spice::parse_wrdata(raw, label);
    std::string short_by = spice::short_waveform(raw, wave, spice::read_transient(deck, label));
    if (!short_by.empty()) throw Error(label + ": " + short_by);
    std::map<std::string, double> levels;
    for (const auto& [net, node] : top)
        if (node != "0" && node != "vdd") levels[net] = wave.at("v(" + node + ")").back();

    double output = levels.at(state.output);
    if (std::fabs(output - state.output_level * vdd) > 0.1 * vdd)
        throw Error(label + ": " + state.output + " settled at " + text::number(output) + " V");
    return sim.levels[label] = levels;
}

const std::map<std::string, HeldState>& held_states() {
    using D = Drive;
    static const std::map<std::string, HeldState> states = {
        {"dffh_clk_low", {"DFFHQNx1", {{"CLK", D::high_pulse}, {"D", D::low}}, "QN", 1}},
        {"dffl_clk_high", {"DFFLQNx2", {{"CLK", D::low_pulse}, {"D", D::low}}, "QN", 1}},
        {"dhl_clk_low", {"DHLx1", {{"CLK", D::high_pulse}, {"D", D::low}}, "Q", 0}},
        {"sdfh_se_low", {"SDFHx1", {{"CLK", D::high_pulse}, {"SE", D::low}, {"D", D::low}, {"SI", D::low}}, "QN", 1}},
        {"sdfh_se_high", {"SDFHx1", {{"CLK", D::high_pulse}, {"SE", D::high}, {"D", D::low}, {"SI", D::low}}, "QN", 1}},
        {"icg_clk_low", {"ICGx2", {{"CLK", D::high_pulse}, {"SE", D::low}, {"ENA", D::low}}, "GCLK", 0}},
        {"asr_reset_high",
         {"DFFASRHQNx1", {{"CLK", D::high_pulse}, {"D", D::low}, {"SETN", D::high}, {"RESETN", D::high}}, "QN", 1}},
        {"asr_reset_low",
         {"DFFASRHQNx1", {{"CLK", D::high_pulse}, {"D", D::low}, {"SETN", D::high}, {"RESETN", D::low}}, "QN", 1}},
        {"asr_one_clk_high",
         {"DFFASRHQNx1", {{"CLK", D::rise}, {"D", D::high}, {"SETN", D::high}, {"RESETN", D::high}}, "QN", 0}},
    };
    return states;
}

std::vector<StageGroup> kit_groups(const std::string& state, const std::string& pin) {
    const HeldState& held = held_states().at(state);
    return kit::pin_groups(kit_cell(held.cell), pin, settled_levels(state, held), simulation().context.corner.vdd);
}

// Groups of the kit's flop pins

TEST(KitCellGraph, DffhClockDrivesOnlyItsInputInverter) {
    auto groups = kit_groups("dffh_clk_low", "CLK");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].transistors.size(), 2u);
}

// In the kit's extraction net 8 is the master node: the D clocked inverter (NM3, NM15) and the feedback
// stage (NM4, NM16) both drive it, and it feeds the inverter NM6, NM18.
TEST(KitCellGraph, DffhDataWithClockLowDrivesTheMasterNode) {
    auto groups = kit_groups("dffh_clk_low", "D");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].output, "8");

    CellGraph cell = kit_cell("DFFHQNx1");
    Strings drivers, loads;
    for (const auto& item : cell.transistors) {
        if (item.drain == "8" || item.source == "8") drivers.push_back(item.name);
        if (item.gate == "8") loads.push_back(item.name);
    }
    EXPECT_EQ(drivers, (Strings{"NM3", "NM4", "NM15", "NM16"}));
    EXPECT_EQ(loads, (Strings{"NM6", "NM18"}));
}

void expect_reset_stack_and_nand(const std::string& state) {
    std::string master = kit_groups("asr_reset_high", "D").at(0).output;
    std::string qn_gate = kit::output_stage_gates(kit_cell("DFFASRHQNx1"), "QN").at(0);
    auto groups = kit_groups(state, "RESETN");
    ASSERT_EQ(groups.size(), 2u) << state;
    EXPECT_EQ(groups[0].output, master) << state;
    EXPECT_FALSE(groups[0].internal.empty()) << state;
    EXPECT_EQ(groups[1].side_inputs, (Strings{qn_gate})) << state;
}

// Listed miss. With CLK low after the capture pulse the RESETN stack onto the master node is cut off by
// its own clocked transistors (NM4 gate at net 6 = 0 V, NM20 gate at net 4 = VDD), and NM5 (gate at net
// 7) is off as well while the master holds D = 0. So NM6 alone is a group whose only channel net is 18,
// and pin_groups fails with "the group NM6 has no output among its channel nets 18", for RESETN high and
// low alike.
TEST(KitCellGraph, DISABLED_AsrResetDrivesTheMasterStackAndTheNandWithResetHigh) {
    expect_reset_stack_and_nand("asr_reset_high");
}

TEST(KitCellGraph, DISABLED_AsrResetDrivesTheMasterStackAndTheNandWithResetLow) {
    expect_reset_stack_and_nand("asr_reset_low");
}

TEST(KitCellGraph, AsrResetGroupsFailWithTheClockLow) {
    for (const std::string state : {"asr_reset_high", "asr_reset_low"}) {
        std::string message = error_of([&] { kit_groups(state, "RESETN"); });
        EXPECT_TRUE(contains(message, "the group NM6 has no output among its channel nets 18")) << state << message;
    }
}

// After a rising CLK edge that captures D = 1, both RESETN stages conduct to an output
TEST(KitCellGraph, AsrResetDrivesTheMasterStackAndTheNandWhenAOneIsHeld) {
    expect_reset_stack_and_nand("asr_one_clk_high");
    auto groups = kit_groups("asr_one_clk_high", "RESETN");
    EXPECT_EQ(groups.at(0).transistors, (Strings{"NM4", "NM5", "NM6", "NM20", "NM22"}));
    EXPECT_EQ(groups.at(1).transistors, (Strings{"NM13", "NM14", "NM29"}));
    EXPECT_EQ(groups.at(1).output, "12");
}

// What the kit gives for the pins that the receiver stages use, in the states listed in held_states()
struct GroupRow {
    std::string state, pin;
    size_t transistors;
    std::string output;
    Strings side_inputs;
};

TEST(KitCellGraph, KitPinGroupsMatchTheirTable) {
    const std::vector<GroupRow> rows = {
        {"dffh_clk_low", "CLK", 2, "4", {}},
        {"dffl_clk_high", "CLK", 2, "4", {}},
        {"dhl_clk_low", "CLK", 2, "4", {}},
        {"sdfh_se_low", "CLK", 2, "4", {}},
        {"asr_reset_high", "CLK", 2, "4", {}},
        {"dffh_clk_low", "D", 4, "8", {"4", "6"}},
        {"sdfh_se_low", "D", 7, "11", {"6", "4", "SE", "SI", "9"}},
        {"sdfh_se_high", "SI", 7, "11", {"SE", "4", "6", "D", "9"}},
        {"icg_clk_low", "ENA", 3, "5", {"SE"}},
        {"asr_reset_high", "D", 4, "9", {"4", "6"}},
    };
    for (const auto& row : rows) {
        auto groups = kit_groups(row.state, row.pin);
        ASSERT_EQ(groups.size(), 1u) << row.state << " " << row.pin;
        EXPECT_EQ(groups[0].transistors.size(), row.transistors) << row.state << " " << row.pin;
        EXPECT_EQ(groups[0].output, row.output) << row.state << " " << row.pin;
        EXPECT_EQ(groups[0].side_inputs, row.side_inputs) << row.state << " " << row.pin;
    }
}

}  // namespace
