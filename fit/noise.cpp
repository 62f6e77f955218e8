#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "lsq.hpp"

namespace fit {

using meas::least_squares;

namespace {

const double two_pi = 2 * M_PI;

std::string text_of(double value, const char* format = "%.7g")
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

// Legendre polynomials 0..degree at x in [-1, 1]
std::vector<double> legendre(double x, int degree)
{
    std::vector<double> p(degree + 1, 1.0);
    if (degree > 0)
        p[1] = x;
    for (int k = 2; k <= degree; ++k)
        p[k] = ((2 * k - 1) * x * p[k - 1] - (k - 1) * p[k - 2]) / k;
    return p;
}

struct CrossingFit {
    double cost = 0;
    std::vector<double> steps;  // periods
};

}  // namespace

// IMPULSE SENSITIVITY
double Isf::at(double phase) const
{
    double s = mean;
    for (std::size_t n = 0; n < cosine.size(); ++n)
        s += cosine[n] * std::cos((n + 1) * phase) + sine[n] * std::sin((n + 1) * phase);
    return s;
}

double Isf::rms() const
{
    double sum = mean * mean;
    for (std::size_t n = 0; n < cosine.size(); ++n)
        sum += (cosine[n] * cosine[n] + sine[n] * sine[n]) / 2;
    return std::sqrt(sum);
}

Isf fit_isf(const std::vector<double>& crossings, const KickTrain& train, int harmonics, int skip)
{
    const std::size_t count = crossings.size();
    if (train.count < 2 * (2 * harmonics + 1))
        throw Error("isf: " + std::to_string(train.count) + " kicks, need " +
                    std::to_string(2 * (2 * harmonics + 1)));
    if (!(train.charge_c != 0) || !(train.spacing_s > 0))
        throw Error("isf: the kick train needs a charge and a spacing");
    if (count < 16)
        throw Error("isf: " + std::to_string(count) + " crossings");
    std::vector<double> periods;
    for (std::size_t i = 1; i < count; ++i) {
        if (!(crossings[i] > crossings[i - 1]))
            throw Error("isf: crossings do not rise at " + std::to_string(i));
        periods.push_back(crossings[i] - crossings[i - 1]);
    }
    std::vector<double> sorted = periods;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    const double period = sorted[sorted.size() / 2];
    for (std::size_t i = 0; i < periods.size(); ++i)
        if (periods[i] < 0.8 * period || periods[i] > 1.25 * period)
            throw Error("isf: period " + std::to_string(i) + " is " + text_of(periods[i] / period, "%.3g") +
                        " of the median");
    const int between = static_cast<int>(std::lround(train.spacing_s / period));
    if (between < skip + 3)
        throw Error("isf: kicks " + std::to_string(between) + " cycles apart leave too few crossings");

    // KICK PHASES
    Isf isf;
    isf.period_s = period;
    std::vector<int> before;  // last crossing at or before each kick
    std::vector<int> touched;  // crossings that a kick's pulse reaches
    for (int j = 0; j < train.count; ++j) {
        const double t = train.first_s + j * train.spacing_s;
        const auto above = std::upper_bound(crossings.begin(), crossings.end(), t);
        const int k = static_cast<int>(above - crossings.begin()) - 1;
        if (k < 1 || k + skip + 2 >= static_cast<int>(count))
            throw Error("isf: kick " + std::to_string(j) + " at " + text_of(t) + " s lies outside the crossings");
        before.push_back(k);
        if (t - crossings[k] < train.half_width_s)
            touched.push_back(k);
        double phase = two_pi * (t - crossings[k]) / (crossings[k] - crossings[k - 1]);
        phase = std::fmod(phase, two_pi);
        isf.kicks.push_back({phase, 0, j % 2 == 0 ? train.charge_c : -train.charge_c});
    }
    std::vector<double> phases;
    for (const auto& kick : isf.kicks)
        phases.push_back(kick.phase);
    std::sort(phases.begin(), phases.end());
    double gap = phases.front() + two_pi - phases.back();
    for (std::size_t i = 1; i < phases.size(); ++i)
        gap = std::max(gap, phases[i] - phases[i - 1]);
    if (gap > two_pi / 4)
        throw Error("isf: the kicks leave " + text_of(gap * 180 / M_PI, "%.0f") + " degrees of the cycle unsampled");

    // CROSSINGS USED
    // From one spacing before the first kick; none within skip cycles after a kick, nor one
    // that a kick's pulse reaches.
    const int start = std::max(0, before.front() - between);
    const int end = static_cast<int>(count) - 1;
    std::vector<int> used;
    for (int n = start; n <= end; ++n) {
        bool settling = std::count(touched.begin(), touched.end(), n) > 0;
        for (int k : before)
            settling = settling || (n > k && n <= k + skip);
        if (!settling)
            used.push_back(n);
    }
    const int degree = 6;
    const std::size_t unknowns = degree + 2 + 2 * before.size();

    // JOINT FIT
    // In periods from the start: a Legendre drift, the tail of the oscillator's own start, and
    // for each kick a step a_j (earlier crossings for a positive a_j) less a tail b_j r^m that
    // dies out m cycles after it. The start settles as a kick does, and no polynomial follows it.
    auto fit_with = [&](double r) {
        std::vector<std::vector<double>> rows;
        std::vector<double> targets;
        for (int n : used) {
            const double x = 2.0 * (n - start) / (end - start) - 1;
            std::vector<double> row = legendre(x, degree);
            row.resize(unknowns, 0);
            row[degree + 1] = std::pow(r, n - start);
            for (std::size_t j = 0; j < before.size(); ++j)
                if (n > before[j]) {
                    row[degree + 2 + 2 * j] = -1;
                    row[degree + 3 + 2 * j] = std::pow(r, n - before[j]);
                }
            rows.push_back(row);
            targets.push_back((crossings[n] - crossings[start]) / period);
        }
        const auto solution = least_squares(rows, targets, "isf fit");
        CrossingFit result;
        for (std::size_t i = 0; i < rows.size(); ++i) {
            double y = 0;
            for (std::size_t c = 0; c < unknowns; ++c)
                y += rows[i][c] * solution[c];
            result.cost += (y - targets[i]) * (y - targets[i]);
        }
        for (std::size_t j = 0; j < before.size(); ++j)
            result.steps.push_back(solution[degree + 2 + 2 * j]);
        return result;
    };

    double best_r = 0.2, best = -1;
    for (double r = 0.1; r < 0.865; r += 0.02) {
        const double cost = fit_with(r).cost;
        if (best < 0 || cost < best) {
            best = cost;
            best_r = r;
        }
    }
    double lo = std::max(0.05, best_r - 0.02), hi = std::min(0.87, best_r + 0.02);
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 40; ++i) {
        const double x1 = hi - golden * (hi - lo), x2 = lo + golden * (hi - lo);
        if (fit_with(x1).cost < fit_with(x2).cost)
            hi = x2;
        else
            lo = x1;
    }
    isf.decay = (lo + hi) / 2;
    const CrossingFit fitted = fit_with(isf.decay);
    isf.residual_s = std::sqrt(fitted.cost / used.size()) * period;
    for (std::size_t j = 0; j < before.size(); ++j)
        isf.kicks[j].shift = two_pi * fitted.steps[j];

