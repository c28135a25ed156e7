#include <cmath>
#include <string>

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
    const LockFigures lock = lock_figures(phase_errors(ref, settling, period), 0, 100, 1e-12);
    CHECK_NEAR(lock.static_err_ps, 4.0, 0.5);
    CHECK(lock.hold_pp_ps > 11.0 && lock.hold_pp_ps <= 12.0);
    CHECK_NEAR(lock.start_err_ps, 404.0, 0.01);
    // 400 ps * exp(-n/20) drops under 4 ps (10 ps less the ripple) near cycle 92
    CHECK(lock.lock_ns > 80 * 1.6 && lock.lock_ns < 100 * 1.6);
    CHECK(check::throws([&] { lock_figures(phase_errors(ref, settling, period), 0, 400, 1e-12); }));

    // WINDOW: a creep from 105 ps to a 5 ps lead with a time constant of 60 cycles moves the least-
    // squares line of a window by under 1 ps only from cycle 261 on; a lag creeps the same way.
    // The last 100 of 500 cycles are judged.
    const auto long_ref = edges(1e-9, period, 500);
    const auto leading_creep = edges(1e-9, period, 500, [](int i) { return -5e-12 - 100e-12 * std::exp(-i / 60.0); });
    const auto lagging_creep = edges(1e-9, period, 500, [](int i) { return 5e-12 + 100e-12 * std::exp(-i / 60.0); });
    const LockFigures lead = lock_figures(phase_errors(long_ref, leading_creep, period), 1e-9, 100, 1e-12);
    const LockFigures lag = lock_figures(phase_errors(long_ref, lagging_creep, period), 1e-9, 100, 1e-12);
    CHECK_NEAR(lead.flat_ns, 261 * 1.6, 0.01);
    CHECK_NEAR(lag.flat_ns, 261 * 1.6, 0.01);
    CHECK_NEAR(lead.static_err_ps, 5.062, 0.001);
    CHECK_NEAR(lag.static_err_ps, 5.062, 0.001);
    CHECK_NEAR(lead.hold_pp_ps, 100.0 * std::exp(-400 / 60.0) * (1 - std::exp(-99 / 60.0)), 0.001);
    CHECK_NEAR(error_trend(phase_errors(long_ref, leading_creep, period), 0, 100), 77.46e-12, 0.05e-12);
    CHECK_NEAR(error_trend(phase_errors(long_ref, lagging_creep, period), 0, 100), -77.46e-12, 0.05e-12);
    // A flat stretch before a later creep does not count: the error stops creeping after the later one
    const auto late_creep = edges(1e-9, period, 500, [](int i) {
        return i < 150 ? 30e-12 : -5e-12 - 100e-12 * std::exp(-(i - 150) / 30.0);
    });
    CHECK_NEAR(lock_figures(phase_errors(long_ref, late_creep, period), 1e-9, 100, 1e-12).flat_ns, 283 * 1.6, 0.01);
    // A run that ends while the error still creeps, or a limit that is not positive, fails
    const auto slow_creep = edges(1e-9, period, 300, [](int i) { return -100e-12 * std::exp(-i / 300.0); });
    CHECK(check::throws([&] { lock_figures(phase_errors(ref, slow_creep, period), 0, 100, 1e-12); }));
    CHECK(check::throws([&] { lock_figures(phase_errors(long_ref, lagging_creep, period), 1e-9, 100, 0); }));
    CHECK(check::throws([&] { error_trend(phase_errors(ref, settling, period), 250, 100); }));

    // ICP TABLE: entry k for frequency bin k, the low half holding entries 3 to 0
    const std::string octal = "localparam logic [11:0] RESET_ICP_TABLE_LOW  = 12'o3445;  // entries 3 to 0\n"
                              "localparam logic [11:0] RESET_ICP_TABLE_HIGH = 12'o0122;\n";
    const std::string swapped = "RESET_ICP_TABLE_LOW = 12'o0122;\nRESET_ICP_TABLE_HIGH = 12'o3445;\n";
    const std::string hexadecimal = "RESET_ICP_TABLE_HIGH = 12'h0_52;\nRESET_ICP_TABLE_LOW = 12'H725;\n";
    const int expected[8] = {5, 4, 4, 3, 2, 2, 1, 0};
    for (int k = 0; k < 8; ++k) {
        CHECK(reset_icp_code(octal, k) == expected[k]);
        CHECK(reset_icp_code(hexadecimal, k) == expected[k]);
        CHECK(reset_icp_code(swapped, k) == expected[(k + 4) % 8]);
    }
    CHECK(reset_icp_code("RESET_ICP_TABLE_LOW = 12'b011_100_100_101;\nRESET_ICP_TABLE_HIGH = 12'd82;\n", 0) == 5);
    // A missing, repeated, garbled or wrongly sized entry, or an entry out of range, fails
    CHECK(check::throws([&] { reset_icp_code("RESET_ICP_TABLE_LOW = 12'o3445;\n", 0); }));
    CHECK(check::throws([&] { reset_icp_code(octal + "RESET_ICP_TABLE_LOW = 12'o3445;\n", 0); }));
    CHECK(check::throws([&] { reset_icp_code("RESET_ICP_TABLE_LOW = 12'o3845;\nRESET_ICP_TABLE_HIGH = 12'o0122;\n", 0); }));
    CHECK(check::throws([&] { reset_icp_code("RESET_ICP_TABLE_LOW = 11'o3445;\nRESET_ICP_TABLE_HIGH = 12'o0122;\n", 0); }));
    CHECK(check::throws([&] { reset_icp_code("RESET_ICP_TABLE_LOW = 12'o13445;\nRESET_ICP_TABLE_HIGH = 12'o0122;\n", 0); }));
    CHECK(check::throws([&] { reset_icp_code("RESET_ICP_TABLE_LOW = {3'd3, 9'o445};\nRESET_ICP_TABLE_HIGH = 12'o0122;\n", 0); }));
    CHECK(check::throws([&] { reset_icp_code("RESET_ICP_TABLE_LOW = 12'o;\nRESET_ICP_TABLE_HIGH = 12'o0122;\n", 0); }));
    CHECK(check::throws([&] { reset_icp_code(octal, 8); }));
    CHECK(check::throws([&] { reset_icp_code(octal, -1); }));

    // FREQUENCY BINS: a window is 2048 periods in 20 ns cycles, 204.8 at 500 MHz and 128 at 800
    CHECK_NEAR(window_cycles(500e6), 204.8, 1e-9);
    CHECK_NEAR(window_cycles(800e6), 128.0, 1e-9);
    CHECK(frequency_bin_of_cycles(205) == 0);
    CHECK(frequency_bin_of_cycles(194) == 0);
    CHECK(frequency_bin_of_cycles(193) == 1);
    CHECK(frequency_bin_of_cycles(164) == 3);
    CHECK(frequency_bin_of_cycles(136) == 6);
    CHECK(frequency_bin_of_cycles(135) == 7);
    CHECK(frequency_bin_of_cycles(100) == 7);
    CHECK(frequency_bins(500e6) == std::vector<int>{0});
    CHECK(frequency_bins(625e6) == std::vector<int>{3});  // 163.8 cycles
    CHECK(frequency_bins(800e6) == std::vector<int>{7});
    CHECK(frequency_bins(530.6e6) == (std::vector<int>{0, 1}));  // 193.0 cycles, on the edge
    // the code follows the frequency both ways: a low reference takes entry 0, a high one entry 7
    CHECK(reset_icp_code_at(octal, 500e6) == 5);
    CHECK(reset_icp_code_at(octal, 800e6) == 0);
    CHECK(reset_icp_code_at(octal, 625e6) == 3);
    CHECK(check::throws([&] { reset_icp_code_at(octal, 530.6e6); }));
    CHECK(check::throws([&] { window_cycles(0); }));
    CHECK(check::throws([&] { window_cycles(-625e6); }));
    CHECK(check::throws([&] { window_cycles(std::nan("")); }));

    // START: the quarter-period delay from a free run
    const auto free_fb = edges(1.3e-9, period, 20);
    const double delay = quarter_period_delay(edges(0.2e-9, period, 20), free_fb, period, 5e-9);
    CHECK_NEAR(delay, std::fmod(1.3e-9 - 0.4e-9 - 0.2e-9 + 10 * period, period), 1e-15);
    // In lock: the reference moved by the delay meets the feedback edges with no error; a
    // feedback edge ahead of the reference wraps into the period
    const double in_phase = delay_for_error(edges(0.2e-9, period, 20), free_fb, period, 5e-9, 0);
    CHECK_NEAR(in_phase, 1.1e-9, 1e-15);
    CHECK_NEAR(phase_errors(edges(0.2e-9 + in_phase, period, 20), free_fb, period)[5].error, 0, 1e-15);
    CHECK_NEAR(delay_for_error(edges(0.2e-9, period, 20), edges(0.1e-9, period, 20), period, 5e-9, 0), 1.5e-9, 1e-15);
    CHECK(check::throws([&] { delay_for_error(edges(0.2e-9, period, 20), free_fb, period, 50e-9, 0); }));

    // HOLD: the first sample above half the supply after the start
    const std::vector<double> hold_time{0, 1e-9, 2e-9, 3e-9, 4e-9};
    const std::vector<double> hold_pulse{0, 0, 1.8, 0, 0};
    CHECK_NEAR(first_high(hold_time, hold_pulse, 0.9, 0), 2e-9, 1e-18);
    CHECK(std::isinf(first_high(hold_time, hold_pulse, 0.9, 2.5e-9)));
    CHECK(std::isinf(first_high(hold_time, std::vector<double>(5, 0.2), 0.9, 0)));
    CHECK(check::throws([&] { first_high(hold_time, std::vector<double>{0, 0}, 0.9, 0); }));
    CHECK(check::throws([&] { first_high({}, {}, 0.9, 0); }));

    // POWER: 2 mA at 1.8 V
    const std::vector<double> time{0, 1e-9, 2e-9};
    const std::vector<double> current{2e-3, 2e-3, 2e-3};
    CHECK_NEAR(mean_power_mw(time, current, 1.8, 0, 2e-9), 3.6, 1e-9);
    CHECK(check::throws([&] { mean_power_mw(time, current, 1.8, 1e-9, 1e-9); }));

    return check::summary("loop_figures");
}
