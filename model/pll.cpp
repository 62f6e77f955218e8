#include "pll.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace model {

namespace {

using Matrix = std::array<std::array<double, 5>, 5>;

Matrix multiply(const Matrix& a, const Matrix& b)
{
    Matrix c{};
    for (int i = 0; i < 5; ++i)
        for (int k = 0; k < 5; ++k)
            if (a[i][k] != 0)
                for (int j = 0; j < 5; ++j)
                    c[i][j] += a[i][k] * b[k][j];
    return c;
}

double norm(const Matrix& a)
{
    double largest = 0;
    for (const auto& row : a) {
        double sum = 0;
        for (double value : row)
            sum += std::abs(value);
        largest = std::max(largest, sum);
    }
    return largest;
}

// exp(M h) by scaling and squaring a Taylor series
Matrix exponential(const Matrix& m, double h)
{
    Matrix a = m;
    const double size = norm(m) * h;
    const int squarings = size > 0.5 ? static_cast<int>(std::ceil(std::log2(size / 0.5))) : 0;
    const double scale = h / std::ldexp(1.0, squarings);
    for (auto& row : a)
        for (double& value : row)
            value *= scale;

    Matrix result{};
    Matrix term{};
    for (int i = 0; i < 5; ++i)
        result[i][i] = term[i][i] = 1;
    for (int order = 1; order <= 20; ++order) {
        term = multiply(term, a);
        for (auto& row : term)
            for (double& value : row)
                value /= order;
        for (int i = 0; i < 5; ++i)
            for (int j = 0; j < 5; ++j)
                result[i][j] += term[i][j];
        if (norm(term) < 1e-18)
            break;
    }
    for (int i = 0; i < squarings; ++i)
        result = multiply(result, result);
    return result;
}

}  // namespace

Pll::Pll(const Params& params, Logic& logic, unsigned seed) : params_(params), logic_(logic), random_(seed)
{
    for (const auto& point : params.filter)
        if (!(point.c2_f > 0 && point.r3_ohm > 0 && point.c3_f > 0))
            throw Error("the time-domain model needs C2, R3 and C3 above zero");
    controls_ = logic_.controls();
    x_.fill(params.preset_v[0]);
}

void Pll::start_locked(double vctrl, double t_ref, double error)
{
    controls_ = logic_.controls();
    x_.fill(vctrl);
    time_ = t_ref - 0.5 / params_.fref_hz;
    t_ref_next_ = ref_nominal_ = t_ref;
    clk_ref_ = false;
    running_ = true;
    target_ = next_ratio_ = controls_.ratio;

    const double t_count = t_ref + error - params_.mmd_delay_s;
    if (!(t_count > time_))
        throw Error("the first divider edge falls before the start");
    phase_ = target_ - frequency() * (t_count - time_);
}

double Pll::frequency() const
{
    if (!running_)
        return 0;
    const double offset = frequency_offset ? frequency_offset(time_) : 0;
    return tune_frequency(params_, controls_.band, x_[2]) + offset;
}

double Pll::pump_current() const
{
    if (!controls_.cp_en || controls_.cp_preset || pump_held)
        return 0;
    const double up = params_.icp_up_a[controls_.cp_code];
    const double down = params_.icp_dn_a[controls_.cp_code];
    return (up_ ? up : 0) - (dn_ ? down : 0);
}

