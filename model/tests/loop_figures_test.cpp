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

    // PRESET: nearest mid frequency wins, in either table order
    std::vector<BandRow> rows{{10, 560e6, 600e6, 640e6}, {11, 590e6, 630e6, 670e6}, {12, 620e6, 660e6, 700e6}};
    Preset preset = choose_preset(rows, 625e6);
    CHECK(preset.band == 11);
    CHECK_NEAR(preset.vctrl, 0.85 - 0.4 * 5.0 / 40.0, 1e-9);
    std::vector<BandRow> reversed(rows.rbegin(), rows.rend());
    CHECK(choose_preset(reversed, 625e6).band == 11);
    CHECK(choose_preset(rows, 655e6).band == 12);
    CHECK_NEAR(choose_preset(rows, 655e6).vctrl, 0.85 - 0.4 * 5.0 / 40.0, 1e-9);
    CHECK_NEAR(choose_preset(rows, 605e6).vctrl, 0.85 + 0.4 * 5.0 / 40.0, 1e-9);
    CHECK_NEAR(choose_preset(rows, 900e6).vctrl, 1.25, 1e-12);
    std::vector<BandRow> falling{{3, 640e6, 600e6, 560e6}};
    CHECK(check::throws([&] { choose_preset(falling, 600e6); }));
    CHECK(check::throws([] { choose_preset({}, 600e6); }));

    std::istringstream table_text("band f_low_hz f_mid_hz f_high_hz\n0 3.5e8 3.8e8 4.1e8\n1 3.6e8 3.9e8 4.2e8\n");
    CHECK(band_rows(parse_table(table_text, "table")).size() == 2);
    std::istringstream wrong_header("code f_low_hz f_mid_hz f_high_hz\n0 3.5e8 3.8e8 4.1e8\n");
    CHECK(check::throws([&] { band_rows(parse_table(wrong_header, "wrong")); }));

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
