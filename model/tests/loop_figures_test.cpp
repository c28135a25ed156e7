#include <cmath>

#include "../measure/loop_figures.hpp"
#include "check.hpp"

using namespace chequad;

namespace {

std::vector<double> edges(double first, double period, int count, double (*offset)(int) = nullptr) {
    std::vector<double> result;
    for (int i = 0; i < count; ++i) result.push_back(first + i * period + (offset ? offset(i) : 0.0));
    return result;
}

}  // namespace

int main() {
    const double period = 1.6e-9;

    // RETUNE: at 100 MHz/V, a free run at 0.80 V that gives 628 MHz moves the preset down by
    // 30 mV, and one at 622 MHz up by as much.
    const auto fast = edges(0.5e-9, 1.0 / 628e6, 12);
    const auto slow = edges(0.5e-9, 1.0 / 622e6, 12);
    CHECK_NEAR(mean_frequency_hz(fast, 4e-9), 628e6, 1e3);
    CHECK_NEAR(retuned_control(100e6, 0.80, mean_frequency_hz(fast, 4e-9), 625e6), 0.77, 1e-5);
    CHECK_NEAR(retuned_control(100e6, 0.80, mean_frequency_hz(slow, 4e-9), 625e6), 0.83, 1e-5);
    // Only edges after the start count: a slow first period is left out
    auto late_start = fast;
    late_start[0] -= 0.3e-9;
    CHECK_NEAR(mean_frequency_hz(late_start, 1e-9), 628e6, 1e3);
    CHECK(check::throws([&] { mean_frequency_hz(fast, 20e-9); }));
    // A gain that is not positive, or a free run far off the preset, fails
    CHECK(check::throws([&] { retuned_control(0, 0.80, 628e6, 625e6); }));
    CHECK(check::throws([&] { retuned_control(-100e6, 0.80, 628e6, 625e6); }));
    CHECK(check::throws([&] { retuned_control(100e6, 0.80, 680e6, 625e6); }));

    // PHASE ERROR: a lag is positive, a lead negative
    const auto ref = edges(1e-9, period, 300);
    const auto lagging = edges(1e-9 + 7e-12, period, 300);
    const auto leading = edges(1e-9 - 7e-12, period, 300);
    CHECK_NEAR(phase_errors(ref, lagging, period)[5].error, 7e-12, 1e-15);
    CHECK_NEAR(phase_errors(ref, leading, period)[5].error, -7e-12, 1e-15);

    // LOCK: an exponential settling to a 4 ps lag with a 12 ps peak-to-peak ripple
    const auto settling = edges(1e-9, period, 300, [](int i) {
        return 4e-12 + 400e-12 * std::exp(-i / 20.0) + 6e-12 * std::sin(i * 0.7);
    });
    const LockFigures lock = lock_figures(phase_errors(ref, settling, period), 0, 100);
    CHECK_NEAR(lock.static_err_ps, 4.0, 0.5);
    CHECK(lock.hold_pp_ps > 11.0 && lock.hold_pp_ps <= 12.0);
    CHECK_NEAR(lock.start_err_ps, 404.0, 0.01);
    // 400 ps * exp(-n/20) drops under 4 ps (10 ps less the ripple) near cycle 92
    CHECK(lock.lock_ns > 80 * 1.6 && lock.lock_ns < 100 * 1.6);
    CHECK(check::throws([&] { lock_figures(phase_errors(ref, settling, period), 0, 400); }));

    // START: the quarter-period delay from a free run
    const auto free_fb = edges(1.3e-9, period, 20);
    const double delay = quarter_period_delay(edges(0.2e-9, period, 20), free_fb, period, 5e-9);
    CHECK_NEAR(delay, std::fmod(1.3e-9 - 0.4e-9 - 0.2e-9 + 10 * period, period), 1e-15);

    // POWER: 2 mA at 1.8 V
    const std::vector<double> time{0, 1e-9, 2e-9};
    const std::vector<double> current{2e-3, 2e-3, 2e-3};
    CHECK_NEAR(mean_power_mw(time, current, 1.8, 0, 2e-9), 3.6, 1e-9);
    CHECK(check::throws([&] { mean_power_mw(time, current, 1.8, 1e-9, 1e-9); }));

    return check::summary("loop_figures");
}
