#include <sstream>

#include "../loop/loop.hpp"
#include "../loop/measure.hpp"
#include "../loop/runs.hpp"
#include "check.hpp"
#include "loop_case.hpp"

using namespace chequad;

static FixedLogic* fixed_logic(std::unique_ptr<Logic>& owner) {
    auto logic = std::make_unique<FixedLogic>();
    FixedLogic* handle = logic.get();
    owner = std::move(logic);
    return handle;
}

// Loop at `band` with the pump on and VCTRL where the ring gives `frequency`
static std::unique_ptr<Loop> running_loop(int band, int icp, bool freeze, double frequency, FixedLogic*& handle,
                                          const LoopParameters& parameters = loop_case::parameters()) {
    std::unique_ptr<Logic> owner;
    handle = fixed_logic(owner);
    handle->state.band = band;
    handle->state.icp = icp;
    handle->state.freeze = freeze;
    handle->state.arm = true;
    auto loop = std::make_unique<Loop>(parameters, std::move(owner));
    loop->set_vctrl(loop->parameters().ring.control_for(band, frequency));
    return loop;
}

// Charge in both capacitors
static double stored_charge(const Loop& loop) {
    const auto& p = loop.parameters();
    return p.filter_c2_f * loop.vctrl_v() + p.filter_c1_f * loop.c1_v();
}

