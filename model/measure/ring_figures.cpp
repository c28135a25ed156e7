// Prints the ring bench's figures from the tables that its deck writes in $SIGNOFF_DIR.
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "ring_figures.hpp"

using namespace chequad;

static void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

int main() {
    const char* folder = std::getenv("SIGNOFF_DIR");
    if (folder == nullptr || *folder == '\0') {
        std::fprintf(stderr, "ring_figures: SIGNOFF_DIR is not set\n");
        return 1;
    }

    try {
        const std::string table_path = std::string(folder) + "/ring_table.txt";
        const std::string wire_path = std::string(folder) + "/ring_wire.txt";
        const std::string preset_path = std::string(folder) + "/ring_preset.txt";
        const std::string standby_path = std::string(folder) + "/ring_standby.txt";
        const RingTable ring = read_ring_table(table_path);
        const Bands bands = bands_at_control(ring);
        const WireRun wire = wire_from_table(read_table(wire_path), wire_path);
        const double vpreset = preset_from_table(read_table(preset_path), preset_path);
        const double standby_fc = single_value(read_table(standby_path), "charge_fc", standby_path);

        print("f_low_mhz", lowest_mhz(bands));
        print("f_high_mhz", highest_mhz(bands));
        print("overlap_min_pct", overlap_min_pct(bands));
        print("band_reversals", band_reversals(bands));
        print("span_min_pct", span_min_pct(bands));
        print("top_step_max_pct", top_step_max_pct(bands));
        print("kvco_min_mhz_per_v", kvco_min_mhz_per_v(bands));
        print("kvco_max_mhz_per_v", kvco_max_mhz_per_v(bands));
        print("kvco_625_mhz_per_v", kvco_mhz_per_v(bands, band_for_typical(bands)));
        print("wire_ratio", wire_ratio(wire));
        print("vpreset_v", vpreset);
        print("f_top_preset_mhz", top_at_preset_mhz(ring, vpreset));
        print("f_bottom_preset_mhz", bottom_at_preset_mhz(ring, vpreset));
        print("standby_charge_fc", standby_fc);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ring_figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