    // FOURIER SERIES
    std::vector<std::vector<double>> rows;
    std::vector<double> targets;
    for (const auto& kick : isf.kicks) {
        std::vector<double> row = {1};
        for (int n = 1; n <= harmonics; ++n) {
            row.push_back(std::cos(n * kick.phase));
            row.push_back(std::sin(n * kick.phase));
        }
        rows.push_back(row);
        targets.push_back(kick.shift / kick.charge);
    }
    const auto series = least_squares(rows, targets, "isf series");
    isf.mean = series[0];
    for (int n = 0; n < harmonics; ++n) {
        isf.cosine.push_back(series[1 + 2 * n]);
        isf.sine.push_back(series[2 + 2 * n]);
    }
    return isf;
}

// FROZEN POINTS
VcoNoise vco_noise(const Isf& isf, const std::vector<FrozenPoint>& points, double low_hz,
                   double offset_hz, int cores)
{
    if (points.size() < 4)
        throw Error("vco noise: " + std::to_string(points.size()) + " frozen points, need 4");
    if (!(low_hz > 0) || !(offset_hz > 0) || cores < 1)
        throw Error("vco noise: frequencies and cores must be positive");
    double white = 0, flicker = 0;
    for (const auto& point : points) {
        if (!(point.phase >= 0 && point.phase < two_pi))
            throw Error("vco noise: phase " + text_of(point.phase) + " outside 0 to 2 pi");
        if (!(point.white_a2 > 0) || !(point.flicker_a2 >= 0))
            throw Error("vco noise: white must be positive and flicker not negative at phase " +
                        text_of(point.phase));
        const double s = isf.at(point.phase);
        white += s * s * point.white_a2;
        flicker += s * std::sqrt(point.flicker_a2);
    }
    white /= points.size();
    flicker /= points.size();

    // L = cores s_rms^2 i^2 / (2 (2 pi df)^2), Hajimiri's form with s = Gamma / q_max
    VcoNoise noise;
    noise.white_rms = std::sqrt(white);
    noise.flicker_mean = flicker;
    const double w = two_pi * offset_hz;
    noise.dbc_hz = 10 * std::log10(cores * white / (2 * w * w));
    noise.flicker_corner_hz = low_hz * flicker * flicker / white;
    return noise;
}

