#include "linear.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

double power(Complex value) { return std::norm(value); }

}  // namespace

// LOOP EQUATIONS
// Pump current into node in: C2 to ground, R1 and C1 in series to ground, R3 on to vctrl, C3 on
// vctrl. Z = vctrl / I, and every form stays finite with C2, C3 or R3 at zero.
Complex filter_impedance(const FilterPoint& filter, double f)
{
    const Complex s(0, 2 * pi * f);
    const Complex zero_branch = filter.r1_ohm + 1.0 / (s * filter.c1_f);
    const Complex third_pole = s * filter.c3_f / (1.0 + s * filter.r3_ohm * filter.c3_f);
    const Complex z_in = 1.0 / (s * filter.c2_f + 1.0 / zero_branch + third_pole);
    return z_in / (1.0 + s * filter.r3_ohm * filter.c3_f);
}

// G(s) = Icp Kvco Z(s) / (N s): Icp / 2pi A/rad, 2pi Kvco / s rad/V, 1/N
Complex open_loop(const LockPoint& point, double f)
{
    const Complex s(0, 2 * pi * f);
    return point.icp_a * point.kvco_hz_per_v * filter_impedance(point.filter, f) / (point.ratio * s);
}

// T = G / (1 + G), output phase over N times reference phase
Complex closed_loop(const LockPoint& point, double f)
{
    const Complex g = open_loop(point, f);
    return g / (1.0 + g);
}

LoopFigures loop_figures(const LockPoint& point)
{
    LoopFigures figures;
    const double step = 1.005;
    const double f_start = 1e3;
    const double f_stop = 1e10;

    // -3 dB: the last frequency at which |T|^2 >= 1/2, then bisection
    double below = 0;
    double peak_f = f_start;
    double peak = 0;
    double crossing = 0;
    for (double f = f_start; f < f_stop; f *= step) {
        const double t = power(closed_loop(point, f));
        if (t >= 0.5)
            below = f;
        if (t > peak) {
            peak = t;
            peak_f = f;
        }
        if (crossing == 0 && std::abs(open_loop(point, f)) < 1)
            crossing = f;
    }
    if (below == 0 || crossing == 0)
        throw Error("loop: no -3 dB or unity-gain frequency between 1 kHz and 10 GHz");

    auto bisect = [](double a, double b, const auto& above) {
        for (int i = 0; i < 60; ++i) {
            const double middle = std::sqrt(a * b);
            (above(middle) ? a : b) = middle;
        }
        return std::sqrt(a * b);
    };
    figures.bw_hz = bisect(below, below * step,
                           [&](double f) { return power(closed_loop(point, f)) >= 0.5; });
    figures.crossover_hz = bisect(crossing / step, crossing,
                                  [&](double f) { return std::abs(open_loop(point, f)) >= 1; });
    figures.phase_margin_deg = 180 + std::arg(open_loop(point, figures.crossover_hz)) * 180 / pi;

    // Peak by golden section around the grid's largest |T|
    double a = peak_f / step;
    double b = peak_f * step;
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 80; ++i) {
        const double x1 = b - golden * (b - a);
        const double x2 = a + golden * (b - a);
        if (power(closed_loop(point, x1)) > power(closed_loop(point, x2)))
            b = x2;
        else
            a = x1;
    }
    peak = std::max(peak, power(closed_loop(point, (a + b) / 2)));
    figures.peaking_db = 10 * std::log10(peak);
    return figures;
}

// Peaking need not follow Icp Kvco, so each point is judged on its own.
LoopExtremes loop_extremes(const std::vector<LockPoint>& points)
{
    if (points.empty())
        throw Error("loop: no lock point to judge");
    std::vector<JudgedPoint> judged;
    for (const LockPoint& point : points)
        judged.push_back({point, loop_figures(point)});
    const auto [narrowest, widest] = std::minmax_element(
        judged.begin(), judged.end(),
        [](const JudgedPoint& a, const JudgedPoint& b) { return a.figures.bw_hz < b.figures.bw_hz; });
    const auto most_peaking = std::max_element(
        judged.begin(), judged.end(),
        [](const JudgedPoint& a, const JudgedPoint& b) { return a.figures.peaking_db < b.figures.peaking_db; });
    return {*narrowest, *widest, *most_peaking};
}

// LOCK POINTS
double kvco_counts(const Params& params, int band)
{
    const double difference = tune_frequency(params, band, params.preset_v[2]) -
                              tune_frequency(params, band, params.preset_v[1]);
    return difference * kvco_window / (nominal_ratio * params.fref_hz);
}

