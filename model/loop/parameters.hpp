// The loop model's parameters: every value measured by a block bench at one corner.
#pragma once

#include <cmath>
#include <istream>
#include <map>
#include <string>
#include <vector>

#include "../measure/ring_table.hpp"

namespace chequad {

// One measured curve of the pump against the detector phase (phi = FB rise minus REF rise).
struct ChargeCurve {
    std::vector<double> phase_s;   // rising, within one period; finer near lock
    std::vector<double> charge_c;  // charge per cycle into VCTRL, positive raises it
    double at(double phase) const;  // linear, clamped to the measured ends
};

// Phase of a cycle at `period` on the curve measured at `sweep_period`. Phases within a quarter
// of the sweep's period keep their time, since near lock the charge follows the pulse widths;
// the rest of the half period is stretched or squeezed onto the sweep's.
inline double sweep_phase(double phase, double period, double sweep_period) {
    const double sweep_half = 0.5 * sweep_period;
    const double linear = 0.5 * sweep_half;
    const double half = 0.5 * period;
    if (std::fabs(phase) <= linear || half <= linear) return phase;
    const double outer = linear + (std::fabs(phase) - linear) * (sweep_half - linear) / (half - linear);
    return std::copysign(outer, phase);
}

// The detector and pump's charge per cycle at one ICP code, armed and disarmed
struct DetectorCurves {
    int code = 0;
    ChargeCurve armed, disarmed;
};

struct LoopParameters {
    std::string corner;
    double vdd_v = 0;

    // DETECTOR AND PUMP
    double detector_frequency_hz = 0;  // frequency of the phase sweeps
    double detector_vctrl_v = 0;       // control voltage of the sweeps and the code table
    DetectorCurves low, high;          // at the two codes of the sweeps; one code gives both
    std::vector<double> icp_a;         // delivered current for codes 0..7
    std::vector<double> compliance_vctrl_v, compliance_up_a, compliance_dn_a;
    double hold_delay_s = 0;           // missing REF rise to HOLD

    // FILTER AND BIAS
    double filter_r_ohm = 0;
    double filter_c1_f = 0;
    double filter_c2_f = 0;
    double preset_r_ohm = 0;           // R in parallel with the PRESET switch
    double search_r_ohm = 0;           // VCTRL to the VPRESET source, switch and source together
    double vpreset_v = 0;
    double leak_hold_a = 0;            // into C1 with the pump frozen and the ring running
    double leak_standby_a = 0;         // the same in standby

    // RING
    RingTable ring;
    double ring_standby_charge_c = 0;  // taken from VCTRL when standby ends

    // OUTPUTS, DETECTOR AND COMPARATOR OF THE TRIM
    double trim_lsb_s = 0;
    double qed_gain_v_per_s = 0;       // OUTP - OUTN against the tested interval's excess
    double qed_ripple_v = 0;
    double qed_offset_v = 0;           // mean of qed's two sides on test 0, comparator excluded

    // Current of code `code` at `vctrl`, UP (up = true) or DN, from the code table and the compliance
    double pump_current_a(int code, double vctrl, bool up) const;

    // Charge of a steady cycle at code `code` and the sweeps' control voltage, at the sweep
    // phase `phase`: linear in the code's current through the curves at the two codes, or the
    // one curve scaled by the current when both are at one code. At tt on the extracted pfd_cp
    // the curve interpolated at code 2 from codes 1 and 3 lay within 0.034 fC of a fine sweep
    // at code 2 from -100 to 100 ps, where code 4's curve scaled to code 2 was 0.88 fC off (the
    // model bench's tt folder of signoff sim ... model --corner tt on 1fd33fc, its fine deck
    // rerun by hand at code 2; code 4's sweeps from the same run on 148b117).
    double cycle_charge_c(int code, double phase, bool armed) const;
};

// The text format, one line a value or a table:
//   value NAME NUMBER UNIT SOURCE
//   table NAME SOURCE COLUMN:UNIT ...   then its rows, then "end"
// '#' starts a comment. Every expected name must appear exactly once with its unit.
// The detector curves are detector_code_low and _high with charge_armed_low, _high and
// charge_disarmed_low, _high.
LoopParameters parse_parameters(std::istream& in, const std::string& origin);
LoopParameters read_parameters(const std::string& path);

// Largest relative difference between two parameter sets, and the parameter that gives it.
// A value is compared with the larger of its two sizes, a table's entry with the largest entry of
// its column in either set; a table of another length differs by 1.
struct ParameterDifference {
    double relative = 0;
    std::string name;  // empty when nothing differs
};
ParameterDifference largest_difference(const LoopParameters& a, const LoopParameters& b);

}  // namespace chequad
