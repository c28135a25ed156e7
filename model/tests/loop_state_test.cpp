#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>

#include "../loop/state_run.hpp"
#include "check.hpp"
#include "loop_case.hpp"

using namespace chequad;

namespace {

std::string number(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

// A state in lock at 625 MHz on band 23 (615.6 MHz at 0.85 V, 70 MHz/V), code 4
std::map<std::string, std::string> lock_state() {
    const double vctrl = 0.85 + (625e6 - loop_case::band_hz(23)) / loop_case::kGain;
    return {{"band", "23"},           {"icp", "4"},
            {"freeze_s", "8e-9"},     {"arm_s", "300.5e-9"},
            {"vctrl_v", number(vctrl)},  {"c1_v", number(vctrl)},
            {"reference_hz", "625e6"}, {"reference_rise_s", "8.4e-9"},
            {"start_error_s", "0"},   {"step_s", "0"},
            {"step_hz", "0"},         {"stop_s", "3e-6"}};
}

std::string text(const std::map<std::string, std::string>& named) {
    std::string out;
    for (const auto& [name, value] : named) out += name + " " + value + "\n";
    return out;
}

LoopState parsed(const std::string& body) {
    std::istringstream in(body);
    return parse_loop_state(in, "case");
}

LoopState with(std::map<std::string, std::string> named, const std::string& name, const std::string& value) {
    named[name] = value;
    return parsed(text(named));
}

}  // namespace

int main() {
    const LoopParameters parameters = loop_case::parameters();
    const double period = 1.6e-9;

    // STATE FILE: read whole; a name missing, twice or unknown, a garbled number, a code out of
    // range, a rise not the first after the freeze, or a step outside the run fails
    const LoopState lock = parsed(text(lock_state()));
    CHECK(lock.band == 23 && lock.icp == 4);
    CHECK_NEAR(lock.reference_rise_s, 8.4e-9, 1e-21);
    auto missing = lock_state();
    missing.erase("c1_v");
    CHECK(check::throws([&] { parsed(text(missing)); }));
    CHECK(check::throws([&] { parsed(text(lock_state()) + "band 23\n"); }));
    CHECK(check::throws([&] { parsed(text(lock_state()) + "gain 1\n"); }));
    CHECK(check::throws([&] { parsed(text(lock_state()) + "\nstop\n"); }));
    CHECK(check::throws([&] { with(lock_state(), "vctrl_v", "0.9x"); }));
    CHECK(check::throws([&] { with(lock_state(), "band", "23.5"); }));
    CHECK(check::throws([&] { with(lock_state(), "icp", "8"); }));
    CHECK(check::throws([&] { with(lock_state(), "reference_rise_s", "7.9e-9"); }));
    CHECK(check::throws([&] { with(lock_state(), "reference_rise_s", "9.7e-9"); }));
    auto late_step = lock_state();
    late_step["step_hz"] = "12.5e6";
    CHECK(check::throws([&] { with(late_step, "step_s", "3.1e-6"); }));
    CHECK(check::throws([&] { read_loop_state("tests/cases/no_such_state.txt"); }));

    // PHASE STEP: the first error is the state's; a lag is taken out, not grown
    for (double start : {100e-12, -100e-12}) {
        const LoopState state = with(lock_state(), "start_error_s", number(start));
        const auto errors = run_from_state(parameters, state);
        CHECK(errors.size() == size_t(std::floor((3e-6 - 8.4e-9) / period)) + 1);
        CHECK_NEAR(errors.front().reference_s, 8.4e-9, 1e-15);
        CHECK_NEAR(errors.front().error_s, start, 1e-15);
        CHECK(std::fabs(errors[1].error_s) < std::fabs(start));
        CHECK(std::fabs(errors.back().error_s) < 0.1e-12);
    }

    // FREQUENCY STEP of 2% at 200 ns: the first cycle after the step's rise lags by the period's
    // change, and the charge summed over the cycles lifts both capacitors by 12.5 MHz over 70 MHz/V
    {
        auto named = lock_state();
        named["step_hz"] = "12.5e6";
        named["step_s"] = "200e-9";
        const auto errors = run_from_state(parameters, parsed(text(named)));
        size_t first = 0;
        while (errors[first].reference_s < 200e-9 - 0.5 * period) ++first;
        CHECK_NEAR(errors[first].reference_s, 8.4e-9 + 120 * period, 1e-15);
        CHECK_NEAR(errors[first].error_s, 0, 0.01e-12);
        CHECK_NEAR(errors[first + 1].reference_s - errors[first].reference_s, 1 / 637.5e6, 1e-15);
        CHECK_NEAR(errors[first + 1].error_s, period - 1 / 637.5e6, 0.5e-12);
        const double slope = loop_case::kCharge;  // code 4
        double charge = 0;
        for (const auto& cycle : errors) charge += slope * cycle.error_s;
        CHECK_NEAR(charge / ((loop_case::kC1 + loop_case::kC2) * 12.5e6 / loop_case::kGain), 1.0, 0.02);
        CHECK(std::fabs(errors.back().error_s) < 0.1e-12);
    }

    return check::summary("loop_state");
}