// As the logic picks it: 100 uA for every reading that the nominal difference can give, one
// code up or down for the first count past that range, the end code beyond
int code_for_counts(int difference)
{
    const int low = (kvco_nominal_tenths - 10 * kvco_read_error) / 10 + 1;
    const int high = (kvco_nominal_tenths + 10 * kvco_read_error - 1) / 10;
    if (difference > high)
        return 0;
    if (difference >= low)
        return 1;
    if (difference == low - 1)
        return 2;
    return 3;
}

// Each count reads floor(x) or floor(x) + 1 with the phase at which its window opens, so two
// windows read floor(x_high) - floor(x_low) - 1 to + 1. The floors turn on the band's absolute
// frequency within a count (15.6 MHz of output), finer than the fitted table holds it, so every
// offset is taken: each whole number less than 2 counts from the true difference.
std::vector<int> readable_differences(const Params& params, int band)
{
    const double counts = kvco_counts(params, band);
    std::vector<int> differences;
    for (int d = static_cast<int>(std::floor(counts)) - 2; d <= static_cast<int>(std::ceil(counts)) + 2; ++d)
        if (std::abs(d - counts) < 2)
            differences.push_back(d);
    return differences;
}

std::vector<int> possible_codes(const Params& params, int band)
{
    std::vector<int> codes;
    for (int difference : readable_differences(params, band)) {
        const int code = code_for_counts(difference);
        if (std::find(codes.begin(), codes.end(), code) == codes.end())
            codes.push_back(code);
    }
    return codes;
}

int preset_code(const Params& params, int band)
{
    return code_for_counts(static_cast<int>(std::lround(kvco_counts(params, band))));
}

LockPoint lock_point(const Params& params, const std::string& name, int band, double vctrl, int code)
{
    LockPoint point;
    point.name = name;
    point.band = band;
    point.vctrl_v = vctrl;
    point.fvco_hz = tune_frequency(params, band, vctrl);
    point.kvco_hz_per_v = tune_slope(params, band, vctrl);
    point.code = code < 0 ? preset_code(params, band) : code;
    if (!params.has_code(point.code))
        throw Error("pump code " + std::to_string(point.code) + " is not in the step file");
    point.icp_a = (params.icp_up_a[point.code] + params.icp_dn_a[point.code]) / 2;
    point.ratio = point.fvco_hz / params.fref_hz;
    point.filter = filter_at(params, vctrl);
    return point;
}

// Nearest to the spread's centre at vmid, a tie to the lower frequency
int centre_band(const Params& params)
{
    const double aim = (nominal_ratio - spread_depth / 2) * params.fref_hz;
    int best = -1;
    double best_distance = 0;
    for (int band = 0; band < params.band_count(); ++band) {
        const double f = tune_frequency(params, band, params.preset_v[0]);
        const double distance = std::abs(f - aim);
        const bool lower = best >= 0 && f < tune_frequency(params, best, params.preset_v[0]);
        if (best < 0 || distance < best_distance || (distance == best_distance && lower)) {
            best = band;
            best_distance = distance;
        }
    }
    return best;
}

// Every band and vctrl that puts the output between the bottom and top of the spread with vctrl
// inside the lock window, with every code that the logic can pick for that band
std::vector<LockPoint> lock_candidates(const Params& params, int code)
{
    const double f_low = (nominal_ratio - spread_depth) * params.fref_hz;
    const double f_high = nominal_ratio * params.fref_hz;
    std::vector<LockPoint> candidates;
    const auto& v = params.tune_vctrl_v;
    for (int band = 0; band < params.band_count(); ++band) {
        const auto& f = params.tune_hz[band];
        if (f.front() > f_high || f.back() < f_low)
            continue;
        const double from = std::max(tune_vctrl(params, band, std::max(f_low, f.front())).value(),
                                     params.vc_window_v[0]);
        const double to = std::min(tune_vctrl(params, band, std::min(f_high, f.back())).value(),
                                   params.vc_window_v[1]);
        if (from > to)
            continue;
        for (std::size_t i = 0; i + 1 < v.size(); ++i) {
            const double a = std::max(from, v[i]);
            const double b = std::min(to, v[i + 1]);
            if (a > b)
                continue;
            const double vctrl = std::min((a + b) / 2, std::nextafter(v[i + 1], v[i]));
            for (int pick : code < 0 ? possible_codes(params, band) : std::vector<int>{code})
                candidates.push_back(lock_point(params, "", band, vctrl, pick));
        }
    }
    if (candidates.empty())
        throw Error("no band holds the spread's range inside the lock window");
    return candidates;
}

