// Detector and pump figures from the pfdcp and pfdperiod benches: charge per cycle against phase, and HOLD.
#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace chequad {

// One phase sweep: phase error (FB rise minus REF rise), pump charge per cycle into VCTRL,
// and the highest HOLD voltage seen in the run.
struct PhaseSweep {
    std::vector<double> phase_ps;
    std::vector<double> charge_fc;
    std::vector<double> hold_v;
    size_t size() const { return phase_ps.size(); }
};

inline PhaseSweep phase_sweep(const Table& table, const std::string& origin) {
    PhaseSweep sweep{table.column("phi_ps"), table.column("charge_fc"), table.column("hold_v")};
    if (sweep.size() < 2) throw std::runtime_error(origin + ": fewer than two phases");
    const double step = sweep.phase_ps[1] - sweep.phase_ps[0];
    for (size_t i = 1; i < sweep.size(); ++i) {
        const double spacing = sweep.phase_ps[i] - sweep.phase_ps[i - 1];
        if (!(spacing > 0) || std::fabs(spacing - step) > 1e-6 * std::fabs(step))
            throw std::runtime_error(origin + ": phases are not evenly rising");
    }
    return sweep;
}

inline PhaseSweep read_phase_sweep(const std::string& path) { return phase_sweep(read_table(path), path); }

inline double sweep_step(const PhaseSweep& sweep) { return sweep.phase_ps[1] - sweep.phase_ps[0]; }

// Mean slope from end to end, charge per ps.
inline double mean_slope(const PhaseSweep& sweep) {
    return (sweep.charge_fc.back() - sweep.charge_fc.front()) / (sweep.phase_ps.back() - sweep.phase_ps.front());
}

// Smallest step-to-step slope as a share of the mean slope's size. A negative mean slope
// (wrong sign) makes the smallest slope, and so the figure, negative.
inline double slope_min_rel(const PhaseSweep& sweep) {
    const double mean = mean_slope(sweep);
    if (mean == 0) throw std::runtime_error("flat charge: no slope");
    double smallest = INFINITY;
    for (size_t i = 1; i < sweep.size(); ++i) {
        const double slope = (sweep.charge_fc[i] - sweep.charge_fc[i - 1]) / (sweep.phase_ps[i] - sweep.phase_ps[i - 1]);
        smallest = std::min(smallest, slope);
    }
    return smallest / std::fabs(mean);
}

// Index i of the step [i, i+1] where the charge first changes sign upwards.
inline size_t zero_step(const PhaseSweep& sweep) {
    for (size_t i = 0; i + 1 < sweep.size(); ++i)
        if (sweep.charge_fc[i] <= 0 && sweep.charge_fc[i + 1] > 0) return i;
    throw std::runtime_error("charge does not cross zero upwards in the sweep");
}

// Phase of zero charge, linearly interpolated.
inline double zero_charge_phase_ps(const PhaseSweep& sweep) {
    const size_t i = zero_step(sweep);
    const double q0 = sweep.charge_fc[i];
    const double q1 = sweep.charge_fc[i + 1];
    return sweep.phase_ps[i] + (sweep.phase_ps[i + 1] - sweep.phase_ps[i]) * (-q0) / (q1 - q0);
}

// Width of the run of steps whose gain is below half the mean gain and which holds the
// zero-charge phase (a zero phase on a step boundary belongs to both steps). A run that reaches
// either end of the sweep may go on beyond it, so it is an error, not a width.
inline double dead_zone_ps(const PhaseSweep& sweep) {
    const double half_gain = 0.5 * mean_slope(sweep);
    if (!(half_gain > 0)) throw std::runtime_error("mean gain is not positive");
    auto weak = [&](size_t i) {
        return (sweep.charge_fc[i + 1] - sweep.charge_fc[i]) / (sweep.phase_ps[i + 1] - sweep.phase_ps[i]) < half_gain;
    };
    const double zero = zero_charge_phase_ps(sweep);
    size_t first = sweep.size();
    for (size_t i = 0; i + 1 < sweep.size(); ++i)
        if (sweep.phase_ps[i] <= zero && zero <= sweep.phase_ps[i + 1] && weak(i)) {
            first = i;
            break;
        }
    if (first == sweep.size()) return 0;
    size_t last = first;
    while (first > 0 && weak(first - 1)) --first;
    while (last + 2 < sweep.size() && weak(last + 1)) ++last;
    if (first == 0 || last + 2 == sweep.size()) throw std::runtime_error("the dead zone reaches the end of the sweep");
    return sweep.phase_ps[last + 1] - sweep.phase_ps[first];
}

