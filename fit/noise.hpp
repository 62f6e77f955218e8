#pragma once

#include <ostream>
#include <vector>

#include "fit.hpp"

namespace fit {

// IMPULSE SENSITIVITY
// Charge kicks across the tank, first centre at first_s and every spacing_s after it. They
// alternate in sign from a positive first, so the dc part of the sensitivity makes a zigzag
// rather than a ramp that a frequency offset could take up.
struct KickTrain {
    double first_s = 0;
    double spacing_s = 0;
    int count = 0;
    double charge_c = 0;
    double half_width_s = 0;  // from a pulse's start to its centre, and a margin
};

struct Kick {
    double phase;  // rad from the rising crossing before the kick, 0 to 2 pi
    double shift;  // settled phase step, rad, positive when the crossings come earlier
    double charge;
};

// s(phase) = mean + sum of cosine[n] cos((n + 1) phase) + sine[n] sin((n + 1) phase), in rad/C
struct Isf {
    std::vector<Kick> kicks;
    double mean = 0;
    std::vector<double> cosine, sine;
    double decay = 0;        // of the settling tail, a cycle
    double residual_s = 0;   // rms of the crossing fit
    double period_s = 0;

    double at(double phase) const;
    double rms() const;
};

// Crossings are the rising zero crossings of the differential tank voltage over the whole kicked
// run. Each kick's step and settling tail, and a smooth drift of the unkicked oscillator, are
// fitted together; the crossings within skip cycles of a kick are left out.
Isf fit_isf(const std::vector<double>& crossings, const KickTrain& train, int harmonics = 4,
            int skip = 2);

// FROZEN POINTS
// Differential noise current into the held tank nodes at one phase of the cycle: white at the
// oscillation frequency, and the flicker part at low_hz (low less mid, both with the coil
// silent), in A^2/Hz.
struct FrozenPoint {
    double phase;
    double white_a2;
    double flicker_a2;
};

struct VcoNoise {
    double dbc_hz = 0;             // at offset_hz, 1/f^2 region
    double flicker_corner_hz = 0;  // 1/f^3 corner
    double white_rms = 0;          // rms of s sqrt(white) over the points, rad/s per sqrt(Hz)
    double flicker_mean = 0;       // mean of s sqrt(flicker), at low_hz
};

// Every core adds its own noise through its own tank with the same sensitivity.
VcoNoise vco_noise(const Isf& isf, const std::vector<FrozenPoint>& points, double low_hz,
                   double offset_hz, int cores);

// PUMP
// The pump passes its noise to out only while on, for window_s a cycle. white_a2 is the density
// that gives the same charge noise in that window, 2 T integral of S(f) sinc^2(f T) df, with the
// spectrum held at its end points beyond them. The flicker corner is where S_white fc / f
// reaches the lowest frequency's excess over white_a2.
struct PumpNoise {
    double white_a2 = 0;
    double flicker_corner_hz = 0;
};

PumpNoise pump_noise(const std::vector<std::pair<double, double>>& spectrum, double window_s);

// PARAMETER FILE
// The noise group and its figures, when the records hold the noise decks; nothing without them.
void write_noise(const Records& records, std::ostream& params, std::ostream& figures);

}  // namespace fit
