// Line solver against ngspice, with made-up drivers and receiver groups on the bench's lines

#include "ngspice_support.h"
#include "support.h"
#include "surrogate/line_solver.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <memory>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "files.h"
#include "spice/spice.h"
#include "text.h"

namespace {

using namespace kaptra;
using namespace kaptra::surrogate;
using namespace kaptra::testing;
namespace fs = std::filesystem;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double vdd = 0.7;
constexpr double start = 50 * ps;
constexpr double edge = 100 * ps;

// Limits of the comparison with ngspice
constexpr double sample_limit = 1e-3;        // volts, at every solver sample
constexpr double crossing_limit = 0.1 * ps;  // far node at half the supply

std::string spice(double value) { return spice_number(value); }

// Flat before the first point and after the last
struct Pwl {
    std::vector<std::pair<double, double>> points;

    double at(double time) const {
        if (time <= points.front().first) return points.front().second;
        for (size_t i = 1; i < points.size(); ++i)
            if (time <= points[i].first) {
                auto [t0, v0] = points[i - 1];
                auto [t1, v1] = points[i];
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
            }
        return points.back().second;
    }

    std::string text() const {
        std::string out = "pwl(";
        for (const auto& [time, value] : points) out += spice(time) + " " + spice(value) + " ";
        out.back() = ')';
        return out;
    }
};

Pwl ramp(double from, double to, double begin, double duration) {
    return {{{0, from}, {begin, from}, {begin + duration, to}}};
}
Pwl held(double level) { return {{{0, level}, {1e-9, level}}}; }

// Drivers and groups that also write themselves as ngspice elements
class SpiceDriver : public LineDriver {
public:
    virtual std::string spice_lines(const std::string& node, const std::string& name) const = 0;
};

class SpiceGroup : public ReceiverGroup {
public:
    virtual std::string spice_lines(const std::string& pin, const std::string& stage, const std::string& name) const = 0;
};

// A capacitance in current form (C dv/dt) as ngspice elements. A 1 fF copy of the node's voltage gives
// dv/dt through its sense source. A B source with ddt() on a node with no other capacitance diverged
// in ngspice 45, so we do not use ddt.
std::string current_form_cap(const std::string& node, const std::string& name, const std::string& farads) {
    return "ecopy_" + name + " copy_" + name + " 0 " + node + " 0 1\n" + "vsense_" + name + " copy_" + name +
           " sense_" + name + " 0\n" + "csense_" + name + " sense_" + name + " 0 1e-15\n" + "bcap_" + name + " " +
           node + " 0 I = (" + farads + ") / 1e-15 * i(vsense_" + name + ")\n";
}

// Norton equivalent of a PWL source behind a resistor
class NortonDriver : public SpiceDriver {
public:
    NortonDriver(Pwl source, double resistance, double capacitance)
        : source_(std::move(source)), resistance_(resistance), capacitance_(capacitance) {}

    double current(double time, double volts) const override { return (source_.at(time) - volts) / resistance_; }
    double conductance(double, double) const override { return -1 / resistance_; }
    double capacitance(double, double) const override { return capacitance_; }

    std::string spice_lines(const std::string& node, const std::string& name) const override {
        return "vsource_" + name + " source_" + name + " 0 " + source_.text() + "\n" + "rsource_" + name + " source_" +
               name + " " + node + " " + spice(resistance_) + "\n" + "cdriver_" + name + " " + node + " 0 " +
               spice(capacitance_) + "\n";
    }

private:
    Pwl source_;
    double resistance_, capacitance_;
};

// I = Imax tanh((Vtarget(t) - v) / Vs) with C = C0 + C1 v + C2 p(t), and levels outside which it throws
struct TanhShape {
    double imax = 1.2e-4, swing = 0.15;
    double c0 = 0.6 * fF, c_by_volts = 0.3 * fF, c_late = 0.2 * fF;
    double low = -0.3, high = 1.0;
};

class TanhDriver : public SpiceDriver {
public:
    TanhDriver(Pwl target, Pwl progress, TanhShape shape)
        : target_(std::move(target)), progress_(std::move(progress)), shape_(shape) {}

    double current(double time, double volts) const override {
        inside(volts);
        return shape_.imax * std::tanh((target_.at(time) - volts) / shape_.swing);
    }
    double conductance(double time, double volts) const override {
        inside(volts);
        double t = std::tanh((target_.at(time) - volts) / shape_.swing);
        return -shape_.imax / shape_.swing * (1 - t * t);
    }
    double capacitance(double time, double volts) const override {
        inside(volts);
        return shape_.c0 + shape_.c_by_volts * volts + shape_.c_late * progress_.at(time);
    }

