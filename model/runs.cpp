#include "runs.hpp"

#include <algorithm>
#include <string>

namespace model {

Controls locked_controls(const Params& params, const LockPoint& point)
{
    Controls controls;
    controls.bias_en = true;
    controls.cp_en = true;
    controls.band = point.band;
    controls.cp_code = point.code;
    controls.ratio = point.fvco_hz / params.fref_hz;
    return controls;
}

StepResult step_response(const Params& params, const StepSetup& setup)
{
    if (setup.cycles < 1)
        throw Error("step: cycles must be at least 1");
    const int band = setup.band ? *setup.band : centre_band(params);
    const double fvco = setup.fvco_hz.value_or(nominal_ratio * params.fref_hz);
    const auto vctrl = tune_vctrl(params, band, fvco);
    if (!vctrl)
        throw Error("step: band " + std::to_string(band) + " does not reach " + std::to_string(fvco) + " Hz");

    StepResult result;
    result.point = lock_point(params, "step", band, *vctrl, setup.code.value_or(-1));
    FixedLogic logic(locked_controls(params, result.point));
    Pll pll(params, logic);
    const double period = 1 / params.fref_hz;
    pll.start_locked(*vctrl, period, setup.step_s);
    pll.run_until(period * (setup.cycles + 1.25));

    const std::vector<double> errors = phase_errors(pll.edges());
    if (static_cast<int>(errors.size()) < setup.cycles + 1)
        throw Error("step: " + std::to_string(errors.size()) + " edge pairs, need " +
                    std::to_string(setup.cycles + 1));
    for (int k = 1; k <= setup.cycles; ++k)
        result.correction_s.push_back(setup.step_s - errors[k]);
    return result;
}

std::vector<double> phase_errors(const Edges& edges)
{
    const std::size_t pairs = std::min(edges.ref.size(), edges.div.size());
    std::vector<double> errors;
    for (std::size_t k = 0; k < pairs; ++k)
        errors.push_back(edges.div[k] - edges.ref[k]);
    return errors;
}

}  // namespace model
