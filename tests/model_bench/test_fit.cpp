#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

#include "fit.hpp"

namespace {

int failures = 0;

void check(bool ok, const std::string& name)
{
    std::cout << (ok ? "ok   " : "FAIL ") << name << "\n";
    if (!ok)
        ++failures;
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value / expected - 1) <= tolerance;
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

std::map<std::string, double> figures_of(const std::string& text)
{
    std::map<std::string, double> figures;
    std::istringstream lines(text);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value)
        figures[name] = value;
    return figures;
}

std::string num(double x)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", x);
    return buffer;
}

// SYNTHETIC CORNER
// Tank: 2 nH, 0.5 pF fixed, a 117 fF bank unit a band, and a running varactor term that falls
// 0.7 pF from 0.4 to 1.3 V with a wiggle in band 8, 12% more for every pF more of bank. Filter:
// the plan's values with C1 at 110 pF.
const double inductance = 2e-9;
const double fixed = 0.5e-12;
const fit::Filter plan_filter{12e3, 110e-12, 2e-12, 2e3, 2.5e-12};
const double grid[5] = {0.4, 0.625, 0.85, 1.075, 1.3};

double small_cap(int band) { return 1.6e-12 + band * 117e-15; }

double varactor(double v) { return 0.7e-12 * (0.85 - v) / 0.9 + 0.02e-12 * std::sin(14 * (v - 0.85)); }

const double bank_scale = 0.12e12;

double true_freq(int band, double v)
{
    const double scale = 1 + bank_scale * (small_cap(band) - small_cap(8));
    return 1 / (2 * M_PI * std::sqrt(inductance * (fixed + small_cap(band) + varactor(v) * scale)));
}

struct Corner {
    double check_shift = 0;  // Hz added to the transient at band 8, 0.85 V
    double second_check_shift = 0;  // Hz added at band 8, 0.4 V
    std::string drop;  // a record key left out
    std::string extra;  // lines added
    std::string presets = "0.4 1.3";  // low and high gain presets
    std::string window = "0.6 1.1";  // vctrl window taps
    fit::Filter filter = plan_filter;
    std::vector<double> skews = {-60e-12, 55e-12};
    double skew_slope = 99.8e-6;
};

std::string records(const Corner& corner)
{
    std::ostringstream out;
    auto put = [&](const std::string& key, const std::string& values) {
        if (key != corner.drop)
            out << "mb " << key << " " << values << "\n";
    };
    out << "ngspice noise line\n";
    put("corner", "typical");
    put("fref_hz", "100e6");
    put("temp_c", "27");
    put("vdd_v", "1.8");
    for (int band = 0; band < 16; ++band)
        put("cap", std::to_string(band) + " " + num(small_cap(band)) + " 2e-9");
    for (double v : grid)
        put("tran", "8 " + num(v) + " " + num(true_freq(8, v)));
    for (int band : {0, 15})
        for (double v : {0.4, 1.3, 0.85})
            put("tran", std::to_string(band) + " " + num(v) + " " + num(true_freq(band, v)));
    for (int band : {4, 12})
        for (double v : {0.4, 1.3}) {
            double f = true_freq(band, v);
            if (band == 4 && v == 1.3)
                f += corner.check_shift;
            if (band == 12 && v == 0.4)
                f += corner.second_check_shift;
            put("tran", std::to_string(band) + " " + num(v) + " " + num(f));
        }
    const double up[4] = {75e-6, 100e-6, 125e-6, 150e-6};
    for (int code = 0; code < 4; ++code)
        put("icp", std::to_string(code) + " " + num(up[code]) + " " + num(up[code] * 0.996));
    put("vmid_v", "0.85");
    put("preset_v", corner.presets);
    put("vc_window_v", corner.window);
    put("pfd_reset_s", "4.8e-10");
    for (double skew : corner.skews)
        put("pfd_skew_charge", num(skew) + " " + num(1e-15 + skew * corner.skew_slope));
    put("win_threshold_s", "1.5e-9");
    put("mmd_delay_s", "9e-10");
    put("vco_start_s", "1e-6");
    for (double v : {0.4, 0.85, 1.3}) {
        fit::Filter f = corner.filter;
        f.c1 *= v == 0.4 ? 1 : v == 0.85 ? 120.0 / 110 : 126.0 / 110;
        for (double freq = 1e4; freq < 6e7; freq *= 1.5) {
            const fit::TwoPort y = fit::filter_y(f, freq);
            put("y1", num(v) + " " + num(freq) + " " + num(y.y11.real()) + " " + num(y.y11.imag()) +
                          " " + num(y.y21.real()) + " " + num(y.y21.imag()));
            put("y2", num(v) + " " + num(freq) + " " + num(y.y12.real()) + " " + num(y.y12.imag()) +
                          " " + num(y.y22.real()) + " " + num(y.y22.imag()));
        }
    }
    out << corner.extra;
    return out.str();
}