// Least-squares slope of the points whose phase lies in [low, high].
inline double fitted_slope(const PhaseSweep& sweep, double low, double high) {
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t i = 0; i < sweep.size(); ++i) {
        const double x = sweep.phase_ps[i];
        if (x < low || x > high) continue;
        const double y = sweep.charge_fc[i];
        n += 1;
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    if (n < 2) throw std::runtime_error("fewer than two phases in a gain band");
    return (n * sxy - sx * sy) / (n * sxx - sx * sx);
}

// Gain within +-d, where both pulses flow: the fit of the 1 ps sweep around lock.
inline double gain_inside(const PhaseSweep& fine) {
    return fitted_slope(fine, fine.phase_ps.front(), fine.phase_ps.back());
}

// Gain between d and the blind zone at T/2 - d, one pulse only: the fit of the full sweep on
// each side over d + 25 ps to T/2 - d - 25 ps, clear of both corners, averaged.
inline double gain_outside(const PhaseSweep& full, double delay_ps, double period_ps) {
    if (!(delay_ps > 0)) throw std::runtime_error("detector delay is not positive");
    const double low = delay_ps + 25;
    const double high = 0.5 * period_ps - delay_ps - 25;
    return 0.5 * (fitted_slope(full, -high, -low) + fitted_slope(full, low, high));
}

// Mean high time of every complete pulse of v that rises between from and to, in ps.
inline double mean_pulse_width_ps(const std::vector<double>& time, const std::vector<double>& v, double level,
                                  double from = -INFINITY, double to = INFINITY) {
    const auto rising = crossings(time, v, level, true);
    const auto falling = crossings(time, v, level, false);
    double sum = 0;
    int count = 0;
    for (double start : rising) {
        if (start < from || start > to) continue;
        const auto end = std::upper_bound(falling.begin(), falling.end(), start);
        if (end == falling.end()) break;
        sum += *end - start;
        ++count;
    }
    if (count == 0) throw std::runtime_error("no complete pulse");
    return sum / count * 1e12;
}

// In lock UP lasts d + phi and DN d - phi, so their mean is d. Only pulses rising between from
// and to count.
inline double detector_delay_ps(const Table& pulses, double supply, double from = -INFINITY, double to = INFINITY) {
    const auto& time = pulses.column("time");
    const double up = mean_pulse_width_ps(time, pulses.column("v(xdut.up)"), 0.5 * supply, from, to);
    const double dn = mean_pulse_width_ps(time, pulses.column("v(xdut.dn)"), 0.5 * supply, from, to);
    return 0.5 * (up + dn);
}

// Upward zero crossing of the charge nearest to zero phase, where the loop locks; zero phase if
// the charge never crosses upwards (a detector of the wrong sign).
inline double lock_phase_ps(const PhaseSweep& sweep) {
    double lock = 0;
    double nearest = INFINITY;
    for (size_t i = 0; i + 1 < sweep.size(); ++i) {
        const double q0 = sweep.charge_fc[i];
        const double q1 = sweep.charge_fc[i + 1];
        if (!(q0 <= 0 && q1 > 0)) continue;
        const double phase = sweep.phase_ps[i] + (sweep.phase_ps[i + 1] - sweep.phase_ps[i]) * (-q0) / (q1 - q0);
        if (std::fabs(phase) < nearest) {
            nearest = std::fabs(phase);
            lock = phase;
        }
    }
    return lock;
}