int main() {
    // FILTER AGAINST ITS CLOSED FORM, 10 uA STEP
    {
        LoopFilter filter(loop_case::kC1, loop_case::kC2);
        filter.set(0.5, 0.5);
        FilterInputs in;
        in.conductance_s = 1 / loop_case::kR;
        in.pump_a = 10e-6;
        const double total = loop_case::kC1 + loop_case::kC2;
        const double tau = loop_case::kR * loop_case::kC1 * loop_case::kC2 / total;
        double elapsed = 0;
        for (double dt : {0.3e-9, 1.1e-9, 2e-9, 7e-9, 40e-9}) {
            filter.advance(in, dt);
            elapsed += dt;
            const double expected = 0.5 + in.pump_a * elapsed / total +
                                    in.pump_a * loop_case::kR * std::pow(loop_case::kC1 / total, 2) *
                                        (1 - std::exp(-elapsed / tau));
            CHECK_NEAR(filter.vctrl(), expected, 1e-9);
        }
        // SEARCH: VCTRL settles to VPRESET with both capacitors through 100 kOhm
        LoopFilter search(loop_case::kC1, loop_case::kC2);
        search.set(0.45, 0.45);
        FilterInputs tie;
        tie.conductance_s = 1 / loop_case::kR;
        tie.search_conductance_s = 1 / 100e3;
        tie.vpreset_v = 0.85;
        // against small Runge-Kutta steps of the same equations
        double v2 = 0.45, v1 = 0.45;
        const double h = 1e-12;
        auto slope = [&](double a, double b, double& da, double& db) {
            da = (-(a - b) / loop_case::kR - (a - 0.85) / 100e3) / loop_case::kC2;
            db = ((a - b) / loop_case::kR) / loop_case::kC1;
        };
        for (int step = 0; step < 500000; ++step) {
            double k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
            slope(v2, v1, k1a, k1b);
            slope(v2 + 0.5 * h * k1a, v1 + 0.5 * h * k1b, k2a, k2b);
            slope(v2 + 0.5 * h * k2a, v1 + 0.5 * h * k2b, k3a, k3b);
            slope(v2 + h * k3a, v1 + h * k3b, k4a, k4b);
            v2 += h / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
            v1 += h / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
        }
        search.advance(tie, 500000 * h);
        CHECK_NEAR(search.vctrl(), v2, 1e-6);
        CHECK_NEAR(search.c1(), v1, 1e-6);
        CHECK(v1 > 0.6 && v1 < 0.8);
        search.advance(tie, 20 * 100e3 * total);
        CHECK_NEAR(search.vctrl(), 0.85, 1e-6);
    }

    // RING PHASE AT A CONSTANT CONTROL VOLTAGE
    {
        FixedLogic* logic;
        auto loop = running_loop(20, 4, true, 600e6, logic);
        std::vector<double> edges;
        loop->on_event([&](const LoopEvent& event) {
            if (event.kind == LoopEvent::FeedbackRise) edges.push_back(event.time);
        });
        loop->run_until(1e-6);
        CHECK(edges.size() == 600 || edges.size() == 599);
        CHECK_NEAR((edges.back() - edges.front()) / double(edges.size() - 1), 1 / 600e6, 1e-15);
        CHECK_NEAR(loop->output_frequency_hz(), 600e6, 1);
        CHECK_NEAR(loop->vctrl_v(), loop->parameters().ring.control_for(20, 600e6), 1e-12);
    }

    // CHARGE PER CYCLE REPRODUCES THE CURVES, SIGN AND CODE
    // The ring runs at the reference's rate with FB phi after REF; one cycle's charge is
    // compared with the linear detector at the code's current: code 2 and 6 are the curves' own,
    // 3 and 4 lie between them, 1 below.
    auto cycle_charge = [](int code, double phi, const LoopParameters& parameters) {
        FixedLogic* logic;
        auto loop = running_loop(23, code, false, 625e6, logic, parameters);
        loop->start_reference(625e6);  // first rise at 0.8 ns
        loop->set_ring_phase(-(0.8e-9 + phi) * 625e6 + 5);  // FB rises phi after each REF rise
        const double before = stored_charge(*loop);
        loop->run_until(2.39e-9);  // the first REF rise at 0.8 ns and its pulse
        return stored_charge(*loop) - before;
    };
    for (int code : {1, 2, 3, 4, 6}) {
        for (double phi : {-300e-12, -20e-12, 15e-12, 250e-12, 700e-12}) {
            const double expected = loop_case::kCharge * loop_case::icp_a(code) / loop_case::icp_a(4) * phi;
            CHECK_NEAR(cycle_charge(code, phi, loop_case::parameters()), expected, 0.02 * std::fabs(expected) + 1e-18);
        }
    }

    // The same with a charge-sharing offset that does not scale: +2 fC at code 2 (30 uA) and
    // -1 fC at code 6 (50 uA), so +0.5 fC at code 4, where scaling code 2's curve would give
    // 2.67 fC. Each cycle's charge is compared within 2%.
    {
        std::string charge;
        for (auto [end, slope, offset] : {std::tuple{"_low", 60e-6, 2e-15}, std::tuple{"_high", 100e-6, -1e-15}})
            for (const char* name : {"charge_armed", "charge_disarmed"})
                charge += loop_case::curve(name + std::string(end), slope, offset);
        std::istringstream in(loop_case::text(loop_case::values(), true, charge));
        const LoopParameters shared = parse_parameters(in, "shared");
        const std::vector<std::tuple<int, double, double>> cases = {
            {4, 15e-12, 1.2e-15 + 0.5e-15},  {4, -50e-12, -4e-15 + 0.5e-15}, {4, 0, 0.5e-15},
            {2, 15e-12, 0.9e-15 + 2e-15},    {6, -20e-12, -2e-15 - 1e-15},  {3, 100e-12, 7e-15 + 1.25e-15},
        };
        for (auto [code, phi, expected] : cases)
            CHECK_NEAR(cycle_charge(code, phi, shared), expected, 0.02 * std::fabs(expected) + 1e-18);
    }

    // KNOWN LOOP, KNOWN BANDWIDTH
    // Linear detector and ring: the -3 dB point of the model's swept response must match the
    // closed form within 10 percent, so a factor of 2 in the detector or ring gain shows.
    {
        std::vector<double> frequency, gain_db;
        for (double fm = 4e6; fm <= 64e6; fm *= std::pow(2.0, 0.25)) {
            FixedLogic* logic;
            auto loop = running_loop(23, 4, false, 625e6, logic);
            loop->start_reference(625e6);
            loop->set_ring_phase(-0.8e-9 * 625e6 + 5);
            loop->modulate_reference_phase(5e-12, fm);
            std::vector<double> times, delays;
            const double settle = 0.6e-6;
            const double span = std::ceil(0.4e-6 * fm) / fm;
            loop->on_event([&](const LoopEvent& event) {
                if (event.kind != LoopEvent::FeedbackRise || event.time < settle) return;
                times.push_back(event.time);
                delays.push_back(event.time - std::round((event.time - 0.8e-9) * 625e6) / 625e6 - 0.8e-9);
            });
            loop->run_until(settle + span);
            const SineFit fit = fit_sine(times, delays, fm);
            frequency.push_back(fm);
            gain_db.push_back(20 * std::log10(fit.amplitude / 5e-12));
        }
        std::vector<double> theory_db;
        for (double fm : frequency) theory_db.push_back(20 * std::log10(loop_case::closed_loop_gain(fm)));
        const double model_bw = minus_3db_hz(frequency, gain_db);
        const double theory_bw = minus_3db_hz(frequency, theory_db);
        std::printf("known loop: model %.2f MHz, closed form %.2f MHz, peaking %.2f dB against %.2f dB\n",
                    model_bw / 1e6, theory_bw / 1e6, peaking_db(gain_db), peaking_db(theory_db));
        CHECK_NEAR(model_bw / theory_bw, 1.0, 0.10);
        CHECK_NEAR(peaking_db(gain_db), peaking_db(theory_db), 0.5);
    }

    // REFERENCE STOPPED: LOW holds DN on until HOLD (armed) or the pulse watch (disarmed) opens
    // the pump; HIGH pumps nothing
    for (int stop = 0; stop < 3; ++stop) {
        FixedLogic* logic;
        auto loop = running_loop(23, 4, false, 625e6, logic);
        logic->state.arm = stop != 1;
        loop->start_reference(625e6);
        loop->set_ring_phase(-0.8e-9 * 625e6 + 5);
        loop->run_until(100e-9);
        const double before = stored_charge(*loop);
        loop->stop_reference(stop == 2);
        loop->run_until(130e-9);
        const double taken = before - stored_charge(*loop);
        if (stop == 0) {
            CHECK(loop->hold());
            // DN from the missing edge until HOLD, 2 ns of 40 uA
            CHECK_NEAR(taken, 40e-6 * 2e-9, 0.25 * 40e-6 * 2e-9);
        } else if (stop == 1) {
            CHECK(!loop->hold());
            // DN from the missing edge until the second FB270 edge with no REF rise, 0.75 periods
            CHECK_NEAR(taken, 40e-6 * 0.75 * 1.6e-9, 0.25 * 40e-6 * 0.75 * 1.6e-9);
        } else {
            CHECK(!loop->hold());
            CHECK_NEAR(taken, 0, 1e-17);
        }
    }

    // BANDS THE SEARCH CAN CHOOSE: at VPRESET (0.85 V) band 14 is the last a count of the window
    // under 500 MHz (495.0 MHz) and band 34 the first a count over 800 MHz (809.2 MHz)
    {
        const std::vector<int> bands = searchable_bands(loop_case::parameters());
        CHECK(bands.size() == 21);
        CHECK(bands.front() == 14);
        CHECK(bands.back() == 34);
    }

    return check::summary("loop_model");
}
