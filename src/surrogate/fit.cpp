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

    Eigen::VectorXd root = weights.array().sqrt();
    Eigen::MatrixXd weighted = root.asDiagonal() * a;
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(weighted);
    if (qr.rank() < a.cols())
        throw Error(what + ": the " + std::to_string(a.cols()) + " terms are dependent on these points (rank " +
                    std::to_string(qr.rank()) + ")");
    return qr.solve(root.cwiseProduct(y));
}

}  // namespace kaptra::surrogate
