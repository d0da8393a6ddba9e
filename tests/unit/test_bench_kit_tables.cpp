#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <memory>
#include <regex>
#include <sstream>

#include "ngspice_support.h"
#include "bench/bench.h"
#include "bench/kit_tables.h"
#include "error.h"
#include "files.h"
#include "kit/context.h"
#include "kit/wire.h"
#include "spice/spice.h"
#include "text.h"

using namespace kaptra;
using namespace kaptra::bench;
using namespace kaptra::testing;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double vdd = 0.7;

// Made-up arcs

DriverArc made_up_arc(const config::Net& net, double delay, double table_delay, double transition,
                      double table_transition) {
    DriverArc arc;
    arc.net = &net;
    arc.edge = Edge::rise;
    arc.input_edge = Edge::rise;
    arc.slew = 20 * ps;
    arc.line_cap = 3 * fF;
    arc.pin_cap = 0.5 * fF;
    arc.simulated.delay = delay;
    arc.simulated.transition = transition;
    arc.table_delay.value = table_delay;
    arc.table_transition.value = table_transition;
    return arc;
}

// Errors +0.1 and -0.3, +0.05 and +0.2, -0.15 and +0.35
std::vector<DriverArc> three_arcs(const config::Net& net) {
    return {made_up_arc(net, 11 * ps, 10 * ps, 7 * ps, 10 * ps), made_up_arc(net, 10.5 * ps, 10 * ps, 12 * ps, 10 * ps),
            made_up_arc(net, 8.5 * ps, 10 * ps, 13.5 * ps, 10 * ps)};
}

// Kit tables at tt

struct RealKit {
    config::Config config;
    std::vector<kit::LibertyTables> tables;
    kit::Context context;
};

const RealKit& real_kit() {
    static const RealKit* kit = [] {
        auto* loaded = new RealKit;
        loaded->config = config::load(source_dir());
        loaded->context.corner = loaded->config.kit.corner("tt");
        loaded->context.wire = kit::read_wire(loaded->config.kit);
        loaded->tables = read_kit_tables(loaded->config, loaded->context.corner);
        return loaded;
    }();
    return *kit;
}

const DriverArc& arc_of(const std::vector<DriverArc>& arcs, const std::string& net, Edge edge) {
    for (const auto& arc : arcs)
        if (arc.net->name == net && arc.edge == edge) return arc;
    throw std::logic_error("no arc of " + net);
}

// Lumped-load decks over hand-made cells

DeckContext lumped_context() {
    kit::Context kit;
    kit.corner = config::Corner{"tt", "TT", vdd, 25};
    kit.setup = ".include models.pm\n.temp 25\n.include cells.sp";
    kit.cells["DFFLQNx2_ASAP7_75t_R"] = kit::Subcircuit{"DFFLQNx2_ASAP7_75t_R", {"VSS", "VDD", "CLK", "D", "QN"}};
    kit.cells["INVx2_ASAP7_75t_R"] = kit::Subcircuit{"INVx2_ASAP7_75t_R", {"VSS", "VDD", "A", "Y"}};
    kit.thresholds = seq_rvt_thresholds();
    return lumped_load_context(real_kit().config, kit);
}

Case lumped_case(const DeckContext& context, Edge edge) {
    return Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.5, context.timing.edge_start + context.timing.quiet_after);
}

// Made-up lumped-load waveforms on a 0.5 ps grid

using Signal = std::function<double(double)>;

double ramp(double t, double start, double length) { return std::clamp((t - start) / length, 0.0, 1.0) * vdd; }

// Settling pulse from 10 ps to 120 ps, then the edge from 300 ps over 25 ps, as the lumped deck drives it
Signal gate_input(Edge edge) {
    return [edge](double t) {
        double level = t < 110 * ps ? ramp(t, 10 * ps, 10 * ps) : vdd - ramp(t, 110 * ps, 10 * ps);
        level += ramp(t, 300 * ps, 25 * ps);
        return edge == Edge::rise ? level : vdd - level;
    };
}

