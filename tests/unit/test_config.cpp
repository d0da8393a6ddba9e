#include "support.h"
#include "config/config.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <stdexcept>
#include <unistd.h>

#include "error.h"
#include "files.h"

namespace {

using namespace kaptra;
using namespace kaptra::config;
using namespace kaptra::testing;

constexpr double ps = 1e-12;

// Minimal valid set

const char* base_kit = R"([kit]
name = "asap7"
flavour = "R"
root = "$PDK_ROOT/{kit}"
netlist = "$PDK_ROOT/{kit}/cells_{flavour}.sp"
osdi = "$PDK_ROOT/{kit}/bsimcmg.osdi"
models = "$PDK_ROOT/{kit}/models_{PROCESS}.pm"
liberty = "$FLOW_HOME/{kit}/seq_{PROCESS}.lib"
tech_lef = "$FLOW_HOME/{kit}/tech.lef"
liberty_tables = ["$FLOW_HOME/{kit}/seq_{flavour}_{PROCESS}.lib", "$FLOW_HOME/{kit}/invbuf_{PROCESS}.lib.gz"]

[wire]
source = "set_layer_rc"
set_layer_rc = "$FLOW_HOME/{kit}/setRC.tcl"

[[corner]]
name = "tt"
process = "TT"
vdd = 0.7
temp = 25

[[corner]]
name = "ss"
process = "SS"
vdd = 0.63
temp = 100
)";

const char* base_nets = R"([aggressor]
cell = "BUFx4f_ASAP7_75t_R"
input = "A"
output = "Y"

[[net]]
name = "clk_a"
class = "clock"
layer = "M2"
length_um = 40
segments = 4
[net.driver]
cell = "ICGx2_ASAP7_75t_R"
kind = "gate"
input = "CLK"
output = "GCLK"
inverting = false
ties = { ENA = 1, SE = 0 }
[[net.receiver]]
cell = "DFFHQNx1_ASAP7_75t_R"
pin = "CLK"
count = 3
ties = { D = 0 }
)";

const char* base_bench = R"([axes]
slews_ps = [10, 30]
ratios = [0.4, 0.6]
skews = 5

[report]
slew_ps = 30
ratio = 0.6

[check]
slew_ps = 10
ratio = 0.4
skews = 7
nets = ["clk_a"]

[kit_tables]
slew_ps = 15

[glitch]
skews_ps = [-20, 0, 20]

[search]
coarse = 4
growth = 2
bisection = 3

[sweep]
nets = ['clk_a']
corners = ["tt"]
pair_slews_ps = [30, 10]
pair_ratios = [0.6, 0.4]
edge_step_ps = 2

[sweep.reduced]
nets = [ "clk_a" ]
slews_ps = [20, 80]
ratios = [0.7, 0.85]

[timing]
settle_ramp_ps = 10
pulse_start_ps = 10
pulse_end_ps = 100
data_change_ps = 130
receiver_pulse_start_ps = 150
receiver_pulse_end_ps = 170
edge_start_ps = 200
quiet_after_ps = 400
settle_after_factor = 1.5
margin_ps = 50
step_ps = 0.5
max_step_ps = 2

[pool]
workers = 3

[segments]
limit = 0.01
counts = [2, 4, 8]
)";

// The three files in a temporary root, written from the base with replacements
class Files {
public:
    Files() {
        static int serial = 0;
        std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
        root_ = fs::temp_directory_path() /
                ("kaptra_config_" + test + "_" + std::to_string(getpid()) + "_" + std::to_string(serial++));
        fs::remove_all(root_);
        texts_ = {{"kit.toml", base_kit}, {"nets.toml", base_nets}, {"bench.toml", base_bench}};
    }
    ~Files() {
        std::error_code ignored;
        fs::remove_all(root_, ignored);
    }

    // The original must occur exactly once, so a test cannot pass by changing nothing
    Files& replace(const std::string& file, const std::string& from, const std::string& to) {
        std::string& text = texts_.at(file);
        size_t at = text.find(from);
        if (at == std::string::npos) throw std::logic_error("config/" + file + " has no \"" + from + "\"");
        if (text.find(from, at + 1) != std::string::npos)
            throw std::logic_error("config/" + file + " has \"" + from + "\" more than once");
        text.replace(at, from.size(), to);
        return *this;
    }
    Files& append(const std::string& file, const std::string& text) {
        texts_.at(file) += text;
        return *this;
    }
    Files& remove(const std::string& file) {
        texts_.erase(file);
        return *this;
    }

    const fs::path& root() {
        fs::remove_all(root_);
        fs::create_directories(root_ / "config");
        for (const auto& [file, text] : texts_) files::write(root_ / "config" / file, text);
        return root_;
    }
    Config load() { return config::load(root()); }
    std::string error() {
        const fs::path& folder = root();
        return error_of([&] { config::load(folder); });
    }

    // config/<file>:line of the first line that contains text
    std::string place_line(const std::string& file, const std::string& text) const {
        std::string at = place(file, "", text);
        return at.substr(0, at.rfind(':'));
    }

    // config/<file>:line:column of value, the first occurrence of before + value
    std::string place(const std::string& file, const std::string& before, const std::string& value) const {
        const std::string& text = texts_.at(file);
        size_t at = text.find(before + value);
        if (at == std::string::npos) throw std::logic_error("config/" + file + " has no \"" + before + value + "\"");
        at += before.size();
        size_t line = std::count(text.begin(), text.begin() + at, '\n') + 1;
        size_t line_start = text.rfind('\n', at == 0 ? 0 : at - 1);
        size_t column = line_start == std::string::npos || at == 0 ? at + 1 : at - line_start;
        return "config/" + file + ":" + std::to_string(line) + ":" + std::to_string(column);
    }

private:
    fs::path root_;
    std::map<std::string, std::string> texts_;
};

// Message names the file with line and column, and the key
void expect_named(const std::string& message, const std::string& place, const std::string& key) {
    EXPECT_TRUE(contains(message, place + ": ")) << "wanted " << place << " in: " << message;
    EXPECT_TRUE(contains(message, key)) << "wanted " << key << " in: " << message;
}

// Loading

TEST(Config, ReadsKit) {
    Files files;
    fs::path root = files.root();
    Config config = load(root);
    EXPECT_EQ(config.root, root);
    const Kit& kit = config.kit;
    EXPECT_EQ(kit.name, "asap7");
    EXPECT_EQ(kit.flavour, "R");
    EXPECT_EQ(kit.root, "$PDK_ROOT/asap7");
    EXPECT_EQ(kit.netlist, "$PDK_ROOT/asap7/cells_R.sp");
    EXPECT_EQ(kit.osdi, "$PDK_ROOT/asap7/bsimcmg.osdi");
    EXPECT_EQ(kit.models, "$PDK_ROOT/asap7/models_{PROCESS}.pm");
    EXPECT_EQ(kit.liberty, "$FLOW_HOME/asap7/seq_{PROCESS}.lib");
    EXPECT_EQ(kit.tech_lef, "$FLOW_HOME/asap7/tech.lef");
    EXPECT_EQ(kit.wire_source, "set_layer_rc");
    EXPECT_EQ(kit.set_layer_rc, "$FLOW_HOME/asap7/setRC.tcl");

    ASSERT_EQ(kit.corners.size(), 2u);
    EXPECT_EQ(kit.corners[0].name, "tt");
    EXPECT_EQ(kit.corner("tt").process, "TT");
    EXPECT_DOUBLE_EQ(kit.corner("tt").vdd, 0.7);
    EXPECT_DOUBLE_EQ(kit.corner("tt").temp, 25);
    EXPECT_EQ(kit.corner("ss").process, "SS");
    EXPECT_DOUBLE_EQ(kit.corner("ss").vdd, 0.63);
    EXPECT_DOUBLE_EQ(kit.corner("ss").temp, 100);
}

