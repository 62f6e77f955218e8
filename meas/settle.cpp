#include "settle.hpp"

#include <cmath>
#include <numeric>
#include <string>

namespace meas {

Settling settling(const Wave& error, std::size_t window, double tolerance)
{
    const std::size_t n = error.v.size();
    if (window == 0 || n < 2 * window)
        throw Error(std::to_string(n) + " cycles, need 2 windows of " + std::to_string(window));

    // first sample of the last run inside the tolerance
    std::size_t first_inside = 0;
    for (std::size_t i = 0; i < n; ++i)
        if (std::abs(error.v[i]) > tolerance)
            first_inside = i + 1;
    if (first_inside == n)
        throw Error("phase error is outside the tolerance at the last cycle");

    // means of the last two windows
    const auto end = error.v.end();
    const double last = std::accumulate(end - window, end, 0.0) / window;
    const double before = std::accumulate(end - 2 * window, end - window, 0.0) / window;

    return {error.t[first_inside], std::abs(last - before)};
}

}  // namespace meas
