#include "../loop/jitter_run.hpp"
#include "check.hpp"

using namespace chequad;

namespace {

// A table of one device at every frequency, white and flicker amplitude densities
NoiseTable one_device(const std::string& name, const std::vector<double>& frequency, double white, double flicker) {
    NoiseTable table;
    table.frequency_hz = frequency;
    DeviceNoise device{name, std::vector<double>(frequency.size(), white), std::vector<double>(frequency.size(), flicker)};
    table.devices.push_back(device);
    table.output.assign(frequency.size(), std::hypot(white, flicker));
    table.input = table.output;
    return table;
}

Isf isf_of(const std::function<double(double)>& h) {
    Isf isf;
    isf.period_s = 1.6e-9;
    for (int i = 0; i < 64; ++i) isf.points.push_back({i / 64.0, 0, h(i / 64.0)});
    return isf;
}

}  // namespace

int main() {
    const double f0 = 625e6;

    // WHITE PHASE NOISE: a flat one-sided S_phi over the band integrates in closed form
    {
        const double s0 = 1e-14;
        const double expected = std::sqrt(s0 * (kJitterHigh - kJitterLow)) / (2 * M_PI * f0);
        CHECK_NEAR(jitter_s([&](double) { return s0; }, f0, kJitterLow, kJitterHigh), expected, 1e-4 * expected);
        const double c = 1e-2;  // S = c / f^2
        const double falling = std::sqrt(c * (1 / kJitterLow - 1 / kJitterHigh)) / (2 * M_PI * f0);
        CHECK_NEAR(jitter_s([&](double f) { return c / (f * f); }, f0, kJitterLow, kJitterHigh), falling, 1e-3 * falling);
        CHECK(check::throws([] { integrate([](double) { return 1.0; }, 1e6, 1e5); }));
    }

    // INTERPOLATION between samples, log-log, and never outside them
    {
        const std::vector<double> f = {1e5, 1e6, 1e7}, s = {1e-10, 1e-12, 1e-14};
        CHECK_NEAR(interpolate_loglog(f, s, std::sqrt(1e5 * 1e6)), 1e-11, 1e-17);
        CHECK(check::throws([&] { interpolate_loglog(f, s, 2e7); }));
        CHECK(check::throws([&] { interpolate_loglog(f, {1e-10, -1e-12, 1e-14}, 3e5); }));
    }

    // FIRST-ORDER LOOP: G = K / s gives H = K / (s + K), -3 dB at K / 2 pi
    {
        const double k = 2 * M_PI * 20e6;
        const Transfer h = [&](double f) { return closed_loop(k / std::complex<double>(0, 2 * M_PI * f)); };
        CHECK_NEAR(minus_3db_hz(h, 1e5, 1e9), 20e6, 20e3);
        CHECK_NEAR(std::abs(h(20e6)), 1 / std::sqrt(2.0), 1e-9);
        CHECK_NEAR(std::arg(h(20e6)), -M_PI / 4, 1e-9);
        const auto e = error_transfer(k / std::complex<double>(0, 2 * M_PI * 2e6));
        CHECK_NEAR(std::norm(e), 0.01 / 1.01, 1e-9);
        CHECK(check::throws([&] { minus_3db_hz(h, 1e5, 1e7); }));
    }

    // CHARGE-PUMP LOOP against the filter as impedances: (R + 1/sC1) in parallel with 1/sC2
    {
        const LoopGain gain{1e-5, 1e8, 15e3, 5e-12, 0.25e-12};
        for (double f : {1e5, 3e6, 5e7}) {
            const std::complex<double> s(0, 2 * M_PI * f);
            const std::complex<double> series = 15e3 + 1.0 / (s * 5e-12), shunt = 1.0 / (s * 0.25e-12);
            const std::complex<double> z = series * shunt / (series + shunt);
            const std::complex<double> expected = 1e-5 * z * 2.0 * M_PI * 1e8 / s;
            CHECK(std::abs(gain.open(f) - expected) < 1e-9 * std::abs(expected));
        }
    }

    // DETECTOR: pulses I (phi - lock + d) and I (d - (phi - lock)), unequal currents both ways round
    for (const auto& [up, dn] : {std::pair{20e-6, 25e-6}, std::pair{25e-6, 20e-6}}) {
        const double d = 80e-12, offset = 10e-12;
        auto charge = [&, up = up, dn = dn](double phase) {
            const double x = phase - offset;
            return up * std::max(0.0, d + x) - dn * std::max(0.0, d - x);
        };
        const DetectorLock lock = detector_lock(charge);
        const double expected = offset + d * (dn - up) / (up + dn);
        CHECK_NEAR(lock.phase_s, expected, 1e-15);
        CHECK_NEAR(lock.gain_a_per_rad, (up + dn) / (2 * M_PI), 1e-9 * (up + dn));
        CHECK_NEAR(lock.up_width_s, d + (expected - offset), 1e-15);
        CHECK_NEAR(lock.dn_width_s, d - (expected - offset), 1e-15);
    }
    CHECK(check::throws([] { detector_lock([](double phase) { return -phase; }); }));

    // GATED PUMP NOISE: D of the white power, D^2 of the flicker power
    {
        const NoiseTable on = one_device("onoise.m.xpump.m1", {1e5, 1e6}, 2e-12, 3e-12);
        const auto density = gated_current(on, "xpump.", 0.1);
        CHECK_NEAR(density[0], 0.1 * 4e-24 + 0.01 * 9e-24, 1e-30);
    }

    // RING: constant ISF h0 and one device into one node, white a and flicker b: S_phi is
    // h0^2 (a^2 + b^2) / (2 pi f)^2. A sine ISF of zero mean takes the flicker away and halves
    // the white part.
    {
        const std::vector<double> frequency = {1e5, 1e6, 1e7, 1e8};
        RingNoise ring;
        ring.nodes = {"a0", "a1"};
        ring.node_phase = {0.0, 0.5};
        ring.kicked = 1;
        for (int point = 0; point < 16; ++point) {
            ring.point_phase.push_back(point / 16.0);
            ring.tables.push_back({one_device("onoise.m.xring.m1", frequency, 3e-12, 4e-12),
                                   one_device("onoise.m.xring.m1", frequency, 0, 0)});
        }
        const double h0 = 1e12;
        const PhaseNoise flat = ring_phase_noise(isf_of([&](double) { return h0; }), ring, "xring.");
        const double w = 2 * M_PI * 1e6;
        CHECK_NEAR(flat.white[1], h0 * h0 * 9e-24 / (w * w), 1e-6 * h0 * h0 * 9e-24 / (w * w));
        CHECK_NEAR(flat.flicker[1], h0 * h0 * 16e-24 / (w * w), 1e-6 * h0 * h0 * 16e-24 / (w * w));
        const PhaseNoise sine = ring_phase_noise(isf_of([&](double x) { return h0 * std::sin(2 * M_PI * x); }), ring, "xring.");
        CHECK(sine.flicker[1] < 1e-6 * flat.flicker[1]);
        CHECK_NEAR(sine.white[1], 0.5 * flat.white[1], 0.02 * flat.white[1]);
        CHECK(check::throws([&] { ring_phase_noise(isf_of([&](double) { return h0; }), ring, "xpump."); }));
        ring.tables.pop_back();
        CHECK(check::throws([&] { ring_phase_noise(isf_of([&](double) { return h0; }), ring, "xring."); }));
    }

    // MISSING RUN FOLDER
    CHECK(check::throws([] { read_ring_noise("/nonexistent"); }));

    return check::summary("loop_jitter");
}
