#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace chequad {

namespace {

constexpr double kNever = std::numeric_limits<double>::infinity();
constexpr double kClockHalf = 10e-9;    // 50 MHz control clock
constexpr double kMaxStep = 200e-12;    // filter steps while the pump or VCTRL moves the ring
constexpr double kTolerance = 1e-15;    // events closer than this coincide
constexpr double kRingTolerance = 1e-9; // ring phase, cycles
constexpr int kPrescale = 16;

double cycles_fraction(double phase) { return phase - std::floor(phase); }

}  // namespace

Loop::Loop(const LoopParameters& parameters, std::unique_ptr<Logic> control)
    : params(parameters), logic(std::move(control)), filter(parameters.filter_c1_f, parameters.filter_c2_f) {
    if (!logic) throw std::runtime_error("loop needs a logic");
    filter.set(params.vpreset_v, params.vpreset_v);
    logic->evaluate(false, inputs);
    applied = logic->outputs();
    clock_next = kClockHalf;
}

// REGISTER BUS

void Loop::reset() {
    inputs.rst_n = false;
    evaluate_logic(clock_high);
    run_for(40e-9);
    inputs.rst_n = true;
    evaluate_logic(clock_high);
    run_for(20e-9);
}

// Inputs change just after a falling clk edge and stay for one rising edge.
void Loop::write_register(int address, uint16_t value) {
    run_until(clock_high ? clock_next + 1e-12 : clock_next + kClockHalf + 1e-12);
    inputs.reg_addr = address;
    inputs.reg_wdata = value;
    inputs.reg_we = true;
    evaluate_logic(clock_high);
    run_until(clock_next + kClockHalf + 1e-12);
    inputs.reg_we = false;
    evaluate_logic(clock_high);
}

void Loop::settle_logic() { evaluate_logic(clock_high); }

uint16_t Loop::read_register(int address) {
    inputs.reg_addr = address;
    evaluate_logic(clock_high);
    return logic->outputs().reg_rdata;
}

// REFERENCE

void Loop::start_reference(double frequency_hz) {
    if (!(frequency_hz > 0)) throw std::runtime_error("reference frequency must be positive");
    reference_running = true;
    stop_pending = false;
    held_high = false;
    reference_period = 1 / frequency_hz;
    reference_base = now + 0.5 * reference_period;
    reference_index = 0;
}

void Loop::step_reference_phase(double delay_s) { reference_base += delay_s; }

void Loop::step_reference_frequency(double frequency_hz) {
    if (!(frequency_hz > 0)) throw std::runtime_error("reference frequency must be positive");
    const double next = reference_base + double(reference_index) * reference_period;
    reference_period = 1 / frequency_hz;
    reference_base = next;
    reference_index = 0;
}

void Loop::modulate_reference_phase(double amplitude_s, double frequency_hz) {
    modulation_amplitude = amplitude_s;
    modulation_frequency = frequency_hz;
}

void Loop::stop_reference(bool high) {
    stop_pending = true;
    stop_high = high;
}

double Loop::reference_frequency_hz() const { return reference_running ? 1 / reference_period : 0; }

// Rising edge k falls at base + k T plus the modulation's delay; the falling edge half a period later.
double Loop::next_reference_rise() const {
    if (!reference_running) return kNever;
    const double base = reference_base + double(reference_index) * reference_period;
    return base + modulation_amplitude * std::sin(2 * M_PI * modulation_frequency * base);
}

double Loop::reference_edge_after(double, bool rising) const {
    const double rise = next_reference_rise();
    if (rising) return rise;
    if (!reference_high || held_high) return kNever;
    const double last_base = reference_base + double(reference_index - 1) * reference_period;
    return last_base + modulation_amplitude * std::sin(2 * M_PI * modulation_frequency * last_base) +
           0.5 * reference_period;
}

// RING AND TRIM CASES

