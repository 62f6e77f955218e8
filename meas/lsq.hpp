#pragma once

#include <string>
#include <vector>

#include "table.hpp"

namespace meas {

// Gaussian elimination with partial pivoting of m x = v; a pivot not above rel_tol times the
// largest entry of m is a singular system, an error named by what.
std::vector<double> solve(std::vector<std::vector<double>> m, std::vector<double> v,
                          const std::string& what, double rel_tol);

// Least squares of rows x = targets by the normal equations, solved with rel_tol as solve takes
// it; fewer rows than unknowns or a singular system is an error named by what.
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows,
                                  const std::vector<double>& targets, const std::string& what,
                                  double rel_tol = 1e-13);

}  // namespace meas
