#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "bands.hpp"
#include "loop.hpp"
#include "settle.hpp"
#include "spur.hpp"
#include "table.hpp"
#include "wave.hpp"

using namespace meas;

namespace {

const char* usage = R"(usage:
  rqs_meas freq FILE [--level V] [--skip S]
  rqs_meas crossings FILE [--level V] [--skip S] [--falling]
  rqs_meas drift FILE [--level V] [--skip S]
  rqs_meas quad FILE [--skip S]
  rqs_meas bands FILE
  rqs_meas settle FILE --window N --tol PS
  rqs_meas correction --ref FILE --div FILE --mash FILE --step PS --offset-hz HZ --fvco HZ
                      --cycles N --first-charge C --slope-hz-s S
  rqs_meas compare A B
  rqs_meas spur FILE --fref HZ --kvco HZ_PER_V --skip S
)";

// ARGUMENTS
struct Args {
    std::vector<std::string> files;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    double number(const std::string& name) const
    {
        if (!has(name))
            throw Error("missing " + name);
        return parse_number(options.at(name), name);
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    std::size_t whole(const std::string& name) const
    {
        const double value = number(name);
        if (value != std::round(value) || value < 1)
            throw Error(name + " must be a whole number above 0");
        return static_cast<std::size_t>(value);
    }
};

Args parse_args(int argc, char** argv, std::size_t files, const std::set<std::string>& valued,
                const std::set<std::string>& flags = {})
{
    Args args;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            args.files.push_back(word);
            continue;
        }
        if (args.has(word))
            throw Error("repeated " + word);
        if (flags.count(word)) {
            args.options[word] = "";
            continue;
        }
        if (!valued.count(word))
            throw Error("unknown option " + word);
        if (i + 1 == argc)
            throw Error(word + " needs a value");
        args.options[word] = argv[++i];
    }
    if (args.files.size() != files)
        throw Error(std::to_string(args.files.size()) + " files given, need " + std::to_string(files));
    return args;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
}

// COMMANDS
void freq(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 1, {"--level", "--skip"});
    const Wave wave = read_wave(args.files[0]);
    const double skip = args.number("--skip", 0);
    const double level = args.number("--level", mid_level(wave, skip));
    print("freq_hz", frequency(crossings(wave, level, Edge::rising, skip)));
}

void crossing_times(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 1, {"--level", "--skip"}, {"--falling"});
    const Wave wave = read_wave(args.files[0]);
    const double skip = args.number("--skip", 0);
    const double level = args.number("--level", mid_level(wave, skip));
    const Edge edge = args.has("--falling") ? Edge::falling : Edge::rising;
    const std::vector<double> times = crossings(wave, level, edge, skip);
    if (times.empty())
        throw Error(args.files[0] + ": no crossing");
    for (double t : times)
        std::printf("%.15e\n", t);
}

void drift(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 1, {"--level", "--skip"});
    const Wave wave = read_wave(args.files[0]);
    const double skip = args.number("--skip", 0);
    const double level = args.number("--level", mid_level(wave, skip));
    const DriftFit fit = drift_fit(crossings(wave, level, Edge::rising, skip));
    print("freq_hz", fit.freq_hz);
    print("slope_hz_s", fit.slope_hz_s);
}

// Differential signals, so the level is 0.
void quad(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 1, {"--skip"});
    const std::vector<Wave> waves = read_wave_pair(args.files[0]);
    const double skip = args.number("--skip", 0);
    print("quad_error_deg", quad_error_deg(crossings(waves[0], 0, Edge::rising, skip),
                                           crossings(waves[1], 0, Edge::rising, skip)));
}

void bands(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 1, {});
    const std::string& path = args.files[0];
    const BandFigures worst = band_figures(bands_from_table(parse_table(read_text(path), path), path));
    print("f_low_ghz", worst.f_low_ghz);
    print("f_high_ghz", worst.f_high_ghz);
    print("band_overlap", worst.overlap);
    print("band_step_max_mhz", worst.step_max_mhz);
    print("band_margin_mhz", worst.margin_mhz);
}

void settle(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 1, {"--window", "--tol"});
    const double tolerance = args.number("--tol") * 1e-12;
    if (!(tolerance > 0))
        throw Error("--tol must be positive");
    const Settling result = settling(read_wave(args.files[0]), args.whole("--window"), tolerance);
    print("settle_time_us", result.time * 1e6);
    print("phase_drift_ps", result.drift * 1e12);
}

void correction(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 0,
                                 {"--ref", "--div", "--mash", "--step", "--offset-hz", "--fvco",
                                  "--cycles", "--first-charge", "--slope-hz-s"});
    for (const char* name : {"--ref", "--div", "--mash"})
        if (!args.has(name))
            throw Error(std::string("missing ") + name);

    LoopRun run;
    run.ref = read_column(args.options.at("--ref"));
    run.div = read_column(args.options.at("--div"));
    run.ratios = read_column(args.options.at("--mash"));
    run.cycles = args.whole("--cycles");
    run.step = args.number("--step") * 1e-12;
    run.offset_hz = args.number("--offset-hz");
    run.fvco = args.number("--fvco");
    run.first_charge = args.number("--first-charge");
    run.slope_hz_s = args.number("--slope-hz-s");

    const LoopResult result = loop_correction(run);
    for (std::size_t k = 0; k < result.correction.size(); ++k)
        print("correction_ps_" + std::to_string(k + 1), result.correction[k] * 1e12);
    print("drift_share_pct", result.drift_share_pct);
    print("count_ok", result.count_ok);
    print("lock", result.lock);
}

void compare(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 2, {});
    print("model_error_pct", model_error_pct(read_column(args.files[0]), read_column(args.files[1])));
}

void spur(int argc, char** argv)
{
    const Args args = parse_args(argc, argv, 1, {"--fref", "--kvco", "--skip"});
    const double fref = args.number("--fref");
    const double amplitude = amplitude_at(read_wave(args.files[0]), fref, args.number("--skip"));
    print("ref_spur_dbc", ref_spur_dbc(amplitude, args.number("--kvco"), fref));
}

const std::map<std::string, std::function<void(int, char**)>> commands = {
    {"freq", freq},             {"crossings", crossing_times}, {"drift", drift},
    {"quad", quad},             {"bands", bands},              {"settle", settle},
    {"correction", correction}, {"compare", compare},          {"spur", spur},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || !commands.count(argv[1])) {
        if (argc >= 2)
            std::cerr << "rqs_meas: unknown command " << argv[1] << "\n";
        std::cerr << usage;
        return 1;
    }
    try {
        commands.at(argv[1])(argc, argv);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "rqs_meas " << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
}