TEST(Config, NokitIsSubstitutedIntoEveryPath) {
    // nokit has no folder; the loader takes it, and the kit reader stops on the missing folder
    Files files;
    files.replace("kit.toml", "name = \"asap7\"", "name = \"nokit\"");
    const Kit kit = files.load().kit;
    EXPECT_EQ(kit.name, "nokit");
    EXPECT_EQ(kit.root, "$PDK_ROOT/nokit");
    EXPECT_EQ(kit.netlist, "$PDK_ROOT/nokit/cells_R.sp");
    EXPECT_EQ(kit.osdi, "$PDK_ROOT/nokit/bsimcmg.osdi");
    EXPECT_EQ(kit.models, "$PDK_ROOT/nokit/models_{PROCESS}.pm");
    EXPECT_EQ(kit.liberty, "$FLOW_HOME/nokit/seq_{PROCESS}.lib");
    EXPECT_EQ(kit.tech_lef, "$FLOW_HOME/nokit/tech.lef");
    EXPECT_EQ(kit.set_layer_rc, "$FLOW_HOME/nokit/setRC.tcl");
}

TEST(Config, EveryPlaceholderInAPatternIsSubstituted) {
    Files files;
    files.replace("kit.toml", "tech_lef = \"$FLOW_HOME/{kit}/tech.lef\"",
                  "tech_lef = \"$FLOW_HOME/{kit}/{kit}_{flavour}_{flavour}.lef\"");
    EXPECT_EQ(files.load().kit.tech_lef, "$FLOW_HOME/asap7/asap7_R_R.lef");
}

TEST(Config, FlavourL) {
    Files files;
    files.replace("kit.toml", "flavour = \"R\"", "flavour = \"L\"")
        .replace("nets.toml", "BUFx4f_ASAP7_75t_R", "BUFx4f_ASAP7_75t_L")
        .replace("nets.toml", "ICGx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_L")
        .replace("nets.toml", "DFFHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_L");
    Config config = files.load();
    EXPECT_EQ(config.kit.flavour, "L");
    EXPECT_EQ(config.kit.netlist, "$PDK_ROOT/asap7/cells_L.sp");
    EXPECT_EQ(config.cells(),
              (std::vector<std::string>{"ICGx2_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L", "BUFx4f_ASAP7_75t_L"}));
}

TEST(Config, FlavourSL) {
    Files files;
    files.replace("kit.toml", "flavour = \"R\"", "flavour = \"SL\"")
        .replace("nets.toml", "BUFx4f_ASAP7_75t_R", "BUFx4f_ASAP7_75t_SL")
        .replace("nets.toml", "ICGx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_SL")
        .replace("nets.toml", "DFFHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_SL");
    Config config = files.load();
    EXPECT_EQ(config.kit.netlist, "$PDK_ROOT/asap7/cells_SL.sp");
    EXPECT_EQ(config.net("clk_a").driver.cell, "ICGx2_ASAP7_75t_SL");
}

TEST(Config, ReadsNets) {
    Files files;
    Config config = files.load();
    EXPECT_EQ(config.aggressor.cell, "BUFx4f_ASAP7_75t_R");
    EXPECT_EQ(config.aggressor.input, "A");
    EXPECT_EQ(config.aggressor.output, "Y");

    ASSERT_EQ(config.nets.size(), 1u);
    const Net& net = config.net("clk_a");
    EXPECT_EQ(net.net_class, "clock");
    EXPECT_TRUE(net.edge_sensitive());
    EXPECT_EQ(net.layer, "M2");
    EXPECT_DOUBLE_EQ(net.length_um, 40);
    EXPECT_EQ(net.segments, 4);
    EXPECT_EQ(net.driver.cell, "ICGx2_ASAP7_75t_R");
    EXPECT_EQ(net.driver.kind, "gate");
    EXPECT_EQ(net.driver.input, "CLK");
    EXPECT_TRUE(net.driver.data.empty());
    EXPECT_EQ(net.driver.output, "GCLK");
    EXPECT_FALSE(net.driver.inverting);
    EXPECT_EQ(net.driver.ties, (std::map<std::string, int>{{"ENA", 1}, {"SE", 0}}));
    ASSERT_EQ(net.receivers.size(), 1u);
    EXPECT_EQ(net.receivers[0].cell, "DFFHQNx1_ASAP7_75t_R");
    EXPECT_EQ(net.receivers[0].pin, "CLK");
    EXPECT_EQ(net.receivers[0].count, 3);
    EXPECT_EQ(net.receivers[0].ties, (std::map<std::string, int>{{"D", 0}}));
    EXPECT_EQ(config.cells(),
              (std::vector<std::string>{"ICGx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"}));
}

TEST(Config, ReadsFlopDriverAndEmptyTies) {
    Files files;
    files.replace("nets.toml", "class = \"clock\"", "class = \"data\"")
        .replace("nets.toml", "kind = \"gate\"", "kind = \"flop\"\ndata = \"D\"")
        .replace("nets.toml", "inverting = false", "inverting = true")
        .replace("nets.toml", "ties = { ENA = 1, SE = 0 }", "ties = {}");
    const Net& net = files.load().nets.at(0);
    EXPECT_FALSE(net.edge_sensitive());
    EXPECT_EQ(net.driver.kind, "flop");
    EXPECT_EQ(net.driver.data, "D");
    EXPECT_TRUE(net.driver.inverting);
    EXPECT_TRUE(net.driver.ties.empty());
}

TEST(Config, ResetNetIsEdgeSensitive) {
    Files files;
    files.replace("nets.toml", "class = \"clock\"", "class = \"reset\"");
    EXPECT_TRUE(files.load().net("clk_a").edge_sensitive());
}

TEST(Config, ReadsBenchInSeconds) {
    Files files;
    const Bench bench = files.load().bench;
    EXPECT_EQ(bench.slews, (std::vector<double>{10 * ps, 30 * ps}));
    EXPECT_EQ(bench.ratios, (std::vector<double>{0.4, 0.6}));
    EXPECT_EQ(bench.skews, 5);
    EXPECT_DOUBLE_EQ(bench.report_slew, 30 * ps);
    EXPECT_DOUBLE_EQ(bench.report_ratio, 0.6);
    EXPECT_DOUBLE_EQ(bench.check_slew, 10 * ps);
    EXPECT_DOUBLE_EQ(bench.check_ratio, 0.4);
    EXPECT_EQ(bench.check_skews, 7);
    EXPECT_EQ(bench.glitch_skews, (std::vector<double>{-20 * ps, 0, 20 * ps}));
    EXPECT_EQ(bench.search_coarse, 4);
    EXPECT_EQ(bench.search_bisection, 3);
    EXPECT_EQ(bench.search_growth, 2);

    const Timing& timing = bench.timing;
    EXPECT_DOUBLE_EQ(timing.settle_ramp, 10 * ps);
    EXPECT_DOUBLE_EQ(timing.pulse_start, 10 * ps);
    EXPECT_DOUBLE_EQ(timing.pulse_end, 100 * ps);
    EXPECT_DOUBLE_EQ(timing.data_change, 130 * ps);
    EXPECT_DOUBLE_EQ(timing.receiver_pulse_start, 150 * ps);
    EXPECT_DOUBLE_EQ(timing.receiver_pulse_end, 170 * ps);
    EXPECT_DOUBLE_EQ(timing.settled(), 180 * ps);
    EXPECT_DOUBLE_EQ(timing.edge_start, 200 * ps);
    EXPECT_DOUBLE_EQ(timing.quiet_after, 400 * ps);
    EXPECT_DOUBLE_EQ(timing.settle_after_factor, 1.5);
    EXPECT_DOUBLE_EQ(timing.margin, 50 * ps);
    EXPECT_DOUBLE_EQ(timing.step, 0.5 * ps);
    EXPECT_DOUBLE_EQ(timing.max_step, 2 * ps);

    EXPECT_EQ(bench.workers, 3);
    EXPECT_DOUBLE_EQ(bench.segments_limit, 0.01);
    EXPECT_EQ(bench.segments_counts, (std::vector<int>{2, 4, 8}));
}