// Widest run of phases, taken round the period, where the charge is zero or pushes the long
// way to lock. Charge under 2% of the sweep's largest counts as zero. Phases are taken from the
// lock point, which moves with the static offset; the lock point itself and the two ends of the
// shortest way (+-T/2 from it) take either sign.
inline double blind_ps(const PhaseSweep& sweep, double period_ps) {
    const double step = sweep_step(sweep);
    if (std::fabs(step * sweep.size() - period_ps) > 0.5 * step)
        throw std::runtime_error("the full sweep does not cover one period");
    double largest = 0;
    for (double q : sweep.charge_fc) largest = std::max(largest, std::fabs(q));
    if (largest == 0) throw std::runtime_error("no charge anywhere in the full sweep");
    const double zero = 0.02 * largest;
    const double lock = lock_phase_ps(sweep);

    std::vector<bool> blind(sweep.size());
    for (size_t i = 0; i < sweep.size(); ++i) {
        double phase = std::remainder(sweep.phase_ps[i] - lock, period_ps);
        const double q = sweep.charge_fc[i];
        if (std::fabs(phase) <= 0.5 * step) continue;
        if (std::fabs(q) < zero) {
            blind[i] = true;
            continue;
        }
        const bool ambiguous = std::fabs(std::fabs(phase) - 0.5 * period_ps) <= 0.5 * step;
        if (!ambiguous && (q > 0) != (phase > 0)) blind[i] = true;
    }

    size_t widest = 0;
    const size_t n = blind.size();
    for (size_t first = 0; first < n; ++first) {
        size_t run = 0;
        while (run < n && blind[(first + run) % n]) ++run;
        widest = std::max(widest, run);
    }
    return widest * step;
}

// Phases at which HOLD rose past half the supply.
inline int false_holds(const PhaseSweep& sweep, double supply) {
    int count = 0;
    for (double v : sweep.hold_v)
        if (v > 0.5 * supply) ++count;
    return count;
}

// Supply from the high level of the reference.
inline double supply_of(const Table& wave) {
    const auto& ref = wave.column("v(ref)");
    return *std::max_element(ref.begin(), ref.end());
}

// Period of the reference before it stops, in s.
inline double reference_period(const Table& wave, double supply) {
    const auto edges = crossings(wave.column("time"), wave.column("v(ref)"), 0.5 * supply, true);
    if (edges.size() < 2) throw std::runtime_error("fewer than two reference edges");
    return (edges.back() - edges.front()) / (edges.size() - 1);
}

// From the first missing reference edge (one period after the last) to HOLD rising.
inline double hold_delay_ns(const Table& wave, double supply) {
    const auto& time = wave.column("time");
    const auto edges = crossings(time, wave.column("v(ref)"), 0.5 * supply, true);
    const double period = reference_period(wave, supply);
    const double missing = edges.back() + period;
    for (double t : crossings(time, wave.column("v(hold)"), 0.5 * supply, true))
        if (t > edges.back()) return (t - missing) * 1e9;
    throw std::runtime_error("HOLD never rose after the reference stopped");
}

// Pump current delivered at each ICP code, codes 0 to 7 in order, rising with the code.
inline std::vector<double> code_currents_ua(const Table& table, const std::string& origin) {
    const auto& code = table.column("code");
    const auto& current = table.column("current_ua");
    if (code.size() != 8) throw std::runtime_error(origin + ": not eight ICP codes");
    for (size_t i = 0; i < code.size(); ++i) {
        if (code[i] != static_cast<double>(i)) throw std::runtime_error(origin + ": codes are not 0 to 7 in order");
        if (!(current[i] > 0)) throw std::runtime_error(origin + ": current is not positive");
        if (i > 0 && !(current[i] > current[i - 1])) throw std::runtime_error(origin + ": current does not rise with the code");
    }
    return current;
}

// Largest difference of the UP and DN currents, as a share of their mean, over control
// voltages from low to high. The control voltages must rise.
inline double pump_mismatch_pct(const Table& table, double low, double high, const std::string& origin) {
    const auto& vctrl = table.column("vctrl_v");
    const auto& up = table.column("up_ua");
    const auto& down = table.column("dn_ua");
    double worst = -1;
    for (size_t i = 0; i < vctrl.size(); ++i) {
        if (i > 0 && !(vctrl[i] > vctrl[i - 1])) throw std::runtime_error(origin + ": control voltages do not rise");
        if (vctrl[i] < low || vctrl[i] > high) continue;
        const double mean = 0.5 * (up[i] + down[i]);
        if (!(up[i] > 0) || !(down[i] > 0)) throw std::runtime_error(origin + ": a pump current is not positive");
        worst = std::max(worst, 100 * std::fabs(up[i] - down[i]) / mean);
    }
    if (worst < 0) throw std::runtime_error(origin + ": no control voltage in the range");
    return worst;
}

}  // namespace chequad
