#include "loop.hpp"

#include "lsq.hpp"

#include <cmath>
#include <string>

namespace meas {

LoopResult loop_correction(const LoopRun& run)
{
    const std::size_t n = run.cycles;
    if (n == 0)
        throw Error("no cycles");
    if (run.ref.size() < n + 1 || run.div.size() < n + 1)
        throw Error("need " + std::to_string(n + 1) + " reference and divider edges");
    if (run.ratios.size() < n)
        throw Error("need " + std::to_string(n) + " MASH ratios");
    if (!(run.fvco > 0) || run.step == 0)
        throw Error("fvco must be positive and the step nonzero");
    if (!std::isfinite(run.slope_hz_s))
        throw Error("the drift slope is not a number");

    const double t_vco = 1 / run.fvco;
    const double t_ref = (run.ref[n] - run.ref[0]) / n;
    if (!(t_ref > 0))
        throw Error("reference edges do not advance");
    const double n_mean = t_ref / t_vco;

    LoopResult result{{}, 0, true, false};
    double mash = 0;
    for (std::size_t k = 0; k <= n; ++k) {
        const double error = run.div[k] - run.ref[k];
        if (std::abs(error) >= t_ref / 2)
            throw Error("divider edge " + std::to_string(k) + " is not paired with its reference edge");

        // known phase: MASH and open-loop offset
        const double drift = -run.offset_hz / run.fvco * (run.ref[k] - run.ref[0]);
        if (k > 0)
            result.correction.push_back(run.step - (error - mash - drift));
        if (k == n)
            break;

        // count, judged within half a VCO period
        const double ratio = run.ratios[k];
        if (ratio != std::round(ratio) || ratio < 1)
            throw Error("MASH ratio " + std::to_string(k) + " is not a whole number");
        const double period = run.div[k + 1] - run.div[k];
        if (std::abs(period - ratio * t_vco) >= t_vco / 2)
            result.count_ok = false;
        mash += (ratio - n_mean) * t_vco;
    }

    // DRIFT
    // The constant offset leaves the drift in: at slope s its phase after the judged span T is
    // s T^2 / 2 cycles. A zero correction is floored at 1 fs, so the share stays a number.
    const double span = run.ref[n] - run.ref[0];
    const double drift_s = std::abs(run.slope_hz_s) * span * span / 2 / run.fvco;
    const double last = result.correction.back();
    result.drift_share_pct = 100 * drift_s / std::max(std::abs(last), 1e-15);

    // Lock: every divider cycle holds exactly the MASH ratio, the pump's first charge opposes the
    // step (positive charge advances a late divider edge), the last correction has the step's
    // sign and at least 10% of its size, and the drift is under 10% of it.
    result.lock = result.count_ok && run.first_charge * run.step > 0 && last * run.step > 0 &&
                  std::abs(last) >= 0.1 * std::abs(run.step) && result.drift_share_pct < 10;
    return result;
}

// DRIFT FIT
// Cycle count against crossing time, least squares on a parabola about the window's centre: the
// linear term is the frequency there and twice the square term the slope. Time is scaled to
// -1..1, which keeps the normal equations well conditioned at picosecond spacing.
DriftFit drift_fit(const std::vector<double>& rising)
{
    const std::size_t n = rising.size();
    if (n < 8)
        throw Error(std::to_string(n) + " rising crossings, need 8");
    for (std::size_t k = 1; k < n; ++k)
        if (!(rising[k] > rising[k - 1]))
            throw Error("crossing " + std::to_string(k) + " does not advance");

    const double centre = (rising.front() + rising.back()) / 2;
    const double half = (rising.back() - rising.front()) / 2;
    std::vector<std::vector<double>> rows;
    std::vector<double> count;
    for (std::size_t k = 0; k < n; ++k) {
        const double x = (rising[k] - centre) / half;
        rows.push_back({1, x, x * x});
        count.push_back(static_cast<double>(k));
    }
    const std::vector<double> coefficient = least_squares(rows, count, "drift fit");
    return {coefficient[1] / half, 2 * coefficient[2] / (half * half)};
}

double model_error_pct(const std::vector<double>& transistor, const std::vector<double>& model)
{
    if (transistor.empty() || transistor.size() != model.size())
        throw Error("need two nonempty lists of equal length");

    double difference = 0;
    double reference = 0;
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        difference += std::pow(transistor[k] - model[k], 2);
        reference += std::pow(transistor[k], 2);
    }
    if (reference == 0)
        throw Error("the transistor correction is zero");
    return 100 * std::sqrt(difference / reference);
}

}  // namespace meas