TEST(Config, WireFromTechLefIgnoresSetLayerRC) {
    Files files;
    files.replace("kit.toml", "source = \"set_layer_rc\"", "source = \"tech_lef\"");
    Config config = files.load();
    EXPECT_EQ(config.kit.wire_source, "tech_lef");
    EXPECT_TRUE(config.kit.set_layer_rc.empty());

    Files without;
    without.replace("kit.toml", "source = \"set_layer_rc\"", "source = \"tech_lef\"")
        .replace("kit.toml", "set_layer_rc = \"$FLOW_HOME/{kit}/setRC.tcl\"\n", "");
    EXPECT_EQ(without.load().kit.wire_source, "tech_lef");
}

TEST(Config, UnknownNetAndCornerAreNamed) {
    Files files;
    Config config = files.load();
    std::string message = error_of([&] { config.net("nonet"); });
    EXPECT_TRUE(contains(message, "nonet")) << message;
    EXPECT_TRUE(contains(message, (files.root() / "config/nets.toml").string())) << message;
    EXPECT_TRUE(contains(message, "(nets: ")) << message;
    message = error_of([&] { config.kit.corner("ff"); });
    EXPECT_TRUE(contains(message, "corner named ff")) << message;
    EXPECT_TRUE(contains(message, "config/kit.toml (corners: ")) << message;
}

// Repository files, only for the parts other code names

TEST(Config, RepositoryFilesHoldNamedParts) {
    Config config = load(source_dir());
    EXPECT_EQ(config.root, source_dir());
    for (const char* net : {"clk_icg", "q_dffh"}) EXPECT_NO_THROW(config.net(net)) << net;
    for (const char* corner : {"tt", "ss", "ff"}) EXPECT_NO_THROW(config.kit.corner(corner)) << corner;
    std::vector<std::string> cells = config.cells();
    for (const char* cell : {"ICGx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"})
        EXPECT_NE(std::find(cells.begin(), cells.end(), cell), cells.end()) << cell;
    for (const std::string& path : {config.kit.root, config.kit.netlist, config.kit.osdi, config.kit.models,
                                    config.kit.liberty, config.kit.tech_lef, config.kit.set_layer_rc})
        EXPECT_TRUE(contains(path, config.kit.name) && !contains(path, "{kit}") && !contains(path, "{flavour}"))
            << path;
}

// Missing and garbled files

TEST(Config, MissingFileIsNamed) {
    for (const char* file : {"kit.toml", "nets.toml", "bench.toml"}) {
        Files files;
        files.remove(file);
        std::string message = files.error();
        EXPECT_TRUE(contains(message, std::string("config/") + file + " does not exist")) << message;
    }
}

TEST(Config, FolderInPlaceOfFileIsNamed) {
    Files files;
    files.remove("nets.toml");
    fs::path root = files.root();
    fs::create_directories(root / "config/nets.toml");
    std::string message = error_of([&] { load(root); });
    EXPECT_TRUE(contains(message, "config/nets.toml is not a regular file")) << message;
}

TEST(Config, GarbledTomlGivesLineAndColumn) {
    Files nets;
    nets.replace("nets.toml", "length_um = 40", "length_um = = 40");
    std::string message = nets.error();
    EXPECT_TRUE(contains(message, nets.place("nets.toml", "length_um = ", "= 40") + ": ")) << message;
    EXPECT_TRUE(contains(message, "could not determine value type")) << message;

    Files kit;
    kit.replace("kit.toml", "[wire]", "[wire");
    message = kit.error();
    EXPECT_TRUE(contains(message, kit.place_line("kit.toml", "[wire") + ":")) << message;

    Files bench;
    bench.replace("bench.toml", "coarse = 4", "coarse = 4\ncoarse = 5");
    message = bench.error();
    EXPECT_TRUE(contains(message, bench.place("bench.toml", "coarse = ", "5") + ": ")) << message;
    EXPECT_TRUE(contains(message, "cannot redefine existing integer 'coarse'")) << message;
}

// Missing keys: the message gives the place of the table that lacks the key

TEST(Config, MissingKeysNameTheirTable) {
    struct Case {
        const char* file;
        const char* line;
        const char* table;
        const char* key;
    };
    const Case cases[] = {
        {"kit.toml", "root = \"$PDK_ROOT/{kit}\"\n", "[kit]", "missing key kit.root"},
        {"kit.toml", "flavour = \"R\"\n", "[kit]", "missing key kit.flavour"},
        {"kit.toml", "set_layer_rc = \"$FLOW_HOME/{kit}/setRC.tcl\"\n", "[wire]", "missing key wire.set_layer_rc"},
        {"kit.toml", "temp = 25\n", "[[corner]]", "missing key corner[0].temp"},
        {"nets.toml", "output = \"Y\"\n", "[aggressor]", "missing key aggressor.output"},
        {"nets.toml", "segments = 4\n", "[[net]]", "missing key net[0].segments"},
        {"nets.toml", "output = \"GCLK\"\n", "[net.driver]", "missing key net[0].driver.output"},
        {"nets.toml", "pin = \"CLK\"\n", "[[net.receiver]]", "missing key net[0].receiver[0].pin"},
        {"bench.toml", "edge_start_ps = 200\n", "[timing]", "missing key timing.edge_start_ps"},
        {"bench.toml", "limit = 0.01\n", "[segments]", "missing key segments.limit"},
    };
    for (const Case& item : cases) {
        Files files;
        files.replace(item.file, item.line, "");
        expect_named(files.error(), files.place(item.file, "", item.table), item.key);
    }
}

TEST(Config, FlopDriverNeedsData) {
    Files files;
    files.replace("nets.toml", "kind = \"gate\"", "kind = \"flop\"");
    expect_named(files.error(), files.place("nets.toml", "", "[net.driver]"), "missing key net[0].driver.data");
}

TEST(Config, MissingTopTableNamesFile) {
    Files files;
    files.replace("bench.toml", "[segments]\nlimit = 0.01\ncounts = [2, 4, 8]\n", "");
    std::string message = files.error();
    EXPECT_TRUE(contains(message, "config/bench.toml: missing key segments")) << message;

    Files nets;
    nets.replace("nets.toml", "[aggressor]\ncell = \"BUFx4f_ASAP7_75t_R\"\ninput = \"A\"\noutput = \"Y\"\n", "");
    message = nets.error();
    EXPECT_TRUE(contains(message, "config/nets.toml: missing key aggressor")) << message;
}

// Unknown keys: one stray key in each table

