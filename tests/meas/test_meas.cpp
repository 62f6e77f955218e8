#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "bands.hpp"
#include "loop.hpp"
#include "settle.hpp"
#include "spur.hpp"
#include "table.hpp"
#include "wave.hpp"

using namespace meas;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

std::string binary;
std::string cases;
std::string work;

#include "checks.hpp"

// SIGNALS
// Steps of 0.5 to 1.5 times the mean, as a transient with a variable step.
Wave sampled(const std::function<double(double)>& signal, double duration, double step)
{
    std::mt19937 random(7);
    std::uniform_real_distribution<double> spread(0.5, 1.5);
    Wave wave;
    for (double t = 0; t < duration; t += step * spread(random)) {
        wave.t.push_back(t);
        wave.v.push_back(signal(t));
    }
    return wave;
}

// wrdata's own format, "t a t b"
std::string wrdata(const std::vector<Wave>& waves)
{
    std::string text;
    char cell[40];
    for (std::size_t i = 0; i < waves.front().t.size(); ++i) {
        for (const auto& wave : waves) {
            std::snprintf(cell, sizeof cell, " %.8e  %.8e ", wave.t[i], wave.v[i]);
            text += cell;
        }
        text += "\n";
    }
    return text;
}

std::string lines(const std::vector<double>& values)
{
    std::string text;
    char cell[40];
    for (double value : values) {
        std::snprintf(cell, sizeof cell, "%.15e\n", value);
        text += cell;
    }
    return text;
}

