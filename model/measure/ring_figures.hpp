// Band-plan figures of the ring: range, overlap, order, span, step and gain of every band.
#pragma once

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "ring_table.hpp"
#include "waveform.hpp"

namespace chequad {

constexpr double control_low = 0.45;   // V
constexpr double control_mid = 0.85;   // V
constexpr double control_high = 1.25;  // V
constexpr double table_low = 0.25;     // V, the ring table's required span
constexpr double table_high = 1.45;    // V
constexpr double window_low = 500e6;   // Hz, the output range every corner must cover
constexpr double window_high = 800e6;  // Hz
constexpr double typical_output = 625e6;
constexpr int band_count = 64;

// Frequencies in Hz of each band at VCTRL low, middle and high; index is the band code.
struct Bands {
    std::vector<double> low;
    std::vector<double> mid;
    std::vector<double> high;

    size_t size() const { return mid.size(); }
};

struct WireRun {
    int band = 0;
    double loaded = 0;  // Hz
    double bare = 0;    // Hz
};

inline bool reaches_window(const Bands& bands, size_t b) {
    return bands.high[b] >= window_low && bands.low[b] <= window_high;
}

inline void check_bands(const Bands& bands) {
    if (bands.size() < 2) throw std::runtime_error("fewer than two bands");
    if (bands.low.size() != bands.size() || bands.high.size() != bands.size())
        throw std::runtime_error("band columns differ in length");
    for (size_t b = 0; b < bands.size(); ++b)
        for (double f : {bands.low[b], bands.mid[b], bands.high[b]})
            if (!(f > 0) || !std::isfinite(f))
                throw std::runtime_error("band " + std::to_string(b) + " has no measured frequency");
}

inline double lowest_mhz(const Bands& bands) {
    return *std::min_element(bands.low.begin(), bands.low.end()) / 1e6;
}

inline double highest_mhz(const Bands& bands) {
    return *std::max_element(bands.high.begin(), bands.high.end()) / 1e6;
}

// Overlap of adjacent bands as a share of the smaller span; a gap gives a negative share.
// A pair counts when either band reaches into the window.
inline double overlap_min_pct(const Bands& bands) {
    double worst = std::numeric_limits<double>::infinity();
    for (size_t b = 0; b + 1 < bands.size(); ++b) {
        if (!reaches_window(bands, b) && !reaches_window(bands, b + 1)) continue;
        const double overlap = std::min(bands.high[b], bands.high[b + 1]) - std::max(bands.low[b], bands.low[b + 1]);
        const double span = std::min(bands.high[b] - bands.low[b], bands.high[b + 1] - bands.low[b + 1]);
        if (span <= 0) throw std::runtime_error("band " + std::to_string(b) + " does not tune upwards");
        worst = std::min(worst, 100 * overlap / span);
    }
    if (!std::isfinite(worst)) throw std::runtime_error("no band reaches 500 to 800 MHz");
    return worst;
}

// Adjacent codes whose mid-control frequency does not rise
inline int band_reversals(const Bands& bands) {
    int count = 0;
    for (size_t b = 0; b + 1 < bands.size(); ++b)
        if (!(bands.mid[b + 1] > bands.mid[b])) ++count;
    return count;
}

// Tuning span of each band in the window as a share of its mid frequency
inline double span_min_pct(const Bands& bands) {
    double worst = std::numeric_limits<double>::infinity();
    for (size_t b = 0; b < bands.size(); ++b)
        if (reaches_window(bands, b)) worst = std::min(worst, 100 * (bands.high[b] - bands.low[b]) / bands.mid[b]);
    if (!std::isfinite(worst)) throw std::runtime_error("no band reaches 500 to 800 MHz");
    return worst;
}

// Largest rise of the mid frequency from one code to the next, pairs as for the overlap
inline double top_step_max_pct(const Bands& bands) {
    double worst = -std::numeric_limits<double>::infinity();
    for (size_t b = 0; b + 1 < bands.size(); ++b) {
        if (!reaches_window(bands, b) && !reaches_window(bands, b + 1)) continue;
        worst = std::max(worst, 100 * (bands.mid[b + 1] - bands.mid[b]) / bands.mid[b]);
    }
    if (!std::isfinite(worst)) throw std::runtime_error("no band reaches 500 to 800 MHz");
    return worst;
}

// Mean gain of one band over the control range, MHz/V
inline double kvco_mhz_per_v(const Bands& bands, size_t b) {
    return (bands.high[b] - bands.low[b]) / (control_high - control_low) / 1e6;
}

inline double kvco_min_mhz_per_v(const Bands& bands) {
    double worst = std::numeric_limits<double>::infinity();
    for (size_t b = 0; b < bands.size(); ++b)
        if (reaches_window(bands, b)) worst = std::min(worst, kvco_mhz_per_v(bands, b));
    if (!std::isfinite(worst)) throw std::runtime_error("no band reaches 500 to 800 MHz");
    return worst;
}

inline double kvco_max_mhz_per_v(const Bands& bands) {
    double worst = -std::numeric_limits<double>::infinity();
    for (size_t b = 0; b < bands.size(); ++b)
        if (reaches_window(bands, b)) worst = std::max(worst, kvco_mhz_per_v(bands, b));
    if (!std::isfinite(worst)) throw std::runtime_error("no band reaches 500 to 800 MHz");
    return worst;
}

// The band whose mid frequency lies nearest 625 MHz
inline size_t band_for_typical(const Bands& bands) {
    size_t best = 0;
    for (size_t b = 1; b < bands.size(); ++b)
        if (std::fabs(bands.mid[b] - typical_output) < std::fabs(bands.mid[best] - typical_output)) best = b;
    return best;
}

inline double wire_ratio(const WireRun& run) {
    if (!(run.loaded > 0) || !(run.bare > 0) || !std::isfinite(run.loaded) || !std::isfinite(run.bare))
        throw std::runtime_error("wire run has no measured frequency");
    return run.loaded / run.bare;
}

// READING THE BENCH'S FILES

inline void require_columns(const Table& table, const std::vector<std::string>& names, const std::string& origin) {
    if (table.names != names) {
        std::string expected;
        for (const auto& name : names) expected += " " + name;
        throw std::runtime_error(origin + ": header is not" + expected);
    }
}

// The band plan at the low end, middle and high end of the control range
inline Bands bands_at_control(const RingTable& ring) {
    if (ring.bands() != static_cast<size_t>(band_count))
        throw std::runtime_error("ring table has " + std::to_string(ring.bands()) + " bands, not 64");
    if (!(ring.vctrl_v.front() <= table_low && ring.vctrl_v.back() >= table_high))
        throw std::runtime_error("ring table does not span 0.25 to 1.45 V");
    Bands bands;
    for (size_t b = 0; b < ring.bands(); ++b) {
        bands.low.push_back(ring.frequency_hz(int(b), control_low));
        bands.mid.push_back(ring.frequency_hz(int(b), control_mid));
        bands.high.push_back(ring.frequency_hz(int(b), control_high));
    }
    check_bands(bands);
    return bands;
}

// PRESET MARGIN
// The band search holds VCTRL at VPRESET, so the end bands are judged there.
inline double top_at_preset_mhz(const RingTable& ring, double vpreset) {
    return ring.frequency_hz(int(ring.bands()) - 1, vpreset) / 1e6;
}

inline double bottom_at_preset_mhz(const RingTable& ring, double vpreset) {
    return ring.frequency_hz(0, vpreset) / 1e6;
}

// One number under one named column, in a file of one row
inline double single_value(const Table& table, const std::string& name, const std::string& origin) {
    require_columns(table, {name}, origin);
    if (table.rows() != 1) throw std::runtime_error(origin + ": expected one row");
    return table.column(name)[0];
}

inline double preset_from_table(const Table& table, const std::string& origin) {
    const double vpreset = single_value(table, "vpreset_v", origin);
    if (!(vpreset > 0 && vpreset < 2)) throw std::runtime_error(origin + ": no preset voltage");
    return vpreset;
}

inline WireRun wire_from_table(const Table& table, const std::string& origin) {
    require_columns(table, {"band", "f_loaded_hz", "f_bare_hz"}, origin);
    if (table.rows() != 1) throw std::runtime_error(origin + ": expected one row");
    const double code = table.column("band")[0];
    if (code < 0 || code >= band_count || code != std::floor(code))
        throw std::runtime_error(origin + ": no such band");
    return {static_cast<int>(code), table.column("f_loaded_hz")[0], table.column("f_bare_hz")[0]};
}

}  // namespace chequad
