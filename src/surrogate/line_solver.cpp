// Trapezoidal solve of the coupled lines with their drivers and receiver stages. Everything but the
// drivers' nodes (v0, a0, b0), the far victim node and the receiver stage nodes is linear, so we factor
// the linear nodes once at the fixed step and eliminate them (a Schur complement). Each Newton iteration
// then solves only those few nonlinear nodes, and the linear nodes follow from them at every time point.

#include "surrogate/line_solver.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

#include "error.h"
#include "text.h"

namespace kaptra::surrogate {

namespace {

using Matrix = Eigen::Matrix<double, Eigen::Dynamic, Eigen::Dynamic, Eigen::RowMajor>;
using Vector = Eigen::VectorXd;

std::string picoseconds(double time) { return text::number(time * 1e12) + " ps"; }

bool finite_not_negative(double value) { return std::isfinite(value) && value >= 0; }

// A run longer than this is a garbled step or stop, and would not fit in memory anyway
constexpr double most_steps = 1e8;

// The nonlinear unknowns start with v0, a0, b0 and vN, and the stage nodes follow
constexpr int pin = 3;
constexpr int core = 4;

// y += sign a x, in plain loops because Eigen's matrix-vector product costs more than the work at these
// few rows
void multiply_add(const Matrix& a, const double* x, double* y, double sign) {
    const long rows = a.rows(), columns = a.cols();
    const double* row = a.data();
    for (long i = 0; i < rows; ++i, row += columns) {
        double sum = 0;
        for (long j = 0; j < columns; ++j) sum += row[j] * x[j];
        y[i] += sign * sum;
    }
}

// Gaussian elimination with partial pivoting on a row-major square matrix, solved in place in rhs.
// False on a zero pivot. Each pivot is replaced by its inverse on the way.
bool solve_small(double* matrix, double* rhs, int size) {
    for (int column = 0; column < size; ++column) {
        int pivot = column;
        for (int row = column + 1; row < size; ++row)
            if (std::fabs(matrix[row * size + column]) > std::fabs(matrix[pivot * size + column])) pivot = row;
        if (matrix[pivot * size + column] == 0) return false;
        if (pivot != column) {
            for (int k = column; k < size; ++k) std::swap(matrix[pivot * size + k], matrix[column * size + k]);
            std::swap(rhs[pivot], rhs[column]);
        }
        double inverse = 1 / matrix[column * size + column];
        matrix[column * size + column] = inverse;
        for (int row = column + 1; row < size; ++row) {
            double factor = matrix[row * size + column] * inverse;
            if (factor == 0) continue;
            for (int k = column + 1; k < size; ++k) matrix[row * size + k] -= factor * matrix[column * size + k];
            rhs[row] -= factor * rhs[column];
        }
    }
    for (int row = size - 1; row >= 0; --row) {
        double sum = rhs[row];
        for (int k = row + 1; k < size; ++k) sum -= matrix[row * size + k] * rhs[k];
        rhs[row] = sum * matrix[row * size + row];
    }
    return true;
}

class Solver {
public:
    Solver(const LineNetwork& network, const LineDriver* const drivers[3],
           const std::vector<const ReceiverGroup*>& receivers, const SolverSettings& settings,
           const std::string& label)
        : network_(network), receivers_(receivers), settings_(settings), label_(label) {
        for (int line = 0; line < 3; ++line) drivers_[line] = drivers[line];
    }

