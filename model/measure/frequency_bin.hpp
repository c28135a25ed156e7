// The reference's frequency bin, as the logic takes it for the pump code (rtl/chequad_ctrl.sv,
// REFERENCE FREQUENCY BIN): a count window is 128 REF_DIV counts, 2048 reference periods,
// and its length in 20 ns cycles of the control clock picks the bin.
#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace chequad {

constexpr double kBinClockHz = 50e6;
constexpr int kBinWindowCounts = 128;  // REF_DIV counts a window, as count_window
constexpr int kBinPrescale = 16;      // REF periods a REF_DIV count, as presc16
constexpr double kBinWindowPeriods = kBinWindowCounts * kBinPrescale;
constexpr int kBinStartCycles[7] = {193, 182, 171, 161, 152, 143, 135};  // longest window of bins 1 to 7

inline int frequency_bin_of_cycles(int cycles) {
    int bin = 0;
    for (int start : kBinStartCycles) bin += cycles <= start;
    return bin;
}

// A window's length in cycles at the reference, before it is counted to a whole cycle
inline double window_cycles(double reference_hz) {
    if (!std::isfinite(reference_hz) || reference_hz <= 0)
        throw std::runtime_error("not a reference frequency: " + std::to_string(reference_hz));
    return kBinWindowPeriods * kBinClockHz / reference_hz;
}

// Every bin a window at the reference can give: its count may land a cycle either side
inline std::vector<int> frequency_bins(double reference_hz) {
    const double cycles = window_cycles(reference_hz);
    std::vector<int> bins;
    for (int count = int(std::floor(cycles)) - 1; count <= int(std::ceil(cycles)) + 1; ++count) {
        const int bin = frequency_bin_of_cycles(count);
        if (std::find(bins.begin(), bins.end(), bin) == bins.end()) bins.push_back(bin);
    }
    std::sort(bins.begin(), bins.end());
    return bins;
}

}  // namespace chequad
