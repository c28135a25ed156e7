// Closed-loop figures: preset band and control voltage, start phase, and lock from the detector's edges.
#pragma once

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "waveform.hpp"

namespace chequad {

// PRESET FROM THE RING'S TABLE

struct BandRow {
    int band;
    double f_low_hz;   // control at 0.45 V
    double f_mid_hz;   // control at 0.85 V
    double f_high_hz;  // control at 1.25 V
};

struct Preset {
    int band;
    double vctrl;
};

inline constexpr double kControlLow = 0.45;
inline constexpr double kControlMid = 0.85;
inline constexpr double kControlHigh = 1.25;

inline std::vector<BandRow> band_rows(const Table& table) {
    const auto& band = table.column("band");
    const auto& low = table.column("f_low_hz");
    const auto& mid = table.column("f_mid_hz");
    const auto& high = table.column("f_high_hz");
    std::vector<BandRow> rows;
    for (size_t i = 0; i < table.rows(); ++i) rows.push_back({int(std::lround(band[i])), low[i], mid[i], high[i]});
    return rows;
}

// The band search ends on the band whose mid-control frequency lies nearest the reference; the
// control voltage is then where that band's piecewise-linear tuning curve gives the reference.
inline Preset choose_preset(const std::vector<BandRow>& rows, double fref_hz) {
    if (rows.empty()) throw std::runtime_error("empty ring table");
    const BandRow* best = nullptr;
    for (const auto& row : rows) {
        if (!(row.f_low_hz > 0 && row.f_mid_hz > row.f_low_hz && row.f_high_hz > row.f_mid_hz))
            throw std::runtime_error("band " + std::to_string(row.band) + " does not rise with control");
        if (!best || std::fabs(row.f_mid_hz - fref_hz) < std::fabs(best->f_mid_hz - fref_hz)) best = &row;
    }
    double vctrl;
    if (fref_hz <= best->f_mid_hz)
        vctrl = kControlLow + (kControlMid - kControlLow) * (fref_hz - best->f_low_hz) / (best->f_mid_hz - best->f_low_hz);
    else
        vctrl = kControlMid + (kControlHigh - kControlMid) * (fref_hz - best->f_mid_hz) / (best->f_high_hz - best->f_mid_hz);
    return {best->band, std::clamp(vctrl, kControlLow, kControlHigh)};
}

// PHASE ERROR AT THE DETECTOR

struct PhaseSample {
    double time;   // reference edge
    double error;  // feedback edge minus reference edge; positive when feedback lags
};

inline std::vector<PhaseSample> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                             double period) {
    std::vector<PhaseSample> samples;
    size_t j = 0;
    for (double t : ref_edges) {
        while (j + 1 < fb_edges.size() && fb_edges[j + 1] <= t) ++j;
        double best = std::numeric_limits<double>::infinity();
        for (size_t k = (j > 0 ? j - 1 : 0); k < std::min(fb_edges.size(), j + 3); ++k)
            if (std::fabs(fb_edges[k] - t) < std::fabs(best)) best = fb_edges[k] - t;
        if (std::fabs(best) <= 0.5 * period) samples.push_back({t, best});
    }
    return samples;
}

// Delay of the source's first edge that puts the reference a quarter period ahead of the
// feedback edge seen after `after` in a free-running run with the reference at zero delay.
inline double quarter_period_delay(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                   double period, double after) {
    const auto ref = std::find_if(ref_edges.begin(), ref_edges.end(), [&](double t) { return t > after; });
    const auto fb = std::find_if(fb_edges.begin(), fb_edges.end(), [&](double t) { return t > after; });
    if (ref == ref_edges.end() || fb == fb_edges.end()) throw std::runtime_error("no edges after the start");
    double delay = std::fmod(*fb - 0.25 * period - *ref, period);
    if (delay < 0) delay += period;
    return delay;
}

struct LockFigures {
    double hold_pp_ps;
    double static_err_ps;
    double lock_ns;
    double start_err_ps;
};

// Judged over the last `window` reference cycles; lock is the first edge after `start` from which
// every error stays within 10 ps of that window's mean.
inline LockFigures lock_figures(const std::vector<PhaseSample>& samples, double start, size_t window) {
    std::vector<PhaseSample> run;
    for (const auto& s : samples)
        if (s.time >= start) run.push_back(s);
    if (run.size() < window + 1) throw std::runtime_error("fewer reference cycles than the judged window");
    double lo = std::numeric_limits<double>::infinity(), hi = -lo, sum = 0;
    for (size_t i = run.size() - window; i < run.size(); ++i) {
        lo = std::min(lo, run[i].error);
        hi = std::max(hi, run[i].error);
        sum += run[i].error;
    }
    const double mean = sum / double(window);
    size_t settled = run.size();
    while (settled > 0 && std::fabs(run[settled - 1].error - mean) <= 10e-12) --settled;
    const double lock_time = settled < run.size() ? run[settled].time - start : std::numeric_limits<double>::infinity();
    return {(hi - lo) * 1e12, std::fabs(mean) * 1e12, lock_time * 1e9, run.front().error * 1e12};
}

inline double mean_power_mw(const std::vector<double>& time, const std::vector<double>& current, double vdd,
                            double from, double to) {
    if (!(to > from)) throw std::runtime_error("empty power window");
    return integral(time, current, from, to) / (to - from) * vdd * 1e3;
}

}  // namespace chequad
