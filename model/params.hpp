#pragma once

#include <array>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct FilterPoint {
    double vctrl_v;
    double r1_ohm;
    double c1_f;
    double c2_f;
    double r3_ohm;
    double c3_f;  // C3 with the varactors' load
};

struct Noise {
    double vco_offset_hz;
    double vco_dbc_hz;             // 1/f^2 region
    double vco_flicker_corner_hz;  // 1/f^3 corner
    double cp_a2_hz;               // pump output current noise while on
    double cp_flicker_corner_hz;
    double ref_dbc_hz_10k;
    double ref_floor_dbc_hz;
};

struct Params {
    // A step file (scope = step) holds only what a step run reads: the bands and the pump code
    // it measured, the PFD, the divider and the filter.
    bool step_only = false;
    int step_code = -1;

    std::string corner;
    double fref_hz = 0;
    double temp_c = 0;
    double vdd_v = 0;

    // OSCILLATOR
    std::vector<double> tune_vctrl_v;
    std::vector<std::vector<double>> tune_hz;  // band, then tuning point; empty if not measured
    double vco_start_s = 0;
    double drift_cold_hz = 0;
    double drift_hot_hz = 0;
    bool has_drift = false;

    // PUMP
    std::array<double, 4> icp_up_a{};
    std::array<double, 4> icp_dn_a{};
    std::array<double, 3> preset_v{};
    std::array<double, 2> vc_window_v{};

    // PFD AND DIVIDER
    double pfd_reset_s = 0;
    double pfd_offset_s = 0;
    double win_threshold_s = 0;
    double mmd_delay_s = 0;

    // FILTER
    std::vector<FilterPoint> filter;

    std::optional<Noise> noise;

    int band_count() const { return static_cast<int>(tune_hz.size()); }
    bool has_band(int band) const
    {
        return band >= 0 && band < band_count() && !tune_hz[band].empty();
    }
    bool has_code(int code) const { return code >= 0 && code < 4 && (!step_only || code == step_code); }
};

// Stops a command that needs the whole file when it is given a step file
void require_full(const Params& params, const std::string& command);

Params parse_params(const std::string& text, const std::string& source);
Params read_params(const std::string& path);

// TUNING AND FILTER
double tune_frequency(const Params& params, int band, double vctrl);
double tune_slope(const Params& params, int band, double vctrl);
std::optional<double> tune_vctrl(const Params& params, int band, double frequency);
FilterPoint filter_at(const Params& params, double vctrl);

}  // namespace model
