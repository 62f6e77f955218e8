#pragma once

#include <complex>
#include <map>
#include <string>
#include <vector>

#include "table.hpp"

namespace fit {

using meas::Error;
using Complex = std::complex<double>;

// RECORDS
// Lines "mb KEY VALUE ..." of a deck's log; every other line is ignored.
struct Records {
    std::map<std::string, std::vector<std::vector<double>>> rows;
    std::map<std::string, std::string> text;

    const std::vector<std::vector<double>>& all(const std::string& key, std::size_t width) const;
    double single(const std::string& key) const;
    std::vector<double> single_row(const std::string& key, std::size_t width) const;
    bool has(const std::string& key) const { return rows.count(key) > 0; }
};

Records parse_records(const std::string& text, const std::string& source);

// TANK
// 1 / (2 pi f)^2 = a + l cm + g(vctrl) (1 + k (cm - cm_curve)), with cm the tank's small-signal
// capacitance at the mid vctrl: l is the effective inductance, a / l the fixed capacitance, and
// g the running varactors' term of the curve band, zero at the mid vctrl. k scales g with the
// bank, since the swing and so the varactors' share change from band to band.
struct TankModel {
    double a = 0, l = 0, k = 0;
    double mid = 0.85;
    double cm_curve = 0;
    std::map<double, double> g;
    double freq(double cm, double vctrl) const;
};

struct TankPoint {
    int band;
    double vctrl;
    double cm;    // small-signal capacitance of the band at the mid vctrl
    double freq;  // from a transient
};

// The band with the most points is the curve band and sets the vctrl points of g; every other
// band needs the mid vctrl and points at the curve's vctrl.
TankModel fit_tank(const std::vector<TankPoint>& points, double mid);

// FILTER
// in: R1 in series with C1, and C2, to ground; R3 from in to vctrl; C3 from vctrl to ground
struct Filter {
    double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
};

struct TwoPort {
    double freq;
    Complex y11, y21, y12, y22;
};

Complex z11(const TwoPort& y);
Complex z21(const TwoPort& y);
TwoPort filter_y(const Filter& filter, double freq);

struct FilterFit {
    Filter filter;
    double error_pct;  // worst |Z fitted / Z measured - 1| of Z11 and Z21 over the sweep
};

FilterFit fit_filter(const std::vector<TwoPort>& sweep);

// OSCILLATOR GAIN OVER A STEP
// Two points of the band's curve as the step deck reads them, a few ns after each step in vctrl
struct StepGain {
    double v_lo = 0, f_lo = 0, v_hi = 0, f_hi = 0;
};

StepGain read_step_gain(const Records& records);

// PARAMETER FILE
struct Bounds {
    double tank_check_mhz = 5;
    double tank_kvco_pct = 3;
    double filter_pct = 4;
};

// Writes the parameter file to params and the bench's figures, "name = number", to figures.
void write_params(const Records& records, const Bounds& bounds, std::ostream& params,
                  std::ostream& figures);

// Writes a step file (the model's scope = step): one band's tuning from mb tune_band and mb tune
// records, the pump at code 1, the PFD, the divider, and the filter at one vctrl or more.
void write_step_params(const Records& records, const Bounds& bounds, std::ostream& params,
                       std::ostream& figures);

}  // namespace fit