void Loop::set_ring_restart_phase(double cycles) { restart_phase = cycles_fraction(cycles); }
void Loop::set_ring_phase(double cycles) { ring_phase = cycles; }
void Loop::set_vctrl(double volts) { filter.set(volts, volts); }
void Loop::set_filter(double vctrl, double c1_node) { filter.set(vctrl, c1_node); }
void Loop::set_output_errors(const std::array<double, 4>& delay_s) { output_errors = delay_s; }
void Loop::set_comparator_offset(double volts) { comparator_offset = volts; }

// Outside the table's 0.15 to 1.65 V the ring is held at the end frequency. The measured gain is
// near zero below 0.6 V and a few tens of MHz/V at the top, so only runs with the loop already out
// of range go there, and they read the frequency within about 1%.
double Loop::output_frequency_hz() const {
    if (applied.stby) return 0.0;
    const auto& control = params.ring.vctrl_v;
    return params.ring.frequency_hz(applied.band, std::clamp(filter.vctrl(), control.front(), control.back()));
}

double Loop::phase_error_s() const { return last_phase_error; }

// Rising edges of I, Q, IB and QB in one period, each with its error and trim delay
double Loop::tested_excess_s(int test) const {
    const double period = 1 / std::max(1.0, output_frequency_hz());
    std::array<double, 4> edge{};
    for (int k = 0; k < 4; ++k) {
        const double ideal = (k == 0 ? 0.0 : k == 1 ? 0.25 : k == 2 ? 0.5 : 0.75) * period;
        edge[k] = ideal + output_errors[k] + applied.trim[k] * params.trim_lsb_s;
    }
    const double i = edge[0], q = edge[1], ib = edge[2], qb = edge[3];
    switch (test) {
        case 0: return (ib - i) - (period - (ib - i));
        case 1: return (q - i) - (ib - q);
        case 2: return (qb - q) - (period - (qb - q));
        case 3: return (i + period - qb) - (q - i);
        default: throw std::runtime_error("no qed test " + std::to_string(test));
    }
}

// PUMP

bool Loop::pump_current_open() const { return applied.freeze || applied.stby || hold_latched || watch_open; }

double Loop::pump_current() const {
    if (pump_current_open()) return 0;
    const double vctrl = filter.vctrl();
    const bool pulse = now < pulse_end - kTolerance;
    const bool up = (pulse && pulse_sign > 0) || up_stuck;
    const bool down = (pulse && pulse_sign < 0) || down_stuck;
    double current = 0;
    if (up) current += params.pump_current_a(applied.icp, vctrl, true);
    if (down) current -= params.pump_current_a(applied.icp, vctrl, false);
    return current;
}

// The measured curves give the charge of a steady cycle at the present code and the sweeps'
// control voltage. It is delivered as one pulse of the cell that the charge's sign names,
// lasting the charge over the code's current there, so the compliance scales it.
void Loop::start_cycle_charge(double charge_c, double time) {
    pulse_sign = charge_c > 0 ? 1 : charge_c < 0 ? -1 : 0;
    pulse_end = time + std::fabs(charge_c) / params.icp_a.at(applied.icp);
}

// EVENTS

void Loop::notify(LoopEvent::Kind kind, double time) {
    for (const auto& observer : observers) observer({kind, time});
}

void Loop::reference_rise(double time) {
    reference_high = true;
    ++reference_index;
    ++reference_count;
    const bool divided = (reference_count / (kPrescale / 2)) % 2;

    // two REF rises and no FB rise between: UP stays on until FB rises
    if (reference_rose && !feedback_rose && !applied.stby) up_stuck = true;
    down_stuck = false;
    missing_check_time = -1;
    watch_edges = 0;
    watch_open = false;
    hold_time = -1;

    // detector phase: the FB rise nearest this edge, from the ring's phase
    const double frequency = output_frequency_hz();
    if (frequency > 0) {
        const double fraction = cycles_fraction(ring_phase);
        const double phase = fraction < 0.5 ? -fraction / frequency : (1 - fraction) / frequency;
        last_phase_error = phase;
        const double at = sweep_phase(phase, 1 / frequency, 1 / params.detector_frequency_hz);
        start_cycle_charge(params.cycle_charge_c(applied.icp, at, applied.arm), time);
    }
    reference_rose = true;
    feedback_rose = false;
    last_reference_rise = time;

    if (stop_pending && stop_high) {
        reference_running = false;
        stop_pending = false;
        held_high = true;
    }
    notify(LoopEvent::ReferenceRise, time);
    if (divided != inputs.ref_div) {
        inputs.ref_div = divided;
        evaluate_logic(clock_high);
    }
}

