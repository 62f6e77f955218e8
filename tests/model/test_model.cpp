#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "linear.hpp"
#include "params.hpp"
#include "pll.hpp"
#include "runs.hpp"

using namespace model;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string cases;
std::string typical_text;
std::string step_text;

#include "checks.hpp"

std::string read(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// A case with one line changed: the first line that starts with key
std::string edited(const std::string& key, const std::string& line, const std::string& from = typical_text)
{
    std::istringstream in(from);
    std::string out;
    std::string text;
    bool done = false;
    while (std::getline(in, text)) {
        if (!done && text.rfind(key, 0) == 0) {
            done = true;
            if (!line.empty())
                out += line + "\n";
            continue;
        }
        out += text + "\n";
    }
    if (!done)
        throw std::runtime_error("no line " + key);
    return out;
}

Params typical() { return parse_params(typical_text, "typical"); }

// Second-order loop: C2 = C3 = R3 = 0
LockPoint second_order(double icp)
{
    LockPoint point;
    point.icp_a = icp;
    point.kvco_hz_per_v = 100e6;
    point.ratio = 25;
    point.fvco_hz = 2.5e9;
    point.filter = {0.85, 12e3, 120e-12, 0, 0, 0};
    return point;
}

// Closed forms of T = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
struct SecondOrder {
    double bw_hz;
    double peaking_db;
};

SecondOrder closed_form(double icp)
{
    const double wn = std::sqrt(icp * 100e6 / (25 * 120e-12));
    const double zeta = 12e3 * 120e-12 * wn / 2;
    const double a = 1 + 2 * zeta * zeta;
    const double x = (std::sqrt(1 + 8 * zeta * zeta) - 1) / (4 * zeta * zeta);
    const double peak = (1 + 4 * zeta * zeta * x) / ((1 - x) * (1 - x) + 4 * zeta * zeta * x);
    return {wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * pi), 10 * std::log10(peak)};
}

// PARAMETERS
void test_params()
{
    const Params params = typical();
    check(params.corner == "typical (synthetic)", "params: free-text corner", params.corner);
    near("params: fref", params.fref_hz, 100e6, 0);
    check(params.band_count() == 16 && params.tune_vctrl_v.size() == 5, "params: 16 bands of 5 points");
    near("params: icp_dn code 3", params.icp_dn_a[3], 149.4e-6, 1e-15);
    near("params: C1 at 0.4 V", params.filter[0].c1_f, 110.5e-12, 1e-20);
    check(params.noise.has_value() && params.has_drift, "params: noise group and drift present");
}

void test_params_errors()
{
    fails("params: missing key", [] { parse_params(edited("mmd_delay_s", ""), "t"); });
    fails("params: repeated key", [] { parse_params(typical_text + "fref_hz = 100e6\n", "t"); });
    fails("params: unknown key", [] { parse_params(typical_text + "fref_mhz = 100\n", "t"); });
    fails("params: band past band_count", [] {
        parse_params(typical_text + "tune_band_16_hz = 1 2 3 4 5\n", "t");
    });
    fails("params: garbled number", [] { parse_params(edited("fref_hz", "fref_hz = 100e6x"), "t"); });
    fails("params: hex", [] { parse_params(edited("fref_hz", "fref_hz = 0x10"), "t"); });
    fails("params: nan", [] { parse_params(edited("vdd_v", "vdd_v = nan"), "t"); });
    fails("params: no '='", [] { parse_params(edited("vdd_v", "vdd_v 1.8"), "t"); });
    fails("params: no value", [] { parse_params(edited("vdd_v", "vdd_v ="), "t"); });
    fails("params: three pump currents", [] {
        parse_params(edited("icp_up_a", "icp_up_a = 75e-6 100e-6 125e-6"), "t");
    });
    fails("params: tuning point missing in a band", [] {
        parse_params(edited("tune_band_3_hz", "tune_band_3_hz = 2.6e9 2.62e9 2.64e9 2.66e9"), "t");
    });
    fails("params: falling tuning curve", [] {
        parse_params(edited("tune_band_3_hz", "tune_band_3_hz = 2.7e9 2.69e9 2.73e9 2.75e9 2.78e9"), "t");
    });
    fails("params: filter counts differ", [] {
        parse_params(edited("filter_c1_f", "filter_c1_f = 110e-12 120e-12"), "t");
    });
    fails("params: half the noise group", [] { parse_params(edited("cp_noise_a2_hz", ""), "t"); });
    fails("params: one drift key", [] { parse_params(edited("drift_hot_hz", ""), "t"); });
    fails("params: band_count 2.5", [] { parse_params(edited("band_count", "band_count = 2.5"), "t"); });
    fails("params: empty file", [] { parse_params("", "t"); });
    fails("params: missing file", [] { read_params(cases + "/no_such.params"); });

    // optional groups may be left out whole
    std::string bare = typical_text;
    for (const char* key : {"vco_pn_offset_hz", "vco_pn_dbc_hz", "vco_flicker_corner_hz", "cp_noise_a2_hz",
                            "cp_flicker_corner_hz", "ref_pn_dbc_hz", "drift_cold_hz", "drift_hot_hz"})
        bare = edited(key, "", bare);
    const Params params = parse_params(bare, "bare");
    check(!params.noise && !params.has_drift, "params: without noise and drift");
}