    std::string spice_lines(const std::string& node, const std::string& name) const override {
        return "vtarget_" + name + " target_" + name + " 0 " + target_.text() + "\n" + "vprogress_" + name +
               " progress_" + name + " 0 " + progress_.text() + "\n" + "bdrive_" + name + " 0 " + node + " I = " +
               spice(shape_.imax) + " * tanh((v(target_" + name + ") - v(" + node + ")) / " + spice(shape_.swing) +
               ")\n" +
               current_form_cap(node, name,
                                spice(shape_.c0) + " + " + spice(shape_.c_by_volts) + " * v(" + node + ") + " +
                                    spice(shape_.c_late) + " * v(progress_" + name + ")");
    }

private:
    void inside(double volts) const {
        if (!(volts >= shape_.low && volts <= shape_.high))
            throw Error("tanh driver: " + text::number(volts) + " V is outside its levels");
    }

    Pwl target_, progress_;
    TanhShape shape_;
};

// Linear group: constant capacitances and I = gp p + gn n
class LinearGroup : public SpiceGroup {
public:
    LinearGroup(int count, double cp, double cm, double cn, double gp, double gn)
        : count_(count), cp_(cp), cm_(cm), cn_(cn), gp_(gp), gn_(gn) {}

    int count() const override { return count_; }
    double current(double pin, double stage) const override { return gp_ * pin + gn_ * stage; }
    double current_by_pin(double, double) const override { return gp_; }
    double current_by_stage(double, double) const override { return gn_; }
    double pin_capacitance(double) const override { return cp_; }
    double miller_capacitance() const override { return cm_; }
    double stage_capacitance() const override { return cn_; }

    std::string spice_lines(const std::string& pin, const std::string& stage, const std::string& name) const override {
        return "cpin_" + name + " " + pin + " 0 " + spice(count_ * cp_) + "\n" + "cmiller_" + name + " " + pin + " " +
               stage + " " + spice(count_ * cm_) + "\n" + "cstage_" + name + " " + stage + " 0 " +
               spice(count_ * cn_) + "\n" + "gpin_" + name + " 0 " + stage + " " + pin + " 0 " +
               spice(count_ * gp_) + "\n" + "gstage_" + name + " 0 " + stage + " " + stage + " 0 " +
               spice(count_ * gn_) + "\n";
    }

private:
    int count_;
    double cp_, cm_, cn_, gp_, gn_;
};

// Inverter-like group: a pull-up while the pin is low and a pull-down once it is high, each a tanh of the
// stage voltage, blended by a logistic of the pin. Cp rises with the pin voltage.
struct InverterShape {
    int count = 4;
    double ion = 3e-5, stage_swing = 0.1, pin_swing = 0.05;
    double cp0 = 0.35 * fF, cp_by_volts = 0.1 * fF, cm = 0.12 * fF, cn = 0.5 * fF;
    double stage_low = -0.3, stage_high = 1.0;
};

class InverterGroup : public SpiceGroup {
public:
    explicit InverterGroup(InverterShape shape) : shape_(shape) {}

    int count() const override { return shape_.count; }
    double current(double pin, double stage) const override {
        inside(pin, stage);
        double s = on(pin);
        return shape_.ion * ((1 - s) * up(stage) - s * down(stage));
    }
    double current_by_pin(double pin, double stage) const override {
        inside(pin, stage);
        double s = on(pin);
        return shape_.ion * s * (1 - s) / shape_.pin_swing * (-up(stage) - down(stage));
    }
    double current_by_stage(double pin, double stage) const override {
        inside(pin, stage);
        double s = on(pin), u = up(stage), d = down(stage);
        return shape_.ion / shape_.stage_swing * (-(1 - s) * (1 - u * u) - s * (1 - d * d));
    }
    double pin_capacitance(double pin) const override { return shape_.cp0 + shape_.cp_by_volts * pin; }
    double miller_capacitance() const override { return shape_.cm; }
    double stage_capacitance() const override { return shape_.cn; }