void Loop::feedback_rise(double time) {
    ++feedback_count;
    const bool divided = (feedback_count / (kPrescale / 2)) % 2;

    // an FB rise not paired with a REF rise in the half period before it, whose REF rise has
    // not come half a period after it either, has lost its REF edge
    const double frequency = output_frequency_hz();
    const bool paired = reference_rose && time - last_reference_rise < 0.5 / std::max(frequency, 1.0);
    if (frequency > 0 && !paired) {
        missing_check_time = time + 0.5 / frequency;
        missing_from = time;
    }
    up_stuck = false;
    reference_rose = false;
    feedback_rose = true;
    last_feedback_rise = time;

    notify(LoopEvent::FeedbackRise, time);
    if (divided != inputs.fb_div) {
        inputs.fb_div = divided;
        evaluate_logic(clock_high);
    }
}

// No REF rise half a period after an FB rise, REF low: the DN cell has been on since the FB
// rise and stays on. Its charge so far is added at once; HOLD follows the measured delay
// from the missing edge, which in lock falls with the FB rise.
void Loop::missing_reference(double time) {
    missing_check_time = -1;
    if (reference_high || down_stuck) return;
    double elapsed = time - missing_from;
    if (applied.arm && !hold_latched) {
        const double hold_at = missing_from + params.hold_delay_s;
        if (hold_at <= time) {
            elapsed = params.hold_delay_s;
            hold_time = time;
        } else {
            hold_time = hold_at;
        }
    }
    if (pump_current_open()) return;
    down_stuck = true;
    filter.add_charge_vctrl(-params.pump_current_a(applied.icp, filter.vctrl(), false) * elapsed);
}

// The pulse watch, disarmed: the pump opens after two FB270 edges with no REF rise.
void Loop::feedback_quarter(double) {
    if (applied.arm) {
        watch_edges = 0;
        return;
    }
    if (++watch_edges >= 2) watch_open = true;
}

void Loop::evaluate_logic(bool clk) {
    const LogicOutputs before = applied;
    logic->evaluate(clk, inputs);
    apply_outputs(before);
}

void Loop::apply_outputs(const LogicOutputs& before) {
    const LogicOutputs next = logic->outputs();
    applied = next;

    // leaving standby: the ring restarts at the chosen phase and takes its charge from VCTRL
    if (before.stby && !next.stby) {
        ring_phase = std::floor(ring_phase) + restart_phase;
        filter.add_charge_vctrl(-params.ring_standby_charge_c);
        reference_rose = feedback_rose = false;
        up_stuck = down_stuck = false;
    }
    // The hold latch is held clear while disarmed or cleared, as in the circuit.
    if (next.clr || !next.arm) {
        hold_latched = false;
        hold_time = -1;
    }
    if (next.clr) {
        watch_open = false;
        watch_edges = 0;
    }

    // comparator strobe
    if (next.cmp_clk && !before.cmp_clk) {
        const double excess = tested_excess_s(next.qed_sel);
        const double ripple = params.qed_ripple_v * std::sin(2 * M_PI * 0.5 * output_frequency_hz() * now);
        const double sides = params.qed_gain_v_per_s * excess * (next.qed_chop ? -1 : 1) + ripple + params.qed_offset_v;
        const bool decision = sides + comparator_offset > 0;
        if (decision != inputs.cmp_out) {
            inputs.cmp_out = decision;
            evaluate_logic(clock_high);
        }
    }
}