// PUMP
PumpNoise pump_noise(const std::vector<std::pair<double, double>>& input, double window_s)
{
    auto spectrum = input;
    std::sort(spectrum.begin(), spectrum.end());
    if (spectrum.size() < 2 || !(spectrum.front().first < spectrum.back().first))
        throw Error("pump noise: need two frequencies or more");
    for (const auto& point : spectrum)
        if (!(point.first > 0) || !(point.second > 0))
            throw Error("pump noise: frequency and density must be positive");
    if (!(window_s > 0))
        throw Error("pump noise: the on-time must be positive");

    // log-log between points, held beyond them
    auto density = [&](double f) {
        if (f <= spectrum.front().first)
            return spectrum.front().second;
        if (f >= spectrum.back().first)
            return spectrum.back().second;
        std::size_t i = 1;
        while (spectrum[i].first < f)
            ++i;
        const auto& a = spectrum[i - 1];
        const auto& b = spectrum[i];
        const double w = std::log(f / a.first) / std::log(b.first / a.first);
        return std::exp(std::log(a.second) + w * std::log(b.second / a.second));
    };
    // Midpoint sum to 200 / T, 100 steps a lobe; the tail beyond holds 0.1% of a white window.
    double sum = 0;
    const double df = 0.01 / window_s;
    for (double f = df / 2; f < 200 / window_s; f += df) {
        const double x = M_PI * f * window_s;
        sum += density(f) * std::pow(std::sin(x) / x, 2) * df;
    }
    PumpNoise noise;
    noise.white_a2 = 2 * window_s * sum;
    noise.flicker_corner_hz =
        std::max(0.0, spectrum.front().first * (spectrum.front().second / noise.white_a2 - 1));
    return noise;
}

