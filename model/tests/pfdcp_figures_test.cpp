#include <cmath>
#include <sstream>
#include <string>

#include "../measure/pfdcp_figures.hpp"
#include "check.hpp"

using namespace chequad;

namespace {

// Ideal detector: UP lasts d + phi, DN d - phi, 0.04 fC/ps of pump current.
double ideal_charge(double phase, double delay) {
    const double up = std::max(0.0, delay + phase);
    const double down = std::max(0.0, delay - phase);
    return 0.04 * (up - down);
}

PhaseSweep sweep_of(double first, double step, int count, double (*charge)(double)) {
    PhaseSweep sweep;
    for (int i = 0; i < count; ++i) {
        const double phase = first + step * i;
        sweep.phase_ps.push_back(phase);
        sweep.charge_fc.push_back(charge(phase));
        sweep.hold_v.push_back(0);
    }
    return sweep;
}

double ideal_100(double phase) { return ideal_charge(phase, 100); }
double ideal_100_swapped(double phase) { return -ideal_charge(phase, 100); }
double dead_3(double phase) { return std::fabs(phase) <= 3 ? 0 : 0.08 * (phase - std::copysign(3.0, phase)); }
double offset_7(double phase) { return 0.08 * (phase + 7); }

// Ideal detectors locking at -45 and +45 ps: 5 ps from the lock point pumps only 0.4 fC,
// under 2% of the largest charge.
double offset_45(double phase) { return ideal_charge(std::remainder(phase + 45, 1600), 100); }
double offset_45_late(double phase) { return ideal_charge(std::remainder(phase - 45, 1600), 100); }

// Ideal detector over one period (T = 1600 ps), blind from 700 to 900 ps, 10 fC a side.
double blind_armed(double phase) {
    if (std::fabs(phase) < 25 || std::fabs(phase) >= 700) return 0;
    return phase > 0 ? 10 : -10;
}

// The same with UP forced where neither cell pulses.
double blind_forced(double phase) {
    if (std::fabs(phase) >= 700) return 30;
    return blind_armed(phase);
}

std::string wave_text(const std::string& header, const std::vector<std::vector<double>>& rows) {
    std::ostringstream text;
    text << header << "\n";
    for (const auto& row : rows) {
        for (double v : row) text << v << " ";
        text << "\n";
    }
    return text.str();
}

// Level of a square wave that toggles at the given times, with 10 ps linear edges.
double square(double t, const std::vector<double>& changes, double high) {
    double level = 0;
    for (double change : changes) {
        const double next = high - level;
        if (t < change) break;
        if (t < change + 10e-12) return level + (next - level) * (t - change) / 10e-12;
        level = next;
    }
    return level;
}

}  // namespace