// TUNING AND FILTER TABLES
void test_tables()
{
    const Params params = typical();
    near("tune: at a point", tune_frequency(params, 9, 0.85), 2.49e9, 1);
    near("tune: between points", tune_frequency(params, 9, 0.7375), (2.46555e9 + 2.49e9) / 2, 1);
    near("tune: slope", tune_slope(params, 9, 0.9), (2.51112e9 - 2.49e9) / 0.225, 1);
    near("tune: held below the table", tune_frequency(params, 9, 0.3), 2.43776e9, 1);
    near("tune: held above the table", tune_frequency(params, 9, 1.5), 2.53002e9, 1);
    near("tune: no slope outside the table", tune_slope(params, 9, 1.5), 0, 0);
    near("tune: inverse", tune_vctrl(params, 9, 2.5e9).value(), 0.85 + 0.225 * 10e6 / (2.51112e9 - 2.49e9),
         1e-9);
    check(!tune_vctrl(params, 9, 2.6e9), "tune: no inverse past the band");
    fails("tune: band 16", [&] { tune_frequency(params, 16, 0.85); });
    near("filter: C1 between points", filter_at(params, 0.625).c1_f, (110.5e-12 + 120.1e-12) / 2, 1e-20);
    near("filter: held below the table", filter_at(params, 0.2).c1_f, 110.5e-12, 0);
}