// Output that follows the settling pulse, then makes its edge from 330 ps over 20 ps, with the level
// before the edge shifted by start_offset and the level after 500 ps moved to final_level
Signal gate_output(Edge edge, double start_offset = 0, double final_level = -1) {
    return [=](double t) {
        double level = t < 120 * ps ? ramp(t, 20 * ps, 10 * ps) : vdd - ramp(t, 120 * ps, 10 * ps);
        if (t > 200 * ps && t < 330 * ps) level = start_offset;
        level += ramp(t, 330 * ps, 20 * ps);
        double rising = std::min(level, vdd);
        double value = edge == Edge::rise ? rising : vdd - rising;
        if (final_level >= 0 && t >= 500 * ps)
            value += (final_level - value) * std::min((t - 500 * ps) / (20 * ps), 1.0);
        return value;
    };
}

spice::Waveform lumped_wave(const Signal& input, const Signal& output) {
    spice::Waveform wave;
    wave.names = {"v(vin)", "v(vdata)", "v(out)"};
    wave.columns.resize(3);
    for (int step = 0; step <= 1200; ++step) {
        double t = step * 0.5 * ps;
        wave.time.push_back(t);
        wave.columns[0].push_back(input(t));
        wave.columns[1].push_back(0);
        wave.columns[2].push_back(output(t));
    }
    return wave;
}

// Settling interval ends at 260 ps, the edge starts at 300 ps
DeckContext made_up_context() {
    DeckContext context;
    context.kit.corner = config::Corner{"tt", "TT", vdd, 25};
    context.kit.thresholds = seq_rvt_thresholds();
    context.timing.settle_ramp = 10 * ps;
    context.timing.receiver_pulse_start = 200 * ps;
    context.timing.receiver_pulse_end = 250 * ps;
    context.timing.edge_start = 300 * ps;
    return context;
}

Case made_up_case(Edge edge) { return Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.5, 600 * ps); }

// ngspice in a folder of its own, with the runner's .spiceinit

struct Simulation {
    fs::path folder;
    std::unique_ptr<spice::Runner> runner;
    DeckContext context;
    std::vector<config::Net> nets;
    std::vector<DriverArc> arcs;
};

Simulation& simulation() {
    static Simulation* state = [] {
        auto* created = new Simulation;
        char pattern[] = "/tmp/kaptra-kit-tables-XXXXXX";
        created->folder = mkdtemp(pattern);
        const config::Config& config = real_kit().config;
        spice::RunnerOptions options = runner_options(config, created->folder / "runs", created->folder / "cache");
        options.progress = false;
        created->runner = std::make_unique<spice::Runner>(options);
        created->context = lumped_load_context(config, kit::own_context(config, "tt", created->folder / "kit"));
        created->nets = {config.net("q_dffl"), config.net("rst_asr")};
        created->arcs =
            driver_arcs(created->nets, real_kit().tables, created->context.kit, config.bench.kit_tables_slew);
        std::atexit([] {
            std::error_code ignored;
            fs::remove_all(simulation().folder, ignored);
        });
        return created;
    }();
    return *state;
}

std::string run_ngspice(const std::string& name, const std::string& deck) {
    return kaptra::testing::run_ngspice_in(simulation().folder / name, simulation().runner->spiceinit_text(), deck);
}



}  // namespace

// Median error

TEST(BenchKitTables, MedianOfOneArcIsTheMeanOfItsTwoErrors) {
    config::Net net = made_up_clock_net(2);
    EXPECT_NEAR(median_error({made_up_arc(net, 11 * ps, 10 * ps, 7 * ps, 10 * ps)}), 0.2, 1e-12);
}

TEST(BenchKitTables, MedianOverTwoAndThreeArcs) {
    config::Net net = made_up_clock_net(2);
    std::vector<DriverArc> arcs = three_arcs(net);

    // 0.05 0.1 0.2 0.3: the mean of 0.1 and 0.2
    EXPECT_NEAR(median_error({arcs[0], arcs[1]}), 0.15, 1e-12);

    // 0.05 0.1 0.15 0.2 0.3 0.35: the mean of 0.15 and 0.2
    EXPECT_NEAR(median_error(arcs), 0.175, 1e-12);
}

