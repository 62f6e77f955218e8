#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "params.hpp"
#include "registers.hpp"
#include "runs.hpp"
#include "sequence.hpp"

using namespace model;

namespace {

int checks = 0;
int failures = 0;
std::string cases = "tests/cases/model";

void check(bool ok, const std::string& name, const std::string& detail = "")
{
    ++checks;
    if (!ok)
        ++failures;
    std::cout << (ok ? "ok   " : "FAIL ") << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

std::string text(double value, const char* unit)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.4g %s", value, unit);
    return buffer;
}

// A case that throws is one failure, and the bench goes on.
void run_case(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& error) {
        check(false, name, std::string("error: ") + error.what());
    }
}

Params load(const std::string& corner)
{
    return read_params(cases + "/" + corner + ".params");
}

double period(const Chip& chip) { return 1 / chip.pll.params().fref_hz; }

// Last divider edge against the nearest reference edge, earlier or still to come
double last_error(const Chip& chip)
{
    const Edges& edges = chip.pll.edges();
    if (edges.div.empty() || edges.ref.empty())
        throw Error("no edges yet");
    return std::remainder(edges.div.back() - edges.ref.back(), period(chip));
}

// Largest error over the next count cycles
double worst_error(Chip& chip, long count)
{
    double worst = 0;
    for (long k = 0; k < count; ++k) {
        chip.pll.run_until(chip.pll.time() + period(chip));
        worst = std::max(worst, std::abs(last_error(chip)));
    }
    return worst;
}

// Runs whole reference cycles, calling each after every one; false if each says stop
bool cycles(Chip& chip, long count, const std::function<bool()>& each = nullptr)
{
    for (long k = 0; k < count; ++k) {
        chip.pll.run_until(chip.pll.time() + period(chip));
        if (each && !each())
            return false;
    }
    return true;
}

// Cycles until test holds, at most limit_s; the time taken, or -1
double until(Chip& chip, double limit_s, const std::function<bool()>& test)
{
    const double begin = chip.pll.time();
    while (chip.pll.time() - begin < limit_s) {
        chip.pll.run_until(chip.pll.time() + period(chip));
        if (test())
            return chip.pll.time() - begin;
    }
    return -1;
}

void locked_start(Chip& chip, const std::string& name)
{
    const ColdStart start = cold_start(chip, 40e-6);
    if (!start.locked)
        throw Error(name + ": no lock from cold start");
}

// COLD START
// q_leads of each seed's start, to see both orders
std::vector<bool> orders;

void cold_start_case(const std::string& corner, unsigned seed)
{
    const std::string name = "cold start " + corner + " seed " + std::to_string(seed);
    const Params params = load(corner);
    Chip chip(params, seed);
    const ColdStart start = cold_start(chip, 40e-6);
    check(start.locked && !start.cal_fail, name + ": locks", start.cal_fail ? "cal_fail" : "");
    if (!start.locked)
        return;
    check(start.lock_time_s <= 20e-6, name + ": lock time", text(start.lock_time_s * 1e6, "us"));
    orders.push_back(start.q_leads);
    check(start.swap == start.q_leads, name + ": swap follows the quadrature order",
          "q_leads " + std::to_string(start.q_leads) + ", swap " + std::to_string(start.swap));

    // settled and held
    bool held = cycles(chip, 800, [&] { return chip.logic.locked(); });
    check(held, name + ": holds lock for 8 us");
    const double worst = worst_error(chip, 50);
    check(worst < 20e-12, name + ": phase error 8 us after lock", text(worst * 1e12, "ps"));
    const double vctrl = chip.pll.vctrl();
    check(vctrl >= params.vc_window_v[0] && vctrl <= params.vc_window_v[1], name + ": vctrl inside the window",
          text(vctrl, "V"));
    const unsigned status = chip.logic.read(registers::status);
    check((status & registers::locked_bit) && !(status & registers::cal_fail_bit) &&
              ((status >> registers::band_chosen_shift) & 0xf) == static_cast<unsigned>(start.band),
          name + ": status reads locked with the chosen band");
}

// CALIBRATION THAT CAN'T SUCCEED
void impossible_case(const std::string& name, Params params)
{
    Chip chip(params, 1);
    chip.logic.set_reset(true);
    chip.pll.run_until(reset_hold_s);
    chip.logic.set_reset(false);
    bool ever_locked = false;
    const double taken = until(chip, 100e-6, [&] {
        ever_locked = ever_locked || chip.logic.locked();
        return chip.logic.cal_fail();
    });
    check(taken >= 0, name + ": cal_fail within 100 us", taken >= 0 ? text(taken * 1e6, "us") : "never");
    check(!ever_locked, name + ": never locked");
    if (taken < 0)
        return;
    bool stays = cycles(chip, 200, [&] { return chip.logic.cal_fail() && !chip.logic.locked(); });
    check(stays, name + ": cal_fail holds");
    check(chip.logic.read(registers::status) & registers::cal_fail_bit, name + ": status reads cal_fail");
}

