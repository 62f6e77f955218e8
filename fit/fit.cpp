#include "fit.hpp"
#include "noise.hpp"

#include "lsq.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <ostream>
#include <set>
#include <sstream>

namespace fit {

namespace {

const double two_pi = 2 * M_PI;

std::string text_of(double value, const char* format = "%.7g")
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

bool same(double a, double b) { return std::fabs(a - b) < 1e-6; }

// 0.85 V as 0p85, for figure names
std::string volts_name(double v)
{
    std::string name = text_of(v, "%.3g");
    std::replace(name.begin(), name.end(), '.', 'p');
    return name;
}

}  // namespace

// RECORDS
Records parse_records(const std::string& text, const std::string& source)
{
    Records records;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::istringstream stream(line);
        const std::vector<std::string> tokens{std::istream_iterator<std::string>(stream), {}};
        if (tokens.empty() || tokens[0] != "mb")
            continue;
        const std::string where = source + ":" + std::to_string(number);
        if (tokens.size() < 3)
            throw Error(where + ": record without a value");
        const std::string& key = tokens[1];
        if (key == "corner") {
            if (records.text.count(key))
                throw Error(where + ": corner given twice");
            records.text[key] = tokens[2];
            continue;
        }
        std::vector<double> row;
        for (std::size_t i = 2; i < tokens.size(); ++i)
            row.push_back(meas::parse_number(tokens[i], where + " (" + key + ")"));
        records.rows[key].push_back(row);
    }
    return records;
}

const std::vector<std::vector<double>>& Records::all(const std::string& key, std::size_t width) const
{
    const auto found = rows.find(key);
    if (found == rows.end())
        throw Error("no " + key + " record");
    for (const auto& row : found->second)
        if (row.size() != width)
            throw Error(key + ": a record of " + std::to_string(row.size()) + " values, need " +
                        std::to_string(width));
    return found->second;
}

std::vector<double> Records::single_row(const std::string& key, std::size_t width) const
{
    const auto& found = all(key, width);
    if (found.size() != 1)
        throw Error(key + ": " + std::to_string(found.size()) + " records, need 1");
    return found.front();
}

double Records::single(const std::string& key) const { return single_row(key, 1).front(); }

// TANK
double TankModel::freq(double cm, double vctrl) const
{
    double term = 0;
    if (!same(vctrl, mid)) {
        auto found = g.end();
        for (auto it = g.begin(); it != g.end(); ++it)
            if (same(it->first, vctrl))
                found = it;
        if (found == g.end())
            throw Error("tank model: no varactor term at " + text_of(vctrl) + " V");
        term = found->second * (1 + k * (cm - cm_curve));
    }
    const double y = a + l * cm + term;
    if (!(y > 0))
        throw Error("tank model: no resonance at " + text_of(cm) + " F, " + text_of(vctrl) + " V");
    return 1 / (two_pi * std::sqrt(y));
}

namespace {

// For a fixed k the model is linear in a, l and g; returns the squared error and fills model.
// Capacitances in pF and the target in 1e-21 s^2 keep the normal equations well scaled.
double fit_linear(const std::vector<TankPoint>& points, const std::vector<double>& vctrl,
                  double k_per_pf, TankModel& model)
{
    const std::size_t n = 2 + vctrl.size();
    std::vector<std::vector<double>> rows;
    std::vector<double> targets;
    for (const auto& p : points) {
        std::vector<double> x(n, 0);
        x[0] = 1;
        x[1] = p.cm * 1e12;
        for (std::size_t j = 0; j < vctrl.size(); ++j)
            if (same(p.vctrl, vctrl[j]))
                x[2 + j] = 1 + k_per_pf * (p.cm - model.cm_curve) * 1e12;
        rows.push_back(x);
        targets.push_back(1e21 / std::pow(two_pi * p.freq, 2));
    }
    const auto s = meas::least_squares(rows, targets,
                                       "tank fit (the mid vctrl must be run in two bands)", 1e-12);
    double error = 0;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        double y = 0;
        for (std::size_t i = 0; i < n; ++i)
            y += rows[r][i] * s[i];
        error += std::pow(y - targets[r], 2);
    }
    model.a = s[0] * 1e-21;
    model.l = s[1] * 1e-9;
    model.k = k_per_pf * 1e12;
    model.g.clear();
    for (std::size_t j = 0; j < vctrl.size(); ++j)
        model.g[vctrl[j]] = s[2 + j] * 1e-21;
    return error;
}

}  // namespace

