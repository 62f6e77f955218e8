#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <sstream>

namespace model {

namespace {

struct Entry {
    std::vector<std::string> tokens;
    std::string text;  // the value as written, for free text
    int line = 0;
    bool used = false;
};

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// Plain decimal only: strtod alone would also take hex, nan and inf.
double parse_number(const std::string& token, const std::string& where)
{
    const bool plain = !token.empty() && token.find_first_not_of("0123456789+-.eE") == std::string::npos;
    char* end = nullptr;
    const double value = plain ? std::strtod(token.c_str(), &end) : 0.0;
    if (!plain || end != token.c_str() + token.size() || !std::isfinite(value))
        throw Error(where + ": not a number: '" + token + "'");
    return value;
}

class Reader {
public:
    Reader(const std::string& text, const std::string& source) : source_(source)
    {
        std::istringstream lines(text);
        std::string line;
        for (int number = 1; std::getline(lines, line); ++number) {
            line = trim(line.substr(0, line.find('#')));
            if (line.empty())
                continue;
            const auto equals = line.find('=');
            const std::string where = source + ":" + std::to_string(number);
            if (equals == std::string::npos)
                throw Error(where + ": no '=' in '" + line + "'");
            const std::string key = trim(line.substr(0, equals));
            if (key.empty() || key.find_first_of(" \t") != std::string::npos)
                throw Error(where + ": bad key '" + key + "'");
            if (entries_.count(key))
                throw Error(where + ": " + key + " repeated (first at line " +
                            std::to_string(entries_[key].line) + ")");
            Entry entry;
            entry.text = trim(line.substr(equals + 1));
            std::istringstream words(entry.text);
            entry.tokens = {std::istream_iterator<std::string>(words), {}};
            entry.line = number;
            if (entry.tokens.empty())
                throw Error(where + ": " + key + " has no value");
            entries_[key] = entry;
        }
    }

    bool has(const std::string& key) const { return entries_.count(key) > 0; }

    std::string text(const std::string& key)
    {
        return take(key).text;
    }

    // count 0 takes any count of at least min_count
    std::vector<double> numbers(const std::string& key, std::size_t count, std::size_t min_count = 1)
    {
        const Entry& entry = take(key);
        const std::string where = source_ + ":" + std::to_string(entry.line) + ": " + key;
        if (count > 0 && entry.tokens.size() != count)
            throw Error(where + ": " + std::to_string(entry.tokens.size()) + " values, need " +
                        std::to_string(count));
        if (count == 0 && entry.tokens.size() < min_count)
            throw Error(where + ": " + std::to_string(entry.tokens.size()) + " values, need at least " +
                        std::to_string(min_count));
        std::vector<double> values;
        for (const auto& token : entry.tokens)
            values.push_back(parse_number(token, where));
        return values;
    }

    double number(const std::string& key) { return numbers(key, 1).front(); }

    void finish() const
    {
        for (const auto& [key, entry] : entries_)
            if (!entry.used)
                throw Error(source_ + ":" + std::to_string(entry.line) + ": unknown key " + key);
    }

    const std::string& source() const { return source_; }

private:
    Entry& take(const std::string& key)
    {
        const auto found = entries_.find(key);
        if (found == entries_.end())
            throw Error(source_ + ": missing " + key);
        found->second.used = true;
        return found->second;
    }

