#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "linear.hpp"
#include "params.hpp"
#include "runs.hpp"
#include "sequence.hpp"

using namespace model;

namespace {

const char* usage = R"(usage:
  rqs_model check PARAMS
  rqs_model loop PARAMS [--code C]
  rqs_model jitter PARAMS [--code C] [--spectrum FILE]
  rqs_model step PARAMS [--step-ps PS] [--cycles N] [--band B] [--fvco HZ] [--code C]
  rqs_model coldstart PARAMS [--limit-us US] [--seed S] [--trace FILE]
  rqs_model drift PARAMS [--leg-us US] [--seed S]
)";

// ARGUMENTS
struct Args {
    std::string params;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    double number(const std::string& name, double fallback) const
    {
        if (!has(name))
            return fallback;
        const std::string& text = options.at(name);
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size() || text.empty() || !std::isfinite(value))
            throw Error(name + ": not a number: '" + text + "'");
        return value;
    }

    int whole(const std::string& name, int fallback, int low, int high) const
    {
        const double value = number(name, fallback);
        if (value != std::round(value) || value < low || value > high)
            throw Error(name + " must be a whole number from " + std::to_string(low) + " to " +
                        std::to_string(high));
        return static_cast<int>(value);
    }
};

Args parse_args(int argc, char** argv, const std::set<std::string>& valued)
{
    Args args;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            if (!args.params.empty())
                throw Error("one parameter file only");
            args.params = word;
            continue;
        }
        if (!valued.count(word))
            throw Error("unknown option " + word);
        if (args.has(word))
            throw Error("repeated " + word);
        if (i + 1 == argc)
            throw Error(word + " needs a value");
        args.options[word] = argv[++i];
    }
    if (args.params.empty())
        throw Error("no parameter file");
    return args;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

int code_option(const Args& args)
{
    return args.whole("--code", -1, -1, 3);
}

// COMMANDS
void check(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, {});
    const Params params = read_params(args.params);
    int bands = 0;
    for (int band = 0; band < params.band_count(); ++band)
        bands += params.has_band(band);
    print("bands", bands);
}

void describe(const LockPoint& point)
{
    std::printf("# %s: band %d, vctrl %.4f V, %.6g GHz, Kvco %.4g MHz/V, code %d, Icp %.4g uA\n",
                point.name.c_str(), point.band, point.vctrl_v, point.fvco_hz / 1e9,
                point.kvco_hz_per_v / 1e6, point.code, point.icp_a * 1e6);
}

void loop(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, {"--code"});
    const Params params = read_params(args.params);
    require_full(params, "loop");
    for (const LockPoint& point : judged_points(params, code_option(args))) {
        const LoopFigures figures = loop_figures(point);
        describe(point);
        print("bw_mhz", figures.bw_hz / 1e6);
        print("peaking_db", figures.peaking_db);
        print("crossover_mhz", figures.crossover_hz / 1e6);
        print("phase_margin_deg", figures.phase_margin_deg);
    }

    // EVERY CANDIDATE
    const std::vector<LockPoint> candidates = lock_candidates(params, code_option(args));
    LoopExtremes extremes = loop_extremes(candidates);
    std::printf("# %zu candidates\n", candidates.size());
    extremes.narrowest.point.name = "narrowest";
    extremes.widest.point.name = "widest";
    extremes.most_peaking.point.name = "most_peaking";
    for (const JudgedPoint* judged : {&extremes.narrowest, &extremes.widest}) {
        describe(judged->point);
        print("any_count_bw_mhz", judged->figures.bw_hz / 1e6);
    }
    describe(extremes.most_peaking.point);
    print("any_count_peaking_db", extremes.most_peaking.figures.peaking_db);
}

// Spread off, at 25 fref, in the band that the search aims at
void jitter_command(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, {"--code", "--spectrum"});
    const Params params = read_params(args.params);
    require_full(params, "jitter");
    const int band = centre_band(params);
    const auto vctrl = tune_vctrl(params, band, nominal_ratio * params.fref_hz);
    if (!vctrl)
        throw Error("band " + std::to_string(band) + " does not reach 25 fref");
    const LockPoint point = lock_point(params, "jitter", band, *vctrl, code_option(args));
    const Jitter result = jitter(params, point);

    if (args.has("--spectrum")) {
        const std::string& path = args.options.at("--spectrum");
        std::ofstream out(path);
        out << "# f_hz L_vco L_pump L_resistors L_reference L_total (dBc/Hz, estimate)\n";
        auto dbc = [](double phase2) { return 10 * std::log10(phase2 / 2); };
        char line[200];
        for (const NoiseLine& n : result.lines) {
            std::snprintf(line, sizeof line, "%.6e %.3f %.3f %.3f %.3f %.3f\n", n.f_hz, dbc(n.vco),
                          dbc(n.pump), dbc(n.resistors), dbc(n.reference),
                          dbc(n.vco + n.pump + n.resistors + n.reference));
            out << line;
        }
        if (!out)
            throw Error(path + ": cannot write");
    }
    print("jitter_vco_ps", result.vco_s * 1e12);
    print("jitter_pump_ps", result.pump_s * 1e12);
    print("jitter_resistors_ps", result.resistors_s * 1e12);
    print("jitter_reference_ps", result.reference_s * 1e12);
    print("jitter_ps", result.total_s * 1e12);
}