TankModel fit_tank(const std::vector<TankPoint>& points, double mid)
{
    std::map<int, int> count;
    std::set<int> with_mid;
    for (const auto& p : points) {
        if (!(p.freq > 0) || !(p.cm > 0))
            throw Error("tank fit: point at band " + std::to_string(p.band) + " is not positive");
        ++count[p.band];
        if (same(p.vctrl, mid))
            with_mid.insert(p.band);
    }
    int curve = -1, most = 0;
    for (const auto& entry : count)
        if (entry.second > most) {
            curve = entry.first;
            most = entry.second;
        }
    TankModel model;
    model.mid = mid;
    std::vector<double> vctrl;
    bool off_mid_elsewhere = false;
    for (const auto& p : points) {
        if (p.band == curve) {
            model.cm_curve = p.cm;
            if (!same(p.vctrl, mid))
                vctrl.push_back(p.vctrl);
        }
    }
    for (const auto& p : points) {
        if (p.band == curve || same(p.vctrl, mid))
            continue;
        if (!with_mid.count(p.band))
            throw Error("tank fit: band " + std::to_string(p.band) + " has no point at " +
                        text_of(mid) + " V");
        bool on_curve = false;
        for (double v : vctrl)
            on_curve = on_curve || same(v, p.vctrl);
        if (!on_curve)
            throw Error("tank fit: band " + std::to_string(p.band) + " has a point at " +
                        text_of(p.vctrl) + " V, off the curve band's points");
        off_mid_elsewhere = true;
    }
    if (!with_mid.count(curve) || with_mid.size() < 2 || !off_mid_elsewhere)
        throw Error("tank fit: need a curve band through the mid vctrl, and another band at the "
                    "mid vctrl and off it");

    // k by a scan over -2 to 2 per pF, then golden sections around the best
    double best_k = 0, best = -1;
    for (int i = -200; i <= 200; ++i) {
        const double e = fit_linear(points, vctrl, i * 0.01, model);
        if (best < 0 || e < best) {
            best = e;
            best_k = i * 0.01;
        }
    }
    if (std::fabs(best_k) > 1.99)
        throw Error("tank fit: the bank scale of the varactor term runs to the scan's end");
    double lo = best_k - 0.01, hi = best_k + 0.01;
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 60; ++i) {
        const double x1 = hi - ratio * (hi - lo), x2 = lo + ratio * (hi - lo);
        if (fit_linear(points, vctrl, x1, model) < fit_linear(points, vctrl, x2, model))
            hi = x2;
        else
            lo = x1;
    }
    fit_linear(points, vctrl, (lo + hi) / 2, model);
    if (!(model.l > 0))
        throw Error("tank fit: inductance " + text_of(model.l) + " H");
    return model;
}

// FILTER
Complex z11(const TwoPort& y) { return y.y22 / (y.y11 * y.y22 - y.y12 * y.y21); }

Complex z21(const TwoPort& y) { return -y.y21 / (y.y11 * y.y22 - y.y12 * y.y21); }

TwoPort filter_y(const Filter& f, double freq)
{
    const Complex jw(0, two_pi * freq);
    const Complex branch = jw * f.c2 + 1.0 / (f.r1 + 1.0 / (jw * f.c1));
    TwoPort y;
    y.freq = freq;
    y.y11 = branch + 1 / f.r3;
    y.y21 = y.y12 = -1 / f.r3;
    y.y22 = 1 / f.r3 + jw * f.c3;
    return y;
}

namespace {

Filter from_logs(const std::vector<double>& p)
{
    return Filter{std::exp(p[0]), std::exp(p[1]), std::exp(p[2]), std::exp(p[3]), std::exp(p[4])};
}

std::vector<double> residuals(const std::vector<double>& p, const std::vector<TwoPort>& sweep)
{
    const Filter filter = from_logs(p);
    std::vector<double> r;
    for (const auto& point : sweep) {
        const TwoPort model = filter_y(filter, point.freq);
        const Complex e11 = z11(model) / z11(point) - 1.0;
        const Complex e21 = z21(model) / z21(point) - 1.0;
        r.insert(r.end(), {e11.real(), e11.imag(), e21.real(), e21.imag()});
    }
    return r;
}

double cost(const std::vector<double>& r)
{
    double sum = 0;
    for (double x : r)
        sum += x * x;
    return sum;
}

}  // namespace

