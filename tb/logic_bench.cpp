#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <limits>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "../model/loop/loop.hpp"
#include "../model/loop/measure.hpp"
#include "../model/loop/parameters.hpp"

using namespace chequad;

namespace {

// REGISTER MAP
constexpr int kAddressCtrl = 0;
constexpr int kAddressOverride = 1;
constexpr int kAddressBand = 2;
constexpr int kAddressIcp = 3;
constexpr int kAddressTrimI = 4;
constexpr int kAddressIcpTableLow = 8;
constexpr int kAddressIcpTableHigh = 9;
constexpr int kAddressTrimConfig = 10;
constexpr int kAddressSearchResult = 12;
constexpr int kAddressUnused = 15;
constexpr int kAddresses = 16;
constexpr uint16_t kEnable = 0x1;
constexpr uint16_t kStandby = 0x2;
constexpr int kMidCode = 32;

// THE LOGIC'S COUNTS AND TIMES
constexpr int kPrescale = 16;
constexpr int kWindowCounts = 128;        // REF_DIV counts a window
constexpr int kSearchCompares = 12;
constexpr int kLockTimeoutWindows = 12;
constexpr int kLockWindows = 4;
constexpr int kSlipWindows = 3;           // LOL on a 1% slip within this many windows
constexpr double kClockS = 20e-9;
constexpr double kBiasAndRingS = 1.2e-6;  // bias settling and ring start
constexpr double kBandSettleS = 200e-9;
constexpr double kReleaseS = 140e-9;      // ICP settling and the gap from SEARCH to FREEZE
constexpr double kRearmS = 300e-9;        // gates and ARM after standby or the reference's return
constexpr int kTrimStrobeCycles = 16;     // qed settling at the reset setting, strobe and read
constexpr int kTrimPassCycles = 4 + 6 * kTrimStrobeCycles;
constexpr double kTrimS = 4 * 2 * kTrimPassCycles * kClockS;  // four tests, each in both CHOP polarities
constexpr double kSynchroniserS = 4 * kClockS;
constexpr double kResetReleaseS = 3 * kClockS;

// BOUNDS
constexpr double kSpacingLimitDeg = 2.0;
constexpr double kTrimRangeS = 28e-12;
constexpr double kLorFlagS = 1e-6;
constexpr double kDriftLimit = 0.03;
constexpr double kDriftSpanS = 10e-6;
constexpr int kDriftCycles = kPrescale;   // output frequency over one FB_DIV count
constexpr double kLockedFrequencyTolerance = 1.0 / kWindowCounts;
constexpr double kNewBandS = 50e-6;
constexpr double kSlowFeedback = 0.01;
constexpr int kOffsetCodeTolerance = 1;
constexpr int kBandTolerance = 1;         // a halving search ends beside the best band at worst

// TRIM CASES
// The quad bench's 16 mismatch samples at tt (ring, gates, buffers, qed and cmp, schematic;
// signoff sim signoff/chequad.toml quad --corner tt --samples 16): the mean step of the
// trimmed buffers, the largest ripple of qed's outputs and the largest comparator offset.
// The bench prints the input difference at which the comparator turns high (+7.44 mV in
// samples 3 and 8), which the model adds to qed's sides with the opposite sign.
constexpr double kQuadTrimLsbS = 0.837e-12;
constexpr double kQuadRippleV = 0.826e-3;
constexpr double kComparatorOffsetV = -7.44e-3;

// CASE CONDITIONS
constexpr double kStartFrequencyHz = 625e6;
constexpr std::array<double, 4> kOutputErrorsS{0, 12e-12, -18e-12, 7e-12};  // I, Q, IB, QB untrimmed
constexpr double kUnreachableErrorS = kTrimRangeS + 12e-12;                  // on Q
constexpr double kReferenceStopS = 20e-6;
constexpr double kStandbyS = 10e-6;
constexpr double kLongStandbyS = 100e-6;
constexpr double kFastReferenceHz = 800e6;  // ends of the reference's range
constexpr double kSlowReferenceHz = 500e6;
constexpr double kAboveRangeHz = 1.2e9;
constexpr double kBelowRangeHz = 250e6;
constexpr double kLossAfterWakeS = 1e-6;
constexpr double kRampStep = 0.001;       // reference steps that the loop follows
constexpr double kRampDwellS = 0.5e-6;
constexpr double kAboveBottom = 0.003;    // locked this far above the band's lowest frequency
constexpr double kBelowBottom = 0.007;    // the reference returns this far below it
constexpr double kShortStopS = 5e-6;
constexpr double kGlitchDelayS = 1e-6;    // after ARM is set again
constexpr double kGlitchPeriods = 3;

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

double window_s(double reference_hz) { return double(kWindowCounts * kPrescale) / reference_hz; }

// Longest start-up from enable to LOCK: every compare of the band search, then the lock timeout
double lock_limit_s(double reference_hz) {
    const double window = window_s(reference_hz);
    return kBiasAndRingS + kSearchCompares * (kBandSettleS + window + kSynchroniserS) + kReleaseS +
           (kLockTimeoutWindows + 1) * window;
}

// EDGE RECORD

struct Edges {
    std::vector<double> reference, feedback;

    void attach(Loop& loop) {
        loop.on_event([this](const LoopEvent& event) {
            if (event.kind == LoopEvent::ReferenceRise) reference.push_back(event.time);
            if (event.kind == LoopEvent::FeedbackRise) feedback.push_back(event.time);
        });
    }

    // Mean output frequency over the edges inside [start, end]
    double mean_hz(double start, double end) const {
        const auto first = std::lower_bound(feedback.begin(), feedback.end(), start);
        const auto last = std::upper_bound(feedback.begin(), feedback.end(), end);
        if (last - first < 2) throw std::runtime_error("fewer than two output edges to measure");
        return double(last - first - 1) / (*(last - 1) - *first);
    }