TEST(Config, UnknownKeyInEveryTableIsNamed) {
    struct Case {
        const char* file;
        const char* after;
        const char* key;
    };
    const Case cases[] = {
        {"kit.toml", "flavour = \"R\"\n", "kit.stray"},
        {"kit.toml", "source = \"set_layer_rc\"\n", "wire.stray"},
        {"kit.toml", "temp = 100\n", "corner[1].stray"},
        {"nets.toml", "input = \"A\"\n", "aggressor.stray"},
        {"nets.toml", "layer = \"M2\"\n", "net[0].stray"},
        {"nets.toml", "kind = \"gate\"\n", "net[0].driver.stray"},
        {"nets.toml", "pin = \"CLK\"\n", "net[0].receiver[0].stray"},
        {"bench.toml", "skews = 5\n", "axes.stray"},
        {"bench.toml", "slew_ps = 30\n", "report.stray"},
        {"bench.toml", "skews = 7\n", "check.stray"},
        {"bench.toml", "skews_ps = [-20, 0, 20]\n", "glitch.stray"},
        {"bench.toml", "coarse = 4\n", "search.stray"},
        {"bench.toml", "step_ps = 0.5\n", "timing.stray"},
        {"bench.toml", "workers = 3\n", "pool.stray"},
        {"bench.toml", "limit = 0.01\n", "segments.stray"},
    };
    for (const Case& item : cases) {
        Files files;
        files.replace(item.file, item.after, std::string(item.after) + "stray = 12345\n");
        expect_named(files.error(), files.place(item.file, "stray = ", "12345"), std::string("unknown key ") + item.key);
    }

    for (const char* file : {"kit.toml", "nets.toml", "bench.toml"}) {
        Files files;
        files.append(file, "\n[stray]\nvalue = 1\n");
        expect_named(files.error(), files.place(file, "", "[stray]"), "unknown key stray");
    }
}

TEST(Config, MisspelledKeyIsUnknownNotIgnored) {
    Files files;
    files.replace("kit.toml", "flavour = \"R\"\n", "flavour = \"R\"\nflavor = \"L\"\n");
    expect_named(files.error(), files.place("kit.toml", "flavor = ", "\"L\""), "unknown key kit.flavor");
}

// Wrong types, one for each kind of value

struct Wrong {
    const char* file;
    const char* from;
    const char* to;
    const char* before;  // text ahead of the value that the message points at
    const char* value;
    const char* message;
};

void expect_wrong(const Wrong& item) {
    Files files;
    files.replace(item.file, item.from, item.to);
    std::string message = files.error();
    expect_named(message, files.place(item.file, item.before, item.value), item.message);
}

TEST(Config, WrongTypesAreNamed) {
    const Wrong cases[] = {
        {"kit.toml", "name = \"asap7\"", "name = 7", "name = ", "7", "kit.name must be a string"},
        {"nets.toml", "layer = \"M2\"", "layer = \"\"", "layer = ", "\"\"", "net[0].layer must not be empty"},
        {"nets.toml", "length_um = 40", "length_um = \"40\"", "length_um = ", "\"40\"",
         "net[0].length_um must be a number"},
        {"kit.toml", "vdd = 0.7", "vdd = true", "vdd = ", "true", "corner[0].vdd must be a number"},
        {"kit.toml", "temp = 25", "temp = nan", "temp = ", "nan", "corner[0].temp must be a finite number"},
        {"bench.toml", "quiet_after_ps = 400", "quiet_after_ps = inf", "quiet_after_ps = ", "inf",
         "timing.quiet_after_ps must be a finite number"},
        {"nets.toml", "segments = 4", "segments = 4.0", "segments = ", "4.0", "net[0].segments must be an integer"},
        {"nets.toml", "count = 3", "count = \"3\"", "count = ", "\"3\"", "net[0].receiver[0].count must be an integer"},
        {"bench.toml", "workers = 3", "workers = 3000000000", "workers = ", "3000000000",
         "pool.workers is out of range"},
        {"nets.toml", "inverting = false", "inverting = 0", "inverting = ", "0",
         "net[0].driver.inverting must be true or false"},
        {"nets.toml", "inverting = false", "inverting = \"no\"", "inverting = ", "\"no\"",
         "net[0].driver.inverting must be true or false"},
        {"kit.toml", "[kit]", "kit = 3", "kit = ", "3", "kit must be a table"},
        {"nets.toml", "ties = { ENA = 1, SE = 0 }", "ties = 1", "ties = ", "1", "net[0].driver.ties must be a table"},
        {"nets.toml", "ENA = 1", "ENA = true", "ENA = ", "true", "net[0].driver.ties.ENA must be 0 or 1"},
        {"nets.toml", "SE = 0", "SE = \"low\"", "SE = ", "\"low\"", "net[0].driver.ties.SE must be 0 or 1"},
        {"bench.toml", "slews_ps = [10, 30]", "slews_ps = [10, \"30\"]", "slews_ps = [10, ", "\"30\"",
         "axes.slews_ps[1] must be a number"},
        {"bench.toml", "slews_ps = [10, 30]", "slews_ps = 10", "slews_ps = ", "10",
         "axes.slews_ps must be a non-empty array of numbers"},
        {"bench.toml", "skews_ps = [-20, 0, 20]", "skews_ps = []", "skews_ps = ", "[]",
         "glitch.skews_ps must be a non-empty array of numbers"},
        {"bench.toml", "counts = [2, 4, 8]", "counts = [2, 4, 8.0]", "counts = [2, 4, ", "8.0",
         "segments.counts[2] must be an integer"},
    };
    for (const Wrong& item : cases) expect_wrong(item);
}

TEST(Config, WrongTypeOfArrayOfTables) {
    const std::string receiver = "[[net.receiver]]\ncell = \"DFFHQNx1_ASAP7_75t_R\"\npin = \"CLK\"\ncount = 3\nties = { D = 0 }\n";

    Files empty;
    empty.replace("nets.toml", receiver, "").replace("nets.toml", "segments = 4\n", "segments = 4\nreceiver = []\n");
    expect_named(empty.error(), empty.place("nets.toml", "receiver = ", "[]"),
                 "net[0].receiver must be a non-empty array of tables");

    Files numbers;
    numbers.replace("nets.toml", receiver, "").replace("nets.toml", "segments = 4\n", "segments = 4\nreceiver = [1]\n");
    expect_named(numbers.error(), numbers.place("nets.toml", "receiver = [", "1"), "net[0].receiver[0] must be a table");

    Files single;
    single.replace("kit.toml", "[[corner]]\nname = \"ss\"\nprocess = \"SS\"\nvdd = 0.63\ntemp = 100\n", "")
        .replace("kit.toml", "[[corner]]", "[corner]");
    expect_named(single.error(), single.place("kit.toml", "", "[corner]"), "corner must be a non-empty array of tables");
}

// Values outside their sets

TEST(Config, ValuesOutsideTheirSets) {
    const Wrong cases[] = {
        {"nets.toml", "class = \"clock\"", "class = \"bus\"", "class = ", "\"bus\"",
         "net[0].class bus must be clock, data or reset"},
        {"nets.toml", "kind = \"gate\"", "kind = \"mux\"", "kind = ", "\"mux\"",
         "net[0].driver.kind mux must be gate, flop, flop_fall or latch"},
        {"kit.toml", "source = \"set_layer_rc\"", "source = \"def\"", "source = ", "\"def\"",
         "wire.source def must be tech_lef or set_layer_rc"},
    };
    for (const Wrong& item : cases) expect_wrong(item);
}

TEST(Config, DuplicateNamesAreNamed) {
    Files corners;
    corners.replace("kit.toml", "name = \"ss\"", "name = \"tt\"");
    std::string message = corners.error();
    EXPECT_TRUE(contains(message, "config/kit.toml:")) << message;
    EXPECT_TRUE(contains(message, "corner[1].name tt is the name of an earlier corner")) << message;

    Files nets;
    std::string text = base_nets;
    nets.append("nets.toml", "\n" + text.substr(text.find("[[net]]")));
    message = nets.error();
    EXPECT_TRUE(contains(message, "config/nets.toml:")) << message;
    EXPECT_TRUE(contains(message, "net[1].name clk_a is the name of an earlier net")) << message;
}

// Kit name, flavour and path patterns

