// Phase noise by source through the loop's closed-loop transfers, and the integrated jitter.
#pragma once

#include <cmath>
#include <complex>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "../measure/isf.hpp"
#include "../measure/noise_table.hpp"
#include "parameters.hpp"

namespace chequad {

constexpr double kJitterLow = 100e3;    // integration band
constexpr double kJitterHigh = 100e6;
constexpr int kBiasPoints = 16;         // of the cycle, in the noise deck
constexpr int kGridPerDecade = 400;

// LOOP TRANSFERS
// Phase in radians: G(s) = Kpd Z(s) 2 pi Kvco / s, with the filter's impedance
//   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
// H = G / (1 + G) carries the reference and the pump's noise to the output, 1 - H = 1 / (1 + G)
// the ring's and the control voltage's.
struct LoopGain {
    double kpd_a_per_rad = 0;
    double kvco_hz_per_v = 0;
    double r_ohm = 0, c1_f = 0, c2_f = 0;

    std::complex<double> open(double f) const {
        const std::complex<double> s(0, 2 * M_PI * f);
        const double c = c1_f + c2_f;
        const std::complex<double> z = (1.0 + s * r_ohm * c1_f) / (s * c * (1.0 + s * r_ohm * c1_f * c2_f / c));
        return kpd_a_per_rad * z * 2.0 * M_PI * kvco_hz_per_v / s;
    }
};

using Transfer = std::function<std::complex<double>(double)>;

inline std::complex<double> closed_loop(std::complex<double> open) { return open / (1.0 + open); }
inline std::complex<double> error_transfer(std::complex<double> open) { return 1.0 / (1.0 + open); }

// First frequency above `low` where |H| falls to -3 dB, found on a log grid and refined by
// bisection; none below `high` is an error.
inline double minus_3db_hz(const Transfer& h, double low, double high) {
    auto below = [&](double f) { return std::norm(h(f)) < 0.5; };
    if (below(low)) throw std::runtime_error("transfer: already below -3 dB at the lowest frequency");
    double previous = low;
    for (double f = low; f <= high; f *= std::pow(10.0, 1.0 / kGridPerDecade)) {
        if (below(f)) {
            double a = previous, b = f;
            for (int i = 0; i < 60; ++i) {
                const double middle = std::sqrt(a * b);
                (below(middle) ? b : a) = middle;
            }
            return std::sqrt(a * b);
        }
        previous = f;
    }
    throw std::runtime_error("transfer: never falls to -3 dB");
}

// INTEGRATION
// Log-log between samples at rising frequencies; a frequency outside them is an error.
inline double interpolate_loglog(const std::vector<double>& frequency, const std::vector<double>& density, double f) {
    if (frequency.size() != density.size() || frequency.size() < 2) throw std::runtime_error("density: fewer than two samples");
    const double tolerance = 1e-6;
    if (f < frequency.front() * (1 - tolerance) || f > frequency.back() * (1 + tolerance))
        throw std::runtime_error("density: " + std::to_string(f) + " Hz is outside the samples");
    size_t i = 1;
    while (i + 1 < frequency.size() && frequency[i] < f) ++i;
    const double a = density[i - 1], b = density[i];
    if (!(a >= 0) || !(b >= 0)) throw std::runtime_error("density: a negative or missing sample");
    if (a == 0 || b == 0) return a + (b - a) * (f - frequency[i - 1]) / (frequency[i] - frequency[i - 1]);
    const double fraction = std::log(f / frequency[i - 1]) / std::log(frequency[i] / frequency[i - 1]);
    return a * std::pow(b / a, fraction);
}

// Integral of a one-sided density from low to high, trapezoids on a log grid
inline double integrate(const std::function<double(double)>& density, double low, double high) {
    if (!(low > 0) || !(high > low)) throw std::runtime_error("integral: the band is empty");
    const int steps = int(std::ceil(std::log10(high / low) * kGridPerDecade));
    double sum = 0, previous_f = low, previous = density(low);
    for (int i = 1; i <= steps; ++i) {
        const double f = low * std::pow(high / low, double(i) / steps);
        const double value = density(f);
        sum += 0.5 * (value + previous) * (f - previous_f);
        previous_f = f, previous = value;
    }
    return sum;
}

// rms jitter from a one-sided phase noise S_phi (rad^2/Hz): sqrt(integral of S_phi) / (2 pi f0),
// which is sqrt(2 integral of L) / (2 pi f0) with L = S_phi / 2
inline double jitter_s(const std::function<double(double)>& s_phi, double f0, double low, double high) {
    return std::sqrt(integrate(s_phi, low, high)) / (2 * M_PI * f0);
}

// RING
// Device noise into each held ring node at each bias point: tables[point][node]. The noise of
// a device at phase x enters node n with amplitude density a(x); node n's ISF is the kicked
// node's shifted by the difference of their rising phases, so the symmetry of the ring is
// assumed. Each device is one source whose contributions to every node and phase add with one
// sign. Its white part gives <(sum_n h_n a_n)^2> and its flicker part (<sum_n h_n a_n>)^2,
// means over the cycle; S_phi = (white + flicker) / (2 pi f)^2, one-sided.
struct RingNoise {
    std::vector<std::string> nodes;                 // a0 ... b3
    std::vector<double> node_phase;                 // rising phase of each node, cycles after P0's
    int kicked = -1;                                // the node the ISF was measured on
    std::vector<double> point_phase;                // bias points, cycles after P0's rise
    std::vector<std::vector<NoiseTable>> tables;    // [point][node]
};

struct PhaseNoise {
    std::vector<double> frequency_hz;
    std::vector<double> white, flicker;  // rad^2/Hz, one-sided
    double at(double f) const {
        std::vector<double> total(white.size());
        for (size_t k = 0; k < total.size(); ++k) total[k] = white[k] + flicker[k];
        return interpolate_loglog(frequency_hz, total, f);
    }
};

inline PhaseNoise ring_phase_noise(const Isf& isf, const RingNoise& ring, const std::string& device_part) {
    if (ring.tables.size() != ring.point_phase.size() || ring.tables.empty())
        throw std::runtime_error("ring noise: the tables do not match the bias points");
    if (ring.kicked < 0 || ring.kicked >= int(ring.nodes.size())) throw std::runtime_error("ring noise: no kicked node");
    const NoiseTable& first = ring.tables[0][0];
    for (const auto& row : ring.tables) {
        if (row.size() != ring.nodes.size()) throw std::runtime_error("ring noise: a bias point lacks a node");
        for (const auto& table : row) {
            if (table.frequency_hz != first.frequency_hz || table.devices.size() != first.devices.size())
                throw std::runtime_error("ring noise: the tables differ in frequencies or devices");
            for (size_t d = 0; d < table.devices.size(); ++d)
                if (table.devices[d].name != first.devices[d].name)
                    throw std::runtime_error("ring noise: the tables differ in devices");
        }
    }

    std::vector<std::vector<double>> h(ring.point_phase.size(), std::vector<double>(ring.nodes.size()));
    for (size_t j = 0; j < ring.point_phase.size(); ++j)
        for (size_t n = 0; n < ring.nodes.size(); ++n)
            h[j][n] = isf.at(ring.point_phase[j] - ring.node_phase[n] + ring.node_phase[size_t(ring.kicked)]);

    PhaseNoise noise;
    noise.frequency_hz = first.frequency_hz;
    const size_t points = noise.frequency_hz.size();
    noise.white.assign(points, 0);
    noise.flicker.assign(points, 0);
    const double count = double(ring.point_phase.size());
    bool any = false;
    for (size_t d = 0; d < first.devices.size(); ++d) {
        if (first.devices[d].name.find(device_part) == std::string::npos) continue;
        any = true;
        for (size_t k = 0; k < points; ++k) {
            double white = 0, flicker = 0;
            for (size_t j = 0; j < ring.point_phase.size(); ++j) {
                double white_sum = 0;
                for (size_t n = 0; n < ring.nodes.size(); ++n) {
                    const DeviceNoise& device = ring.tables[j][n].devices[d];
                    white_sum += h[j][n] * device.white[k];
                    flicker += h[j][n] * device.flicker[k];
                }
                white += white_sum * white_sum;
            }
            const double w = 2 * M_PI * noise.frequency_hz[k];
            noise.white[k] += white / count / (w * w);
            noise.flicker[k] += std::pow(flicker / count, 2) / (w * w);
        }
    }
    if (!any) throw std::runtime_error("ring noise: no device named like " + device_part);
    return noise;
}

// DETECTOR NEAR LOCK
// The lock phase is the curve's zero crossing within +-200 ps; the gain is its slope over +-5 ps
// there, as current per radian: the charge per cycle times f_ref over 2 pi f_ref. Outside +-d
// one cell's pulse is gone, so Q = I (phi + d) for phi > d and I (phi - d) for phi < -d: lines
// fitted over 150 to 300 ps either side give each cell's d, and the pulses at lock last d plus
// or minus the lock phase.
struct DetectorLock {
    double phase_s = 0;
    double gain_a_per_rad = 0;
    double up_width_s = 0, dn_width_s = 0;
};

inline DetectorLock detector_lock(const std::function<double(double)>& charge) {
    double low = -200e-12, high = 200e-12;
    if (!(charge(low) < 0) || !(charge(high) > 0)) throw std::runtime_error("detector: no zero crossing within +-200 ps");
    for (int i = 0; i < 60; ++i) {
        const double middle = 0.5 * (low + high);
        (charge(middle) < 0 ? low : high) = middle;
    }
    DetectorLock lock;
    lock.phase_s = 0.5 * (low + high);
    const double slope = (charge(lock.phase_s + 5e-12) - charge(lock.phase_s - 5e-12)) / 10e-12;
    if (!(slope > 0)) throw std::runtime_error("detector: no positive slope at lock");
    lock.gain_a_per_rad = slope / (2 * M_PI);

    auto line = [&](double from, double to) {
        double sx = 0, sy = 0, sxx = 0, sxy = 0;
        const int n = 16;
        for (int i = 0; i <= n; ++i) {
            const double x = from + (to - from) * i / n, y = charge(x);
            sx += x, sy += y, sxx += x * x, sxy += x * y;
        }
        const double m = n + 1, a = (m * sxy - sx * sy) / (m * sxx - sx * sx);
        return std::pair<double, double>{a, (sy - a * sx) / m};
    };
    const auto [up_slope, up_offset] = line(150e-12, 300e-12);
    const auto [dn_slope, dn_offset] = line(-300e-12, -150e-12);
    if (!(up_slope > 0) || !(dn_slope > 0)) throw std::runtime_error("detector: the curve falls outside +-150 ps");
    lock.up_width_s = up_offset / up_slope + lock.phase_s;
    lock.dn_width_s = -dn_offset / dn_slope - lock.phase_s;
    if (!(lock.up_width_s > 0) || !(lock.dn_width_s > 0)) throw std::runtime_error("detector: no pulse width at lock");
    return lock;
}

// PUMP, BIAS, FILTER AND BUFFER SOURCES
// A switch on for a share D of each cycle passes D of a white density and D^2 of a flicker one,
// which moves slowly against the cycle.
inline std::vector<double> gated_current(const NoiseTable& on, const std::string& part, double share) {
    const auto white = on.white_of(part), flicker = on.flicker_of(part);
    std::vector<double> density(white.size());
    for (size_t k = 0; k < density.size(); ++k) density[k] = share * white[k] * white[k] + share * share * flicker[k] * flicker[k];
    return density;
}

// Each edge of the buffer samples its input-referred noise, white up to the edge's own band
// B = slew / (2 VDD), which folds into 0 to f0/2 (2 B / f0 times); S_t = S_in / slew^2 and
// S_phi = (2 pi f0)^2 S_t. The white density is the input-referred density at the highest
// frequency below f0 / 2.
inline std::vector<double> buffer_phase_noise(const NoiseTable& path, const std::string& part, double slew, double vdd,
                                              double f0, std::vector<double>& frequency) {
    const auto white = path.white_of(part), flicker = path.flicker_of(part);
    std::vector<double> input(white.size());
    for (size_t k = 0; k < input.size(); ++k) {
        if (!(path.output[k] > 0)) throw std::runtime_error("buffer: no output noise at " + std::to_string(path.frequency_hz[k]));
        const double gain = path.output[k] / path.input[k];
        input[k] = (white[k] * white[k] + flicker[k] * flicker[k]) / (gain * gain);
    }
    size_t top = 0;
    for (size_t k = 0; k < path.frequency_hz.size(); ++k)
        if (path.frequency_hz[k] < 0.5 * f0) top = k;
    const double band = slew / (2 * vdd);
    const double folds = std::max(0.0, 2 * band / f0 - 1);
    frequency = path.frequency_hz;
    std::vector<double> s_phi(input.size());
    for (size_t k = 0; k < input.size(); ++k)
        s_phi[k] = std::pow(2 * M_PI * f0 / slew, 2) * (input[k] + input[top] * folds);
    return s_phi;
}

}  // namespace chequad
