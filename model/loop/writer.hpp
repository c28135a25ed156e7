// Writes the model's parameter file from the block decks' outputs in one run folder.
#pragma once

#include <algorithm>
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

// A fine sweep as its deck writes it: the charge at each step of the sources' phase, and the
// phase that the cycle had at the detector's pins (FB rise minus REF rise at half the supply)
struct PinSweep {
    PhaseSweep sweep;                 // phase_ps: the sources' offset, evenly stepped
    std::vector<double> pin_phase_ps;
};

inline PinSweep pin_sweep(const Table& table, const std::string& origin) {
    PinSweep result{phase_sweep(table, origin), table.column("pin_phi_ps")};
    for (size_t i = 1; i < result.pin_phase_ps.size(); ++i)
        if (!(result.pin_phase_ps[i] > result.pin_phase_ps[i - 1]))
            throw std::runtime_error(origin + ": the phases at the pins do not rise");
    return result;
}

inline PinSweep read_pin_sweep(const std::string& path) { return pin_sweep(read_table(path), path); }

// Limits on the pins' phase. The two directions read the same step at the pins within one 5 ps
// step (at tt they differed by up to 1.9 ps, the FB edge's own memory of the step before, which
// the mean cancels as it does the charge's); further apart, the edges are misread. The pins'
// phase less the sources' offset may depart from its mean by half the whole-period sweep's 50 ps
// step, or the whole-period sweep, shifted by that mean, could put a point nearer its neighbour's
// place than its own (at tt it spread by 8.9 ps over the fine sweep, as the cells' state loads
// the FB edge).
constexpr double kPinAgreementPs = 5.0;
constexpr double kPinSpreadPs = 25.0;

// Mean of the fine sweeps run rising and falling in phase, in which the history of the point
// before cancels to first order, on the phase at the pins; the largest difference between the
// two; and the pins' phase less the sources' offset, which shifts the whole-period sweep of the
// same circuit.
struct FineSweep {
    PhaseSweep mean;
    double history_fc = 0;
    double history_phase_ps = 0;
    double pin_offset_ps = 0;
    double pin_spread_ps = 0;
};

inline FineSweep fine_sweep(const PinSweep& rising, const PinSweep& falling) {
    if (rising.sweep.phase_ps != falling.sweep.phase_ps)
        throw std::runtime_error("fine sweeps: the two directions differ in phase");
    FineSweep fine;
    fine.mean = rising.sweep;
    const size_t count = rising.sweep.size();
    double offset = 0;
    for (size_t i = 0; i < count; ++i) {
        if (std::fabs(rising.pin_phase_ps[i] - falling.pin_phase_ps[i]) > kPinAgreementPs)
            throw std::runtime_error("fine sweeps: the two directions differ at the pins by more than " +
                                     std::to_string(kPinAgreementPs) + " ps at " + std::to_string(rising.sweep.phase_ps[i]) + " ps");
        fine.mean.phase_ps[i] = 0.5 * (rising.pin_phase_ps[i] + falling.pin_phase_ps[i]);
        fine.mean.charge_fc[i] = 0.5 * (rising.sweep.charge_fc[i] + falling.sweep.charge_fc[i]);
        fine.mean.hold_v[i] = std::max(rising.sweep.hold_v[i], falling.sweep.hold_v[i]);
        offset += fine.mean.phase_ps[i] - rising.sweep.phase_ps[i];
        const double difference = std::fabs(rising.sweep.charge_fc[i] - falling.sweep.charge_fc[i]);
        if (difference > fine.history_fc) fine.history_fc = difference, fine.history_phase_ps = fine.mean.phase_ps[i];
    }
    fine.pin_offset_ps = offset / double(count);
    for (size_t i = 0; i < count; ++i)
        fine.pin_spread_ps = std::max(fine.pin_spread_ps,
                                      std::fabs(fine.mean.phase_ps[i] - rising.sweep.phase_ps[i] - fine.pin_offset_ps));
    if (fine.pin_spread_ps > kPinSpreadPs)
        throw std::runtime_error("fine sweeps: the phase at the pins departs from the sources' offset by " +
                                 std::to_string(fine.pin_spread_ps) + " ps from its mean");
    return fine;
}

inline FineSweep read_fine_sweep(const std::string& folder, int code) {
    const std::string base = folder + "/pfdcp_fine_icp" + std::to_string(code);
    return fine_sweep(read_pin_sweep(base + "_rising.txt"), read_pin_sweep(base + "_falling.txt"));
}

// The whole-period sweep on the pins' phase: every point moved by `offset_ps` and taken back
// into the period [-T/2, T/2), where phase and phase - T are the same steady state, so that it
// stays evenly stepped and rising.
inline PhaseSweep on_pins(const PhaseSweep& whole, double offset_ps) {
    const double period = sweep_step(whole) * double(whole.size());
    if (!(std::fabs(offset_ps) < 0.5 * period)) throw std::runtime_error("pin offset beyond half a period");
    std::vector<std::pair<double, size_t>> order;
    for (size_t i = 0; i < whole.size(); ++i) {
        double phase = whole.phase_ps[i] + offset_ps;
        if (phase >= 0.5 * period) phase -= period;
        if (phase < -0.5 * period) phase += period;
        order.push_back({phase, i});
    }
    std::sort(order.begin(), order.end());
    PhaseSweep moved;
    for (const auto& [phase, i] : order) {
        moved.phase_ps.push_back(phase);
        moved.charge_fc.push_back(whole.charge_fc[i]);
        moved.hold_v.push_back(whole.hold_v[i]);
    }
    return moved;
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
        const PhaseSweep armed = spliced(on_pins(scaled(whole_armed, factor), fine.pin_offset_ps), fine.mean);
        const PhaseSweep disarmed = spliced(on_pins(scaled(whole_disarmed, factor), fine.pin_offset_ps), fine.mean);
        std::fprintf(stderr, "fine sweeps at ICP %d: the pins' phase is the sources' offset %+.2f ps, within %.2f ps\n", code,
                     fine.pin_offset_ps, fine.pin_spread_ps);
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
