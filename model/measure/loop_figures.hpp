// Closed-loop figures: the preset's retune, start phase, and lock from the detector's edges.
#pragma once

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "waveform.hpp"

namespace chequad {

// RETUNE FROM THE FREE RUN
// The preset deck holds VCTRL through a stiff source; in the loop the filter holds it, and the
// ring's start moves it by a few mV. The free run, with the pump frozen, gives the loop's own
// frequency at the preset, and one step along the band's gain puts the preset on the reference.

inline double mean_frequency_hz(const std::vector<double>& edges, double after) {
    std::vector<double> late;
    for (double t : edges)
        if (t > after) late.push_back(t);
    if (late.size() < 3) throw std::runtime_error("fewer than two feedback periods after the start");
    return double(late.size() - 1) / (late.back() - late.front());
}

inline double retuned_control(double gain_hz_per_v, double vctrl, double f_measured_hz, double fref_hz) {
    if (!(gain_hz_per_v > 0)) throw std::runtime_error("the band's gain is not positive");
    const double step = (fref_hz - f_measured_hz) / gain_hz_per_v;
    if (std::fabs(step) > 0.05) throw std::runtime_error("the free run is more than 50 mV of control off the preset");
    return vctrl + step;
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