std::string write(const std::string& name, const std::string& text)
{
    const std::string path = work + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// 2.5 GHz sine about 0.9 V, with a wider swing before 8 ns that must not set the level
double vco(double t)
{
    const double swing = t < 8e-9 ? 1.0 : 0.4;
    return 0.9 + swing * std::sin(2 * pi * 2.5e9 * t + 0.7);
}

// 400 ps trapezoid: rises 0 to 40 ps, falls 120 to 160 ps
double trapezoid(double t)
{
    const double phase = std::fmod(t, 400 * ps);
    if (phase < 40 * ps)
        return 1.8 * phase / (40 * ps);
    if (phase < 120 * ps)
        return 1.8;
    if (phase < 160 * ps)
        return 1.8 * (160 * ps - phase) / (40 * ps);
    return 0;
}

Wave quadrature(double lag_deg, bool swap, bool i_side)
{
    const double omega = 2 * pi * 2.5e9;
    const double lag = lag_deg * pi / 180;
    const bool lagging = i_side == swap;
    return sampled([&](double t) { return 0.3 * std::sin(omega * t + 0.2 - (lagging ? lag : 0)); },
                   40e-9, 8 * ps);
}

// TABLE
void test_table()
{
    const Table table = parse_table(" 0.00000000e+00  1.5E-3 \n\t1e-9\t-2.5e+00\r\n\n", "text");
    check(table.size() == 2 && table[1].size() == 2, "table: whitespace columns and CRLF");
    near("table: scientific notation", table[1][1], -2.5, 0);
    near("table: wr_vecnames header skipped", parse_table(" time v(a)\n 1 2\n", "h")[0][1], 2, 0);

    fails("table: non-numeric token", [] { parse_table("0 1\n1e-9 1.0O\n", "t"); });
    fails("table: nan", [] { parse_table("0 nan\n", "t"); });
    fails("table: overflow", [] { parse_table("0 1e999\n", "t"); });
    fails("table: hex", [] { parse_table("0 0x10\n", "t"); });
    fails("table: truncated exponent", [] { parse_table("0 1e\n", "t"); });
    fails("table: header mid-file", [] { parse_table("0 1\ntime v\n", "t"); });
    fails("table: ragged rows", [] { parse_table("0 1\n1 2 3\n", "t"); });
    fails("table: empty", [] { parse_table("", "t"); });
    fails("table: blank lines only", [] { parse_table("\n  \n", "t"); });
    fails("table: missing file", [] { read_text(cases + "/no_such_file.txt"); });
    fails("table: time backwards", [] { wave_from_table({{0, 1}, {2, 1}, {1, 1}}, 0, 1, "t"); });
    fails("table: one sample", [] { wave_from_table({{0, 1}}, 0, 1, "t"); });
}

// FREQUENCY AND CROSSINGS
void test_freq()
{
    const Wave wave = sampled(vco, 160e-9, 8 * ps);
    const double skip = 10e-9;
    near("freq: level from samples after skip", mid_level(wave, skip), 0.9, 1e-3);
    near("freq: 2.5 GHz sine, uneven step", frequency(crossings(wave, 0.9, Edge::rising, skip)),
         2.5e9, 2.5e9 * 1e-6);

    Wave edges;
    for (double t = 0; t < 4e-9; t += 5 * ps) {
        edges.t.push_back(t);
        edges.v.push_back(trapezoid(t));
    }
    const auto rising = crossings(edges, 0.9, Edge::rising, 0);
    const auto falling = crossings(edges, 0.9, Edge::falling, 0);
    near("crossings: first rising at 20 ps", rising.at(0), 20 * ps, 1e-3 * ps);
    near("crossings: first falling at 140 ps", falling.at(0), 140 * ps, 1e-3 * ps);
    near("crossings: skip drops earlier edges", crossings(edges, 0.9, Edge::rising, 1e-9).at(0),
         1220 * ps, 1e-3 * ps);
    near("freq: trapezoid 2.5 GHz", frequency(rising), 2.5e9, 1);

    const Wave short_wave = sampled(vco, 8.8e-9, 8 * ps);
    fails("freq: 2 crossings", [&] { frequency(crossings(short_wave, 0.9, Edge::rising, 8e-9)); });
    fails("freq: no sample after skip", [&] { mid_level(wave, 1e-6); });
}

// QUADRATURE
void test_quad()
{
    auto error = [](double lag, bool swap) {
        return quad_error_deg(crossings(quadrature(lag, swap, true), 0, Edge::rising, 2e-9),
                              crossings(quadrature(lag, swap, false), 0, Edge::rising, 2e-9));
    };
    near("quad: Q lags 95 deg", error(95, false), 5, 0.02);
    near("quad: Q lags 85 deg", error(85, false), -5, 0.02);
    near("quad: I and Q swapped read +180", error(90, true), 180, 0.02);

    const std::vector<double> i_edges = {0, 1, 2, 3};
    fails("quad: Q at twice the frequency", [&] { quad_error_deg(i_edges, {0.2, 0.7, 1.2, 1.7, 2.2, 2.7}); });
    fails("quad: Q edge wraps around I's", [&] { quad_error_deg(i_edges, {0.001, 1.999, 2.001}); });
    fails("quad: 2 I crossings", [&] { quad_error_deg({0, 1}, {0.25}); });
}

// BANDS
// f_mid falls 33 MHz a band, each band 100 MHz wide about f_mid
std::vector<Band> bank()
{
    std::vector<Band> bands;
    for (int b = 0; b < band_count; ++b) {
        const double mid = 2.80e9 - 33e6 * b;
        bands.push_back({b, mid - 50e6, mid + 50e6, mid});
    }
    return bands;
}

std::string band_text(const std::vector<Band>& bands)
{
    std::string text;
    char row[100];
    for (const auto& band : bands) {
        std::snprintf(row, sizeof row, "%d %.9e %.9e %.9e\n", band.index, band.f_lo, band.f_hi, band.f_mid);
        text += row;
    }
    return text;
}

// Worst step 37 MHz, overlap 43 MHz of an 80 MHz band, reach 30 MHz against 18.5 + 15.625 + 6.25.
void check_worst(const std::string& name, const BandFigures& worst, double f_low, double f_high)
{
    near(name + ": f_low_ghz", worst.f_low_ghz, f_low, 1e-9);
    near(name + ": f_high_ghz", worst.f_high_ghz, f_high, 1e-9);
    near(name + ": band_overlap", worst.overlap, 43.0 / 80, 1e-9);
    near(name + ": band_step_max_mhz", worst.step_max_mhz, 37, 1e-6);
    near(name + ": band_margin_mhz", worst.margin_mhz, 30 - 40.375, 1e-6);
}

void test_bands()
{
    near("bands: even bank margin", band_figures(bank()).margin_mhz, 50 - 38.375, 1e-6);

    // worst pair and band first, least f_lo last
    std::vector<Band> first = bank();
    first[0] = {0, 2.774e9, 2.854e9, 2.804e9};
    check_worst("bands worst first", band_figures(first), 2.255, 2.854);

    // worst pair and band last, least f_lo first, greatest f_hi next to last
    std::vector<Band> last = bank();
    last[15] = {15, 2.251e9, 2.331e9, 2.301e9};
    last[0].f_lo = 2.20e9;
    last[14].f_hi = 2.95e9;
    check_worst("bands worst last", band_figures(last), 2.20, 2.95);

    const Table reversed = parse_table(band_text({last.rbegin(), last.rend()}), "reversed");
    check_worst("bands lines reversed", band_figures(bands_from_table(reversed, "reversed")), 2.20, 2.95);

    std::vector<Band> missing = bank();
    missing[7].index = 8;
    fails("bands: band repeated", [&] { bands_from_table(parse_table(band_text(missing), "t"), "t"); });
    missing.pop_back();
    fails("bands: 15 lines", [&] { bands_from_table(parse_table(band_text(missing), "t"), "t"); });
    fails("bands: band 1.5", [] { bands_from_table(Table(16, {1.5, 1, 2, 1.5}), "t"); });
    fails("bands: 3 columns", [] { bands_from_table(Table(16, {1, 1, 2}), "t"); });

    std::vector<Band> inverted = bank();
    std::swap(inverted[3].f_lo, inverted[3].f_hi);
    fails("bands: f_hi below f_lo", [&] { band_figures(inverted); });
    std::vector<Band> unordered = bank();
    std::swap(unordered[5], unordered[6]);
    std::swap(unordered[5].index, unordered[6].index);
    fails("bands: bank not falling with band", [&] { band_figures(unordered); });
}

// SETTLING
// 1 ns decaying with 1 us, one sample a 10 ns cycle, is inside 20 ps from 3.92 us on.
Wave decay(double sign, bool ring)
{
    Wave wave;
    for (int k = 0; k < 1200; ++k) {
        wave.t.push_back(k * 10e-9);
        wave.v.push_back(sign * (ring && k % 2 ? -1 : 1) * 1e-9 * std::exp(-k * 10e-9 / 1e-6));
    }
    return wave;
}

void test_settle()
{
    near("settle: decay", settling(decay(1, false), 100, 20 * ps).time, 3.92e-6, 1e-12);
    near("settle: negative decay", settling(decay(-1, false), 100, 20 * ps).time, 3.92e-6, 1e-12);
    near("settle: ringing decay", settling(decay(1, true), 100, 20 * ps).time, 3.92e-6, 1e-12);

    Wave late = decay(1, false);
    late.v[800] = -25 * ps;
    near("settle: late excursion", settling(late, 100, 20 * ps).time, 8.01e-6, 1e-12);

    Wave steps = decay(0, false);
    for (int k = 1000; k < 1200; ++k)
        steps.v[k] = (k < 1100 ? 3 : -2) * ps;
    const Settling down = settling(steps, 100, 20 * ps);
    near("settle: inside from the first cycle", down.time, 0, 0);
    near("settle: drift +3 to -2 ps", down.drift, 5 * ps, 1e-6 * ps);
    for (int k = 1000; k < 1200; ++k)
        steps.v[k] = (k < 1100 ? -2 : 3) * ps;
    near("settle: drift -2 to +3 ps", settling(steps, 100, 20 * ps).drift, 5 * ps, 1e-6 * ps);

    Wave never = decay(1, false);
    never.v.back() = 30 * ps;
    fails("settle: outside at the end", [&] { settling(never, 100, 20 * ps); });
    fails("settle: fewer than 2 windows", [] { settling(decay(1, false), 700, 20 * ps); });
}

// LOOP CORRECTION
// Divider edges of a VCO at fvco + offset, advanced by the loop by share * k / 10 of the step.
LoopRun loop_case(double step, double share, double charge)
{
    const double fref = 100e6;
    LoopRun run;
    run.ratios = {22, 28, 22, 28, 25, 21, 29, 25, 24, 26, 25, 25};
    run.cycles = 10;
    run.step = step;
    run.offset_hz = 2e6;
    run.slope_hz_s = 0;
    run.fvco = 24.9 * fref;
    run.first_charge = charge;

    double open_loop = 5e-9 + step;
    for (std::size_t k = 0; k < run.ratios.size(); ++k) {
        run.ref.push_back(5e-9 + k / fref);
        run.div.push_back(open_loop - share * k / 10 * step);
        open_loop += run.ratios[k] / (run.fvco + run.offset_hz);
    }
    return run;
}

double worst_miss(const LoopResult& result, double step, double share)
{
    double worst = 0;
    for (std::size_t k = 1; k <= result.correction.size(); ++k)
        worst = std::max(worst, std::abs(result.correction[k - 1] - share * k / 10 * step));
    return worst;
}

void test_correction()
{
    const double step = 500 * ps;
    const LoopResult good = loop_correction(loop_case(step, 0.4, 1e-13));
    check(good.correction.size() == 10, "correction: 10 values");
    near("correction: MASH phase and offset removed", worst_miss(good, step, 0.4), 0, 2 * ps);
    check(good.count_ok && good.lock, "correction: right count, lock 1");

    const LoopResult early = loop_correction(loop_case(-step, 0.4, -1e-13));
    near("correction: early step", worst_miss(early, -step, 0.4), 0, 2 * ps);
    check(early.lock, "correction: early step, lock 1");

    check(!loop_correction(loop_case(step, 0.4, -1e-13)).lock, "correction: charge with the step, lock 0");
    check(!loop_correction(loop_case(step, -0.4, 1e-13)).lock, "correction: wrong sign, lock 0");
    check(!loop_correction(loop_case(step, 0.09, 1e-13)).lock, "correction: 9% of the step, lock 0");
    check(loop_correction(loop_case(step, 0.11, 1e-13)).lock, "correction: 11% of the step, lock 1");

    // Drift over the judged 100 ns at 4.98 MHz/us is 10 ps, 5% of the 200 ps correction.
    auto drifting = [&](double s, double slope) {
        LoopRun run = loop_case(s, 0.4, s > 0 ? 1e-13 : -1e-13);
        run.slope_hz_s = slope;
        return loop_correction(run);
    };
    near("correction: no drift, share 0", good.drift_share_pct, 0, 1e-9);
    for (double sign : {1.0, -1.0}) {
        const std::string tag = sign > 0 ? "rising" : "falling";
        const LoopResult small = drifting(step, sign * 4.98e12);
        near("correction: " + tag + " drift 5% of the correction", small.drift_share_pct, 5, 0.05);
        check(small.lock, "correction: " + tag + " drift 5%, lock 1");
        near("correction: " + tag + " drift left in the correction", worst_miss(small, step, 0.4), 0, 2 * ps);
        const LoopResult large = drifting(step, sign * 14.94e12);
        near("correction: " + tag + " drift 15% of the correction", large.drift_share_pct, 15, 0.05);
        check(!large.lock, "correction: " + tag + " drift 15%, lock 0");
        near("correction: early step, " + tag + " drift 5%", drifting(-step, sign * 4.98e12).drift_share_pct, 5, 0.05);
        check(!drifting(-step, sign * 14.94e12).lock, "correction: early step, " + tag + " drift 15%, lock 0");
    }
    check(drifting(step, 9.86e12).lock && !drifting(step, 10.06e12).lock, "correction: lock from 9.9% to 10.1% of drift");
    fails("correction: drift not a number", [&] { drifting(step, std::nan("")); });

    LoopRun miscount = loop_case(step, 0.4, 1e-13);
    miscount.ratios[3] = 27;
    const LoopResult wrong = loop_correction(miscount);
    check(!wrong.count_ok && !wrong.lock, "correction: divider did 28 for 27, count_ok 0, lock 0");

    LoopRun shifted = loop_case(step, 0.4, 1e-13);
    shifted.div.erase(shifted.div.begin());
    fails("correction: lists not paired", [&] { loop_correction(shifted); });
    LoopRun short_run = loop_case(step, 0.4, 1e-13);
    short_run.cycles = 12;
    fails("correction: 12 edges for 12 cycles", [&] { loop_correction(short_run); });
    LoopRun half = loop_case(step, 0.4, 1e-13);
    half.ratios[2] = 22.5;
    fails("correction: ratio 22.5", [&] { loop_correction(half); });
    fails("correction: zero step", [] { loop_correction(loop_case(0, 0.4, 1e-13)); });
}

// DRIFT FIT
// A tank chirping at slope s about 2.49 GHz at 33 ns, over a window of 28 to 38 ns
Wave chirp(double slope, double centre_hz)
{
    return sampled(
        [=](double t) {
            const double x = t - 33e-9;
            return std::sin(2 * pi * (centre_hz * x + slope / 2 * x * x));
        },
        38e-9, 8 * ps);
}

void test_drift()
{
    const double f0 = 2.49e9;
    for (double slope : {5e12, -5e12, 40e12}) {
        const std::string tag = std::to_string(static_cast<int>(slope / 1e12)) + " MHz/us";
        const DriftFit fit = drift_fit(crossings(chirp(slope, f0), 0, Edge::rising, 28e-9));
        near("drift: slope at " + tag, fit.slope_hz_s, slope, 0.5e12);
        near("drift: centre frequency at " + tag, fit.freq_hz, f0, 20e3);
    }
    near("drift: steady tank", drift_fit(crossings(chirp(0, f0), 0, Edge::rising, 28e-9)).slope_hz_s, 0, 0.5e12);

    const auto rising = crossings(chirp(5e12, f0), 0, Edge::rising, 28e-9);
    const DriftFit fit = drift_fit(rising);
    const DriftFit higher = drift_fit(crossings(chirp(5e12, f0 + 1e6), 0, Edge::rising, 28e-9));
    near("drift: tank 1 MHz higher", higher.freq_hz - fit.freq_hz, 1e6, 20e3);

    fails("drift: 7 crossings", [&] { drift_fit(std::vector<double>(rising.begin(), rising.begin() + 7)); });
    std::vector<double> repeated = rising;
    repeated[5] = repeated[4];
    fails("drift: crossing repeated", [&] { drift_fit(repeated); });
    std::vector<double> backwards = rising;
    std::swap(backwards[3], backwards[4]);
    fails("drift: crossings out of order", [&] { drift_fit(backwards); });
}

// MODEL COMPARISON
void test_compare()
{
    const std::vector<double> transistor = loop_correction(loop_case(500 * ps, 0.4, 1e-13)).correction;
    auto scaled = [&](double gain) {
        std::vector<double> model;
        for (double value : transistor)
            model.push_back(gain * value);
        return model_error_pct(transistor, model);
    };
    near("compare: equal", scaled(1), 0, 1e-9);
    near("compare: pump off", scaled(0), 100, 1e-9);
    near("compare: half", scaled(0.5), 50, 1e-9);
    near("compare: twice", scaled(2), 100, 1e-9);
    near("compare: inverted", scaled(-1), 200, 1e-9);
    check(scaled(0) > 20 && scaled(0.5) > 20 && scaled(2) > 20 && scaled(-1) > 20,
          "compare: 0, 0.5, 2, -1 all over 20%");

    fails("compare: lengths differ", [&] { model_error_pct(transistor, {1, 2}); });
    fails("compare: empty", [] { model_error_pct({}, {}); });
    fails("compare: transistor zero", [] { model_error_pct({0, 0}, {1, 1}); });
}

// REFERENCE SPUR
// 200 uV at f_ref on 0.9 V with 100 MHz/V reads -80 dBc. The start-up tail must be skipped.
Wave ripple(double amplitude, double harmonic, double duration)
{
    const double omega = 2 * pi * 100e6;
    return sampled(
        [=](double t) {
            return 0.9 + 0.3 * std::exp(-t / 10e-9) + amplitude * std::sin(omega * t + 0.3) + harmonic * std::sin(2 * omega * t);
        },
        duration, 50 * ps);
}

void test_spur()
{
    auto dbc = [](const Wave& wave) { return ref_spur_dbc(amplitude_at(wave, 100e6, 200e-9), 100e6, 100e6); };
    near("spur: 200 uV", dbc(ripple(200e-6, 1e-3, 2.2e-6)), -80, 0.01);
    near("spur: 400 uV", dbc(ripple(400e-6, 1e-3, 2.2e-6)), -80 + 20 * std::log10(2), 0.01);
    check(dbc(ripple(0, 200e-6, 2.2e-6)) < -120, "spur: second harmonic alone below -120 dBc");
    fails("spur: less than a period", [] { amplitude_at(ripple(200e-6, 0, 0.205e-6), 100e6, 200e-9); });
    fails("spur: no component at f_ref", [] { ref_spur_dbc(0, 100e6, 100e6); });
}

// COMMAND LINE
struct Output {
    int status;
    std::string out;
    std::string err;
};

Output run(const std::string& arguments)
{
    const std::string out = work + "/cli.out";
    const std::string err = work + "/cli.err";
    const int status = std::system((binary + " " + arguments + " >" + out + " 2>" + err).c_str());
    const auto slurp = [](const std::string& path) {
        std::ostringstream text;
        text << std::ifstream(path).rdbuf();
        return text.str();
    };
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, slurp(out), slurp(err)};
}