    LineSolution run(const StartLevels& levels, double start, double stop) {
        check(levels, start, stop);
        assemble();

        // output grid
        long steps = std::lround(std::ceil((stop - start) / settings_.step - 1e-6));
        LineSolution solution;
        solution.time.resize(steps + 1);
        for (auto* lines : {&solution.victim, &solution.aggressor_a, &solution.aggressor_b})
            lines->assign(network_.segments + 1, std::vector<double>(steps + 1));
        solution.stages.assign(receivers_.size(), std::vector<double>(steps + 1));

        solution.dc_iterations = dc_start(levels, start);
        record(solution, 0, start);

        // time steps
        for (long k = 1; k <= steps; ++k) {
            double time = start + k * settings_.step;
            target_.setZero();
            multiply_add(transfer_, history_.data(), target_.data(), 1);
            x_ = settings_.step * history_.head(nonlinear_) - volts_.head(nonlinear_);
            solution.newton_iterations = std::max(solution.newton_iterations, newton(time));
            advance();
            record(solution, k, time);
        }
        return solution;
    }

private:
    int node(int line, int position) const { return 3 * position + line; }
    int stage_node(int group) const { return 3 * (network_.segments + 1) + group; }

    [[noreturn]] void fail(const std::string& what, double time) const {
        throw Error(label_ + " at " + picoseconds(time) + ": " + what);
    }
    [[noreturn]] void garbled(const std::string& what) const { throw Error(label_ + ": " + what); }

    void check(const StartLevels& levels, double start, double stop) const {
        const LineNetwork& n = network_;
        if (n.segments < 1) garbled("the line network has no segments (" + std::to_string(n.segments) + ")");
        if (!(std::isfinite(n.r_segment) && n.r_segment > 0))
            garbled("segment resistance " + text::number(n.r_segment) + " ohm is not positive");
        if (!finite_not_negative(n.c_ground_victim) || !finite_not_negative(n.c_ground_aggressor) ||
            !finite_not_negative(n.c_couple))
            garbled("a line capacitance is negative or not finite (victim " + text::number(n.c_ground_victim) +
                    " F, aggressor " + text::number(n.c_ground_aggressor) + " F, coupling " +
                    text::number(n.c_couple) + " F)");
        if (n.grounded) {
            if (!std::isfinite(n.k)) garbled("grounded factor k is not finite");
            double victim_node = n.c_ground_victim + 2 * n.k * n.c_couple;
            if (!(victim_node > 0))
                garbled("grounded victim capacitance per segment " + text::number(victim_node) + " F at k " +
                        text::number(n.k) + " is not positive");
        }

        const SolverSettings& s = settings_;
        if (!(std::isfinite(s.step) && s.step > 0)) garbled("solver step " + text::number(s.step) + " s is not positive");
        if (s.newton_limit < 1) garbled("Newton limit " + std::to_string(s.newton_limit) + " is below one iteration");
        if (!(std::isfinite(s.tolerance) && s.tolerance > 0))
            garbled("Newton tolerance " + text::number(s.tolerance) + " V is not positive");
        if (!std::isfinite(start) || !std::isfinite(stop)) garbled("start or stop time is not finite");
        if (!(stop > start))
            garbled("stop " + picoseconds(stop) + " is not after start " + picoseconds(start));
        if ((stop - start) / s.step > most_steps)
            garbled("a run from " + picoseconds(start) + " to " + picoseconds(stop) + " at " + picoseconds(s.step) +
                    " takes more than " + text::number(most_steps) + " steps");

        for (size_t g = 0; g < receivers_.size(); ++g) {
            const ReceiverGroup* group = receivers_[g];
            std::string name = "receiver group " + std::to_string(g);
            if (!group) garbled(name + " is missing");
            if (group->count() < 1) garbled(name + " has count " + std::to_string(group->count()));
            if (!finite_not_negative(group->miller_capacitance()) || !finite_not_negative(group->stage_capacitance()))
                garbled(name + ": Miller or stage capacitance is negative or not finite");
        }
        if (levels.stages.size() != receivers_.size())
            garbled(std::to_string(levels.stages.size()) + " stage start levels for " +
                    std::to_string(receivers_.size()) + " receiver groups");
        bool finite = std::isfinite(levels.victim) && std::isfinite(levels.aggressor_a) &&
                      std::isfinite(levels.aggressor_b);
        for (double level : levels.stages) finite = finite && std::isfinite(level);
        if (!finite) garbled("a start level is not finite");
    }

