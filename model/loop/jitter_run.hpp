// The model bench's jitter estimate from the kick and noise decks' files in its run folder.
#pragma once

#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "jitter.hpp"
#include "runs.hpp"

namespace chequad {

constexpr double kJitterReference = 625e6;
constexpr const char* kKickedNode = "a1";

inline RingNoise read_ring_noise(const std::string& folder) {
    RingNoise ring;
    const Table nodes = read_table(folder + "/isf_nodes.txt");
    if (nodes.rows() != 1 || nodes.names.size() != 8) throw std::runtime_error("isf_nodes.txt: not one row of eight nodes");
    ring.nodes = nodes.names;
    for (size_t n = 0; n < nodes.names.size(); ++n) {
        ring.node_phase.push_back(nodes.columns[n][0]);
        if (nodes.names[n] == kKickedNode) ring.kicked = int(n);
    }
    if (ring.kicked < 0) throw std::runtime_error("isf_nodes.txt: no kicked node a1");
    const Table bias = read_table(folder + "/isf_bias.txt");
    if (bias.rows() != size_t(kBiasPoints)) throw std::runtime_error("isf_bias.txt: not 16 bias points");
    ring.point_phase = bias.column("phase");
    for (int point = 0; point < kBiasPoints; ++point) {
        if (std::fabs(ring.point_phase[size_t(point)] - point / double(kBiasPoints)) > 1e-6)
            throw std::runtime_error("isf_bias.txt: bias points are not 16 even phases");
        std::vector<NoiseTable> row;
        for (const auto& node : ring.nodes)
            row.push_back(read_noise_table(folder + "/noise_ring_" + node + "_" + std::to_string(point) + ".txt"));
        ring.tables.push_back(row);
    }
    return ring;
}

inline std::function<double(double)> sampled(const std::vector<double>& frequency, const std::vector<double>& density) {
    return [frequency, density](double f) { return interpolate_loglog(frequency, density, f); };
}

inline double single_value(const std::string& path, const std::string& name) {
    const Table table = read_table(path);
    if (table.rows() != 1) throw std::runtime_error(path + ": not one row");
    return table.column(name)[0];
}

// Prints the jitter figures and writes isf.txt and phase_noise.txt into the folder
inline void jitter_figures(const LoopParameters& p, Runs& runs, const std::string& folder) {
    const double f0 = kJitterReference;

    // OPERATING POINT: the band and code that the search ends on, VCTRL where the band gives f0
    const StartUp start = runs.start_up(f0);
    if (!start.locked) throw std::runtime_error("no LOCK at 625 MHz");
    const double vctrl = p.ring.control_for(start.band, f0);
    const double kvco = p.ring.gain_hz_per_v(start.band, vctrl);
    const DetectorLock lock = detector_lock([&](double phase) {
        return p.cycle_charge_c(start.icp, sweep_phase(phase, 1 / f0, 1 / p.detector_frequency_hz), true);
    });
    const LoopGain gain{lock.gain_a_per_rad, kvco, p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f};
    const Transfer closed = [&](double f) { return closed_loop(gain.open(f)); };
    const Transfer error = [&](double f) { return error_transfer(gain.open(f)); };
    std::fprintf(stderr, "jitter: band %d, ICP %d, VCTRL %.4f V, Kvco %.1f MHz/V, Kpd %.3g A/rad, lock at %.2f ps\n",
                 start.band, start.icp, vctrl, kvco / 1e6, lock.gain_a_per_rad, lock.phase_s * 1e12);
    std::fprintf(stderr, "jitter: pulses at lock UP %.1f ps, DN %.1f ps\n", lock.up_width_s * 1e12, lock.dn_width_s * 1e12);

    // The transfers are built from the model's parameters; their -3 dB point is checked against
    // the model's swept phase modulation at the same band, code and VCTRL.
    const double built = minus_3db_hz(closed, 1e4, 1e9);
    const double measured = runs.response(start.band, start.icp, vctrl).bandwidth_hz;
    std::fprintf(stderr, "jitter: -3 dB of the built H %.2f MHz, of the model's modulation %.2f MHz (%+.1f%%)\n",
                 built / 1e6, measured / 1e6, (built / measured - 1) * 100);

    // RING from its ISF and device noise
    const Isf isf = impulse_sensitivity(output_edges(read_table(folder + "/isf_edges.txt"), "isf_edges.txt"),
                                        kick_schedule(read_table(folder + "/isf_kicks.txt"), "isf_kicks.txt"));
    {
        std::ofstream out(folder + "/isf.txt");
        out << "phase shift_s h_rad_per_c\n";
        for (const auto& point : isf.points) out << point.phase << " " << point.shift_s << " " << point.h_rad_per_c << "\n";
    }
    std::fprintf(stderr, "jitter: ISF of node a1 from %zu kicks, rms %.3g, mean %.3g rad/C, period %.2f ps, "
                 "largest period change across a kick %.3f%%\n",
                 isf.points.size(), isf.rms(), isf.mean(), isf.period_s * 1e12, isf.largest_period_step * 100);
    const PhaseNoise ring = ring_phase_noise(isf, read_ring_noise(folder), "xring.");

    // PUMP AND ITS BIAS, each switch on for its pulse's share of the cycle
    const NoiseTable up = read_noise_table(folder + "/noise_pump_up.txt");
    const NoiseTable dn = read_noise_table(folder + "/noise_pump_dn.txt");
    if (up.frequency_hz != dn.frequency_hz) throw std::runtime_error("pump noise: UP and DN tables differ in frequency");
    const double up_share = lock.up_width_s * f0, dn_share = lock.dn_width_s * f0;
    std::vector<double> pump(up.frequency_hz.size()), bias(up.frequency_hz.size());
    const auto pump_up = gated_current(up, "xpump.", up_share), pump_dn = gated_current(dn, "xpump.", dn_share);
    const auto bias_up = gated_current(up, "xpump_bias.", up_share), bias_dn = gated_current(dn, "xpump_bias.", dn_share);
    for (size_t k = 0; k < pump.size(); ++k) pump[k] = pump_up[k] + pump_dn[k], bias[k] = bias_up[k] + bias_dn[k];
    const auto pump_current = sampled(up.frequency_hz, pump), bias_current = sampled(up.frequency_hz, bias);

    // FILTER: VCTRL's voltage noise with the pump open
    const NoiseTable filter = read_noise_table(folder + "/noise_filter.txt");
    std::vector<double> filter_voltage(filter.frequency_hz.size());
    {
        const auto white = filter.white_of("xfilter."), flicker = filter.flicker_of("xfilter.");
        for (size_t k = 0; k < filter_voltage.size(); ++k) filter_voltage[k] = white[k] * white[k] + flicker[k] * flicker[k];
    }
    const auto vctrl_noise = sampled(filter.frequency_hz, filter_voltage);

    // OUTPUT BUFFER
    const double slew = single_value(folder + "/isf_slew.txt", "p0_slew_v_per_s");
    const double level = single_value(folder + "/noise_path_threshold.txt", "output_v");
    if (!(level > 0.2 * p.vdd_v && level < 0.8 * p.vdd_v))
        throw std::runtime_error("buffer noise: the buffer was saturated at its held threshold");
    std::vector<double> buffer_frequency;
    const auto buffer = buffer_phase_noise(read_noise_table(folder + "/noise_path.txt"), "xpath_buffer.", slew, p.vdd_v, f0,
                                           buffer_frequency);
    const auto buffers = sampled(buffer_frequency, buffer);

    // AT THE OUTPUT
    struct Source {
        const char* name;
        std::function<double(double)> s_phi;
    };
    const std::vector<Source> sources = {
        {"ring", [&](double f) { return ring.at(f) * std::norm(error(f)); }},
        {"pump", [&](double f) { return pump_current(f) / std::pow(gain.kpd_a_per_rad, 2) * std::norm(closed(f)); }},
        {"bias", [&](double f) { return bias_current(f) / std::pow(gain.kpd_a_per_rad, 2) * std::norm(closed(f)); }},
        {"r", [&](double f) { return std::pow(kvco / f, 2) * vctrl_noise(f) * std::norm(error(f)); }},
        {"buffers", buffers},
    };
    double total = 0;
    for (const auto& source : sources) {
        const double jitter = jitter_s(source.s_phi, f0, kJitterLow, kJitterHigh);
        total += jitter * jitter;
        std::printf("jitter_%s_ps = %.4g\n", source.name, jitter * 1e12);
    }
    std::printf("jitter_ps = %.4g\n", std::sqrt(total) * 1e12);
    std::printf("jitter_h_bw_mhz = %.4g\n", built / 1e6);

    // phase noise L = S_phi / 2 by source, dBc/Hz
    std::ofstream table(folder + "/phase_noise.txt");
    table << "offset_hz";
    for (const auto& source : sources) table << " " << source.name;
    table << " total\n";
    for (int i = 0; i <= 30; ++i) {
        const double f = kJitterLow * std::pow(10.0, i / 10.0);
        double sum = 0;
        table << f;
        for (const auto& source : sources) {
            const double s_phi = source.s_phi(f);
            sum += s_phi;
            table << " " << 10 * std::log10(0.5 * s_phi);
        }
        table << " " << 10 * std::log10(0.5 * sum) << "\n";
    }
}

}  // namespace chequad