// Filter state x = (v1, v_in, v_ctrl), pump current u held over the step, w the integral of
// v_ctrl:
//   C1 dv1/dt     = (v_in - v1) / R1
//   C2 dv_in/dt   = u - (v_in - v1) / R1 - (v_in - v_ctrl) / R3
//   C3 dv_ctrl/dt = (v_in - v_ctrl) / R3
//   dw/dt         = v_ctrl
// which is linear, so (x, u, w)(t + h) = exp(M h) (x, u, 0)(t). Under preset v_in is held and
// v1 and v_ctrl decay onto it with R1 C1 and R3 C3. The filter's values are taken
// at vctrl at the start of the step. The VCO is linearised at the start too,
//   f(v) = f(v0) + K (v - v0), K the slope of the tuning segment at v0,
// so the phase gained over the step is (f(v0) - K v0 + f_offset) h + K w(h).
double Pll::phase_after(double h, std::array<double, 5>* state) const
{
    const double v0 = x_[2];
    std::array<double, 5> z = {x_[0], x_[1], x_[2], pump_current(), 0};
    if (controls_.cp_preset) {
        // The preset ties the pump node; C1 and C3 follow through R1 and R3.
        const FilterPoint filter = filter_at(params_, v0);
        const double preset = params_.preset_v[controls_.preset_sel];
        const double tau1 = filter.r1_ohm * filter.c1_f;
        const double tau3 = filter.r3_ohm * filter.c3_f;
        z = {preset + (x_[0] - preset) * std::exp(-h / tau1), preset,
             preset + (x_[2] - preset) * std::exp(-h / tau3), 0,
             preset * h + (x_[2] - preset) * tau3 * (1 - std::exp(-h / tau3))};
    } else if (h > 0) {
        const FilterPoint filter = filter_at(params_, v0);
        const double g1 = 1 / filter.r1_ohm;
        const double g3 = 1 / filter.r3_ohm;
        Matrix m{};
        m[0][0] = -g1 / filter.c1_f;
        m[0][1] = g1 / filter.c1_f;
        m[1][0] = g1 / filter.c2_f;
        m[1][1] = -(g1 + g3) / filter.c2_f;
        m[1][2] = g3 / filter.c2_f;
        m[1][3] = 1 / filter.c2_f;
        m[2][1] = g3 / filter.c3_f;
        m[2][2] = -g3 / filter.c3_f;
        m[4][2] = 1;
        const Matrix e = exponential(m, h);
        std::array<double, 5> next{};
        for (int i = 0; i < 5; ++i)
            for (int j = 0; j < 5; ++j)
                next[i] += e[i][j] * z[j];
        z = next;
    }
    if (state)
        *state = z;
    if (!running_)
        return phase_;
    const double offset = frequency_offset ? frequency_offset(time_) : 0;
    const double slope = tune_slope(params_, controls_.band, v0);
    return phase_ + (tune_frequency(params_, controls_.band, v0) - slope * v0 + offset) * h + slope * z[4];
}

void Pll::advance(double h)
{
    std::array<double, 5> z{};
    phase_ = phase_after(h, &z);
    x_ = {z[0], z[1], z[2]};
    time_ += h;

    // The pump stops at the rails.
    x_[1] = std::clamp(x_[1], 0.0, params_.vdd_v);
    vctrl_min = std::min(vctrl_min, x_[2]);
    vctrl_max = std::max(vctrl_max, x_[2]);
}

void Pll::update_status()
{
    status_.vc_low = x_[2] < params_.vc_window_v[0];
    status_.vc_high = x_[2] > params_.vc_window_v[1];
}

void Pll::clock_logic()
{
    update_status();

    // seq_det reads noise until the oscillator runs
    if (!running_)
        status_.q_leads = std::uniform_int_distribution<int>(0, 1)(random_) == 1;
    logic_.clock(time_, clk_ref_, clk_div_, status_);
    apply_controls();
}

void Pll::apply_controls()
{
    const Controls last = controls_;
    controls_ = logic_.controls();
    if (controls_.preset_sel < 0 || controls_.preset_sel > 2)
        throw Error("preset_sel " + std::to_string(controls_.preset_sel) + " has no preset voltage");
    if (controls_.band < 0 || controls_.band >= params_.band_count())
        throw Error("band " + std::to_string(controls_.band) + " is outside the tuning table");

    // A flip-flop still set alone sets win again once the clear pulse is over.
    if (controls_.clr && !last.clr) {
        status_.win = false;
        if (up_ != dn_)
            t_win_ = std::max(t_alone_ + params_.win_threshold_s, time_ + clr_pulse_s);
    }
    if (controls_.cp_preset)
        x_[1] = params_.preset_v[controls_.preset_sel];

    if (controls_.bias_en && !last.bias_en)
        t_start_ = time_ + params_.vco_start_s;
    if (!controls_.bias_en && last.bias_en) {
        running_ = false;
        t_start_ = inf;
        div_queue_.clear();
    }
}