// LOOP EQUATIONS
void test_linear()
{
    const SecondOrder want = closed_form(100e-6);
    const LoopFigures got = loop_figures(second_order(100e-6));
    near("linear: second-order bandwidth", got.bw_hz, want.bw_hz, 0.01 * want.bw_hz);
    near("linear: second-order peaking", got.peaking_db, want.peaking_db, 0.01 * want.peaking_db);

    // twice the pump
    const SecondOrder want2 = closed_form(200e-6);
    const LoopFigures got2 = loop_figures(second_order(200e-6));
    near("linear: twice the pump, bandwidth", got2.bw_hz, want2.bw_hz, 0.01 * want2.bw_hz);
    near("linear: twice the pump, peaking", got2.peaking_db, want2.peaking_db, 0.01 * want2.peaking_db);
    check(got2.bw_hz > 1.3 * got.bw_hz, "linear: twice the pump widens the loop");

    // extremes of two points in both orders: the larger pump is wider and peaks less
    for (bool small_first : {true, false}) {
        const std::vector<LockPoint> pair = small_first
            ? std::vector<LockPoint>{second_order(100e-6), second_order(200e-6)}
            : std::vector<LockPoint>{second_order(200e-6), second_order(100e-6)};
        const LoopExtremes extremes = loop_extremes(pair);
        const std::string order = small_first ? " (small pump first)" : " (large pump first)";
        near("linear: narrowest" + order, extremes.narrowest.figures.bw_hz, want.bw_hz, 0.01 * want.bw_hz);
        near("linear: widest" + order, extremes.widest.figures.bw_hz, want2.bw_hz, 0.01 * want2.bw_hz);
        near("linear: most peaking" + order, extremes.most_peaking.figures.peaking_db, want.peaking_db,
             0.01 * want.peaking_db);
        check(extremes.widest.point.icp_a == 200e-6 && extremes.most_peaking.point.icp_a == 100e-6,
              "linear: extremes keep their points" + order);
    }
    fails("linear: no point to judge", [] { loop_extremes({}); });

    // third order, R3 = 0: Z = 1 / (s (C2 + C3) + 1 / (R1 + 1 / s C1))
    const FilterPoint filter{0.85, 12e3, 120e-12, 2e-12, 0, 2.5e-12};
    for (double f : {1e4, 1e6, 1e8}) {
        const Complex s(0, 2 * pi * f);
        const Complex want_z = 1.0 / (s * 4.5e-12 + 1.0 / (12e3 + 1.0 / (s * 120e-12)));
        near("linear: Z with R3 = 0 at " + std::to_string(f), std::abs(filter_impedance(filter, f) - want_z),
             0, 1e-9 * std::abs(want_z));
    }
    // R3 C3 pole: vctrl is the pump node over 1 + s R3 C3
    const FilterPoint pole{0.85, 12e3, 120e-12, 2e-12, 2e3, 2.5e-12};
    const double f = 31.8e6;
    const Complex s(0, 2 * pi * f);
    const Complex branch = 2e3 + 1.0 / (s * 2.5e-12);
    const Complex z_in = 1.0 / (s * 2e-12 + 1.0 / (12e3 + 1.0 / (s * 120e-12)) + 1.0 / branch);
    near("linear: Z through R3 and C3", std::abs(filter_impedance(pole, f) - z_in / (1.0 + s * 5e-9)), 0,
         1e-9 * std::abs(z_in));
}

