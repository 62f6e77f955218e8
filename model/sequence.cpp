#include "sequence.hpp"

#include <algorithm>

#include "registers.hpp"

namespace model {

// REGISTERS
void spread_on(Chip& chip)
{
    chip.logic.write(registers::spread, 1);
}

void spread_off(Chip& chip)
{
    chip.logic.write(registers::spread, 0);
}

ColdStart cold_start(Chip& chip, double limit_s,
                     const std::function<void(const Chip&, double since_release)>& each_cycle)
{
    const Params& params = chip.pll.params();
    const double period = 1 / params.fref_hz;
    chip.logic.set_reset(true);
    chip.pll.run_until(chip.pll.time() + reset_hold_s);
    chip.logic.set_reset(false);
    const double release = chip.pll.time();

    ColdStart result;
    while (chip.pll.time() < release + limit_s) {
        chip.pll.run_until(chip.pll.time() + period);
        if (each_cycle)
            each_cycle(chip, chip.pll.time() - release);
        if (chip.logic.cal_fail()) {
            result.cal_fail = true;
            break;
        }
        if (chip.logic.locked()) {
            result.locked = true;
            break;
        }
    }
    const Controls controls = chip.logic.controls();
    result.lock_time_s = chip.pll.time() - release;
    result.band = controls.band;
    result.code = controls.cp_code;
    result.swap = controls.swap;
    result.q_leads = chip.pll.status().q_leads;
    return result;
}

bool run_while(Chip& chip, double limit_s, bool (*until)(Chip&))
{
    const double period = 1 / chip.pll.params().fref_hz;
    const double end = chip.pll.time() + limit_s;
    while (chip.pll.time() < end) {
        chip.pll.run_until(chip.pll.time() + period);
        if (until(chip))
            return true;
    }
    return false;
}

Drift drift_run(Chip& chip, double leg_s)
{
    const Params& params = chip.params;
    const ColdStart start = cold_start(chip, 100e-6);
    if (!start.locked)
        throw Error("drift: no lock at the corner");
    spread_on(chip);
    const double period = 1 / params.fref_hz;
    const double triangle = 2 * spread_ramp_cycles * period;
    chip.pll.run_until(chip.pll.time() + triangle);

    // OFFSET
    // Corner to the cold end over one leg, then to the hot end over the next.
    const double begin = chip.pll.time();
    chip.pll.frequency_offset = [&params, begin, leg_s](double t) {
        const double x = std::clamp((t - begin) / leg_s, 0.0, 2.0);
        if (x <= 1)
            return x * params.drift_cold_hz;
        return params.drift_cold_hz + (x - 1) * (params.drift_hot_hz - params.drift_cold_hz);
    };

    Drift result;
    result.held = chip.logic.locked();
    chip.pll.vctrl_min = chip.pll.vctrl_max = chip.pll.vctrl();
    const int band = chip.logic.controls().band;
    bool was_locked = result.held;
    while (chip.pll.time() < begin + 2 * leg_s) {
        chip.pll.run_until(chip.pll.time() + period);
        const bool locked = chip.logic.locked() && chip.logic.controls().band == band;
        if (was_locked && !locked)
            ++result.unlocks;
        result.held = result.held && locked;
        was_locked = locked;
    }
    result.vctrl_min = chip.pll.vctrl_min;
    result.vctrl_max = chip.pll.vctrl_max;
    result.span_s = 2 * leg_s;
    chip.pll.frequency_offset = nullptr;
    return result;
}

}  // namespace model