double figure(const Output& output, const std::string& name)
{
    const auto at = output.out.find(name + " = ");
    return at == std::string::npos ? std::nan("") : std::atof(output.out.c_str() + at + name.size() + 3);
}

void cli_near(const std::string& arguments, const std::string& name, double want, double tolerance)
{
    const Output output = run(arguments);
    near("cli " + arguments.substr(0, arguments.find(' ')) + ": " + name,
         output.status == 0 ? figure(output, name) : std::nan(""), want, tolerance);
}

void cli_fails(const std::string& what, const std::string& arguments)
{
    const Output output = run(arguments);
    check(output.status == 1 && !output.err.empty(), "cli fails: " + what, output.err.substr(0, output.err.find('\n')));
}

void test_cli()
{
    const std::string sine = write("sine.txt", wrdata({sampled(vco, 160e-9, 8 * ps)}));
    cli_near("freq " + sine + " --skip 10e-9", "freq_hz", 2.5e9, 2.5e9 * 1e-6);
    cli_near("freq " + cases + "/header.txt", "freq_hz", 5e8, 1e-3);

    const Output falling = run("crossings " + cases + "/header.txt --falling");
    near("cli crossings: first falling of header.txt", std::atof(falling.out.c_str()), 1.5e-9, 1e-18);

    const std::string quad = write("quad.txt", wrdata({quadrature(95, false, true), quadrature(95, false, false)}));
    cli_near("quad " + quad + " --skip 2e-9", "quad_error_deg", 5, 0.02);

    std::vector<Band> first = bank();
    first[0] = {0, 2.774e9, 2.854e9, 2.804e9};
    const std::string bands = write("bands.txt", band_text(first));
    cli_near("bands " + bands, "band_overlap", 43.0 / 80, 1e-9);
    cli_near("bands " + bands, "band_margin_mhz", -10.375, 1e-6);

    const std::string decay_file = write("settle.txt", wrdata({decay(1, false)}));
    cli_near("settle " + decay_file + " --window 100 --tol 20", "settle_time_us", 3.92, 1e-6);

    const LoopRun loop = loop_case(500 * ps, 0.4, 1e-13);
    const std::string correction = "correction --ref " + write("ref.txt", lines(loop.ref)) + " --div " +
                                   write("div.txt", lines(loop.div)) + " --mash " +
                                   write("mash.txt", lines(loop.ratios)) +
                                   " --step 500 --offset-hz 2e6 --fvco 2.49e9 --cycles 10 --first-charge ";
    cli_near(correction + "1e-13 --slope-hz-s 0", "correction_ps_10", 200, 2);
    cli_near(correction + "1e-13 --slope-hz-s 0", "lock", 1, 0);
    cli_near(correction + "-1e-13 --slope-hz-s 0", "lock", 0, 0);
    cli_near(correction + "1e-13 --slope-hz-s -4.98e12", "drift_share_pct", 5, 0.05);
    cli_near(correction + "1e-13 --slope-hz-s 14.94e12", "lock", 0, 0);
    cli_fails("correction without the drift slope", correction + "1e-13");
    cli_fails("garbled drift slope", correction + "1e-13 --slope-hz-s 4e12x");

    const std::string chirp_file = write("chirp.txt", wrdata({chirp(-5e12, 2.49e9)}));
    cli_near("drift " + chirp_file + " --level 0 --skip 28e-9", "slope_hz_s", -5e12, 0.5e12);
    cli_near("drift " + chirp_file + " --level 0 --skip 28e-9", "freq_hz", 2.49e9, 20e3);
    cli_fails("drift with 2 crossings", "drift " + cases + "/header.txt --skip 4.6e-9");
    cli_fails("drift of a garbled file", "drift " + cases + "/garbled.txt");

    const std::string a = write("a.txt", lines({1, 2, 3}));
    const std::string b = write("b.txt", lines({0.5, 1, 1.5}));
    cli_near("compare " + a + " " + b, "model_error_pct", 50, 1e-9);

    const std::string vctrl = write("vctrl.txt", wrdata({ripple(200e-6, 1e-3, 2.2e-6)}));
    cli_near("spur " + vctrl + " --fref 1e8 --kvco 1e8 --skip 200e-9", "ref_spur_dbc", -80, 0.01);

    cli_fails("missing file", "freq " + cases + "/no_such_file.txt");
    cli_fails("empty file", "freq " + cases + "/empty.txt");
    cli_fails("garbled token", "freq " + cases + "/garbled.txt");
    cli_fails("ragged rows", "freq " + cases + "/ragged.txt");
    cli_fails("time backwards", "freq " + cases + "/backwards.txt");
    cli_fails("garbled compare", "compare " + a + " " + cases + "/garbled.txt");
    cli_fails("compare lengths differ", "compare " + a + " " + write("c.txt", lines({1, 2})));
    cli_fails("2 rising crossings", "freq " + cases + "/header.txt --skip 4.6e-9");
    cli_fails("missing --tol", "settle " + decay_file + " --window 100");
    cli_fails("unknown option", "freq " + sine + " --lvl 0.9");
    cli_fails("unknown command", "frequency " + sine);
    cli_fails("bands of a waveform", "bands " + sine);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: test_meas RQS_MEAS CASES_DIR WORK_DIR\n";
        return 1;
    }
    binary = argv[1];
    cases = argv[2];
    work = argv[3];

    group("table", test_table);
    group("freq", test_freq);
    group("quad", test_quad);
    group("bands", test_bands);
    group("settle", test_settle);
    group("correction", test_correction);
    group("drift", test_drift);
    group("compare", test_compare);
    group("spur", test_spur);
    group("cli", test_cli);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