struct Result {
    bool ok = false;
    std::string params;
    std::map<std::string, double> figures;
    std::string error;
};

Result run(const Corner& corner)
{
    Result result;
    std::ostringstream params, figures;
    try {
        fit::write_params(fit::parse_records(records(corner), "case"), fit::Bounds{}, params, figures);
        result.ok = true;
    } catch (const fit::Error& error) {
        result.error = error.what();
    }
    result.params = params.str();
    result.figures = figures_of(figures.str());
    return result;
}

std::string param_line(const std::string& params, const std::string& key)
{
    std::istringstream lines(params);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, key.size() + 3, key + " = ") == 0)
            return line.substr(key.size() + 3);
    return "";
}

}  // namespace

int main()
{
    // TANK FIT
    {
        std::vector<fit::TankPoint> points;
        for (double v : grid)
            points.push_back({8, v, small_cap(8), true_freq(8, v)});
        for (int band : {0, 15})
            for (double v : {0.4, 0.85, 1.3})
                points.push_back({band, v, small_cap(band), true_freq(band, v)});
        const fit::TankModel model = fit::fit_tank(points, 0.85);
        check(near(model.l, inductance, 1e-5), "tank: inductance back");
        check(near(model.a / model.l, fixed, 1e-4), "tank: fixed capacitance back");
        check(near(model.g.at(0.4) / model.l, varactor(0.4), 1e-4), "tank: varactor term back");
        check(near(model.k, bank_scale, 1e-3), "tank: bank scale back");
        check(near(model.freq(small_cap(3), 1.075), true_freq(3, 1.075), 1e-7),
              "tank: another band off the mid vctrl");
        check(throws([&] { model.freq(small_cap(3), 0.5); }), "tank: a vctrl off the curve fails");
        auto no_mid = points;
        no_mid.push_back({2, 0.4, small_cap(2), true_freq(2, 0.4)});
        check(throws([&] { fit::fit_tank(no_mid, 0.85); }), "tank: a fit band without the mid vctrl fails");
        auto off_grid = points;
        off_grid.push_back({0, 0.5, small_cap(0), true_freq(0, 0.4)});
        check(throws([&] { fit::fit_tank(off_grid, 0.85); }), "tank: a point off the curve's vctrl fails");
        points.resize(5);
        check(throws([&] { fit::fit_tank(points, 0.85); }), "tank: the curve band alone fails");
    }

    // FILTER FIT
    {
        std::vector<fit::TwoPort> sweep;
        for (double f = 1e4; f < 6e7; f *= 1.5)
            sweep.push_back(fit::filter_y(plan_filter, f));
        const fit::FilterFit result = fit::fit_filter(sweep);
        check(near(result.filter.r1, 12e3, 1e-4) && near(result.filter.c1, 110e-12, 1e-4) &&
                  near(result.filter.c2, 2e-12, 1e-4) && near(result.filter.r3, 2e3, 1e-4) &&
                  near(result.filter.c3, 2.5e-12, 1e-4),
              "filter: plan values back");
        check(result.error_pct < 0.01, "filter: no error on its own network");

        // A 5% resistor in series with C1 is outside the topology: the error shows it.
        std::vector<fit::TwoPort> lossy;
        for (double f = 1e4; f < 6e7; f *= 1.5) {
            fit::TwoPort y = fit::filter_y(plan_filter, f);
            const fit::Complex jw(0, 2 * M_PI * f);
            const fit::Complex z1 = 12e3 + 1.0 / (jw * 110e-12);
            const fit::Complex z1_lossy = z1 + 1.0 / (1.0 / 600.0 + jw * 40e-12);
            y.y11 += 1.0 / z1_lossy - 1.0 / z1;
            lossy.push_back(y);
        }
        check(fit::fit_filter(lossy).error_pct > 0.1, "filter: a network off the topology reads an error");

        std::vector<fit::TwoPort> swapped = sweep;
        for (auto& y : swapped)
            std::swap(y.y11, y.y22);
        check(throws([&] { fit::fit_filter(swapped); }) || fit::fit_filter(swapped).error_pct > 2,
              "filter: ports swapped fail");
        sweep.resize(5);
        check(throws([&] { fit::fit_filter(sweep); }), "filter: five frequencies fail");
    }

    // PARAMETER FILE
    {
        Result clean = run(Corner{});
        check(clean.ok, "params: clean corner passes " + clean.error);
        check(std::fabs(clean.figures["tank_check_err_mhz"]) < 0.01, "params: exact tank checks");
        check(param_line(clean.params, "icp_up_a") == "7.5e-05 0.0001 0.000125 0.00015",
              "params: pump currents by code");
        check(near(clean.figures["c1_pf_0p4"], 110, 1e-3) && near(clean.figures["c1_pf_1p3"], 126, 1e-3),
              "params: C1 at 0.4 and 1.3 V");
        check(near(clean.figures["pfd_offset_ps"], 1e-15 / 99.8e-6 * 1e12, 5e-3),
              "params: offset is the aligned charge over the mean code-1 current");
        Corner reversed;
        reversed.skews = {55e-12, -60e-12};
        check(near(run(reversed).figures["pfd_charge_fc"], 1, 5e-3), "params: skews in either order");
        Corner swapped;
        swapped.skew_slope = -99.8e-6;
        check(!run(swapped).ok, "params: charge against skew of the wrong sign fails");
        Corner doubled;
        doubled.skew_slope = 2 * 99.8e-6;
        check(!run(doubled).ok, "params: charge at twice Icp fails");
        Corner close;
        close.skews = {-5e-12, 5e-12};
        check(!run(close).ok, "params: skews 10 ps apart fail");
        Corner one;
        one.skews = {-60e-12};
        check(!run(one).ok, "params: one skew fails");
        const std::string band8 = param_line(clean.params, "tune_band_8_hz");
        std::istringstream row(band8);
        double f0, f1, f2;
        row >> f0 >> f1 >> f2;
        check(near(f2, true_freq(8, 0.85), 1e-6) && near(f1, true_freq(8, 0.625), 1e-6),
              "params: band 8 table");
        std::istringstream row3(param_line(clean.params, "tune_band_3_hz"));
        row3 >> f0 >> f1;
        check(near(f1, true_freq(3, 0.625), 1e-6), "params: band 3 table");
        check(param_line(clean.params, "vco_start_s").find("1e-06  # bound") == 0,
              "params: the start as read, marked as the start deck's bound");

        // Worst check error, both orders; the figure is fitted less measured.
        Corner a;
        a.check_shift = 3e6;
        a.second_check_shift = -5e6;
        Corner b;
        b.check_shift = 5e6;
        b.second_check_shift = -3e6;
        check(near(run(a).figures["tank_check_err_mhz"], 5, 1e-3) &&
                  near(run(b).figures["tank_check_err_mhz"], -5, 1e-3),
              "params: worst check error in both orders");
        Corner far;
        far.check_shift = -20e6;
        const Result missed = run(far);
        check(!missed.ok && !missed.params.empty() && missed.error.find("tank check") != std::string::npos,
              "params: a check beyond its bound fails after writing the file");

        Corner half;
        half.filter.c1 /= 2;
        check(near(run(half).figures["c1_pf_0p85"], 60, 1e-3), "params: half C1 reads half");

        check(param_line(clean.params, "preset_v") == "0.85 0.4 1.3" &&
                  param_line(clean.params, "vc_window_v") == "0.6 1.1" &&
                  near(clean.figures["preset_high_v"], 1.3, 1e-9) &&
                  near(clean.figures["vc_window_low_v"], 0.6, 1e-9),
              "params: measured presets and window taps pass through");
        Corner presets_reversed;
        presets_reversed.presets = "1.3 0.4";
        check(!run(presets_reversed).ok, "params: reversed presets fail");
        Corner low_mid;
        low_mid.presets = "0.9 1.3";
        check(!run(low_mid).ok, "params: a low preset above vmid fails");
        Corner window_reversed;
        window_reversed.window = "1.1 0.6";
        check(!run(window_reversed).ok, "params: a reversed window fails");
        for (const char* key : {"preset_v", "vc_window_v", "vmid_v", "pfd_reset_s", "mmd_delay_s", "icp", "y2", "corner", "tran"}) {
            Corner gap;
            gap.drop = key;
            check(!run(gap).ok, std::string("params: missing ") + key + " fails");
        }
        Corner twice;
        twice.extra = "mb vmid_v 0.86\n";
        check(!run(twice).ok, "params: vmid twice fails");
        Corner code;
        code.extra = "mb icp 1 1e-4 1e-4\n";
        check(!run(code).ok, "params: a pump code twice fails");
        Corner garbled;
        garbled.extra = "mb mmd_delay_s 9e-10x\n";
        check(!run(garbled).ok, "params: a garbled number fails");
        Corner short_record;
        short_record.extra = "mb cap 3 0.5\n";
        check(!run(short_record).ok, "params: a short record fails");
        Corner falling;
        falling.extra = "mb icp 4 1e-4 1e-4\n";
        check(!run(falling).ok, "params: a code outside 0 to 3 fails");
    }

    // GAIN OVER A STEP
    // 90 MHz/V about 0.8 V, with the deck drifting 10 MHz/us: windows at 42, 62 and 82 ns
    {
        auto windows = [](double v_first, double v_second, double t_second) {
            const auto f = [](double t, double v) { return 2.49e9 + 90e6 * (v - 0.8) + 10e12 * (t - 42e-9); };
            std::string text;
            for (const auto& w : {std::make_pair(42e-9, v_first), std::make_pair(t_second, v_second),
                                  std::make_pair(82e-9, v_first)})
                text += "mb kvco_step " + num(w.first) + " " + num(w.second) + " " + num(f(w.first, w.second)) + "\n";
            return fit::parse_records(text, "step");
        };
        auto slope = [](const fit::StepGain& g) { return (g.f_hi - g.f_lo) / (g.v_hi - g.v_lo); };
        // The first window alone against the second would read 1.9% low.
        const fit::StepGain up = fit::read_step_gain(windows(0.86, 0.74, 62e-9));
        check(near(slope(up), 90e6, 1e-6), "step gain: 90 MHz/V back with the drift out");
        check(near(up.v_lo, 0.74, 1e-9) && near(up.v_hi, 0.86, 1e-9), "step gain: its two levels");
        check(near(up.f_lo, 2.49e9 + 90e6 * (0.74 - 0.8) + 10e12 * 20e-9, 1e-12), "step gain: f at the low level");
        const fit::StepGain down = fit::read_step_gain(windows(0.74, 0.86, 62e-9));
        check(near(slope(down), 90e6, 1e-6), "step gain: low, high, low reads the same gain");
        check(throws([&] { fit::read_step_gain(fit::parse_records("mb kvco_step 42e-9 0.86 2.5e9\n"
                                                                  "mb kvco_step 62e-9 0.74 2.48e9\n", "t")); }),
              "step gain: two windows fail");
        check(throws([&] { fit::read_step_gain(windows(0.86, 0.74, 90e-9)); }), "step gain: windows out of time order fail");
        check(throws([&] { fit::read_step_gain(windows(0.86, 0.86, 62e-9)); }), "step gain: one level fails");
        check(throws([&] {
                  fit::read_step_gain(fit::parse_records("mb kvco_step 42e-9 0.86 2.48e9\nmb kvco_step 62e-9 0.74 2.49e9\n"
                                                         "mb kvco_step 82e-9 0.86 2.48e9\n", "t"));
              }),
              "step gain: f falling with vctrl fails");
        check(throws([&] {
                  fit::read_step_gain(fit::parse_records("mb kvco_step 42e-9 0.86 2.5e9\nmb kvco_step 62e-9 0.74 2.48e9\n"
                                                         "mb kvco_step 82e-9 0.85 2.5e9\n", "t"));
              }),
              "step gain: a third window at another level fails");
        check(throws([&] { fit::read_step_gain(fit::parse_records("mb kvco_step 42e-9 0.86\n", "t")); }),
              "step gain: a short record fails");
    }

    std::cout << (failures ? "FAILED " : "passed ") << failures << " failures\n";
    return failures ? 1 : 0;
}