TEST(Config, KitNameMustBeAFolderName) {
    expect_wrong({"kit.toml", "name = \"asap7\"", "name = \"../nokit\"", "name = ", "\"../nokit\"",
                  "kit.name ../nokit must be a folder name"});
    expect_wrong({"kit.toml", "name = \"asap7\"", "name = \"$HOME\"", "name = ", "\"$HOME\"",
                  "kit.name $HOME must be a folder name"});
    expect_wrong({"kit.toml", "name = \"asap7\"", "name = \"..\"", "name = ", "\"..\"", "kit.name .. must be a folder name"});
    expect_wrong({"kit.toml", "name = \"asap7\"", "name = \"\"", "name = ", "\"\"", "kit.name must not be empty"});
}

TEST(Config, FlavourOutsideRLAndSL) {
    for (const char* flavour : {"M", "r", "SLVT", "RVT"}) {
        std::string value = std::string("\"") + flavour + "\"";
        expect_wrong({"kit.toml", "flavour = \"R\"", ("flavour = " + value).c_str(), "flavour = ", value.c_str(),
                      ("kit.flavour " + std::string(flavour) + " is not one of the kit's flavours R, L and SL").c_str()});
    }
}

TEST(Config, PatternWithoutKitIsNamed) {
    struct Case {
        const char* from;
        const char* to;
        const char* key;
    };
    const Case cases[] = {
        {"root = \"$PDK_ROOT/{kit}\"", "root = \"$PDK_ROOT/asap7\"", "kit.root"},
        {"netlist = \"$PDK_ROOT/{kit}/", "netlist = \"$PDK_ROOT/asap7/", "kit.netlist"},
        {"osdi = \"$PDK_ROOT/{kit}/", "osdi = \"$PDK_ROOT/asap7/", "kit.osdi"},
        {"models = \"$PDK_ROOT/{kit}/", "models = \"$PDK_ROOT/asap7/", "kit.models"},
        {"liberty = \"$FLOW_HOME/{kit}/", "liberty = \"$FLOW_HOME/asap7/", "kit.liberty"},
        {"tech_lef = \"$FLOW_HOME/{kit}/", "tech_lef = \"$FLOW_HOME/asap7/", "kit.tech_lef"},
        {"set_layer_rc = \"$FLOW_HOME/{kit}/", "set_layer_rc = \"$FLOW_HOME/asap7/", "wire.set_layer_rc"},
    };
    for (const Case& item : cases) {
        Files files;
        files.replace("kit.toml", item.from, item.to);
        std::string key = std::string(item.key);
        std::string name = key.substr(key.find('.') + 1);
        expect_named(files.error(), files.place("kit.toml", name + " = ", "\"$"), key + " must reach the kit folder through {kit}");
    }

    // the same pattern with {Kit} is not the placeholder
    Files files;
    files.replace("kit.toml", "osdi = \"$PDK_ROOT/{kit}/", "osdi = \"$PDK_ROOT/{Kit}/");
    expect_named(files.error(), files.place("kit.toml", "osdi = ", "\"$"), "kit.osdi must reach the kit folder through {kit}");
}

TEST(Config, NetlistWithoutFlavourIsNamed) {
    Files files;
    files.replace("kit.toml", "cells_{flavour}.sp", "cells_R.sp");
    expect_named(files.error(), files.place("kit.toml", "netlist = ", "\"$"),
                 "kit.netlist must name the cell flavour through {flavour}");
}

TEST(Config, CellOfAnotherFlavourIsNamed) {
    struct Case {
        const char* from;
        const char* to;
        const char* key;
    };
    const Case cases[] = {
        {"cell = \"BUFx4f_ASAP7_75t_R\"", "cell = \"BUFx4f_ASAP7_75t_L\"", "aggressor.cell BUFx4f_ASAP7_75t_L"},
        {"cell = \"ICGx2_ASAP7_75t_R\"", "cell = \"ICGx2_ASAP7_75t_SL\"", "net[0].driver.cell ICGx2_ASAP7_75t_SL"},
        {"cell = \"DFFHQNx1_ASAP7_75t_R\"", "cell = \"DFFHQNx1_ASAP7_75t_L\"",
         "net[0].receiver[0].cell DFFHQNx1_ASAP7_75t_L"},
        {"cell = \"DFFHQNx1_ASAP7_75t_R\"", "cell = \"DFFHQNx1_ASAP7_75tR\"", "net[0].receiver[0].cell DFFHQNx1_ASAP7_75tR"},
        {"cell = \"DFFHQNx1_ASAP7_75t_R\"", "cell = \"_R\"", "net[0].receiver[0].cell _R"},
    };
    for (const Case& item : cases) {
        Files files;
        files.replace("nets.toml", item.from, item.to);
        std::string to = item.to;
        std::string message = files.error();
        expect_named(message, files.place("nets.toml", "cell = ", to.substr(to.find('"'))), item.key);
        EXPECT_TRUE(contains(message, "does not end in _R, as cells of flavour R")) << message;
    }
}

TEST(Config, FlavourLRejectsSLCells) {
    // _SL ends in L, so the underscore must be part of the match
    Files files;
    files.replace("kit.toml", "flavour = \"R\"", "flavour = \"L\"")
        .replace("nets.toml", "BUFx4f_ASAP7_75t_R", "BUFx4f_ASAP7_75t_SL")
        .replace("nets.toml", "ICGx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_L")
        .replace("nets.toml", "DFFHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_L");
    std::string message = files.error();
    expect_named(message, files.place("nets.toml", "cell = ", "\"BUFx4f"), "aggressor.cell BUFx4f_ASAP7_75t_SL");
    EXPECT_TRUE(contains(message, "does not end in _L, as cells of flavour L")) << message;
}

TEST(Config, FlavourThatTheCellsDoNotCarry) {
    Files files;
    files.replace("kit.toml", "flavour = \"R\"", "flavour = \"SL\"");
    std::string message = files.error();
    expect_named(message, files.place("nets.toml", "cell = ", "\"BUFx4f"), "aggressor.cell BUFx4f_ASAP7_75t_R");
    EXPECT_TRUE(contains(message, "flavour SL")) << message;
}

// Limits: the value just past each one fails, the value at or just inside it loads

struct Limit {
    const char* file;
    const char* from;
    const char* inside;  // replacement that loads
    const char* past;    // replacement that fails
    const char* before;  // text ahead of the failing value
    const char* value;
    const char* message;
};

void expect_limit(const Limit& item) {
    SCOPED_TRACE(item.past);
    Files inside;
    inside.replace(item.file, item.from, item.inside);
    try {
        inside.load();
    } catch (const Error& error) {
        ADD_FAILURE() << item.inside << " does not load: " << error.what();
    }

    Files past;
    past.replace(item.file, item.from, item.past);
    expect_named(past.error(), past.place(item.file, item.before, item.value), item.message);
}

TEST(Config, RatioLimits) {
    const Limit cases[] = {
        {"bench.toml", "ratios = [0.4, 0.6]", "ratios = [0.001, 0.6]", "ratios = [0, 0.6]", "ratios = [", "0",
         "axes.ratios[0] must lie strictly between 0 and 1, not 0"},
        {"bench.toml", "ratios = [0.4, 0.6]", "ratios = [0.4, 0.999]", "ratios = [0.4, 1]", "ratios = [0.4, ", "1",
         "axes.ratios[1] must lie strictly between 0 and 1, not 1"},
        {"bench.toml", "ratios = [0.4, 0.6]", "ratios = [0.4, 0.9999]", "ratios = [0.4, 0.9999, -0.3]",
         "ratios = [0.4, 0.9999, ", "-0.3", "axes.ratios[2] must lie strictly between 0 and 1, not -0.3"},
        {"bench.toml", "ratio = 0.6", "ratio = 0.999", "ratio = 1.0", "ratio = ", "1.0",
         "report.ratio must lie strictly between 0 and 1"},
        {"bench.toml", "ratio = 0.4", "ratio = 0.001", "ratio = 0.0", "ratio = ", "0.0",
         "check.ratio must lie strictly between 0 and 1"},
        {"bench.toml", "limit = 0.01", "limit = 0.999", "limit = 1", "limit = ", "1",
         "segments.limit must lie strictly between 0 and 1"},
        {"bench.toml", "limit = 0.01", "limit = 0.001", "limit = 0", "limit = ", "0",
         "segments.limit must lie strictly between 0 and 1"},
    };
    for (const Limit& item : cases) expect_limit(item);
}

