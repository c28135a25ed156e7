// The model bench's runs: start-up through the logic, swept phase modulation, standby,
// loss of reference and a phase step.
#pragma once

#include <algorithm>
#include <cmath>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "../measure/frequency_bin.hpp"
#include "loop.hpp"
#include "measure.hpp"

namespace chequad {

constexpr double kControlLow = 0.45;   // control range of the ring
constexpr double kControlHigh = 1.25;
constexpr int kControlSteps = 8;       // bandwidth judged every 0.1 V across the range, not only at its ends
constexpr double kModulation = 5e-12;  // reference phase modulation, inside the detector's linear band
constexpr double kRelockLimit = 20e-12;
constexpr double kStepRunS = 3e-6;     // run after a phase step
constexpr double kLowestModulation = 20e3;  // a bandwidth below this is not measured
constexpr int kEnable = 1, kStandby = 2;  // CTRL bits
constexpr int kIcpTableLow = 8, kIcpTableHigh = 9;  // register addresses, entries 0 to 3 and 4 to 7
constexpr double kReferenceLow = 500e6, kReferenceHigh = 800e6;
constexpr int kWindowCounts = kBinWindowCounts;  // REF_DIV counts in the search's window

// Control voltages at which the bandwidth is judged: the ring's gain peaks inside the range.
inline std::vector<double> control_grid() {
    std::vector<double> grid;
    for (int i = 0; i <= kControlSteps; ++i) grid.push_back(kControlLow + (kControlHigh - kControlLow) * i / kControlSteps);
    return grid;
}

struct StartUp {
    int band;
    int icp;
    bool locked;
    bool band_fail;
};

struct Response {
    double bandwidth_hz;
    double peaking_db;
};

enum class LossCase { StoppedLow, StoppedHigh, AfterStandby, InStandby };

inline const char* loss_name(LossCase loss) {
    switch (loss) {
        case LossCase::StoppedLow: return "reference stopped low";
        case LossCase::StoppedHigh: return "reference stopped high";
        case LossCase::AfterStandby: return "reference lost 1 us after standby";
        case LossCase::InStandby: return "reference stopped in standby";
    }
    return "";
}

struct LossFigures {
    double flag_s;  // last reference edge to LOR
    double drift;   // largest relative frequency error of 16-cycle windows
};

// Edges and flags seen by one loop
struct Record {
    std::vector<double> reference_rises, feedback_rises, error_times, errors;
    double lor_time = -1, standby_exit = -1, lock_time = -1;
    bool standby = false;
};

class Runs {
public:
    explicit Runs(const LoopParameters& parameters) : p(parameters) {}
    ~Runs() = default;

    double simulated_s() const { return simulated; }

    // A loop with the logic, run from ENABLE at `reference` until LOCK or 400 us
    std::unique_ptr<Loop> started(double reference, Record& record) {
        auto loop = std::make_unique<Loop>(p, verilated_logic());
        watch(*loop, record);
        loop->reset();
        loop->start_reference(reference);
        loop->write_register(0, kEnable);
        const double timeout = loop->time_s() + 400e-6;
        while (record.lock_time < 0 && loop->time_s() < timeout) loop->run_for(1e-6);
        return loop;
    }

    // A loop locked at `reference`
    std::unique_ptr<Loop> locked(double reference, Record& record) {
        auto loop = started(reference, record);
        if (record.lock_time < 0) throw std::runtime_error("no LOCK within 400 us at " + mhz(reference));
        loop->run_for(5e-6);
        return loop;
    }

    // The band and code after the search, locked or not; LOCK's absence is reported
    StartUp start_up(double reference) {
        Record record;
        auto loop = started(reference, record);
        const LogicOutputs out = loop->outputs();
        account(*loop);
        return {out.band, out.icp, record.lock_time >= 0, out.band_fail};
    }

    // The ICP table's entry for frequency bin `entry`, as the logic holds it after reset
    int icp_entry(int entry) {
        if (icp_table.empty()) {
            Loop loop(p, verilated_logic());
            loop.reset();
            loop.run_for(100e-9);  // through the reset synchroniser
            const uint16_t low = loop.read_register(kIcpTableLow), high = loop.read_register(kIcpTableHigh);
            for (uint16_t word : {low, high})
                for (int digit = 0; digit < 4; ++digit) icp_table.push_back((word >> (4 * digit)) & 0x7);
        }
        return icp_table.at(entry);
    }

    // Every code the logic can take at this reference: one, or two on a bin's edge
    std::vector<int> icp_codes(double reference) {
        std::vector<int> codes;
        for (int bin : frequency_bins(reference)) {
            const int code = icp_entry(bin);
            if (std::find(codes.begin(), codes.end(), code) == codes.end()) codes.push_back(code);
        }
        return codes;
    }