    std::string spice_lines(const std::string& pin, const std::string& stage, const std::string& name) const override {
        const InverterShape& s = shape_;
        std::string on = "(1 / (1 + exp(-(v(" + pin + ") - " + spice(vdd / 2) + ") / " + spice(s.pin_swing) + ")))";
        std::string up = "tanh((" + spice(vdd) + " - v(" + stage + ")) / " + spice(s.stage_swing) + ")";
        std::string down = "tanh(v(" + stage + ") / " + spice(s.stage_swing) + ")";
        return "bstage_" + name + " 0 " + stage + " I = " + spice(s.count * s.ion) + " * ((1 - " + on + ") * " + up +
               " - " + on + " * " + down + ")\n" + "cmiller_" + name + " " + pin + " " + stage + " " +
               spice(s.count * s.cm) + "\n" + "cstage_" + name + " " + stage + " 0 " + spice(s.count * s.cn) + "\n" +
               current_form_cap(pin, "pin_" + name,
                                spice(s.count) + " * (" + spice(s.cp0) + " + " + spice(s.cp_by_volts) + " * v(" +
                                    pin + "))");
    }

private:
    double on(double pin) const { return 1 / (1 + std::exp(-(pin - vdd / 2) / shape_.pin_swing)); }
    double up(double stage) const { return std::tanh((vdd - stage) / shape_.stage_swing); }
    double down(double stage) const { return std::tanh(stage / shape_.stage_swing); }
    void inside(double pin, double stage) const {
        if (!(pin >= -0.3 && pin <= 1.0 && stage >= shape_.stage_low && stage <= shape_.stage_high))
            throw Error("inverter group: pin " + text::number(pin) + " V or stage " + text::number(stage) +
                        " V is outside its levels");
    }

    InverterShape shape_;
};

// A driver that passes another's values until a time and gives a current that is not a number from then on
class FailingDriver : public LineDriver {
public:
    FailingDriver(const LineDriver& inner, double from) : inner_(inner), from_(from) {}
    double current(double time, double volts) const override {
        return time >= from_ ? std::numeric_limits<double>::quiet_NaN() : inner_.current(time, volts);
    }
    double conductance(double time, double volts) const override { return inner_.conductance(time, volts); }
    double capacitance(double time, double volts) const override { return inner_.capacitance(time, volts); }

private:
    const LineDriver& inner_;
    double from_;
};

// The bench's lines: 40 um of M2 at the platform's values, coupling ratio 0.7, as write_deck splits them
LineNetwork bench_network(int segments) {
    double length = 40, ratio = 0.7;
    double cint = 0.184542e-15 * length, cc = ratio * cint;
    LineNetwork network;
    network.segments = segments;
    network.r_segment = 46.2311 * length / segments;
    network.c_ground_victim = (cint - cc) / segments;
    network.c_ground_aggressor = (cint - 0.5 * cc) / segments;
    network.c_couple = 0.5 * cc / segments;
    return network;
}

struct Rig {
    LineNetwork network;
    std::unique_ptr<SpiceDriver> victim, aggressor_a, aggressor_b;
    std::vector<std::unique_ptr<SpiceGroup>> groups;
    StartLevels levels;
    double stop = 350 * ps;
    SolverSettings settings;

    std::vector<const ReceiverGroup*> receivers() const {
        std::vector<const ReceiverGroup*> list;
        for (const auto& group : groups) list.push_back(group.get());
        return list;
    }

    LineSolution solve(const std::string& label = "rig") const {
        return solve_lines(network, *victim, *aggressor_a, *aggressor_b, receivers(), levels, start, stop, settings,
                           label);
    }

    std::vector<std::string> probes() const {
        std::vector<std::string> names;
        for (const char* line : {"v", "a", "b"})
            for (int i = 0; i <= network.segments; ++i) names.push_back(line + std::to_string(i));
        for (size_t g = 0; g < groups.size(); ++g) names.push_back("s" + std::to_string(g));
        return names;
    }

