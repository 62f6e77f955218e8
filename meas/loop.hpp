#pragma once

#include <cstddef>
#include <vector>

#include "table.hpp"

namespace meas {

struct LoopRun {
    std::vector<double> ref;     // reference edges, s
    std::vector<double> div;     // divider edges, s
    std::vector<double> ratios;  // MASH ratio of the divider cycle from div[i] to div[i + 1]
    std::size_t cycles;
    double step;                 // s, positive for a late divider edge
    double offset_hz;            // VCO minus Nbar f_ref, open loop
    double slope_hz_s;           // open-loop drift of the VCO at the stop, Hz/s
    double fvco;                 // Nbar f_ref, Hz
    double first_charge;         // C into the filter in cycle 0, positive raises vctrl
};

struct LoopResult {
    std::vector<double> correction;  // s, after cycles 1 to N
    double drift_share_pct;          // the drift's phase over N cycles against c_N
    bool count_ok;
    bool lock;
};

struct DriftFit {
    double freq_hz;   // at the window's centre
    double slope_hz_s;
};

LoopResult loop_correction(const LoopRun& run);
DriftFit drift_fit(const std::vector<double>& rising);
double model_error_pct(const std::vector<double>& transistor, const std::vector<double>& model);

}  // namespace meas
