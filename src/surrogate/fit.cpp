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
    if (!a.allFinite() || !y.allFinite() || !weights.allFinite())
        throw Error(what + ": a term, value or weight that is not a finite number");
    if ((weights.array() < 0).any()) throw Error(what + ": negative weight");

    Eigen::VectorXd root = weights.array().sqrt();
    Eigen::MatrixXd weighted = root.asDiagonal() * a;

    // Columns are scaled to unit length first. The QR rank threshold is relative to the largest column,
    // and a constant term next to terms in farads would otherwise be taken for a dependent set.
    Eigen::VectorXd scale = weighted.colwise().norm().transpose();
    for (Eigen::Index j = 0; j < scale.size(); ++j)
        if (!(scale(j) > 0)) scale(j) = 1;
    weighted = weighted * scale.cwiseInverse().asDiagonal();

    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(weighted);
    if (qr.rank() < a.cols())
        throw Error(what + ": the " + std::to_string(a.cols()) + " terms are dependent on these points (rank " +
                    std::to_string(qr.rank()) + ")");
    return qr.solve(root.cwiseProduct(y)).cwiseQuotient(scale);
}

}  // namespace kaptra::surrogate
