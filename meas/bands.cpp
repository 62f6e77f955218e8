#include "bands.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace meas {

std::vector<Band> bands_from_table(const Table& table, const std::string& source)
{
    if (table.size() != band_count || table.front().size() != 4)
        throw Error(source + ": need " + std::to_string(band_count) +
                    " lines 'band f_lo_hz f_hi_hz f_mid_hz'");

    std::vector<Band> bands;
    for (const auto& row : table) {
        const double index = row[0];
        if (index != std::round(index) || index < 0 || index >= band_count)
            throw Error(source + ": no band " + number_text(index));
        bands.push_back({static_cast<int>(index), row[1], row[2], row[3]});
    }

    std::sort(bands.begin(), bands.end(),
              [](const Band& a, const Band& b) { return a.index < b.index; });
    for (int b = 0; b < band_count; ++b)
        if (bands[b].index != b)
            throw Error(source + ": band " + std::to_string(b) + " missing or repeated");
    return bands;
}

// Bands in index order. A higher band has more MIM, so a lower frequency.
BandFigures band_figures(const std::vector<Band>& bands)
{
    if (bands.size() < 2)
        throw Error("need at least 2 bands");
    for (const auto& band : bands)
        if (!(band.f_lo < band.f_hi))
            throw Error("band " + std::to_string(band.index) + ": f_hi is not above f_lo");

    BandFigures worst{};
    worst.f_low_ghz = std::numeric_limits<double>::infinity();
    worst.f_high_ghz = -worst.f_low_ghz;
    worst.overlap = worst.f_low_ghz;
    worst.step_max_mhz = 0;
    worst.margin_mhz = worst.f_low_ghz;

    // extremes, least overlap, greatest step
    for (std::size_t b = 0; b < bands.size(); ++b) {
        worst.f_low_ghz = std::min(worst.f_low_ghz, bands[b].f_lo / 1e9);
        worst.f_high_ghz = std::max(worst.f_high_ghz, bands[b].f_hi / 1e9);
        if (b + 1 == bands.size())
            break;

        const Band& upper = bands[b];
        const Band& lower = bands[b + 1];
        const double step = upper.f_mid - lower.f_mid;
        if (step <= 0)
            throw Error("band " + std::to_string(lower.index) + " is not below band " +
                        std::to_string(upper.index));
        const double overlap = std::min(upper.f_hi, lower.f_hi) - std::max(upper.f_lo, lower.f_lo);
        const double narrower = std::min(upper.f_hi - upper.f_lo, lower.f_hi - lower.f_lo);
        worst.overlap = std::min(worst.overlap, overlap / narrower);
        worst.step_max_mhz = std::max(worst.step_max_mhz, step / 1e6);
    }

    // Every band must reach the greatest step's half, one count and half the spread beyond f_mid.
    const double required = worst.step_max_mhz * 1e6 / 2 + count_hz + spread_half_hz;
    for (const auto& band : bands) {
        const double reach = std::min(band.f_hi - band.f_mid, band.f_mid - band.f_lo);
        worst.margin_mhz = std::min(worst.margin_mhz, (reach - required) / 1e6);
    }
    return worst;
}

}  // namespace meas
