// A hand-made parameter file of known gains: a linear detector at two codes, flat pump and ring gain.
#pragma once

#include <cmath>
#include <complex>
#include <map>
#include <sstream>
#include <string>
#include <utility>

#include "../loop/parameters.hpp"

namespace loop_case {

constexpr double kCharge = 80e-6;     // detector, C per s of phase (twice a 40 uA pump)
constexpr double kGain = 70e6;        // ring, Hz per V in every band
constexpr double kR = 15e3, kC1 = 5e-12, kC2 = 0.25e-12;
constexpr double kSweepHz = 625e6;

constexpr int kCodeLow = 2, kCodeHigh = 6;  // of the two detector curves

inline double band_hz(int band) { return 350e6 * std::pow(1.025, band); }  // at 0.85 V
inline double icp_a(int code) { return 20e-6 + 5e-6 * code; }

// A charge table over one period: slope times phase plus offset, every 50 ps
inline std::string curve(const std::string& name, double slope, double offset = 0) {
    std::ostringstream out;
    out.precision(12);
    out << "table " << name << " case phi:s charge:C\n";
    for (int k = -16; k < 16; ++k) out << k * 50e-12 << " " << slope * k * 50e-12 + offset << "\n";
    out << "end\n";
    return out.str();
}

// The linear detector at both codes, its slope in proportion to the code's current
inline std::string curves() {
    std::string text;
    for (auto [code, end] : {std::pair{kCodeLow, "_low"}, std::pair{kCodeHigh, "_high"}}) {
        const double slope = kCharge * icp_a(code) / icp_a(4);
        text += curve(std::string("charge_armed") + end, slope) + curve(std::string("charge_disarmed") + end, slope);
    }
    return text;
}

// Values by name; a test replaces or drops one to garble the file.
inline std::map<std::string, std::string> values() {
    return {
        {"vdd", "1.8 V"},
        {"detector_frequency", "625e6 Hz"},
        {"detector_vctrl", "0.85 V"},
        {"detector_code_low", std::to_string(kCodeLow) + " 1"},
        {"detector_code_high", std::to_string(kCodeHigh) + " 1"},
        {"hold_delay", "2e-9 s"},
        {"filter_r", "15e3 ohm"},
        {"filter_c1", "5e-12 F"},
        {"filter_c2", "0.25e-12 F"},
        {"preset_r", "3e3 ohm"},
        {"search_r", "100e3 ohm"},
        {"vpreset", "0.85 V"},
        {"leak_hold", "0 A"},
        {"leak_standby", "0 A"},
        {"ring_standby_charge", "0 C"},
        {"trim_lsb", "0.9e-12 s"},
        {"qed_gain", "1.6e9 V/s"},
        {"qed_ripple", "0 V"},
        {"qed_offset", "0 V"},
    };
}

inline std::string text(const std::map<std::string, std::string>& named, bool with_ring = true,
                        const std::string& charge = curves()) {
    std::ostringstream out;
    out.precision(12);
    out << "# hand-made case\n";
    for (const auto& entry : named) out << "value " << entry.first << " " << entry.second << " case\n";
    out << charge;
    out << "table icp case code:1 current:A\n";
    for (int code = 0; code < 8; ++code) out << code << " " << icp_a(code) << "\n";
    out << "end\n";
    out << "table compliance case vctrl:V up:A dn:A\n0 40e-6 40e-6\n1.8 40e-6 40e-6\nend\n";
    if (with_ring) {
        out << "table ring case band:1 vctrl:V f:Hz\n";
        for (int band = 0; band < 64; ++band)
            for (int point = 0; point <= 12; ++point) {
                const double v = 0.25 + 0.1 * point;
                out << band << " " << v << " " << band_hz(band) + kGain * (v - 0.85) << "\n";
            }
        out << "end\n";
    }
    return out.str();
}

inline chequad::LoopParameters parameters() {
    std::istringstream in(text(values()));
    return chequad::parse_parameters(in, "case");
}

// Closed-loop gain |L / (1 + L)| with L(s) = Kvco Kq Z(s) / s, phase in seconds
inline double closed_loop_gain(double frequency_hz, double charge_slope = kCharge) {
    const std::complex<double> s(0, 2 * M_PI * frequency_hz);
    const std::complex<double> series = kR + 1.0 / (s * kC1);
    const std::complex<double> z = series / (1.0 + s * kC2 * series);
    const std::complex<double> open = kGain * charge_slope * z / s;
    return std::abs(open / (1.0 + open));
}

}  // namespace loop_case
