#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "noise.hpp"

namespace {

int failures = 0;
const double two_pi = 2 * M_PI;

void check(bool ok, const std::string& name)
{
    std::cout << (ok ? "ok   " : "FAIL ") << name << "\n";
    if (!ok)
        ++failures;
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance * std::fabs(expected);
}

bool throws(const std::function<void()>& body)
{
    try {
        body();
    } catch (const fit::Error&) {
        return true;
    }
    return false;
}

// SYNTHETIC KICKED RUN
// 400 ps cycles with a drift of the unkicked period, 24 kicks of 50 fC of alternate sign, six
// cycles and a 24th apart, and each kick's step reached through a tail that falls 0.7 a cycle. The true ISF is
// s(phase) = scale (0.1 + cos(phase) - 0.3 sin(2 phase)) rad/C.
const double period = 400e-12;
const double charge = 50e-15;
const double scale = 1.5e11;

double true_isf(double phase) { return scale * (0.1 + std::cos(phase) - 0.3 * std::sin(2 * phase)); }

struct Run {
    std::vector<double> crossings;
    fit::KickTrain train;
};

Run synthetic(double sign = 1, double tail = 0.6, double first = 10.3 * period)
{
    Run run;
    run.train.first_s = first;
    run.train.spacing_s = 6 * period + period / 24;
    run.train.count = 24;
    run.train.charge_c = sign * charge;
    run.train.half_width_s = 10e-12;
    const int cycles = 10 + 24 * 6 + 8;
    std::vector<double> clean;
    for (int n = 0; n < cycles; ++n) {
        const double drift = 2e-15 * n * n / cycles + 5e-13 * std::exp(-n / 60.0);
        clean.push_back(n * period + drift);
    }
    run.crossings = clean;
    for (int j = 0; j < run.train.count; ++j) {
        const double t = run.train.first_s + j * run.train.spacing_s;
        int k = 0;
        while (clean[k + 1] <= t)
            ++k;
        const double phase = two_pi * (t - clean[k]) / (clean[k] - clean[k - 1]);
        const double shift = true_isf(phase) * run.train.charge_c * (j % 2 == 0 ? 1 : -1);
        for (int n = k + 1; n < cycles; ++n)
            run.crossings[n] -= shift / two_pi * period * (1 - tail * std::pow(0.7, n - k));
        // A pulse that starts before the crossing moves it part of the way.
        if (t - clean[k] < 6e-12)
            run.crossings[k] -= 0.5 * shift / two_pi * period;
    }
    return run;
}

void test_isf()
{
    const Run run = synthetic();
    const fit::Isf isf = fit::fit_isf(run.crossings, run.train);
    check(isf.kicks.size() == 24, "isf: one step a kick");
    check(near(isf.mean, 0.1 * scale, 0.03), "isf: dc part");
    check(near(isf.cosine[0], scale, 0.01), "isf: first cosine");
    check(near(isf.sine[1], -0.3 * scale, 0.02), "isf: second sine");
    check(near(isf.rms(), scale * std::sqrt(0.01 + 0.5 + 0.045), 0.01), "isf: rms");
    check(near(isf.decay, 0.7, 0.03), "isf: tail decay");
    check(near(isf.at(M_PI), true_isf(M_PI), 0.02), "isf: value at half a cycle");
    check(isf.residual_s < 1e-16, "isf: residual of an exact run");

    // A negative charge gives the same sensitivity from steps of the other sign.
    const Run negative = synthetic(-1);
    const fit::Isf back = fit::fit_isf(negative.crossings, negative.train);
    check(near(back.cosine[0], scale, 0.01), "isf: sign follows the charge");
    Run swapped = negative;
    swapped.train.charge_c = charge;
    check(fit::fit_isf(swapped.crossings, swapped.train).cosine[0] < 0, "isf: a swapped sign shows");

    // A step read before its tail settles would come out near 0.6 of the truth.
    const Run slow = synthetic(1, 0.9);
    check(near(fit::fit_isf(slow.crossings, slow.train).cosine[0], scale, 0.02), "isf: a larger tail");

    // The first kick's pulse reaches the crossing before it, which is then left out.
    Run touching = synthetic(1, 0.6, 10 * period + 3e-12);
    check(near(fit::fit_isf(touching.crossings, touching.train).cosine[0], scale, 0.01),
          "isf: a crossing inside a pulse is left out");
    touching.train.half_width_s = 0;
    check(!near(fit::fit_isf(touching.crossings, touching.train).mean, 0.1 * scale, 0.05),
          "isf: kept in, it moves the dc part");
}

void test_isf_inputs()
{
    const Run run = synthetic();
    Run falling = run;
    std::swap(falling.crossings[40], falling.crossings[41]);
    check(throws([&] { fit::fit_isf(falling.crossings, falling.train); }), "isf: crossings out of order fail");
    Run skipped = run;
    skipped.crossings.erase(skipped.crossings.begin() + 50);
    check(throws([&] { fit::fit_isf(skipped.crossings, skipped.train); }), "isf: a lost crossing fails");
    Run few = run;
    few.train.count = 12;
    check(throws([&] { fit::fit_isf(few.crossings, few.train); }), "isf: too few kicks fail");
    Run late = run;
    late.train.first_s += 10 * late.train.spacing_s;
    check(throws([&] { fit::fit_isf(late.crossings, late.train); }), "isf: kicks past the run fail");
    Run bunched = run;
    bunched.train.spacing_s = 6 * period;
    check(throws([&] { fit::fit_isf(bunched.crossings, bunched.train); }), "isf: kicks at one phase fail");
    Run empty = run;
    empty.train.charge_c = 0;
    check(throws([&] { fit::fit_isf(empty.crossings, empty.train); }), "isf: no charge fails");
}

void test_vco_noise()
{
    fit::Isf isf;
    isf.mean = 0;
    isf.cosine = {2e11};
    isf.sine = {0};
    std::vector<fit::FrozenPoint> points;
    for (int k = 0; k < 8; ++k)
        points.push_back({two_pi * k / 8, 4e-22, 1e-20});
    const double w = two_pi * 1e6;
    const fit::VcoNoise noise = fit::vco_noise(isf, points, 1e4, 1e6, 2);
    check(near(noise.dbc_hz, 10 * std::log10(2 * 2e22 * 4e-22 / (2 * w * w)), 1e-9),
          "vco noise: level from s_rms and the white density");
    check(noise.flicker_corner_hz < 1e-6, "vco noise: no corner with no dc part");

    isf.mean = 0.2e11;
    const fit::VcoNoise upconverted = fit::vco_noise(isf, points, 1e4, 1e6, 2);
    const double white = 0.04e22 * 4e-22 + 2e22 * 4e-22;
    check(near(upconverted.flicker_corner_hz, 1e4 * 0.04e22 * 1e-20 / white, 1e-9),
          "vco noise: corner from the dc part");
    check(near(fit::vco_noise(isf, points, 1e4, 1e6, 1).dbc_hz, upconverted.dbc_hz - 10 * std::log10(2.0), 1e-9),
          "vco noise: one core is 3 dB lower");

    // Noise only where s is large counts more than noise where it is zero.
    std::vector<fit::FrozenPoint> peaks = points, zeros = points;
    for (auto& p : peaks)
        p.white_a2 = std::fabs(std::cos(p.phase)) > 0.9 ? 8e-22 : 1e-24;
    for (auto& p : zeros)
        p.white_a2 = std::fabs(std::cos(p.phase)) < 0.1 ? 8e-22 : 1e-24;
    isf.mean = 0;
    check(fit::vco_noise(isf, peaks, 1e4, 1e6, 2).dbc_hz > fit::vco_noise(isf, zeros, 1e4, 1e6, 2).dbc_hz + 20,
          "vco noise: weighted by the sensitivity at each point");

    std::vector<fit::FrozenPoint> short_list(points.begin(), points.begin() + 3);
    check(throws([&] { fit::vco_noise(isf, short_list, 1e4, 1e6, 2); }), "vco noise: three points fail");
    auto bad = points;
    bad[2].white_a2 = 0;
    check(throws([&] { fit::vco_noise(isf, bad, 1e4, 1e6, 2); }), "vco noise: zero white fails");
    bad = points;
    bad[3].phase = 7;
    check(throws([&] { fit::vco_noise(isf, bad, 1e4, 1e6, 2); }), "vco noise: a phase past 2 pi fails");
}

void test_pump_noise()
{
    // White alone comes back whole; a flat spectrum from 10 kHz to 100 GHz stands for it.
    const std::vector<std::pair<double, double>> flat = {{1e4, 1e-24}, {1e11, 1e-24}};
    check(near(fit::pump_noise(flat, 0.5e-9).white_a2, 1e-24, 0.002), "pump noise: white passes whole");

    // A density that falls 100 times from half of 1/T to five times it
    const std::vector<std::pair<double, double>> rising = {{1e4, 11e-24}, {1e8, 1e-24}, {1e9, 1e-24},
                                                           {1e10, 1e-26}, {1e11, 1e-26}};
    const std::vector<std::pair<double, double>> falling(rising.rbegin(), rising.rend());
    const fit::PumpNoise a = fit::pump_noise(rising, 0.5e-9);
    const fit::PumpNoise b = fit::pump_noise(falling, 0.5e-9);
    check(a.white_a2 < 0.95e-24 && a.white_a2 > 0.8e-24, "pump noise: a fall near 1/T lowers the window's white");
    check(near(a.white_a2, b.white_a2, 1e-12), "pump noise: either order");
    check(near(a.flicker_corner_hz, 1e4 * (11e-24 / a.white_a2 - 1), 1e-9) &&
              near(b.flicker_corner_hz, a.flicker_corner_hz, 1e-12),
          "pump noise: corner from the lowest frequency, either order");
    check(fit::pump_noise(rising, 0.25e-9).white_a2 < 0.8 * a.white_a2, "pump noise: a shorter window reaches further into the fall");
    check(throws([] { fit::pump_noise({{1e4, 1e-24}}, 0.5e-9); }), "pump noise: one frequency fails");
    check(throws([] { fit::pump_noise({{1e4, 1e-24}, {1e8, -1e-24}}, 0.5e-9); }), "pump noise: a negative density fails");
    check(throws([&] { fit::pump_noise(flat, 0); }), "pump noise: no window fails");
}

std::string records_text(const Run& run, bool with_pump = true)
{
    std::ostringstream text;
    text.precision(12);
    text << "mb isf_train " << run.train.first_s << " " << run.train.spacing_s << " " << run.train.count << " "
         << run.train.charge_c << " " << run.train.half_width_s << "\n";
    for (double t : run.crossings)
        text << "mb isf_cross " << t << "\n";
    text << "mb isf_point 6 0.77\n";
    text << "mb isf_tank 2e-12 1.3\n";
    text << "mb vco_noise_freq 1e4 1e8 2.5e9\n";
    for (int k = 0; k < 8; ++k)
        text << "mb vco_noise " << two_pi * k / 8 << " 4e-22 3e-20 1e-20\n";
    if (with_pump)
        text << "mb cp_noise 1e4 2e-23\nmb cp_noise 1e8 1e-24\nmb cp_noise 1e11 1e-24\nmb pfd_reset_s 5e-10\n";
    text << "mb ref_pn_plan_dbc_hz -135 -150\n";
    return text.str();
}

void test_records()
{
    const Run run = synthetic();
    std::ostringstream params, figures;
    fit::write_noise(fit::parse_records(records_text(run), "synthetic"), params, figures);
    const std::string file = params.str();
    for (const char* key : {"vco_pn_offset_hz = 1e6", "vco_pn_dbc_hz = ", "vco_flicker_corner_hz = ",
                            "cp_noise_a2_hz = 1.03", "cp_flicker_corner_hz = 18", "ref_pn_dbc_hz = -135 -150"})
        check(file.find(key) != std::string::npos, std::string("records: writes ") + key);
    check(figures.str().find("isf_kicks = 24") != std::string::npos, "records: kick count figure");

    std::ostringstream none_params, none_figures;
    fit::write_noise(fit::parse_records("mb vdd_v 1.8\n", "none"), none_params, none_figures);
    check(none_params.str().empty(), "records: no noise records, no noise group");
    check(throws([&] {
              std::ostringstream p, f;
              fit::write_noise(fit::parse_records(records_text(run, false), "short"), p, f);
          }),
          "records: a missing pump record fails");
    check(throws([&] {
              std::ostringstream p, f;
              fit::parse_records("mb isf_cross 1.2e-9x\n", "garbled");
          }),
          "records: a garbled crossing fails");
    check(throws([&] {
              std::ostringstream p, f;
              std::string text = records_text(run);
              text += "mb isf_point 7 0.8\n";
              fit::write_noise(fit::parse_records(text, "repeated"), p, f);
          }),
          "records: a repeated point fails");
}

}  // namespace

int main()
{
    test_isf();
    test_isf_inputs();
    test_vco_noise();
    test_pump_noise();
    test_records();
    std::cout << (failures == 0 ? "all passed" : std::to_string(failures) + " failed") << "\n";
    return failures == 0 ? 0 : 1;
}