// PARAMETER FILE
void write_noise(const Records& records, std::ostream& out, std::ostream& figures)
{
    const std::vector<std::string> keys = {"isf_train", "isf_cross", "isf_point", "isf_tank", "vco_noise",
                                           "vco_noise_freq", "cp_noise", "ref_pn_plan_dbc_hz"};
    std::string missing;
    for (const auto& key : keys)
        if (!records.has(key))
            missing += " " + key;
    const bool none = std::none_of(keys.begin(), keys.end(), [&](const std::string& key) { return records.has(key); });
    if (none)
        return;
    if (!missing.empty())
        throw Error("noise records incomplete, missing" + missing);

    auto figure = [&](const std::string& name, double value, const char* format = "%.5g") {
        figures << name << " = " << text_of(value, format) << "\n";
    };

    // ISF
    const auto train_row = records.single_row("isf_train", 5);
    KickTrain train;
    train.first_s = train_row[0];
    train.spacing_s = train_row[1];
    train.count = static_cast<int>(train_row[2]);
    train.charge_c = train_row[3];
    train.half_width_s = train_row[4];
    if (train.count != train_row[2])
        throw Error("isf_train: the kick count is not whole");
    std::vector<double> crossings;
    for (const auto& row : records.all("isf_cross", 1))
        crossings.push_back(row[0]);
    const Isf isf = fit_isf(crossings, train);
    const auto point = records.single_row("isf_point", 2);
    const auto tank = records.single_row("isf_tank", 2);
    if (!(tank[0] > 0) || !(tank[1] > 0))
        throw Error("isf_tank: capacitance and swing must be positive");
    const double q_max = tank[0] * tank[1];

    // VCO SOURCES
    const auto freq = records.single_row("vco_noise_freq", 3);
    std::vector<FrozenPoint> frozen;
    for (const auto& row : records.all("vco_noise", 4)) {
        // Low less mid is the flicker part; a difference below the white's rounding is none.
        const double flicker = row[2] - row[3];
        frozen.push_back({row[0], row[1], flicker > 1e-6 * row[2] ? flicker : 0.0});
    }
    const int cores = 2;  // core Q adds noise as core I does, through its own tank
    const double offset = 1e6;
    const VcoNoise vco = vco_noise(isf, frozen, freq[0], offset, cores);

    // PUMP AND REFERENCE
    std::vector<std::pair<double, double>> spectrum;
    for (const auto& row : records.all("cp_noise", 2))
        spectrum.push_back({row[0], row[1]});
    const PumpNoise pump = pump_noise(spectrum, records.single("pfd_reset_s"));
    const auto reference = records.single_row("ref_pn_plan_dbc_hz", 2);

    out << "# NOISE\n";
    out << "# estimates from simulated sensitivity and device noise, since ngspice's devices are silent in "
           "transient\n";
    out << "vco_pn_offset_hz = 1e6\n";
    out << "vco_pn_dbc_hz = " << text_of(vco.dbc_hz) << "  # " << train.count << " charge kicks at band "
        << text_of(point[0]) << ", " << text_of(point[1], "%.3g") << " V; .noise at " << frozen.size()
        << " frozen points of the cycle; both cores\n";
    out << "vco_flicker_corner_hz = " << text_of(vco.flicker_corner_hz) << "\n";
    out << "cp_noise_a2_hz = " << text_of(pump.white_a2)
        << "  # up and dn on, code 01, out held at vmid; over the PFD's reset window\n";
    out << "cp_flicker_corner_hz = " << text_of(pump.flicker_corner_hz) << "\n";
    out << "ref_pn_dbc_hz = " << text_of(reference[0]) << " " << text_of(reference[1]) << "  # plan values\n";

    figure("isf_band", point[0], "%.0f");
    figure("isf_vctrl_v", point[1], "%.4g");
    figure("isf_freq_ghz", 1e-9 / isf.period_s);
    figure("isf_kicks", static_cast<double>(isf.kicks.size()), "%.0f");
    figure("isf_gamma_rms", isf.rms() * q_max, "%.4g");
    figure("isf_gamma_dc", isf.mean * q_max, "%.3g");
    figure("isf_qmax_pc", q_max * 1e12, "%.4g");
    figure("isf_decay_cycle", isf.decay, "%.3g");
    figure("isf_fit_resid_fs", isf.residual_s * 1e15, "%.3g");
    figure("vco_pn_dbc_1mhz", vco.dbc_hz, "%.4g");
    figure("vco_flicker_corner_khz", vco.flicker_corner_hz * 1e-3, "%.4g");
    figure("cp_noise_pa_rthz", std::sqrt(pump.white_a2) * 1e12, "%.4g");
    figure("cp_flicker_corner_khz", pump.flicker_corner_hz * 1e-3, "%.4g");
}

}  // namespace fit