    // The wire as write_deck writes it, with values in place of parameters
    std::string deck() const {
        const LineNetwork& n = network;
        int segments = n.segments;
        std::ostringstream out;
        out << "* line solver check\n";
        for (int i = 0; i < segments; ++i)
            for (const char* line : {"v", "a", "b"})
                out << "r" << line << i << " " << line << i << " " << line << i + 1 << " " << spice(n.r_segment)
                    << "\n";
        auto cap = [&](const std::string& name, const std::string& a, const std::string& b, double value) {
            if (value != 0) out << name << " " << a << " " << b << " " << spice(value) << "\n";
        };
        for (int i = 0; i <= segments; ++i) {
            double share = (i == 0 || i == segments) ? 0.5 : 1.0;
            std::string index = std::to_string(i), v = "v" + index, a = "a" + index, b = "b" + index;
            cap("cgv" + index, v, "0", share * n.c_ground_victim);
            cap("cga" + index, a, "0", share * n.c_ground_aggressor);
            cap("cgb" + index, b, "0", share * n.c_ground_aggressor);
            if (n.grounded) {
                cap("ccva" + index, v, "0", share * n.k * n.c_couple);
                cap("ccvb" + index, v, "0", share * n.k * n.c_couple);
                cap("ccav" + index, a, "0", share * n.c_couple);
                cap("ccbv" + index, b, "0", share * n.c_couple);
            } else {
                cap("ccva" + index, v, a, share * n.c_couple);
                cap("ccvb" + index, v, b, share * n.c_couple);
            }
        }
        out << victim->spice_lines("v0", "victim") << aggressor_a->spice_lines("a0", "aggressor_a")
            << aggressor_b->spice_lines("b0", "aggressor_b");
        for (size_t g = 0; g < groups.size(); ++g)
            out << groups[g]->spice_lines("v" + std::to_string(segments), "s" + std::to_string(g),
                                          "group" + std::to_string(g));
        // Tight Newton tolerances and a small maximum step, so that ngspice is the reference
        out << ".options reltol=1e-6 vntol=1e-9\n";
        out << ".tran 0.01p " << spice(stop) << " 0 0.02p\n";
        out << ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset wr_precision=12\nwrdata wave.txt";
        for (const auto& name : probes()) out << " v(" << name << ")";
        out << "\n.endc\n.end\n";
        return out.str();
    }
};

spice::Waveform run_ngspice(const Rig& rig, const std::string& name) {
    char pattern[] = "/tmp/kaptra-line-solver-XXXXXX";
    fs::path folder = mkdtemp(pattern);
    run_ngspice_in(folder, "set num_threads=1\n", rig.deck());
    spice::Waveform wave = spice::parse_wrdata(files::read(folder / "wave.txt", "ngspice waveform"), name);
    std::error_code ignored;
    fs::remove_all(folder, ignored);
    return wave;
}

const std::vector<double>& waveform_of(const LineSolution& solution, const std::string& name) {
    int index = std::stoi(name.substr(1));
    switch (name[0]) {
        case 'v': return solution.victim.at(index);
        case 'a': return solution.aggressor_a.at(index);
        case 'b': return solution.aggressor_b.at(index);
        default: return solution.stages.at(index);
    }
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at) {
    auto upper = std::lower_bound(time.begin(), time.end(), at);
    if (upper == time.begin()) return value.front();
    if (upper == time.end()) return value.back();
    size_t j = upper - time.begin();
    if (time[j] == at) return value[j];
    return value[j - 1] + (value[j] - value[j - 1]) * (at - time[j - 1]) / (time[j] - time[j - 1]);
}

// First crossing of level, linear between samples, or NaN
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level) {
    for (size_t i = 1; i < time.size(); ++i)
        if ((value[i - 1] - level) * (value[i] - level) <= 0 && value[i] != value[i - 1])
            return time[i - 1] + (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1]);
    return std::numeric_limits<double>::quiet_NaN();
}

struct Agreement {
    double largest = 0;   // volts
    std::string node;
    double at = 0;
    double far_crossing = 0;   // solver minus ngspice
};

Agreement compare(const Rig& rig, const LineSolution& solution, const spice::Waveform& wave) {
    Agreement result;
    for (const auto& name : rig.probes()) {
        const std::vector<double>& reference = wave.at("v(" + name + ")");
        const std::vector<double>& solved = waveform_of(solution, name);
        for (size_t k = 0; k < solution.time.size(); ++k) {
            double difference = std::fabs(solved[k] - interpolate(wave.time, reference, solution.time[k]));
            if (difference > result.largest) {
                result.largest = difference;
                result.node = name;
                result.at = solution.time[k];
            }
        }
    }
    std::string far = "v" + std::to_string(rig.network.segments);
    result.far_crossing =
        crossing(solution.time, waveform_of(solution, far), vdd / 2) - crossing(wave.time, wave.at("v(" + far + ")"), vdd / 2);
    return result;
}

void expect_agreement(const Rig& rig, const std::string& name) {
    LineSolution solution = rig.solve(name);
    spice::Waveform wave = run_ngspice(rig, name);
    Agreement agreement = compare(rig, solution, wave);
    EXPECT_LT(agreement.largest, sample_limit)
        << name << ": " << agreement.node << " at " << agreement.at / ps << " ps";
    ASSERT_TRUE(std::isfinite(agreement.far_crossing)) << name << ": the far node does not cross half the supply";
    EXPECT_LT(std::fabs(agreement.far_crossing), crossing_limit) << name;
    std::cout << name << ": largest difference " << agreement.largest * 1e3 << " mV (" << agreement.node << " at "
              << agreement.at / ps << " ps), far crossing " << agreement.far_crossing / ps << " ps\n";
}

