#include <cmath>
#include <iostream>

#include "linear.hpp"
#include "params.hpp"
#include "pll.hpp"
#include "runs.hpp"

using namespace model;

// Built against a copy of the loop with up and dn swapped at the pump. From a 500 ps step the
// loop must run away: the error grows past the lock window instead of settling.
int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_swapped_pump PARAMS\n";
        return 1;
    }
    try {
        const Params params = read_params(argv[1]);
        const int band = centre_band(params);
        const double fvco = nominal_ratio * params.fref_hz;
        const LockPoint point = lock_point(params, "swapped", band, tune_vctrl(params, band, fvco).value());
        FixedLogic logic(locked_controls(params, point));
        Pll pll(params, logic);
        const double period = 1 / params.fref_hz;
        pll.start_locked(point.vctrl_v, period, 500e-12);
        pll.run_until(period * 60.5);

        const auto errors = phase_errors(pll.edges());
        if (errors.size() < 40)
            throw Error("fewer than 40 edge pairs");
        const double error = errors.back();
        const bool ran_away = std::abs(error) > params.win_threshold_s;
        std::cout << (ran_away ? "ok   " : "FAIL ") << "swapped pump: error " << error * 1e12 << " ps after "
                  << errors.size() << " cycles, past the window\n";
        std::cout << (ran_away ? "1 passed, 0 failed\n" : "0 passed, 1 failed\n");
        return ran_away ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "test_swapped_pump: " << error.what() << "\n";
        return 1;
    }
}