TEST(BenchKitTables, MedianDoesNotDependOnArcOrder) {
    config::Net net = made_up_clock_net(2);
    std::vector<DriverArc> arcs = three_arcs(net);
    std::vector<DriverArc> reversed(arcs.rbegin(), arcs.rend());
    std::vector<DriverArc> rotated{arcs[1], arcs[2], arcs[0]};
    EXPECT_EQ(median_error(arcs), median_error(reversed));
    EXPECT_EQ(median_error(arcs), median_error(rotated));
    EXPECT_EQ(median_error({arcs[0], arcs[1]}), median_error({arcs[1], arcs[0]}));
}

TEST(BenchKitTables, NegativeErrorCountsByItsSize) {
    config::Net net = made_up_clock_net(2);

    // -0.4 and +0.1: a signed median would be -0.15
    EXPECT_NEAR(median_error({made_up_arc(net, 6 * ps, 10 * ps, 11 * ps, 10 * ps)}), 0.25, 1e-12);

    // the transition side alike: +0.1 and -0.4
    EXPECT_NEAR(median_error({made_up_arc(net, 11 * ps, 10 * ps, 6 * ps, 10 * ps)}), 0.25, 1e-12);
}

TEST(BenchKitTables, MedianOfNoArcIsError) {
    std::string message = error_of([] { median_error({}); });
    EXPECT_TRUE(contains(message, "kit-table comparison: no driver arc to take a median over")) << message;
}

TEST(BenchKitTables, TableValueNotPositiveNamesTheArc) {
    config::Net net = made_up_clock_net(2);
    std::vector<DriverArc> arcs = three_arcs(net);
    arcs[1].table_delay.value = 0;
    std::string message = error_of([&] { median_error(arcs); });
    EXPECT_TRUE(contains(message, "clk_test ICGx2_ASAP7_75t_R CLK rise to GCLK rise delay: the kit's table gives 0, "
                                  "not a positive value"))
        << message;

    arcs = three_arcs(net);
    arcs[2].table_transition.value = -1 * ps;
    message = error_of([&] { median_error(arcs); });
    EXPECT_TRUE(contains(message, "clk_test ICGx2_ASAP7_75t_R CLK rise to GCLK rise transition: the kit's table gives "
                                  "-1e-12"))
        << message;
}

TEST(BenchKitTables, PassesUpToTheLimit) {
    EXPECT_EQ(kit_median_limit, 0.25);
    KitTableResult result;
    result.median = 0.25;
    EXPECT_TRUE(result.passed());
    result.median = 0.2501;
    EXPECT_FALSE(result.passed());
}

// Arcs and loads from the kit's own tables at tt

TEST(BenchKitTables, FallingFlopArcIsClockFallToOutputRise) {
    const RealKit& kit = real_kit();
    std::vector<config::Net> nets{kit.config.net("q_dffl")};
    std::vector<DriverArc> arcs = driver_arcs(nets, kit.tables, kit.context, 20 * ps);
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arc_of(arcs, "q_dffl", Edge::rise).name(), "q_dffl DFFLQNx2_ASAP7_75t_R CLK fall to QN rise");
    EXPECT_EQ(arc_of(arcs, "q_dffl", Edge::fall).name(), "q_dffl DFFLQNx2_ASAP7_75t_R CLK fall to QN fall");
    for (const DriverArc& arc : arcs) {
        EXPECT_TRUE(contains(arc.table_source, "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib:")) << arc.table_source;
        EXPECT_GT(arc.table_delay.value, 0) << arc.name();
        EXPECT_GT(arc.table_transition.value, 0) << arc.name();
        EXPECT_EQ(arc.slew, 20 * ps);
    }
}

TEST(BenchKitTables, ArcOfEveryConfiguredNet) {
    const RealKit& kit = real_kit();
    std::vector<DriverArc> arcs =
        driver_arcs(kit.config.nets, kit.tables, kit.context, kit.config.bench.kit_tables_slew);
    ASSERT_EQ(arcs.size(), 2 * kit.config.nets.size());
    EXPECT_EQ(arc_of(arcs, "rst_asr", Edge::rise).name(), "rst_asr INVx2_ASAP7_75t_R A fall to Y rise");
    EXPECT_TRUE(contains(arc_of(arcs, "rst_asr", Edge::rise).table_source,
                         "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"));
    EXPECT_EQ(arc_of(arcs, "q_dhl", Edge::fall).name(), "q_dhl DHLx1_ASAP7_75t_R D fall to Q fall");
    EXPECT_EQ(arc_of(arcs, "q_dffh", Edge::fall).name(), "q_dffh DFFHQNx1_ASAP7_75t_R CLK rise to QN fall");
    EXPECT_EQ(arc_of(arcs, "clk_icg", Edge::fall).name(), "clk_icg ICGx2_ASAP7_75t_R CLK fall to GCLK fall");
}