TEST(Config, SegmentCountLimits) {
    const Limit cases[] = {
        {"nets.toml", "segments = 4", "segments = 2", "segments = 1", "segments = ", "1",
         "net[0].segments must be at least 2"},
        {"nets.toml", "segments = 4", "segments = 2", "segments = 0", "segments = ", "0",
         "net[0].segments must be at least 2"},
        {"nets.toml", "segments = 4", "segments = 6", "segments = 5", "segments = ", "5",
         "net[0].segments must be even, not 5"},
        {"bench.toml", "counts = [2, 4, 8]", "counts = [2, 4]", "counts = [1, 2]", "counts = [", "1",
         "segments.counts[0] must be an even count of at least 2, not 1"},
        {"bench.toml", "counts = [2, 4, 8]", "counts = [6, 12]", "counts = [3, 6]", "counts = [", "3",
         "segments.counts[0] must be an even count of at least 2, not 3"},
        {"bench.toml", "counts = [2, 4, 8]", "counts = [4, 8, 16]", "counts = [4, 8, 12]", "counts = [4, 8, ", "12",
         "segments.counts[2] must be twice the count before it (8), not 12"},
        {"bench.toml", "counts = [2, 4, 8]", "counts = [4, 8, 16]", "counts = [4, 8, 32]", "counts = [4, 8, ", "32",
         "segments.counts[2] must be twice the count before it (8), not 32"},
    };
    for (const Limit& item : cases) expect_limit(item);
}

TEST(Config, CountLimits) {
    const Limit cases[] = {
        {"bench.toml", "workers = 3", "workers = 1", "workers = 0", "workers = ", "0", "pool.workers must be at least 1"},
        {"bench.toml", "coarse = 4", "coarse = 3", "coarse = 2", "coarse = ", "2", "search.coarse must be at least 3"},
        {"bench.toml", "bisection = 3", "bisection = 0", "bisection = -1", "bisection = ", "-1",
         "search.bisection must be at least 0"},
        {"bench.toml", "growth = 2", "growth = 0", "growth = -1", "growth = ", "-1", "search.growth must be at least 0"},
        {"bench.toml", "skews = 5", "skews = 2", "skews = 1", "skews = ", "1", "axes.skews must be at least 2"},
        {"bench.toml", "skews = 7", "skews = 2", "skews = 1", "skews = ", "1", "check.skews must be at least 2"},
        {"nets.toml", "count = 3", "count = 1", "count = 0", "count = ", "0", "net[0].receiver[0].count must be at least 1"},
    };
    for (const Limit& item : cases) expect_limit(item);
}

TEST(Config, TieLevelLimits) {
    const Limit cases[] = {
        {"nets.toml", "ENA = 1", "ENA = 1", "ENA = 2", "ENA = ", "2", "net[0].driver.ties.ENA must be 0 or 1"},
        {"nets.toml", "SE = 0", "SE = 0", "SE = -1", "SE = ", "-1", "net[0].driver.ties.SE must be 0 or 1"},
        {"nets.toml", "D = 0", "D = 1", "D = 2", "D = ", "2", "net[0].receiver[0].ties.D must be 0 or 1"},
    };
    for (const Limit& item : cases) expect_limit(item);
}

TEST(Config, PositiveValueLimits) {
    const Limit cases[] = {
        {"kit.toml", "vdd = 0.7", "vdd = 0.001", "vdd = 0", "vdd = ", "0", "corner[0].vdd must be positive"},
        {"nets.toml", "length_um = 40", "length_um = 0.001", "length_um = 0", "length_um = ", "0",
         "net[0].length_um must be positive"},
        {"bench.toml", "slews_ps = [10, 30]", "slews_ps = [0.001, 30]", "slews_ps = [0, 30]", "slews_ps = [", "0",
         "axes.slews_ps[0] must be positive, not 0"},
        {"bench.toml", "slew_ps = 30", "slew_ps = 0.001", "slew_ps = 0", "slew_ps = ", "0",
         "report.slew_ps must be positive"},
        {"bench.toml", "slew_ps = 10", "slew_ps = 0.001", "slew_ps = -10", "slew_ps = ", "-10",
         "check.slew_ps must be positive"},
        {"bench.toml", "quiet_after_ps = 400", "quiet_after_ps = 0.001", "quiet_after_ps = 0", "quiet_after_ps = ",
         "0", "timing.quiet_after_ps must be positive"},
        {"bench.toml", "settle_after_factor = 1.5", "settle_after_factor = 0.001", "settle_after_factor = 0",
         "settle_after_factor = ", "0", "timing.settle_after_factor must be positive"},
        {"bench.toml", "step_ps = 0.5", "step_ps = 0.001", "step_ps = 0", "step_ps = ", "0",
         "timing.step_ps must be positive"},
        {"bench.toml", "max_step_ps = 2", "max_step_ps = 0.001", "max_step_ps = 0", "max_step_ps = ", "0",
         "timing.max_step_ps must be positive"},
        {"bench.toml", "margin_ps = 50", "margin_ps = 0", "margin_ps = -0.001", "margin_ps = ", "-0.001",
         "timing.margin_ps must not be negative"},
    };
    for (const Limit& item : cases) expect_limit(item);
}

TEST(Config, TimingOrderLimits) {
    // pulse 10 to 100, data 130, receiver pulse 150 to 170, edge 200, ramps of 10
    const Limit cases[] = {
        {"bench.toml", "pulse_end_ps = 100", "pulse_end_ps = 20.001", "pulse_end_ps = 20", "pulse_end_ps = ", "20",
         "timing.pulse_end_ps (20 ps) must come after timing.pulse_start_ps plus timing.settle_ramp_ps (20 ps)"},
        {"bench.toml", "data_change_ps = 130", "data_change_ps = 110.001", "data_change_ps = 110",
         "data_change_ps = ", "110", "timing.data_change_ps (110 ps) must come after timing.pulse_end_ps plus timing.settle_ramp_ps (110 ps)"},
        {"bench.toml", "receiver_pulse_start_ps = 150", "receiver_pulse_start_ps = 140.001",
         "receiver_pulse_start_ps = 140", "receiver_pulse_start_ps = ", "140",
         "timing.receiver_pulse_start_ps (140 ps) must come after timing.data_change_ps plus timing.settle_ramp_ps (140 ps)"},
        {"bench.toml", "receiver_pulse_end_ps = 170", "receiver_pulse_end_ps = 160.001", "receiver_pulse_end_ps = 160",
         "receiver_pulse_end_ps = ", "160",
         "timing.receiver_pulse_end_ps (160 ps) must come after timing.receiver_pulse_start_ps plus timing.settle_ramp_ps (160 ps)"},
        {"bench.toml", "edge_start_ps = 200", "edge_start_ps = 180.001", "edge_start_ps = 180", "edge_start_ps = ",
         "180", "timing.edge_start_ps (180 ps) must come after timing.receiver_pulse_end_ps plus timing.settle_ramp_ps (180 ps)"},
        {"bench.toml", "edge_start_ps = 200", "edge_start_ps = 180.001", "edge_start_ps = 90", "edge_start_ps = ",
         "90", "timing.edge_start_ps (90 ps) must come after timing.receiver_pulse_end_ps plus timing.settle_ramp_ps (180 ps)"},
        {"bench.toml", "pulse_start_ps = 10", "pulse_start_ps = 0.001", "pulse_start_ps = 0", "pulse_start_ps = ",
         "0", "timing.pulse_start_ps must be positive"},
        {"bench.toml", "settle_ramp_ps = 10", "settle_ramp_ps = 0.001", "settle_ramp_ps = 0", "settle_ramp_ps = ",
         "0", "timing.settle_ramp_ps must be positive"},
    };
    for (const Limit& item : cases) expect_limit(item);
}