FilterFit fit_filter(const std::vector<TwoPort>& input)
{
    std::vector<TwoPort> sweep = input;
    std::sort(sweep.begin(), sweep.end(),
              [](const TwoPort& a, const TwoPort& b) { return a.freq < b.freq; });
    if (sweep.size() < 8)
        throw Error("filter fit: " + std::to_string(sweep.size()) + " frequencies, need 8");
    for (std::size_t i = 0; i < sweep.size(); ++i) {
        if (!(sweep[i].freq > 0) || (i > 0 && !(sweep[i].freq > sweep[i - 1].freq)))
            throw Error("filter fit: frequencies must be positive and distinct");
        if (!std::isfinite(std::abs(z21(sweep[i]))) || !(std::abs(z21(sweep[i])) > 0))
            throw Error("filter fit: no transimpedance at " + text_of(sweep[i].freq) + " Hz");
    }

    // START
    // R3 and C3 from the lowest frequency, R1 and C2 from the highest, C1 from the lowest
    const TwoPort& low = sweep.front();
    const TwoPort& high = sweep.back();
    const double wl = two_pi * low.freq;
    const double wh = two_pi * high.freq;
    Filter start;
    start.r3 = (-1.0 / low.y21).real();
    start.c3 = (low.y22 + low.y21).imag() / wl;
    const Complex branch_high = high.y11 + high.y21;
    start.r1 = 1 / branch_high.real();
    start.c2 = branch_high.imag() / wh;
    start.c1 = (low.y11 + low.y21).imag() / wl - start.c2;
    if (!(start.r3 > 0 && start.c3 > 0 && start.r1 > 0 && start.c2 > 0 && start.c1 > 0))
        throw Error("filter fit: the sweep does not look like the filter (R1 " +
                    text_of(start.r1) + ", C1 " + text_of(start.c1) + ", C2 " +
                    text_of(start.c2) + ", R3 " + text_of(start.r3) + ", C3 " +
                    text_of(start.c3) + ")");

    // LEVENBERG-MARQUARDT
    // on the logs of the five values, so each stays positive
    std::vector<double> p = {std::log(start.r1), std::log(start.c1), std::log(start.c2),
                             std::log(start.r3), std::log(start.c3)};
    std::vector<double> r = residuals(p, sweep);
    double lambda = 1e-3;
    for (int iteration = 0; iteration < 200; ++iteration) {
        const std::size_t n = p.size();
        std::vector<std::vector<double>> jac(n);
        for (std::size_t k = 0; k < n; ++k) {
            auto q = p;
            q[k] += 1e-6;
            const auto rq = residuals(q, sweep);
            jac[k].resize(r.size());
            for (std::size_t i = 0; i < r.size(); ++i)
                jac[k][i] = (rq[i] - r[i]) / 1e-6;
        }
        std::vector<std::vector<double>> a(n, std::vector<double>(n, 0));
        std::vector<double> g(n, 0);
        for (std::size_t i = 0; i < n; ++i) {
            for (std::size_t j = 0; j < n; ++j)
                for (std::size_t k = 0; k < r.size(); ++k)
                    a[i][j] += jac[i][k] * jac[j][k];
            for (std::size_t k = 0; k < r.size(); ++k)
                g[i] -= jac[i][k] * r[k];
        }
        bool improved = false;
        while (lambda < 1e12) {
            auto damped = a;
            for (std::size_t i = 0; i < n; ++i)
                damped[i][i] *= 1 + lambda;
            const auto step = meas::solve(damped, g, "filter fit", 1e-12);
            auto q = p;
            for (std::size_t i = 0; i < n; ++i)
                q[i] += step[i];
            const auto rq = residuals(q, sweep);
            if (cost(rq) < cost(r)) {
                const double gain = cost(r) - cost(rq);
                p = q;
                r = rq;
                lambda = std::max(lambda / 10, 1e-12);
                improved = gain > 1e-14 * (1 + cost(r));
                break;
            }
            lambda *= 10;
        }
        if (!improved)
            break;
    }

    FilterFit result;
    result.filter = from_logs(p);
    result.error_pct = 0;
    for (std::size_t i = 0; i < r.size(); i += 2)
        result.error_pct = std::max(result.error_pct, 100 * std::hypot(r[i], r[i + 1]));
    return result;
}

// PARAMETER FILE
namespace {

// PIECES OF BOTH PARAMETER FILES
struct Conditions {
    std::string corner;
    double fref, temp, vdd;
};

Conditions read_conditions(const Records& records)
{
    const auto corner = records.text.find("corner");
    if (corner == records.text.end())
        throw Error("no corner record");
    return {corner->second, records.single("fref_hz"), records.single("temp_c"), records.single("vdd_v")};
}

void write_conditions(const Conditions& c, std::ostream& out)
{
    out << "corner = " << c.corner << "\n";
    out << "fref_hz = " << text_of(c.fref) << "\n";
    out << "temp_c = " << text_of(c.temp) << "\n";
    out << "vdd_v = " << text_of(c.vdd) << "\n";
}

}  // namespace