    // Linear network and its elimination. Internally the unknowns are ordered v0, a0, b0, vN, the stages,
    // and then the linear nodes.
    void assemble() {
        const LineNetwork& n = network_;
        int segments = n.segments;
        groups_ = static_cast<int>(receivers_.size());
        nodes_ = 3 * (segments + 1) + groups_;
        two_over_step_ = 2 / settings_.step;

        // node order
        std::vector<int> order = {node(0, 0), node(1, 0), node(2, 0), node(0, segments)};
        for (int g = 0; g < groups_; ++g) order.push_back(stage_node(g));
        nonlinear_ = static_cast<int>(order.size());
        for (int i = 0; i < nodes_; ++i)
            if (std::find(order.begin(), order.end(), i) == order.end()) order.push_back(i);
        linear_ = nodes_ - nonlinear_;
        internal_.assign(nodes_, 0);
        for (int i = 0; i < nodes_; ++i) internal_[order[i]] = i;

        Matrix capacitance = Matrix::Zero(nodes_, nodes_);
        Matrix conductance = Matrix::Zero(nodes_, nodes_);
        auto to_ground = [&](int a, double c) { capacitance(internal_[a], internal_[a]) += c; };
        auto between = [&](Matrix& matrix, int a, int b, double value) {
            a = internal_[a];
            b = internal_[b];
            matrix(a, a) += value;
            matrix(b, b) += value;
            matrix(a, b) -= value;
            matrix(b, a) -= value;
        };

        // line capacitances and resistors
        for (int position = 0; position <= segments; ++position) {
            double share = (position == 0 || position == segments) ? 0.5 : 1.0;
            int victim = node(0, position), a = node(1, position), b = node(2, position);
            to_ground(victim, share * n.c_ground_victim);
            to_ground(a, share * n.c_ground_aggressor);
            to_ground(b, share * n.c_ground_aggressor);
            if (n.grounded) {
                to_ground(victim, share * 2 * n.k * n.c_couple);
                to_ground(a, share * n.c_couple);
                to_ground(b, share * n.c_couple);
            } else {
                between(capacitance, victim, a, share * n.c_couple);
                between(capacitance, victim, b, share * n.c_couple);
            }
        }
        for (int position = 0; position < segments; ++position)
            for (int line = 0; line < 3; ++line)
                between(conductance, node(line, position), node(line, position + 1), 1 / n.r_segment);

        // The stage equation is scaled by the group's count, so the lumped copies stay a symmetric network
        counts_.clear();
        for (int g = 0; g < groups_; ++g) {
            double count = receivers_[g]->count();
            counts_.push_back(count);
            between(capacitance, node(0, segments), stage_node(g), count * receivers_[g]->miller_capacitance());
            to_ground(stage_node(g), count * receivers_[g]->stage_capacitance());
        }

        // With w = 2 v / h + dv/dt at the last point, the trapezoidal slope at the new point is 2 v / h - w,
        // so (2 C / h + G) v = C w - (nonlinear currents). The linear rows give v_L = Y w - S x for the
        // nonlinear unknowns x, which leaves K x + f(x) = P w on the nonlinear rows.
        int m = nonlinear_, l = linear_;
        Matrix system = two_over_step_ * capacitance + conductance;
        Eigen::LLT<Eigen::MatrixXd> factor(system.bottomRightCorner(l, l));
        if (factor.info() != Eigen::Success) garbled("the linear part of the network is not positive definite");
        follow_ = factor.solve(Eigen::MatrixXd(capacitance.bottomRows(l)));
        reach_ = factor.solve(Eigen::MatrixXd(system.bottomLeftCorner(l, m)));
        transfer_ = capacitance.topRows(m) - system.topRightCorner(m, l) * follow_;
        reduced_ = system.topLeftCorner(m, m) - system.topRightCorner(m, l) * reach_;

        // A linear node moves by S times the nonlinear update. In a passive network no row of S sums past
        // one, but we scale the convergence test by the largest row sum so that it holds on every node.
        gain_ = std::max(1.0, reach_.cwiseAbs().rowwise().sum().maxCoeff());

        volts_ = Vector::Zero(nodes_);
        history_ = Vector::Zero(nodes_);
        target_ = Vector::Zero(m);
        x_ = Vector::Zero(m);
        update_ = Vector::Zero(m);
        stage_diagonal_.assign(groups_, 0.0);
        stage_by_pin_.assign(groups_, 0.0);
    }