    // Largest deviation from `frequency` over runs of kDriftCycles output edges in [start, end]
    double worst_drift(double start, double end, double frequency) const {
        const auto first = std::lower_bound(feedback.begin(), feedback.end(), start);
        const auto last = std::upper_bound(feedback.begin(), feedback.end(), end);
        return window_drift({first, last}, kDriftCycles, frequency);
    }

    double last_reference() const { return reference.empty() ? kNaN : reference.back(); }
};

// LOOP UNDER TEST

struct Bench {
    std::unique_ptr<Loop> loop;
    Edges edges;

    explicit Bench(const LoopParameters& parameters)
        : loop(std::make_unique<Loop>(parameters, verilated_logic())) {
        edges.attach(*loop);
    }

    LogicOutputs out() const { return loop->outputs(); }
    double now() const { return loop->time_s(); }

    // Runs a control cycle at a time until `done` holds or `limit` passes; the time it held, or NaN
    double wait_for(double limit, const std::function<bool(const LogicOutputs&)>& done,
                    const std::function<void(const LogicOutputs&)>& each = {}) {
        const double end = now() + limit;
        while (now() < end) {
            loop->run_for(kClockS);
            const LogicOutputs state = out();
            if (each) each(state);
            if (done(state)) return now();
        }
        return kNaN;
    }

    void run_watching(double duration, const std::function<void(const LogicOutputs&)>& each) {
        wait_for(duration, [](const LogicOutputs&) { return false; }, each);
    }

    // The bus takes writes from the third rising clk edge after rst_n rises
    void reset() {
        loop->reset();
        loop->run_for(kResetReleaseS);
    }

    void enable(double reference_hz) {
        loop->set_output_errors(kOutputErrorsS);
        loop->start_reference(reference_hz);
        reset();
        loop->write_register(kAddressCtrl, kEnable);
    }

    // Start-up to LOCK; false if it misses its limit
    bool lock(double reference_hz, std::string& seen) {
        enable(reference_hz);
        const double started = now();
        if (std::isnan(wait_for(lock_limit_s(reference_hz), [](const LogicOutputs& o) { return o.lock; }))) {
            seen = "no LOCK within " + microseconds(lock_limit_s(reference_hz)) + " (" + flags() + ")";
            return false;
        }
        seen = "LOCK after " + microseconds(now() - started);
        return true;
    }

    // Start-up to LOCK, then to READY after the trim
    bool start(double reference_hz, std::string& seen) {
        if (!lock(reference_hz, seen)) return false;
        const double locked = now();
        // Twice the trim's own length, so that only a trim that stalls misses it
        if (std::isnan(wait_for(2 * kTrimS, [](const LogicOutputs& o) { return o.ready; }))) {
            seen += ", no READY within " + microseconds(2 * kTrimS) + " (" + flags() + ")";
            return false;
        }
        seen += ", READY " + microseconds(now() - locked) + " later";
        return true;
    }

    // Mean output frequency over the last window of counts
    double locked_hz() const { return edges.mean_hz(now() - window_s(loop->reference_frequency_hz()), now()); }

    std::string flags() const {
        const LogicOutputs o = out();
        std::string text = "band " + std::to_string(o.band);
        const std::pair<const char*, bool> named[] = {{"READY", o.ready}, {"LOCK", o.lock}, {"LOL", o.lol},
                                                      {"LOR", o.lor}, {"BAND_FAIL", o.band_fail},
                                                      {"TRIM_FAIL", o.trim_fail}, {"FREEZE", o.freeze},
                                                      {"STBY", o.stby}};
        for (const auto& flag : named)
            if (flag.second) text += std::string(", ") + flag.first;
        return text;
    }