Params shifted(double offset_hz)
{
    Params params = load("typical");
    for (auto& band : params.tune_hz)
        for (double& f : band)
            f += offset_hz;
    return params;
}

// SPREAD OFF PART WAY DOWN THE RAMP
// Spread on from lock, then off after `into` reference cycles. Lock must hold throughout, and
// once the write has taken effect every ratio is 25 and the error stays under 0.5 ns.
void spread_case(const std::string& where, long into)
{
    const std::string name = "spread off at the " + where + " of the ramp";
    Chip chip(load("typical"), 1);
    locked_start(chip, name);
    spread_on(chip);
    bool held = cycles(chip, into, [&] { return chip.logic.locked(); });
    bool dithered = false;
    for (double ratio : chip.pll.ratios())
        dithered = dithered || ratio != 25;
    check(dithered, name + ": the ratio dithers with spread on");
    spread_off(chip);
    const std::size_t written = chip.pll.ratios().size();
    held = held && cycles(chip, 2 * spread_ramp_cycles + 600, [&] { return chip.logic.locked(); });
    check(held, name + ": locked throughout");

    const auto& ratios = chip.pll.ratios();
    std::size_t last = written;
    for (std::size_t i = written; i < ratios.size(); ++i)
        if (ratios[i] != 25)
            last = i + 1;
    const std::size_t steady = ratios.size() - last;
    check(steady >= 500, name + ": every ratio is 25 once the write takes effect",
          std::to_string(steady) + " cycles of 25 at the end");

    // from the first cycle at 25 on, on the reference grid
    const Edges& edges = chip.pll.edges();
    double worst = 0;
    for (std::size_t i = last; i < edges.div.size(); ++i)
        worst = std::max(worst, std::abs(std::remainder(edges.div[i] - edges.ref.front(), period(chip))));
    check(worst < 0.5e-9, name + ": phase error from the switch on", text(worst * 1e12, "ps"));
}

// LOCK HELD WITH SPREAD ON
void spread_hold_case(const std::string& corner, int triangles)
{
    const std::string name = "spread on for " + std::to_string(triangles) + " triangles at " + corner;
    const Params params = load(corner);
    Chip chip(params, 1);
    locked_start(chip, name);
    spread_on(chip);
    chip.pll.vctrl_min = chip.pll.vctrl_max = chip.pll.vctrl();
    const bool held = cycles(chip, 2L * spread_ramp_cycles * triangles, [&] { return chip.logic.locked(); });
    check(held, name + ": locked throughout");
    check(chip.pll.vctrl_min >= 0.4 && chip.pll.vctrl_max <= 1.3, name + ": vctrl inside 0.4 to 1.3 V",
          text(chip.pll.vctrl_min, "V") + " to " + text(chip.pll.vctrl_max, "V"));
}

// SUSTAINED ERROR
// The divider edge held 3 ns late or early at the PFD, with the pump held off so that the loop
// can't take it out. Lock must drop within 4 samples plus the synchroniser, then come back once
// the error is gone.
void sustained_error_case(double error)
{
    const std::string name = "sustained " + text(error * 1e9, "ns") + " error";
    Chip chip(load("typical"), 1);
    locked_start(chip, name);
    const int band = chip.logic.controls().band;
    chip.pll.pfd_error_s = error;
    chip.pll.pump_held = true;
    const double lost = until(chip, 10 * period(chip), [&] { return !chip.logic.locked(); });
    check(lost >= 0, name + ": unlocks within 10 cycles", lost >= 0 ? text(lost * 1e9, "ns") : "still locked");
    chip.pll.pfd_error_s = 0;
    chip.pll.pump_held = false;
    const double back = until(chip, 30e-6, [&] { return chip.logic.locked(); });
    check(back >= 0, name + ": searches again and relocks", back >= 0 ? text(back * 1e6, "us") : "no");
    const unsigned status = chip.logic.read(registers::status);
    check(((status >> registers::loss_shift) & registers::loss_mask) >= 1, name + ": loss counted in status");
    check(chip.logic.controls().band == band, name + ": same band after relock");
}

