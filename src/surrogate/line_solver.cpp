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

std::string picoseconds(double time) { return text::number(time * 1e12) + " ps"; }

bool finite_not_negative(double value) { return std::isfinite(value) && value >= 0; }

// A run longer than this is a garbled step or stop, and would not fit in memory anyway
constexpr double most_steps = 1e8;

// Cholesky factor of a symmetric positive definite band matrix, row i holding columns i - band to i
class BandCholesky {
public:
    BandCholesky() = default;

    explicit BandCholesky(const Eigen::MatrixXd& matrix) : size_(static_cast<int>(matrix.rows())) {
        for (int i = 0; i < size_; ++i)
            for (int j = 0; j < size_; ++j)
                if (matrix(i, j) != 0) band_ = std::max(band_, std::abs(i - j));
        factor_.assign(static_cast<size_t>(size_) * (band_ + 1), 0.0);
        for (int i = 0; i < size_; ++i)
            for (int j = std::max(0, i - band_); j <= i; ++j) {
                double sum = matrix(i, j);
                for (int k = std::max(0, i - band_); k < j; ++k) sum -= at(i, k) * at(j, k);
                if (i == j) {
                    if (!(sum > 0)) throw Error("the linear part of the network is not positive definite");
                    at(i, i) = std::sqrt(sum);
                } else {
                    at(i, j) = sum / at(j, j);
                }
            }
    }

    void solve(double* x) const {
        for (int i = 0; i < size_; ++i) {
            double sum = x[i];
            for (int k = std::max(0, i - band_); k < i; ++k) sum -= at(i, k) * x[k];
            x[i] = sum / at(i, i);
        }
        for (int i = size_ - 1; i >= 0; --i) {
            double sum = x[i];
            for (int k = i + 1; k <= std::min(size_ - 1, i + band_); ++k) sum -= at(k, i) * x[k];
            x[i] = sum / at(i, i);
        }
    }

private:
    double& at(int i, int j) { return factor_[static_cast<size_t>(i) * (band_ + 1) + (i - j)]; }
    double at(int i, int j) const { return factor_[static_cast<size_t>(i) * (band_ + 1) + (i - j)]; }

    int size_ = 0;
    int band_ = 0;
    std::vector<double> factor_;
};

