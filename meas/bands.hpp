#pragma once

#include <string>
#include <vector>

#include "table.hpp"

namespace meas {

struct Band {
    int index;
    double f_lo;   // vctrl 0.4 V, Hz
    double f_hi;   // vctrl 1.3 V, Hz
    double f_mid;  // vctrl at vmid, Hz
};

struct BandFigures {
    double f_low_ghz;
    double f_high_ghz;
    double overlap;
    double step_max_mhz;
    double margin_mhz;
};

constexpr int band_count = 16;
constexpr double count_hz = 15.625e6;        // one count at W = 160
constexpr double spread_half_hz = 6.25e6;    // half of the 0.5% spread

std::vector<Band> bands_from_table(const Table& table, const std::string& source);
BandFigures band_figures(const std::vector<Band>& bands);

}  // namespace meas
