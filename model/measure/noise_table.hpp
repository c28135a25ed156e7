// Noise densities by device from ngspice's .noise with a summary at every frequency.
#pragma once

#include <cmath>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace chequad {

// One device's contribution to the output, as amplitude densities (the output's unit per root
// hertz) at each frequency: the flicker mechanism and all the others together
struct DeviceNoise {
    std::string name;
    std::vector<double> white, flicker;
};

struct NoiseTable {
    std::vector<double> frequency_hz;
    std::vector<double> output;  // onoise_spectrum
    std::vector<double> input;   // inoise_spectrum, output over the gain from the input source
    std::vector<DeviceNoise> devices;

    // Root-sum-square of the devices whose name holds `part`: white and flicker
    std::vector<double> white_of(const std::string& part) const { return sum_of(part, false); }
    std::vector<double> flicker_of(const std::string& part) const { return sum_of(part, true); }

private:
    std::vector<double> sum_of(const std::string& part, bool flicker) const {
        std::vector<double> sum(frequency_hz.size(), 0);
        bool any = false;
        for (const auto& device : devices) {
            if (device.name.find(part) == std::string::npos) continue;
            any = true;
            const auto& values = flicker ? device.flicker : device.white;
            for (size_t k = 0; k < sum.size(); ++k) sum[k] += values[k] * values[k];
        }
        if (!any) throw std::runtime_error("noise table: no device named like " + part);
        for (double& value : sum) value = std::sqrt(value);
        return sum;
    }
};

// The vectors of ngspice's noise1 plot, written by wrdata: frequency, inoise_spectrum,
// onoise_spectrum and, for each device, onoise.NAME (or onoise_NAME) with its mechanisms as
// NAME.MECHANISM or NAME_MECHANISM. A device is a vector of which no other is the prefix; its
// flicker is its mechanism ending in 1overf. Each device's squares must add up to the output's,
// and the devices' to the output's, within 1%.
inline NoiseTable noise_table(const Table& table, const std::string& origin) {
    NoiseTable noise;
    noise.frequency_hz = table.column("frequency");
    noise.output = table.column("onoise_spectrum");
    noise.input = table.column("inoise_spectrum");
    const size_t points = noise.frequency_hz.size();
    for (size_t k = 0; k < points; ++k)
        if (!(noise.frequency_hz[k] > 0) || (k > 0 && !(noise.frequency_hz[k] > noise.frequency_hz[k - 1])))
            throw std::runtime_error(origin + ": frequencies do not rise from above zero");

    std::set<std::string> names;
    for (const auto& name : table.names)
        if (name.rfind("onoise", 0) == 0 && name != "onoise_spectrum") names.insert(name);
    auto parent = [&](const std::string& name) -> std::string {
        for (size_t i = name.size() - 1; i > 0; --i)
            if ((name[i] == '.' || name[i] == '_') && names.count(name.substr(0, i))) return name.substr(0, i);
        return "";
    };
    std::map<std::string, std::vector<std::string>> children;
    for (const auto& name : names) children[parent(name)].push_back(name);
    for (const auto& name : children[""]) {
        DeviceNoise device{name, {}, {}};
        const auto& total = table.column(name);
        std::vector<double> mechanisms(points, 0), flicker(points, 0);
        for (const auto& child : children[name]) {
            const auto& values = table.column(child);
            const bool is_flicker = child.size() >= 6 && child.compare(child.size() - 6, 6, "1overf") == 0;
            for (size_t k = 0; k < points; ++k) {
                mechanisms[k] += values[k] * values[k];
                if (is_flicker) flicker[k] += values[k] * values[k];
            }
        }
        for (size_t k = 0; k < points; ++k) {
            const double squared = total[k] * total[k];
            if (mechanisms[k] > 0 && std::fabs(mechanisms[k] - squared) > 0.01 * squared)
                throw std::runtime_error(origin + ": the mechanisms of " + name + " do not add up to it");
            device.flicker.push_back(std::sqrt(flicker[k]));
            device.white.push_back(std::sqrt(std::max(0.0, squared - flicker[k])));
        }
        noise.devices.push_back(device);
    }
    if (noise.devices.empty()) throw std::runtime_error(origin + ": no device contributions");
    for (size_t k = 0; k < points; ++k) {
        double sum = 0;
        for (const auto& device : noise.devices)
            sum += device.white[k] * device.white[k] + device.flicker[k] * device.flicker[k];
        const double squared = noise.output[k] * noise.output[k];
        if (std::fabs(sum - squared) > 0.01 * squared)
            throw std::runtime_error(origin + ": the devices do not add up to the output at " +
                                     std::to_string(noise.frequency_hz[k]) + " Hz");
    }
    return noise;
}

inline NoiseTable read_noise_table(const std::string& path) { return noise_table(read_table(path), path); }

}  // namespace chequad