void step(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, {"--step-ps", "--cycles", "--band", "--fvco", "--code"});
    const Params params = read_params(args.params);
    StepSetup setup;
    setup.step_s = args.number("--step-ps", 500) * 1e-12;
    setup.cycles = args.whole("--cycles", 10, 1, 100000);
    if (args.has("--band"))
        setup.band = args.whole("--band", 0, 0, params.band_count() - 1);
    if (args.has("--fvco"))
        setup.fvco_hz = args.number("--fvco", 0);
    if (args.has("--code"))
        setup.code = code_option(args);
    // A step file has no search or code choice: its one band and its code are the defaults.
    if (params.step_only) {
        if (!setup.band) {
            int measured = 0;
            for (int band = 0; band < params.band_count(); ++band)
                if (params.has_band(band)) {
                    setup.band = band;
                    ++measured;
                }
            if (measured != 1)
                throw Error("the step file holds " + std::to_string(measured) + " bands: give --band");
        }
        if (!setup.code || *setup.code < 0)
            setup.code = params.step_code;
    }
    if (setup.step_s == 0)
        throw Error("--step-ps must not be 0");

    const StepResult result = step_response(params, setup);
    std::printf("# band %d, vctrl %.4f V, Kvco %.4g MHz/V, code %d\n", result.point.band,
                result.point.vctrl_v, result.point.kvco_hz_per_v / 1e6, result.point.code);
    for (std::size_t k = 0; k < result.correction_s.size(); ++k)
        print("correction_ps_" + std::to_string(k + 1), result.correction_s[k] * 1e12);
}

void coldstart(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, {"--limit-us", "--seed", "--trace"});
    const Params params = read_params(args.params);
    require_full(params, "coldstart");
    Chip chip(params, args.whole("--seed", 1, 0, 1 << 30));

    // TRACE
    // A line a reference cycle, from the release of reset
    std::ofstream trace;
    if (args.has("--trace")) {
        trace.open(args.options.at("--trace"));
        if (!trace)
            throw Error("--trace: can't write " + args.options.at("--trace"));
        trace << "# t_us vctrl_v f_ghz band code locked\n";
    }
    std::function<void(const Chip&, double)> each_cycle;
    if (trace.is_open())
        each_cycle = [&trace](const Chip& c, double t) {
            const Controls controls = c.logic.controls();
            trace << t * 1e6 << ' ' << c.pll.vctrl() << ' '
                  << (c.pll.running() ? c.pll.frequency() / 1e9 : 0.0) << ' ' << controls.band << ' '
                  << controls.cp_code << ' ' << (c.logic.locked() ? 1 : 0) << '\n';
        };
    const ColdStart result = cold_start(chip, args.number("--limit-us", 100) * 1e-6, each_cycle);
    if (trace.is_open() && !trace.flush())
        throw Error("--trace: write failed");
    if (!result.locked)
        throw Error(result.cal_fail ? "cal_fail before lock" : "no lock within the limit");
    print("lock_time_us", result.lock_time_s * 1e6);
    print("band", result.band);
    print("code", result.code);
    print("swap", result.swap);
    print("q_leads", result.q_leads);
    print("order_ok", result.swap == result.q_leads);
}

void drift(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, {"--leg-us", "--seed"});
    const Params params = read_params(args.params);
    require_full(params, "drift");
    if (!params.has_drift)
        throw Error("drift needs drift_cold_hz and drift_hot_hz");
    Chip chip(params, args.whole("--seed", 1, 0, 1 << 30));
    const Drift result = drift_run(chip, args.number("--leg-us", 100) * 1e-6);
    print("drift_held", result.held);
    print("drift_unlocks", result.unlocks);
    print("drift_vctrl_min_v", result.vctrl_min);
    print("drift_vctrl_max_v", result.vctrl_max);
}

const std::map<std::string, std::function<void(int, char**)>> commands = {
    {"check", check}, {"loop", loop},           {"jitter", jitter_command},
    {"step", step},   {"coldstart", coldstart}, {"drift", drift},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || !commands.count(argv[1])) {
        if (argc >= 2)
            std::cerr << "rqs_model: unknown command " << argv[1] << "\n";
        std::cerr << usage;
        return 1;
    }
    try {
        commands.at(argv[1])(argc, argv);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "rqs_model " << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
}
