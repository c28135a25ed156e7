// Writes the model's parameter file from the block decks' outputs in one run folder.
#pragma once

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <ostream>
#include <string>
#include <utility>

#include "../measure/pfdcp_figures.hpp"
#include "../measure/ring_table.hpp"
#include "measure.hpp"

namespace chequad {

// Conditions of the detector deck's sweeps and code table; the fine sweeps near lock run at
// the codes that model_parameters.sh names in pfdcp_fine_codes.txt
constexpr double kSweepVctrl = 0.85;
constexpr int kSweepCode = 4;

// "name value" files: the name column is text, so they are read line by line.
inline double read_named_value(const std::string& path, const std::string& name) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    std::string line, first, second, rest;
    if (!std::getline(in, line)) throw std::runtime_error(path + ": empty");
    std::istringstream header(line);
    header >> first >> second;
    if (first != "name" || second != "value" || (header >> rest)) throw std::runtime_error(path + ": header is not name value");
    double found = std::nan("");
    size_t line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream fields(line);
        if (!(fields >> first)) continue;
        if (!(fields >> second) || (fields >> rest))
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": not a name and a value");
        if (first != name) continue;
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(second, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != second.size() || !std::isfinite(value))
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": not a number: " + second);
        if (!std::isnan(found)) throw std::runtime_error(path + ": " + name + " given twice");
        found = value;
    }
    if (std::isnan(found)) throw std::runtime_error(path + ": no " + name);
    return found;
}

// The whole-period sweep with the points inside the fine sweep's span replaced by the fine sweep
inline PhaseSweep spliced(const PhaseSweep& whole, const PhaseSweep& fine) {
    if (fine.size() < 2) throw std::runtime_error("fine sweep: fewer than two phases");
    const double low = fine.phase_ps.front(), high = fine.phase_ps.back();
    if (low <= whole.phase_ps.front() || high >= whole.phase_ps.back())
        throw std::runtime_error("fine sweep: not inside the whole-period sweep");
    PhaseSweep joined;
    auto take = [&](const PhaseSweep& from, size_t i) {
        joined.phase_ps.push_back(from.phase_ps[i]);
        joined.charge_fc.push_back(from.charge_fc[i]);
        joined.hold_v.push_back(from.hold_v[i]);
    };
    for (size_t i = 0; i < whole.size() && whole.phase_ps[i] < low; ++i) take(whole, i);
    for (size_t i = 0; i < fine.size(); ++i) take(fine, i);
    for (size_t i = 0; i < whole.size(); ++i)
        if (whole.phase_ps[i] > high) take(whole, i);
    return joined;
}

// Mean of the fine sweeps run rising and falling in phase, in which the history of the point
// before cancels to first order, and the largest difference between the two
struct FineSweep {
    PhaseSweep mean;
    double history_fc = 0;
    double history_phase_ps = 0;
};

inline FineSweep fine_sweep(const PhaseSweep& rising, const PhaseSweep& falling) {
    if (rising.phase_ps != falling.phase_ps) throw std::runtime_error("fine sweeps: the two directions differ in phase");
    FineSweep fine;
    fine.mean = rising;
    for (size_t i = 0; i < rising.size(); ++i) {
        fine.mean.charge_fc[i] = 0.5 * (rising.charge_fc[i] + falling.charge_fc[i]);
        fine.mean.hold_v[i] = std::max(rising.hold_v[i], falling.hold_v[i]);
        const double difference = std::fabs(rising.charge_fc[i] - falling.charge_fc[i]);
        if (difference > fine.history_fc) fine.history_fc = difference, fine.history_phase_ps = rising.phase_ps[i];
    }
    return fine;
}

inline FineSweep read_fine_sweep(const std::string& folder, int code) {
    const std::string base = folder + "/pfdcp_fine_icp" + std::to_string(code);
    return fine_sweep(read_phase_sweep(base + "_rising.txt"), read_phase_sweep(base + "_falling.txt"));
}

// Lowest and highest code of the fine sweeps
inline std::pair<int, int> fine_codes(const std::string& folder) {
    const std::string path = folder + "/pfdcp_fine_codes.txt";
    std::pair<int, int> codes;
    for (auto [code, name] : {std::pair{&codes.first, "code_low"}, std::pair{&codes.second, "code_high"}}) {
        const double value = read_named_value(path, name);
        if (value != std::floor(value) || value < 0 || value > 7) throw std::runtime_error(path + ": " + name + " is not a code");
        *code = int(value);
    }
    if (codes.first > codes.second) throw std::runtime_error(path + ": code_low is above code_high");
    return codes;
}

// The whole-period sweep with every charge times `factor`
inline PhaseSweep scaled(PhaseSweep sweep, double factor) {
    for (double& charge : sweep.charge_fc) charge *= factor;
    return sweep;
}

inline void write_value(std::ostream& out, const std::string& name, double value, const std::string& unit,
                        const std::string& source) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    out << "value " << name << " " << text << " " << unit << " " << source << "\n";
}

