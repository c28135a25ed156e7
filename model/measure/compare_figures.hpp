// The model against the transistor loop: the start state of a transistor run, and the two runs'
// phase errors paired by reference cycle.
#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_figures.hpp"
#include "waveform.hpp"

namespace chequad {

// START STATE at the freeze, which the model's run starts from

struct StartState {
    double vctrl_v;
    double c1_v;
    double reference_rise_s;  // first REF rise at or after the freeze
    double start_error_s;     // FB rise nearest it minus the REF rise
};

inline double value_at(const std::vector<double>& time, const std::vector<double>& v, double at) {
    if (time.size() != v.size() || time.size() < 2) throw std::runtime_error("time and value differ in length");
    if (at < time.front() || at > time.back()) throw std::runtime_error("the time " + std::to_string(at) + " s is outside the waveform");
    size_t i = 1;
    while (i + 1 < time.size() && time[i] < at) ++i;
    return v[i - 1] + (v[i] - v[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1]);
}

inline StartState start_state(const std::vector<double>& time, const std::vector<double>& vctrl,
                              const std::vector<double>& c1, const std::vector<PhaseSample>& errors, double freeze) {
    const auto first = std::find_if(errors.begin(), errors.end(), [&](const PhaseSample& s) { return s.time >= freeze; });
    if (first == errors.end()) throw std::runtime_error("no phase error after the freeze");
    return {value_at(time, vctrl, freeze), value_at(time, c1, freeze), first->time, first->error};
}

// PAIRS BY REFERENCE CYCLE

struct CyclePair {
    double time;        // transistor REF rise
    double model;       // phase errors, s
    double transistor;
};

// Every transistor cycle from `from` on is paired with the model's REF rise within a quarter
// period of it. A cycle without one, a model rise between them without a transistor partner,
// or fewer than `least` cycles fails: the lists are misaligned or too short.
inline std::vector<CyclePair> pair_cycles(const std::vector<PhaseSample>& transistor, const std::vector<PhaseSample>& model,
                                          double from, double period, size_t least) {
    std::vector<CyclePair> pairs;
    size_t j = 0;
    while (j < model.size() && model[j].time < from - 0.25 * period) ++j;
    for (const PhaseSample& cycle : transistor) {
        if (cycle.time < from) continue;
        if (j >= model.size())
            throw std::runtime_error("the model's run ends before the transistor cycle at " + std::to_string(cycle.time * 1e9) + " ns");
        if (std::fabs(model[j].time - cycle.time) > 0.25 * period)
            throw std::runtime_error("the model's REF rise at " + std::to_string(model[j].time * 1e9) +
                                     " ns does not pair with the transistor's at " + std::to_string(cycle.time * 1e9) + " ns");
        pairs.push_back({cycle.time, model[j].error, cycle.error});
        ++j;
    }
    if (pairs.size() < least)
        throw std::runtime_error(std::to_string(pairs.size()) + " cycles paired, fewer than " + std::to_string(least));
    return pairs;
}

struct Agreement {
    double share_pct;         // largest difference over the largest transistor error
    double difference_s;      // largest |model - transistor|
    double difference_time;   // its cycle
    double largest_error_s;   // largest |transistor|
};

inline Agreement agreement(const std::vector<CyclePair>& pairs) {
    if (pairs.empty()) throw std::runtime_error("no cycles to compare");
    Agreement result{0, -1, 0, 0};
    for (const CyclePair& pair : pairs) {
        const double difference = std::fabs(pair.model - pair.transistor);
        if (difference > result.difference_s) result.difference_s = difference, result.difference_time = pair.time;
        result.largest_error_s = std::max(result.largest_error_s, std::fabs(pair.transistor));
    }
    if (!(result.largest_error_s > 0)) throw std::runtime_error("the transistor phase error is zero throughout");
    result.share_pct = 100 * result.difference_s / result.largest_error_s;
    return result;
}

// Mean of the last `window` errors
inline double final_mean(const std::vector<PhaseSample>& errors, size_t window) {
    if (window == 0 || errors.size() < window) throw std::runtime_error("fewer errors than the judged window");
    double sum = 0;
    for (size_t i = errors.size() - window; i < errors.size(); ++i) sum += errors[i].error;
    return sum / double(window);
}

// The model's errors as loop_model state writes them
inline std::vector<PhaseSample> model_errors(const Table& table) {
    const auto& time = table.column("reference_s");
    const auto& error = table.column("error_s");
    if (table.names.size() != 2) throw std::runtime_error("the model's errors hold other columns");
    std::vector<PhaseSample> samples;
    for (size_t i = 0; i < time.size(); ++i) {
        if (i > 0 && !(time[i] > time[i - 1])) throw std::runtime_error("the model's REF rises are out of order");
        samples.push_back({time[i], error[i]});
    }
    return samples;
}

}  // namespace chequad
