// compare_figures state WAVE FREF VDD FREEZE_S                -> the model's start state from a transistor run
// compare_figures phase WAVE MODEL FREF VDD FROM_S            -> model against transistors after the phase step
// compare_figures frequency WAVE MODEL FREF VDD FROM_S        -> the same after the frequency step
#include <cstdio>
#include <cstdlib>
#include <string>

#include "compare_figures.hpp"

using namespace chequad;

namespace {

double number(const char* text) {
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(std::string("not a number: ") + text);
    return value;
}

// Both runs are judged over at least the lock figures' window.
constexpr size_t kLeastCycles = 100;

int run(int argc, char** argv) {
    const std::string mode = argc > 1 ? argv[1] : "";
    if (mode == "state" && argc == 6) {
        const Table wave = read_table(argv[2]);
        const double period = 1.0 / number(argv[3]);
        const double vdd = number(argv[4]);
        const double freeze = number(argv[5]);
        const auto& time = wave.column("time");
        const auto ref = crossings(time, wave.column("v(ref)"), 0.5 * vdd, true);
        const auto fb = crossings(time, wave.column("v(xdut.fb)"), 0.5 * vdd, true);
        const StartState state = start_state(time, wave.column("v(xdut.vctrl)"), wave.column("v(xdut.xlpf.x)"),
                                             phase_errors(ref, fb, period), freeze);
        std::printf("vctrl_v %.6f\nc1_v %.6f\nreference_rise_s %.12e\nstart_error_s %.6e\n", state.vctrl_v, state.c1_v,
                    state.reference_rise_s, state.start_error_s);
        return 0;
    }
    if ((mode == "phase" || mode == "frequency") && argc == 7) {
        const Table wave = read_table(argv[2]);
        const std::vector<PhaseSample> model = model_errors(read_table(argv[3]));
        const double period = 1.0 / number(argv[4]);
        const double vdd = number(argv[5]);
        const double from = number(argv[6]);
        const auto& time = wave.column("time");
        const auto ref = crossings(time, wave.column("v(ref)"), 0.5 * vdd, true);
        const auto fb = crossings(time, wave.column("v(xdut.fb)"), 0.5 * vdd, true);
        const std::vector<CyclePair> pairs = pair_cycles(phase_errors(ref, fb, period), model, from, period, kLeastCycles);
        const Agreement worst = agreement(pairs);
        std::fprintf(stderr,
                     "compare_figures: %s step: largest difference %.2f ps at %.2f ns after the step, largest transistor "
                     "error %.2f ps, over %zu cycles\n",
                     mode.c_str(), worst.difference_s * 1e12, (worst.difference_time - from) * 1e9,
                     worst.largest_error_s * 1e12, pairs.size());
        if (mode == "frequency") {
            std::printf("model_err_freq_pct = %.3f\n", worst.share_pct);
            return 0;
        }
        std::vector<PhaseSample> paired;
        for (const CyclePair& pair : pairs) paired.push_back({pair.time, pair.model});
        std::printf("model_err_phase_pct = %.3f\nmodel_static_err_ps = %.3f\n", worst.share_pct,
                    std::fabs(final_mean(paired, kLeastCycles)) * 1e12);
        return 0;
    }
    std::fprintf(stderr, "usage: compare_figures state WAVE FREF VDD FREEZE | phase WAVE MODEL FREF VDD FROM | frequency WAVE MODEL FREF VDD FROM\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "compare_figures: %s\n", error.what());
        return 1;
    }
}