TEST(BenchKitTables, PinCapacitanceCountsEveryReceiverCopy) {
    // rise_capacitance 0.474467 and fall_capacitance 0.474736 (ff) of pin CLK of DFFHQNx1_ASAP7_75t_R in
    // $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib; clk_icg drives four copies
    const RealKit& kit = real_kit();
    std::vector<config::Net> nets{kit.config.net("clk_icg")};
    std::vector<DriverArc> arcs = driver_arcs(nets, kit.tables, kit.context, 20 * ps);
    const DriverArc& rise = arc_of(arcs, "clk_icg", Edge::rise);
    const DriverArc& fall = arc_of(arcs, "clk_icg", Edge::fall);
    EXPECT_NEAR(rise.pin_cap, 4 * 0.474467 * fF, 1e-9 * fF);
    EXPECT_NEAR(fall.pin_cap, 4 * 0.474736 * fF, 1e-9 * fF);

    double line = kit.context.wire.layers.at("M2").capacitance_f_per_um * 40;
    EXPECT_NEAR(rise.line_cap, line, 1e-9 * fF);
    EXPECT_NEAR(rise.load(), line + 4 * 0.474467 * fF, 1e-9 * fF);
}

TEST(BenchKitTables, FlopOnTheWrongClockEdgeHasNoArc) {
    const RealKit& kit = real_kit();
    config::Net net = kit.config.net("q_dffl");
    net.driver.kind = "flop";
    std::vector<config::Net> nets{net};
    std::string message = error_of([&] { driver_arcs(nets, kit.tables, kit.context, 20 * ps); });
    EXPECT_TRUE(contains(message, "DFFLQNx2_ASAP7_75t_R has no delay arc from CLK rise to QN rise")) << message;
    EXPECT_TRUE(contains(message, "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")) << message;
}

TEST(BenchKitTables, GateOfTheWrongSenseHasNoArc) {
    const RealKit& kit = real_kit();
    config::Net net = kit.config.net("rst_asr");
    net.driver.inverting = false;
    std::vector<config::Net> nets{net};
    std::string message = error_of([&] { driver_arcs(nets, kit.tables, kit.context, 20 * ps); });
    EXPECT_TRUE(contains(message, "INVx2_ASAP7_75t_R has no delay arc from A rise to Y rise")) << message;
}

TEST(BenchKitTables, CellInNoLibertyFileIsNamed) {
    const RealKit& kit = real_kit();
    config::Net net = kit.config.net("rst_asr");
    net.driver.cell = "INVnokitx2_ASAP7_75t_R";
    std::vector<config::Net> nets{net};
    std::string message = error_of([&] { driver_arcs(nets, kit.tables, kit.context, 20 * ps); });
    EXPECT_TRUE(contains(message, "net rst_asr driver: cell INVnokitx2_ASAP7_75t_R is in none of the Liberty files"))
        << message;

    net = kit.config.net("rst_asr");
    net.receivers[0].cell = "DFFnokitx1_ASAP7_75t_R";
    nets = {net};
    message = error_of([&] { driver_arcs(nets, kit.tables, kit.context, 20 * ps); });
    EXPECT_TRUE(contains(message, "net rst_asr receiver: cell DFFnokitx1_ASAP7_75t_R")) << message;
}

// Lumped-load deck

