// The ring's tuning table: the frequency of every band at each measured control voltage.
#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace chequad {

// ring_table.txt holds one row a band and control voltage (band vctrl_v f_hz), bands in code
// order and, within a band, the same control voltages in rising order.
struct RingTable {
    std::vector<double> vctrl_v;            // V, rising, shared by every band
    std::vector<std::vector<double>> f_hz;  // [band][point]

    size_t bands() const { return f_hz.size(); }

    // Segment of the measured points that holds vctrl; outside the table is an error.
    size_t segment(double vctrl) const {
        if (!(vctrl >= vctrl_v.front() && vctrl <= vctrl_v.back()))
            throw std::runtime_error("control voltage " + std::to_string(vctrl) + " V is outside the ring table");
        const auto upper = std::upper_bound(vctrl_v.begin(), vctrl_v.end(), vctrl);
        return std::min<size_t>(upper - vctrl_v.begin(), vctrl_v.size() - 1) - 1;
    }

    const std::vector<double>& band(int code) const {
        if (code < 0 || code >= int(bands())) throw std::runtime_error("no band " + std::to_string(code));
        return f_hz[code];
    }

    // Linear between measured points
    double frequency_hz(int code, double vctrl) const {
        const auto& f = band(code);
        const size_t i = segment(vctrl);
        return f[i] + (f[i + 1] - f[i]) * (vctrl - vctrl_v[i]) / (vctrl_v[i + 1] - vctrl_v[i]);
    }

    // Slope of the segment that holds vctrl
    double gain_hz_per_v(int code, double vctrl) const {
        const auto& f = band(code);
        const size_t i = segment(vctrl);
        return (f[i + 1] - f[i]) / (vctrl_v[i + 1] - vctrl_v[i]);
    }

    // Control voltage at which the band gives f_target, on the first rising segment that holds it
    double control_for(int code, double f_target) const {
        const auto& f = band(code);
        for (size_t i = 0; i + 1 < f.size(); ++i)
            if (f[i + 1] > f[i] && f[i] <= f_target && f_target <= f[i + 1])
                return vctrl_v[i] + (vctrl_v[i + 1] - vctrl_v[i]) * (f_target - f[i]) / (f[i + 1] - f[i]);
        throw std::runtime_error("band " + std::to_string(code) + " never gives " + std::to_string(f_target / 1e6) +
                                 " MHz");
    }
};

inline RingTable ring_table(const Table& table, const std::string& origin) {
    if (table.names != std::vector<std::string>{"band", "vctrl_v", "f_hz"})
        throw std::runtime_error(origin + ": header is not band vctrl_v f_hz");
    const auto& code = table.column("band");
    const auto& vctrl = table.column("vctrl_v");
    const auto& f = table.column("f_hz");

    RingTable ring;
    for (size_t row = 0; row < table.rows(); ++row) {
        if (row == 0 || code[row] != code[row - 1]) {
            if (code[row] != double(ring.bands()))
                throw std::runtime_error(origin + ": band codes are not 0, 1, 2, ... in order");
            ring.f_hz.emplace_back();
        }
        const size_t point = ring.f_hz.back().size();
        if (ring.bands() == 1) {
            if (point > 0 && !(vctrl[row] > ring.vctrl_v.back()))
                throw std::runtime_error(origin + ": control voltages do not rise within band 0");
            ring.vctrl_v.push_back(vctrl[row]);
        } else if (point >= ring.vctrl_v.size() || vctrl[row] != ring.vctrl_v[point]) {
            throw std::runtime_error(origin + ": band " + std::to_string(ring.bands() - 1) +
                                     " has other control voltages than band 0");
        }
        if (!(f[row] > 0) || !std::isfinite(f[row]))
            throw std::runtime_error(origin + ": band " + std::to_string(ring.bands() - 1) + " has no frequency at " +
                                     std::to_string(vctrl[row]) + " V");
        ring.f_hz.back().push_back(f[row]);
    }
    if (ring.vctrl_v.size() < 2) throw std::runtime_error(origin + ": fewer than two control voltages");
    for (const auto& band : ring.f_hz)
        if (band.size() != ring.vctrl_v.size()) throw std::runtime_error(origin + ": a band is missing points");
    return ring;
}

inline RingTable read_ring_table(const std::string& path) { return ring_table(read_table(path), path); }

}  // namespace chequad
