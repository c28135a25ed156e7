// The model run from a state of the transistor loop, with the logic's outputs held.
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.hpp"

namespace chequad {

// The transistor run's codes and its state when the pump is released. The reference rises at
// reference_rise_s + k / reference_hz until the rise nearest step_s, from which its frequency is
// reference_hz + step_hz with its phase continuous; step_hz = 0 is no step.
struct LoopState {
    int band = 0;
    int icp = 0;
    double freeze_s = 0;          // FREEZE falls
    double arm_s = 0;             // ARM rises
    double vctrl_v = 0;           // filter at the freeze
    double c1_v = 0;
    double reference_hz = 0;
    double reference_rise_s = 0;  // first REF rise at or after the freeze
    double start_error_s = 0;     // FB rise minus that REF rise
    double step_s = 0;
    double step_hz = 0;
    double stop_s = 0;
};

struct CycleError {
    double reference_s;  // REF rise
    double error_s;      // FB rise nearest it minus the REF rise
};

// One "name value" pair a line, each name once; anything else is an error.
inline LoopState parse_loop_state(std::istream& in, const std::string& origin) {
    std::map<std::string, double> values;
    std::string line;
    size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = origin + ":" + std::to_string(line_number);
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) continue;
        if (words.size() != 2) throw std::runtime_error(where + ": not a name and a value");
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(words[1], &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != words[1].size() || !std::isfinite(value)) throw std::runtime_error(where + ": not a number: " + words[1]);
        if (!values.emplace(words[0], value).second) throw std::runtime_error(where + ": " + words[0] + " given twice");
    }

    LoopState state;
    std::map<std::string, double*> fields{
        {"freeze_s", &state.freeze_s},         {"arm_s", &state.arm_s},
        {"vctrl_v", &state.vctrl_v},           {"c1_v", &state.c1_v},
        {"reference_hz", &state.reference_hz}, {"reference_rise_s", &state.reference_rise_s},
        {"start_error_s", &state.start_error_s}, {"step_s", &state.step_s},
        {"step_hz", &state.step_hz},           {"stop_s", &state.stop_s}};
    double band = -1, icp = -1;
    fields["band"] = &band;
    fields["icp"] = &icp;
    for (const auto& [name, value] : values) {
        const auto field = fields.find(name);
        if (field == fields.end()) throw std::runtime_error(origin + ": unknown name " + name);
        *field->second = value;
    }
    for (const auto& [name, field] : fields)
        if (!values.count(name)) throw std::runtime_error(origin + ": no " + name);

    // Codes and times in order
    if (band != std::round(band) || band < 0 || band > 63) throw std::runtime_error(origin + ": band is not a code 0 to 63");
    if (icp != std::round(icp) || icp < 0 || icp > 7) throw std::runtime_error(origin + ": icp is not a code 0 to 7");
    state.band = int(band);
    state.icp = int(icp);
    if (!(state.reference_hz > 0) || !(state.reference_hz + state.step_hz > 0))
        throw std::runtime_error(origin + ": a reference frequency is not positive");
    const double period = 1 / state.reference_hz;
    if (state.reference_rise_s < state.freeze_s || state.reference_rise_s > state.freeze_s + period)
        throw std::runtime_error(origin + ": the reference rise is not the first after the freeze");
    if (std::fabs(state.start_error_s) > 0.5 * period) throw std::runtime_error(origin + ": the start error exceeds half a period");
    if (!(state.stop_s > state.reference_rise_s + period)) throw std::runtime_error(origin + ": the run stops before its second cycle");
    if (state.step_hz != 0 && !(state.step_s > state.reference_rise_s + period && state.step_s < state.stop_s))
        throw std::runtime_error(origin + ": the step is not inside the run");
    return state;
}

inline LoopState read_loop_state(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    return parse_loop_state(in, path);
}

// The model's phase error at every REF rise from the state's reference rise to the stop. The
// loop starts two and a half periods before that rise, frozen, at the state's filter voltages,
// with the ring's phase set so that it gives the start error there at its own frequency.
inline std::vector<CycleError> run_from_state(const LoopParameters& parameters, const LoopState& state) {
    auto logic = std::make_unique<FixedLogic>();
    FixedLogic* held = logic.get();
    held->state.band = state.band;
    held->state.icp = state.icp;
    held->state.freeze = true;
    held->state.arm = false;
    Loop loop(parameters, std::move(logic));

    const double period = 1 / state.reference_hz;
    const double start = state.reference_rise_s - 2.5 * period;
    if (start < 0) throw std::runtime_error("the reference rise after the freeze comes too early for two cycles before it");
    loop.run_until(start);
    loop.set_filter(state.vctrl_v, state.c1_v);
    const double ring_hz = loop.output_frequency_hz();
    if (!(ring_hz > 0)) throw std::runtime_error("the ring is stopped at the state's band and control voltage");
    loop.set_ring_phase(8 - (state.start_error_s + state.reference_rise_s - start) * ring_hz);
    loop.start_reference(state.reference_hz);

    std::vector<CycleError> errors;
    loop.on_event([&](const LoopEvent& event) {
        if (event.kind == LoopEvent::ReferenceRise && event.time > state.reference_rise_s - 0.5 * period)
            errors.push_back({event.time, loop.phase_error_s()});
    });

    // Freeze, ARM and the step in time order; the step is set half a period before its rise
    enum Kind { Release, Arm, Step };
    std::vector<std::pair<double, Kind>> actions{{state.freeze_s, Release}, {state.arm_s, Arm}};
    if (state.step_hz != 0) {
        const double cycles = std::round((state.step_s - state.reference_rise_s) / period);
        actions.push_back({state.reference_rise_s + (cycles - 0.5) * period, Step});
    }
    std::stable_sort(actions.begin(), actions.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
    for (const auto& [time, kind] : actions) {
        loop.run_until(std::max(time, loop.time_s()));
        if (kind == Release) held->state.freeze = false;
        if (kind == Arm) held->state.arm = true;
        if (kind == Step) loop.step_reference_frequency(state.reference_hz + state.step_hz);
        loop.settle_logic();
    }
    loop.run_until(state.stop_s);
    return errors;
}

}  // namespace chequad
