#include <cmath>
#include <sstream>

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

    // PRESET: the band nearest the reference at VPRESET wins, then its control voltage for it.
    // Bands 10 to 12 rise 100 MHz/V; at 0.85 V they give 600, 630 and 660 MHz.
    std::istringstream table_text(
        "band vctrl_v f_hz\n"
        "10 0.45 560e6\n10 0.85 600e6\n10 1.25 640e6\n"
        "11 0.45 590e6\n11 0.85 630e6\n11 1.25 670e6\n"
        "12 0.45 620e6\n12 0.85 660e6\n12 1.25 700e6\n");
    std::istringstream shifted_text(
        "band vctrl_v f_hz\n"
        "0 0.45 560e6\n0 0.85 600e6\n0 1.25 640e6\n"
        "1 0.45 590e6\n1 0.85 630e6\n1 1.25 670e6\n"
        "2 0.45 620e6\n2 0.85 660e6\n2 1.25 700e6\n");
    CHECK(check::throws([&] { ring_table(parse_table(table_text, "table"), "table"); }));
    const RingTable ring = ring_table(parse_table(shifted_text, "table"), "table");
    Preset preset = choose_preset(ring, 0.85, 625e6);
    CHECK(preset.band == 1);
    CHECK_NEAR(preset.vctrl, 0.85 - 0.05, 1e-9);
    // Judged at VPRESET, not mid control: at 1.05 V the bands give 620, 650 and 680 MHz
    CHECK(choose_preset(ring, 1.05, 625e6).band == 0);
    CHECK(choose_preset(ring, 1.05, 645e6).band == 1);
    CHECK(choose_preset(ring, 0.85, 655e6).band == 2);
    CHECK_NEAR(choose_preset(ring, 0.85, 655e6).vctrl, 0.85 - 0.05, 1e-9);
    CHECK_NEAR(choose_preset(ring, 0.85, 605e6).vctrl, 0.85 + 0.05, 1e-9);
    // A reference that the chosen band never reaches has no control voltage
    CHECK(check::throws([&] { choose_preset(ring, 0.85, 900e6); }));
    CHECK(check::throws([&] { choose_preset(ring, 1.3, 625e6); }));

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
