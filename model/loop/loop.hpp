// Event-driven model of the chequad loop around the control logic.
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <string>

#include "filter.hpp"
#include "parameters.hpp"

namespace chequad {

// CONTROL LOGIC AS THE LOOP SEES IT

struct LogicInputs {
    bool rst_n = false;
    int reg_addr = 0;
    uint16_t reg_wdata = 0;
    bool reg_we = false;
    bool ref_div = false;
    bool fb_div = false;
    bool cmp_out = false;
    bool hold = false;
};

struct LogicOutputs {
    uint16_t reg_rdata = 0;
    int band = 32;
    int icp = 4;
    std::array<int, 4> trim{32, 32, 32, 32};  // I, Q, IB, QB
    bool stby = false, gate_en = false, search = false, preset = false, freeze = true, arm = false, clr = false;
    int qed_sel = 0;
    bool qed_chop = false, qed_rst = true, cmp_clk = false;
    bool ready = false, lock = false, lol = false, lor = false, band_fail = false, trim_fail = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    // Settles the logic with these inputs and the clock at `clk`; a rising clk clocks it.
    virtual void evaluate(bool clk, const LogicInputs& inputs) = 0;
    virtual LogicOutputs outputs() const = 0;
};

// Outputs set by hand, for tests and for runs at chosen codes; the clock does nothing.
class FixedLogic : public Logic {
public:
    LogicOutputs state;
    void evaluate(bool, const LogicInputs&) override {}
    LogicOutputs outputs() const override { return state; }
};

// The Verilated chequad_ctrl (model/loop/verilated_logic.cpp, linked only with the Verilated build).
std::unique_ptr<Logic> verilated_logic();

// THE LOOP

struct LoopEvent {
    enum Kind { ReferenceRise, FeedbackRise, ClockRise } kind;
    double time;
};

class Loop {
public:
    Loop(const LoopParameters& parameters, std::unique_ptr<Logic> logic);

    // Register bus: each access takes one 20 ns clk cycle of model time
    void reset();                                   // rst_n low for two cycles, then high
    void write_register(int address, uint16_t value);
    uint16_t read_register(int address);
    void settle_logic();                            // outputs set by hand (FixedLogic) act from now

    // Reference: edges from now on; it starts stopped low
    void start_reference(double frequency_hz);
    void step_reference_phase(double delay_s);       // positive delays every later edge
    void step_reference_frequency(double frequency_hz);
    void modulate_reference_phase(double amplitude_s, double frequency_hz);  // edge delay A sin(2 pi fm t); 0 stops it
    void stop_reference(bool high);                  // stays at this level after its next matching edge
    double reference_frequency_hz() const;

    // Ring and trim cases
    void set_ring_restart_phase(double cycles);      // phase at which the ring leaves standby, 0..1
    void set_ring_phase(double cycles);              // jumps the ring's phase now
    void set_vctrl(double volts);                    // both capacitors, for runs started in lock
    void set_filter(double vctrl, double c1_node);   // each capacitor, for runs from a transistor state
    void set_output_errors(const std::array<double, 4>& delay_s);  // untrimmed errors of I, Q, IB, QB
    void set_comparator_offset(double volts);      // the comparator's own, beside qed's; 0 unless set

    // Time
    void run_until(double time_s);
    void run_for(double duration_s) { run_until(time_s() + duration_s); }
    double time_s() const { return now; }

    // Observation
    double phase_error_s() const;        // last FB rise minus the REF rise nearest it
    double output_frequency_hz() const;  // ring at the present band and VCTRL, 0 in standby
    double vctrl_v() const { return filter.vctrl(); }
    double c1_v() const { return filter.c1(); }
    bool hold() const { return hold_latched; }
    LogicOutputs outputs() const { return logic->outputs(); }
    const LoopParameters& parameters() const { return params; }
    void on_event(std::function<void(const LoopEvent&)> observer) { observers.push_back(std::move(observer)); }

    // Output edge spacing error of qed test `test` (0..3), s; positive raises OUTP above OUTN
    double tested_excess_s(int test) const;

private:
    // step functions in loop.cpp
    void advance_to(double time);
    void reference_rise(double time);
    void feedback_rise(double time);
    void clock_edge(bool rising);
    void apply_outputs(const LogicOutputs& before);
    void evaluate_logic(bool clk);
    double next_reference_rise() const;
    double reference_edge_after(double time, bool rising) const;
    double next_feedback_rise() const;
    double pump_current() const;
    void feedback_quarter(double time);
    void missing_reference(double time);
    bool pump_current_open() const;
    void start_cycle_charge(double charge_c, double time);
    FilterInputs filter_inputs() const;
    void notify(LoopEvent::Kind kind, double time);

    LoopParameters params;
    std::unique_ptr<Logic> logic;
    LogicInputs inputs;
    LogicOutputs applied;
    std::vector<std::function<void(const LoopEvent&)>> observers;

    double now = 0;
    LoopFilter filter;

    // reference
    bool reference_running = false;
    bool reference_high = false;
    double reference_period = 0;
    double reference_base = 0;   // time of base edge k = 0 before modulation
    long reference_index = 0;    // index of the next rising edge
    double modulation_amplitude = 0, modulation_frequency = 0;
    bool stop_pending = false, stop_high = false;
    bool held_high = false;      // stopped after a rising edge
    double last_reference_rise = -1;
    int reference_count = 0;     // rising edges, for the prescaler

    // ring
    double ring_phase = 0;       // cycles
    double restart_phase = 0;
    double last_feedback_rise = -1;
    double last_phase_error = 0;
    int feedback_count = 0;
    std::array<double, 4> output_errors{0, 0, 0, 0};
    double comparator_offset = 0;

    // detector and pump
    bool reference_rose = false; // since the last FB rise
    bool feedback_rose = false;  // since the last REF rise
    bool down_stuck = false;     // DN held on while REF stays low
    bool up_stuck = false;       // UP held on by the pulse watch until FB rises
    int watch_edges = 0;         // FB270 edges with no REF rise
    bool watch_open = false;     // pump opened by the pulse watch
    bool hold_latched = false;
    double hold_time = -1;
    double missing_check_time = -1; // half a period after an FB rise
    double missing_from = -1;       // that FB rise
    double pulse_end = -1;       // end of the present cycle's charge pulse
    double pulse_sign = 0;       // +1 UP, -1 DN, 0 none
    double clock_next = 0;
    bool clock_high = false;
};

}  // namespace chequad