    static std::string microseconds(double seconds) {
        char text[32];
        std::snprintf(text, sizeof text, "%.2f us", seconds * 1e6);
        return text;
    }
};

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// Worst of the four spacings I-Q, Q-IB, IB-QB and QB-I against a quarter period, degrees
double worst_spacing_deg(const Loop& loop, const std::array<double, 4>& errors, const std::array<int, 4>& trim) {
    const double period = 1 / loop.output_frequency_hz();
    std::array<double, 4> edge{};
    for (int k = 0; k < 4; ++k) edge[k] = k * period / 4 + errors[k] + trim[k] * loop.parameters().trim_lsb_s;
    double worst = 0;
    for (int k = 0; k < 4; ++k) {
        const double next = k < 3 ? edge[k + 1] : edge[0] + period;
        worst = std::max(worst, std::fabs(next - edge[k] - period / 4) / period * 360);
    }
    return worst;
}

// Band whose frequency at VPRESET, where the search measures, is nearest the reference
int nearest_band(const LoopParameters& p, double reference_hz) {
    int best = 0;
    for (int band = 1; band < int(p.ring.bands()); ++band)
        if (std::fabs(p.ring.frequency_hz(band, p.vpreset_v) - reference_hz) <
            std::fabs(p.ring.frequency_hz(best, p.vpreset_v) - reference_hz))
            best = band;
    return best;
}

bool band_chosen_well(const LoopParameters& p, int band, double reference_hz, std::string& seen) {
    const int nearest = nearest_band(p, reference_hz);
    seen += ", nearest band " + std::to_string(nearest);
    return std::abs(band - nearest) <= kBandTolerance;
}

// The trim cases close on the quad bench's step and ripple in place of the block decks'
LoopParameters trim_parameters(LoopParameters parameters) {
    parameters.trim_lsb_s = kQuadTrimLsbS;
    parameters.qed_ripple_v = kQuadRippleV;
    return parameters;
}

// CASES

struct Result {
    bool pass;
    std::string seen;
};

struct Corners {
    LoopParameters tt, ss, ff;
};

std::string code_list(const LogicOutputs& o) {
    return "codes I " + std::to_string(o.trim[0]) + " Q " + std::to_string(o.trim[1]) + " IB " +
           std::to_string(o.trim[2]) + " QB " + std::to_string(o.trim[3]);
}

std::string frequency_seen(double measured, double reference) {
    return format("%.2f MHz", measured / 1e6) + " against " + format("%.2f MHz", reference / 1e6);
}

bool frequency_locked(double measured, double reference) {
    return std::fabs(measured / reference - 1) <= kLockedFrequencyTolerance;
}

Result start_up(const Corners& corners) {
    Bench bench(trim_parameters(corners.tt));
    std::string seen;
    if (!bench.start(kStartFrequencyHz, seen)) return {false, seen};
    const LogicOutputs o = bench.out();
    const double untrimmed = worst_spacing_deg(*bench.loop, kOutputErrorsS, {kMidCode, kMidCode, kMidCode, kMidCode});
    const double spacing = worst_spacing_deg(*bench.loop, kOutputErrorsS, o.trim);
    const bool band_ok = band_chosen_well(corners.tt, o.band, kStartFrequencyHz, seen);
    seen += ", " + bench.flags() + ", " + code_list(o) + ", worst spacing " + format("%.2f deg", spacing) +
            " (limit " + format("%.1f", kSpacingLimitDeg) + ", untrimmed " + format("%.2f", untrimmed) + ")";
    return {o.ready && o.lock && !o.trim_fail && band_ok && spacing <= kSpacingLimitDeg, seen};
}

Result trim_cannot_converge(const Corners& corners) {
    Bench bench(trim_parameters(corners.tt));
    std::array<double, 4> errors = kOutputErrorsS;
    errors[1] = kUnreachableErrorS;
    bench.enable(kStartFrequencyHz);
    bench.loop->set_output_errors(errors);
    const double limit = lock_limit_s(kStartFrequencyHz) + 2 * kTrimS;
    const double ready = bench.wait_for(limit, [](const LogicOutputs& o) { return o.ready; });
    const LogicOutputs o = bench.out();
    std::string seen = "Q late by " + format("%.0f ps", kUnreachableErrorS * 1e12) + ": " + bench.flags() + ", " +
                       code_list(o);
    if (std::isnan(ready)) seen += ", no READY within " + Bench::microseconds(limit);
    return {o.trim_fail && !std::isnan(ready), seen};
}

Result band_search(const LoopParameters& parameters, double reference_hz) {
    Bench bench(parameters);
    std::string seen;
    if (!bench.lock(reference_hz, seen)) return {false, seen};
    const LogicOutputs o = bench.out();
    const double measured = bench.locked_hz();
    const bool band_ok = band_chosen_well(parameters, o.band, reference_hz, seen);
    seen += ", " + bench.flags() + ", " + frequency_seen(measured, reference_hz);
    return {o.lock && !o.band_fail && band_ok && frequency_locked(measured, reference_hz), seen};
}

Result band_out_of_range(const LoopParameters& parameters, double reference_hz) {
    Bench bench(parameters);
    bench.enable(reference_hz);
    const double limit = lock_limit_s(reference_hz);
    bool ever_locked = false;
    const double failed = bench.wait_for(limit, [](const LogicOutputs& o) { return o.band_fail; },
                                         [&](const LogicOutputs& o) { ever_locked = ever_locked || o.lock; });
    std::string seen = bench.flags();
    if (std::isnan(failed)) seen += ", no BAND_FAIL within " + Bench::microseconds(limit);
    if (ever_locked) seen += ", LOCK seen";
    return {!std::isnan(failed) && !ever_locked, seen};
}

// The pump code follows the reference's frequency bin, not the band: with each table entry
// holding its own index, the code in lock is the bin, the same at tt and ff (where the bands
// differ), read back in SEARCH_RESULT[15:13], and kept through lock
Result icp_from_reference(const Corners& corners) {
    struct Point {
        const LoopParameters* parameters;
        const char* corner;
        double reference_hz;
        int bin;
    };
    const Point points[] = {{&corners.tt, "tt", 515e6, 0}, {&corners.tt, "tt", 655e6, 4},
                            {&corners.ff, "ff", 655e6, 4}, {&corners.ss, "ss", 780e6, 7}};
    std::string seen;
    bool pass = true;
    for (const Point& point : points) {
        Bench bench(*point.parameters);
        bench.loop->set_output_errors(kOutputErrorsS);
        bench.loop->start_reference(point.reference_hz);
        bench.reset();
        bench.loop->write_register(kAddressIcpTableLow, 0x3210);
        bench.loop->write_register(kAddressIcpTableHigh, 0x7654);
        bench.loop->write_register(kAddressCtrl, kEnable);
        const double limit = lock_limit_s(point.reference_hz);
        const bool locked = !std::isnan(bench.wait_for(limit, [](const LogicOutputs& o) { return o.lock; }));
        const int at_lock = bench.out().icp;
        bool kept = true;
        bench.run_watching(4 * window_s(point.reference_hz),
                           [&](const LogicOutputs& o) { kept = kept && o.icp == at_lock; });
        const int read_bin = bench.loop->read_register(kAddressSearchResult) >> 13;
        const bool ok = locked && at_lock == point.bin && read_bin == point.bin && kept;
        pass = pass && ok;
        seen += std::string(seen.empty() ? "" : "; ") + point.corner + " " +
                format("%.0f MHz", point.reference_hz / 1e6) + ": band " + std::to_string(bench.out().band) +
                ", ICP " + std::to_string(at_lock) + " (bin " + std::to_string(point.bin) + "), read " +
                std::to_string(read_bin) + (locked ? "" : ", no LOCK") + (kept ? "" : ", ICP moved in lock");
    }
    return {pass, seen};
}

// The reference stops low for kReferenceStopS in lock, then returns at the same rate
Result reference_stop(const Corners& corners) {
    Bench bench(corners.tt);
    std::string seen;
    if (!bench.start(kStartFrequencyHz, seen)) return {false, seen};
    const int band = bench.out().band;
    const double locked = bench.locked_hz();
    bool band_kept = true, lol_seen = false;
    auto watch = [&](const LogicOutputs& o) {
        band_kept = band_kept && o.band == band;
        lol_seen = lol_seen || o.lol;
    };

    bench.loop->stop_reference(false);
    bench.loop->run_for(1 / kStartFrequencyHz);
    const double stopped = bench.edges.last_reference();
    const double lor_at = bench.wait_for(kReferenceStopS, [](const LogicOutputs& o) { return o.lor; }, watch);
    bench.run_watching(stopped + kReferenceStopS - bench.now(), watch);
    const bool lor_held = bench.out().lor;

    bench.loop->start_reference(kStartFrequencyHz);
    const double returned = bench.now();
    const double window = window_s(kStartFrequencyHz);
    const double cleared = bench.wait_for(2 * window, [](const LogicOutputs& o) { return !o.lor; }, watch);
    const double relock_limit = kRearmS + (kLockWindows + 1) * window;
    const double relocked = std::isnan(cleared)
                                ? kNaN
                                : bench.wait_for(relock_limit, [](const LogicOutputs& o) { return o.lock; }, watch);
    const double end = bench.now();
    const double drift_stopped = bench.edges.worst_drift(stopped, returned, locked);
    const double drift_relock = bench.edges.worst_drift(returned, end, locked);
    const double drift = std::max(drift_stopped, drift_relock);
    const bool hold_cleared = !bench.loop->hold();

    seen += ", LOR " + (std::isnan(lor_at) ? std::string("never") : Bench::microseconds(lor_at - stopped)) +
            " after the last edge, " + (lor_held ? "held" : "not held") + " to the return, cleared " +
            (std::isnan(cleared) ? std::string("never") : Bench::microseconds(cleared - returned)) +
            " after it, LOCK " + (std::isnan(relocked) ? std::string("not again") : "again") + ", band " +
            (band_kept ? "kept" : "changed") + (lol_seen ? ", LOL seen" : "") +
            (hold_cleared ? "" : ", HOLD still latched") + ", drift " + format("%.2f%%", drift_stopped * 100) +
            " while stopped and " + format("%.2f%%", drift_relock * 100) + " through the relock (limit " +
            format("%.0f%%", kDriftLimit * 100) + ")";
    const bool pass = !std::isnan(lor_at) && lor_at - stopped <= kLorFlagS && lor_held && !std::isnan(cleared) &&
                      !std::isnan(relocked) && hold_cleared && band_kept && !lol_seen && drift <= kDriftLimit;
    return {pass, seen};
}

// Standby entered and left; `inside` acts a fifth of the way through
struct StandbyTimes {
    double entered = kNaN, left = kNaN, gates = kNaN, armed = kNaN;
    bool gates_closed = true, disarmed = true, lor_seen = false;
};

StandbyTimes standby_cycle(Bench& bench, double duration, const std::function<void()>& inside = {}) {
    StandbyTimes times;
    bench.loop->write_register(kAddressCtrl, kEnable | kStandby);
    times.entered = bench.wait_for(20 * kClockS, [](const LogicOutputs& o) { return o.stby; });
    const double start = bench.now();
    auto watch = [&](const LogicOutputs& o) {
        times.lor_seen = times.lor_seen || o.lor;
        if (o.stby) {
            times.gates_closed = times.gates_closed && !o.gate_en;
            times.disarmed = times.disarmed && !o.arm;
        }
    };
    if (inside) {
        bench.run_watching(duration / 5, watch);
        inside();
    }
    bench.run_watching(start + duration - bench.now(), watch);
    bench.loop->write_register(kAddressCtrl, kEnable);
    times.left = bench.wait_for(20 * kClockS, [](const LogicOutputs& o) { return !o.stby; }, watch);
    return times;
}

// The reference stops low 1 us after standby ends, with ARM set on the 300 ns timer
Result loss_after_standby(const Corners& corners) {
    Bench bench(corners.tt);
    std::string seen;
    if (!bench.start(kStartFrequencyHz, seen)) return {false, seen};
    const double locked = bench.locked_hz();
    const int band = bench.out().band;
    const StandbyTimes times = standby_cycle(bench, kStandbyS);
    if (std::isnan(times.left)) return {false, seen + ", standby not left: " + bench.flags()};
    bench.loop->run_until(times.left + kLossAfterWakeS);
    const bool armed = bench.out().arm;

    bench.loop->stop_reference(false);
    bench.loop->run_for(1 / kStartFrequencyHz);
    const double stopped = bench.edges.last_reference();
    bool band_kept = true;
    const double lor_at = bench.wait_for(kDriftSpanS, [](const LogicOutputs& o) { return o.lor; },
                                         [&](const LogicOutputs& o) { band_kept = band_kept && o.band == band; });
    bench.run_watching(stopped + kDriftSpanS - bench.now(),
                       [&](const LogicOutputs& o) { band_kept = band_kept && o.band == band; });
    const double drift = bench.edges.worst_drift(stopped, bench.now(), locked);
    seen += std::string(", ARM ") + (armed ? "set" : "clear") + " at the loss, LOR " +
            (std::isnan(lor_at) ? std::string("never") : Bench::microseconds(lor_at - stopped)) +
            " after the last edge, band " + (band_kept ? "kept" : "changed") + ", drift " +
            format("%.2f%%", drift * 100) + " over " + Bench::microseconds(kDriftSpanS);
    const bool pass = armed && !std::isnan(lor_at) && lor_at - stopped <= kLorFlagS && band_kept &&
                      drift <= kDriftLimit;
    return {pass, seen};
}

// The reference stops low inside a long standby at ss and 800 MHz, where the pump would pull
// VCTRL furthest: FREEZE stays on at the exit and LOR is raised
Result loss_in_standby(const Corners& corners) {
    Bench bench(corners.ss);
    std::string seen;
    if (!bench.start(kFastReferenceHz, seen)) return {false, seen};
    const double locked = bench.locked_hz();
    const StandbyTimes times = standby_cycle(bench, kLongStandbyS, [&] { bench.loop->stop_reference(false); });
    if (std::isnan(times.left)) return {false, seen + ", standby not left: " + bench.flags()};
    bool frozen = true;
    const double lor_at = bench.wait_for(kLorFlagS, [](const LogicOutputs& o) { return o.lor; },
                                         [&](const LogicOutputs& o) { frozen = frozen && o.freeze; });
    bench.run_watching(times.left + kDriftSpanS - bench.now(),
                       [&](const LogicOutputs& o) { frozen = frozen && o.freeze; });
    const double drift = bench.edges.worst_drift(times.left, bench.now(), locked);
    seen += std::string(", FREEZE ") + (frozen ? "kept" : "released") + " for " +
            Bench::microseconds(kDriftSpanS) + " after the exit, LOR " +
            (std::isnan(lor_at) ? std::string("not raised") : "raised") + ", drift " +
            format("%.2f%%", drift * 100);
    return {frozen && !std::isnan(lor_at) && drift <= kDriftLimit, seen};
}

// Locked at 800 MHz, the reference drops to 500 MHz
Result rate_drop(const Corners& corners) {
    constexpr double high = kFastReferenceHz, low = kSlowReferenceHz;
    Bench bench(corners.tt);
    std::string seen;
    if (!bench.start(high, seen)) return {false, seen};
    const int old_band = bench.out().band;
    bench.loop->step_reference_frequency(low);
    const double stepped = bench.now();
    double lol_at = kNaN;
    const double searched = bench.wait_for(kNewBandS, [&](const LogicOutputs& o) {
        if (o.lol && std::isnan(lol_at)) lol_at = bench.now();
        return !std::isnan(lol_at) && !o.search;
    });
    const int new_band = bench.out().band;
    seen += ", band " + std::to_string(old_band) + " at " + format("%.0f MHz", high / 1e6);
    if (std::isnan(lol_at)) return {false, seen + ", no LOL within " + Bench::microseconds(kNewBandS)};
    seen += ", LOL " + Bench::microseconds(lol_at - stepped) + " after the drop";
    if (std::isnan(searched))
        return {false, seen + ", band search not ended within " + Bench::microseconds(kNewBandS) + " (" +
                           bench.flags() + ")"};
    seen += ", band " + std::to_string(new_band) + " " + Bench::microseconds(searched - stepped) + " after it";
    const double limit = (kLockTimeoutWindows + 1) * window_s(low);
    const double relocked = bench.wait_for(limit, [](const LogicOutputs& o) { return o.lock; });
    if (std::isnan(relocked)) return {false, seen + ", no LOCK within " + Bench::microseconds(limit)};
    const double measured = bench.locked_hz();
    const bool hold_cleared = !bench.loop->hold();
    const bool band_ok = band_chosen_well(corners.tt, bench.out().band, low, seen);
    seen += ", LOCK, " + frequency_seen(measured, low) + (hold_cleared ? "" : ", HOLD still latched");
    return {new_band != old_band && !bench.out().band_fail && band_ok && hold_cleared && frequency_locked(measured, low),
            seen};
}

// The reference is ramped in small steps, which the loop follows, to 1% above what the band
// gives at the top of the pump's range; from there FB_DIV runs 1% slow with the pump pinned.
Result slow_feedback(const Corners& corners) {
    Bench bench(corners.tt);
    std::string seen;
    if (!bench.start(kStartFrequencyHz, seen)) return {false, seen};
    const LoopParameters& p = bench.loop->parameters();
    const int band = bench.out().band;
    const double top_v = std::min({p.vdd_v, p.ring.vctrl_v.back(), p.compliance_vctrl_v.back()});
    const double reach = p.ring.frequency_hz(band, top_v);
    const double target = reach * (1 + kSlowFeedback);

    double lol_at = kNaN, passed_reach = kNaN;
    bool lor_seen = false;
    auto watch = [&](const LogicOutputs& o) {
        if (o.lol && std::isnan(lol_at)) lol_at = bench.now();
        lor_seen = lor_seen || o.lor;
    };
    for (double frequency = kStartFrequencyHz; frequency < target && std::isnan(lol_at);) {
        frequency = std::min(target, frequency * (1 + kRampStep));
        if (frequency > reach && std::isnan(passed_reach)) passed_reach = bench.now();
        bench.loop->step_reference_frequency(frequency);
        bench.run_watching(kRampDwellS, watch);
    }
    const double reached = bench.now();
    // The window open when the ramp ends sees only part of the slip, so it is added to the three.
    const double limit = (kSlipWindows + 1) * window_s(target);
    if (std::isnan(lol_at)) bench.wait_for(limit, [](const LogicOutputs& o) { return o.lol; }, watch);
    seen += ", band " + std::to_string(band) + " reaches " + format("%.1f MHz", reach / 1e6) + ", reference ramped to " +
            format("%.1f MHz", target / 1e6) + " in " + format("%.1f%%", kRampStep * 100) + " steps, LOL ";
    if (std::isnan(lol_at))
        seen += "not within " + Bench::microseconds(limit) + " of the ramp's end";
    else
        seen += Bench::microseconds(lol_at - passed_reach) + " after the reference passed the reach" +
                (lol_at <= reached ? ", before the ramp's end" : ", " + Bench::microseconds(lol_at - reached) + " after the ramp's end");
    seen += " (window " + Bench::microseconds(window_s(target)) + ")" + (lor_seen ? ", LOR seen" : "");
    return {!std::isnan(lol_at), seen};
}

// The reference stops low in lock until LOR is raised and kShortStopS has passed; the time of
// its last edge, or NaN if LOR never came
double lose_reference(Bench& bench, double frequency_hz) {
    bench.loop->stop_reference(false);
    bench.loop->run_for(1 / frequency_hz);
    const double stopped = bench.edges.last_reference();
    if (std::isnan(bench.wait_for(kShortStopS, [](const LogicOutputs& o) { return o.lor; }))) return kNaN;
    bench.loop->run_until(stopped + kShortStopS);
    return stopped;
}

// What the logic does after the reference returns
struct AfterReturn {
    double returned = kNaN, rearmed = kNaN, hold = kNaN, lol = kNaN, searched = kNaN;
    int lor_rises = 0;
    bool lor_before = false;