// mb kvco_step T V F: the step deck's windows in time order, at V0 + d, V0 - d and V0 + d. The
// first and third, taken to the second's time on their line, give f at V0 + d without the deck's
// own linear drift.
StepGain read_step_gain(const Records& records)
{
    const auto& rows = records.all("kvco_step", 3);
    if (rows.size() != 3)
        throw Error("kvco_step: " + std::to_string(rows.size()) + " windows, need 3");
    if (!(rows[0][0] < rows[1][0] && rows[1][0] < rows[2][0]))
        throw Error("kvco_step: windows out of time order");
    if (!same(rows[0][1], rows[2][1]) || !(std::fabs(rows[1][1] - rows[0][1]) > 1e-3))
        throw Error("kvco_step: vctrl must go from one level to another and back");
    for (const auto& row : rows)
        if (!(row[2] > 0))
            throw Error("kvco_step: frequencies must be positive");
    const double share = (rows[1][0] - rows[0][0]) / (rows[2][0] - rows[0][0]);
    const double f_back = rows[0][2] + share * (rows[2][2] - rows[0][2]);
    StepGain gain;
    gain.v_lo = std::min(rows[0][1], rows[1][1]);
    gain.v_hi = std::max(rows[0][1], rows[1][1]);
    gain.f_lo = rows[0][1] < rows[1][1] ? f_back : rows[1][2];
    gain.f_hi = rows[0][1] < rows[1][1] ? rows[1][2] : f_back;
    if (!(gain.f_hi > gain.f_lo))
        throw Error("kvco_step: f does not rise with vctrl");
    return gain;
}

namespace {

// mb icp CODE UP DN, each code once at most
struct Pump {
    std::vector<double> up = std::vector<double>(4, 0), down = std::vector<double>(4, 0);
    std::vector<bool> have = std::vector<bool>(4, false);
};

Pump read_pump(const Records& records)
{
    Pump pump;
    for (const auto& row : records.all("icp", 3)) {
        const int code = static_cast<int>(row[0]);
        if (code != row[0] || code < 0 || code > 3 || pump.have[code])
            throw Error("icp: code " + text_of(row[0]) + " is not one of 0 to 3, once each");
        if (!(row[1] > 0 && row[2] > 0))
            throw Error("icp: currents must be positive and rise with the code");
        pump.have[code] = true;
        pump.up[code] = row[1];
        pump.down[code] = row[2];
    }
    return pump;
}

struct Pfd {
    double reset, slope, charge, win, mmd, offset, icp_mid;
};

// mb pfd_skew_charge SKEW Q: two cycles either side of aligned edges at the PFD's pins, with
// the pump at code 01; the charge follows the skew at Icp, which a swapped edge or sign would
// break.
Pfd read_pfd(const Records& records, const Pump& pump)
{
    Pfd pfd{};
    if (!pump.have[1])
        throw Error("icp: no code 1, which the PFD deck runs at");
    pfd.reset = records.single("pfd_reset_s");
    const auto& skews = records.all("pfd_skew_charge", 2);
    if (skews.size() != 2 || !(std::fabs(skews[1][0] - skews[0][0]) > 20e-12))
        throw Error("pfd_skew_charge: need two cycles 20 ps apart or more");
    pfd.icp_mid = 0.5 * (pump.up[1] + pump.down[1]);
    pfd.slope = (skews[1][1] - skews[0][1]) / (skews[1][0] - skews[0][0]);
    if (!(pfd.slope > 0.7 * pfd.icp_mid && pfd.slope < 1.5 * pfd.icp_mid))
        throw Error("pfd_skew_charge: charge follows skew at " + text_of(pfd.slope / pfd.icp_mid, "%.3g") +
                    " times Icp, outside 0.7 to 1.5");
    pfd.charge = skews[0][1] - skews[0][0] * pfd.slope;
    pfd.win = records.single("win_threshold_s");
    pfd.mmd = records.single("mmd_delay_s");
    if (!(pfd.reset > 0) || !(pfd.win > 0) || !(pfd.mmd > 0))
        throw Error("PFD reset, window threshold and MMD delay must be positive");
    pfd.offset = pfd.charge / pfd.icp_mid;
    return pfd;
}

void write_pfd(const Pfd& pfd, std::ostream& out)
{
    out << "# PFD AND DIVIDER\n";
    out << "pfd_reset_s = " << text_of(pfd.reset) << "\n";
    out << "pfd_offset_s = " << text_of(pfd.offset) << "  # aligned-edge charge over Icp, positive adds charge\n";
    out << "win_threshold_s = " << text_of(pfd.win) << "\n";
    out << "mmd_delay_s = " << text_of(pfd.mmd) << "\n";
}

// mb y1 VCTRL F Y11 Y21 (in driven) and mb y2 VCTRL F Y12 Y22 (vctrl driven), each as real and
// imaginary parts, paired by vctrl and frequency
std::map<double, std::vector<TwoPort>> read_sweeps(const Records& records, std::size_t min_points)
{
    std::map<double, std::map<double, TwoPort>> driven;
    std::map<double, std::map<double, int>> halves;
    for (const char* key : {"y1", "y2"})
        for (const auto& row : records.all(key, 6)) {
            TwoPort& y = driven[row[0]][row[1]];
            int& have_half = halves[row[0]][row[1]];
            const int half = key[1] == '1' ? 1 : 2;
            if (have_half & half)
                throw Error(std::string(key) + ": " + text_of(row[0]) + " V, " +
                            text_of(row[1]) + " Hz twice");
            have_half |= half;
            y.freq = row[1];
            (half == 1 ? y.y11 : y.y12) = Complex(row[2], row[3]);
            (half == 1 ? y.y21 : y.y22) = Complex(row[4], row[5]);
        }
    std::map<double, std::vector<TwoPort>> sweeps;
    for (const auto& v : driven)
        for (const auto& point : v.second) {
            if (halves[v.first][point.first] != 3)
                throw Error("y: " + text_of(v.first) + " V, " + text_of(point.first) +
                            " Hz has only one of y1 and y2");
            sweeps[v.first].push_back(point.second);
        }
    if (sweeps.size() < min_points)
        throw Error("y: " + std::to_string(sweeps.size()) + " vctrl points, need " +
                    std::to_string(min_points));
    return sweeps;
}

}  // namespace

