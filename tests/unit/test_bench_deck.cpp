#include "support.h"
#include "bench/arc.h"
#include "bench/deck.h"
#include "bench/case.h"
#include "bench/figures.h"
#include "config/config.h"

#include "error.h"

#include <gtest/gtest.h>

#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace {

using namespace kaptra::testing;

using namespace kaptra;
using namespace kaptra::bench;
namespace fs = std::filesystem;

constexpr double ps = 1e-12;





std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    return lines;
}

std::vector<std::string> words_of(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream stream(line);
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

// Context and cases

const config::Config& repository_config() {
    // 16 segments, not the configured count, so that end, middle and interior nodes all differ
    static const config::Config config = [] {
        config::Config loaded = config::load(source_dir());
        for (auto& net : loaded.nets) net.segments = 16;
        return loaded;
    }();
    return config;
}

DeckContext make_context() {
    const config::Config& config = repository_config();
    DeckContext context;
    context.kit = hand_made_kit(config);
    context.timing = config.bench.timing;
    context.aggressor = config.aggressor;
    context.deck_template = read_all(source_dir() / "decks/coupled_net.sp");
    return context;
}

const config::Net& clock_net() { return repository_config().net("clk_icg"); }
const config::Net& flop_net() { return repository_config().net("q_dffh"); }

// clk_icg with an inverter as its driver
config::Net inverter_net() {
    config::Net net = clock_net();
    net.name = "inv_line";
    net.driver.cell = "INVx2_ASAP7_75t_R";
    net.driver.input = "A";
    net.driver.output = "Y";
    net.driver.inverting = true;
    net.driver.ties.clear();
    return net;
}

Case coupled(Edge edge, Phase phase, double skew, double ratio = 0.7) {
    Case item;
    item.kind = CaseKind::coupled;
    item.edge = edge;
    item.phase = phase;
    item.slew = 20 * ps;
    item.ratio = ratio;
    item.skew = skew;
    item.tstop = 1e-9;
    return item;
}

Case grounded(Edge edge, double ratio, double k) {
    Case item;
    item.kind = CaseKind::grounded;
    item.edge = edge;
    item.slew = 20 * ps;
    item.ratio = ratio;
    item.k = k;
    item.tstop = 1e-9;
    return item;
}

// Deck text readers

std::vector<std::pair<double, double>> pwl_of(const std::string& deck, const std::string& source) {
    for (const std::string& line : lines_of(deck)) {
        if (line.rfind(source + " ", 0) != 0) continue;
        size_t open = line.find("pwl(");
        size_t close = line.find(')', open);
        if (open == std::string::npos || close == std::string::npos)
            throw std::logic_error("no pwl() on the line of " + source);
        std::istringstream stream(line.substr(open + 4, close - open - 4));
        std::vector<std::pair<double, double>> points;
        for (double time, value; stream >> time >> value;) points.emplace_back(time, value);
        return points;
    }
    throw std::logic_error("deck has no source " + source);
}

// Time of the last crossing of level, linearly interpolated; throws when there is none
double last_crossing(const std::vector<std::pair<double, double>>& points, double level) {
    bool found = false;
    double time = 0;
    for (size_t i = 1; i < points.size(); ++i) {
        auto [t0, v0] = points[i - 1];
        auto [t1, v1] = points[i];
        if ((v0 < level) == (v1 < level)) continue;
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
        found = true;
    }
    if (!found) throw std::logic_error("pwl never crosses the level");
    return time;
}

std::map<std::string, double> params_of(const std::string& deck) {
    std::map<std::string, double> params;
    for (const std::string& line : lines_of(deck)) {
        if (line.rfind(".param ", 0) != 0) continue;
        std::string body = line.substr(7);
        size_t equals = body.find('=');
        params[body.substr(0, equals)] = std::stod(body.substr(equals + 1));
    }
    return params;
}

// Value of "{0.5*-0.24*ccouple}" and the like
double value_of(std::string expression, const std::map<std::string, double>& params) {
    if (expression.size() < 2 || expression.front() != '{' || expression.back() != '}')
        throw std::logic_error("element value is not a {} expression: " + expression);
    expression = expression.substr(1, expression.size() - 2);
    double product = 1;
    std::istringstream stream(expression);
    for (std::string factor; std::getline(stream, factor, '*');) {
        auto param = params.find(factor);
        product *= param != params.end() ? param->second : std::stod(factor);
    }
    return product;
}

struct Element {
    std::string name, first, second, value;
};

std::vector<Element> elements_of(const std::string& deck, char kind) {
    std::vector<Element> elements;
    for (const std::string& line : lines_of(deck)) {
        if (line.empty() || line[0] != kind) continue;
        auto words = words_of(line);
        if (!std::isdigit(static_cast<unsigned char>(words[0].back()))) continue;
        if (words.size() != 4) throw std::logic_error("element line without four fields: " + line);
        elements.push_back(Element{words[0], words[1], words[2], words[3]});
    }
    return elements;
}

bool on_line(const std::string& node, char line) {
    if (node.size() < 2 || node[0] != line) return false;
    for (size_t i = 1; i < node.size(); ++i)
        if (!std::isdigit(static_cast<unsigned char>(node[i]))) return false;
    return true;
}

// Sum of every capacitor touching a node of the line (v, a or b)
double line_capacitance(const std::string& deck, char line) {
    auto params = params_of(deck);
    double total = 0;
    for (const Element& element : elements_of(deck, 'c'))
        if (on_line(element.first, line) || on_line(element.second, line)) total += value_of(element.value, params);
    return total;
}

std::vector<std::string> instance_lines(const std::string& deck, const std::string& prefix) {
    std::vector<std::string> lines;
    for (const std::string& line : lines_of(deck))
        if (line.rfind(prefix, 0) == 0) lines.push_back(line);
    return lines;
}

double total_cint() { return 0.184542e-15 * 40; }

// Aggressor timing

TEST(BenchDeck, AntiPhaseRiseAggressorCrossingFollowsSkew) {
    DeckContext context = make_context();
    for (double skew : {30 * ps, -30 * ps}) {
        Case item = coupled(Edge::rise, Phase::anti_phase, skew);
        std::string deck = write_deck(context, clock_net(), item);

        // 20 ps slew over 10-90% is a 25 ps ramp from the edge start, crossing half supply 12.5 ps later
        double victim = last_crossing(pwl_of(deck, "vvictim_in"), 0.35);
        EXPECT_NEAR(victim, context.timing.edge_start + 12.5 * ps, 1e-16);
        EXPECT_NEAR(victim_input_crossing(context, clock_net(), item), victim, 1e-16);

        double aggressor_a = last_crossing(pwl_of(deck, "vaggressor_a"), 0.35);
        double aggressor_b = last_crossing(pwl_of(deck, "vaggressor_b"), 0.35);
        EXPECT_NEAR(aggressor_a - victim, skew, 1e-16) << "skew " << skew / ps << " ps";
        EXPECT_NEAR(aggressor_b - victim, skew, 1e-16) << "skew " << skew / ps << " ps";
    }
}

TEST(BenchDeck, AggressorCrossingFollowsSkewOnEveryArc) {
    DeckContext context = make_context();
    std::vector<config::Net> nets{clock_net(), inverter_net(), flop_net()};
    for (const config::Net& net : nets)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (Phase phase : {Phase::in_phase, Phase::anti_phase})
                for (double skew : {-30 * ps, 0.0, 30 * ps}) {
                    Case item = coupled(edge, phase, skew);
                    std::string deck = write_deck(context, net, item);
                    double victim = last_crossing(pwl_of(deck, "vvictim_in"), 0.35);
                    double aggressor = last_crossing(pwl_of(deck, "vaggressor_a"), 0.35);
                    EXPECT_NEAR(victim, context.timing.edge_start + 12.5 * ps, 1e-16) << net.name << " " << item.label();
                    EXPECT_NEAR(aggressor - victim, skew, 1e-16) << net.name << " " << item.label();
                }
}

TEST(BenchDeck, AggressorDirectionFollowsPhase) {
    DeckContext context = make_context();
    std::vector<config::Net> nets{clock_net(), inverter_net(), flop_net()};
    for (const config::Net& net : nets)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (Phase phase : {Phase::in_phase, Phase::anti_phase}) {
                Case item = coupled(edge, phase, 0.0);
                std::string deck = write_deck(context, net, item);
                std::string where = net.name + " " + item.label();
                bool victim_rises = edge == Edge::rise;

                for (const char* source : {"vaggressor_a", "vaggressor_b"}) {
                    auto points = pwl_of(deck, source);
                    bool aggressor_rises = points.back().second > points.front().second;
                    EXPECT_NE(points.back().second, points.front().second) << where;
                    EXPECT_EQ(aggressor_rises, phase == Phase::in_phase ? victim_rises : !victim_rises)
                        << where << " " << source;
                }

                // the driver input moves so that the output takes the victim edge
                auto input = pwl_of(deck, "vvictim_in");
                double input_final = input.back().second;
                if (net.driver.kind == "flop") {
                    EXPECT_DOUBLE_EQ(input_final, 0.7) << where;
                    double data_final = pwl_of(deck, "vvictim_data").back().second;
                    EXPECT_DOUBLE_EQ(data_final, victim_rises != net.driver.inverting ? 0.7 : 0.0) << where;
                } else {
                    EXPECT_DOUBLE_EQ(input_final, victim_rises != net.driver.inverting ? 0.7 : 0.0) << where;
                }
            }
}

TEST(BenchDeck, GlitchSkewIsBMinusA) {
    DeckContext context = make_context();
    Case item;
    item.kind = CaseKind::glitch;
    item.slew = 20 * ps;
    item.ratio = 0.7;
    item.skew = -20 * ps;
    item.held_high = true;
    item.aggressors_rise = false;
    item.tstop = 1e-9;
    std::string deck = write_deck(context, clock_net(), item);
    auto a = pwl_of(deck, "vaggressor_a");
    auto b = pwl_of(deck, "vaggressor_b");
    EXPECT_LT(a.back().second, a.front().second);
    EXPECT_NEAR(last_crossing(b, 0.35) - last_crossing(a, 0.35), -20 * ps, 1e-16);
}

TEST(BenchDeck, AggressorsOnlyHoldsVictimAtStartLevel) {
    DeckContext context = make_context();
    std::vector<config::Net> nets{clock_net(), inverter_net(), flop_net()};
    for (const config::Net& net : nets)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (Phase phase : {Phase::in_phase, Phase::anti_phase}) {
                Case item = Case::aggressors_only(edge, phase, 20 * ps, 0.7, 1e-9);
                std::string deck = write_deck(context, net, item);
                std::string where = net.name + " " + spice::edge_name(edge) + " " + phase_name(phase);
                double start = edge == Edge::rise ? 0.0 : 0.7;

                // victim input and data still after the settling, lines starting at the victim's start level
                for (const char* source : {"vvictim_in", "vvictim_data"})
                    EXPECT_LT(pwl_of(deck, source).back().first, context.timing.edge_start) << where << " " << source;
                std::string initial = std::string(" v(v0)=") + (start > 0 ? "0.7" : "0") + " ";
                EXPECT_TRUE(contains(deck, initial)) << where;

                // aggressors make the move of the phase, crossing where the victim input would
                Case coupled_case = Case::coupled(edge, phase, 20 * ps, 0.7, 0, 1e-9);
                bool rise = aggressors_rise(coupled_case);
                for (const char* source : {"vaggressor_a", "vaggressor_b"}) {
                    auto points = pwl_of(deck, source);
                    EXPECT_EQ(points.back().second > points.front().second, rise) << where << " " << source;
                    EXPECT_NEAR(last_crossing(points, 0.35), victim_input_crossing(context, net, coupled_case), 1e-16)
                        << where << " " << source;
                }
            }
}

// Line capacitance and resistance

TEST(BenchDeck, CoupledVictimCapacitanceIsCintTimesLength) {
    DeckContext context = make_context();
    for (double ratio : {0.3, 0.7, 0.85}) {
        std::string deck = write_deck(context, clock_net(), coupled(Edge::rise, Phase::anti_phase, 0.0, ratio));
        EXPECT_NEAR(line_capacitance(deck, 'v'), total_cint(), 1e-9 * total_cint()) << "ratio " << ratio;
        EXPECT_NEAR(line_capacitance(deck, 'a'), total_cint(), 1e-9 * total_cint()) << "ratio " << ratio;
        EXPECT_NEAR(line_capacitance(deck, 'b'), total_cint(), 1e-9 * total_cint()) << "ratio " << ratio;

        // coupling part alone is ratio * Cint
        auto params = params_of(deck);
        double coupling = 0;
        for (const Element& element : elements_of(deck, 'c'))
            if (on_line(element.first, 'v') && element.second != "0") coupling += value_of(element.value, params);
        EXPECT_NEAR(coupling, ratio * total_cint(), 1e-9 * total_cint());
    }
}

TEST(BenchDeck, EndNodesCarryHalf) {
    std::string deck = write_deck(make_context(), clock_net(), coupled(Edge::rise, Phase::in_phase, 0.0));
    std::map<std::string, Element> by_name;
    for (const Element& element : elements_of(deck, 'c')) by_name[element.name] = element;
    EXPECT_EQ(by_name.at("cgv0").value, "{0.5*cground_v}");
    EXPECT_EQ(by_name.at("cgv16").value, "{0.5*cground_v}");
    EXPECT_EQ(by_name.at("cgv1").value, "{cground_v}");
    EXPECT_EQ(by_name.at("ccva0").value, "{0.5*ccouple}");
    EXPECT_EQ(by_name.at("ccva8").value, "{ccouple}");
    EXPECT_EQ(by_name.at("ccvb16").second, "b16");
    EXPECT_EQ(by_name.count("cgv17"), 0u);
}

TEST(BenchDeck, GroundedDeckHasNoCouplingAndScalesByK) {
    DeckContext context = make_context();
    for (double k : {0.0, 1.0, 1.5, 2.0, -0.24}) {
        std::string deck = write_deck(context, clock_net(), grounded(Edge::fall, 0.7, k));
        for (const Element& element : elements_of(deck, 'c')) {
            bool victim = on_line(element.first, 'v') || on_line(element.second, 'v');
            bool aggressor = on_line(element.first, 'a') || on_line(element.second, 'a') ||
                             on_line(element.first, 'b') || on_line(element.second, 'b');
            EXPECT_FALSE(victim && aggressor) << element.name << " couples the lines at k " << k;
            if (victim) {
                EXPECT_EQ(element.second, "0") << element.name;
            }
        }
        EXPECT_NEAR(line_capacitance(deck, 'v'), grounded_node_capacitance(total_cint(), 0.7, k),
                    1e-9 * total_cint())
            << "k " << k;
        EXPECT_NEAR(line_capacitance(deck, 'a'), total_cint(), 1e-9 * total_cint()) << "k " << k;
    }
}

TEST(BenchDeck, GroundedAtZeroNodeCapacitanceRefused) {
    DeckContext context = make_context();
    std::string message = error_of([&] { write_deck(context, clock_net(), grounded(Edge::rise, 0.8, -0.25)); });
    EXPECT_TRUE(contains(message, "clk_icg grounded rise")) << message;
    EXPECT_TRUE(contains(message, "grounded node capacitance is not positive")) << message;
    EXPECT_TRUE(contains(message, "0.8")) << message;
    EXPECT_TRUE(contains(message, "-0.25")) << message;

    // 1 - 0.8 (1 + 0.5) leaves -0.2 Cint
    message = error_of([&] { write_deck(context, clock_net(), grounded(Edge::fall, 0.8, -0.5)); });
    EXPECT_TRUE(contains(message, "clk_icg grounded fall")) << message;
    EXPECT_TRUE(contains(message, "grounded node capacitance is not positive")) << message;
    EXPECT_TRUE(contains(message, "-0.5")) << message;

    std::string deck = write_deck(context, clock_net(), grounded(Edge::rise, 0.8, -0.24));
    EXPECT_GT(line_capacitance(deck, 'v'), 0);
    EXPECT_NEAR(line_capacitance(deck, 'v'), grounded_node_capacitance(total_cint(), 0.8, -0.24),
                1e-9 * total_cint());
}

TEST(BenchDeck, SegmentResistorsSumToRTimesLength) {
    std::string deck = write_deck(make_context(), clock_net(), coupled(Edge::rise, Phase::anti_phase, 0.0));
    auto params = params_of(deck);
    int victim_segments = 0;
    double victim_resistance = 0;
    for (const Element& element : elements_of(deck, 'r')) {
        EXPECT_EQ(element.value, "{rseg}") << element.name;
        if (!on_line(element.first, 'v')) continue;
        int from = std::stoi(element.first.substr(1));
        EXPECT_EQ(element.second, "v" + std::to_string(from + 1)) << element.name;
        ++victim_segments;
        victim_resistance += value_of(element.value, params);
    }
    EXPECT_EQ(victim_segments, 16);
    EXPECT_EQ(elements_of(deck, 'r').size(), 3u * 16);
    EXPECT_NEAR(victim_resistance, 46.2311 * 40, 1e-6);
}

// Instances

TEST(BenchDeck, ReceiverCountGivesInstanceLines) {
    DeckContext context = make_context();
    std::string deck = write_deck(context, clock_net(), coupled(Edge::rise, Phase::anti_phase, 0.0));
    auto receivers = instance_lines(deck, "xreceiver");
    ASSERT_EQ(receivers.size(), 4u);
    EXPECT_EQ(receivers[0], "xreceiver0 0 vdd v16 0 receiver0_QN DFFHQNx1_ASAP7_75t_R");
    EXPECT_EQ(receivers[3], "xreceiver3 0 vdd v16 0 receiver3_QN DFFHQNx1_ASAP7_75t_R");

    deck = write_deck(context, flop_net(), coupled(Edge::rise, Phase::anti_phase, 0.0));
    receivers = instance_lines(deck, "xreceiver");
    ASSERT_EQ(receivers.size(), 1u);
    EXPECT_EQ(receivers[0], "xreceiver0 0 vdd pulse_low v16 receiver0_QN DFFHQNx1_ASAP7_75t_R");
}

TEST(BenchDeck, DriverAndAggressorLines) {
    DeckContext context = make_context();
    std::string deck = write_deck(context, clock_net(), coupled(Edge::rise, Phase::anti_phase, 0.0));
    EXPECT_EQ(instance_lines(deck, "xdriver"),
              (std::vector<std::string>{"xdriver 0 vdd vdd 0 vin v0 ICGx2_ASAP7_75t_R"}));
    EXPECT_EQ(instance_lines(deck, "xaggressor"),
              (std::vector<std::string>{"xaggressor_a 0 vdd ina a0 BUFx4f_ASAP7_75t_R",
                                        "xaggressor_b 0 vdd inb b0 BUFx4f_ASAP7_75t_R"}));

    deck = write_deck(context, flop_net(), coupled(Edge::fall, Phase::in_phase, 0.0));
    EXPECT_EQ(instance_lines(deck, "xdriver"),
              (std::vector<std::string>{"xdriver 0 vdd vin vdata v0 DFFHQNx1_ASAP7_75t_R"}));
}

TEST(BenchDeck, NoInstanceCarriesMultiplier) {
    DeckContext context = make_context();
    std::vector<std::pair<config::Net, Case>> decks{
        {clock_net(), coupled(Edge::rise, Phase::anti_phase, 0.0)},
        {flop_net(), coupled(Edge::fall, Phase::in_phase, 0.0)},
        {inverter_net(), grounded(Edge::rise, 0.7, 1.0)},
    };
    for (const auto& [net, item] : decks) {
        std::string deck = write_deck(context, net, item);
        int instances = 0;
        for (const std::string& line : lines_of(deck)) {
            if (line.empty() || (line[0] != 'x' && line[0] != 'X')) continue;
            ++instances;
            std::string lower;
            for (char c : line) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
            EXPECT_FALSE(contains(lower, "m=")) << line;
        }
        EXPECT_EQ(instances, 3 + net.receivers[0].count) << net.name;
    }
}

// Deck as a whole

TEST(BenchDeck, EveryPlaceholderFilled) {
    DeckContext context = make_context();
    std::string deck = write_deck(context, clock_net(), coupled(Edge::fall, Phase::in_phase, 10 * ps));
    EXPECT_FALSE(contains(deck, "{{")) << deck;
    EXPECT_FALSE(contains(deck, "}}")) << deck;
    EXPECT_EQ(deck.rfind("* kaptra coupled net clk_icg: coupled fall in_phase", 0), 0u) << lines_of(deck)[0];
    EXPECT_TRUE(contains(deck, "\n.include models.pm\n.temp 25\n.include cells.sp\n"));
    EXPECT_TRUE(contains(deck, "\n.param vdd=0.7\n"));
    EXPECT_TRUE(contains(deck, "\n.tran 1e-12 1e-09 0 1e-12 uic\n"));
    EXPECT_TRUE(contains(deck, "wrdata wave.txt v(vin) v(vdata) v(ina) v(inb) v(v0) v(v8) v(v16) v(a8)\n"));
}

TEST(BenchDeck, PlaceholderWithoutValueIsError) {
    DeckContext context = make_context();
    context.deck_template += "* {{mystery}}\n";
    std::string message =
        error_of([&] { write_deck(context, clock_net(), coupled(Edge::rise, Phase::anti_phase, 0.0)); });
    EXPECT_TRUE(contains(message, "{{mystery}}")) << message;
}

TEST(BenchDeck, MissingPinIsNamed) {
    DeckContext context = make_context();
    Case item = coupled(Edge::rise, Phase::anti_phase, 0.0);

    config::Net tie = clock_net();
    tie.driver.ties["TE"] = 0;
    std::string message = error_of([&] { write_deck(context, tie, item); });
    EXPECT_TRUE(contains(message, "ICGx2_ASAP7_75t_R")) << message;
    EXPECT_TRUE(contains(message, "TE")) << message;

    config::Net receiver = clock_net();
    receiver.receivers[0].pin = "CK";
    message = error_of([&] { write_deck(context, receiver, item); });
    EXPECT_TRUE(contains(message, "DFFHQNx1_ASAP7_75t_R")) << message;
    EXPECT_TRUE(contains(message, "pin CK")) << message;

    DeckContext aggressor = make_context();
    aggressor.aggressor.output = "Z";
    message = error_of([&] { write_deck(aggressor, clock_net(), item); });
    EXPECT_TRUE(contains(message, "BUFx4f_ASAP7_75t_R")) << message;
    EXPECT_TRUE(contains(message, "pin Z")) << message;
}

TEST(BenchDeck, MissingCellIsNamed) {
    DeckContext context = make_context();
    context.kit.cells.erase("DFFHQNx1_ASAP7_75t_R");
    std::string message =
        error_of([&] { write_deck(context, clock_net(), coupled(Edge::rise, Phase::anti_phase, 0.0)); });
    EXPECT_TRUE(contains(message, "DFFHQNx1_ASAP7_75t_R")) << message;
}

TEST(BenchDeck, UnknownLayerIsNamed) {
    config::Net net = clock_net();
    net.layer = "M5";
    std::string message =
        error_of([&] { write_deck(make_context(), net, coupled(Edge::rise, Phase::anti_phase, 0.0)); });
    EXPECT_TRUE(contains(message, "M5")) << message;
}

TEST(BenchDeck, StopBeforeEdgeIsError) {
    Case item = coupled(Edge::rise, Phase::anti_phase, 0.0);
    DeckContext context = make_context();
    item.tstop = context.timing.edge_start;
    std::string message = error_of([&] { write_deck(context, clock_net(), item); });
    EXPECT_TRUE(contains(message, item.label())) << message;
    EXPECT_TRUE(contains(message, "stop time is before the edge")) << message;
    item.tstop = context.timing.edge_start + 1 * ps;
    EXPECT_FALSE(write_deck(make_context(), clock_net(), item).empty());
}

// Settling pulse, data change and measured edge of each driver kind

using Points = std::vector<std::pair<double, double>>;

Case quiet_case(Edge edge) { return Case::quiet(edge, Phase::anti_phase, 20 * ps, 0.7, 1e-9); }

// Driver input that pulses away from its start level and back, then makes the measured edge over the
// 25 ps ramp of a 20 ps slew; a glitch case has no measured edge. The transparent latch of q_dhl holds
// its input from the start instead of pulsing.
Points settling_input(const config::Timing& timing, bool start_high, bool measured_edge, bool pulsed = true) {
    double start = start_high ? 0.7 : 0.0, away = start_high ? 0.0 : 0.7;
    Points points{{0, start}};
    if (pulsed)
        points = {{0, start},
                  {timing.pulse_start, start},
                  {timing.pulse_start + timing.settle_ramp, away},
                  {timing.pulse_end, away},
                  {timing.pulse_end + timing.settle_ramp, start}};
    if (measured_edge) {
        points.emplace_back(timing.edge_start, start);
        points.emplace_back(timing.edge_start + 25 * ps, away);
    }
    return points;
}

// Flop data held from the start and moved at data_change
Points data_change(const config::Timing& timing, double from, double to) {
    return {{0, from}, {timing.data_change, from}, {timing.data_change + timing.settle_ramp, to}};
}

void expect_points(const Points& actual, const Points& expected, const std::string& where) {
    ASSERT_EQ(actual.size(), expected.size()) << where;
    for (size_t i = 0; i < actual.size(); ++i) {
        EXPECT_NEAR(actual[i].first, expected[i].first, 1e-18) << where << " point " << i;
        EXPECT_NEAR(actual[i].second, expected[i].second, 1e-12) << where << " point " << i;
    }
}

// Start level of every line node in the .ic statement
void expect_victim_start(const std::string& deck, bool high, const std::string& where) {
    std::string level = high ? "0.7" : "0";
    for (int node : {0, 8, 16})
        EXPECT_TRUE(contains(deck, " v(v" + std::to_string(node) + ")=" + level + " ")) << where << " node " << node;
    EXPECT_FALSE(contains(deck, std::string(" v(v0)=") + (high ? "0 " : "0.7 "))) << where;
}

config::Net non_inverting_falling_flop() {
    config::Net net = repository_config().net("q_dffl");
    net.name = "q_dffl_plain";
    net.driver.inverting = false;
    return net;
}

TEST(BenchDeck, DriverInputPulsesFromItsStartLevelOnEveryKind) {
    DeckContext context = make_context();
    // input level before the measured edge, by net and victim edge
    struct Expected {
        const char* net;
        Edge edge;
        bool input_starts_high;
        Edge input_edge;
    };
    const Expected cases[] = {
        {"clk_icg", Edge::rise, false, Edge::rise}, {"clk_icg", Edge::fall, true, Edge::fall},
        {"q_dffh", Edge::rise, false, Edge::rise},  {"q_dffh", Edge::fall, false, Edge::rise},
        {"q_dffl", Edge::rise, true, Edge::fall},   {"q_dffl", Edge::fall, true, Edge::fall},
        {"q_dhl", Edge::rise, false, Edge::rise},   {"q_dhl", Edge::fall, true, Edge::fall},
        {"rst_asr", Edge::rise, true, Edge::fall},  {"rst_asr", Edge::fall, false, Edge::rise},
    };
    for (const Expected& expected : cases) {
        const config::Net& net = repository_config().net(expected.net);
        Case item = quiet_case(expected.edge);
        std::string where = net.name + " " + item.label();
        std::string deck = write_deck(context, net, item);

        bool pulsed = net.name != "q_dhl";
        expect_points(pwl_of(deck, "vvictim_in"),
                      settling_input(context.timing, expected.input_starts_high, true, pulsed), where);
        EXPECT_EQ(driver_input_edge(net, expected.edge), expected.input_edge) << where;
        EXPECT_NEAR(victim_input_crossing(context, net, item), context.timing.edge_start + 12.5 * ps, 1e-16) << where;
        EXPECT_NEAR(last_crossing(pwl_of(deck, "vvictim_in"), 0.35), context.timing.edge_start + 12.5 * ps, 1e-16)
            << where;
        expect_victim_start(deck, expected.edge == Edge::fall, where);
    }
}

TEST(BenchDeck, FlopDataMovesToTheLaunchedLevelThroughTheInversion) {
    DeckContext context = make_context();
    // QN drivers take the inverse of the victim's final level, a Q driver the level itself
    struct Expected {
        config::Net net;
        Edge edge;
        double from, to;
    };
    const Expected cases[] = {
        {repository_config().net("q_dffh"), Edge::rise, 0.7, 0.0},
        {repository_config().net("q_dffh"), Edge::fall, 0.0, 0.7},
        {repository_config().net("q_dffl"), Edge::rise, 0.7, 0.0},
        {repository_config().net("q_dffl"), Edge::fall, 0.0, 0.7},
        {non_inverting_falling_flop(), Edge::rise, 0.0, 0.7},
        {non_inverting_falling_flop(), Edge::fall, 0.7, 0.0},
    };
    for (const Expected& expected : cases) {
        Case item = quiet_case(expected.edge);
        std::string where = expected.net.name + " " + item.label();
        std::string deck = write_deck(context, expected.net, item);
        expect_points(pwl_of(deck, "vvictim_data"), data_change(context.timing, expected.from, expected.to), where);
        // the clock is back at its start level before the data moves
        EXPECT_LT(pwl_of(deck, "vvictim_in")[4].first, context.timing.data_change) << where;
    }

    // gate and latch drivers leave the data source at 0
    for (const char* name : {"clk_icg", "q_dhl", "rst_asr"})
        for (Edge edge : {Edge::rise, Edge::fall}) {
            std::string deck = write_deck(context, repository_config().net(name), quiet_case(edge));
            expect_points(pwl_of(deck, "vvictim_data"), Points{{0, 0}},
                          std::string(name) + " " + spice::edge_name(edge));
        }
}

TEST(BenchDeck, GlitchHasTheSettlingPulseButNoMeasuredEdge) {
    DeckContext context = make_context();
    struct Expected {
        const char* net;
        bool held_high;
        bool input_starts_high;
    };
    const Expected cases[] = {
        {"q_dffl", false, true}, {"q_dffl", true, true},   {"q_dhl", false, false},
        {"q_dhl", true, true},   {"rst_asr", false, true}, {"rst_asr", true, false},
        {"q_dffh", false, false}, {"clk_icg", true, true},
    };
    for (const Expected& expected : cases) {
        const config::Net& net = repository_config().net(expected.net);
        Case item = Case::glitch(expected.held_high, !expected.held_high, 20 * ps, 0.7, 0, 1e-9);
        std::string where = net.name + " " + item.label();
        std::string deck = write_deck(context, net, item);
        bool pulsed = net.name != "q_dhl";
        expect_points(pwl_of(deck, "vvictim_in"),
                      settling_input(context.timing, expected.input_starts_high, false, pulsed), where);
        expect_victim_start(deck, expected.held_high, where);

        // a flop's data holds the level that keeps the victim where it is
        if (net.driver.kind == "flop" || net.driver.kind == "flop_fall") {
            double held = expected.held_high != net.driver.inverting ? 0.7 : 0.0;
            expect_points(pwl_of(deck, "vvictim_data"), data_change(context.timing, held, held), where);
        }
    }
}

TEST(BenchDeck, CoupledAggressorsFollowSkewOnTheNewKinds) {
    DeckContext context = make_context();
    for (const char* name : {"q_dffl", "q_dhl", "rst_asr"})
        for (Edge edge : {Edge::rise, Edge::fall})
            for (double skew : {-30 * ps, 30 * ps}) {
                const config::Net& net = repository_config().net(name);
                Case item = coupled(edge, Phase::anti_phase, skew);
                std::string deck = write_deck(context, net, item);
                std::string where = net.name + " " + item.label();
                double victim = last_crossing(pwl_of(deck, "vvictim_in"), 0.35);
                EXPECT_NEAR(victim, context.timing.edge_start + 12.5 * ps, 1e-16) << where;
                EXPECT_NEAR(last_crossing(pwl_of(deck, "vaggressor_a"), 0.35) - victim, skew, 1e-16) << where;
                EXPECT_NEAR(last_crossing(pwl_of(deck, "vaggressor_b"), 0.35) - victim, skew, 1e-16) << where;
                expect_victim_start(deck, edge == Edge::fall, where);
            }
}

// Driver and receiver lines of the new kinds

TEST(BenchDeck, NewDriverLines) {
    DeckContext context = make_context();
    auto driver_of = [&](const char* name) {
        return instance_lines(write_deck(context, repository_config().net(name), quiet_case(Edge::rise)), "xdriver");
    };
    EXPECT_EQ(driver_of("q_dffl"), (std::vector<std::string>{"xdriver 0 vdd vin vdata v0 DFFLQNx2_ASAP7_75t_R"}));
    EXPECT_EQ(driver_of("rst_asr"), (std::vector<std::string>{"xdriver 0 vdd vin v0 INVx2_ASAP7_75t_R"}));

    // the latch's enable (CLK) is held at VDD, where DHLx1 is transparent, and D takes the input
    EXPECT_EQ(driver_of("q_dhl"), (std::vector<std::string>{"xdriver 0 vdd vdd vin v0 DHLx1_ASAP7_75t_R"}));
    config::Net low_enable = repository_config().net("q_dhl");
    low_enable.driver.ties["CLK"] = 0;
    EXPECT_EQ(instance_lines(write_deck(context, low_enable, quiet_case(Edge::rise)), "xdriver"),
              (std::vector<std::string>{"xdriver 0 vdd 0 vin v0 DHLx1_ASAP7_75t_R"}));
}

TEST(BenchDeck, PulsedReceiverPinsLandOnTheSharedSource) {
    DeckContext context = make_context();
    auto receivers_of = [&](const char* name) {
        return instance_lines(write_deck(context, repository_config().net(name), quiet_case(Edge::rise)), "xreceiver");
    };
    EXPECT_EQ(receivers_of("q_dffl"),
              (std::vector<std::string>{"xreceiver0 0 vdd pulse_low 0 v16 0 receiver0_QN SDFHx1_ASAP7_75t_R"}));
    EXPECT_EQ(receivers_of("q_dhl"),
              (std::vector<std::string>{"xreceiver0 0 vdd pulse_low v16 receiver0_QN DFFHQNx1_ASAP7_75t_R"}));
    EXPECT_EQ(receivers_of("rst_asr"),
              (std::vector<std::string>{"xreceiver0 0 vdd pulse_low 0 v16 vdd receiver0_QN DFFASRHQNx1_ASAP7_75t_R"}));
    EXPECT_EQ(receivers_of("q_sdfh"),
              (std::vector<std::string>{"xreceiver0 0 vdd pulse_low vdd 0 v16 receiver0_QN SDFHx1_ASAP7_75t_R",
                                        "xreceiver1 0 vdd v16 0 0 receiver1_GCLK ICGx2_ASAP7_75t_R"}));
    EXPECT_EQ(receivers_of("clk_icg_mixed"),
              (std::vector<std::string>{"xreceiver0 0 vdd v16 0 receiver0_QN DFFLQNx2_ASAP7_75t_R",
                                        "xreceiver1 0 vdd v16 0 receiver1_Q DHLx1_ASAP7_75t_R",
                                        "xreceiver2 0 vdd v16 0 0 0 receiver2_QN SDFHx1_ASAP7_75t_R",
                                        "xreceiver3 0 vdd v16 0 vdd vdd receiver3_QN DFFASRHQNx1_ASAP7_75t_R"}));
}

TEST(BenchDeck, ReceiverPulseSourcesByHeldLevel) {
    DeckContext context = make_context();
    const config::Timing& timing = context.timing;
    auto pulse = [&](double held, double away) {
        return Points{{0, held},
                      {timing.receiver_pulse_start, held},
                      {timing.receiver_pulse_start + timing.settle_ramp, away},
                      {timing.receiver_pulse_end, away},
                      {timing.receiver_pulse_end + timing.settle_ramp, held}};
    };

    // held low and pulsed to VDD, in the quiet and the glitch deck alike
    const config::Net& flop = repository_config().net("q_dffl");
    for (const Case& item : {quiet_case(Edge::fall), Case::glitch(true, false, 20 * ps, 0.7, 0, 1e-9)}) {
        std::string deck = write_deck(context, flop, item);
        expect_points(pwl_of(deck, "vreceiver_low"), pulse(0, 0.7), item.label());
        ASSERT_EQ(instance_lines(deck, "vreceiver_low").size(), 1u) << item.label();
        EXPECT_EQ(instance_lines(deck, "vreceiver_low")[0].rfind("vreceiver_low pulse_low 0 pwl(", 0), 0u);
        EXPECT_TRUE(instance_lines(deck, "vreceiver_high").empty()) << item.label();
    }

    // two receivers held low share one source, a third held high gets the other
    config::Net shared = repository_config().net("rst_asr");
    shared.name = "rst_shared";
    shared.receivers.push_back(shared.receivers[0]);
    config::Receiver held_high = shared.receivers[0];
    held_high.pulses = {{"CLK", 1}};
    shared.receivers.push_back(held_high);
    std::string deck = write_deck(context, shared, quiet_case(Edge::rise));
    ASSERT_EQ(instance_lines(deck, "vreceiver_low").size(), 1u);
    ASSERT_EQ(instance_lines(deck, "vreceiver_high").size(), 1u);
    expect_points(pwl_of(deck, "vreceiver_low"), pulse(0, 0.7), "held low");
    expect_points(pwl_of(deck, "vreceiver_high"), pulse(0.7, 0), "held high");
    EXPECT_EQ(instance_lines(deck, "vreceiver_high")[0].rfind("vreceiver_high pulse_high 0 pwl(", 0), 0u);
    const std::string cell = " DFFASRHQNx1_ASAP7_75t_R";
    EXPECT_EQ(instance_lines(deck, "xreceiver"),
              (std::vector<std::string>{"xreceiver0 0 vdd pulse_low 0 v16 vdd receiver0_QN" + cell,
                                        "xreceiver1 0 vdd pulse_low 0 v16 vdd receiver1_QN" + cell,
                                        "xreceiver2 0 vdd pulse_high 0 v16 vdd receiver2_QN" + cell}));

    // no pulsed pin, no source
    std::string clock_deck = write_deck(context, clock_net(), quiet_case(Edge::rise));
    EXPECT_TRUE(instance_lines(clock_deck, "vreceiver").empty());
    EXPECT_TRUE(contains(clock_deck, "\n* no receiver pin is pulsed\n"));
}

// A clamped window's first run through measure()

double pwl_at(const Points& points, double t) {
    if (t <= points.front().first) return points.front().second;
    for (size_t i = 1; i < points.size(); ++i) {
        auto [t0, v0] = points[i - 1];
        auto [t1, v1] = points[i];
        if (t <= t1) return t1 > t0 ? v0 + (v1 - v0) * (t - t0) / (t1 - t0) : v1;
    }
    return points.back().second;
}

// Waveform sampled from the deck's sources on a 0.5 ps grid, the victim line following its driver input
// 20 ps late and the aggressor line its input 5 ps late
spice::Waveform sampled(const std::string& deck) {
    Points input = pwl_of(deck, "vvictim_in"), data = pwl_of(deck, "vvictim_data");
    Points a = pwl_of(deck, "vaggressor_a"), b = pwl_of(deck, "vaggressor_b");
    spice::Waveform wave;
    wave.names = {"v(vin)", "v(vdata)", "v(ina)", "v(inb)", "v(v0)", "v(v8)", "v(v16)", "v(a8)"};
    wave.columns.resize(wave.names.size());
    for (int step = 0; step <= 2000; ++step) {
        double t = step * 0.5 * ps;
        wave.time.push_back(t);
        double victim = pwl_at(input, t - 20 * ps);
        double values[] = {pwl_at(input, t), pwl_at(data, t), pwl_at(a, t), pwl_at(b, t),
                           victim,           victim,          victim,       pwl_at(a, t - 5 * ps)};
        for (size_t i = 0; i < wave.names.size(); ++i) wave.columns[i].push_back(values[i]);
    }
    return wave;
}

// Quiet and timing records of clk_icg rise whose windows start long before the earliest skew, with the
// quiet run's input crossing off the deck's own by offset
EdgeRecord clamped_record(const DeckContext& context, double offset) {
    EdgeRecord record;
    record.net = &clock_net();
    record.edge = Edge::rise;
    record.slew = 20 * ps;
    record.ratio = 0.7;
    for (Phase phase : {Phase::in_phase, Phase::anti_phase}) {
        ArcRecord& arc = record.arc(phase);
        arc.phase = phase;
        arc.quiet.victim_input = victim_input_crossing(context, clock_net(), quiet_case(Edge::rise)) + offset;
        arc.quiet.mid_start = arc.quiet.victim_input + 5 * ps;
        arc.quiet.far_settled = arc.quiet.victim_input + 40 * ps;
        arc.timing.aggressor_mid_start = 10 * ps;
        arc.timing.aggressor_mid_end = 200 * ps;
    }
    set_windows(context, record);
    return record;
}

// Runs the first skew of a clamped window through measure() on a waveform sampled from its deck
void expect_clamped_start_measured(double offset) {
    DeckContext context = make_context();
    EdgeRecord record = clamped_record(context, offset);
    for (Phase phase : {Phase::in_phase, Phase::anti_phase}) {
        ASSERT_TRUE(record.arc(phase).window_clamped) << phase_name(phase);
        Case item = Case::coupled(Edge::rise, phase, 20 * ps, 0.7, record.arc(phase).window.start, 1e-9);
        Measured run = measure(sampled(write_deck(context, clock_net(), item)), context, clock_net(), item);
        EXPECT_NEAR(run.skew, item.skew, 1e-3 * ps) << phase_name(phase) << " offset " << offset;
        EXPECT_NEAR(run.delay, 20 * ps, 1e-3 * ps) << phase_name(phase) << " offset " << offset;
    }
}

// The clamped first skew lands exactly on the end of the settling interval, which the deck's nine printed
// digits can round to just before it. measure() only refuses ramps before the driver has settled, so
// the first run of a clamped window is measured whatever the rounding.
TEST(BenchDeck, ClampedWindowStartIsMeasured) {
    expect_clamped_start_measured(-1e-17);
    expect_clamped_start_measured(0);
    expect_clamped_start_measured(1e-19);
}

}  // namespace
