#include "support.h"
#include "config/config.h"
#include "kit/context.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <stdexcept>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace {

using namespace kaptra::testing;
using namespace kaptra;

config::Kit asap7() { return config::load(source_dir()).kit; }

namespace fs = std::filesystem;

// Folder for the prepared cells of one test, removed afterwards
struct KitFolder {
    fs::path path;
    KitFolder() {
        char pattern[] = "/tmp/kaptra-context-XXXXXX";
        path = mkdtemp(pattern);
    }
    ~KitFolder() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }
};

// Port lists of every configured cell as the kit's netlist gives them
std::map<std::string, kit::Subcircuit> configured_cells() {
    std::map<std::string, kit::Subcircuit> cells;
    auto add = [&](const std::string& name, std::vector<std::string> ports) {
        cells[name] = kit::Subcircuit{name, std::move(ports)};
    };
    add("ICGx2_ASAP7_75t_R", {"VSS", "VDD", "ENA", "SE", "CLK", "GCLK"});
    add("DFFHQNx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "QN"});
    add("DFFLQNx2_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "QN"});
    add("DHLx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "Q"});
    add("SDFHx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "SE", "D", "SI", "QN"});
    add("DFFASRHQNx1_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"});
    add("INVx2_ASAP7_75t_R", {"VSS", "VDD", "A", "Y"});
    add("BUFx4f_ASAP7_75t_R", {"VSS", "VDD", "A", "Y"});
    return cells;
}

// Cells with one port taken off
std::map<std::string, kit::Subcircuit> without_port(const std::string& cell, const std::string& port) {
    auto cells = configured_cells();
    auto& ports = cells.at(cell).ports;
    ports.erase(std::find(ports.begin(), ports.end(), port));
    return cells;
}

config::Net& net_of(config::Config& config, const std::string& name) {
    for (auto& net : config.nets)
        if (net.name == name) return net;
    throw std::logic_error("no net " + name);
}

void set_signoff(const std::string& netlist) {
    setenv("SIGNOFF_CORNER", "tt", 1);
    setenv("SIGNOFF_VDD", "0.7", 1);
    setenv("SIGNOFF_TEMP", "25", 1);
    setenv("SIGNOFF_HEADER", case_path("kit/signoff_header.sp").c_str(), 1);
    setenv("SIGNOFF_NETLIST", case_path(netlist).c_str(), 1);
}

void clear_signoff() {
    for (const char* name : {"SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"})
        unsetenv(name);
}

}  // namespace

TEST(KitContext, KitOnThisMachineIsAccepted) {
    kit::require_kit(asap7());
}

TEST(KitContext, KitNotOnThisMachineIsNamed) {
    config::Kit kit = asap7();
    kit.name = "nokit";
    kit.root = "$PDK_ROOT/nokit";
    std::string message = error_of([&] { kit::require_kit(kit); });
    EXPECT_TRUE(contains(message, "kit nokit")) << message;
    EXPECT_TRUE(contains(message, "$PDK_ROOT/nokit")) << message;
}

TEST(KitContext, KitRootThatIsAFileIsNamed) {
    config::Kit kit = asap7();
    kit.name = "nokit";
    kit.root = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp";
    std::string message = error_of([&] { kit::require_kit(kit); });
    EXPECT_TRUE(contains(message, "kit nokit")) << message;
    EXPECT_TRUE(contains(message, "is not a folder")) << message;
}

TEST(KitContext, OwnContextStopsOnMissingKitBeforeAnyFile) {
    config::Config config = config::load(source_dir());
    config.kit.name = "nokit";
    config.kit.root = "$PDK_ROOT/nokit";
    std::string message = error_of([&] { kit::own_context(config, "tt", "/nonexistent/kit"); });
    EXPECT_TRUE(contains(message, "kit nokit")) << message;
}

TEST(KitContext, SignoffSupplyMustBeANumber) {
    config::Config config = config::load(source_dir());
    setenv("SIGNOFF_CORNER", "tt", 1);
    setenv("SIGNOFF_TEMP", "25", 1);
    for (const char* value : {"0.7abc", "abc", "0.7 V"}) {
        setenv("SIGNOFF_VDD", value, 1);
        std::string message = error_of([&] { kit::signoff_context(config); });
        EXPECT_TRUE(contains(message, "SIGNOFF_VDD")) << message;
        EXPECT_TRUE(contains(message, value)) << message;
    }
    setenv("SIGNOFF_VDD", "0.7", 1);
    setenv("SIGNOFF_TEMP", "25C", 1);
    std::string message = error_of([&] { kit::signoff_context(config); });
    EXPECT_TRUE(contains(message, "SIGNOFF_TEMP")) << message;

    // a number that disagrees with the corner is named with both values
    setenv("SIGNOFF_TEMP", "26", 1);
    message = error_of([&] { kit::signoff_context(config); });
    EXPECT_TRUE(contains(message, "signoff corner tt")) << message;
    EXPECT_TRUE(contains(message, "26 C")) << message;
    for (const char* name : {"SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"}) unsetenv(name);
}

// Pins of the configured cells

TEST(KitContext, ConfiguredPinsAllFound) {
    config::Config config = config::load(source_dir());
    kit::check_pins(config, configured_cells());
}

TEST(KitContext, MissingPinNamesNetCellAndPin) {
    config::Config config = config::load(source_dir());
    struct Case {
        const char* cell;
        const char* port;
        const char* where;  // first entry that uses the pin, in the order of config/nets.toml
    };
    const Case cases[] = {
        {"ICGx2_ASAP7_75t_R", "GCLK", "net clk_icg driver"},        // output
        {"ICGx2_ASAP7_75t_R", "SE", "net clk_icg driver"},          // tie
        {"DFFHQNx1_ASAP7_75t_R", "CLK", "net clk_icg receiver"},    // receiver pin
        {"DFFHQNx1_ASAP7_75t_R", "D", "net clk_icg receiver"},      // receiver tie
        {"DFFLQNx2_ASAP7_75t_R", "D", "net clk_icg_mixed receiver"},
        {"DHLx1_ASAP7_75t_R", "Q", "net q_dhl driver"},             // latch output
        {"SDFHx1_ASAP7_75t_R", "SI", "net clk_icg_mixed receiver"},
        {"DFFASRHQNx1_ASAP7_75t_R", "RESETN", "net clk_icg_mixed receiver"},
        {"INVx2_ASAP7_75t_R", "A", "net rst_asr driver"},           // input
        {"BUFx4f_ASAP7_75t_R", "Y", "aggressor"},
    };
    for (const Case& item : cases) {
        std::string message = error_of([&] { kit::check_pins(config, without_port(item.cell, item.port)); });
        EXPECT_TRUE(contains(message, std::string(item.where) + ": cell " + item.cell + " has no pin " + item.port))
            << message;
        EXPECT_TRUE(contains(message, "(its pins: VSS VDD ")) << message;
    }
}

TEST(KitContext, MissingPulsedDataAndEnablePinsAreNamed) {
    // each pin taken off a cell that only this net uses it on
    config::Config config = config::load(source_dir());
    config.nets = {config.net("q_dffl"), config.net("q_dhl")};

    std::string message = error_of([&] { kit::check_pins(config, without_port("SDFHx1_ASAP7_75t_R", "CLK")); });
    EXPECT_TRUE(contains(message, "net q_dffl receiver: cell SDFHx1_ASAP7_75t_R has no pin CLK")) << message;
    message = error_of([&] { kit::check_pins(config, without_port("DFFLQNx2_ASAP7_75t_R", "D")); });
    EXPECT_TRUE(contains(message, "net q_dffl driver: cell DFFLQNx2_ASAP7_75t_R has no pin D")) << message;
    message = error_of([&] { kit::check_pins(config, without_port("DHLx1_ASAP7_75t_R", "CLK")); });
    EXPECT_TRUE(contains(message, "net q_dhl driver: cell DHLx1_ASAP7_75t_R has no pin CLK")) << message;
}

TEST(KitContext, CellMissingFromTheMapIsNamed) {
    config::Config config = config::load(source_dir());
    auto cells = configured_cells();
    cells.erase("DHLx1_ASAP7_75t_R");
    std::string message = error_of([&] { kit::check_pins(config, cells); });
    EXPECT_TRUE(contains(message, "net clk_icg_mixed receiver: cell DHLx1_ASAP7_75t_R is not in the cell netlist"))
        << message;
}

TEST(KitContext, OwnContextStopsOnCellTheKitLacks) {
    config::Config config = config::load(source_dir());
    net_of(config, "q_dffl").driver.cell = "DFFLQNnokitx2_ASAP7_75t_R";
    KitFolder folder;
    std::string message = error_of([&] { kit::own_context(config, "tt", folder.path); });
    EXPECT_TRUE(contains(message, "not found: DFFLQNnokitx2_ASAP7_75t_R")) << message;
    EXPECT_TRUE(contains(message, "asap7sc7p5t_28_R.sp")) << message;
}

TEST(KitContext, OwnContextStopsOnPinTheCellLacks) {
    config::Config config = config::load(source_dir());
    net_of(config, "q_dffl").receivers[0].pin = "DX";
    KitFolder folder;
    std::string message = error_of([&] { kit::own_context(config, "tt", folder.path); });
    EXPECT_TRUE(contains(message, "net q_dffl receiver: cell SDFHx1_ASAP7_75t_R has no pin DX")) << message;
    EXPECT_TRUE(contains(message, "(its pins: VSS VDD CLK SE D SI QN)")) << message;
}

// Signoff runs only need the cells of the configuration they are given

TEST(KitContext, SignoffSampleDoesNotAskForCellsOutsideIt) {
    config::Config config = config::load(source_dir());
    set_signoff("kit/signoff_sample_cells.sp");
    kit::Context context = kit::signoff_context(config.sample());
    EXPECT_EQ(context.cells.count("DFFLQNx2_ASAP7_75t_R"), 0u);
    EXPECT_EQ(context.cells.size(), 5u);
    EXPECT_TRUE(contains(context.setup, "signoff_sample_cells.sp")) << context.setup;

    // the whole configuration does need DFFLQNx2, the first cell of config/nets.toml that the sample lacks
    std::string message = error_of([&] { kit::signoff_context(config); });
    EXPECT_TRUE(contains(message, "net clk_icg_mixed receiver: cell DFFLQNx2_ASAP7_75t_R is not in signoff netlist " +
                                      case_path("kit/signoff_sample_cells.sp").string()))
        << message;
    clear_signoff();
}

TEST(KitContext, SignoffChecksThePinsOfTheSample) {
    config::Config config = config::load(source_dir());
    set_signoff("kit/signoff_sample_inverter_z.sp");
    std::string message = error_of([&] { kit::signoff_context(config.sample()); });
    EXPECT_TRUE(contains(message, "net rst_asr driver: cell INVx2_ASAP7_75t_R has no pin Y (its pins: VSS VDD A Z)"))
        << message;
    clear_signoff();
}