void test_lock_points()
{
    const Params params = typical();
    check(centre_band(params) == 9, "points: centre band 9 at typical");
    const auto points = judged_points(params);
    check(points.size() == 3, "points: three judged points");
    auto gain = [](const LockPoint& p) { return p.icp_a * p.kvco_hz_per_v; };
    check(gain(points[1]) <= gain(points[0]) && gain(points[0]) <= gain(points[2]),
          "points: low and high gain bracket the centre");
    for (const auto& point : points)
        check(point.vctrl_v >= 0.6 && point.vctrl_v <= 1.1 && point.fvco_hz >= 2.4875e9 - 1 &&
                  point.fvco_hz <= 2.5e9 + 1,
              "points: " + point.name + " inside the window and the spread");
    // band 9: 92.3 MHz over 0.9 V is 5.91 counts
    near("points: Kvco counts of band 9", kvco_counts(params, 9), (2.53002e9 - 2.43776e9) * 160 / 2.5e9, 1e-9);
    check(preset_code(params, 9) == 1, "points: code 1 at 6 counts");
    check(readable_differences(params, 9) == std::vector<int>{4, 5, 6, 7}, "points: 5.91 counts read 4 to 7");
    check(possible_codes(params, 9) == std::vector<int>{1}, "points: code 1 from 4 to 7 counts");
    Params whole = params;
    whole.tune_hz[9] = {2.43776e9, 2.46e9, 2.48e9, 2.51e9, 2.43776e9 + 93.75e6};
    check(readable_differences(whole, 9) == std::vector<int>{5, 6, 7}, "points: exactly 6 counts read 5 to 7");
    check(code_for_counts(4) == 1 && code_for_counts(7) == 1, "points: code 1 at 4 and 7 counts");
    check(code_for_counts(8) == 0 && code_for_counts(12) == 0, "points: code 0 at 8 and 12 counts");
    check(code_for_counts(3) == 2, "points: code 2 at 3 counts");
    check(code_for_counts(2) == 3 && code_for_counts(0) == 3 && code_for_counts(-2) == 3,
          "points: code 3 at 2, 0 and -2 counts");

    // Two bands that both hold the spread, one of them steeper, in both orders: the steep one
    // gives the high-gain point and the shallow one the low-gain point.
    for (int steep : {4, 5}) {
        Params pair = params;
        pair.tune_hz.resize(6);
        pair.tune_hz[0] = {2.90e9, 2.92e9, 2.94e9, 2.96e9, 2.98e9};
        pair.tune_hz[1] = {2.80e9, 2.82e9, 2.84e9, 2.86e9, 2.88e9};
        pair.tune_hz[2] = {2.70e9, 2.72e9, 2.74e9, 2.76e9, 2.78e9};
        pair.tune_hz[3] = {2.60e9, 2.62e9, 2.64e9, 2.66e9, 2.68e9};
        const std::vector<double> fast = {2.446e9, 2.473e9, 2.500e9, 2.527e9, 2.554e9};   // 120 MHz/V
        const std::vector<double> slow = {2.4815e9, 2.4905e9, 2.4995e9, 2.5085e9, 2.5175e9};  // 40 MHz/V
        pair.tune_hz[4] = steep == 4 ? fast : slow;
        pair.tune_hz[5] = steep == 4 ? slow : fast;
        const auto picked = judged_points(pair, 1);
        const std::string order = " (steep band " + std::to_string(steep) + ")";
        check(picked[2].band == steep && std::abs(picked[2].kvco_hz_per_v - 120e6) < 1e3,
              "points: high gain in the steep band" + order);
        check(picked[1].band == 9 - steep && std::abs(picked[1].kvco_hz_per_v - 40e6) < 1e3,
              "points: low gain in the shallow band" + order);
    }

    // Tie at vmid: the lower frequency wins, in both orders
    for (int lower : {0, 1}) {
        Params tie = params;
        tie.tune_hz.resize(2);
        const double aim = 24.9375 * params.fref_hz;
        tie.tune_hz[lower] = {aim - 60e6, aim - 35e6, aim - 10e6, aim + 15e6, aim + 40e6};
        tie.tune_hz[1 - lower] = {aim - 40e6, aim - 15e6, aim + 10e6, aim + 35e6, aim + 60e6};
        check(centre_band(tie) == lower, "points: a tie goes to the lower frequency, band " + std::to_string(lower));
    }

    Params none = params;
    none.vc_window_v = {1.4, 1.5};
    fails("points: nothing in the window", [&] { judged_points(none); });
}

// NOISE
void test_jitter()
{
    const Params params = typical();
    LockPoint point = lock_point(params, "j", 9, tune_vctrl(params, 9, 2.5e9).value());
    const Jitter base = jitter(params, point);

    // VCO alone, no loop gain: 2 L0 f0^2 (1/f1 - 1/f2) for the 1/f^2 part
    Params quiet = params;
    quiet.noise->vco_flicker_corner_hz = 0;
    quiet.noise->cp_a2_hz = 0;
    quiet.noise->ref_dbc_hz_10k = -400;
    quiet.noise->ref_floor_dbc_hz = -400;
    LockPoint open = point;
    open.icp_a = 1e-30;
    const double phase2 = 2 * std::pow(10.0, -11.5) * 1e12 * (1 / 10e3 - 1 / 20e6);
    const Jitter alone = jitter(quiet, open);
    near("jitter: free-running VCO, 1/f^2", alone.vco_s, std::sqrt(phase2) / (2 * pi * point.fvco_hz),
         0.01 * alone.vco_s);

    check(base.total_s > base.vco_s && base.total_s > base.pump_s, "jitter: total above each source");
    near("jitter: total is the root sum of squares", base.total_s,
         std::sqrt(std::pow(base.vco_s, 2) + std::pow(base.pump_s, 2) + std::pow(base.resistors_s, 2) +
                   std::pow(base.reference_s, 2)),
         1e-3 * base.total_s);
    Params loud = params;
    loud.noise->cp_a2_hz *= 4;
    near("jitter: four times the pump noise doubles its part", jitter(loud, point).pump_s, 2 * base.pump_s,
         1e-3 * base.pump_s);

    // Twice the on-time: white charge noise goes with d, flicker with d^2
    Params white = params, flicker = params;
    white.noise->cp_flicker_corner_hz = 0;
    flicker.noise->cp_flicker_corner_hz = 1e12;
    Params white_long = white, flicker_long = flicker;
    white_long.pfd_reset_s *= 2;
    flicker_long.pfd_reset_s *= 2;
    near("jitter: pump white part grows as the root of the on-time", jitter(white_long, point).pump_s,
         std::sqrt(2.0) * jitter(white, point).pump_s, 1e-3 * jitter(white, point).pump_s);
    near("jitter: pump flicker part grows with the on-time", jitter(flicker_long, point).pump_s,
         2 * jitter(flicker, point).pump_s, 1e-2 * jitter(flicker, point).pump_s);
    Params silent = params;
    silent.noise.reset();
    fails("jitter: no noise keys", [&] { jitter(silent, point); });
}

