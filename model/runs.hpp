#pragma once

#include <optional>
#include <vector>

#include "linear.hpp"
#include "params.hpp"
#include "pll.hpp"

namespace model {

struct StepSetup {
    double step_s = 500e-12;  // divider edge late by this much
    int cycles = 10;
    std::optional<int> band;     // the search's band when not given
    std::optional<double> fvco_hz;  // 25 fref when not given
    std::optional<int> code;     // the logic's code for the band when not given
};

struct StepResult {
    LockPoint point;
    std::vector<double> correction_s;  // after each cycle
};

// Controls of a closed loop at a lock point, with an ideal divider of fvco / fref
Controls locked_controls(const Params& params, const LockPoint& point);

StepResult step_response(const Params& params, const StepSetup& setup);

// Divider edge minus reference edge, pair by pair
std::vector<double> phase_errors(const Edges& edges);

}  // namespace model