    // Mean phase error (FB minus REF) in lock at `reference`, after the search and LOCK
    double static_error(double reference) {
        Record record;
        auto loop = locked(reference, record);
        loop->run_for(2e-6);
        const double mean = locked_error(*loop, record);
        account(*loop);
        return mean;
    }

    // Swept phase modulation of the reference at a fixed band and code, the loop started in lock
    // at control voltage `vctrl` with the reference at the band's frequency there
    Response response(int band, int icp, double vctrl) {
        const double reference = p.ring.frequency_hz(band, vctrl);
        auto logic = std::make_unique<FixedLogic>();
        logic->state.band = band;
        logic->state.icp = icp;
        logic->state.freeze = false;
        logic->state.arm = true;
        Loop loop(p, std::move(logic));
        loop.set_vctrl(vctrl);
        loop.start_reference(reference);
        loop.set_ring_phase(4.5);  // FB rises with REF, half a period in
        const double grid = 0.5 / reference;

        std::vector<double> times, delays;
        bool recording = false;
        loop.on_event([&](const LoopEvent& event) {
            if (!recording || event.kind != LoopEvent::FeedbackRise) return;
            times.push_back(event.time);
            delays.push_back(event.time - grid - std::round((event.time - grid) * reference) / reference);
        });
        loop.run_for(1e-6);

        // one point: settle, then fit whole modulation periods
        auto gain_at = [&](double fm) {
            loop.modulate_reference_phase(kModulation, fm);
            loop.run_for(std::max(0.3e-6, 1 / fm));
            times.clear(), delays.clear();
            recording = true;
            loop.run_for(std::ceil(std::max(0.4e-6, 2 / fm) * fm) / fm);
            recording = false;
            return 20 * std::log10(fit_sine(times, delays, fm).amplitude / kModulation);
        };

        // from 2 MHz up by quarter octaves; below 2 MHz by octaves while the gain is under -3 dB
        std::vector<double> frequency, gain_db;
        for (int step = 0; step <= 24; ++step) {
            const double fm = 2e6 * std::pow(2.0, step / 4.0);
            frequency.push_back(fm);
            gain_db.push_back(gain_at(fm));
        }
        while (gain_db.front() <= -3 && frequency.front() > kLowestModulation) {
            const double fm = frequency.front() / 2;
            frequency.insert(frequency.begin(), fm);
            gain_db.insert(gain_db.begin(), gain_at(fm));
        }
        account(loop);
        return {minus_3db_hz(frequency, gain_db), peaking_db(gain_db)};
    }

    // Standby of 100 us in lock, then the time from leaving it until the phase error stays
    // within 20 ps of its locked mean
    double relock_after_standby(double reference, double restart_phase) {
        Record record;
        auto loop = locked(reference, record);
        loop->set_ring_restart_phase(restart_phase);
        const double mean = locked_error(*loop, record);
        record.standby_exit = -1;
        loop->write_register(0, kEnable | kStandby);
        loop->run_for(100e-6);
        loop->write_register(0, kEnable);
        loop->run_for(3e-6);
        if (record.standby_exit < 0) throw std::runtime_error("standby was never left");
        const double time = settled(record, mean, record.standby_exit);
        account(*loop);
        return time;
    }

    // Time from a phase step in lock until the error stays within kRelockLimit of its mean before
    // the step; NaN when the error is still outside it at the end of the run (kStepRunS)
    double relock_after_step(double reference, double step) {
        Record record;
        auto loop = locked(reference, record);
        const double mean = locked_error(*loop, record);
        const double start = loop->time_s();
        loop->step_reference_phase(step);
        loop->run_for(kStepRunS);
        account(*loop);
        if (record.errors.empty() || record.error_times.back() <= start)
            throw std::runtime_error("phase step: no detector samples after the step");
        if (std::fabs(record.errors.back() - mean) > kRelockLimit) return std::nan("");
        return settled(record, mean, start);
    }

