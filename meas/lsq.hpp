#pragma once

#include <string>
#include <vector>

#include "table.hpp"

namespace meas {

// Least squares of rows x = targets; fewer rows than unknowns or a singular system is an error
// named by what.
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows,
                                  const std::vector<double>& targets, const std::string& what);

}  // namespace meas