// Tristate PFD: an edge sets its flip-flop unless it is already set; both set start the reset,
// which clears both after the reset delay. win is set when one stays set alone for the
// threshold, and cleared by a rising clr.
void Pll::pfd_edge(bool reference)
{
    bool& mine = reference ? up_ : dn_;
    const bool other = reference ? dn_ : up_;
    if (mine)
        return;
    mine = true;
    if (other) {
        t_reset_ = time_ + params_.pfd_reset_s;
        t_win_ = inf;
    } else {
        t_alone_ = time_;
        t_win_ = time_ + params_.win_threshold_s;
    }
}

void Pll::run_until(double t_end)
{
    // A positive aligned-edge offset acts as a late divider edge.
    const double ref_delay = std::max(0.0, -pfd_error_s) + std::max(0.0, -params_.pfd_offset_s);
    const double div_delay = std::max(0.0, pfd_error_s) + std::max(0.0, params_.pfd_offset_s);
    const double half_period = 0.5 / params_.fref_hz;

    while (true) {
        // NEXT EVENT
        double t_next = t_end;
        Event event = Event::end;
        auto consider = [&](double t, Event kind) {
            if (t < t_next) {
                t_next = t;
                event = kind;
            }
        };
        consider(t_ref_next_, Event::ref);
        if (!pfd_ref_queue_.empty())
            consider(pfd_ref_queue_.front(), Event::pfd_ref);
        if (!pfd_div_queue_.empty())
            consider(pfd_div_queue_.front(), Event::pfd_div);
        consider(t_reset_, Event::pfd_reset);
        consider(t_win_, Event::win_check);
        if (!div_queue_.empty())
            consider(div_queue_.front(), Event::div_rise);
        consider(t_div_fall_, Event::div_fall);
        consider(t_start_, Event::start);
        double h = std::max(0.0, t_next - time_);

        // VCO COUNT
        // Newton on the phase, which rises monotonically over the step.
        if (running_ && phase_after(h, nullptr) >= target_) {
            const double limit = h;
            h = std::clamp((target_ - phase_) / std::max(frequency(), 1.0), 0.0, limit);
            for (int i = 0; i < 30; ++i) {
                std::array<double, 5> z{};
                const double error = phase_after(h, &z) - target_;
                const double rate = tune_frequency(params_, controls_.band, z[2]) +
                                    (frequency_offset ? frequency_offset(time_) : 0);
                const double next = std::clamp(h - error / rate, 0.0, limit);
                const bool done = std::abs(next - h) < 1e-18;
                h = next;
                if (done)
                    break;
            }
            event = Event::count;
        }
        advance(h);

        // EVENTS
        switch (event) {
        case Event::end:
            return;
        case Event::ref: {
            clk_ref_ = !clk_ref_;
            if (clk_ref_) {
                edges_.ref.push_back(time_);
                pfd_ref_queue_.push_back(time_ + ref_delay);
            }
            ref_nominal_ += half_period;
            t_ref_next_ = ref_nominal_ + (reference_shift ? reference_shift(ref_nominal_) : 0);
            clock_logic();
            break;
        }
        case Event::pfd_ref:
            pfd_ref_queue_.pop_front();
            pfd_edge(true);
            break;
        case Event::pfd_div:
            pfd_div_queue_.pop_front();
            pfd_edge(false);
            break;
        case Event::pfd_reset:
            up_ = dn_ = false;
            t_reset_ = inf;
            break;
        case Event::win_check:
            if (up_ != dn_)
                status_.win = true;
            t_win_ = inf;
            break;
        case Event::count:
            phase_ -= target_;
            ratios_.push_back(target_);
            target_ = next_ratio_;
            div_queue_.push_back(time_ + params_.mmd_delay_s);
            break;
        case Event::div_rise:
            div_queue_.pop_front();
            clk_div_ = true;
            edges_.div.push_back(time_);
            pfd_div_queue_.push_back(time_ + div_delay);
            clock_logic();
            next_ratio_ = controls_.ratio;
            t_div_fall_ = time_ + 0.5 * target_ / std::max(frequency(), 1.0);
            break;
        case Event::div_fall:
            clk_div_ = false;
            t_div_fall_ = inf;
            clock_logic();
            break;
        case Event::start:
            // either quadrature order, drawn at each start
            status_.q_leads = std::uniform_int_distribution<int>(0, 1)(random_) == 1;
            t_start_ = inf;
            running_ = true;
            phase_ = 0;
            target_ = next_ratio_ = controls_.ratio;
            break;
        }
    }
}

}  // namespace model