// FREQUENCY JUMP PAST THE BAND
void jump_case()
{
    const std::string name = "jump of -80 MHz";
    Chip chip(load("typical"), 1);
    locked_start(chip, name);
    const int band = chip.logic.controls().band;
    chip.pll.frequency_offset = [](double) { return -80e6; };
    const double lost = until(chip, 10e-6, [&] { return !chip.logic.locked(); });
    check(lost >= 0, name + ": unlocks", lost >= 0 ? text(lost * 1e6, "us") : "still locked");
    const double back = until(chip, 30e-6, [&] { return chip.logic.locked(); });
    check(back >= 0, name + ": relocks", back >= 0 ? text(back * 1e6, "us") : "no");
    check(chip.logic.controls().band < band, name + ": in a higher-frequency band",
          "band " + std::to_string(band) + " to " + std::to_string(chip.logic.controls().band));
    const bool held = cycles(chip, 800, [&] { return chip.logic.locked(); });
    const double worst = worst_error(chip, 50);
    check(held && worst < 20e-12, name + ": holds the new lock, settled 8 us on", text(worst * 1e12, "ps"));
}

// REGISTERS
void register_case()
{
    using namespace registers;
    Chip chip(load("typical"), 1);
    chip.logic.set_reset(true);
    chip.pll.run_until(reset_hold_s);
    chip.logic.set_reset(false);
    cycles(chip, 2);
    check(chip.logic.read(control) & enable_bit, "registers: enabled after reset");
    check(chip.logic.read(ratio) == 25, "registers: ratio 25 after reset");

    struct Write {
        unsigned address;
        unsigned data;
        unsigned mask;
        const char* name;
    };
    const Write writes[] = {
        {ratio, 24, 0x1f, "ratio"},          {frac, 0xffabcdef, 0xffffff, "frac"},
        {spread, 1, 0x1, "spread"},          {band, 0x5, 0xf, "manual band"},
        {icp, 0x3, 0x3, "manual code"},
    };
    for (const Write& write : writes)
        chip.logic.write(write.address, write.data);
    cycles(chip, 3 * std::size(writes));
    for (const Write& write : writes) {
        const unsigned got = chip.logic.read(write.address) & write.mask;
        check(got == (write.data & write.mask), std::string("registers: ") + write.name + " reads back",
              std::to_string(got));
    }
    check(chip.logic.read(0xf) == 0, "registers: unused address reads 0");
    const bool locked = chip.logic.read(status) & locked_bit;
    check(locked == chip.logic.locked(), "registers: status locked bit follows the port");
}

// DRIFT AT A FIXED BAND
void drift_case(const std::string& corner)
{
    const std::string name = "drift over -40 to 125 C at " + corner;
    const Params params = load(corner);
    Chip chip(params, 1);
    const Drift drift = drift_run(chip, 100e-6);
    check(drift.held, name + ": holds lock at a fixed band", std::to_string(drift.unlocks) + " unlocks");
    check(drift.vctrl_min >= 0.4 && drift.vctrl_max <= 1.3, name + ": vctrl inside 0.4 to 1.3 V",
          text(drift.vctrl_min, "V") + " to " + text(drift.vctrl_max, "V"));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 2) {
        std::cerr << "usage: logic_bench [CASES]\n";
        return 1;
    }
    if (argc == 2)
        cases = argv[1];

    for (const char* corner : {"typical", "slow", "fast"})
        run_case(std::string("cold start ") + corner, [&] { cold_start_case(corner, 1); });
    run_case("cold start, another seed", [] { cold_start_case("typical", 2); });
    check(std::count(orders.begin(), orders.end(), true) > 0 && std::count(orders.begin(), orders.end(), false) > 0,
          "cold starts: both quadrature orders met");

    run_case("bank above the aim", [] { impossible_case("bank 500 MHz high", shifted(500e6)); });
    run_case("bank below the aim", [] { impossible_case("bank 500 MHz low", shifted(-500e6)); });
    run_case("oscillator never starts", [] {
        Params params = load("typical");
        params.vco_start_s = 1;
        impossible_case("oscillator never starts", params);
    });
    run_case("pump too weak to lock", [] {
        Params params = load("typical");
        params.icp_up_a.fill(1e-9);
        params.icp_dn_a.fill(1e-9);
        impossible_case("pump of 1 nA", params);
    });

    run_case("spread off at the bottom", [] { spread_case("bottom", spread_ramp_cycles); });
    run_case("spread off in the middle", [] { spread_case("middle", spread_ramp_cycles / 2); });
    for (const char* corner : {"typical", "slow", "fast"})
        run_case(std::string("spread hold ") + corner, [&] { spread_hold_case(corner, 3); });

    run_case("sustained late error", [] { sustained_error_case(3e-9); });
    run_case("sustained early error", [] { sustained_error_case(-3e-9); });
    run_case("jump past the band", jump_case);
    run_case("registers", register_case);
    for (const char* corner : {"typical", "slow", "fast"})
        run_case(std::string("drift ") + corner, [&] { drift_case(corner); });

    std::cout << "checks = " << checks << "\n";
    std::cout << "failures = " << failures << "\n";
    return 0;
}
