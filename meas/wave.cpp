#include "wave.hpp"

#include <algorithm>
#include <limits>
#include <numeric>
#include <string>

namespace meas {

double mid_level(const Wave& wave, double skip)
{
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (std::size_t i = 0; i < wave.t.size(); ++i) {
        if (wave.t[i] < skip)
            continue;
        low = std::min(low, wave.v[i]);
        high = std::max(high, wave.v[i]);
    }
    if (low > high)
        throw Error("no sample after skip");
    return (low + high) / 2;
}

// A sample exactly at the level counts as a rising crossing and never as a falling one.
std::vector<double> crossings(const Wave& wave, double level, Edge edge, double skip)
{
    std::vector<double> times;
    for (std::size_t i = 1; i < wave.t.size(); ++i) {
        const double v0 = wave.v[i - 1];
        const double v1 = wave.v[i];
        const bool crossed = edge == Edge::rising ? v0 < level && v1 >= level
                                                  : v0 > level && v1 <= level;
        if (!crossed)
            continue;
        const double t = wave.t[i - 1] + (level - v0) / (v1 - v0) * (wave.t[i] - wave.t[i - 1]);
        if (t >= skip)
            times.push_back(t);
    }
    return times;
}

// whole cycles, first to last crossing
double frequency(const std::vector<double>& rising)
{
    if (rising.size() < 3)
        throw Error(std::to_string(rising.size()) + " rising crossings, need 3");
    const double span = rising.back() - rising.front();
    if (span <= 0)
        throw Error("crossings span no time");
    return (rising.size() - 1) / span;
}

// Q lagging I by 90 degrees reads 0, so I and Q swapped read +180.
double quad_error_deg(const std::vector<double>& i_rising, const std::vector<double>& q_rising)
{
    if (i_rising.size() < 3)
        throw Error("I has " + std::to_string(i_rising.size()) + " rising crossings, need 3");

    std::vector<double> phase;
    for (std::size_t k = 0; k + 1 < i_rising.size(); ++k) {
        const double start = i_rising[k];
        const double end = i_rising[k + 1];
        const auto first = std::lower_bound(q_rising.begin(), q_rising.end(), start);
        const auto last = std::lower_bound(q_rising.begin(), q_rising.end(), end);
        if (last - first != 1)
            throw Error("Q has " + std::to_string(last - first) + " rising crossings in I's cycle " +
                        std::to_string(k) + ", need 1");
        phase.push_back(360 * (*first - start) / (end - start));
    }

    // A lag near 0 or 360 would average to nonsense.
    const auto [low, high] = std::minmax_element(phase.begin(), phase.end());
    if (*high - *low > 180)
        throw Error("Q's rising edge wraps around I's");

    return std::accumulate(phase.begin(), phase.end(), 0.0) / phase.size() - 90;
}

}  // namespace meas
