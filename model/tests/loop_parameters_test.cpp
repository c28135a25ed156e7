#include <filesystem>
#include <sstream>

#include "../loop/measure.hpp"
#include "../loop/parameters.hpp"
#include "../loop/writer.hpp"
#include "check.hpp"
#include "loop_case.hpp"

using namespace chequad;

static bool parses(const std::string& text) {
    std::istringstream in(text);
    parse_parameters(in, "case");
    return true;
}

static bool rejects(const std::string& text) {
    return check::throws([&] { parses(text); });
}

static std::string with(const std::string& name, const std::string& value) {
    auto values = loop_case::values();
    values[name] = value;
    return loop_case::text(values);
}

static std::string without(const std::string& name) {
    auto values = loop_case::values();
    values.erase(name);
    return loop_case::text(values);
}

int main() {
    // A WHOLE FILE
    const LoopParameters p = loop_case::parameters();
    CHECK_NEAR(p.filter_r_ohm, 15e3, 1e-9);
    CHECK_NEAR(p.filter_c1_f, 5e-12, 1e-24);
    CHECK(p.icp_a.size() == 8);
    CHECK_NEAR(p.pump_current_a(6, 0.3, true), 50e-6, 1e-15);
    CHECK_NEAR(p.low.armed.at(100e-12), 6e-15, 1e-21);
    CHECK_NEAR(p.high.armed.at(-125e-12), -12.5e-15, 1e-21);
    CHECK_NEAR(p.cycle_charge_c(4, 100e-12, true), 8e-15, 1e-21);
    CHECK_NEAR(p.cycle_charge_c(4, -125e-12, false), -10e-15, 1e-21);
    CHECK(p.ring.bands() == 64);

    // CURVE PHASE AT OTHER REFERENCE PERIODS
    CHECK_NEAR(sweep_phase(-700e-12, 1.6e-9, 1.6e-9), -700e-12, 1e-18);
    CHECK_NEAR(sweep_phase(300e-12, 1.25e-9, 1.6e-9), 300e-12, 1e-18);
    CHECK_NEAR(sweep_phase(625e-12, 1.25e-9, 1.6e-9), 800e-12, 1e-18);
    CHECK_NEAR(sweep_phase(-1000e-12, 2e-9, 1.6e-9), -800e-12, 1e-18);
    CHECK_NEAR(sweep_phase(700e-12, 2e-9, 1.6e-9), 600e-12, 1e-18);

    // GARBLED FILES FAIL
    CHECK(rejects(without("filter_r")));
    CHECK(rejects(without("hold_delay")));
    CHECK(rejects(with("filter_r", "15e3 kohm")));
    CHECK(rejects(with("filter_r", "15k ohm")));
    CHECK(rejects(with("filter_c1", "nan F")));
    CHECK(rejects(with("filter_c2", "-1e-12 F")));
    CHECK(rejects(with("vpreset", "0.85")));
    CHECK(rejects(loop_case::text(loop_case::values(), false)));
    CHECK(rejects(loop_case::text(loop_case::values()) + "value filter_r 15e3 ohm case\n"));
    CHECK(rejects(loop_case::text(loop_case::values()) + "value filter_q 1 ohm case\n"));
    CHECK(rejects(loop_case::text(loop_case::values()) + "mystery line\n"));
    CHECK(rejects(loop_case::text(loop_case::values()) + "table extra case a:1 b:1\n1 2\n"));
    {
        std::string cut = loop_case::text(loop_case::values());
        cut = cut.substr(0, cut.rfind("63 1.45"));  // last band loses its last point
        cut += "end\n";
        CHECK(rejects(cut));
    }
    {
        std::string short_row = loop_case::text(loop_case::values());
        const size_t at = short_row.find("table icp case code:1 current:A\n") + 33;
        short_row.insert(at, "9\n");
        CHECK(rejects(short_row));
    }
    CHECK(check::throws([] { read_parameters("/nonexistent/model.params"); }));

    // SINE FIT, known amplitude and phase
    {
        std::vector<double> time, value;
        for (int i = 0; i < 400; ++i) {
            time.push_back(i * 1e-9);
            value.push_back(3e-12 + 5e-12 * std::sin(2 * M_PI * 10e6 * time.back() + 0.7));
        }
        std::vector<double> drifting = value;
        for (size_t i = 0; i < drifting.size(); ++i) drifting[i] += 20e-12 * time[i] / 400e-9;
        const SineFit drifted = fit_sine(time, drifting, 10e6);
        CHECK_NEAR(drifted.amplitude, 5e-12, 1e-16);
        CHECK_NEAR(drifted.phase_rad, 0.7, 1e-6);
        const SineFit fit = fit_sine(time, value, 10e6);
        CHECK_NEAR(fit.amplitude, 5e-12, 1e-16);
        CHECK_NEAR(fit.phase_rad, 0.7, 1e-6);
        CHECK(check::throws([] { fit_sine({1, 2}, {1, 2}, 1); }));
    }

    // -3 dB POINT AND PEAKING
    {
        const std::vector<double> f = {1e6, 10e6, 20e6, 40e6};
        CHECK_NEAR(minus_3db_hz(f, {0, 0.5, -1, -5}), std::exp(std::log(20e6) + 0.5 * std::log(2.0)), 1);
        CHECK_NEAR(minus_3db_hz(f, {0, -3, -6, -9}), 10e6, 1e-3);
        CHECK_NEAR(peaking_db({0.1, 1.3, -2, -5}), 1.3, 1e-12);
        CHECK_NEAR(peaking_db({-0.1, -1, -2}), 0, 1e-12);
        CHECK(check::throws([&] { minus_3db_hz(f, {0, -1, -2, -2.9}); }));
        CHECK(check::throws([&] { minus_3db_hz(f, {-4, -5, -6, -7}); }));
        CHECK(check::throws([&] { minus_3db_hz({1e6, 1e6}, {0, -5}); }));
    }

    // SETTLING, WORST, DRIFT
    {
        const std::vector<double> t = {0, 10, 20, 30, 40, 50};
        CHECK_NEAR(settling_time(t, {50, -30, 10, -25, 5, -4}, 0, 20), 40, 1e-12);
        CHECK_NEAR(settling_time(t, {50, -30, 10, -25, 5, -4}, 15, 20), 25, 1e-12);
        CHECK(check::throws([&] { settling_time(t, {5, 5, 5, 5, 5, 30}, 0, 20); }));

        Worst first, second;
        first.add(120, "a");
        first.add(250, "b");
        second.add(250, "b");
        second.add(120, "a");
        CHECK(first.value == 250 && first.name == "b");
        CHECK(second.value == 250 && second.name == "b");
        CHECK(check::throws([] { Worst w; w.add(std::nan(""), "x"); }));

        std::vector<double> edges;
        for (int i = 0; i <= 32; ++i) edges.push_back(i * 1.6e-9);
        for (int i = 1; i <= 16; ++i) edges.push_back(edges.back() + 1.6e-9 / 1.02);
        CHECK_NEAR(window_drift(edges, 16, 625e6), 0.02, 1e-9);
        CHECK(check::throws([&] { window_drift({0, 1}, 16, 625e6); }));
    }

    // HOLD DELAY: REF rises at 0, 1.6 and 3.2 ns, HOLD at 6.3 ns: 1.5 ns after the missing edge
    {
        std::vector<double> time, ref, hold;
        for (int i = 0; i <= 1000; ++i) {
            const double t = i * 10e-12;
            const double phase = std::fmod(t + 0.8e-9, 1.6e-9);
            time.push_back(t);
            ref.push_back(t < 4e-9 && phase >= 0.8e-9 ? 1.8 : 0.0);
            hold.push_back(t >= 6.3e-9 ? 1.8 : 0.0);
        }
        CHECK_NEAR(hold_delay_s(time, ref, hold, 1.8, 1.6e-9), 1.5e-9, 11e-12);
        CHECK(check::throws([&] { hold_delay_s(time, ref, std::vector<double>(time.size(), 0.0), 1.8, 1.6e-9); }));
        CHECK(check::throws([&] { hold_delay_s(time, std::vector<double>(time.size(), 0.0), hold, 1.8, 1.6e-9); }));
    }

    // DRIFT OVER RUNS OF EDGES: the gap of a stopped ring splits the windows
    {
        std::vector<double> edges;
        for (int i = 0; i <= 32; ++i) edges.push_back(i * 1.6e-9);
        const double restart = edges.back() + 1e-6;
        for (int i = 0; i <= 32; ++i) edges.push_back(restart + i * 1.6e-9 / 0.97);
        CHECK_NEAR(window_drift_runs(edges, 16, 625e6), 0.03, 1e-9);
        std::vector<double> reversed_order;
        for (int i = 0; i <= 32; ++i) reversed_order.push_back(i * 1.6e-9 / 0.97);
        for (int i = 0; i <= 32; ++i) reversed_order.push_back(reversed_order[32] + 1e-6 + i * 1.6e-9);
        CHECK_NEAR(window_drift_runs(reversed_order, 16, 625e6), 0.03, 1e-9);
        CHECK(check::throws([] { window_drift_runs({0, 1e-9, 1e-6}, 16, 625e6); }));
    }

    // NAME AND VALUE FILES
    {
        const std::string good = "/tmp/loop_parameters_test_named.txt";
        std::ofstream(good) << "name value\nfilter_r_ohm 15010\nvpreset_v 0.85\n";
        CHECK_NEAR(read_named_value(good, "vpreset_v"), 0.85, 1e-12);
        CHECK(check::throws([&] { read_named_value(good, "filter_c1_f"); }));
        std::ofstream(good) << "name value\nfilter_r_ohm 15k\n";
        CHECK(check::throws([&] { read_named_value(good, "filter_r_ohm"); }));
        std::ofstream(good) << "name number\nfilter_r_ohm 15010\n";
        CHECK(check::throws([&] { read_named_value(good, "filter_r_ohm"); }));
        std::ofstream(good) << "name value\nfilter_r_ohm 15010\nfilter_r_ohm 15020\n";
        CHECK(check::throws([&] { read_named_value(good, "filter_r_ohm"); }));
        std::remove(good.c_str());
    }

    // UNEVEN CHARGE TABLE: 5 ps points near lock between 50 ps ones
    {
        std::string even;
        for (const char* name : {"charge_armed_low", "charge_disarmed_low", "charge_armed_high", "charge_disarmed_high"})
            even += loop_case::curve(name, loop_case::kCharge);
        std::string text = loop_case::text(loop_case::values(), true, even);
        const std::string near = "-5e-11 -4e-15\n0 0\n";
        for (size_t at = text.find(near); at != std::string::npos; at = text.find(near, at + 1))
            text.replace(at, near.size(), "-5e-11 -4e-15\n-5e-12 -1e-15\n0 0\n5e-12 2e-15\n");
        std::istringstream in(text);
        const LoopParameters uneven = parse_parameters(in, "uneven");
        for (const ChargeCurve* curve : {&uneven.low.armed, &uneven.high.disarmed}) {
            CHECK_NEAR(curve->at(-2.5e-12), -0.5e-15, 1e-24);
            CHECK_NEAR(curve->at(2.5e-12), 1e-15, 1e-24);
            CHECK_NEAR(curve->at(-27.5e-12), -2.5e-15, 1e-24);
            CHECK_NEAR(curve->at(27.5e-12), 2e-15 + (4e-15 - 2e-15) * 22.5 / 45, 1e-24);
        }
        std::string falling = loop_case::text(loop_case::values());
        const size_t at = falling.find("0 0\n");
        falling.replace(at, 4, "0 0\n-1e-12 0\n");
        CHECK(rejects(falling));
    }

    // FINE SWEEP SPLICED INTO THE WHOLE PERIOD
    {
        PhaseSweep whole, rising, falling;
        for (int k = -4; k < 4; ++k) whole.phase_ps.push_back(k * 200), whole.charge_fc.push_back(k * 10), whole.hold_v.push_back(0);
        for (int k = -2; k <= 2; ++k) {
            rising.phase_ps.push_back(k * 50), rising.charge_fc.push_back(k * 3 + 0.2), rising.hold_v.push_back(0);
            falling.phase_ps.push_back(k * 50), falling.charge_fc.push_back(k * 3 - (k == 1 ? 0.6 : 0.2)), falling.hold_v.push_back(0);
        }
        const FineSweep fine = fine_sweep(rising, falling);
        CHECK_NEAR(fine.mean.charge_fc[0], -6, 1e-12);
        CHECK_NEAR(fine.mean.charge_fc[3], 2.8, 1e-12);
        CHECK_NEAR(fine.history_fc, 0.8, 1e-12);
        CHECK_NEAR(fine.history_phase_ps, 50, 1e-12);
        const FineSweep swapped = fine_sweep(falling, rising);
        CHECK_NEAR(swapped.history_fc, 0.8, 1e-12);
        CHECK_NEAR(swapped.history_phase_ps, 50, 1e-12);

        const PhaseSweep joined = spliced(whole, fine.mean);
        const std::vector<double> phases = {-800, -600, -400, -200, -100, -50, 0, 50, 100, 200, 400, 600};
        CHECK(joined.phase_ps == phases);
        CHECK_NEAR(joined.charge_fc[3], -10, 1e-12);
        CHECK_NEAR(joined.charge_fc[6], 0, 1e-12);
        CHECK_NEAR(joined.charge_fc[9], 10, 1e-12);

        PhaseSweep shifted = falling;
        shifted.phase_ps[4] = 105;
        CHECK(check::throws([&] { fine_sweep(rising, shifted); }));
        PhaseSweep wide = fine.mean;
        wide.phase_ps[4] = 700;
        CHECK(check::throws([&] { spliced(whole, wide); }));
        CHECK(check::throws([&] { spliced(whole, PhaseSweep{{0}, {0}, {0}}); }));
    }

    // DETECTOR CURVES AT TWO CODES
    // Codes 2 and 6 deliver 30 and 50 uA; code 4 (40 uA) lies halfway, code 3 a quarter of the
    // way, code 7 (55 uA) a quarter beyond. Each curve is a slope and a charge-sharing offset.
    {
        auto parsed = [](const std::map<std::string, std::string>& values, const std::string& charge) {
            std::istringstream in(loop_case::text(values, true, charge));
            return parse_parameters(in, "case");
        };
        auto pair = [](const std::string& end, double slope, double offset, double disarmed_extra = 0) {
            return loop_case::curve("charge_armed" + end, slope, offset) +
                   loop_case::curve("charge_disarmed" + end, slope, offset + disarmed_extra);
        };
        // disarmed: +0.4 fC more at code 2, +0.8 fC more at code 6
        const std::string low = pair("_low", 60e-6, 2e-15, 0.4e-15), high = pair("_high", 100e-6, -1e-15, 0.8e-15);

        // rising with the current, the tables in either order
        for (const std::string& charge : {low + high, high + low}) {
            const LoopParameters two = parsed(loop_case::values(), charge);
            CHECK(two.low.code == 2 && two.high.code == 6);
            CHECK_NEAR(two.cycle_charge_c(2, 100e-12, true), 6e-15 + 2e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(6, 100e-12, true), 10e-15 - 1e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(4, 100e-12, true), 8e-15 + 0.5e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(4, -100e-12, false), -8e-15 + 0.5e-15 + 0.6e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(6, 100e-12, false), 10e-15 - 1e-15 + 0.8e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(2, 100e-12, false), 6e-15 + 2e-15 + 0.4e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(4, 0, true), 0.5e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(3, 100e-12, true), 7e-15 + 1.25e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(7, -100e-12, true), -11e-15 - 1.75e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(0, 100e-12, true), 4e-15 + 3.5e-15, 1e-21);
            CHECK(check::throws([&] { two.cycle_charge_c(8, 0, true); }));
            CHECK(check::throws([&] { two.cycle_charge_c(-1, 0, true); }));
        }

        // falling with the current: the larger curve at the lower code
        {
            const LoopParameters two = parsed(loop_case::values(), pair("_high", 60e-6, 2e-15) + pair("_low", 100e-6, -1e-15));
            CHECK_NEAR(two.cycle_charge_c(2, 100e-12, true), 10e-15 - 1e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(4, 100e-12, true), 8e-15 + 0.5e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(3, 100e-12, false), 9e-15 - 0.25e-15, 1e-21);
            CHECK_NEAR(two.cycle_charge_c(6, -100e-12, true), -6e-15 + 2e-15, 1e-21);
        }

        // one code: the same curve twice, scaled by the current
        {
            auto values = loop_case::values();
            values["detector_code_low"] = values["detector_code_high"] = "4 1";
            const LoopParameters one = parsed(values, pair("_low", 80e-6, 0) + pair("_high", 80e-6, 0));
            CHECK_NEAR(one.cycle_charge_c(4, 100e-12, true), 8e-15, 1e-21);
            CHECK_NEAR(one.cycle_charge_c(6, -100e-12, true), -10e-15, 1e-21);
            CHECK_NEAR(one.cycle_charge_c(0, 100e-12, false), 4e-15, 1e-21);
            CHECK(rejects(loop_case::text(values, true, pair("_low", 80e-6, 0) + pair("_high", 80e-6, 1e-16))));
        }

        // missing or garbled curves and codes
        CHECK(rejects(without("detector_code_high")));
        CHECK(rejects(without("detector_code_low")));
        CHECK(rejects(with("detector_code_low", "2.5 1")));
        CHECK(rejects(with("detector_code_high", "8 1")));
        CHECK(rejects(with("detector_code_low", "2 A")));
        CHECK(rejects(with("detector_code_low", "7 1")));  // above the high code
        CHECK(rejects(loop_case::text(loop_case::values(), true, low)));
        CHECK(rejects(loop_case::text(loop_case::values(), true, low + loop_case::curve("charge_armed_high", 100e-6))));
        CHECK(rejects(loop_case::text(loop_case::values(), true, low + high + loop_case::curve("charge_armed_high", 1e-6))));
        CHECK(rejects(loop_case::text(loop_case::values(), true, "")));
        {
            std::string garbled = loop_case::text(loop_case::values(), true, low + high);
            const size_t at = garbled.find("table charge_armed_high");
            garbled.insert(garbled.find('\n', at) + 1, "-9e-10 x\n");
            CHECK(rejects(garbled));
            std::string short_row = loop_case::text(loop_case::values(), true, low + high);
            short_row.insert(short_row.find('\n', short_row.find("table charge_disarmed_low")) + 1, "-9e-10\n");
            CHECK(rejects(short_row));
            std::string half = loop_case::text(loop_case::values(), true, low + high);
            const size_t from = half.find("table charge_disarmed_high");
            const size_t cut = half.find("\n0 ", from) + 1;
            half.replace(cut, half.find("end\n", cut) - cut, "");  // the positive half of the period lost
            CHECK(rejects(half));
        }
    }

    // FINE SWEEP CODES AND THE WHOLE PERIOD SCALED
    {
        const std::string folder = "/tmp/loop_parameters_test_codes";
        std::filesystem::create_directories(folder);
        const std::string path = folder + "/pfdcp_fine_codes.txt";
        std::ofstream(path) << "name value\ncode_low 1\ncode_high 3\n";
        CHECK(fine_codes(folder) == std::pair(1, 3));
        std::ofstream(path) << "name value\ncode_low 3\ncode_high 3\n";
        CHECK(fine_codes(folder) == std::pair(3, 3));
        std::ofstream(path) << "name value\ncode_low 3\ncode_high 1\n";
        CHECK(check::throws([&] { fine_codes(folder); }));
        std::ofstream(path) << "name value\ncode_low 1.5\ncode_high 3\n";
        CHECK(check::throws([&] { fine_codes(folder); }));
        std::ofstream(path) << "name value\ncode_low 1\n";
        CHECK(check::throws([&] { fine_codes(folder); }));
        std::filesystem::remove_all(folder);
        CHECK(check::throws([&] { fine_codes(folder); }));

        const PhaseSweep half = scaled(PhaseSweep{{-100, 0, 100}, {-8, 1, 10}, {0, 0, 0}}, 0.5);
        CHECK(half.charge_fc == std::vector<double>({-4, 0.5, 5}));
        CHECK(half.phase_ps == std::vector<double>({-100, 0, 100}));
    }

    // DIFFERENCE FROM A CASE FILE
    {
        const LoopParameters same = loop_case::parameters();
        CHECK_NEAR(largest_difference(same, same).relative, 0, 0);
        CHECK(largest_difference(same, same).name.empty());

        auto parsed = [](const std::string& text) {
            std::istringstream in(text);
            return parse_parameters(in, "case");
        };
        auto values = loop_case::values();
        values["filter_r"] = "16.5e3 ohm";  // 10% up
        values["filter_c1"] = "4e-12 F";    // 20% down
        const LoopParameters changed = parsed(loop_case::text(values));
        CHECK_NEAR(largest_difference(changed, same).relative, 0.2, 1e-12);
        CHECK(largest_difference(changed, same).name == "filter_c1");
        CHECK_NEAR(largest_difference(same, changed).relative, 0.2, 1e-12);
        CHECK(largest_difference(same, changed).name == "filter_c1");

        values = loop_case::values();
        values["filter_r"] = "12e3 ohm";    // 20% down
        values["filter_c1"] = "5.5e-12 F";  // 10% up
        const LoopParameters reversed = parsed(loop_case::text(values));
        CHECK_NEAR(largest_difference(reversed, same).relative, 0.2, 1e-12);
        CHECK(largest_difference(reversed, same).name == "filter_r");

        LoopParameters longer = same;
        longer.high.armed.phase_s.push_back(0.8e-9);
        longer.high.armed.charge_c.push_back(0);
        CHECK_NEAR(largest_difference(longer, same).relative, 1, 0);
        CHECK(largest_difference(longer, same).name.find("charge_armed_high") == 0);

        LoopParameters recoded = same;
        recoded.low.code = 3;
        CHECK_NEAR(largest_difference(same, recoded).relative, 1, 0);
        CHECK(largest_difference(same, recoded).name.find("detector_code_low") == 0);

        LoopParameters ring = same;
        ring.ring.f_hz[10][3] *= 1.5;  // half a band's value, against the table's largest entry
        const double largest = ring.ring.f_hz[63].back();
        CHECK_NEAR(largest_difference(same, ring).relative, (ring.ring.f_hz[10][3] / 1.5 * 0.5) / largest, 1e-12);

        CHECK(check::throws([&] { largest_difference(same, parsed(with("filter_r", "15k ohm"))); }));
        CHECK(check::throws([&] { largest_difference(same, read_parameters("/nonexistent/model_tt.params")); }));
        CHECK(check::throws([&] { largest_difference(same, parsed(without("qed_offset"))); }));
    }

    return check::summary("loop_parameters");
}