// TIME DOMAIN
// Sinusoidal reference phase of amplitude a at fm; |T(fm)| is the divider's amplitude over a,
// fitted over whole modulation periods after the first five.
Complex measured_transfer(const Params& params, const LockPoint& point, double fm)
{
    const double a = 20e-12;
    FixedLogic logic(locked_controls(params, point));
    Pll pll(params, logic);
    pll.reference_shift = [=](double t) { return a * std::sin(2 * pi * fm * t); };
    const double period = 1 / params.fref_hz;
    pll.start_locked(point.vctrl_v, period, 0);
    const double settle = 5 / fm;
    const double span = std::ceil(10e-6 * fm) / fm;
    pll.run_until(period + settle + span + 2 * period);

    Complex sum = 0;
    int count = 0;
    const auto& div = pll.edges().div;
    for (std::size_t k = 0; k < div.size(); ++k) {
        const double nominal = period * (k + 1);
        if (nominal < period + settle || nominal >= period + settle + span)
            continue;
        sum += (div[k] - nominal) * std::exp(Complex(0, -2 * pi * fm * nominal));
        ++count;
    }
    if (count == 0)
        throw Error("no divider edges in the fit window");
    // a sin(wt) has the phasor a / 2i
    return 2.0 * sum / static_cast<double>(count) / Complex(0, -a);
}

void test_time_domain_bandwidth()
{
    const Params params = typical();
    const LockPoint point = lock_point(params, "t", 9, tune_vctrl(params, 9, 2.5e9).value());
    const LoopFigures figures = loop_figures(point);
    for (double scale : {0.3, 1.0, 2.0}) {
        const double fm = scale * figures.bw_hz;
        const Complex got = measured_transfer(params, point, fm);
        const Complex want = closed_loop(point, fm);
        near("time domain: |T| at " + std::to_string(scale) + " bw", std::abs(got), std::abs(want),
             0.03 * std::abs(want));
        near("time domain: phase of T at " + std::to_string(scale) + " bw (deg)",
             std::arg(got / want) * 180 / pi, 0, 5);
    }
}

void test_step()
{
    const Params params = typical();
    StepSetup setup;
    setup.cycles = 10;
    const StepResult late = step_response(params, setup);
    setup.step_s = -500e-12;
    const StepResult early = step_response(params, setup);
    check(late.correction_s.size() == 10, "step: ten corrections");
    check(late.correction_s.back() > 50e-12 && late.correction_s.back() < 450e-12,
          "step: late edge corrected with the step's sign", std::to_string(late.correction_s.back()));
    near("step: an early edge mirrors a late one", early.correction_s.back(), -late.correction_s.back(),
         0.05 * late.correction_s.back());
    for (std::size_t k = 1; k < late.correction_s.size(); ++k)
        if (!(late.correction_s[k] > late.correction_s[k - 1]))
            check(false, "step: correction grows over the first cycles");

    // twice the pump, near twice the early correction
    setup.step_s = 500e-12;
    setup.code = 1;
    const double base = step_response(params, setup).correction_s[2];
    Params strong = params;
    for (auto& i : strong.icp_up_a)
        i *= 2;
    for (auto& i : strong.icp_dn_a)
        i *= 2;
    const double doubled = step_response(strong, setup).correction_s[2];
    near("step: twice the pump, twice the correction after 3 cycles", doubled / base, 2, 0.1);

    setup.cycles = 800;
    const StepResult settled = step_response(params, setup);
    near("step: settled after 8 us", settled.correction_s.back(), 500e-12, 5e-12);

    // Locked at a fraction with an ideal divider, a matched pump and no offset: no error builds up
    Params matched = params;
    matched.icp_dn_a = matched.icp_up_a;
    matched.pfd_offset_s = 0;
    setup.cycles = 100;
    setup.step_s = 1e-15;
    setup.fvco_hz = 24.9 * params.fref_hz;
    near("step: locked start holds at N = 24.9", step_response(matched, setup).correction_s.back(), 0, 0.05e-12);
}