void Loop::clock_edge(bool rising) {
    clock_high = rising;
    evaluate_logic(rising);
    if (rising) notify(LoopEvent::ClockRise, now);
}

// TIME

FilterInputs Loop::filter_inputs() const {
    FilterInputs in;
    const double r = applied.preset ? params.preset_r_ohm : params.filter_r_ohm;
    in.conductance_s = 1 / r;
    in.search_conductance_s = applied.search ? 1 / params.search_r_ohm : 0;
    in.vpreset_v = params.vpreset_v;
    in.pump_a = pump_current();
    in.leak_a = applied.stby ? params.leak_standby_a : params.leak_hold_a;
    return in;
}

// Moves the filter and the ring's phase to `time` with the present inputs; the ring's
// frequency is averaged over the step (trapezoid), since VCTRL moves little in one step.
void Loop::advance_to(double time) {
    const double dt = time - now;
    if (dt <= 0) return;
    const double f_start = output_frequency_hz();
    filter.advance(filter_inputs(), dt);
    now = time;
    const double f_end = output_frequency_hz();
    ring_phase += 0.5 * (f_start + f_end) * dt;
}

void Loop::run_until(double target) {
    while (now < target - kTolerance) {
        // next events
        const double reference_next_rise = next_reference_rise();
        const double reference_next_fall = reference_edge_after(now, false);
        const double frequency = output_frequency_hz();
        double feedback_next = kNever, quarter_next = kNever;
        if (frequency > 0) {
            feedback_next = now + (std::floor(ring_phase + kRingTolerance) + 1 - ring_phase) / frequency;
            const double quarter = std::floor(ring_phase - 0.75 + kRingTolerance) + 1.75;
            quarter_next = now + (quarter - ring_phase) / frequency;
        }
        const double pulse_next = pulse_end > now + kTolerance ? pulse_end : kNever;
        const double hold_next = hold_time >= 0 ? hold_time : kNever;
        const double missing_next = missing_check_time >= 0 ? missing_check_time : kNever;

        double next = std::min({target, reference_next_rise, reference_next_fall, feedback_next, quarter_next,
                                pulse_next, hold_next, missing_next, clock_next});
        const bool moving = pump_current() != 0 || applied.search || applied.preset;
        if (frequency > 0 && moving) next = std::min(next, now + kMaxStep);
        if (next < now) next = now;

        // advance, then find the edges the ring passed
        const double phase_before = ring_phase;
        advance_to(next);
        if (frequency > 0 || output_frequency_hz() > 0) {
            const double quarter_before = std::floor(phase_before - 0.75 + kRingTolerance);
            const double quarter_after = std::floor(ring_phase - 0.75 + kRingTolerance);
            if (quarter_after > quarter_before) feedback_quarter(now);
            if (std::floor(ring_phase + kRingTolerance) > std::floor(phase_before + kRingTolerance)) {
                ring_phase = std::max(ring_phase, std::round(ring_phase));
                feedback_rise(now);
            }
        }

        // reference, hold, clock
        if (reference_next_fall <= now + kTolerance && reference_high) {
            reference_high = false;
            if (stop_pending && !stop_high) {
                reference_running = false;
                stop_pending = false;
            }
        }
        if (reference_next_rise <= now + kTolerance && reference_running) reference_rise(now);
        if (missing_check_time >= 0 && missing_check_time <= now + kTolerance) missing_reference(now);
        if (hold_time >= 0 && hold_time <= now + kTolerance) {
            hold_latched = true;
            hold_time = -1;
            if (!inputs.hold) {
                inputs.hold = true;
                evaluate_logic(clock_high);
            }
        }
        if (!hold_latched && inputs.hold) {
            inputs.hold = false;
            evaluate_logic(clock_high);
        }
        if (clock_next <= now + kTolerance) {
            clock_edge(!clock_high);
            clock_next += kClockHalf;
        }
    }
}

}  // namespace chequad
