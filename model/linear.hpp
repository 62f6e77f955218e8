#pragma once

#include <complex>
#include <string>
#include <vector>

#include "params.hpp"

namespace model {

// FREQUENCY PLAN
constexpr double nominal_ratio = 25;
constexpr double spread_depth = 0.125;  // ratio units, 0.5% of 25

// The logic's pump code: counts of clk_div at ratio 25 over W reference cycles at each Kvco
// preset, and the code from their difference, as pll_ctrl_pkg
constexpr int kvco_window = 160;
constexpr int kvco_nominal_tenths = 56;  // 100 uA at 5.6 counts (97 MHz/V over 0.9 V)
constexpr int kvco_read_error = 2;       // counts

struct LockPoint {
    std::string name;
    int band = 0;
    double fvco_hz = 0;
    double vctrl_v = 0;
    double kvco_hz_per_v = 0;
    int code = 1;
    double icp_a = 0;
    double ratio = 0;  // N = fvco / fref
    FilterPoint filter{};
};

struct LoopFigures {
    double bw_hz = 0;
    double peaking_db = 0;
    double crossover_hz = 0;
    double phase_margin_deg = 0;
};

struct JudgedPoint {
    LockPoint point;
    LoopFigures figures;
};

struct LoopExtremes {
    JudgedPoint narrowest, widest, most_peaking;
};

using Complex = std::complex<double>;

// LOOP EQUATIONS
Complex filter_impedance(const FilterPoint& filter, double f);
Complex open_loop(const LockPoint& point, double f);
Complex closed_loop(const LockPoint& point, double f);
LoopFigures loop_figures(const LockPoint& point);
LoopExtremes loop_extremes(const std::vector<LockPoint>& points);

// LOCK POINTS
double kvco_counts(const Params& params, int band);
int code_for_counts(int difference);
std::vector<int> readable_differences(const Params& params, int band);
std::vector<int> possible_codes(const Params& params, int band);
int preset_code(const Params& params, int band);
LockPoint lock_point(const Params& params, const std::string& name, int band, double vctrl, int code = -1);
int centre_band(const Params& params);
std::vector<LockPoint> lock_candidates(const Params& params, int code = -1);
std::vector<LockPoint> judged_points(const Params& params, int code = -1);

// NOISE
struct NoiseLine {
    double f_hz;
    double vco, pump, resistors, reference;  // output phase, rad^2/Hz one-sided
};

struct Jitter {
    double total_s = 0;
    double vco_s = 0, pump_s = 0, resistors_s = 0, reference_s = 0;
    std::vector<NoiseLine> lines;
};

Jitter jitter(const Params& params, const LockPoint& point, double f_low = 10e3, double f_high = 20e6);

}  // namespace model