// STEP FILE
// band 9 and code 1 of typical.params, so a step run reads the same as on the whole file
void test_step_file()
{
    const Params step = parse_params(step_text, "step");
    check(step.step_only && step.step_code == 1, "step file: scope and code");
    check(step.has_band(9) && !step.has_band(8) && !step.has_band(10), "step file: band 9 alone");
    check(step.has_code(1) && !step.has_code(0) && !step.has_code(2), "step file: code 1 alone");

    StepSetup setup;
    setup.band = 9;
    setup.code = 1;
    setup.fvco_hz = 2.4935e9;
    const auto from_step = step_response(step, setup).correction_s;
    const auto from_full = step_response(typical(), setup).correction_s;
    double worst = 0;
    for (std::size_t k = 0; k < from_step.size(); ++k)
        worst = std::max(worst, std::abs(from_step[k] - from_full[k]));
    near("step file: corrections as from the whole file", worst, 0, 1e-18);

    const Params strong = parse_params(
        edited("icp_dn_a", "icp_dn_a = 199.2e-6", edited("icp_up_a", "icp_up_a = 200e-6", step_text)), "t");
    setup.cycles = 3;
    near("step file: twice its pump, twice the correction after 3 cycles",
         step_response(strong, setup).correction_s[2] / from_step[2], 2, 0.1);

    auto bad = [](const std::string& text) { return [text] { parse_params(text, "t"); }; };
    fails("step file: band_count", bad(step_text + "band_count = 16\n"));
    fails("step file: vco_start_s", bad(step_text + "vco_start_s = 3e-7\n"));
    fails("step file: preset_v", bad(step_text + "preset_v = 0.85 0.4 1.3\n"));
    fails("step file: a noise key", bad(step_text + "vco_pn_dbc_hz = -115\n"));
    fails("step file: four pump currents", bad(edited("icp_up_a", "icp_up_a = 75e-6 100e-6 125e-6 150e-6", step_text)));
    fails("step file: no icp_code", bad(edited("icp_code", "", step_text)));
    fails("step file: icp_code 4", bad(edited("icp_code", "icp_code = 4", step_text)));
    fails("step file: no band", bad(edited("tune_band_9_hz", "", step_text)));
    fails("step file: no filter", bad(edited("filter_c3_f", "", step_text)));
    fails("step file: scope full", bad(edited("scope", "scope = full", step_text)));
    fails("whole file: icp_code", bad(typical_text + "icp_code = 1\n"));

    setup.cycles = 10;
    setup.band = 8;
    fails("step file: band 8 not measured", [&] { step_response(step, setup); });
    setup.band = 9;
    setup.code = 2;
    fails("step file: code 2 not measured", [&] { step_response(step, setup); });
    setup.band.reset();
    setup.code = 1;
    fails("step file: no band search", [&] { step_response(step, setup); });
    fails("step file: no judged points", [&] { judged_points(step); });
    fails("step file: refused by loop", [&] { require_full(step, "loop"); });
}