    void observe(const Bench& bench, const LogicOutputs& o) {
        if (o.lor && !lor_before) ++lor_rises;
        lor_before = o.lor;
        if (o.arm && std::isnan(lol) && std::isnan(rearmed)) rearmed = bench.now();
        if (bench.loop->hold() && std::isnan(hold)) hold = bench.now();
        if (o.lol && std::isnan(lol)) lol = bench.now();
        if (!std::isnan(lol) && !o.search && std::isnan(searched)) searched = bench.now();
    }

    // Watches until `done` holds or kNewBandS after the return has passed
    void watch(Bench& bench, const std::function<bool(const AfterReturn&)>& done) {
        bench.wait_for(returned + kNewBandS - bench.now(), [&](const LogicOutputs& o) {
            observe(bench, o);
            return done(*this);
        });
    }

    std::string text() const {
        auto at = [&](double time) { return std::isnan(time) ? std::string("none") : Bench::microseconds(time - returned); };
        return ", ARM again " + at(rearmed) + ", HOLD " + at(hold) + ", LOL " + at(lol) + ", band search ended " +
               at(searched) + " after the return, " + std::to_string(lor_rises) + " more LOR";
    }
};

AfterReturn return_reference(Bench& bench, double frequency_hz) {
    AfterReturn after;
    after.lor_before = bench.out().lor;
    bench.loop->start_reference(frequency_hz);
    after.returned = bench.now();
    return after;
}

bool search_ended(const AfterReturn& after) { return !std::isnan(after.searched); }

// LOCK on a band chosen for `reference_hz`, after a band search has ended
bool locked_after_search(Bench& bench, const LoopParameters& p, double reference_hz, std::string& seen) {
    const double limit = (kLockTimeoutWindows + 1) * window_s(reference_hz);
    if (std::isnan(bench.wait_for(limit, [](const LogicOutputs& o) { return o.lock; }))) {
        seen += ", no LOCK within " + Bench::microseconds(limit) + " (" + bench.flags() + ")";
        return false;
    }
    const double measured = bench.locked_hz();
    const bool band_ok = band_chosen_well(p, bench.out().band, reference_hz, seen);
    seen += ", LOCK on band " + std::to_string(bench.out().band) + ", " + frequency_seen(measured, reference_hz);
    return band_ok && !bench.out().band_fail && frequency_locked(measured, reference_hz);
}

// Locked near the bottom of its band, the reference stops and returns just below the band's
// reach, close enough that the count compare relocks. The ring then runs fast of the reference
// with VCTRL at the bottom. It only slips, and a slip leaves no reference edge missing, so no
// HOLD rises here and LOL comes from the slip sum, not from the relock guard.
Result relock_outside_reach(const Corners& corners) {
    Bench bench(corners.tt);
    std::string seen;
    if (!bench.start(kStartFrequencyHz, seen)) return {false, seen};
    const LoopParameters& p = bench.loop->parameters();
    const int old_band = bench.out().band;
    const double bottom_v = std::max(p.ring.vctrl_v.front(), p.compliance_vctrl_v.front());
    const double reach = p.ring.frequency_hz(old_band, bottom_v);
    const double held = reach * (1 + kAboveBottom);
    const double returned_hz = reach * (1 - kBelowBottom);
    seen += ", band " + std::to_string(old_band) + " reaches down to " + format("%.1f MHz", reach / 1e6);

    // ramp down to the bottom of the band
    bool lost = false;
    auto watch = [&](const LogicOutputs& o) { lost = lost || o.lol || o.lor; };
    for (double frequency = kStartFrequencyHz; frequency > held && !lost;) {
        frequency = std::max(held, frequency * (1 - kRampStep));
        bench.loop->step_reference_frequency(frequency);
        bench.run_watching(kRampDwellS, watch);
    }
    if (lost || !bench.out().lock)
        return {false, seen + ", lock lost on the ramp to " + format("%.1f MHz", held / 1e6) + " (" + bench.flags() + ")"};
    seen += ", locked at " + format("%.1f MHz", bench.locked_hz() / 1e6);

    // loss and return
    if (std::isnan(lose_reference(bench, held))) return {false, seen + ", no LOR after the stop"};
    const double held_hz = bench.edges.mean_hz(bench.now() - window_s(held) / 4, bench.now());
    AfterReturn after = return_reference(bench, returned_hz);
    after.watch(bench, search_ended);
    seen += ", ring held at " + format("%.1f MHz", held_hz / 1e6) + ", returned at " +
            format("%.1f MHz", returned_hz / 1e6) + after.text();
    if (std::isnan(after.rearmed)) return {false, seen + " (the case needs a relock)"};
    if (std::isnan(after.searched)) return {false, seen};
    const bool locked = locked_after_search(bench, p, returned_hz, seen);
    return {locked && bench.out().band != old_band && after.lor_rises == 0, seen};
}

// The reference stops for a few periods within the first window after a relock from LOR:
// the HOLD it raises counts as LOL, not as a second LOR.
Result hold_after_relock(const Corners& corners) {
    Bench bench(corners.tt);
    std::string seen;
    if (!bench.start(kStartFrequencyHz, seen)) return {false, seen};
    if (std::isnan(lose_reference(bench, kStartFrequencyHz))) return {false, seen + ", no LOR after the stop"};
    AfterReturn after = return_reference(bench, kStartFrequencyHz);
    after.watch(bench, [](const AfterReturn& a) { return !std::isnan(a.rearmed); });
    if (std::isnan(after.rearmed)) return {false, seen + after.text() + " (the case needs a relock)"};

    // missing edges
    bench.run_watching(kGlitchDelayS, [&](const LogicOutputs& o) { after.observe(bench, o); });
    bench.loop->stop_reference(false);
    bench.loop->run_for(kGlitchPeriods / kStartFrequencyHz);
    bench.loop->start_reference(kStartFrequencyHz);
    after.watch(bench, search_ended);
    seen += ", reference stopped for " + format("%.0f", kGlitchPeriods) + " periods " +
            Bench::microseconds(kGlitchDelayS) + " after ARM" + after.text();
    if (std::isnan(after.searched)) return {false, seen};
    const bool locked = locked_after_search(bench, corners.tt, kStartFrequencyHz, seen);
    return {locked && after.lor_rises == 0, seen};
}

// The same start-up with and without the quad bench's largest comparator offset
Result comparator_offset(const Corners& corners) {
    std::array<LogicOutputs, 2> trimmed;
    std::string seen;
    for (int run = 0; run < 2; ++run) {
        Bench bench(trim_parameters(corners.tt));
        bench.loop->set_comparator_offset(run == 0 ? 0.0 : kComparatorOffsetV);
        std::string started;
        if (!bench.start(kStartFrequencyHz, started))
            return {false, std::string(run == 0 ? "offset-free" : "with offset") + ": " + started};
        trimmed[run] = bench.out();
    }
    int worst = 0;
    for (int k = 0; k < 4; ++k) worst = std::max(worst, std::abs(trimmed[0].trim[k] - trimmed[1].trim[k]));
    seen = "offset-free " + code_list(trimmed[0]) + "; with " + format("%.1f mV", kComparatorOffsetV * 1e3) + " " +
           code_list(trimmed[1]) + "; largest difference " + std::to_string(worst) + " LSB" +
           (trimmed[1].trim_fail ? ", TRIM_FAIL with offset" : "");
    return {worst <= kOffsetCodeTolerance && !trimmed[0].trim_fail && !trimmed[1].trim_fail, seen};
}

// Standby with the reference present: no LOR, the timer's gates and ARM, then LOCK again
Result standby(const Corners& corners) {
    Bench bench(corners.tt);
    std::string seen;
    if (!bench.start(kStartFrequencyHz, seen)) return {false, seen};
    const int band = bench.out().band;
    StandbyTimes times = standby_cycle(bench, kStandbyS);
    if (std::isnan(times.entered) || std::isnan(times.left))
        return {false, seen + ", standby not entered or left: " + bench.flags()};
    auto watch = [&](const LogicOutputs& o) {
        times.lor_seen = times.lor_seen || o.lor;
        if (o.gate_en && std::isnan(times.gates)) times.gates = bench.now();
        if (o.arm && std::isnan(times.armed)) times.armed = bench.now();
    };
    const double window = window_s(kStartFrequencyHz);
    const double relocked = bench.wait_for(kRearmS + (kLockWindows + 1) * window,
                                           [](const LogicOutputs& o) { return o.lock && o.ready; }, watch);
    const double gates = times.gates - times.left, armed = times.armed - times.left;
    const bool gates_on_time = std::fabs(gates - kRearmS) <= kClockS;
    const bool armed_on_time = std::fabs(armed - kRearmS) <= kClockS;
    seen += std::string(", gates ") + (times.gates_closed ? "closed" : "open") + " and ARM " +
            (times.disarmed ? "clear" : "set") + " in standby, gates " + format("%.0f ns", gates * 1e9) +
            " and ARM " + format("%.0f ns", armed * 1e9) + " after STBY fell, " +
            (times.lor_seen ? "LOR seen" : "no LOR") + ", " +
            (std::isnan(relocked) ? "no LOCK and READY again" : "LOCK and READY again") + ", band " +
            (bench.out().band == band ? "kept" : "changed");
    const bool pass = times.gates_closed && times.disarmed && gates_on_time && armed_on_time && !times.lor_seen &&
                      !std::isnan(relocked) && bench.out().band == band;
    return {pass, seen};
}

// Every writable field, the same value read back; writes elsewhere change nothing readable
Result registers(const Corners& corners) {
    struct Field {
        int address;
        uint16_t mask;
        uint16_t reset;
    };
    std::vector<Field> fields = {{kAddressCtrl, 0x0003, 0x0000},        {kAddressOverride, 0x003f, 0x0000},
                                 {kAddressBand, 0x003f, 0x0020},        {kAddressIcp, 0x0007, 0x0004},
                                 {kAddressIcpTableLow, 0x7777, 0x2334}, {kAddressIcpTableHigh, 0x7777, 0x0011},
                                 {kAddressTrimConfig, 0x1fff, 0x040a}};
    for (int k = 0; k < 4; ++k) fields.push_back({kAddressTrimI + k, 0x003f, 0x0020});

    Bench bench(corners.tt);
    bench.reset();
    int misses = 0;
    std::string seen;
    auto miss = [&](const std::string& what) {
        if (++misses <= 3) seen += (seen.empty() ? "" : "; ") + what;
    };
    char text[96];

    // reset values
    for (const Field& field : fields) {
        const uint16_t read = bench.loop->read_register(field.address);
        if (read != field.reset) {
            std::snprintf(text, sizeof text, "address %d reset to 0x%04x, not 0x%04x", field.address, read, field.reset);
            miss(text);
        }
    }

    // each field alone
    for (const Field& field : fields)
        for (uint16_t pattern : {0xffff, 0x0000, 0x5555, 0xaaaa}) {
            bench.loop->write_register(field.address, pattern);
            const uint16_t read = bench.loop->read_register(field.address);
            if (read != (pattern & field.mask)) {
                std::snprintf(text, sizeof text, "address %d wrote 0x%04x read 0x%04x", field.address, pattern, read);
                miss(text);
            }
        }
    bench.loop->write_register(kAddressCtrl, 0);

    // all fields at once, so that no address aliases another
    for (size_t i = 0; i < fields.size(); ++i)
        if (fields[i].address != kAddressCtrl) bench.loop->write_register(fields[i].address, uint16_t(0x1111 * (i + 1)));
    for (size_t i = 0; i < fields.size(); ++i) {
        if (fields[i].address == kAddressCtrl) continue;
        const uint16_t expected = uint16_t(0x1111 * (i + 1)) & fields[i].mask;
        const uint16_t read = bench.loop->read_register(fields[i].address);
        if (read != expected) {
            std::snprintf(text, sizeof text, "address %d kept 0x%04x, not 0x%04x", fields[i].address, read, expected);
            miss(text);
        }
    }

    // the unused address
    std::array<uint16_t, kAddresses> before{}, after{};
    for (int address = 0; address < kAddresses; ++address) before[address] = bench.loop->read_register(address);
    for (uint16_t pattern : {0xffff, 0x5555, 0xaaaa}) bench.loop->write_register(kAddressUnused, pattern);
    for (int address = 0; address < kAddresses; ++address) after[address] = bench.loop->read_register(address);
    for (int address = 0; address < kAddresses; ++address)
        if (before[address] != after[address]) {
            std::snprintf(text, sizeof text, "a write to address %d changed address %d from 0x%04x to 0x%04x",
                          kAddressUnused, address, before[address], after[address]);
            miss(text);
        }

    std::snprintf(text, sizeof text, "%zu registers from reset, in four patterns, all at once, then address %d: %d misses",
                  fields.size(), kAddressUnused, misses);
    return {misses == 0, seen.empty() ? std::string(text) : std::string(text) + ": " + seen};
}

LoopParameters load(const std::string& folder, const std::string& corner) {
    return read_parameters(folder + "/model_" + corner + ".params");
}

}  // namespace