TEST(BenchKitTables, LumpedDeckCarriesTheLoadAndStartLevel) {
    DeckContext context = lumped_context();
    const config::Net& net = real_kit().config.net("q_dffl");
    for (Edge edge : {Edge::rise, Edge::fall}) {
        Case item = lumped_case(context, edge);
        std::string deck = write_lumped_deck(context, net, item, 3.21 * fF);
        std::string where = spice::edge_name(edge);

        auto load = lines_starting(deck, "cload ");
        ASSERT_EQ(load.size(), 1u) << where;
        EXPECT_EQ(load[0].rfind("cload out 0 ", 0), 0u) << load[0];
        EXPECT_NEAR(std::stod(load[0].substr(12)), 3.21 * fF, 1e-9 * fF) << load[0];

        EXPECT_EQ(lines_starting(deck, ".ic "), (std::vector<std::string>{edge == Edge::rise ? ".ic v(out)=0"
                                                                                            : ".ic v(out)=0.7"}));
        EXPECT_EQ(lines_starting(deck, "xdriver"),
                  (std::vector<std::string>{"xdriver 0 vdd vin vdata out DFFLQNx2_ASAP7_75t_R"}));
        DriverStimulus stimulus = driver_stimulus(context, net, item);
        EXPECT_EQ(lines_starting(deck, "vvictim_in"),
                  (std::vector<std::string>{"vvictim_in vin 0 pwl(" + stimulus.input + ")"}));
        EXPECT_EQ(lines_starting(deck, "vvictim_data"),
                  (std::vector<std::string>{"vvictim_data vdata 0 pwl(" + stimulus.data + ")"}));
    }

    // the inverter's output starts at the victim's start level too
    std::string deck =
        write_lumped_deck(context, real_kit().config.net("rst_asr"), lumped_case(context, Edge::fall), 2 * fF);
    EXPECT_EQ(lines_starting(deck, ".ic "), (std::vector<std::string>{".ic v(out)=0.7"}));
    EXPECT_EQ(lines_starting(deck, "xdriver"), (std::vector<std::string>{"xdriver 0 vdd vin out INVx2_ASAP7_75t_R"}));
}

TEST(BenchKitTables, LumpedDeckEveryPlaceholderFilled) {
    DeckContext context = lumped_context();
    const config::Net& net = real_kit().config.net("q_dffl");
    std::string deck = write_lumped_deck(context, net, lumped_case(context, Edge::rise), 3.21 * fF);
    EXPECT_FALSE(contains(deck, "{{")) << deck;
    EXPECT_FALSE(contains(deck, "}}")) << deck;
    EXPECT_EQ(deck.rfind("* kaptra lumped load q_dffl: lumped rise slew=20ps load=3.21fF corner=tt\n", 0), 0u) << deck;
    EXPECT_TRUE(contains(deck, "\n.include models.pm\n.temp 25\n.include cells.sp\n"));
    EXPECT_TRUE(contains(deck, "\nvsupply vdd 0 0.7\n"));
    std::string stop = text::number(lumped_case(context, Edge::rise).tstop);
    EXPECT_TRUE(contains(deck, "\n.tran 1e-12 " + stop + " 0 1e-12 uic\n")) << stop;
    EXPECT_TRUE(contains(deck, "\nwrdata wave.txt v(vin) v(vdata) v(out)\n"));
    for (const std::string& line : lines_starting(deck, "x"))
        EXPECT_FALSE(contains(text::lower(line), "m=")) << line;
}

TEST(BenchKitTables, LumpedDeckRefusesOtherCases) {
    DeckContext context = lumped_context();
    const config::Net& net = real_kit().config.net("q_dffl");
    double stop = context.timing.edge_start + context.timing.quiet_after;
    const Case others[] = {Case::coupled(Edge::rise, Phase::anti_phase, 20 * ps, 0.5, 0, stop),
                           Case::grounded(Edge::fall, 20 * ps, 0.5, 1, stop),
                           Case::glitch(false, true, 20 * ps, 0.5, 0, stop)};
    for (const Case& item : others) {
        std::string message = error_of([&] { write_lumped_deck(context, net, item, 3 * fF); });
        EXPECT_TRUE(contains(message, "q_dffl " + item.label() + ": a lumped-load deck takes a quiet case")) << message;
    }
}

TEST(BenchKitTables, LumpedDeckRefusesLoadNotPositive) {
    DeckContext context = lumped_context();
    const config::Net& net = real_kit().config.net("q_dffl");
    Case item = lumped_case(context, Edge::rise);
    for (double load : {0.0, -1 * fF}) {
        std::string message = error_of([&] { write_lumped_deck(context, net, item, load); });
        EXPECT_TRUE(contains(message, "q_dffl " + item.label() + ": lumped load " + text::number(load) +
                                          " F is not positive"))
            << message;
    }
    EXPECT_FALSE(write_lumped_deck(context, net, item, 1e-21).empty());
}