// Linear rig: the victim ramps up through 1 kOhm, the aggressors are held low through their own
// resistors, and two linear groups of unequal counts load the far end
Rig linear_rig(int segments) {
    Rig rig;
    rig.network = bench_network(segments);
    rig.victim = std::make_unique<NortonDriver>(ramp(0, vdd, edge, 20 * ps), 1000, 0.5 * fF);
    rig.aggressor_a = std::make_unique<NortonDriver>(held(0), 500, 1.0 * fF);
    rig.aggressor_b = std::make_unique<NortonDriver>(held(0), 700, 0.8 * fF);
    rig.groups.push_back(std::make_unique<LinearGroup>(2, 0.4 * fF, 0.15 * fF, 0.6 * fF, -8e-5, -1e-4));
    rig.groups.push_back(std::make_unique<LinearGroup>(1, 0.3 * fF, 0.1 * fF, 0.3 * fF, 5e-5, -1.5e-4));
    rig.levels = {0.05, 0.02, -0.02, {0.1, -0.1}};
    return rig;
}

// Nonlinear rig: tanh drivers, the victim rising and both aggressors falling against it at unequal skews,
// and two inverter groups at the far end
Rig nonlinear_rig() {
    Rig rig;
    rig.network = bench_network(2);
    Pwl progress = ramp(0, 1, edge, 40 * ps);
    rig.victim = std::make_unique<TanhDriver>(ramp(0, vdd, edge, 20 * ps), progress, TanhShape{});
    TanhShape strong{2e-4, 0.12, 0.9 * fF, 0.2 * fF, -0.15 * fF};
    rig.aggressor_a = std::make_unique<TanhDriver>(ramp(vdd, 0, edge + 10 * ps, 15 * ps), progress, strong);
    strong.imax = 2.5e-4;
    rig.aggressor_b = std::make_unique<TanhDriver>(ramp(vdd, 0, edge + 16 * ps, 15 * ps), progress, strong);
    rig.groups.push_back(std::make_unique<InverterGroup>(InverterShape{}));
    InverterShape single;
    single.count = 1;
    single.ion = 5e-5;
    single.cm = 0.2 * fF;
    rig.groups.push_back(std::make_unique<InverterGroup>(single));
    rig.levels = {0.1, 0.6, 0.65, {0.6, 0.62}};
    return rig;
}

// Agreement with ngspice

TEST(SurrogateLineSolver, LadderOfTwoSegmentsMatchesNgspice) { expect_agreement(linear_rig(2), "ladder 2"); }

TEST(SurrogateLineSolver, LadderOfFourSegmentsMatchesNgspice) { expect_agreement(linear_rig(4), "ladder 4"); }

TEST(SurrogateLineSolver, SwitchingAggressorsMatchNgspice) {
    Rig rig = linear_rig(2);
    rig.aggressor_a = std::make_unique<NortonDriver>(ramp(vdd, 0, edge + 5 * ps, 15 * ps), 500, 1.0 * fF);
    rig.aggressor_b = std::make_unique<NortonDriver>(ramp(vdd, 0, edge + 12 * ps, 15 * ps), 700, 0.8 * fF);
    rig.levels.aggressor_a = rig.levels.aggressor_b = 0.6;
    expect_agreement(rig, "switching aggressors");
}

TEST(SurrogateLineSolver, GroundedAtZeroMatchesNgspice) {
    Rig rig = linear_rig(2);
    rig.network.grounded = true;
    rig.network.k = 0;
    expect_agreement(rig, "grounded k 0");
}

TEST(SurrogateLineSolver, GroundedAtTwoMatchesNgspice) {
    Rig rig = linear_rig(4);
    rig.network.grounded = true;
    rig.network.k = 2;
    expect_agreement(rig, "grounded k 2");
}

TEST(SurrogateLineSolver, NonlinearLinesMatchNgspice) { expect_agreement(nonlinear_rig(), "nonlinear"); }

// DC start

// Root of a group's current in the stage voltage by bisection, the pin held
double stage_root(const ReceiverGroup& group, double pin) {
    double low = -0.25, high = 0.95;
    EXPECT_LT(group.current(pin, low) * group.current(pin, high), 0) << "the root is not bracketed";
    for (int i = 0; i < 100; ++i) {
        double middle = 0.5 * (low + high);
        if ((group.current(pin, middle) > 0) == (group.current(pin, low) > 0)) low = middle;
        else high = middle;
    }
    return 0.5 * (low + high);
}