    LossFigures loss_of_reference(double reference, LossCase loss) {
        Record record;
        auto loop = locked(reference, record);
        if (record.lor_time >= 0) throw std::runtime_error("LOR set in lock");
        bool stopped = false;
        switch (loss) {
            case LossCase::StoppedLow:
            case LossCase::StoppedHigh:
                loop->stop_reference(loss == LossCase::StoppedHigh);
                stopped = true;
                break;
            case LossCase::AfterStandby:
                record.standby_exit = -1;
                loop->write_register(0, kEnable | kStandby);
                loop->run_for(10e-6);
                loop->write_register(0, kEnable);
                while (record.standby_exit < 0 && loop->time_s() < 1e-3) loop->run_for(10e-9);
                loop->run_until(record.standby_exit + 1e-6);
                loop->stop_reference(false);
                stopped = true;
                break;
            case LossCase::InStandby:
                loop->write_register(0, kEnable | kStandby);
                loop->run_for(50e-6);
                loop->stop_reference(false);
                loop->run_for(50e-6);
                loop->write_register(0, kEnable);
                stopped = true;
                break;
        }
        if (!stopped) throw std::runtime_error("unknown loss case");

        // flag, then 10 us of drift
        const double give_up = loop->time_s() + 20e-6;
        while (record.lor_time < 0 && loop->time_s() < give_up) loop->run_for(0.1e-6);
        const double last = record.reference_rises.back();
        const double flag = record.lor_time >= 0 ? record.lor_time - last : loop->time_s() - last;
        loop->run_until(std::max(loop->time_s(), std::max(record.lor_time, record.standby_exit)) + 10e-6);
        std::vector<double> edges;
        for (double t : record.feedback_rises)
            if (t >= last) edges.push_back(t);
        const double drift = window_drift_runs(edges, 16, reference);
        account(*loop);
        return {flag, drift};
    }

private:
    static std::string mhz(double hz) { return std::to_string(hz / 1e6) + " MHz"; }

    void account(const Loop& loop) { simulated += loop.time_s(); }

    static void watch(Loop& loop, Record& record) {
        Loop* handle = &loop;
        loop.on_event([handle, &record](const LoopEvent& event) {
            switch (event.kind) {
                case LoopEvent::ReferenceRise:
                    record.reference_rises.push_back(event.time);
                    if (!record.standby) {
                        record.error_times.push_back(event.time);
                        record.errors.push_back(handle->phase_error_s());
                    }
                    break;
                case LoopEvent::FeedbackRise:
                    record.feedback_rises.push_back(event.time);
                    break;
                case LoopEvent::ClockRise: {
                    const LogicOutputs out = handle->outputs();
                    if (out.lock && record.lock_time < 0) record.lock_time = event.time;
                    if (out.lor && record.lor_time < 0) record.lor_time = event.time;
                    if (record.standby && !out.stby) record.standby_exit = event.time;
                    record.standby = out.stby;
                    break;
                }
            }
        });
    }

    // Mean phase error over the last microsecond
    static double locked_error(const Loop& loop, const Record& record) {
        double sum = 0;
        int count = 0;
        for (size_t i = 0; i < record.errors.size(); ++i)
            if (record.error_times[i] > loop.time_s() - 1e-6) sum += record.errors[i], ++count;
        if (count == 0) throw std::runtime_error("no phase error in the last microsecond of lock");
        return sum / count;
    }

    static double settled(const Record& record, double mean, double start) {
        std::vector<double> errors;
        for (double e : record.errors) errors.push_back(e - mean);
        return settling_time(record.error_times, errors, start, kRelockLimit);
    }

    const LoopParameters& p;
    double simulated = 0;
    std::vector<int> icp_table;
};

// Bands that the search can end on for a reference of 500 to 800 MHz. The search compares count
// windows at VPRESET and ends on one of the two bands whose counts straddle the reference's,
// keeping the nearer; a count is 1/128 of the window, so it can take the band on the wrong side
// of the reference only within one count. The lowest band it can end on is therefore the
// highest whose frequency at VPRESET lies a count under 500 MHz, the highest the lowest a count
// over 800 MHz, and every band between can be chosen. Of these, only bands whose range over the
// control voltage meets 500 to 800 MHz are kept.
inline std::vector<int> searchable_bands(const LoopParameters& p) {
    const int bands = int(p.ring.bands());
    auto at_preset = [&](int band) { return p.ring.frequency_hz(band, p.vpreset_v); };
    const double count = 1.0 / kWindowCounts;
    int lowest = 0, highest = bands - 1;
    for (int band = 0; band < bands; ++band)
        if (at_preset(band) <= kReferenceLow * (1 - count)) lowest = band;
    for (int band = bands - 1; band >= 0; --band)
        if (at_preset(band) >= kReferenceHigh * (1 + count)) highest = band;
    std::vector<int> chosen;
    for (int band = lowest; band <= highest; ++band)
        if (p.ring.frequency_hz(band, kControlHigh) >= kReferenceLow && p.ring.frequency_hz(band, kControlLow) <= kReferenceHigh)
            chosen.push_back(band);
    if (chosen.empty()) throw std::runtime_error("no band can be searched for 500 to 800 MHz");
    return chosen;
}

}  // namespace chequad