TEST(BenchKitTables, LumpedDeckRefusesStopBeforeTheEdge) {
    DeckContext context = lumped_context();
    Case item = lumped_case(context, Edge::rise);
    item.tstop = context.timing.edge_start;
    std::string message = error_of([&] { write_lumped_deck(context, real_kit().config.net("q_dffl"), item, 3 * fF); });
    EXPECT_TRUE(contains(message, "stop time is before the edge")) << message;
}

// Printed lines

TEST(BenchKitTables, PrintedErrorFollowsFromPrintedNumbers) {
    config::Net net = made_up_clock_net(2);
    KitTableResult result;
    result.corner = "tt";
    result.arcs = {made_up_arc(net, 23.4 * ps, 20.5 * ps, 12.3 * ps, 15 * ps)};
    result.median = median_error(result.arcs);
    std::string lines = kit_table_lines(result);
    auto arcs = lines_starting(lines, "kit tables tt: clk_test ");
    ASSERT_EQ(arcs.size(), 1u) << lines;
    EXPECT_TRUE(contains(arcs[0], "clk_test ICGx2_ASAP7_75t_R CLK rise to GCLK rise, load 3.50 fF: ")) << arcs[0];

    std::regex pattern(R"(delay ([-0-9.]+) ps against ([-0-9.]+) ps \(([-0-9.]+)%\), transition ([-0-9.]+) ps )"
                       R"(against ([-0-9.]+) ps \(([-0-9.]+)%\)$)");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(arcs[0], match, pattern)) << arcs[0];
    double delay = std::stod(match[1]), table_delay = std::stod(match[2]), delay_error = std::stod(match[3]);
    double transition = std::stod(match[4]), table_transition = std::stod(match[5]);
    double transition_error = std::stod(match[6]);

    // the printed inputs carry every digit here, so only the printed error's own rounding is left
    EXPECT_NEAR(delay_error, 100 * (delay - table_delay) / table_delay, 0.05) << arcs[0];
    EXPECT_NEAR(transition_error, 100 * (transition - table_transition) / table_transition, 0.05) << arcs[0];
    EXPECT_GT(delay_error, 0);
    EXPECT_LT(transition_error, 0);

    // the median of the two printed errors, each rounded to 0.05 and the median once more
    std::regex median(R"(median error ([0-9.]+)% over 1 driver arcs, limit 25%$)");
    auto median_lines = lines_starting(lines, "kit tables tt: median error ");
    ASSERT_EQ(median_lines.size(), 1u) << lines;
    ASSERT_TRUE(std::regex_search(median_lines[0], match, median)) << median_lines[0];
    EXPECT_NEAR(std::stod(match[1]), 0.5 * (std::fabs(delay_error) + std::fabs(transition_error)), 0.1);
    EXPECT_FALSE(contains(lines, "ngspice runs")) << lines;
    EXPECT_FALSE(contains(lines, "extrapolated")) << lines;
}

// The CI log picks this line up by its "kit tables CORNER: N ngspice runs" start
TEST(BenchKitTables, EndLineNamesTheFileAndEveryCount) {
    KitTableResult result;
    result.corner = "tt";
    result.counts.runs = 2;
    result.counts.cached = 14;
    result.counts.repeated = 3;
    result.seconds = 41.4;
    EXPECT_EQ(kit_table_end_line(result, "build/results/tt/kit-tables.txt"),
              "kit tables tt: 2 ngspice runs, 14 from cache entries of earlier runs, 3 repeats within this run, 41 s; "
              "wrote build/results/tt/kit-tables.txt\n");
}

TEST(BenchKitTables, PrintedLinesFlagExtrapolationAndAMiss) {
    config::Net net = made_up_clock_net(2);
    KitTableResult result;
    result.corner = "ss";
    result.arcs = {made_up_arc(net, 30 * ps, 20 * ps, 12 * ps, 15 * ps)};
    result.arcs[0].table_transition.extrapolated = true;
    result.median = median_error(result.arcs);
    std::string lines = kit_table_lines(result);
    EXPECT_TRUE(contains(lines, "(-20.0%), extrapolated past the table's index\n")) << lines;
    EXPECT_TRUE(contains(lines, "kit tables ss: median error 35.0% over 1 driver arcs, limit 25%, MISSED\n")) << lines;
}