TEST(SurrogateLineSolver, DcStartPutsEachStageAtItsOwnLevel) {
    Rig rig = nonlinear_rig();
    LineSolution solution = rig.solve();
    for (size_t g = 0; g < rig.groups.size(); ++g) {
        double level = solution.stages[g][0];
        EXPECT_NEAR(level, stage_root(*rig.groups[g], 0), 1e-6) << g;
        EXPECT_GT(std::fabs(level - rig.levels.stages[g]), 0.05) << "the guess must differ from the solved level";
        for (size_t k = 0; solution.time[k] < edge; ++k) ASSERT_NEAR(solution.stages[g][k], level, 1e-6) << k;
    }
    for (int i = 0; i <= rig.network.segments; ++i) {
        EXPECT_NEAR(solution.victim[i][0], 0, 1e-9);
        EXPECT_NEAR(solution.aggressor_a[i][0], vdd, 1e-9);
        EXPECT_NEAR(solution.aggressor_b[i][0], vdd, 1e-9);
    }
}

TEST(SurrogateLineSolver, StageHeldHighStartsNearGround) {
    Rig rig = nonlinear_rig();
    rig.victim = std::make_unique<TanhDriver>(held(vdd), held(0), TanhShape{});
    rig.levels.victim = 0.6;
    rig.levels.stages = {0.1, 0.08};
    LineSolution solution = rig.solve();
    for (size_t g = 0; g < rig.groups.size(); ++g) {
        EXPECT_NEAR(solution.stages[g][0], stage_root(*rig.groups[g], vdd), 1e-6) << g;
        EXPECT_LT(solution.stages[g][0], 0.01) << g;
    }
}

// Limits

int exact_start_rig(Rig& rig) {
    LineSolution first = rig.solve();
    rig.levels = {0, vdd, vdd, {first.stages[0][0], first.stages[1][0]}};
    LineSolution exact = rig.solve();
    EXPECT_EQ(exact.dc_iterations, 1);
    return exact.newton_iterations;
}

double time_in(const std::string& message) {
    std::smatch match;
    std::regex pattern("at ([-0-9.e+]+) ps");
    if (!std::regex_search(message, match, pattern)) return std::numeric_limits<double>::quiet_NaN();
    return std::stod(match[1]) * ps;
}

TEST(SurrogateLineSolver, NewtonLimitAtWhatAPointNeedsPasses) {
    Rig rig = nonlinear_rig();
    int needed = exact_start_rig(rig);
    ASSERT_GE(needed, 2);
    rig.settings.newton_limit = needed;
    LineSolution solution = rig.solve();
    EXPECT_EQ(solution.newton_iterations, needed);
}

TEST(SurrogateLineSolver, NewtonLimitJustPastWhatAPointNeedsIsError) {
    Rig rig = nonlinear_rig();
    int needed = exact_start_rig(rig);
    ASSERT_GE(needed, 2);
    rig.settings.newton_limit = needed - 1;
    std::string message = error_of([&] { rig.solve("q_test rise anti-phase"); });
    EXPECT_TRUE(contains(message, "q_test rise anti-phase")) << message;
    EXPECT_TRUE(contains(message, "did not converge within " + std::to_string(needed - 1))) << message;
    double time = time_in(message);
    EXPECT_GT(time, start) << message;
    EXPECT_LE(time, rig.stop) << message;
}

TEST(SurrogateLineSolver, DcStartLimitJustPastWhatItNeedsIsError) {
    Rig rig = nonlinear_rig();
    LineSolution solution = rig.solve();
    int needed = solution.dc_iterations;
    ASSERT_GE(needed, 2);
    ASSERT_GE(needed, solution.newton_iterations) << "the DC start must need the most for this case";

    rig.settings.newton_limit = needed;
    EXPECT_EQ(rig.solve().dc_iterations, needed);

    rig.settings.newton_limit = needed - 1;
    std::string message = error_of([&] { rig.solve("q_test dc"); });
    EXPECT_TRUE(contains(message, "q_test dc at 50 ps: DC start of the ")) << message;
}