    // With every capacitor open, a line sits at one level where its driver's current is zero, and a stage
    // sits where its group's current is zero at the victim's level. We settle the lines before the stages,
    // because a stage's Newton step taken from a guessed pin level can leave its table.
    int dc_start(const StartLevels& levels, double start) {
        std::vector<double> line_levels = {levels.victim, levels.aggressor_a, levels.aggressor_b};
        int line_iterations = settle(line_levels, "DC start of the lines", start,
                                     [&](size_t line, double volts, double& current, double& slope) {
                                         current = drivers_[line]->current(start, volts);
                                         slope = drivers_[line]->conductance(start, volts);
                                     });

        std::vector<double> stage_levels = levels.stages;
        double pin_level = line_levels[0];
        int stage_iterations = settle(stage_levels, "DC start of the receiver stages", start,
                                      [&](size_t g, double volts, double& current, double& slope) {
                                          current = receivers_[g]->current(pin_level, volts);
                                          slope = receivers_[g]->current_by_stage(pin_level, volts);
                                      });

        for (int position = 0; position <= network_.segments; ++position)
            for (int line = 0; line < 3; ++line) volts_(internal_[node(line, position)]) = line_levels[line];
        for (int g = 0; g < groups_; ++g) volts_(internal_[stage_node(g)]) = stage_levels[g];
        history_ = two_over_step_ * volts_;
        return std::max(line_iterations, stage_iterations);
    }

    // Newton on unknowns that do not depend on each other, each with its own current and slope
    template <typename Equation>
    int settle(std::vector<double>& levels, const std::string& what, double start, Equation equation) const {
        double largest = 0;
        for (int iteration = 1; iteration <= settings_.newton_limit; ++iteration) {
            largest = 0;
            for (size_t i = 0; i < levels.size(); ++i) {
                double current = 0, slope = 0;
                try {
                    equation(i, levels[i], current, slope);
                } catch (const Error& error) {
                    fail(what + ": " + error.what(), start);
                }
                double step = -current / slope;
                if (!std::isfinite(step)) fail(what + ": a Newton update is not finite", start);
                levels[i] += step;
                largest = std::max(largest, std::fabs(step));
            }
            if (largest < settings_.tolerance) return iteration;
        }
        fail(what + " did not converge within " + std::to_string(settings_.newton_limit) +
                 " Newton iterations (last update " + text::number(largest) + " V)",
             start);
    }

    // Newton right-hand side -F(x) on every nonlinear row, the Jacobian of v0, a0, b0 and vN in core_, and
    // each stage row's two entries apart. The Jacobian leaves out dC/dv.
    void evaluate(double time) {
        update_ = target_;
        multiply_add(reduced_, x_.data(), update_.data(), -1);
        for (int i = 0; i < core; ++i)
            for (int j = 0; j < core; ++j) core_[i * core + j] = reduced_(i, j);

        // drivers
        for (int line = 0; line < 3; ++line) {
            double volts = x_(line);
            double slope = two_over_step_ * volts - history_(line);
            DriverPoint point = drivers_[line]->at(time, volts);
            update_(line) -= point.capacitance * slope - point.current;
            core_[line * core + line] += point.capacitance * two_over_step_ - point.conductance;
        }

        // receiver groups
        double p = x_(pin);
        double pin_slope = two_over_step_ * p - history_(pin);
        for (int g = 0; g < groups_; ++g) {
            const ReceiverGroup& group = *receivers_[g];
            int row = core + g;
            double n = x_(row), count = counts_[g];
            double cp = count * group.pin_capacitance(p);
            update_(pin) -= cp * pin_slope;
            core_[pin * core + pin] += cp * two_over_step_;
            StagePoint point = group.at(p, n);
            update_(row) += count * point.current;
            stage_diagonal_[g] = reduced_(row, row) - count * point.by_stage;
            stage_by_pin_[g] = reduced_(row, pin) - count * point.by_pin;
        }
    }