// Lumped-load measurement on made-up waveforms

TEST(BenchKitTables, DriverTimingOfBothEdges) {
    config::Net net = made_up_clock_net(2);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        DriverTiming timing = measure_driver(lumped_wave(gate_input(edge), gate_output(edge)), made_up_context(),
                                             net, made_up_case(edge));
        EXPECT_NEAR(timing.delay, 340 * ps - 312.5 * ps, 1e-3 * ps) << spice::edge_name(edge);
        EXPECT_NEAR(timing.transition, 16 * ps, 1e-3 * ps) << spice::edge_name(edge);
    }
}

TEST(BenchKitTables, DriverOutputNeverCrossingIsError) {
    config::Net net = made_up_clock_net(2);
    Signal stuck = [](double t) { return t < 120 * ps ? gate_output(Edge::rise)(t) : 0.0; };
    std::string message = error_of([&] {
        measure_driver(lumped_wave(gate_input(Edge::rise), stuck), made_up_context(), net, made_up_case(Edge::rise));
    });
    EXPECT_TRUE(contains(message, "clk_test lumped rise slew=20ps at tt")) << message;
    EXPECT_TRUE(contains(message, "v(out)")) << message;
    EXPECT_TRUE(contains(message, "0 times")) << message;
}

TEST(BenchKitTables, DriverOutputCrossingTwiceIsError) {
    config::Net net = made_up_clock_net(2);
    Signal twice = [](double t) {
        if (t < 380 * ps) return gate_output(Edge::rise)(t);
        if (t < 390 * ps) return vdd - 0.5 * (t - 380 * ps) / (10 * ps);
        return std::min(0.2 + 0.5 * (t - 390 * ps) / (20 * ps), vdd);
    };
    std::string message = error_of([&] {
        measure_driver(lumped_wave(gate_input(Edge::rise), twice), made_up_context(), net, made_up_case(Edge::rise));
    });
    EXPECT_TRUE(contains(message, "clk_test lumped rise")) << message;
    EXPECT_TRUE(contains(message, "v(out)")) << message;
    EXPECT_TRUE(contains(message, "2 times")) << message;
}

TEST(BenchKitTables, DriverOutputStartLevelLimits) {
    config::Net net = made_up_clock_net(2);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        DriverTiming timing = measure_driver(lumped_wave(gate_input(edge), gate_output(edge, 0.099 * vdd)),
                                             made_up_context(), net, made_up_case(edge));
        EXPECT_NEAR(timing.delay, 340 * ps - 312.5 * ps, 1e-3 * ps) << spice::edge_name(edge);

        std::string message = error_of([&] {
            measure_driver(lumped_wave(gate_input(edge), gate_output(edge, 0.101 * vdd)), made_up_context(), net,
                           made_up_case(edge));
        });
        EXPECT_TRUE(contains(message, std::string("clk_test lumped ") + spice::edge_name(edge))) << message;
        EXPECT_TRUE(contains(message, "before the edge, not at its start level")) << message;
    }
}

TEST(BenchKitTables, DriverOutputSettledLimits) {
    config::Net net = made_up_clock_net(2);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        double sign = edge == Edge::rise ? 1 : -1;
        double final_level = edge == Edge::rise ? 0.9 * vdd : 0.1 * vdd;
        Signal inside = gate_output(edge, 0, final_level + sign * 0.001 * vdd);
        DriverTiming timing =
            measure_driver(lumped_wave(gate_input(edge), inside), made_up_context(), net, made_up_case(edge));
        EXPECT_NEAR(timing.delay, 340 * ps - 312.5 * ps, 1e-3 * ps) << spice::edge_name(edge);

        std::string message = error_of([&] {
            measure_driver(lumped_wave(gate_input(edge), gate_output(edge, 0, final_level - sign * 0.001 * vdd)),
                           made_up_context(), net, made_up_case(edge));
        });
        EXPECT_TRUE(contains(message, std::string("clk_test lumped ") + spice::edge_name(edge))) << message;
        EXPECT_TRUE(contains(message, "at the end of the run, not settled")) << message;
    }
}