int main(int argc, char** argv) {
    const std::string folder = argc > 1 ? argv[1] : "tests/cases";
    Corners corners;
    try {
        corners.tt = load(folder, "tt");
        corners.ss = load(folder, "ss");
        corners.ff = load(folder, "ff");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    std::printf("parameters: %s, %s, %s\n", corners.tt.corner.c_str(), corners.ss.corner.c_str(),
                corners.ff.corner.c_str());

    const std::vector<std::pair<std::string, std::function<Result()>>> cases = {
        {"start_up_tt", [&] { return start_up(corners); }},
        {"trim_cannot_converge", [&] { return trim_cannot_converge(corners); }},
        {"band_search_ss_800", [&] { return band_search(corners.ss, kFastReferenceHz); }},
        {"band_search_ff_500", [&] { return band_search(corners.ff, kSlowReferenceHz); }},
        {"band_fail_ss_1200", [&] { return band_out_of_range(corners.ss, kAboveRangeHz); }},
        {"band_fail_ff_250", [&] { return band_out_of_range(corners.ff, kBelowRangeHz); }},
        {"reference_stop_20us", [&] { return reference_stop(corners); }},
        {"icp_from_reference", [&] { return icp_from_reference(corners); }},
        {"loss_after_standby", [&] { return loss_after_standby(corners); }},
        {"loss_in_standby_ss_800", [&] { return loss_in_standby(corners); }},
        {"rate_drop_800_500", [&] { return rate_drop(corners); }},
        {"slow_feedback", [&] { return slow_feedback(corners); }},
        {"relock_outside_reach", [&] { return relock_outside_reach(corners); }},
        {"hold_after_relock", [&] { return hold_after_relock(corners); }},
        {"comparator_offset", [&] { return comparator_offset(corners); }},
        {"standby", [&] { return standby(corners); }},
        {"registers", [&] { return registers(corners); }},
    };

    int failures = 0, errors = 0;
    for (const auto& entry : cases) {
        Result result{false, ""};
        try {
            result = entry.second();
        } catch (const std::exception& error) {
            result = {false, std::string("could not run: ") + error.what()};
            ++errors;
        }
        if (!result.pass) ++failures;
        std::printf("%s %s: %s\n", result.pass ? "PASS" : "FAIL", entry.first.c_str(), result.seen.c_str());
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    if (errors > 0) {
        std::fprintf(stderr, "logic_bench: %d cases could not run\n", errors);
        return 1;
    }
    return 0;
}
