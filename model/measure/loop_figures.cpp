// loop_figures icp RTL_SOURCE FREF_HZ              -> the reset ICP table's code for the reference
// loop_figures table RTL_SOURCE                    -> the reset ICP table's eight codes, bin 0 first
// loop_figures retune GAIN_HZ_PER_V VCTRL_V WAVE FREF_HZ VDD AFTER_S -> control voltage that gives fref
// loop_figures start WAVE FREF_HZ VDD AFTER_S      -> reference delay for a quarter-period error
// loop_figures lock WAVE FREF_HZ VDD START_S       -> the loop bench's figures
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

#include "loop_figures.hpp"

using namespace chequad;

namespace {

double number(const char* text) {
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(std::string("not a number: ") + text);
    return value;
}

int run(int argc, char** argv) {
    const std::string mode = argc > 1 ? argv[1] : "";
    if (mode == "icp" && argc == 4) {
        std::ifstream file(argv[2]);
        if (!file) throw std::runtime_error(std::string("cannot read ") + argv[2]);
        std::stringstream source;
        source << file.rdbuf();
        std::printf("icp_code %d\n", reset_icp_code_at(source.str(), number(argv[3])));
        return 0;
    }
    if (mode == "table" && argc == 3) {
        std::ifstream file(argv[2]);
        if (!file) throw std::runtime_error(std::string("cannot read ") + argv[2]);
        std::stringstream source;
        source << file.rdbuf();
        for (int entry = 0; entry < 8; ++entry) std::printf("icp_code %d\n", reset_icp_code(source.str(), entry));
        return 0;
    }
    if (mode == "retune" && argc == 8) {
        const double gain = number(argv[2]);
        const double vctrl = number(argv[3]);
        const Table wave = read_table(argv[4]);
        const double fref = number(argv[5]);
        const auto fb = crossings(wave.column("time"), wave.column("v(xdut.fb)"), 0.5 * number(argv[6]), true);
        const double measured = mean_frequency_hz(fb, number(argv[7]));
        std::printf("free_hz %.6e\nvctrl %.4f\n", measured, retuned_control(gain, vctrl, measured, fref));
        return 0;
    }
    if ((mode == "start" || mode == "lock") && argc == 6) {
        const Table wave = read_table(argv[2]);
        const double period = 1.0 / number(argv[3]);
        const double vdd = number(argv[4]);
        const double from = number(argv[5]);
        const auto& time = wave.column("time");
        const auto ref = crossings(time, wave.column("v(ref)"), 0.5 * vdd, true);
        const auto fb = crossings(time, wave.column("v(xdut.fb)"), 0.5 * vdd, true);
        if (mode == "start") {
            std::printf("ref_delay %.6e\nlock_delay %.6e\n", quarter_period_delay(ref, fb, period, from),
                        delay_for_error(ref, fb, period, from, 0));
            return 0;
        }
        const double held = first_high(time, wave.column("v(hold)"), 0.5 * vdd, from);
        if (std::isfinite(held))
            throw std::runtime_error("HOLD rose at " + std::to_string(held * 1e9) + " ns and stopped the pump");

        // Judged window and its largest trend
        const size_t window = 100;
        const double creep = 2e-12;
        const LockFigures lock = lock_figures(phase_errors(ref, fb, period), from, window, creep);
        const double end = time.back();
        const double power = mean_power_mw(time, wave.column("idd"), vdd, end - double(window) * period, end);
        std::printf("hold_pp_ps = %.3f\nstatic_err_ps = %.3f\nstart_err_ps = %.1f\npower_mw = %.4f\nflat_ns = %.2f\n",
                    lock.hold_pp_ps, lock.static_err_ps, lock.start_err_ps, power, lock.flat_ns);
        // A run that never settles has no lock time; hold_pp_ps already shows it.
        if (std::isfinite(lock.lock_ns))
            std::printf("lock_ns = %.2f\n", lock.lock_ns);
        else
            std::fprintf(stderr, "loop_figures: the phase error never settled within 10 ps of its final mean\n");
        return 0;
    }
    std::fprintf(stderr, "usage: loop_figures icp RTL_SOURCE FREF_HZ | table RTL_SOURCE | retune GAIN VCTRL WAVE FREF VDD AFTER | start WAVE FREF VDD AFTER | lock WAVE FREF VDD START\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_figures: %s\n", error.what());
        return 1;
    }
}