TEST(BenchKitTables, DriverOutputColumnMissingIsError) {
    config::Net net = made_up_clock_net(2);
    spice::Waveform wave = lumped_wave(gate_input(Edge::rise), gate_output(Edge::rise));
    wave.names[2] = "v(elsewhere)";
    std::string message = error_of([&] { measure_driver(wave, made_up_context(), net, made_up_case(Edge::rise)); });
    EXPECT_TRUE(contains(message, "clk_test lumped rise slew=20ps at tt: waveform has no column v(out)")) << message;
}

// Second check of the lumped-load measurement against ngspice's own .meas

TEST(BenchKitTables, DriverTimingMatchesNgspiceMeas) {
    Simulation& state = simulation();
    const DeckContext& context = state.context;
    const kit::LibertyHeader& header = context.kit.thresholds;
    double supply = context.kit.corner.vdd;
    std::string input_from = spice_number(context.timing.edge_start - context.timing.settle_ramp);
    std::string output_from = spice_number(context.timing.settled());

    std::vector<DriverArc> arcs = state.arcs;
    run_driver_arcs(arcs, context, *state.runner, false);
    ASSERT_EQ(arcs.size(), 4u);

    for (size_t i = 0; i < arcs.size(); ++i) {
        const DriverArc& arc = arcs[i];
        Edge edge = arc.edge, input_edge = arc.input_edge;
        Case item = Case::quiet(edge, Phase::anti_phase, arc.slew, 0.5,
                                context.timing.edge_start + context.timing.quiet_after);
        std::string deck = write_lumped_deck(context, *arc.net, item, arc.load());
        std::string edge_name = spice::edge_name(edge);
        std::string at_output = " td=" + output_from;
        std::string meas =
            ".meas tran delay trig v(vin) val=" + spice_number(header.input_threshold(input_edge) * supply) + " " +
            spice::edge_name(input_edge) + "=1 td=" + input_from + " targ v(out) val=" +
            spice_number(header.output_threshold(edge) * supply) + " " + edge_name + "=1" + at_output + "\n" +
            ".meas tran transition trig v(out) val=" +
            spice_number((edge == Edge::rise ? header.slew_lower(edge) : header.slew_upper(edge)) * supply) + " " +
            edge_name + "=last" + at_output + " targ v(out) val=" +
            spice_number((edge == Edge::rise ? header.slew_upper(edge) : header.slew_lower(edge)) * supply) + " " +
            edge_name + "=last" + at_output + "\n";
        size_t control = deck.find(".control");
        ASSERT_NE(control, std::string::npos);
        std::string name = arc.net->name + "_" + edge_name;
        std::string log = run_ngspice(name, deck.substr(0, control) + meas + deck.substr(control));

        spice::Waveform wave =
            spice::parse_wrdata(files::read(state.folder / name / "wave.txt", "waveform"), name + " wave.txt");
        DriverTiming timing = measure_driver(wave, context, *arc.net, item);
        double delay = meas_value(log, "delay"), transition = meas_value(log, "transition");
        std::cout << arc.name() << ", load " << arc.load() / fF << " fF: delay " << timing.delay / ps
                  << " ps against .meas " << delay / ps << " ps, transition " << timing.transition / ps
                  << " ps against .meas " << transition / ps << " ps\n";
        EXPECT_NEAR(timing.delay, delay, 0.1 * ps) << arc.name();
        EXPECT_NEAR(timing.transition * header.slew_derate, transition, 0.1 * ps) << arc.name();

        // the pool's run of the same arc lands in its own record
        EXPECT_NEAR(arc.simulated.delay, delay, 0.1 * ps) << arc.name();
        EXPECT_NEAR(arc.simulated.transition * header.slew_derate, transition, 0.1 * ps) << arc.name();
    }

    // the two edges of each driver differ by far more than the tolerance, so a swapped edge is caught
    for (const char* net : {"q_dffl", "rst_asr"}) {
        const DriverArc& rise = arc_of(arcs, net, Edge::rise);
        const DriverArc& fall = arc_of(arcs, net, Edge::fall);
        EXPECT_GT(std::fabs(rise.simulated.delay - fall.simulated.delay), 1 * ps) << net;
        EXPECT_GT(rise.simulated.delay, 0) << net;
        EXPECT_GT(fall.simulated.delay, 0) << net;
    }
}