void write_params(const Records& records, const Bounds& bounds, std::ostream& out,
                  std::ostream& figures)
{
    auto figure = [&](const std::string& name, double value, const char* format = "%.5g") {
        figures << name << " = " << text_of(value, format) << "\n";
    };
    auto list = [](const std::vector<double>& values, const char* format = "%.7g") {
        std::string line;
        for (double x : values)
            line += (line.empty() ? "" : " ") + text_of(x, format);
        return line;
    };
    std::vector<std::string> misses;

    const Conditions conditions = read_conditions(records);

    // SMALL-SIGNAL TANK
    // mb cap BAND C L at the mid vctrl, every band from 0 once
    const double mid = 0.85;
    std::map<int, double> cap;
    for (const auto& row : records.all("cap", 3)) {
        const int band = static_cast<int>(row[0]);
        if (band != row[0] || band < 0 || band > 31 || cap.count(band))
            throw Error("cap: band " + text_of(row[0]) + " is not a new band from 0 to 31");
        if (!(row[1] > 0))
            throw Error("cap: band " + text_of(row[0]) + " has no capacitance");
        cap[band] = row[1];
    }
    const int bands = static_cast<int>(cap.size());
    if (cap.rbegin()->first != bands - 1)
        throw Error("cap: bands must run from 0 without a gap");

    // TRANSIENT POINTS
    // mb tran BAND VCTRL F
    std::vector<TankPoint> points;
    std::set<std::pair<int, double>> seen;
    for (const auto& row : records.all("tran", 3)) {
        const int band = static_cast<int>(row[0]);
        if (band != row[0] || !cap.count(band))
            throw Error("tran: band " + text_of(row[0]) + " has no cap record");
        if (!seen.insert({band, row[1]}).second)
            throw Error("tran: band " + std::to_string(band) + " at " + text_of(row[1]) + " V twice");
        points.push_back({band, row[1], cap[band], row[2]});
    }
    // Bands with a point at the mid vctrl fit the model; the others check it.
    std::map<int, int> per_band;
    std::set<int> fit_bands;
    for (const auto& p : points) {
        ++per_band[p.band];
        if (same(p.vctrl, mid))
            fit_bands.insert(p.band);
    }
    int curve = -1, most = 0;
    for (const auto& entry : per_band)
        if (entry.second > most) {
            curve = entry.first;
            most = entry.second;
        }
    std::vector<TankPoint> fitting, checking;
    for (const auto& p : points)
        (fit_bands.count(p.band) ? fitting : checking).push_back(p);
    if (checking.empty())
        throw Error("tran: no check band, one without a point at " + text_of(mid) + " V");
    const TankModel tank = fit_tank(fitting, mid);
    std::vector<double> grid;
    for (const auto& p : points)
        if (p.band == curve)
            grid.push_back(p.vctrl);
    std::sort(grid.begin(), grid.end());
    if (grid.size() < 3 || grid.front() > 0.4 + 1e-6 || grid.back() < 1.3 - 1e-6)
        throw Error("tran: the curve band must span 0.4 to 1.3 V in three points or more");

    double resid = 0, check = 0, kvco_err = 0;
    for (const auto& p : fitting) {
        const double e = tank.freq(p.cm, p.vctrl) - p.freq;
        if (std::fabs(e) > std::fabs(resid))
            resid = e;
    }
    for (const auto& p : checking) {
        const double e = tank.freq(p.cm, p.vctrl) - p.freq;
        if (std::fabs(e) > std::fabs(check))
            check = e;
    }
    // Gain of the check bands over every span of 0.4 V or more
    bool kvco_checked = false;
    for (const auto& p : checking)
        for (const auto& q : checking) {
            if (p.band != q.band || !(q.vctrl > p.vctrl + 0.4 - 1e-6))
                continue;
            const double measured = (q.freq - p.freq) / (q.vctrl - p.vctrl);
            const double fitted =
                (tank.freq(q.cm, q.vctrl) - tank.freq(p.cm, p.vctrl)) / (q.vctrl - p.vctrl);
            if (!(measured > 0))
                throw Error("tran: band " + std::to_string(p.band) + " does not tune up");
            const double e = 100 * (fitted / measured - 1);
            if (!kvco_checked || std::fabs(e) > std::fabs(kvco_err))
                kvco_err = e;
            kvco_checked = true;
        }
    if (!kvco_checked)
        throw Error("tran: no check band with two points 0.4 V apart for the gain");

    // TUNING TABLE
    std::vector<std::vector<double>> table;
    double f_low = 0, f_high = 0;
    for (int band = 0; band < bands; ++band) {
        std::vector<double> row;
        for (double v : grid) {
            row.push_back(tank.freq(cap[band], v));
            if (row.size() > 1 && !(row.back() > row[row.size() - 2]))
                throw Error("tuning table: band " + std::to_string(band) + " does not rise at " +
                            text_of(v) + " V");
        }
        f_low = band == 0 ? row.front() : std::min(f_low, row.front());
        f_high = band == 0 ? row.back() : std::max(f_high, row.back());
        table.push_back(row);
    }

    // PUMP
    const Pump pump = read_pump(records);
    for (int code = 0; code < 4; ++code)
        if (!pump.have[code])
            throw Error("icp: no code " + std::to_string(code));
    for (int code = 1; code < 4; ++code)
        if (!(pump.up[code] > pump.up[code - 1] && pump.down[code] > pump.down[code - 1]))
            throw Error("icp: currents must be positive and rise with the code");
    const std::vector<double>& up = pump.up;
    const std::vector<double>& down = pump.down;

    // PRESETS AND PFD
    const double vmid = records.single("vmid_v");
    const auto preset = records.single_row("preset_v", 2);
    const auto window = records.single_row("vc_window_v", 2);
    if (!(preset[0] < vmid && vmid < preset[1]) || !(window[0] < window[1]))
        throw Error("presets " + text_of(preset[0]) + ", " + text_of(vmid) + ", " +
                    text_of(preset[1]) + " V or window " + text_of(window[0]) + " to " +
                    text_of(window[1]) + " V out of order");
    const Pfd pfd = read_pfd(records, pump);
    const double reset = pfd.reset, slope = pfd.slope, charge = pfd.charge, win = pfd.win,
                 mmd = pfd.mmd, offset = pfd.offset, icp_mid = pfd.icp_mid;

    const double start = records.single("vco_start_s");

    // FILTER
    const auto sweeps = read_sweeps(records, 3);
    std::vector<double> filter_v;
    std::vector<Filter> filters;
    double filter_err = 0;
    for (const auto& sweep : sweeps) {
        const FilterFit result = fit_filter(sweep.second);
        filter_v.push_back(sweep.first);
        filters.push_back(result.filter);
        filter_err = std::max(filter_err, result.error_pct);
        figure("filter_fit_err_pct_" + volts_name(sweep.first), result.error_pct, "%.3g");
    }
    auto column = [&](double Filter::*member) {
        std::vector<double> values;
        for (const auto& f : filters)
            values.push_back(f.*member);
        return values;
    };

    // PARAMETER FILE
    write_conditions(conditions, out);
    out << "# OSCILLATOR\n";
    out << "# small-signal capacitance of every band at " << text_of(mid)
        << " V and the tuning curve of band " << curve << ", through " << fitting.size()
        << " transient points\n";
    out << "band_count = " << bands << "\n";
    out << "tune_vctrl_v = " << list(grid, "%.4g") << "\n";
    for (int band = 0; band < bands; ++band)
        out << "tune_band_" << band << "_hz = " << list(table[band], "%.9e") << "\n";
    out << "vco_start_s = " << text_of(start)
        << "  # bound on the in-phase start from enable to quadrature within 1 degree\n";
    out << "# PUMP\n";
    out << "icp_up_a = " << list(up) << "\n";
    out << "icp_dn_a = " << list(down) << "\n";
    out << "preset_v = " << text_of(vmid) << " " << text_of(preset[0]) << " " << text_of(preset[1])
        << "\n";
    out << "vc_window_v = " << list(window) << "\n";
    write_pfd(pfd, out);
    out << "# FILTER\n";
    out << "filter_vctrl_v = " << list(filter_v, "%.4g") << "\n";
    out << "filter_r1_ohm = " << list(column(&Filter::r1)) << "\n";
    out << "filter_c1_f = " << list(column(&Filter::c1)) << "\n";
    out << "filter_c2_f = " << list(column(&Filter::c2)) << "\n";
    out << "filter_r3_ohm = " << list(column(&Filter::r3)) << "\n";
    out << "filter_c3_f = " << list(column(&Filter::c3)) << "\n";
    write_noise(records, out, figures);

    // FIGURES
    figure("tank_l_nh", tank.l * 1e9);
    figure("tank_c0_pf", tank.a / tank.l * 1e12);
    figure("tank_bank_scale_per_pf", tank.k * 1e-12, "%.3g");
    figure("tank_fit_resid_mhz", resid / 1e6, "%.3g");
    figure("tank_check_err_mhz", check / 1e6, "%.3g");
    figure("tank_kvco_err_pct", kvco_err, "%.3g");
    figure("table_f_low_ghz", f_low / 1e9);
    figure("table_f_high_ghz", f_high / 1e9);
    figure("icp_up_ua_c1", up[1] * 1e6);
    figure("icp_dn_ua_c1", down[1] * 1e6);
    figure("vmid_v", vmid);
    figure("preset_low_v", preset[0]);
    figure("preset_high_v", preset[1]);
    figure("vc_window_low_v", window[0]);
    figure("vc_window_high_v", window[1]);
    figure("pfd_reset_ps", reset * 1e12);
    figure("pfd_charge_fc", charge * 1e15, "%.3g");
    figure("pfd_slope_icp", slope / icp_mid, "%.3g");
    figure("pfd_offset_ps", offset * 1e12, "%.3g");
    figure("win_threshold_ns", win * 1e9);
    figure("mmd_delay_ps", mmd * 1e12);
    for (std::size_t i = 0; i < filters.size(); ++i)
        figure("c1_pf_" + volts_name(filter_v[i]), filters[i].c1 * 1e12);
    figure("filter_fit_err_pct", filter_err, "%.3g");
    if (records.has("bias_start_s"))
        figure("bias_start_ns", records.single("bias_start_s") * 1e9);

    // BOUNDS
    if (std::fabs(check) > bounds.tank_check_mhz * 1e6)
        misses.push_back("tank check " + text_of(check / 1e6, "%.3g") + " MHz, bound " +
                         text_of(bounds.tank_check_mhz));
    if (std::fabs(kvco_err) > bounds.tank_kvco_pct)
        misses.push_back("tank gain " + text_of(kvco_err, "%.3g") + "%, bound " +
                         text_of(bounds.tank_kvco_pct));
    if (filter_err > bounds.filter_pct)
        misses.push_back("filter fit " + text_of(filter_err, "%.3g") + "%, bound " +
                         text_of(bounds.filter_pct));
    if (!misses.empty()) {
        std::string message;
        for (const auto& m : misses)
            message += (message.empty() ? "" : "; ") + m;
        throw Error(message);
    }
}

