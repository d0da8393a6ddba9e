#include "surrogate/fit.h"

#include "error.h"

namespace kaptra::surrogate {

Eigen::VectorXd least_squares(const Eigen::MatrixXd& a, const Eigen::VectorXd& y, const Eigen::VectorXd& weights,
                              const std::string& what) {
    if (a.rows() != y.size() || a.rows() != weights.size())
        throw Error(what + ": " + std::to_string(a.rows()) + " rows, " + std::to_string(y.size()) + " values and " +
                    std::to_string(weights.size()) + " weights");
    if (a.rows() < a.cols())
        throw Error(what + ": " + std::to_string(a.rows()) + " points for " + std::to_string(a.cols()) + " coefficients");
    if ((weights.array() < 0).any()) throw Error(what + ": negative weight");

    // Columns are scaled to unit length first, because terms in farads sit next to a constant and the
    // rank test compares pivots with the largest one.
    Eigen::VectorXd root = weights.array().sqrt();
    Eigen::MatrixXd weighted = root.asDiagonal() * a;
    Eigen::VectorXd scale = weighted.colwise().norm().transpose();
    for (Eigen::Index j = 0; j < a.cols(); ++j) {
        if (!(scale(j) > 0))
            throw Error(what + ": term " + std::to_string(j) + " is zero at every weighted point");
        weighted.col(j) /= scale(j);
    }
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(weighted);
    if (qr.rank() < a.cols())
        throw Error(what + ": the " + std::to_string(a.cols()) + " terms are dependent on these points (rank " +
                    std::to_string(qr.rank()) + ")");
    return qr.solve(root.cwiseProduct(y)).cwiseQuotient(scale);
}

}  // namespace kaptra::surrogate
