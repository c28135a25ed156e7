// Closed-loop figures: the preset's retune, start phase, and lock from the detector's edges.
#pragma once

#include <algorithm>
#include <cctype>
#include <cmath>
#include <limits>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

#include "frequency_bin.hpp"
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

// RESET ICP TABLE
// The pump code that the logic gives a band after the search, read from the register block's
// source so that the bench follows the table as it is refitted.

// A sized SystemVerilog literal of the table's 12 bits, such as 12'o3445 or 12'h0_e5.
inline unsigned verilog_table_literal(const std::string& text) {
    static const std::regex form(R"(\s*(\d+)\s*'\s*([bBoOdDhH])\s*([0-9a-fA-F_]+)\s*)");
    std::smatch parts;
    if (!std::regex_match(text, parts, form)) throw std::runtime_error("not a sized literal: " + text);
    if (std::stoul(parts[1]) != 12) throw std::runtime_error("not 12 bits wide: " + text);
    const char base_letter = char(std::tolower(parts[2].str()[0]));
    const unsigned base = base_letter == 'b' ? 2 : base_letter == 'o' ? 8 : base_letter == 'd' ? 10 : 16;
    unsigned long value = 0;
    bool any = false;
    for (char c : parts[3].str()) {
        if (c == '_') continue;
        const unsigned digit = std::isdigit(c) ? unsigned(c - '0') : unsigned(std::tolower(c) - 'a' + 10);
        if (digit >= base) throw std::runtime_error("digit out of its base: " + text);
        value = value * base + digit;
        any = true;
        if (value >= 4096) throw std::runtime_error("more than 12 bits: " + text);
    }
    if (!any) throw std::runtime_error("no digits: " + text);
    return unsigned(value);
}

// The one assignment of `name` in the source, as the text between = and ;.
inline std::string verilog_assignment(const std::string& source, const std::string& name) {
    const std::regex form("\\b" + name + "\\s*=\\s*([^;]*);");
    auto first = std::sregex_iterator(source.begin(), source.end(), form);
    const auto count = std::distance(first, std::sregex_iterator());
    if (count != 1) throw std::runtime_error(name + " is assigned " + std::to_string(count) + " times, not once");
    return (*first)[1].str();
}

// Entry k of the table, for frequency bin k, is bits [3k+2:3k] of {HIGH, LOW}.
inline int reset_icp_code(const std::string& source, int entry) {
    if (entry < 0 || entry > 7) throw std::runtime_error("entry " + std::to_string(entry) + " is not a 3-bit bin");
    const unsigned low = verilog_table_literal(verilog_assignment(source, "RESET_ICP_TABLE_LOW"));
    const unsigned high = verilog_table_literal(verilog_assignment(source, "RESET_ICP_TABLE_HIGH"));
    const unsigned table = (high << 12) | low;
    return int((table >> (3 * entry)) & 7u);
}

// The reset table's code at a reference frequency; one far enough from a bin's edge that every
// window there gives the same bin
inline int reset_icp_code_at(const std::string& source, double reference_hz) {
    const std::vector<int> bins = frequency_bins(reference_hz);
    if (bins.size() != 1)
        throw std::runtime_error(std::to_string(reference_hz / 1e6) + " MHz lies on the edge of a frequency bin");
    return reset_icp_code(source, bins[0]);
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

// Delay of the source's first edge that puts the feedback edge seen after `after` `error`
// behind the reference, in a free-running run with the reference at zero delay.
inline double delay_for_error(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges, double period,
                              double after, double error) {
    const auto ref = std::find_if(ref_edges.begin(), ref_edges.end(), [&](double t) { return t > after; });
    const auto fb = std::find_if(fb_edges.begin(), fb_edges.end(), [&](double t) { return t > after; });
    if (ref == ref_edges.end() || fb == fb_edges.end()) throw std::runtime_error("no edges after the start");
    double delay = std::fmod(*fb - error - *ref, period);
    if (delay < 0) delay += period;
    return delay;
}

// The settling run's start: the reference a quarter period ahead
inline double quarter_period_delay(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                   double period, double after) {
    return delay_for_error(ref_edges, fb_edges, period, after, 0.25 * period);
}

struct LockFigures {
    double hold_pp_ps;
    double static_err_ps;
    double lock_ns;
    double start_err_ps;
    double flat_ns;  // from the start to the first edge of the earliest window that no longer creeps
};

// The change that the least-squares line through `count` errors from `first` makes across them.
inline double error_trend(const std::vector<PhaseSample>& run, size_t first, size_t count) {
    if (count < 2 || first + count > run.size()) throw std::runtime_error("no such window of phase errors");
    double mean_time = 0, mean_error = 0;
    for (size_t i = first; i < first + count; ++i) {
        mean_time += run[i].time;
        mean_error += run[i].error;
    }
    mean_time /= double(count);
    mean_error /= double(count);
    double covariance = 0, spread = 0;
    for (size_t i = first; i < first + count; ++i) {
        covariance += (run[i].time - mean_time) * (run[i].error - mean_error);
        spread += (run[i].time - mean_time) * (run[i].time - mean_time);
    }
    return covariance / spread * (run[first + count - 1].time - run[first].time);
}

// The earliest first sample from which no window of `window` cycles up to the end of the run has
// a trend over `creep`. A run whose last window still creeps fails: its hold_pp would count the
// creep as ripple, and its static error would lean toward where the error came from.
inline size_t flat_window_start(const std::vector<PhaseSample>& run, size_t window, double creep) {
    if (!(creep > 0)) throw std::runtime_error("the creep limit is not positive");
    if (window < 2 || run.size() < window + 1) throw std::runtime_error("fewer reference cycles than the judged window");
    const size_t last = run.size() - window;
    const double final_trend = error_trend(run, last, window);
    if (!(std::fabs(final_trend) <= creep))
        throw std::runtime_error("the phase error still creeps by " + std::to_string(final_trend * 1e12) +
                                 " ps across the last " + std::to_string(window) + " cycles");
    size_t start = last;
    while (start > 0 && std::fabs(error_trend(run, start - 1, window)) <= creep) --start;
    return start;
}

// Judged over the last `window` reference cycles, which must no longer creep; lock is the first
// edge after `start` from which every error stays within 10 ps of that window's mean.
inline LockFigures lock_figures(const std::vector<PhaseSample>& samples, double start, size_t window, double creep) {
    std::vector<PhaseSample> run;
    for (const auto& s : samples)
        if (s.time >= start) run.push_back(s);
    const size_t flat = flat_window_start(run, window, creep);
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
    return {(hi - lo) * 1e12, std::fabs(mean) * 1e12, lock_time * 1e9, run.front().error * 1e12,
            (run[flat].time - start) * 1e9};
}

// HOLD high in the settling run means that the hold latch stopped the pump, so the error that
// follows is not the loop's. The first time it is high after `from`, or infinity.
inline double first_high(const std::vector<double>& time, const std::vector<double>& v, double level, double from) {
    if (time.size() != v.size() || time.empty()) throw std::runtime_error("no HOLD waveform");
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= from && v[i] > level) return time[i];
    return std::numeric_limits<double>::infinity();
}

inline double mean_power_mw(const std::vector<double>& time, const std::vector<double>& current, double vdd,
                            double from, double to) {
    if (!(to > from)) throw std::runtime_error("empty power window");
    return integral(time, current, from, to) / (to - from) * vdd * 1e3;
}

}  // namespace chequad
