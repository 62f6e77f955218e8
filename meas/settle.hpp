#pragma once

#include <cstddef>

#include "table.hpp"

namespace meas {

struct Settling {
    double time;   // s, on the file's own time axis
    double drift;  // s, magnitude
};

Settling settling(const Wave& error, std::size_t window, double tolerance);

}  // namespace meas
