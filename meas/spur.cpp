#include "spur.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <vector>

namespace meas {

constexpr double pi = 3.14159265358979323846;

// Single-bin DFT over whole periods after skip. Each segment's integral is exact for the
// piecewise-linear wave, so neither the uneven time step nor the DC level leaks into the bin.
double amplitude_at(const Wave& wave, double frequency, double skip)
{
    if (!(frequency > 0))
        throw Error("frequency must be positive");
    const double start = std::max(skip, wave.t.front());

    // A run that ends on a whole period must not lose it to rounding.
    const double periods = std::floor((wave.t.back() - start) * frequency + 1e-6);
    if (periods < 1)
        throw Error("less than one whole period after skip");
    const double end = std::min(start + periods / frequency, wave.t.back());

    const double omega = 2 * pi * frequency;
    const std::complex<double> j(0, 1);
    auto value_at = [&](double t) {
        const auto i = std::upper_bound(wave.t.begin(), wave.t.end(), t) - wave.t.begin();
        if (i == 0)
            return wave.v.front();
        if (static_cast<std::size_t>(i) == wave.t.size())
            return wave.v.back();
        const double t0 = wave.t[i - 1];
        const double t1 = wave.t[i];
        return wave.v[i - 1] + (wave.v[i] - wave.v[i - 1]) * (t - t0) / (t1 - t0);
    };

    // window samples, time from start
    std::vector<double> t{0};
    std::vector<double> v{value_at(start)};
    for (std::size_t i = 0; i < wave.t.size(); ++i)
        if (wave.t[i] > start && wave.t[i] < end) {
            t.push_back(wave.t[i] - start);
            v.push_back(wave.v[i]);
        }
    t.push_back(end - start);
    v.push_back(value_at(end));

    // integral of v exp(-j omega t)
    std::complex<double> sum = 0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        const double h = t[i] - t[i - 1];
        if (h <= 0)
            continue;
        const auto e0 = std::exp(-j * omega * t[i - 1]);
        const auto e1 = std::exp(-j * omega * t[i]);
        const double slope = (v[i] - v[i - 1]) / h;
        sum += j * (v[i] * e1 - v[i - 1] * e0) / omega + slope * (e1 - e0) / (omega * omega);
    }
    return 2 * std::abs(sum) / (end - start);
}

// narrowband FM: sideband over carrier = Kvco V1 / (2 f_ref)
double ref_spur_dbc(double amplitude, double kvco_hz_per_v, double fref)
{
    if (!(amplitude > 0) || !(kvco_hz_per_v > 0) || !(fref > 0))
        throw Error("no component at f_ref, or Kvco or f_ref not positive");
    return 20 * std::log10(kvco_hz_per_v * amplitude / (2 * fref));
}

}  // namespace meas
