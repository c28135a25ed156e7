#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <iostream>
#include <string>
#include <vector>

#include "jitter_run.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "runs.hpp"
#include "state_run.hpp"
#include "writer.hpp"

using namespace chequad;

namespace {

int usage() {
    std::fprintf(stderr,
                 "usage: loop_model parameters FOLDER CORNER VDD   writes the parameter file from the decks' outputs\n"
                 "       loop_model figures PARAMS                 the model bench's figures\n"
                 "       loop_model check PARAMS                   reads a parameter file, exits non-zero on any fault\n"
                 "       loop_model icp PARAMS                     every ICP code's bandwidth at each lock point judged\n"
                 "       loop_model history FOLDER                 difference of the fine detector sweeps run both ways\n"
                 "       loop_model compare PARAMS CASE            largest relative difference from a committed case file\n"
                 "       loop_model state PARAMS STATE             phase error at every REF rise from a transistor run's state\n"
                 "       loop_model jitter PARAMS FOLDER           jitter from the kick and noise decks' files in FOLDER\n");
    return 2;
}

void print(const char* name, double value) { std::printf("%s = %.4g\n", name, value); }

// Each group of runs prints its figures or, when a run fails, says why on standard error and
// leaves its figures out; the command then exits non-zero.
template <typename Body>
bool section(const char* name, Body body) {
    try {
        body();
        return true;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_model: %s: %s\n", name, error.what());
        return false;
    }
}

int figures(const std::string& path) {
    const LoopParameters p = read_parameters(path);
    Runs runs(p);
    const auto started = std::chrono::steady_clock::now();
    bool complete = true;

    // SEARCH at 500, 625 and 800 MHz: each band must be one of those judged below, each code its entry
    complete &= section("search", [&] {
        const std::vector<int> bands = searchable_bands(p);
        for (double reference : {kReferenceLow, 625e6, kReferenceHigh}) {
            const StartUp start = runs.start_up(reference);
            std::fprintf(stderr, "search at %.0f MHz: band %d, ICP %d%s%s\n", reference / 1e6, start.band, start.icp,
                         start.locked ? ", locked" : ", no LOCK", start.band_fail ? ", BAND_FAIL" : "");
            if (std::find(bands.begin(), bands.end(), start.band) == bands.end())
                throw std::runtime_error("the search at " + std::to_string(int(reference / 1e6)) + " MHz ended on band " +
                                         std::to_string(start.band) + ", outside the bands judged");
            const std::vector<int> codes = runs.icp_codes(reference);
            if (std::find(codes.begin(), codes.end(), start.icp) == codes.end())
                throw std::runtime_error("the search's ICP code differs from the table's entry for " +
                                         std::to_string(int(reference / 1e6)) + " MHz");
        }
    });

    // BANDWIDTH AND PEAKING over the control range (every 0.1 V) of every band the search can
    // choose, at the ICP entry of the reference there (both entries on a bin's edge)
    complete &= section("bandwidth", [&] {
        const std::vector<int> bands = searchable_bands(p);
        std::fprintf(stderr, "bands judged: %d to %d\n", bands.front(), bands.back());
        Worst peaking;
        std::vector<std::string> failed;
        double bw_low = 1e30, bw_high = 0, bw_worst = 0, bw_margin = 1e30, worst_vctrl = 0;
        int worst_band = -1;
        for (int band : bands) {
            for (double vctrl : control_grid()) {
                const double reference = p.ring.frequency_hz(band, vctrl);
                for (int icp : runs.icp_codes(reference)) {
                    char name[96];
                    std::snprintf(name, sizeof name, "band %d, ICP %d at %.2f V, %.1f MHz", band, icp, vctrl,
                                  reference / 1e6);
                    Response response{};
                    try {
                        response = runs.response(band, icp, vctrl);
                    } catch (const std::exception& error) {
                        std::fprintf(stderr, "%s: %s\n", name, error.what());
                        failed.push_back(name);
                        continue;
                    }
                    std::fprintf(stderr, "%s: %.2f MHz, %.2f dB\n", name, response.bandwidth_hz / 1e6,
                                 response.peaking_db);
                    peaking.add(response.peaking_db, name);
                    const double bw = response.bandwidth_hz / 1e6;
                    bw_low = std::min(bw_low, bw);
                    bw_high = std::max(bw_high, bw);
                    const double margin = std::min(bw - 10, 30 - bw);
                    if (margin < bw_margin) bw_margin = margin, bw_worst = bw, worst_band = band, worst_vctrl = vctrl;
                }
            }
        }
        if (!failed.empty())
            throw std::runtime_error(std::to_string(failed.size()) + " lock points gave no response, first " + failed[0]);
        std::fprintf(stderr, "peaking worst at %s\n", peaking.name.c_str());
        print("bw_mhz", bw_worst);
        print("bw_band", worst_band);
        print("bw_vctrl_v", worst_vctrl);
        print("bw_lowest_mhz", bw_low);
        print("bw_highest_mhz", bw_high);
        print("peaking_db", peaking.value);
    });

    // STATIC PHASE ERROR in lock at 625 MHz, FB minus REF; the loop bench prints its magnitude
    complete &= section("static error", [&] {
        const double error = runs.static_error(625e6);
        print("static_err_ps", std::fabs(error) * 1e12);
        print("static_phase_ps", error * 1e12);
    });

    // RELOCK after a 100 us standby, over the ring's restart phases
    complete &= section("relock", [&] {
        Worst relock;
        for (double reference : {500e6, 625e6, 800e6})
            for (int phase = 0; phase < 32; ++phase)
                relock.add(runs.relock_after_standby(reference, phase / 32.0) * 1e9,
                           std::to_string(int(reference / 1e6)) + " MHz, restart phase " + std::to_string(phase) + "/32");
        std::fprintf(stderr, "relock worst at %s\n", relock.name.c_str());
        print("relock_ns", relock.value);
    });

    // LOSS OF REFERENCE
    complete &= section("loss of reference", [&] {
        Worst flag, drift;
        for (double reference : {500e6, 625e6, 800e6})
            for (LossCase loss :
                 {LossCase::StoppedLow, LossCase::StoppedHigh, LossCase::AfterStandby, LossCase::InStandby}) {
                const LossFigures figures = runs.loss_of_reference(reference, loss);
                const std::string name = std::to_string(int(reference / 1e6)) + " MHz, " + loss_name(loss);
                std::fprintf(stderr, "%s: flag %.0f ns, drift %.3f %%\n", name.c_str(), figures.flag_s * 1e9,
                             figures.drift * 100);
                flag.add(figures.flag_s * 1e9, name);
                drift.add(figures.drift * 100, name);
            }
        print("lor_flag_ns", flag.value);
        print("lor_drift_pct", drift.value);
    });

    // PHASE STEP IN LOCK
    complete &= section("phase step", [&] {
        // A step that leaves the error outside the limit at the run's end counts as the run's
        // length, a lower bound, and is named; the other sections still give their figures.
        Worst step;
        int unsettled = 0;
        for (double reference : {500e6, 625e6, 800e6})
            for (double delay : {800e-12, -800e-12}) {
                const std::string name =
                    std::to_string(int(reference / 1e6)) + " MHz, " + std::to_string(int(delay * 1e12)) + " ps";
                double time = runs.relock_after_step(reference, delay);
                if (std::isnan(time)) {
                    std::fprintf(stderr, "phase step at %s: not settled within the %.0f ns run\n", name.c_str(),
                                 kStepRunS * 1e9);
                    time = kStepRunS, ++unsettled;
                }
                step.add(time * 1e9, name);
            }
        std::fprintf(stderr, "phase step worst at %s\n", step.name.c_str());
        print("relock_step_ns", step.value);
        print("relock_step_unsettled", unsettled);
    });

    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    print("model_seconds_per_us", seconds / (runs.simulated_s() * 1e6));
    return complete ? 0 : 1;
}

int icp_table(const std::string& path) {
    const LoopParameters p = read_parameters(path);
    Runs runs(p);
    if (p.low.code == p.high.code)
        std::fprintf(stderr, "one detector curve, at ICP %d, scaled by each code's current\n", p.low.code);
    else
        std::fprintf(stderr, "detector curves at ICP %d and %d; other codes are interpolated or extrapolated in their current\n",
                     p.low.code, p.high.code);
    // every lock point the bandwidth is judged at, its frequency bins and each code's bandwidth
    std::printf("band vctrl_v f_mhz bin_low bin_high bw0 bw1 bw2 bw3 bw4 bw5 bw6 bw7\n");
    for (int band : searchable_bands(p)) {
        for (double vctrl : control_grid()) {
            const double reference = p.ring.frequency_hz(band, vctrl);
            const std::vector<int> bins = frequency_bins(reference);
            std::printf("%d %.2f %.1f %d %d", band, vctrl, reference / 1e6, bins.front(), bins.back());
            for (int code = 0; code < 8; ++code) {
                try {
                    std::printf(" %.2f", runs.response(band, code, vctrl).bandwidth_hz / 1e6);
                } catch (const std::exception&) {
                    std::printf(" none");
                }
            }
            std::printf("\n");
        }
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc == 5 && !std::strcmp(argv[1], "parameters")) {
            write_parameters(std::cout, argv[2], argv[3], std::stod(argv[4]));
            return 0;
        }
        if (argc == 3 && !std::strcmp(argv[1], "figures")) return figures(argv[2]);
        if (argc == 3 && !std::strcmp(argv[1], "check")) return read_parameters(argv[2]), 0;
        if (argc == 3 && !std::strcmp(argv[1], "icp")) return icp_table(argv[2]);
        if (argc == 3 && !std::strcmp(argv[1], "history")) {
            const auto [low, high] = fine_codes(argv[2]);
            FineSweep worst;
            int worst_code = low;
            for (int code : {low, high}) {
                const FineSweep fine = read_fine_sweep(argv[2], code);
                if (fine.history_fc >= worst.history_fc) worst = fine, worst_code = code;
            }
            std::fprintf(stderr, "fine sweeps: largest difference at ICP %d, %.0f ps\n", worst_code, worst.history_phase_ps);
            print("detector_history_fc", worst.history_fc);
            return 0;
        }
        if (argc == 4 && !std::strcmp(argv[1], "compare")) {
            const ParameterDifference difference = largest_difference(read_parameters(argv[2]), read_parameters(argv[3]));
            std::fprintf(stderr, "case file %s: %s\n", argv[3],
                         difference.name.empty() ? "no parameter differs" : ("largest difference at " + difference.name).c_str());
            print("case_diff_pct", difference.relative * 100);
            return 0;
        }
        if (argc == 4 && !std::strcmp(argv[1], "state")) {
            const LoopParameters parameters = read_parameters(argv[2]);
            const std::vector<CycleError> errors = run_from_state(parameters, read_loop_state(argv[3]));
            std::printf("reference_s error_s\n");
            for (const CycleError& cycle : errors) std::printf("%.12e %.12e\n", cycle.reference_s, cycle.error_s);
            return 0;
        }
        if (argc == 4 && !std::strcmp(argv[1], "jitter")) {
            const LoopParameters p = read_parameters(argv[2]);
            Runs runs(p);
            jitter_figures(p, runs, argv[3]);
            return 0;
        }
        return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_model: %s\n", error.what());
        return 1;
    }
}
