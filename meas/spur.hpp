#pragma once

#include "table.hpp"

namespace meas {

double amplitude_at(const Wave& wave, double frequency, double skip);
double ref_spur_dbc(double amplitude, double kvco_hz_per_v, double fref);

}  // namespace meas