// A driver or group whose conductance outweighs 2 C / h needs more iterations than the linear nodes,
// which settle in two. Once at a driver and once at the last stage, the limit just below what it needs
// must fail.
TEST(SurrogateLineSolver, NewtonWaitsForTheSlowestNode) {
    for (bool at_stage : {false, true}) {
        Rig rig = linear_rig(2);
        if (at_stage) {
            InverterShape stiff;
            stiff.ion = 3e-4;
            stiff.stage_swing = 0.05;
            stiff.cn = 0.2 * fF;
            rig.groups[1] = std::make_unique<InverterGroup>(stiff);
            rig.levels.stages[1] = 0.68;
        } else {
            TanhShape stiff{1e-3, 0.05, 0.3 * fF, 0.1 * fF, 0};
            rig.aggressor_b = std::make_unique<TanhDriver>(ramp(0, vdd, edge + 5 * ps, 15 * ps), held(0), stiff);
            rig.levels.aggressor_b = 0;
        }
        int needed = rig.solve().newton_iterations;
        std::cout << (at_stage ? "stiff stage" : "stiff driver") << " needs " << needed << " Newton iterations\n";
        ASSERT_GE(needed, 3) << at_stage;
        rig.settings.newton_limit = needed - 1;
        std::string message = error_of([&] { rig.solve("q_test stiff"); });
        EXPECT_TRUE(contains(message, "did not converge within " + std::to_string(needed - 1))) << message;
    }
}

// The DC start's count is the larger of its two phases, whichever that is
TEST(SurrogateLineSolver, DcStartCountsTheSlowerPhase) {
    Rig rig = nonlinear_rig();
    LineSolution settled = rig.solve();
    std::vector<double> stages = {settled.stages[0][0], settled.stages[1][0]};

    for (bool lines_off : {true, false}) {
        Rig trial = nonlinear_rig();
        if (lines_off) trial.levels.stages = stages;
        else trial.levels = {0, vdd, vdd, {0.6, 0.62}};
        int needed = trial.solve().dc_iterations;
        ASSERT_GE(needed, 3) << lines_off;
        trial.settings.newton_limit = needed - 1;
        std::string message = error_of([&] { trial.solve("q_test dc"); });
        std::string phase = lines_off ? "DC start of the lines did not converge" :
                                        "DC start of the receiver stages did not converge";
        EXPECT_TRUE(contains(message, "q_test dc at 50 ps: " + phase)) << message;
    }
}

TEST(SurrogateLineSolver, DriverLeavingItsLevelsMidRunIsError) {
    Rig rig = nonlinear_rig();
    TanhShape narrow{2e-4, 0.12, 0.9 * fF, 0.2 * fF, -0.15 * fF, 0.2, 1.0};
    rig.aggressor_a = std::make_unique<TanhDriver>(ramp(vdd, 0, edge + 10 * ps, 15 * ps), ramp(0, 1, edge, 40 * ps), narrow);
    std::string message = error_of([&] { rig.solve("q_test levels"); });
    EXPECT_TRUE(contains(message, "q_test levels at ")) << message;
    EXPECT_TRUE(contains(message, "tanh driver: ")) << message;
    EXPECT_TRUE(contains(message, "V is outside its levels")) << message;
    double time = time_in(message);
    EXPECT_GT(time, edge + 10 * ps) << message;
    EXPECT_LT(time, rig.stop) << message;
}

TEST(SurrogateLineSolver, GroupLeavingItsLevelsIsError) {
    Rig rig = nonlinear_rig();
    InverterShape narrow;
    narrow.stage_low = 0.1;
    rig.groups[0] = std::make_unique<InverterGroup>(narrow);
    std::string message = error_of([&] { rig.solve("q_test group"); });
    EXPECT_TRUE(contains(message, "q_test group at ")) << message;
    EXPECT_TRUE(contains(message, "inverter group: ")) << message;
    EXPECT_GT(time_in(message), edge) << message;
}

TEST(SurrogateLineSolver, CurrentNotFiniteIsError) {
    Rig rig = linear_rig(2);
    FailingDriver failing(*rig.aggressor_b, 129.9 * ps);
    std::string message = error_of([&] {
        solve_lines(rig.network, *rig.victim, *rig.aggressor_a, failing, rig.receivers(), rig.levels, start, rig.stop,
                    rig.settings, "q_test nan");
    });
    EXPECT_TRUE(contains(message, "q_test nan at 130 ps: a Newton update is not finite")) << message;
}

TEST(SurrogateLineSolver, DcCurrentNotFiniteIsError) {
    Rig rig = linear_rig(2);
    FailingDriver failing(*rig.aggressor_b, 0);
    std::string message = error_of([&] {
        solve_lines(rig.network, *rig.victim, *rig.aggressor_a, failing, rig.receivers(), rig.levels, start, rig.stop,
                    rig.settings, "q_test nan");
    });
    EXPECT_TRUE(contains(message, "q_test nan at 50 ps: DC start of the lines: a Newton update is not finite")) << message;
}

// Grid

