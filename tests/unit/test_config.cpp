#include "support.h"
#include "config/config.h"

#include "error.h"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

namespace {

using namespace kaptra::testing;

using namespace kaptra;
using namespace kaptra::config;

constexpr double ps = 1e-12;





// Copy of the real config folder in a temp root, removed when the test ends
struct Scratch {
    fs::path root;

    explicit Scratch(const std::string& name) {
        root = fs::temp_directory_path() / ("kaptra_config_" + name + "_" + std::to_string(getpid()));
        fs::remove_all(root);
        fs::create_directories(root / "config");
        for (const char* file : {"kit.toml", "nets.toml", "bench.toml"})
            fs::copy_file(source_dir() / "config" / file, root / "config" / file);
    }
    ~Scratch() { fs::remove_all(root); }

    // Replaces the first occurrence; a missing original throws so the test cannot pass by accident
    void replace(const std::string& file, const std::string& from, const std::string& to) {
        fs::path path = root / "config" / file;
        std::string text = read_all(path);
        size_t at = text.find(from);
        if (at == std::string::npos) throw std::logic_error("config/" + file + " has no \"" + from + "\"");
        text.replace(at, from.size(), to);
        std::ofstream(path) << text;
    }

    std::string load_error() const {
        return error_of([&] { load(root); });
    }
};

// Broken copy with one replacement; returns the load error
std::string error_with(const std::string& name, const std::string& file, const std::string& from,
                       const std::string& to) {
    Scratch scratch(name);
    scratch.replace(file, from, to);
    return scratch.load_error();
}

// Real files

TEST(Config, LoadsRepositoryFiles) {
    Config config = load(source_dir());
    EXPECT_EQ(config.root, source_dir());

    EXPECT_EQ(config.kit.name, "asap7");
    EXPECT_EQ(config.kit.flavour, "R");
    EXPECT_EQ(config.kit.wire_source, "set_layer_rc");
    EXPECT_EQ(config.kit.set_layer_rc, "$FLOW_HOME/platforms/asap7/setRC.tcl");
    EXPECT_EQ(config.kit.models, "$PDK_ROOT/asap7/models/ngspice/7nm_{PROCESS}.pm");
    ASSERT_EQ(config.kit.corners.size(), 3u);
    EXPECT_EQ(config.kit.corner("tt").process, "TT");
    EXPECT_DOUBLE_EQ(config.kit.corner("ss").vdd, 0.63);
    EXPECT_DOUBLE_EQ(config.kit.corner("ss").temp, 100);
    EXPECT_DOUBLE_EQ(config.kit.corner("ff").vdd, 0.77);

    EXPECT_EQ(config.aggressor.cell, "BUFx4f_ASAP7_75t_R");
    EXPECT_EQ(config.aggressor.input, "A");
    EXPECT_EQ(config.aggressor.output, "Y");
}

TEST(Config, ReadsNets) {
    Config config = load(source_dir());
    ASSERT_EQ(config.nets.size(), 2u);

    const Net& clock = config.net("clk_icg");
    EXPECT_EQ(clock.net_class, "clock");
    EXPECT_TRUE(clock.edge_sensitive());
    EXPECT_EQ(clock.layer, "M2");
    EXPECT_DOUBLE_EQ(clock.length_um, 40);
    EXPECT_EQ(clock.segments, 2);
    EXPECT_EQ(clock.driver.cell, "ICGx2_ASAP7_75t_R");
    EXPECT_EQ(clock.driver.kind, "gate");
    EXPECT_EQ(clock.driver.input, "CLK");
    EXPECT_EQ(clock.driver.output, "GCLK");
    EXPECT_FALSE(clock.driver.inverting);
    EXPECT_EQ(clock.driver.ties, (std::map<std::string, int>{{"ENA", 1}, {"SE", 0}}));
    ASSERT_EQ(clock.receivers.size(), 1u);
    EXPECT_EQ(clock.receivers[0].cell, "DFFHQNx1_ASAP7_75t_R");
    EXPECT_EQ(clock.receivers[0].pin, "CLK");
    EXPECT_EQ(clock.receivers[0].count, 4);
    EXPECT_EQ(clock.receivers[0].ties, (std::map<std::string, int>{{"D", 0}}));

    const Net& data = config.net("q_dffh");
    EXPECT_EQ(data.net_class, "data");
    EXPECT_FALSE(data.edge_sensitive());
    EXPECT_EQ(data.driver.kind, "flop");
    EXPECT_EQ(data.driver.data, "D");
    EXPECT_EQ(data.driver.output, "QN");
    EXPECT_TRUE(data.driver.inverting);
    EXPECT_TRUE(data.driver.ties.empty());
    EXPECT_EQ(data.receivers[0].count, 1);

    EXPECT_EQ(config.cells(),
              (std::vector<std::string>{"ICGx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"}));
}

TEST(Config, ReadsBenchInSeconds) {
    Config config = load(source_dir());
    const Bench& bench = config.bench;
    ASSERT_EQ(bench.slews.size(), 4u);
    EXPECT_DOUBLE_EQ(bench.slews[0], 10 * ps);
    EXPECT_DOUBLE_EQ(bench.slews[3], 80 * ps);
    EXPECT_EQ(bench.ratios, (std::vector<double>{0.3, 0.5, 0.7, 0.85}));
    EXPECT_EQ(bench.skews, 9);
    EXPECT_DOUBLE_EQ(bench.report_slew, 20 * ps);
    EXPECT_DOUBLE_EQ(bench.report_ratio, 0.7);
    EXPECT_DOUBLE_EQ(bench.check_slew, 20 * ps);
    EXPECT_EQ(bench.check_skews, 9);
    ASSERT_EQ(bench.glitch_skews.size(), 5u);
    EXPECT_DOUBLE_EQ(bench.glitch_skews.front(), -40 * ps);
    EXPECT_DOUBLE_EQ(bench.glitch_skews.back(), 40 * ps);
    EXPECT_EQ(bench.search_coarse, 6);
    EXPECT_EQ(bench.search_bisection, 5);
    EXPECT_DOUBLE_EQ(bench.timing.settle_fall, 110 * ps);
    EXPECT_DOUBLE_EQ(bench.timing.data_change, 140 * ps);
    EXPECT_DOUBLE_EQ(bench.timing.edge_start, 300 * ps);
    EXPECT_DOUBLE_EQ(bench.timing.quiet_after, 500 * ps);
    EXPECT_DOUBLE_EQ(bench.timing.settle_after_factor, 2.0);
    EXPECT_DOUBLE_EQ(bench.timing.max_step, 1 * ps);
    EXPECT_EQ(bench.workers, 2);
    EXPECT_DOUBLE_EQ(bench.segments_limit, 0.005);
    EXPECT_EQ(bench.segments_counts, (std::vector<int>{2, 4, 8, 16, 32, 64}));
}

TEST(Config, UnknownNetAndCornerAreNamed) {
    Config config = load(source_dir());
    std::string message = error_of([&] { config.net("nonet"); });
    EXPECT_TRUE(contains(message, "nonet")) << message;
    message = error_of([&] { config.kit.corner("sf"); });
    EXPECT_TRUE(contains(message, "sf")) << message;
}

// Missing or garbled files

TEST(Config, MissingFileIsNamed) {
    for (const char* file : {"kit.toml", "nets.toml", "bench.toml"}) {
        Scratch scratch(std::string("missing_") + file);
        fs::remove(scratch.root / "config" / file);
        std::string message = scratch.load_error();
        EXPECT_TRUE(contains(message, std::string("config/") + file)) << message;
        EXPECT_TRUE(contains(message, "does not exist")) << message;
    }
    std::string message = error_of([] { load(source_dir() / "nokit"); });
    EXPECT_TRUE(contains(message, "kit.toml")) << message;
}

TEST(Config, GarbledTomlNamesFile) {
    std::string message = error_with("garbled", "nets.toml", "length_um = 40", "length_um = = 40");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
}

// Missing keys

TEST(Config, MissingNetSegments) {
    std::string message = error_with("net_segments", "nets.toml", "segments = 2\n", "");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
    EXPECT_TRUE(contains(message, "net[0].segments")) << message;
    EXPECT_TRUE(contains(message, "missing key")) << message;
}

TEST(Config, MissingBenchSegmentsTable) {
    std::string message =
        error_with("bench_segments", "bench.toml", "[segments]\nlimit = 0.005\ncounts = [2, 4, 8, 16, 32, 64]", "");
    EXPECT_TRUE(contains(message, "bench.toml")) << message;
    EXPECT_TRUE(contains(message, "missing key segments")) << message;
}

TEST(Config, MissingNestedKeys) {
    std::string message = error_with("segments_limit", "bench.toml", "limit = 0.005\n", "");
    EXPECT_TRUE(contains(message, "bench.toml")) << message;
    EXPECT_TRUE(contains(message, "segments.limit")) << message;

    message = error_with("flop_data", "nets.toml", "data = \"D\"\n", "");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
    EXPECT_TRUE(contains(message, "net[1].driver.data")) << message;

    message = error_with("corner_vdd", "kit.toml", "vdd = 0.63\n", "");
    EXPECT_TRUE(contains(message, "kit.toml")) << message;
    EXPECT_TRUE(contains(message, "corner[1].vdd")) << message;

    message = error_with("receiver_pin", "nets.toml", "pin = \"D\"\n", "");
    EXPECT_TRUE(contains(message, "net[1].receiver[0].pin")) << message;

    message = error_with("edge_start", "bench.toml", "edge_start_ps = 300\n", "");
    EXPECT_TRUE(contains(message, "timing.edge_start_ps")) << message;

    message = error_with("set_layer_rc", "kit.toml", "set_layer_rc = \"$FLOW_HOME/platforms/asap7/setRC.tcl\"\n", "");
    EXPECT_TRUE(contains(message, "wire.set_layer_rc")) << message;
}

// Wrong types

TEST(Config, WrongTypes) {
    std::string message = error_with("kit_name", "kit.toml", "name = \"asap7\"", "name = 7");
    EXPECT_TRUE(contains(message, "kit.toml")) << message;
    EXPECT_TRUE(contains(message, "kit.name must be a string")) << message;

    message = error_with("length", "nets.toml", "length_um = 40", "length_um = \"40\"");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
    EXPECT_TRUE(contains(message, "net[0].length_um must be a number")) << message;

    message = error_with("segments_float", "nets.toml", "segments = 2", "segments = 2.5");
    EXPECT_TRUE(contains(message, "net[0].segments must be an integer")) << message;

    message = error_with("inverting", "nets.toml", "inverting = false", "inverting = \"no\"");
    EXPECT_TRUE(contains(message, "net[0].driver.inverting must be true or false")) << message;

    message = error_with("slews", "bench.toml", "slews_ps = [10, 20, 40, 80]", "slews_ps = [10, \"20\"]");
    EXPECT_TRUE(contains(message, "bench.toml")) << message;
    EXPECT_TRUE(contains(message, "axes.slews_ps")) << message;

    message = error_with("driver_table", "nets.toml", "[net.driver]\ncell = \"ICGx2_ASAP7_75t_R\"",
                         "driver = 3\n[net.unused]\ncell = \"ICGx2_ASAP7_75t_R\"");
    EXPECT_TRUE(contains(message, "net[0].driver must be a table")) << message;

    message = error_with("empty_glitch", "bench.toml", "skews_ps = [-40, -20, 0, 20, 40]", "skews_ps = []");
    EXPECT_TRUE(contains(message, "glitch.skews_ps")) << message;
}

// Load error of a copy with one replacement, or empty when it loads
std::string load_result(const std::string& name, const std::string& file, const std::string& from,
                        const std::string& to) {
    Scratch scratch(name);
    scratch.replace(file, from, to);
    try {
        load(scratch.root);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

TEST(Config, InvertingMustBeBoolean) {
    std::string message = load_result("inverting_integer", "nets.toml", "inverting = false", "inverting = 0");
    if (message.empty())
        FAIL() << "inverting = 0 loads as false, because toml++ value<bool>() converts integers";
    EXPECT_TRUE(contains(message, "net[0].driver.inverting must be true or false")) << message;
}

TEST(Config, TieLevelMustBeInteger) {
    std::string message = load_result("tie_boolean", "nets.toml", "ENA = 1", "ENA = true");
    if (message.empty())
        FAIL() << "ties = { ENA = true } loads as level 1, because toml++ value<int64_t>() "
                        "converts booleans";
    EXPECT_TRUE(contains(message, "net[0].driver.ties.ENA must be 0 or 1")) << message;
}

TEST(Config, SegmentCountsMustBeIntegers) {
    Scratch scratch("counts_float");
    scratch.replace("bench.toml", "counts = [2, 4, 8, 16, 32, 64]", "counts = [2, 4, 8.5]");
    std::vector<int> counts;
    std::string message;
    try {
        counts = load(scratch.root).bench.segments_counts;
    } catch (const Error& error) {
        message = error.what();
    }
    if (message.empty())
        FAIL() << "segments.counts = [2, 4, 8.5] loads without an Error (counts become 2 4 "
                     << (counts.size() > 2 ? counts[2] : -1) << ")";
    EXPECT_TRUE(contains(message, "segments.counts")) << message;
}

// Values out of their sets

TEST(Config, ClassMustBeClockDataOrReset) {
    std::string message = error_with("class", "nets.toml", "class = \"clock\"", "class = \"bus\"");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
    EXPECT_TRUE(contains(message, "net[0].class")) << message;

    Scratch reset("class_reset");
    reset.replace("nets.toml", "class = \"data\"", "class = \"reset\"");
    EXPECT_TRUE(load(reset.root).net("q_dffh").edge_sensitive());
}

TEST(Config, DriverKindMustBeGateOrFlop) {
    std::string message = error_with("kind", "nets.toml", "kind = \"gate\"", "kind = \"latch\"");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
    EXPECT_TRUE(contains(message, "net[0].driver.kind")) << message;
}

TEST(Config, TieLevelOfTwo) {
    std::string message = error_with("driver_tie", "nets.toml", "ENA = 1", "ENA = 2");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
    EXPECT_TRUE(contains(message, "net[0].driver.ties.ENA must be 0 or 1")) << message;

    message = error_with("receiver_tie", "nets.toml", "ties = { D = 0 }", "ties = { D = 2 }");
    EXPECT_TRUE(contains(message, "net[0].receiver[0].ties.D")) << message;

    message = error_with("tie_text", "nets.toml", "SE = 0", "SE = \"low\"");
    EXPECT_TRUE(contains(message, "net[0].driver.ties.SE")) << message;
}

TEST(Config, NetShape) {
    std::string message = error_with("odd_segments", "nets.toml", "segments = 2", "segments = 3");
    EXPECT_TRUE(contains(message, "nets.toml")) << message;
    EXPECT_TRUE(contains(message, "clk_icg")) << message;
    EXPECT_TRUE(contains(message, "segment")) << message;

    message = error_with("zero_length", "nets.toml", "length_um = 40", "length_um = 0");
    EXPECT_TRUE(contains(message, "clk_icg")) << message;

    message = error_with("receiver_count", "nets.toml", "count = 4", "count = 0");
    EXPECT_TRUE(contains(message, "net[0].receiver[0].count")) << message;
}

TEST(Config, KitValues) {
    std::string message = error_with("wire_source", "kit.toml", "source = \"set_layer_rc\"", "source = \"def\"");
    EXPECT_TRUE(contains(message, "kit.toml")) << message;
    EXPECT_TRUE(contains(message, "wire.source")) << message;

    message = error_with("vdd_zero", "kit.toml", "vdd = 0.70", "vdd = 0");
    EXPECT_TRUE(contains(message, "corner[0].vdd")) << message;

    Scratch lef("wire_lef");
    lef.replace("kit.toml", "source = \"set_layer_rc\"", "source = \"tech_lef\"");
    Config config = load(lef.root);
    EXPECT_EQ(config.kit.wire_source, "tech_lef");
    EXPECT_TRUE(config.kit.set_layer_rc.empty());
}

// Ratios

TEST(Config, RatioAtOneOrZero) {
    std::string message =
        error_with("ratio_one", "bench.toml", "ratios = [0.3, 0.5, 0.7, 0.85]", "ratios = [0.3, 0.5, 0.7, 1.0]");
    EXPECT_TRUE(contains(message, "bench.toml")) << message;
    EXPECT_TRUE(contains(message, "axes.ratios")) << message;

    message = error_with("ratio_zero", "bench.toml", "ratios = [0.3, 0.5, 0.7, 0.85]", "ratios = [0, 0.5]");
    EXPECT_TRUE(contains(message, "axes.ratios")) << message;

    message = error_with("ratio_negative", "bench.toml", "ratios = [0.3, 0.5, 0.7, 0.85]", "ratios = [-0.3]");
    EXPECT_TRUE(contains(message, "axes.ratios")) << message;

    message = error_with("report_ratio", "bench.toml", "[report]\nslew_ps = 20\nratio = 0.7",
                         "[report]\nslew_ps = 20\nratio = 1.0");
    EXPECT_TRUE(contains(message, "report.ratio")) << message;

    message = error_with("check_ratio", "bench.toml", "[check]\nslew_ps = 20\nratio = 0.7",
                         "[check]\nslew_ps = 20\nratio = 0.0");
    EXPECT_TRUE(contains(message, "check.ratio")) << message;
}

TEST(Config, RatioJustInsideLimits) {
    Scratch scratch("ratio_inside");
    scratch.replace("bench.toml", "ratios = [0.3, 0.5, 0.7, 0.85]", "ratios = [0.001, 0.999]");
    EXPECT_EQ(load(scratch.root).bench.ratios, (std::vector<double>{0.001, 0.999}));
}

// Timing and sweep settings

TEST(Config, TimingOutOfOrder) {
    std::string message = error_with("edge_early", "bench.toml", "edge_start_ps = 300", "edge_start_ps = 145");
    EXPECT_TRUE(contains(message, "bench.toml")) << message;
    EXPECT_TRUE(contains(message, "timing")) << message;

    message = error_with("fall_early", "bench.toml", "settle_fall_ps = 110", "settle_fall_ps = 15");
    EXPECT_TRUE(contains(message, "timing")) << message;

    message = error_with("data_early", "bench.toml", "data_change_ps = 140", "data_change_ps = 115");
    EXPECT_TRUE(contains(message, "timing")) << message;
}

TEST(Config, TimingJustInOrder) {
    // edge start 1 ps beyond the end of the data ramp at 150 ps
    Scratch scratch("edge_just");
    scratch.replace("bench.toml", "edge_start_ps = 300", "edge_start_ps = 151");
    EXPECT_DOUBLE_EQ(load(scratch.root).bench.timing.edge_start, 151 * ps);

    std::string message = error_with("edge_touch", "bench.toml", "edge_start_ps = 300", "edge_start_ps = 150");
    EXPECT_TRUE(contains(message, "timing")) << message;
}

TEST(Config, SweepSettingLimits) {
    std::string message = error_with("coarse", "bench.toml", "coarse = 6", "coarse = 2");
    EXPECT_TRUE(contains(message, "search.coarse")) << message;

    Scratch three("coarse_three");
    three.replace("bench.toml", "coarse = 6", "coarse = 3");
    EXPECT_EQ(load(three.root).bench.search_coarse, 3);

    message = error_with("workers", "bench.toml", "workers = 2", "workers = 0");
    EXPECT_TRUE(contains(message, "pool.workers")) << message;
}

}  // namespace