inline void write_parameters(std::ostream& out, const std::string& folder, const std::string& corner, double vdd) {
    const auto path = [&](const std::string& file) { return folder + "/" + file; };
    out << "# Loop model parameters at " << corner << ", written by benches/model_parameters.sh from the block decks\n";
    out.precision(9);
    write_value(out, "vdd", vdd, "V", "corner");

    // DETECTOR AND PUMP
    // One curve at each code of the fine sweeps: the fine sweep at that code near lock, the
    // whole-period sweep at code 4 scaled by the code table's current elsewhere. Near lock
    // neither the pulse watch nor the hold latch acts, so the armed fine sweep stands for both.
    const Table icp = read_table(path("pfdcp_icp.txt"));
    if (icp.names != std::vector<std::string>{"code", "current_ua"})
        throw std::runtime_error("pfdcp_icp.txt: header is not code current_ua");
    const auto current_ua = [&](int code) {
        for (size_t i = 0; i < icp.rows(); ++i)
            if (icp.column("code")[i] == code) return icp.column("current_ua")[i];
        throw std::runtime_error("pfdcp_icp.txt: no code " + std::to_string(code));
    };
    const PhaseSweep whole_armed = read_phase_sweep(path("pfdcp_full_armed.txt"));
    const PhaseSweep whole_disarmed = read_phase_sweep(path("pfdcp_full_disarmed.txt"));
    const double period = sweep_step(whole_armed) * double(whole_armed.size()) * 1e-12;
    write_value(out, "detector_frequency", 1 / period, "Hz", "pfdperiod.sp");
    write_value(out, "detector_vctrl", kSweepVctrl, "V", "pfdperiod.sp");
    const auto [code_low, code_high] = fine_codes(folder);
    for (const auto& [code, end] : {std::pair{code_low, "_low"}, std::pair{code_high, "_high"}}) {
        const FineSweep fine = read_fine_sweep(folder, code);
        const double factor = current_ua(code) / current_ua(kSweepCode);
        const PhaseSweep armed = spliced(scaled(whole_armed, factor), fine.mean);
        const PhaseSweep disarmed = spliced(scaled(whole_disarmed, factor), fine.mean);
        write_value(out, std::string("detector_code") + end, code, "1", "model_parameters.sh");
        for (const auto& [name, sweep] : {std::pair{"charge_armed", &armed}, std::pair{"charge_disarmed", &disarmed}}) {
            out << "table " << name << end << " pfdperiod.sp,pfdfine.ctl phi:s charge:C\n";
            for (size_t i = 0; i < sweep->size(); ++i)
                out << sweep->phase_ps[i] * 1e-12 << " " << sweep->charge_fc[i] * 1e-15 << "\n";
            out << "end\n";
        }
    }
    out << "table icp pfdperiod.sp code:1 current:A\n";
    for (size_t i = 0; i < icp.rows(); ++i) out << icp.column("code")[i] << " " << icp.column("current_ua")[i] * 1e-6 << "\n";
    out << "end\n";
    const Table compliance = read_table(path("pfdcp_compliance.txt"));
    if (compliance.names != std::vector<std::string>{"vctrl_v", "up_ua", "dn_ua"})
        throw std::runtime_error("pfdcp_compliance.txt: header is not vctrl_v up_ua dn_ua");
    out << "table compliance pfdperiod.sp vctrl:V up:A dn:A\n";
    for (size_t i = 0; i < compliance.rows(); ++i)
        out << compliance.column("vctrl_v")[i] << " " << compliance.column("up_ua")[i] * 1e-6 << " "
            << compliance.column("dn_ua")[i] * 1e-6 << "\n";
    out << "end\n";
    const Table hold = read_table(path("pfdcp_hold.txt"));
    if (hold.names.size() != 3) throw std::runtime_error("pfdcp_hold.txt: not time, v(ref) and v(hold)");
    write_value(out, "hold_delay", hold_delay_s(hold.columns[0], hold.columns[1], hold.columns[2], vdd, period), "s",
                "pfdperiod.sp");

    // FILTER AND BIAS
    const std::string blocks = path("model_blocks.txt");
    write_value(out, "filter_r", read_named_value(blocks, "filter_r_ohm"), "ohm", "model_blocks.sp");
    write_value(out, "filter_c1", read_named_value(blocks, "filter_c1_f"), "F", "model_blocks.sp");
    write_value(out, "filter_c2", read_named_value(blocks, "filter_c2_f"), "F", "model_blocks.sp");
    write_value(out, "preset_r", read_named_value(blocks, "preset_r_ohm"), "ohm", "model_blocks.sp");
    write_value(out, "search_r", read_named_value(blocks, "search_r_ohm"), "ohm", "model_blocks.sp");
    write_value(out, "vpreset", read_named_value(blocks, "vpreset_v"), "V", "model_blocks.sp");
    write_value(out, "leak_hold", read_named_value(blocks, "leak_hold_a"), "A", "model_blocks.sp");
    write_value(out, "leak_standby", read_named_value(blocks, "leak_standby_a"), "A", "model_blocks.sp");

    // RING
    const RingTable ring = read_ring_table(path("ring_table.txt"));
    out << "table ring ring.sp band:1 vctrl:V f:Hz\n";
    for (size_t band = 0; band < ring.bands(); ++band)
        for (size_t point = 0; point < ring.vctrl_v.size(); ++point)
            out << band << " " << ring.vctrl_v[point] << " " << ring.f_hz[band][point] << "\n";
    out << "end\n";
    const Table standby = read_table(path("ring_standby.txt"));
    if (standby.names != std::vector<std::string>{"charge_fc"} || standby.rows() != 1)
        throw std::runtime_error("ring_standby.txt: not one charge_fc row");
    write_value(out, "ring_standby_charge", standby.column("charge_fc")[0] * 1e-15, "C", "ring.sp");

    // OUTPUTS AND TRIM DETECTOR
    write_value(out, "trim_lsb", read_named_value(path("model_trim.txt"), "trim_lsb_s"), "s", "model_trim.sp");
    const std::string qed = path("model_qed.txt");
    write_value(out, "qed_gain", read_named_value(qed, "qed_gain_v_per_s"), "V/s", "model_qed.sp");
    write_value(out, "qed_ripple", read_named_value(qed, "qed_ripple_v"), "V", "model_qed.sp");
    write_value(out, "qed_offset", read_named_value(qed, "qed_offset_v"), "V", "model_qed.sp");
}

}  // namespace chequad