void write_step_params(const Records& records, const Bounds& bounds, std::ostream& out,
                       std::ostream& figures)
{
    const Conditions conditions = read_conditions(records);

    // TUNING
    // mb tune_band B, then mb tune VCTRL F along that band, rising in both
    const double band = records.single("tune_band");
    if (band != std::round(band) || band < 0 || band > 15)
        throw Error("tune_band: " + text_of(band) + " is not a band from 0 to 15");
    std::vector<std::vector<double>> tune = records.all("tune", 2);
    std::sort(tune.begin(), tune.end());
    if (tune.size() < 2)
        throw Error("tune: " + std::to_string(tune.size()) + " points, need 2");
    for (std::size_t i = 1; i < tune.size(); ++i)
        if (!(tune[i][0] > tune[i - 1][0]) || !(tune[i][1] > tune[i - 1][1]))
            throw Error("tune: f must rise with vctrl, and each vctrl come once (" + text_of(tune[i][0]) + " V)");
    if (!(tune.front()[1] > 0))
        throw Error("tune: frequencies must be positive");

    // GAIN OVER THE STEP
    // With the step deck's windows, the band's curve is their two points; the fit's rows then
    // give the gain that they read over the same span, as a figure.
    std::vector<std::vector<double>> curve = tune;
    double rows_gain = 0, step_gain = 0;
    if (records.has("kvco_step")) {
        const StepGain gain = read_step_gain(records);
        if (!(gain.v_lo >= tune.front()[0] && gain.v_hi <= tune.back()[0]))
            throw Error("kvco_step: " + text_of(gain.v_lo) + " to " + text_of(gain.v_hi) +
                        " V is outside the tune rows");
        auto row_f = [&](double v) {
            std::size_t i = 1;
            while (i + 1 < tune.size() && tune[i][0] < v)
                ++i;
            const auto& a = tune[i - 1];
            const auto& b = tune[i];
            return a[1] + (b[1] - a[1]) * (v - a[0]) / (b[0] - a[0]);
        };
        rows_gain = (row_f(gain.v_hi) - row_f(gain.v_lo)) / (gain.v_hi - gain.v_lo);
        step_gain = (gain.f_hi - gain.f_lo) / (gain.v_hi - gain.v_lo);
        curve = {{gain.v_lo, gain.f_lo}, {gain.v_hi, gain.f_hi}};
    }

    // PUMP AND PFD
    const Pump pump = read_pump(records);
    for (int code : {0, 2, 3})
        if (pump.have[code])
            throw Error("icp: a step file holds code 1 alone, which the PFD deck runs at");
    const Pfd pfd = read_pfd(records, pump);

    // FILTER
    const auto sweeps = read_sweeps(records, 1);
    std::vector<double> filter_v;
    std::vector<Filter> filters;
    double filter_err = 0;
    for (const auto& sweep : sweeps) {
        const FilterFit result = fit_filter(sweep.second);
        filter_v.push_back(sweep.first);
        filters.push_back(result.filter);
        filter_err = std::max(filter_err, result.error_pct);
    }
    auto list = [&](double Filter::*member) {
        std::string line;
        for (const auto& f : filters)
            line += (line.empty() ? "" : " ") + text_of(f.*member);
        return line;
    };

    // STEP FILE
    out << "scope = step\n";
    write_conditions(conditions, out);
    out << "# OSCILLATOR\n";
    std::string v_line, f_line;
    for (const auto& row : curve) {
        v_line += (v_line.empty() ? "" : " ") + text_of(row[0], step_gain > 0 ? "%.6f" : "%.4f");
        f_line += (f_line.empty() ? "" : " ") + text_of(row[1], "%.9e");
    }
    out << "tune_vctrl_v = " << v_line << "\n";
    out << "tune_band_" << static_cast<int>(band) << "_hz = " << f_line << "\n";
    out << "# PUMP\n";
    out << "icp_code = 1\n";
    out << "icp_up_a = " << text_of(pump.up[1]) << "\n";
    out << "icp_dn_a = " << text_of(pump.down[1]) << "\n";
    write_pfd(pfd, out);
    out << "# FILTER\n";
    std::string fv;
    for (double v : filter_v)
        fv += (fv.empty() ? "" : " ") + text_of(v, "%.4g");
    out << "filter_vctrl_v = " << fv << "\n";
    out << "filter_r1_ohm = " << list(&Filter::r1) << "\n";
    out << "filter_c1_f = " << list(&Filter::c1) << "\n";
    out << "filter_c2_f = " << list(&Filter::c2) << "\n";
    out << "filter_r3_ohm = " << list(&Filter::r3) << "\n";
    out << "filter_c3_f = " << list(&Filter::c3) << "\n";

    // FIGURES
    figures << "icp_up_ua_c1 = " << text_of(pump.up[1] * 1e6, "%.5g") << "\n";
    figures << "icp_dn_ua_c1 = " << text_of(pump.down[1] * 1e6, "%.5g") << "\n";
    figures << "pfd_reset_ps = " << text_of(pfd.reset * 1e12, "%.5g") << "\n";
    figures << "pfd_offset_ps = " << text_of(pfd.offset * 1e12, "%.3g") << "\n";
    figures << "mmd_delay_ps = " << text_of(pfd.mmd * 1e12, "%.5g") << "\n";
    figures << "filter_fit_err_pct = " << text_of(filter_err, "%.3g") << "\n";
    if (step_gain > 0) {
        figures << "kvco_rows_mhz_v = " << text_of(rows_gain / 1e6, "%.5g") << "\n";
        figures << "kvco_step_mhz_v = " << text_of(step_gain / 1e6, "%.5g") << "\n";
    }
    if (filter_err > bounds.filter_pct)
        throw Error("filter fit " + text_of(filter_err, "%.3g") + "%, bound " + text_of(bounds.filter_pct));
}

}  // namespace fit
