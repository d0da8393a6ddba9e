#pragma once

#include <string>
#include <vector>

namespace kaptra::surrogate {

struct DriverPoint {
    double current, conductance, capacitance;
};

// A driver cell at the near end of a line: the current it pushes into its output node and the output's
// own capacitance, both at a time (seconds, deck time) and an output voltage. Error naming the cell when
// the voltage leaves the tabulated levels. The solver asks for all three at once through at(), which a
// driver can override to share the table search between them.
class LineDriver {
public:
    virtual ~LineDriver() = default;
    virtual double current(double time, double volts) const = 0;       // into the node, amperes
    virtual double conductance(double time, double volts) const = 0;   // d current / d volts
    virtual double capacitance(double time, double volts) const = 0;   // farads
    virtual DriverPoint at(double time, double volts) const {
        return {current(time, volts), conductance(time, volts), capacitance(time, volts)};
    }
};

struct StagePoint {
    double current, by_pin, by_stage;
};

// One channel-connected group of a receiver's first stage at the far end of the victim line, count
// copies lumped. The group drives its own stage node n from the pin p:
//
//     pin:   count (Cp(p) dp/dt + Cm d(p - n)/dt)
//     stage: Cn dn/dt + Cm d(n - p)/dt = I(p, n)
//
// As with a driver, at() gives the current and both derivatives at once.
class ReceiverGroup {
public:
    virtual ~ReceiverGroup() = default;
    virtual int count() const = 0;
    virtual double current(double pin, double stage) const = 0;            // into the stage node
    virtual double current_by_pin(double pin, double stage) const = 0;     // dI/dp
    virtual double current_by_stage(double pin, double stage) const = 0;   // dI/dn
    virtual double pin_capacitance(double pin) const = 0;                  // Cp(p)
    virtual double miller_capacitance() const = 0;                         // Cm
    virtual double stage_capacitance() const = 0;                          // Cn
    virtual StagePoint at(double pin, double stage) const {
        return {current(pin, stage), current_by_pin(pin, stage), current_by_stage(pin, stage)};
    }
};

// The bench's segmented RC of the three lines (victim v between aggressors a and b), per segment as the
// coupled-net deck writes it: a series resistor, half the ground capacitance at each end of a segment and
// half of Cc to each aggressor at every victim node (ends at half share). A grounded line moves every
// coupling cap to ground, k times on the victim and once on the aggressors.
struct LineNetwork {
    int segments = 0;
    double r_segment = 0;               // ohms
    double c_ground_victim = 0;         // per segment, farads
    double c_ground_aggressor = 0;
    double c_couple = 0;                // per segment, to each aggressor
    bool grounded = false;
    double k = 1;
};

// Where the DC start's Newton iterations begin: each driver's line, and one level per receiver group in
// the order given (the stage's settled level is a good guess)
struct StartLevels {
    double victim = 0, aggressor_a = 0, aggressor_b = 0;   // volts
    std::vector<double> stages;
};

struct SolverSettings {
    double step = 0.25e-12;
    int newton_limit = 50;       // iterations per time point, and for the DC start
    double tolerance = 1e-6;     // volts, largest Newton update at convergence
};

// Every node's waveform on the solver's grid (start + k step, up to the first sample at or after stop).
// victim[i] is node vi (v0..vN), likewise a and b, and stages holds one stage node per receiver group in
// the order given. The iteration counts are the most that the DC start and any one time point took.
struct LineSolution {
    std::vector<double> time;
    std::vector<std::vector<double>> victim, aggressor_a, aggressor_b, stages;
    int dc_iterations = 0;
    int newton_iterations = 0;
};

// Fixed-step trapezoidal integration of the three lines from a DC start at start to stop, with Newton
// iterations on every node. The DC start solves the network with every capacitor open at the drivers'
// currents at start, the lines first and then the stages, each by Newton from levels. A capacitance that
// depends on time and voltage enters as C(t, v) dv/dt, and its dC/dv is left out of the Newton matrix.
// Error naming label and the time when Newton does not converge within the limit, a value is not finite,
// or a driver or group leaves its table. A garbled network, settings or receiver is an Error naming label.
LineSolution solve_lines(const LineNetwork& network, const LineDriver& victim, const LineDriver& aggressor_a,
                         const LineDriver& aggressor_b, const std::vector<const ReceiverGroup*>& receivers,
                         const StartLevels& levels, double start, double stop, const SolverSettings& settings,
                         const std::string& label);

}  // namespace kaptra::surrogate
