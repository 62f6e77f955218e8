#pragma once

#include <vector>

#include "table.hpp"

namespace meas {

enum class Edge { rising, falling };

double mid_level(const Wave& wave, double skip);
std::vector<double> crossings(const Wave& wave, double level, Edge edge, double skip);
double frequency(const std::vector<double>& rising);
double quad_error_deg(const std::vector<double>& i_rising, const std::vector<double>& q_rising);

}  // namespace meas
