#pragma once

#include <functional>
#include <string>
#include <vector>

#include "params.hpp"
#include "pll.hpp"
#include "rtl_logic.hpp"

namespace model {

constexpr double reset_hold_s = 100e-9;
constexpr int spread_ramp_cycles = 1587;  // reference cycles each way

// The loop closed around the Verilated logic, with its own copy of the parameters
struct Chip {
    explicit Chip(const Params& corner, unsigned seed = 1) : params(corner), pll(params, logic, seed) {}
    const Params params;
    RtlLogic logic;
    Pll pll;
};

struct ColdStart {
    bool locked = false;
    bool cal_fail = false;
    double lock_time_s = 0;  // from the release of reset
    int band = 0;
    int code = 0;
    bool swap = false;
    bool q_leads = false;
};

// Reset held for reset_hold_s with the reference running, released, then run in reference
// cycles until locked or cal_fail, or for limit_s; each_cycle sees the chip after every cycle
ColdStart cold_start(Chip& chip, double limit_s,
                     const std::function<void(const Chip&, double since_release)>& each_cycle = {});

// Register writes of the logic's register map
void spread_on(Chip& chip);
void spread_off(Chip& chip);

// Runs the chip until a test on it holds, a reference cycle at a time; false at the limit
bool run_while(Chip& chip, double limit_s, bool (*until)(Chip&));

struct Drift {
    bool held = false;  // locked over the whole run
    double vctrl_min = 0;
    double vctrl_max = 0;
    int unlocks = 0;
    double span_s = 0;
};

// Locked at the corner with spread on, then the oscillator moves to the cold end of the range,
// over to the hot end and back to the corner, each leg in leg_s, at a fixed band.
Drift drift_run(Chip& chip, double leg_s);

}  // namespace model