// Gaussian elimination with partial pivoting on a row-major square matrix; rhs becomes the solution.
// False on a zero pivot.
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
        for (int row = column + 1; row < size; ++row) {
            double factor = matrix[row * size + column] / matrix[column * size + column];
            if (factor == 0) continue;
            for (int k = column + 1; k < size; ++k) matrix[row * size + k] -= factor * matrix[column * size + k];
            rhs[row] -= factor * rhs[column];
        }
    }
    for (int row = size - 1; row >= 0; --row) {
        double sum = rhs[row];
        for (int k = row + 1; k < size; ++k) sum -= matrix[row * size + k] * rhs[k];
        rhs[row] = sum / matrix[row * size + row];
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

        long steps = std::lround(std::ceil((stop - start) / settings_.step - 1e-6));
        LineSolution solution;
        solution.time.resize(steps + 1);
        for (auto* lines : {&solution.victim, &solution.aggressor_a, &solution.aggressor_b})
            lines->assign(network_.segments + 1, std::vector<double>(steps + 1));
        solution.stages.assign(receivers_.size(), std::vector<double>(steps + 1));

        solution.dc_iterations = dc_start(levels, start);
        record(solution, 0, start);

        for (long k = 1; k <= steps; ++k) {
            double time = start + k * settings_.step;
            history();
            predict();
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

    // Linear network and its elimination
    void assemble() {
        const LineNetwork& n = network_;
        int segments = n.segments;
        groups_ = static_cast<int>(receivers_.size());
        nodes_ = 3 * (segments + 1) + groups_;
        two_over_step_ = 2 / settings_.step;

        Eigen::MatrixXd capacitance = Eigen::MatrixXd::Zero(nodes_, nodes_);
        Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(nodes_, nodes_);
        auto to_ground = [&](int a, double c) { capacitance(a, a) += c; };
        auto between = [](Eigen::MatrixXd& matrix, int a, int b, double value) {
            matrix(a, a) += value;
            matrix(b, b) += value;
            matrix(a, b) -= value;
            matrix(b, a) -= value;
        };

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

        // node sets
        nonlinear_ = {node(0, 0), node(1, 0), node(2, 0), node(0, segments)};
        for (int g = 0; g < groups_; ++g) nonlinear_.push_back(stage_node(g));
        linear_.clear();
        for (int i = 0; i < nodes_; ++i)
            if (std::find(nonlinear_.begin(), nonlinear_.end(), i) == nonlinear_.end()) linear_.push_back(i);
        int m = static_cast<int>(nonlinear_.size()), l = static_cast<int>(linear_.size());

        Eigen::MatrixXd system = two_over_step_ * capacitance + conductance;
        Eigen::MatrixXd linear_block(l, l);
        for (int i = 0; i < l; ++i)
            for (int j = 0; j < l; ++j) linear_block(i, j) = system(linear_[i], linear_[j]);
        try {
            linear_factor_ = BandCholesky(linear_block);
        } catch (const Error& error) {
            garbled(error.what());
        }

        // S = A_LL^-1 A_LM and the reduced matrix K = A_MM - A_ML S
        reach_.assign(static_cast<size_t>(l) * m, 0.0);
        std::vector<double> column(l);
        for (int j = 0; j < m; ++j) {
            for (int i = 0; i < l; ++i) column[i] = system(linear_[i], nonlinear_[j]);
            linear_factor_.solve(column.data());
            for (int i = 0; i < l; ++i) reach_[i * m + j] = column[i];
        }
        reduced_.assign(static_cast<size_t>(m) * m, 0.0);
        for (int i = 0; i < m; ++i)
            for (int j = 0; j < m; ++j) {
                double value = system(nonlinear_[i], nonlinear_[j]);
                for (int k = 0; k < l; ++k) value -= system(nonlinear_[i], linear_[k]) * reach_[k * m + j];
                reduced_[i * m + j] = value;
            }

        // A linear node moves by S times the nonlinear update. In a passive network no row of S sums past
        // one, but we scale the convergence test by the largest row sum so that it holds on every node.
        gain_ = 1;
        for (int i = 0; i < l; ++i) {
            double sum = 0;
            for (int j = 0; j < m; ++j) sum += std::fabs(reach_[i * m + j]);
            gain_ = std::max(gain_, sum);
        }

        coupling_.clear();
        for (int i = 0; i < m; ++i)
            for (int k = 0; k < l; ++k)
                if (system(nonlinear_[i], linear_[k]) != 0)
                    coupling_.push_back({i, k, system(nonlinear_[i], linear_[k])});

        cap_start_.assign(1, 0);
        cap_column_.clear();
        cap_value_.clear();
        for (int i = 0; i < nodes_; ++i) {
            for (int j = 0; j < nodes_; ++j)
                if (capacitance(i, j) != 0) {
                    cap_column_.push_back(j);
                    cap_value_.push_back(capacitance(i, j));
                }
            cap_start_.push_back(static_cast<int>(cap_column_.size()));
        }

        volts_.assign(nodes_, 0.0);
        history_.assign(nodes_, 0.0);
        charge_.assign(nodes_, 0.0);
        linear_part_.assign(l, 0.0);
        target_.assign(m, 0.0);
        x_.assign(m, 0.0);
        matrix_.assign(static_cast<size_t>(m) * m, 0.0);
        update_.assign(m, 0.0);
    }

    // DC start: every capacitor open, so a line sits at one level where its driver's current is zero, and
    // a stage sits where its group's current is zero at the victim's level. We settle the lines before the
    // stages, because a stage's Newton step taken from a guessed pin level can leave its table.
    int dc_start(const StartLevels& levels, double start) {
        std::vector<double> line_levels = {levels.victim, levels.aggressor_a, levels.aggressor_b};
        int line_iterations = settle(line_levels, "DC start of the lines", start,
                                     [&](size_t line, double volts, double& current, double& slope) {
                                         current = drivers_[line]->current(start, volts);
                                         slope = drivers_[line]->conductance(start, volts);
                                     });

        std::vector<double> stage_levels = levels.stages;
        double pin = line_levels[0];
        int stage_iterations = settle(stage_levels, "DC start of the receiver stages", start,
                                      [&](size_t g, double volts, double& current, double& slope) {
                                          current = receivers_[g]->current(pin, volts);
                                          slope = receivers_[g]->current_by_stage(pin, volts);
                                      });

        for (int position = 0; position <= network_.segments; ++position)
            for (int line = 0; line < 3; ++line) volts_[node(line, position)] = line_levels[line];
        for (int g = 0; g < groups_; ++g) volts_[stage_node(g)] = stage_levels[g];
        for (int i = 0; i < nodes_; ++i) history_[i] = two_over_step_ * volts_[i];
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

    // Trapezoidal companion in current form: with w = 2 v / h + dv/dt at the last point, the new slope is
    // 2 v / h - w and the capacitor currents are C (2 v / h - w), so C w is the history source
    void history() {
        for (int i = 0; i < nodes_; ++i) {
            double sum = 0;
            for (int e = cap_start_[i]; e < cap_start_[i + 1]; ++e) sum += cap_value_[e] * history_[cap_column_[e]];
            charge_[i] = sum;
        }
        int l = static_cast<int>(linear_.size()), m = static_cast<int>(nonlinear_.size());
        for (int k = 0; k < l; ++k) linear_part_[k] = charge_[linear_[k]];
        linear_factor_.solve(linear_part_.data());
        for (int i = 0; i < m; ++i) target_[i] = charge_[nonlinear_[i]];
        for (const auto& entry : coupling_) target_[entry.row] -= entry.value * linear_part_[entry.column];
    }

    // linear extrapolation along the last slope
    void predict() {
        for (size_t i = 0; i < nonlinear_.size(); ++i) {
            int at = nonlinear_[i];
            x_[i] = settings_.step * history_[at] - volts_[at];
        }
    }

    void evaluate(double time) {
        int m = static_cast<int>(nonlinear_.size());
        std::copy(reduced_.begin(), reduced_.end(), matrix_.begin());
        for (int i = 0; i < m; ++i) {
            double sum = -target_[i];
            for (int j = 0; j < m; ++j) sum += reduced_[i * m + j] * x_[j];
            update_[i] = -sum;
        }

        for (int line = 0; line < 3; ++line) {
            double volts = x_[line];
            double slope = two_over_step_ * volts - history_[nonlinear_[line]];
            double c = drivers_[line]->capacitance(time, volts);
            update_[line] -= c * slope - drivers_[line]->current(time, volts);
            matrix_[line * m + line] += c * two_over_step_ - drivers_[line]->conductance(time, volts);
        }

        const int pin = 3;
        double p = x_[pin];
        double pin_slope = two_over_step_ * p - history_[nonlinear_[pin]];
        for (int g = 0; g < groups_; ++g) {
            const ReceiverGroup& group = *receivers_[g];
            int row = 4 + g;
            double n = x_[row], count = counts_[g];
            double cp = count * group.pin_capacitance(p);
            update_[pin] -= cp * pin_slope;
            matrix_[pin * m + pin] += cp * two_over_step_;
            update_[row] += count * group.current(p, n);
            matrix_[row * m + row] -= count * group.current_by_stage(p, n);
            matrix_[row * m + pin] -= count * group.current_by_pin(p, n);
        }
    }

    int newton(double time) {
        int m = static_cast<int>(nonlinear_.size());
        double largest = 0;
        for (int iteration = 1; iteration <= settings_.newton_limit; ++iteration) {
            try {
                evaluate(time);
            } catch (const Error& error) {
                fail(error.what(), time);
            }
            if (!solve_small(matrix_.data(), update_.data(), m)) fail("the Newton matrix is singular", time);

            largest = 0;
            for (int i = 0; i < m; ++i) {
                if (!std::isfinite(update_[i])) fail("a Newton update is not finite", time);
                x_[i] += update_[i];
                largest = std::max(largest, std::fabs(update_[i]));
            }
            if (largest * gain_ < settings_.tolerance) return iteration;
        }
        fail("Newton did not converge within " + std::to_string(settings_.newton_limit) + " iterations (last update " +
                 text::number(largest) + " V)",
             time);
    }

    void advance() {
        int m = static_cast<int>(nonlinear_.size()), l = static_cast<int>(linear_.size());
        for (int i = 0; i < m; ++i) volts_[nonlinear_[i]] = x_[i];
        for (int k = 0; k < l; ++k) {
            double value = linear_part_[k];
            for (int j = 0; j < m; ++j) value -= reach_[k * m + j] * x_[j];
            volts_[linear_[k]] = value;
        }
        for (int i = 0; i < nodes_; ++i) history_[i] = 2 * two_over_step_ * volts_[i] - history_[i];
    }

    void record(LineSolution& solution, long k, double time) const {
        solution.time[k] = time;
        for (int position = 0; position <= network_.segments; ++position) {
            solution.victim[position][k] = volts_[node(0, position)];
            solution.aggressor_a[position][k] = volts_[node(1, position)];
            solution.aggressor_b[position][k] = volts_[node(2, position)];
        }
        for (int g = 0; g < groups_; ++g) solution.stages[g][k] = volts_[stage_node(g)];
    }

    struct Entry {
        int row, column;
        double value;
    };

    const LineNetwork& network_;
    const LineDriver* drivers_[3];
    const std::vector<const ReceiverGroup*>& receivers_;
    const SolverSettings& settings_;
    const std::string& label_;

    int groups_ = 0, nodes_ = 0;
    double two_over_step_ = 0, gain_ = 1;
    std::vector<double> counts_;
    std::vector<int> nonlinear_, linear_;   // v0, a0, b0, vN, stages; the rest in node order
    BandCholesky linear_factor_;
    std::vector<double> reach_;             // S, linear by nonlinear
    std::vector<double> reduced_;           // K, nonlinear by nonlinear
    std::vector<Entry> coupling_;           // A_ML
    std::vector<int> cap_start_, cap_column_;
    std::vector<double> cap_value_;

    std::vector<double> volts_, history_, charge_, linear_part_, target_, x_, matrix_, update_;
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