TEST(Config, LongerRampPushesTheOrder) {
    // a 20 ps ramp ends the data change at 150 ps, so the receiver pulse at 150 ps is out of order
    Files files;
    files.replace("bench.toml", "settle_ramp_ps = 10", "settle_ramp_ps = 20");
    expect_named(files.error(), files.place("bench.toml", "receiver_pulse_start_ps = ", "150"),
                 "timing.receiver_pulse_start_ps (150 ps) must come after timing.data_change_ps plus "
                 "timing.settle_ramp_ps (150 ps)");
}

// Driver kinds

TEST(Config, ReadsFallingFlopDriver) {
    Files files;
    files.replace("nets.toml", "class = \"clock\"", "class = \"data\"")
        .replace("nets.toml", "kind = \"gate\"", "kind = \"flop_fall\"\ndata = \"D\"")
        .replace("nets.toml", "ties = { ENA = 1, SE = 0 }", "ties = {}");
    const Driver& driver = files.load().nets.at(0).driver;
    EXPECT_EQ(driver.kind, "flop_fall");
    EXPECT_EQ(driver.data, "D");
    EXPECT_TRUE(driver.enable.empty());
}

TEST(Config, FallingFlopNeedsData) {
    Files files;
    files.replace("nets.toml", "kind = \"gate\"", "kind = \"flop_fall\"");
    expect_named(files.error(), files.place("nets.toml", "", "[net.driver]"), "missing key net[0].driver.data");
}

TEST(Config, ReadsLatchDriver) {
    Files files;
    files.replace("nets.toml", "kind = \"gate\"", "kind = \"latch\"\nenable = \"ENA\"");
    const Driver& driver = files.load().nets.at(0).driver;
    EXPECT_EQ(driver.kind, "latch");
    EXPECT_EQ(driver.enable, "ENA");
    EXPECT_TRUE(driver.data.empty());
    EXPECT_EQ(driver.ties.at("ENA"), 1);
}

TEST(Config, LatchNeedsEnable) {
    Files files;
    files.replace("nets.toml", "kind = \"gate\"", "kind = \"latch\"");
    expect_named(files.error(), files.place("nets.toml", "", "[net.driver]"), "missing key net[0].driver.enable");
}

TEST(Config, LatchEnableMustBeTied) {
    Files files;
    files.replace("nets.toml", "kind = \"gate\"", "kind = \"latch\"\nenable = \"TE\"");
    expect_named(files.error(), files.place("nets.toml", "enable = ", "\"TE\""),
                 "net[0].driver.enable TE must be held in ties at the level that makes the latch transparent");
}

TEST(Config, EnableAndDataBelongToTheirKinds) {
    // a gate has no enable and a latch no data, so either key is unknown there
    Files gate;
    gate.replace("nets.toml", "kind = \"gate\"", "kind = \"gate\"\nenable = \"ENA\"");
    expect_named(gate.error(), gate.place("nets.toml", "enable = ", "\"ENA\""), "unknown key net[0].driver.enable");

    Files latch;
    latch.replace("nets.toml", "kind = \"gate\"", "kind = \"latch\"\nenable = \"ENA\"\ndata = \"D\"");
    expect_named(latch.error(), latch.place("nets.toml", "data = ", "\"D\""), "unknown key net[0].driver.data");
}

// A pin named twice in one entry

TEST(Config, PinNamedTwiceIsNamed) {
    struct Case {
        const char* from;
        const char* to;
        const char* before;
        const char* value;
        const char* message;
    };
    const Case cases[] = {
        {"ties = { ENA = 1, SE = 0 }", "ties = { ENA = 1, SE = 0, CLK = 0 }", "ties = ", "{ ENA = 1, SE = 0, CLK",
         "net[0].driver.ties names pin CLK that the entry already drives or holds"},
        {"ties = { ENA = 1, SE = 0 }", "ties = { ENA = 1, SE = 0, GCLK = 1 }", "ties = ", "{ ENA = 1, SE = 0, GCLK",
         "net[0].driver.ties names pin GCLK that the entry already drives or holds"},
        {"ties = { D = 0 }", "ties = { D = 0, CLK = 1 }", "ties = ", "{ D = 0, CLK",
         "net[0].receiver[0].ties names pin CLK that the entry already drives or holds"},
        {"ties = { D = 0 }", "ties = { D = 0 }\npulse = { D = 0 }", "pulse = ", "{ D = 0 }",
         "net[0].receiver[0].pulse names pin D that the entry already drives or holds"},
        {"ties = { D = 0 }", "ties = { D = 0 }\npulse = { CLK = 0 }", "pulse = ", "{ CLK = 0 }",
         "net[0].receiver[0].pulse names pin CLK that the entry already drives or holds"},
    };
    for (const Case& item : cases) {
        Files files;
        files.replace("nets.toml", item.from, item.to);
        expect_named(files.error(), files.place("nets.toml", item.before, item.value), item.message);
    }

    // a flop's data pin on its clock or tied
    Files data;
    data.replace("nets.toml", "kind = \"gate\"", "kind = \"flop\"\ndata = \"CLK\"");
    expect_named(data.error(), data.place("nets.toml", "ties = ", "{ ENA"),
                 "net[0].driver.ties names pin CLK that the entry already drives or holds");
    Files tied;
    tied.replace("nets.toml", "kind = \"gate\"", "kind = \"flop_fall\"\ndata = \"SE\"");
    expect_named(tied.error(), tied.place("nets.toml", "ties = ", "{ ENA"),
                 "net[0].driver.ties names pin SE that the entry already drives or holds");
}

// Receivers

TEST(Config, ReadsReceiverPulse) {
    Files files;
    files.replace("nets.toml", "pin = \"CLK\"", "pin = \"D\"")
        .replace("nets.toml", "ties = { D = 0 }", "ties = {}\npulse = { CLK = 0, SETN = 1 }");
    const Receiver& receiver = files.load().nets.at(0).receivers.at(0);
    EXPECT_EQ(receiver.pin, "D");
    EXPECT_TRUE(receiver.ties.empty());
    EXPECT_EQ(receiver.pulses, (std::map<std::string, int>{{"CLK", 0}, {"SETN", 1}}));
}

TEST(Config, ReceiverPulseAndCountAreOptional) {
    Files files;
    files.replace("nets.toml", "count = 3\n", "");
    const Receiver& receiver = files.load().nets.at(0).receivers.at(0);
    EXPECT_EQ(receiver.count, 1);
    EXPECT_TRUE(receiver.pulses.empty());
    EXPECT_EQ(receiver.ties, (std::map<std::string, int>{{"D", 0}}));
}

TEST(Config, ReceiverPulseLevelLimits) {
    const Limit cases[] = {
        {"nets.toml", "ties = { D = 0 }", "ties = { D = 0 }\npulse = { SETN = 1 }",
         "ties = { D = 0 }\npulse = { SETN = 2 }", "pulse = { SETN = ", "2",
         "net[0].receiver[0].pulse.SETN must be 0 or 1"},
        {"nets.toml", "ties = { D = 0 }", "ties = { D = 0 }\npulse = { SETN = 0 }",
         "ties = { D = 0 }\npulse = { SETN = -1 }", "pulse = { SETN = ", "-1",
         "net[0].receiver[0].pulse.SETN must be 0 or 1"},
    };
    for (const Limit& item : cases) expect_limit(item);
    expect_wrong({"nets.toml", "ties = { D = 0 }", "ties = { D = 0 }\npulse = 0", "pulse = ", "0",
                  "net[0].receiver[0].pulse must be a table"});
}

