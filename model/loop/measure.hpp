// Figures from the loop model's runs: sine fits, the -3 dB point, settling, worst cases.
#pragma once

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "../measure/waveform.hpp"

namespace chequad {

struct SineFit {
    double amplitude;
    double phase_rad;  // value = offset + amplitude sin(w t + phase)
};

// Least squares of offset + drift t + a sin(w t) + b cos(w t); the samples should span whole
// periods. The drift term takes up what is left of a slow settling.
inline SineFit fit_sine(const std::vector<double>& time, const std::vector<double>& value, double frequency_hz) {
    if (time.size() != value.size()) throw std::runtime_error("sine fit: times and values differ in length");
    if (time.size() < 8) throw std::runtime_error("sine fit: fewer than eight samples");
    const double w = 2 * M_PI * frequency_hz;
    const double origin = time.front(), span = time.back() - time.front();
    if (!(span > 0)) throw std::runtime_error("sine fit: the samples span no time");
    // normal equations of (1, t, sin, cos), t scaled to the span
    constexpr int n = 4;
    double m[n][n + 1] = {};
    for (size_t i = 0; i < time.size(); ++i) {
        const double basis[n] = {1, (time[i] - origin) / span, std::sin(w * time[i]), std::cos(w * time[i])};
        for (int r = 0; r < n; ++r) {
            for (int c = 0; c < n; ++c) m[r][c] += basis[r] * basis[c];
            m[r][n] += basis[r] * value[i];
        }
    }
    for (int pivot = 0; pivot < n; ++pivot) {
        int best = pivot;
        for (int r = pivot + 1; r < n; ++r)
            if (std::fabs(m[r][pivot]) > std::fabs(m[best][pivot])) best = r;
        for (int c = 0; c <= n; ++c) std::swap(m[pivot][c], m[best][c]);
        if (std::fabs(m[pivot][pivot]) < 1e-12 * double(time.size()))
            throw std::runtime_error("sine fit: samples do not determine the sine");
        for (int r = 0; r < n; ++r) {
            if (r == pivot) continue;
            const double factor = m[r][pivot] / m[pivot][pivot];
            for (int c = 0; c <= n; ++c) m[r][c] -= factor * m[pivot][c];
        }
    }
    const double a = m[2][n] / m[2][2], b = m[3][n] / m[3][3];
    return {std::hypot(a, b), std::atan2(b, a)};
}

// Closed-loop gain in dB against modulation frequency: the -3 dB bandwidth is the first
// fall through -3 dB, interpolated in log frequency. A response that never falls is an error.
inline double minus_3db_hz(const std::vector<double>& frequency_hz, const std::vector<double>& gain_db) {
    if (frequency_hz.size() != gain_db.size() || frequency_hz.size() < 2)
        throw std::runtime_error("-3 dB point: fewer than two points");
    if (!(gain_db.front() > -3)) throw std::runtime_error("-3 dB point: the response starts below -3 dB");
    for (size_t i = 1; i < frequency_hz.size(); ++i) {
        if (!(frequency_hz[i] > frequency_hz[i - 1])) throw std::runtime_error("-3 dB point: frequencies do not rise");
        if (gain_db[i] <= -3) {
            const double fraction = (gain_db[i - 1] + 3) / (gain_db[i - 1] - gain_db[i]);
            return std::exp(std::log(frequency_hz[i - 1]) +
                            fraction * (std::log(frequency_hz[i]) - std::log(frequency_hz[i - 1])));
        }
    }
    throw std::runtime_error("-3 dB point: the response never falls to -3 dB");
}

inline double peaking_db(const std::vector<double>& gain_db) {
    if (gain_db.empty()) throw std::runtime_error("peaking: no points");
    return std::max(0.0, *std::max_element(gain_db.begin(), gain_db.end()));
}

// Time from `start` until |error| stays within `limit`: the sample after the last one outside.
// Samples are (time, error) in time order; a run that ends outside, or has none after start, fails.
inline double settling_time(const std::vector<double>& time, const std::vector<double>& error, double start,
                            double limit) {
    if (time.size() != error.size()) throw std::runtime_error("settling: times and errors differ in length");
    double settled = std::numeric_limits<double>::quiet_NaN();
    bool outside_last = true;
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] < start) continue;
        if (std::fabs(error[i]) > limit) {
            outside_last = true;
        } else if (outside_last) {
            settled = time[i];
            outside_last = false;
        }
    }
    if (outside_last || std::isnan(settled)) throw std::runtime_error("settling: the error never stays within the limit");
    return settled - start;
}

// Worst (largest) of the cases, with the name of the case that gave it
struct Worst {
    double value = -std::numeric_limits<double>::infinity();
    std::string name;
    void add(double candidate, const std::string& case_name) {
        if (std::isnan(candidate)) throw std::runtime_error("case " + case_name + " gave no figure");
        if (candidate > value) value = candidate, name = case_name;
    }
};

// Largest relative frequency error over windows of `cycles` rising edges
inline double window_drift(const std::vector<double>& edges, size_t cycles, double reference_hz) {
    if (cycles == 0 || edges.size() < cycles + 1) throw std::runtime_error("drift: fewer edges than one window");
    double worst = 0;
    for (size_t i = 0; i + cycles < edges.size(); i += cycles) {
        const double frequency = double(cycles) / (edges[i + cycles] - edges[i]);
        worst = std::max(worst, std::fabs(frequency / reference_hz - 1));
    }
    return worst;
}

// Delay from the reference's missing rising edge (one period after its last) to HOLD's rise,
// both at half the supply, from time, v(ref) and v(hold) columns.
inline double hold_delay_s(const std::vector<double>& time, const std::vector<double>& ref,
                           const std::vector<double>& hold, double supply, double period) {
    const auto ref_rises = crossings(time, ref, 0.5 * supply, true);
    if (ref_rises.empty()) throw std::runtime_error("hold delay: the reference never rises");
    const double missing = ref_rises.back() + period;
    for (double t : crossings(time, hold, 0.5 * supply, true))
        if (t > ref_rises.back()) return t - missing;
    throw std::runtime_error("hold delay: HOLD never rises after the reference stops");
}

// Drift over windows that lie inside runs of edges without a gap of more than two periods
inline double window_drift_runs(const std::vector<double>& edges, size_t cycles, double reference_hz) {
    double worst = 0;
    bool any = false;
    size_t begin = 0;
    for (size_t i = 1; i <= edges.size(); ++i) {
        if (i == edges.size() || edges[i] - edges[i - 1] > 2 / reference_hz) {
            if (i - begin > cycles) {
                worst = std::max(worst, window_drift({edges.begin() + begin, edges.begin() + i}, cycles, reference_hz));
                any = true;
            }
            begin = i;
        }
    }
    if (!any) throw std::runtime_error("drift: no run of edges as long as one window");
    return worst;
}

}  // namespace chequad