// Band centre, then the lowest and highest Icp Kvco among the lock candidates
std::vector<LockPoint> judged_points(const Params& params, int code)
{
    const double aim = (nominal_ratio - spread_depth / 2) * params.fref_hz;
    const int centre = centre_band(params);
    const auto centre_vctrl = tune_vctrl(params, centre, aim);
    if (!centre_vctrl)
        throw Error("band " + std::to_string(centre) + " does not reach " + std::to_string(aim) + " Hz");

    const std::vector<LockPoint> candidates = lock_candidates(params, code);
    auto gain = [](const LockPoint& point) { return point.icp_a * point.kvco_hz_per_v; };
    auto [lowest, highest] = std::minmax_element(
        candidates.begin(), candidates.end(),
        [&](const LockPoint& a, const LockPoint& b) { return gain(a) < gain(b); });

    std::vector<LockPoint> points = {lock_point(params, "centre", centre, *centre_vctrl, code), *lowest,
                                     *highest};
    points[1].name = "low_gain";
    points[2].name = "high_gain";
    return points;
}

// NOISE
// One-sided phase spectra at the output, rad^2/Hz (2 L(f) in linear units):
//   VCO        2 L(f0) (f0/f)^2 (1 + fc/f) |1 - T|^2
//   pump       i_n^2 d (1 + d fc/f) (2pi/Icp)^2 N^2 |T|^2, d the share of the cycle the pump is on;
//              the flicker part is slow against the on-time, so its charge goes with d^2
//   resistors  4kTR |H_R|^2 (Kvco/f)^2 |1 - T|^2, H_R from the resistor to vctrl
//   reference  2 L_ref(f) N^2 |T|^2, L_ref falling 20 dB a decade from 10 kHz onto its floor
Jitter jitter(const Params& params, const LockPoint& point, double f_low, double f_high)
{
    if (!params.noise)
        throw Error("jitter needs the noise keys");
    const Noise& noise = *params.noise;
    const FilterPoint& filter = point.filter;
    const double kt4 = 4 * boltzmann * (params.temp_c + 273.15);
    const double duty = params.pfd_reset_s * params.fref_hz;
    const double n = point.ratio;

    Jitter result;
    const int per_decade = 200;
    const double step = std::pow(10.0, 1.0 / per_decade);
    double sums[4] = {0, 0, 0, 0};
    double last[4] = {0, 0, 0, 0};
    double last_f = 0;
    for (double f = f_low; f <= f_high * (1 + 1e-9); f *= step) {
        const Complex s(0, 2 * pi * f);
        const Complex t = closed_loop(point, f);
        const double pass = std::norm(t);
        const double reject = std::norm(1.0 - t);

        const double vco = 2 * std::pow(10.0, noise.vco_dbc_hz / 10) *
                           std::pow(noise.vco_offset_hz / f, 2) * (1 + noise.vco_flicker_corner_hz / f) *
                           reject;
        const double pump = noise.cp_a2_hz * duty * (1 + duty * noise.cp_flicker_corner_hz / f) *
                            std::pow(2 * pi / point.icp_a, 2) * n * n * pass;

        // R1 as a series source in its branch, R3 as a series source into C3
        const Complex zero_branch = filter.r1_ohm + 1.0 / (s * filter.c1_f);
        const Complex z_in = 1.0 / (s * filter.c2_f + 1.0 / zero_branch);
        const double h_r1 = std::norm(filter_impedance(filter, f) / zero_branch);
        const double h_r3 = std::norm(1.0 / (1.0 + s * filter.c3_f * (filter.r3_ohm + z_in)));
        const double resistors = kt4 * (filter.r1_ohm * h_r1 + filter.r3_ohm * h_r3) *
                                 std::pow(point.kvco_hz_per_v / f, 2) * reject;

        const double ref_close = std::pow(10.0, noise.ref_dbc_hz_10k / 10) * std::pow(1e4 / f, 2);
        const double reference = 2 * (ref_close + std::pow(10.0, noise.ref_floor_dbc_hz / 10)) * n * n * pass;

        result.lines.push_back({f, vco, pump, resistors, reference});
        const double now[4] = {vco, pump, resistors, reference};
        for (int i = 0; i < 4; ++i) {
            if (last_f > 0)
                sums[i] += (now[i] + last[i]) / 2 * (f - last_f);
            last[i] = now[i];
        }
        last_f = f;
    }

    auto seconds = [&](double phase2) { return std::sqrt(phase2) / (2 * pi * point.fvco_hz); };
    result.vco_s = seconds(sums[0]);
    result.pump_s = seconds(sums[1]);
    result.resistors_s = seconds(sums[2]);
    result.reference_s = seconds(sums[3]);
    result.total_s = seconds(sums[0] + sums[1] + sums[2] + sums[3]);
    return result;
}

}  // namespace model
