// Prints the pfdcp bench's figures from the files its deck wrote in $SIGNOFF_DIR.
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "pfdcp_figures.hpp"

using namespace chequad;

int main() {
    const char* folder = std::getenv("SIGNOFF_DIR");
    if (folder == nullptr || *folder == '\0') {
        std::fprintf(stderr, "pfdcp_figures: SIGNOFF_DIR is not set\n");
        return 2;
    }
    const std::string base = std::string(folder) + "/";

    try {
        const PhaseSweep coarse = read_phase_sweep(base + "pfdcp_coarse.txt");
        const PhaseSweep fine = read_phase_sweep(base + "pfdcp_fine.txt");
        const Table pulses = read_table(base + "pfdcp_pulses.txt");

        const double supply = supply_of(pulses);
        std::printf("slope_min_rel = %.4f\n", slope_min_rel(coarse));
        std::printf("dead_zone_ps = %.1f\n", dead_zone_ps(fine));
        std::printf("delay_ps = %.1f\n", detector_delay_ps(pulses, supply));
        std::printf("gain_inside_fc_per_ps = %.5f\n", gain_inside(fine));
        std::printf("static_offset_ps = %.1f\n", zero_charge_phase_ps(fine));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pfdcp_figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
