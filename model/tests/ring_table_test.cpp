#include <sstream>

#include "../measure/ring_table.hpp"
#include "check.hpp"

using namespace chequad;

static RingTable parse(const std::string& text) {
    std::istringstream in(text);
    return ring_table(parse_table(in, "case"), "case");
}

int main() {
    // TWO BANDS, THREE POINTS
    // Band 1 rises 100 MHz/V below 0.5 V and 300 MHz/V above it.
    const std::string good =
        "band vctrl_v f_hz\n"
        "0 0.3 400e6\n0 0.5 420e6\n0 0.9 460e6\n"
        "1 0.3 500e6\n1 0.5 520e6\n1 0.9 640e6\n";
    const RingTable ring = parse(good);
    CHECK(ring.bands() == 2);
    CHECK(ring.vctrl_v.size() == 3);
    CHECK_NEAR(ring.frequency_hz(1, 0.4), 510e6, 1);
    CHECK_NEAR(ring.frequency_hz(1, 0.7), 580e6, 1);
    CHECK_NEAR(ring.frequency_hz(0, 0.9), 460e6, 1);
    CHECK_NEAR(ring.gain_hz_per_v(1, 0.4), 100e6, 1);
    CHECK_NEAR(ring.gain_hz_per_v(1, 0.6), 300e6, 1);
    CHECK_NEAR(ring.control_for(1, 580e6), 0.7, 1e-9);
    CHECK_NEAR(ring.control_for(0, 410e6), 0.4, 1e-9);

    // OUTSIDE THE TABLE
    CHECK(check::throws([&] { ring.frequency_hz(1, 0.29); }));
    CHECK(check::throws([&] { ring.frequency_hz(1, 0.91); }));
    CHECK(check::throws([&] { ring.frequency_hz(2, 0.5); }));
    CHECK(check::throws([&] { ring.control_for(0, 600e6); }));

    // GARBLED TABLES
    CHECK(check::throws([] { parse("band f_hz\n0 1e9\n"); }));
    CHECK(check::throws([] { parse("band vctrl_v f_hz\n0 0.3 1e9\n0 0.5 1.1e9\n1 0.3 1e9\n1 0.6 1.2e9\n"); }));
    CHECK(check::throws([] { parse("band vctrl_v f_hz\n1 0.3 1e9\n1 0.5 1.1e9\n"); }));
    CHECK(check::throws([] { parse("band vctrl_v f_hz\n0 0.5 1e9\n0 0.3 1.1e9\n"); }));
    CHECK(check::throws([] { parse("band vctrl_v f_hz\n0 0.3 1e9\n0 0.5 0\n"); }));
    CHECK(check::throws([] { parse("band vctrl_v f_hz\n0 0.3 1e9\n0 0.5 1.1e9\n1 0.3 1e9\n"); }));
    CHECK(check::throws([] { parse("band vctrl_v f_hz\n0 0.3 1e9\n"); }));

    return check::summary("ring_table");
}
