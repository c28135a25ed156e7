// Prints the pfdperiod bench's figures from the files its deck wrote in $SIGNOFF_DIR.
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "pfdcp_figures.hpp"

using namespace chequad;

int main() {
    const char* folder = std::getenv("SIGNOFF_DIR");
    if (folder == nullptr || *folder == '\0') {
        std::fprintf(stderr, "pfdperiod_figures: SIGNOFF_DIR is not set\n");
        return 2;
    }
    const std::string base = std::string(folder) + "/";

    try {
        const PhaseSweep disarmed = read_phase_sweep(base + "pfdcp_full_disarmed.txt");
        const PhaseSweep armed = read_phase_sweep(base + "pfdcp_full_armed.txt");
        const Table pulses = read_table(base + "pfdperiod_pulses.txt");
        const Table lock = read_table(base + "pfdperiod_lock.txt");
        const Table hold = read_table(base + "pfdcp_hold.txt");
        const std::vector<double> currents = code_currents_ua(read_table(base + "pfdcp_icp.txt"), "pfdcp_icp.txt");
        const Table compliance = read_table(base + "pfdcp_compliance.txt");
        if (lock.column("from_s").size() != 1) throw std::runtime_error("pfdperiod_lock.txt: not one window");

        const double supply = supply_of(hold);
        const double period_ps = reference_period(hold, supply) * 1e12;
        const double delay_ps = detector_delay_ps(pulses, supply, lock.column("from_s")[0], lock.column("to_s")[0]);

        std::printf("delay_ps = %.1f\n", delay_ps);
        std::printf("gain_outside_fc_per_ps = %.5f\n", gain_outside(armed, delay_ps, period_ps));
        std::printf("blind_ps = %.0f\n", blind_ps(disarmed, period_ps));
        std::printf("blind_armed_ps = %.0f\n", blind_ps(armed, period_ps));
        std::printf("hold_false = %d\n", false_holds(armed, supply));
        std::printf("hold_delay_ns = %.3f\n", hold_delay_ns(hold, supply));
        std::printf("icp_code4_ua = %.2f\n", currents[4]);
        std::printf("pump_mismatch_pct = %.2f\n", pump_mismatch_pct(compliance, 0.45, 1.25, "pfdcp_compliance.txt"));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pfdperiod_figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