int main() {
    // SLOPE OF THE IDEAL DETECTOR: outside +-d 0.04, mean 32 fC over 600 ps
    const PhaseSweep coarse = sweep_of(-300, 25, 25, ideal_100);
    CHECK_NEAR(mean_slope(coarse), 32.0 / 600, 1e-9);
    CHECK_NEAR(slope_min_rel(coarse), 0.04 / (32.0 / 600), 1e-9);
    CHECK(slope_min_rel(sweep_of(-300, 25, 25, ideal_100_swapped)) < 0);

    // SMALLEST SLOPE PICKED whichever side the worse dip is on
    PhaseSweep dips = coarse;
    dips.charge_fc[4] -= 0.5;   // step 3-4 at 0.02, step 4-5 at 0.06
    dips.charge_fc[20] -= 1.5;  // step 19-20 at -0.02
    const double worst = (0.04 - 1.5 / 25) / (32.0 / 600);
    CHECK_NEAR(slope_min_rel(dips), worst, 1e-9);
    PhaseSweep dips_swapped = coarse;
    dips_swapped.charge_fc[4] -= 1.5;
    dips_swapped.charge_fc[20] -= 0.5;
    CHECK_NEAR(slope_min_rel(dips_swapped), worst, 1e-9);

    // GAIN INSIDE AND OUTSIDE +-d: 0.08 on the 1 ps sweep, 0.04 from 125 to 575 ps
    const PhaseSweep around_lock = sweep_of(-20, 1, 41, ideal_100);
    const PhaseSweep period_sweep = sweep_of(-800, 50, 32, ideal_100);
    CHECK_NEAR(gain_inside(around_lock), 0.08, 1e-9);
    CHECK_NEAR(gain_outside(period_sweep, 100, 1600), 0.04, 1e-9);
    PhaseSweep lopsided = period_sweep;
    for (size_t i = 0; i < lopsided.size(); ++i)
        if (lopsided.phase_ps[i] > 0) lopsided.charge_fc[i] *= 2;  // 0.08 on the UP side
    CHECK_NEAR(gain_outside(lopsided, 100, 1600), 0.06, 1e-9);
    PhaseSweep lopsided_down = period_sweep;
    for (size_t i = 0; i < lopsided_down.size(); ++i)
        if (lopsided_down.phase_ps[i] < 0) lopsided_down.charge_fc[i] *= 2;  // 0.08 on the DN side
    CHECK_NEAR(gain_outside(lopsided_down, 100, 1600), 0.06, 1e-9);
    CHECK(check::throws([&] { gain_outside(period_sweep, 0, 1600); }));
    CHECK(check::throws([&] { gain_outside(period_sweep, 370, 1600); }));

    // DEAD ZONE AND OFFSET on the 1 ps sweep
    const PhaseSweep fine = sweep_of(-20, 1, 41, ideal_100);
    CHECK_NEAR(dead_zone_ps(fine), 0, 1e-9);
    CHECK_NEAR(zero_charge_phase_ps(fine), 0, 1e-9);
    const PhaseSweep dead = sweep_of(-20, 1, 41, dead_3);
    CHECK_NEAR(dead_zone_ps(dead), 6, 1e-9);
    const PhaseSweep offset = sweep_of(-20, 1, 41, offset_7);
    CHECK_NEAR(zero_charge_phase_ps(offset), -7, 1e-9);
    CHECK_NEAR(dead_zone_ps(offset), 0, 1e-9);
    PhaseSweep shifted = sweep_of(-20, 1, 41, ideal_100);
    for (double& q : shifted.charge_fc) q += 0.04;
    CHECK_NEAR(zero_charge_phase_ps(shifted), -0.5, 1e-9);
    CHECK(check::throws([] { zero_charge_phase_ps(sweep_of(-20, 1, 41, ideal_100_swapped)); }));
    CHECK(check::throws([] { dead_zone_ps(sweep_of(-20, 1, 41, ideal_100_swapped)); }));

    // DEAD ZONE AT AN END of the sweep: 6 ps wide one step inside, an error when it reaches either end
    CHECK_NEAR(dead_zone_ps(sweep_of(-4, 1, 21, dead_3)), 6, 1e-9);
    CHECK_NEAR(dead_zone_ps(sweep_of(-16, 1, 21, dead_3)), 6, 1e-9);
    CHECK(check::throws([] { dead_zone_ps(sweep_of(-3, 1, 21, dead_3)); }));
    CHECK(check::throws([] { dead_zone_ps(sweep_of(-17, 1, 21, dead_3)); }));

    // BLIND PHASES over one period: 700 to 900 ps zero, then 100 ps pushed the long way
    const PhaseSweep armed = sweep_of(-800, 50, 32, blind_armed);
    CHECK_NEAR(blind_ps(armed, 1600), 250, 1e-9);
    const PhaseSweep forced = sweep_of(-800, 50, 32, blind_forced);
    CHECK_NEAR(blind_ps(forced, 1600), 100, 1e-9);
    PhaseSweep two_runs = sweep_of(-800, 50, 32, blind_forced);
    two_runs.charge_fc[10] = 0;   // -300 alone
    two_runs.charge_fc[20] = -10; // 200 alone: the longer run (-750, -700) comes first
    CHECK_NEAR(blind_ps(two_runs, 1600), 100, 1e-9);
    two_runs.charge_fc[21] = 0;   // 200 to 300: the longer run comes last
    two_runs.charge_fc[22] = 0;
    CHECK_NEAR(blind_ps(two_runs, 1600), 150, 1e-9);
    CHECK_NEAR(blind_ps(sweep_of(-800, 50, 32, ideal_100_swapped), 1600), 750, 1e-9);
    CHECK(check::throws([&] { blind_ps(armed, 3200); }));

    // LOCK POINT moved by a static offset: the phase next to it is not blind
    const PhaseSweep offset_sweep = sweep_of(-800, 50, 32, offset_45);
    CHECK_NEAR(lock_phase_ps(offset_sweep), -45, 1e-9);
    CHECK_NEAR(blind_ps(offset_sweep, 1600), 0, 1e-9);
    const PhaseSweep offset_mirror = sweep_of(-800, 50, 32, offset_45_late);
    CHECK_NEAR(lock_phase_ps(offset_mirror), 45, 1e-9);
    CHECK_NEAR(blind_ps(offset_mirror, 1600), 0, 1e-9);

    // FALSE HOLDS
    PhaseSweep holds = armed;
    holds.hold_v[3] = 1.7;
    holds.hold_v[30] = 0.95;
    holds.hold_v[12] = 0.85;
    CHECK(false_holds(holds, 1.8) == 2);
    CHECK(false_holds(armed, 1.8) == 0);

    // DETECTOR DELAY from two pulses each: UP 130 ps, DN 70 ps
    {
        std::vector<std::vector<double>> rows;
        for (int step = 0; step <= 4000; ++step) {
            const double t = step * 1e-12;
            rows.push_back({t, square(t, {1e-9, 1.13e-9, 2.6e-9, 2.73e-9}, 1.8),
                            square(t, {1e-9, 1.07e-9, 2.6e-9, 2.67e-9}, 1.8)});
        }
        std::istringstream text(wave_text("time v(xdut.up) v(xdut.dn)", rows));
        const Table pulses = parse_table(text, "pulses");
        CHECK_NEAR(detector_delay_ps(pulses, 1.8), 100, 1e-6);
        CHECK(check::throws([&] { detector_delay_ps(pulses, 1.8, 3e-9, 4e-9); }));
        // second pair UP 150 ps, DN 90 ps: each window reads its own pair
        std::vector<std::vector<double>> uneven;
        for (int step = 0; step <= 4000; ++step) {
            const double t = step * 1e-12;
            uneven.push_back({t, square(t, {1e-9, 1.13e-9, 2.6e-9, 2.75e-9}, 1.8),
                              square(t, {1e-9, 1.07e-9, 2.6e-9, 2.69e-9}, 1.8)});
        }
        std::istringstream uneven_text(wave_text("time v(xdut.up) v(xdut.dn)", uneven));
        const Table two_pairs = parse_table(uneven_text, "two pairs");
        CHECK_NEAR(detector_delay_ps(two_pairs, 1.8), 110, 1e-6);
        CHECK_NEAR(detector_delay_ps(two_pairs, 1.8, 0.5e-9, 1.5e-9), 100, 1e-6);
        CHECK_NEAR(detector_delay_ps(two_pairs, 1.8, 2e-9, 3e-9), 120, 1e-6);
        std::istringstream flat("time v(xdut.up) v(xdut.dn)\n0 0 0\n1e-9 0 0\n");
        CHECK(check::throws([&] { detector_delay_ps(parse_table(flat, "flat"), 1.8); }));
    }

    // HOLD DELAY: REF at 0.1, 1.7, 3.3 ns, then missing at 4.9; HOLD at 6.2 ns
    {
        const std::vector<double> ref_changes{0.1e-9, 0.9e-9, 1.7e-9, 2.5e-9, 3.3e-9, 4.1e-9};
        std::vector<std::vector<double>> rows, never;
        for (int step = 0; step <= 8000; ++step) {
            const double t = step * 1e-12;
            const double ref = square(t, ref_changes, 1.8);
            rows.push_back({t, ref, square(t, {6.2e-9}, 1.8)});
            never.push_back({t, ref, 0});
        }
        std::istringstream text(wave_text("time v(ref) v(hold)", rows));
        const Table wave = parse_table(text, "hold");
        CHECK_NEAR(supply_of(wave), 1.8, 1e-12);
        CHECK_NEAR(reference_period(wave, 1.8), 1.6e-9, 1e-15);
        CHECK_NEAR(hold_delay_ns(wave, 1.8), 1.3, 1e-6);
        std::istringstream quiet(wave_text("time v(ref) v(hold)", never));
        CHECK(check::throws([&] { hold_delay_ns(parse_table(quiet, "quiet"), 1.8); }));
    }

    // PUMP CURRENT BY CODE: 20 uA at code 0, 5.5 uA a step
    {
        std::ostringstream rows;
        rows << "code current_ua\n";
        for (int code = 0; code < 8; ++code) rows << code << " " << 20 + 5.5 * code << "\n";
        std::istringstream text(rows.str());
        const std::vector<double> currents = code_currents_ua(parse_table(text, "icp"), "icp");
        CHECK_NEAR(currents[4], 42, 1e-9);
        CHECK_NEAR(currents[0], 20, 1e-9);
        std::istringstream swapped("code current_ua\n0 20\n1 25.5\n2 31\n3 36.5\n5 42\n4 47.5\n6 53\n7 58.5\n");
        CHECK(check::throws([&] { code_currents_ua(parse_table(swapped, "swapped"), "swapped"); }));
        std::istringstream falling("code current_ua\n0 20\n1 25.5\n2 31\n3 36.5\n4 42\n5 41\n6 53\n7 58.5\n");
        CHECK(check::throws([&] { code_currents_ua(parse_table(falling, "falling"), "falling"); }));
        std::istringstream short_list("code current_ua\n0 20\n1 25.5\n");
        CHECK(check::throws([&] { code_currents_ua(parse_table(short_list, "short"), "short"); }));
    }

    // PUMP MISMATCH: 40 uA UP; DN 2% low at 0.5 V and 4% high at 1.2 V; 30% off outside the range
    {
        const std::string header = "vctrl_v up_ua dn_ua\n";
        std::istringstream text(header + "0.2 40 28\n0.5 40 39.2\n0.85 40 40\n1.2 40 41.6\n1.6 40 28\n");
        const double expected = 100 * 1.6 / 40.8;
        CHECK_NEAR(pump_mismatch_pct(parse_table(text, "compliance"), 0.45, 1.25, "compliance"), expected, 1e-9);
        std::istringstream reversed(header + "0.2 28 40\n0.5 41.6 40\n0.85 40 40\n1.2 39.2 40\n1.6 28 40\n");
        CHECK_NEAR(pump_mismatch_pct(parse_table(reversed, "reversed"), 0.45, 1.25, "reversed"), expected, 1e-9);
        std::istringstream outside(header + "0.2 40 28\n1.6 40 28\n");
        CHECK(check::throws([&] { pump_mismatch_pct(parse_table(outside, "outside"), 0.45, 1.25, "outside"); }));
        std::istringstream unordered(header + "0.85 40 40\n0.5 40 40\n");
        CHECK(check::throws([&] { pump_mismatch_pct(parse_table(unordered, "unordered"), 0.45, 1.25, "unordered"); }));
        std::istringstream dead(header + "0.85 40 0\n");
        CHECK(check::throws([&] { pump_mismatch_pct(parse_table(dead, "dead"), 0.45, 1.25, "dead"); }));
    }

    // MISSING OR GARBLED INPUT
    CHECK(check::throws([] { read_phase_sweep("/nonexistent/pfdcp_coarse.txt"); }));
    std::istringstream garbled("phi_ps charge_fc hold_v\n-25 -1.0 0\n0 x 0\n");
    CHECK(check::throws([&] { phase_sweep(parse_table(garbled, "garbled"), "garbled"); }));
    std::istringstream no_column("phi_ps charge_fc\n-25 -1.0\n0 0.5\n");
    CHECK(check::throws([&] { phase_sweep(parse_table(no_column, "no_column"), "no_column"); }));
    std::istringstream falling("phi_ps charge_fc hold_v\n0 1 0\n-25 -1 0\n");
    CHECK(check::throws([&] { phase_sweep(parse_table(falling, "falling"), "falling"); }));
    std::istringstream uneven("phi_ps charge_fc hold_v\n-25 -1 0\n0 0 0\n50 1 0\n");
    CHECK(check::throws([&] { phase_sweep(parse_table(uneven, "uneven"), "uneven"); }));
    std::istringstream single("phi_ps charge_fc hold_v\n0 1 0\n");
    CHECK(check::throws([&] { phase_sweep(parse_table(single, "single"), "single"); }));

    return check::summary("pfdcp_figures");
}