TEST(SurrogateLineSolver, GridEndsAtTheFirstSampleAtOrAfterStop) {
    Rig rig = linear_rig(2);
    rig.stop = start + 0.6 * ps;
    LineSolution solution = rig.solve();
    ASSERT_EQ(solution.time.size(), 4u);
    EXPECT_DOUBLE_EQ(solution.time.back(), start + 0.75 * ps);

    rig.stop = start + 1.0 * ps;
    solution = rig.solve();
    ASSERT_EQ(solution.time.size(), 5u);
    EXPECT_DOUBLE_EQ(solution.time.back(), start + 1.0 * ps);
    for (const auto* lines : {&solution.victim, &solution.aggressor_a, &solution.aggressor_b})
        for (const auto& wave : *lines) EXPECT_EQ(wave.size(), 5u);
    ASSERT_EQ(solution.stages.size(), 2u);
    EXPECT_EQ(solution.stages[1].size(), 5u);
}

// Garbled input

void expect_error(Rig& rig, const std::string& part) {
    std::string message = error_of([&] { rig.solve("q_test garbled"); });
    EXPECT_TRUE(contains(message, "q_test garbled")) << message;
    EXPECT_TRUE(contains(message, part)) << message;
}

TEST(SurrogateLineSolver, GarbledSettingsAreErrors) {
    for (double step : {0.0, -0.25 * ps, std::numeric_limits<double>::quiet_NaN()}) {
        Rig rig = linear_rig(2);
        rig.settings.step = step;
        expect_error(rig, "solver step");
    }
    for (double stop : {start, start - 1 * ps}) {
        Rig rig = linear_rig(2);
        rig.stop = stop;
        expect_error(rig, "is not after start");
    }
    Rig rig = linear_rig(2);
    rig.settings.newton_limit = 0;
    expect_error(rig, "Newton limit 0");
    rig = linear_rig(2);
    rig.settings.tolerance = 0;
    expect_error(rig, "Newton tolerance");
    rig = linear_rig(2);
    rig.settings.step = 1e-30;
    expect_error(rig, "steps");
}

TEST(SurrogateLineSolver, GarbledNetworkIsError) {
    Rig rig = linear_rig(2);
    rig.network.segments = 0;
    expect_error(rig, "no segments");
    rig = linear_rig(2);
    rig.network.r_segment = 0;
    expect_error(rig, "segment resistance");
    rig = linear_rig(2);
    rig.network.c_couple = -1 * fF;
    expect_error(rig, "capacitance is negative");
    rig = linear_rig(2);
    rig.network.c_ground_aggressor = std::numeric_limits<double>::infinity();
    expect_error(rig, "capacitance is negative or not finite");
}

TEST(SurrogateLineSolver, GroundedVictimCapacitanceJustBelowZeroIsError) {
    Rig rig = linear_rig(2);
    rig.network.grounded = true;
    double vanishing = -rig.network.c_ground_victim / (2 * rig.network.c_couple);
    rig.network.k = 1.01 * vanishing;
    expect_error(rig, "grounded victim capacitance");
    rig.network.k = 0.99 * vanishing;
    EXPECT_NO_THROW(rig.solve());
}

TEST(SurrogateLineSolver, GarbledReceiversAreErrors) {
    Rig rig = linear_rig(2);
    std::vector<const ReceiverGroup*> receivers = rig.receivers();
    receivers[1] = nullptr;
    std::string message = error_of([&] {
        solve_lines(rig.network, *rig.victim, *rig.aggressor_a, *rig.aggressor_b, receivers, rig.levels, start,
                    rig.stop, rig.settings, "q_test garbled");
    });
    EXPECT_TRUE(contains(message, "q_test garbled: receiver group 1 is missing")) << message;

    rig.groups[0] = std::make_unique<LinearGroup>(0, 0.4 * fF, 0.15 * fF, 0.6 * fF, -8e-5, -1e-4);
    expect_error(rig, "receiver group 0 has count 0");

    rig = linear_rig(2);
    rig.groups[1] = std::make_unique<LinearGroup>(1, 0.3 * fF, -0.1 * fF, 0.3 * fF, 5e-5, -1.5e-4);
    expect_error(rig, "receiver group 1: Miller or stage capacitance");

    rig = linear_rig(2);
    rig.levels.stages.pop_back();
    expect_error(rig, "1 stage start levels for 2 receiver groups");

    rig = linear_rig(2);
    rig.levels.victim = std::numeric_limits<double>::quiet_NaN();
    expect_error(rig, "start level is not finite");
}

}  // namespace