    std::string source_;
    std::map<std::string, Entry> entries_;
};

void require(bool ok, const std::string& source, const std::string& what)
{
    if (!ok)
        throw Error(source + ": " + what);
}

bool rising(const std::vector<double>& values)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

bool all(const std::vector<double>& values, const std::function<bool(double)>& test)
{
    return std::all_of(values.begin(), values.end(), test);
}

const auto positive = [](double value) { return value > 0; };
const auto not_negative = [](double value) { return value >= 0; };

template <std::size_t n>
std::array<double, n> fixed(const std::vector<double>& values)
{
    std::array<double, n> result{};
    std::copy(values.begin(), values.end(), result.begin());
    return result;
}


// PFD, DIVIDER AND FILTER, the same in both scopes
void read_pfd_and_filter(Reader& in, Params& params)
{
    const std::string& source = in.source();
    params.pfd_reset_s = in.number("pfd_reset_s");
    params.pfd_offset_s = in.number("pfd_offset_s");
    params.win_threshold_s = in.number("win_threshold_s");
    params.mmd_delay_s = in.number("mmd_delay_s");
    require(params.pfd_reset_s > 0 && params.win_threshold_s > 0 && params.mmd_delay_s >= 0, source,
            "pfd_reset_s and win_threshold_s must be positive, mmd_delay_s not negative");

    const auto vctrl = in.numbers("filter_vctrl_v", 0, 1);
    require(rising(vctrl), source, "filter_vctrl_v must rise");
    const std::size_t points = vctrl.size();
    const auto r1 = in.numbers("filter_r1_ohm", points);
    const auto c1 = in.numbers("filter_c1_f", points);
    const auto c2 = in.numbers("filter_c2_f", points);
    const auto r3 = in.numbers("filter_r3_ohm", points);
    const auto c3 = in.numbers("filter_c3_f", points);
    require(all(r1, positive) && all(c1, positive), source, "R1 and C1 must be positive");
    require(all(c2, not_negative) && all(r3, not_negative) && all(c3, not_negative), source,
            "C2, R3 and C3 must not be negative");
    for (std::size_t i = 0; i < points; ++i)
        params.filter.push_back({vctrl[i], r1[i], c1[i], c2[i], r3[i], c3[i]});
}

// STEP FILE
// The pump at one code: icp_code, then one current each in icp_up_a and icp_dn_a. Nothing else
// of the whole file may stand in it.
Params parse_step_rest(Reader& in, Params& params)
{
    const std::string& source = in.source();
    const double code = in.number("icp_code");
    require(code == std::round(code) && code >= 0 && code <= 3, source,
            "icp_code must be a whole number from 0 to 3");
    params.step_code = static_cast<int>(code);
    const double up = in.number("icp_up_a");
    const double down = in.number("icp_dn_a");
    require(up > 0 && down > 0, source, "pump currents must be positive");
    params.icp_up_a[params.step_code] = up;
    params.icp_dn_a[params.step_code] = down;
    read_pfd_and_filter(in, params);
    in.finish();
    return params;
}

}  // namespace

void require_full(const Params& params, const std::string& command)
{
    if (params.step_only)
        throw Error(command + " needs the whole parameter file, not a step file");
}

Params parse_params(const std::string& text, const std::string& source)
{
    Reader in(text, source);
    Params params;
    if (in.has("scope")) {
        const std::string scope = in.text("scope");
        require(scope == "step", source, "scope must be step, not '" + scope + "'");
        params.step_only = true;
    }

    params.corner = in.text("corner");
    params.fref_hz = in.number("fref_hz");
    params.temp_c = in.number("temp_c");
    params.vdd_v = in.number("vdd_v");
    require(params.fref_hz > 0 && params.vdd_v > 0, source, "fref_hz and vdd_v must be positive");
    require(params.temp_c > -273.15, source, "temp_c below absolute zero");

    // OSCILLATOR
    // A step file names its bands by their keys alone, with no band_count.
    params.tune_vctrl_v = in.numbers("tune_vctrl_v", 0, 2);
    require(rising(params.tune_vctrl_v), source, "tune_vctrl_v must rise");
    auto read_curve = [&](int band) {
        const std::string key = "tune_band_" + std::to_string(band) + "_hz";
        const auto curve = in.numbers(key, params.tune_vctrl_v.size());
        require(all(curve, positive), source, key + " must be positive");
        require(rising(curve), source, key + " must rise with vctrl");
        params.tune_hz.resize(band + 1);
        params.tune_hz[band] = curve;
    };
    if (params.step_only) {
        for (int band = 0; band < 16; ++band)
            if (in.has("tune_band_" + std::to_string(band) + "_hz"))
                read_curve(band);
        require(params.band_count() > 0, source, "a step file needs a tune_band_B_hz");
        return parse_step_rest(in, params);
    }
    const double bands = in.number("band_count");
    require(bands == std::round(bands) && bands >= 1 && bands <= 16, source,
            "band_count must be a whole number from 1 to 16");
    for (int band = 0; band < static_cast<int>(bands); ++band)
        read_curve(band);
    params.vco_start_s = in.number("vco_start_s");
    require(params.vco_start_s >= 0, source, "vco_start_s is negative");
    require(in.has("drift_cold_hz") == in.has("drift_hot_hz"), source,
            "drift_cold_hz and drift_hot_hz go together");
    if (in.has("drift_cold_hz")) {
        params.drift_cold_hz = in.number("drift_cold_hz");
        params.drift_hot_hz = in.number("drift_hot_hz");
        params.has_drift = true;
    }

    // PUMP
    const auto up = in.numbers("icp_up_a", 4);
    const auto down = in.numbers("icp_dn_a", 4);
    require(all(up, positive) && all(down, positive), source, "pump currents must be positive");
    params.icp_up_a = fixed<4>(up);
    params.icp_dn_a = fixed<4>(down);
    params.preset_v = fixed<3>(in.numbers("preset_v", 3));
    const auto window = in.numbers("vc_window_v", 2);
    require(window[0] < window[1], source, "vc_window_v must rise");
    params.vc_window_v = fixed<2>(window);

    read_pfd_and_filter(in, params);

    // NOISE
    const std::vector<std::string> noise_keys = {"vco_pn_offset_hz", "vco_pn_dbc_hz",
                                                 "vco_flicker_corner_hz", "cp_noise_a2_hz",
                                                 "cp_flicker_corner_hz", "ref_pn_dbc_hz"};
    const auto present = std::count_if(noise_keys.begin(), noise_keys.end(),
                                       [&](const std::string& key) { return in.has(key); });
    require(present == 0 || present == static_cast<long>(noise_keys.size()), source,
            "the noise keys go together: give all six or none");
    if (present > 0) {
        Noise noise;
        noise.vco_offset_hz = in.number("vco_pn_offset_hz");
        noise.vco_dbc_hz = in.number("vco_pn_dbc_hz");
        noise.vco_flicker_corner_hz = in.number("vco_flicker_corner_hz");
        noise.cp_a2_hz = in.number("cp_noise_a2_hz");
        noise.cp_flicker_corner_hz = in.number("cp_flicker_corner_hz");
        const auto ref = in.numbers("ref_pn_dbc_hz", 2);
        noise.ref_dbc_hz_10k = ref[0];
        noise.ref_floor_dbc_hz = ref[1];
        require(noise.vco_offset_hz > 0 && noise.vco_flicker_corner_hz >= 0 && noise.cp_a2_hz >= 0 &&
                    noise.cp_flicker_corner_hz >= 0,
                source, "noise offsets, corners and the pump's noise must not be negative");
        params.noise = noise;
    }

    in.finish();
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_params(text.str(), path);
}

// TUNING AND FILTER
// Linear between tuning points, and held at the end points outside them: the model does not
// tune beyond the measured range.
namespace {

std::size_t segment(const std::vector<double>& points, double x)
{
    std::size_t i = 0;
    while (i + 2 < points.size() && x >= points[i + 1])
        ++i;
    return i;
}

void check_band(const Params& params, int band)
{
    if (band < 0 || band >= params.band_count())
        throw Error("band " + std::to_string(band) + " is outside the tuning table");
    if (!params.has_band(band))
        throw Error("band " + std::to_string(band) + " is not in the step file");
}

}  // namespace

double tune_frequency(const Params& params, int band, double vctrl)
{
    check_band(params, band);
    const auto& v = params.tune_vctrl_v;
    const auto& f = params.tune_hz[band];
    const double x = std::clamp(vctrl, v.front(), v.back());
    const std::size_t i = segment(v, x);
    return f[i] + (f[i + 1] - f[i]) / (v[i + 1] - v[i]) * (x - v[i]);
}

double tune_slope(const Params& params, int band, double vctrl)
{
    check_band(params, band);
    const auto& v = params.tune_vctrl_v;
    const auto& f = params.tune_hz[band];
    if (vctrl < v.front() || vctrl > v.back())
        return 0;
    const std::size_t i = segment(v, vctrl);
    return (f[i + 1] - f[i]) / (v[i + 1] - v[i]);
}

std::optional<double> tune_vctrl(const Params& params, int band, double frequency)
{
    check_band(params, band);
    const auto& v = params.tune_vctrl_v;
    const auto& f = params.tune_hz[band];
    for (std::size_t i = 0; i + 1 < v.size(); ++i)
        if (frequency >= f[i] && frequency <= f[i + 1])
            return v[i] + (frequency - f[i]) / (f[i + 1] - f[i]) * (v[i + 1] - v[i]);
    return std::nullopt;
}

// Held at the end points outside the measured range
FilterPoint filter_at(const Params& params, double vctrl)
{
    const auto& points = params.filter;
    if (points.size() == 1 || vctrl <= points.front().vctrl_v)
        return points.front();
    if (vctrl >= points.back().vctrl_v)
        return points.back();
    std::size_t i = 0;
    while (vctrl > points[i + 1].vctrl_v)
        ++i;
    const FilterPoint& a = points[i];
    const FilterPoint& b = points[i + 1];
    const double w = (vctrl - a.vctrl_v) / (b.vctrl_v - a.vctrl_v);
    auto mix = [w](double x, double y) { return x + w * (y - x); };
    return {vctrl, mix(a.r1_ohm, b.r1_ohm), mix(a.c1_f, b.c1_f), mix(a.c2_f, b.c2_f),
            mix(a.r3_ohm, b.r3_ohm), mix(a.c3_f, b.c3_f)};
}

}  // namespace model