    int newton(double time) {
        double largest = 0;
        for (int iteration = 1; iteration <= settings_.newton_limit; ++iteration) {
            try {
                evaluate(time);
            } catch (const Error& error) {
                fail(error.what(), time);
            }

            // A stage row holds only its own stage and the pin, so each stage folds into the pin row
            for (int g = 0; g < groups_; ++g) {
                int row = core + g;
                if (stage_diagonal_[g] == 0) fail("the Newton matrix is singular at a receiver stage", time);
                double ratio = reduced_(pin, row) / stage_diagonal_[g];
                core_[pin * core + pin] -= ratio * stage_by_pin_[g];
                update_(pin) -= ratio * update_(row);
            }
            if (!solve_small(core_, update_.data(), core)) fail("the Newton matrix is singular", time);
            for (int g = 0; g < groups_; ++g) {
                int row = core + g;
                update_(row) = (update_(row) - stage_by_pin_[g] * update_(pin)) / stage_diagonal_[g];
            }

            // convergence
            if (!update_.allFinite()) fail("a Newton update is not finite", time);
            x_ += update_;
            largest = update_.cwiseAbs().maxCoeff();
            if (largest * gain_ < settings_.tolerance) return iteration;
        }
        fail("Newton did not converge within " + std::to_string(settings_.newton_limit) + " iterations (last update " +
                 text::number(largest) + " V)",
             time);
    }

    void advance() {
        volts_.head(nonlinear_) = x_;
        double* linear_volts = volts_.data() + nonlinear_;
        std::fill(linear_volts, linear_volts + linear_, 0.0);
        multiply_add(follow_, history_.data(), linear_volts, 1);
        multiply_add(reach_, x_.data(), linear_volts, -1);
        history_ = 2 * two_over_step_ * volts_ - history_;
    }

    void record(LineSolution& solution, long k, double time) const {
        solution.time[k] = time;
        for (int position = 0; position <= network_.segments; ++position) {
            solution.victim[position][k] = volts_(internal_[node(0, position)]);
            solution.aggressor_a[position][k] = volts_(internal_[node(1, position)]);
            solution.aggressor_b[position][k] = volts_(internal_[node(2, position)]);
        }
        for (int g = 0; g < groups_; ++g) solution.stages[g][k] = volts_(core + g);
    }

    const LineNetwork& network_;
    const LineDriver* drivers_[3];
    const std::vector<const ReceiverGroup*>& receivers_;
    const SolverSettings& settings_;
    const std::string& label_;

    int groups_ = 0, nodes_ = 0, nonlinear_ = 0, linear_ = 0;
    double two_over_step_ = 0, gain_ = 1;
    std::vector<double> counts_;
    std::vector<int> internal_;   // internal index of each node
    Matrix follow_, reach_;       // Y and S, linear by all nodes and by nonlinear
    Matrix transfer_, reduced_;   // P and K, nonlinear by all nodes and by nonlinear

    Vector volts_, history_, target_, x_, update_;
    double core_[core * core] = {};
    std::vector<double> stage_diagonal_, stage_by_pin_;
};

}  // namespace

LineSolution solve_lines(const LineNetwork& network, const LineDriver& victim, const LineDriver& aggressor_a,
                         const LineDriver& aggressor_b, const std::vector<const ReceiverGroup*>& receivers,
                         const StartLevels& levels, double start, double stop, const SolverSettings& settings,
                         const std::string& label) {
    const LineDriver* drivers[3] = {&victim, &aggressor_a, &aggressor_b};
    return Solver(network, drivers, receivers, settings, label).run(levels, start, stop);
}

}  // namespace kaptra::surrogate
