#pragma once

#include <array>
#include <deque>
#include <functional>
#include <limits>
#include <random>
#include <vector>

#include "params.hpp"

namespace model {

// Outputs of the logic that the analog blocks see
struct Controls {
    bool bias_en = false;
    bool cp_en = false;
    bool cp_preset = false;
    int preset_sel = 0;
    int cp_code = 1;
    int band = 8;
    bool swap = false;
    bool clr = false;
    double ratio = 25;  // divider ratio, 16 + ratio[3:0] from the logic
};

// Inputs of the logic
struct Status {
    bool win = false;
    bool q_leads = false;
    bool vc_low = false;
    bool vc_high = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    // Called at every clock edge, after the analog side has reached time t
    virtual void clock(double t, bool clk_ref, bool clk_div, const Status& status) = 0;
    virtual Controls controls() const = 0;
};

// Fixed controls and an ideal divider of N, for runs without the logic
class FixedLogic : public Logic {
public:
    explicit FixedLogic(const Controls& controls) : controls_(controls) {}
    void clock(double, bool, bool, const Status&) override {}
    Controls controls() const override { return controls_; }
    Controls& edit() { return controls_; }

private:
    Controls controls_;
};

struct Edges {
    std::vector<double> ref;  // reference rising edges at the PFD
    std::vector<double> div;  // divider output edges at the PFD
};

class Pll {
public:
    Pll(const Params& params, Logic& logic, unsigned seed = 1);

    // START IN LOCK
    // Oscillator running at vctrl, filter settled there, PFD idle, and the next reference edge at
    // t_ref with the divider's edge at t_ref + error.
    void start_locked(double vctrl, double t_ref, double error);

    void run_until(double t_end);

    // HOOKS FOR BENCHES
    std::function<double(double)> frequency_offset;  // Hz added to the tuning curve, by time
    std::function<double(double)> reference_shift;   // s added to each reference edge, by its time
    double pfd_error_s = 0;  // held error: the divider edge reaches the PFD this much late
    bool pump_held = false;  // pump current forced to zero

    // STATE
    const Params& params() const { return params_; }
    double time() const { return time_; }
    double vctrl() const { return x_[2]; }
    double c1_voltage() const { return x_[0]; }
    double frequency() const;
    bool running() const { return running_; }
    const Status& status() const { return status_; }
    const Edges& edges() const { return edges_; }
    std::vector<double>& ratios() { return ratios_; }  // ratio of each divider cycle, as counted
    double vctrl_min = std::numeric_limits<double>::infinity();
    double vctrl_max = -std::numeric_limits<double>::infinity();

private:
    enum class Event { ref, pfd_ref, pfd_div, pfd_reset, win_check, count, div_rise, div_fall, start, end };

    double pump_current() const;
    void advance(double h);
    double phase_after(double h, std::array<double, 5>* state) const;
    void apply_controls();
    void clock_logic();
    void update_status();
    void pfd_edge(bool reference);

    const Params& params_;
    Logic& logic_;
    std::mt19937 random_;

    double time_ = 0;
    std::array<double, 3> x_{};  // C1, pump node (C2), vctrl (C3)
    Controls controls_;

    // REFERENCE
    double t_ref_next_ = 0;
    double ref_nominal_ = 0;
    bool clk_ref_ = false;

    // PFD
    bool up_ = false;
    bool dn_ = false;
    double t_reset_ = inf;
    double t_win_ = inf;
    double t_alone_ = inf;  // when the one flip-flop that is set rose
    std::deque<double> pfd_ref_queue_;
    std::deque<double> pfd_div_queue_;
    Status status_;

    // OSCILLATOR AND DIVIDER
    bool running_ = false;
    double t_start_ = inf;
    double phase_ = 0;  // VCO cycles since the last count
    double target_ = 25;
    double next_ratio_ = 25;
    std::deque<double> div_queue_;
    double t_div_fall_ = inf;
    bool clk_div_ = false;

    Edges edges_;
    std::vector<double> ratios_;

    static constexpr double inf = std::numeric_limits<double>::infinity();
    static constexpr double clr_pulse_s = 0.45e-9;  // the PFD's self-timed clear
};

}  // namespace model