// The check's sample of nets

const char* second_net = R"(
[[net]]
name = "rst_b"
class = "reset"
layer = "M2"
length_um = 30
segments = 2
[net.driver]
cell = "INVx2_ASAP7_75t_R"
kind = "gate"
input = "A"
output = "Y"
inverting = true
ties = {}
[[net.receiver]]
cell = "DFFASRHQNx1_ASAP7_75t_R"
pin = "RESETN"
ties = { D = 1, SETN = 1 }
pulse = { CLK = 0 }
)";

TEST(Config, SampleKeepsTheCheckNetsInTheirOrder) {
    Files files;
    files.append("nets.toml", second_net).replace("bench.toml", "nets = [\"clk_a\"]", "nets = [\"rst_b\", \"clk_a\"]");
    Config config = files.load();
    EXPECT_EQ(config.bench.check_nets, (std::vector<std::string>{"rst_b", "clk_a"}));
    Config sample = config.sample();
    ASSERT_EQ(sample.nets.size(), 2u);
    EXPECT_EQ(sample.nets[0].name, "rst_b");
    EXPECT_EQ(sample.nets[1].name, "clk_a");

    Files one;
    one.append("nets.toml", second_net);
    Config single = one.load().sample();
    ASSERT_EQ(single.nets.size(), 1u);
    EXPECT_EQ(single.nets[0].name, "clk_a");
    EXPECT_EQ(single.cells(),
              (std::vector<std::string>{"ICGx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"}));
    EXPECT_EQ(one.load().nets.size(), 2u);
}

TEST(Config, CheckNetsUnknownOrRepeatedAreNamed) {
    Files unknown;
    unknown.replace("bench.toml", "nets = [\"clk_a\"]", "nets = [\"clk_a\", \"nonet\"]");
    std::string message = unknown.error();
    std::string file = (unknown.root() / "config/bench.toml").string();
    EXPECT_TRUE(contains(message, file + ": check.nets names nonet")) << message;
    EXPECT_TRUE(contains(message, "which config/nets.toml does not configure")) << message;

    Files repeated;
    repeated.append("nets.toml", second_net)
        .replace("bench.toml", "nets = [\"clk_a\"]", "nets = [\"clk_a\", \"rst_b\", \"clk_a\"]");
    message = repeated.error();
    EXPECT_TRUE(contains(message, (repeated.root() / "config/bench.toml").string() + ": check.nets names clk_a twice"))
        << message;

    expect_wrong({"bench.toml", "nets = [\"clk_a\"]", "nets = []", "nets = ", "[]",
                  "check.nets must be a non-empty array of strings"});
    expect_wrong({"bench.toml", "nets = [\"clk_a\"]", "nets = [\"clk_a\", \"\"]", "nets = [\"clk_a\", ", "\"\"",
                  "check.nets[1] must be a non-empty string"});
}

TEST(Config, RepositorySampleHoldsOneNetPerClass) {
    Config sample = load(source_dir()).sample();
    std::vector<std::string> classes;
    for (const auto& net : sample.nets) classes.push_back(net.net_class);
    std::sort(classes.begin(), classes.end());
    EXPECT_EQ(classes, (std::vector<std::string>{"clock", "data", "reset"}));
}

// Kit-table comparison settings

TEST(Config, ReadsKitTables) {
    Files files;
    Config config = files.load();
    EXPECT_DOUBLE_EQ(config.bench.kit_tables_slew, 15 * ps);
    EXPECT_EQ(config.kit.liberty_tables, (std::vector<std::string>{"$FLOW_HOME/asap7/seq_R_{PROCESS}.lib",
                                                                   "$FLOW_HOME/asap7/invbuf_{PROCESS}.lib.gz"}));
}

TEST(Config, KitTablesSlewLimits) {
    expect_limit({"bench.toml", "slew_ps = 15", "slew_ps = 0.001", "slew_ps = 0", "slew_ps = ", "0",
                  "kit_tables.slew_ps must be positive"});
    expect_limit({"bench.toml", "slew_ps = 15", "slew_ps = 0.001", "slew_ps = -15", "slew_ps = ", "-15",
                  "kit_tables.slew_ps must be positive"});
}

TEST(Config, LibertyTablesItemWithoutKitIsNamed) {
    Files second;
    second.replace("kit.toml", "\"$FLOW_HOME/{kit}/invbuf_{PROCESS}.lib.gz\"",
                   "\"$FLOW_HOME/asap7/invbuf_{PROCESS}.lib.gz\"");
    expect_named(second.error(), second.place("kit.toml", "", "\"$FLOW_HOME/asap7/invbuf"),
                 "kit.liberty_tables[1] must reach the kit folder through {kit}");

    Files first;
    first.replace("kit.toml", "\"$FLOW_HOME/{kit}/seq_{flavour}_{PROCESS}.lib\"",
                  "\"$FLOW_HOME/asap7/seq_{flavour}_{PROCESS}.lib\"");
    expect_named(first.error(), first.place("kit.toml", "", "\"$FLOW_HOME/asap7/seq"),
                 "kit.liberty_tables[0] must reach the kit folder through {kit}");

    expect_wrong({"kit.toml", "\"$FLOW_HOME/{kit}/invbuf_{PROCESS}.lib.gz\"", "3", "seq_{flavour}_{PROCESS}.lib\", ", "3",
                  "kit.liberty_tables[1] must be a non-empty string"});
}

}  // namespace

TEST(Config, ReadsSweep) {
    Files files;
    Config config = files.load();
    const config::Sweep& sweep = config.bench.sweep;
    EXPECT_EQ(sweep.nets, std::vector<std::string>{"clk_a"});
    EXPECT_EQ(sweep.corners, std::vector<std::string>{"tt"});
    ASSERT_EQ(sweep.pair_slews.size(), 2u);
    EXPECT_NEAR(sweep.pair_slews[0], 30e-12, 1e-24);
    EXPECT_NEAR(sweep.pair_slews[1], 10e-12, 1e-24);
    EXPECT_EQ(sweep.pair_ratios, (std::vector<double>{0.6, 0.4}));
    EXPECT_NEAR(sweep.edge_step, 2e-12, 1e-24);
}

TEST(Config, SweepPairListsMatch) {
    Files count;
    count.replace("bench.toml", "pair_ratios = [0.6, 0.4]", "pair_ratios = [0.6]");
    std::string message = count.error();
    EXPECT_TRUE(contains(message, "sweep.pair_ratios must have one ratio for each of the 2 entries")) << message;
}

TEST(Config, SweepNetAndCornerAreConfigured) {
    Files net;
    net.replace("bench.toml", "nets = ['clk_a']", "nets = ['clk_a', 'nonet']");
    std::string message = net.error();
    EXPECT_TRUE(contains(message, "sweep.nets names nonet, which config/nets.toml does not configure")) << message;

    Files corner;
    corner.replace("bench.toml", "corners = [\"tt\"]", "corners = [\"tt\", \"nocorner\"]");
    message = corner.error();
    EXPECT_TRUE(contains(message, "no corner named nocorner")) << message;

    Files reduced;
    reduced.replace("bench.toml", "nets = [ \"clk_a\" ]", "nets = [ \"clk_a\", \"nonet\" ]");
    message = reduced.error();
    EXPECT_TRUE(contains(message, "sweep.reduced.nets names nonet, which config/nets.toml does not configure")) << message;

    Files step;
    step.replace("bench.toml", "edge_step_ps = 2", "edge_step_ps = 0");
    message = step.error();
    EXPECT_TRUE(contains(message, "sweep.edge_step_ps")) << message;
}