// PFD, WINDOW AND PRESET
void test_window()
{
    const Params params = typical();
    const LockPoint point = lock_point(params, "w", 9, tune_vctrl(params, 9, 2.5e9).value());
    const double period = 1 / params.fref_hz;
    for (double error : {3e-9, -3e-9, 1e-9, -1e-9}) {
        FixedLogic logic(locked_controls(params, point));
        Pll pll(params, logic);
        pll.start_locked(point.vctrl_v, period, 0);
        pll.pfd_error_s = error;
        pll.pump_held = true;
        pll.run_until(2.7 * period);
        const bool want = std::abs(error) > params.win_threshold_s;
        check(pll.status().win == want, "window: held error of " + std::to_string(error * 1e9) + " ns");
    }

    // clr clears win on its rising edge, and win sets again on the next late edge
    FixedLogic logic(locked_controls(params, point));
    Pll pll(params, logic);
    pll.start_locked(point.vctrl_v, period, 0);
    pll.pfd_error_s = 3e-9;
    pll.pump_held = true;
    pll.run_until(1.7 * period);
    logic.edit().clr = true;
    pll.run_until(2.05 * period);
    check(!pll.status().win, "window: cleared by clr");
    pll.run_until(2.7 * period);
    check(pll.status().win, "window: set again by the next held error");

    // lock window flags
    FixedLogic low_logic(locked_controls(params, point));
    Pll low(params, low_logic);
    low.start_locked(0.5, period, 0);
    low.run_until(1.2 * period);
    check(low.status().vc_low && !low.status().vc_high, "window: vc_low at 0.5 V");

    // preset
    Controls controls = locked_controls(params, point);
    controls.cp_preset = true;
    controls.preset_sel = 2;
    FixedLogic preset_logic(controls);
    Pll preset(params, preset_logic);
    preset.start_locked(0.85, period, 0);
    preset.run_until(period + 50e-9);
    near("preset: vctrl follows through R3 C3", preset.vctrl(), 1.3, 1e-4);
    const double tau = 12e3 * 126.3e-12;  // R1 C1 at 1.3 V
    preset.run_until(period + tau);
    near("preset: C1 one R1 C1 on", preset.c1_voltage(), 1.3 - 0.45 / std::exp(1.0), 0.01 * 0.45);
}

void test_start()
{
    const Params params = typical();
    Controls controls;
    controls.band = 9;
    FixedLogic logic(controls);
    Pll pll(params, logic);
    int changes = 0;
    bool last = pll.status().q_leads;
    for (int k = 1; k <= 4; ++k) {
        pll.run_until(k * 5e-9 + 1e-12);
        changes += pll.status().q_leads != last;
        last = pll.status().q_leads;
    }
    check(changes > 0, "start: q_leads is noise before the oscillator runs");
    logic.edit().bias_en = true;
    pll.run_until(25.2e-9);  // the clk_ref edge at 25 ns sees bias_en
    const double enabled = pll.time();
    pll.run_until(enabled + 2 * params.vco_start_s);
    check(!pll.edges().div.empty(), "start: divider runs after the start time");
    if (!pll.edges().div.empty())
        check(pll.edges().div.front() > 25e-9 + params.vco_start_s, "start: no divider edge before vco_start_s");
    const bool order = pll.status().q_leads;
    bool steady = true;
    for (int k = 1; k <= 20; ++k) {
        pll.run_until(pll.time() + 5e-9);
        steady = steady && pll.status().q_leads == order;
    }
    check(steady, "start: q_leads holds once the oscillator runs");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_model CASES\n";
        return 1;
    }
    cases = argv[1];
    typical_text = read(cases + "/typical.params");
    step_text = read(cases + "/step_typical.params");
    if (typical_text.empty() || step_text.empty()) {
        std::cerr << "no " << cases << "/typical.params or step_typical.params\n";
        return 1;
    }
    group("params", test_params);
    group("params errors", test_params_errors);
    group("tables", test_tables);
    group("linear", test_linear);
    group("lock points", test_lock_points);
    group("jitter", test_jitter);
    group("time domain", test_time_domain_bandwidth);
    group("step", test_step);
    group("step file", test_step_file);
    group("window", test_window);
    group("start", test_start);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
