#pragma once

#include <Eigen/Dense>
#include <string>

namespace kaptra::surrogate {

// Coefficients x that minimise sum_i w_i (a_i x - y_i)^2. Error naming what when there are fewer rows
// than columns, the sizes differ, an entry is not finite, a weight is negative, or the columns are dependent.
Eigen::VectorXd least_squares(const Eigen::MatrixXd& a, const Eigen::VectorXd& y, const Eigen::VectorXd& weights,
                              const std::string& what);

}  // namespace kaptra::surrogate
