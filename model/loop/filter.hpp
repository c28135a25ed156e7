// The second-order loop filter, advanced exactly over an interval of constant inputs.
#pragma once

#include <cmath>
#include <stdexcept>

namespace chequad {

// R in series with C1 from VCTRL, C2 across VCTRL; while SEARCH is on a conductance ties
// VCTRL to VPRESET. With x = (VCTRL, C1 node):
//   C2 dVCTRL/dt = I_pump - g (VCTRL - V1) - g_search (VCTRL - V_preset)
//   C1 dV1/dt    = g (VCTRL - V1) + I_leak
// so dx/dt = A x + b with constant A and b between events, and
//   x(t) = exp(A t) x(0) + integral_0^t exp(A s) ds b
// where both matrix functions follow from A's two real eigenvalues (Sylvester's formula).
struct FilterInputs {
    double conductance_s = 0;        // 1/R, or 1/(R || preset switch)
    double search_conductance_s = 0; // 0 unless SEARCH
    double vpreset_v = 0;
    double pump_a = 0;               // into VCTRL
    double leak_a = 0;               // into the C1 node
};

class LoopFilter {
public:
    LoopFilter() = default;
    LoopFilter(double c1, double c2) : c1_f(c1), c2_f(c2) {
        if (!(c1 > 0) || !(c2 > 0)) throw std::runtime_error("filter capacitors must be positive");
    }

    double vctrl() const { return v2; }
    double c1() const { return v1; }
    void set(double vctrl, double c1_node) { v2 = vctrl, v1 = c1_node; }
    void add_charge_vctrl(double charge_c) { v2 += charge_c / c2_f; }

    // Voltages after `dt` with these inputs held, without changing the state
    void predict(const FilterInputs& in, double dt, double& vctrl_out, double& c1_out) const {
        const double g = in.conductance_s, gs = in.search_conductance_s;
        const double a11 = -(g + gs) / c2_f, a12 = g / c2_f;
        const double a21 = g / c1_f, a22 = -g / c1_f;
        const double b1 = (in.pump_a + gs * in.vpreset_v) / c2_f;
        const double b2 = in.leak_a / c1_f;
        if (dt <= 0) {
            vctrl_out = v2, c1_out = v1;
            return;
        }

        const double half_trace = 0.5 * (a11 + a22);
        const double determinant = a11 * a22 - a12 * a21;
        const double root = std::sqrt(std::max(0.0, half_trace * half_trace - determinant));
        // lambda2 computed without cancellation; lambda1 is 0 when SEARCH is off
        const double lambda2 = half_trace - root;
        const double lambda1 = lambda2 != 0 ? determinant / lambda2 : 0.0;

        const double e1 = std::exp(lambda1 * dt), e2 = std::exp(lambda2 * dt);
        const double phi1 = integral_of_exp(lambda1, dt), phi2 = integral_of_exp(lambda2, dt);
        const double spread = lambda1 - lambda2;
        if (!(spread > 0)) throw std::runtime_error("filter eigenvalues coincide");

        // f(A) = (f1 (A - l2 I) - f2 (A - l1 I)) / (l1 - l2)
        auto apply = [&](double f1, double f2, double x, double y, double& out_x, double& out_y) {
            const double ax = a11 * x + a12 * y, ay = a21 * x + a22 * y;
            out_x = (f1 * (ax - lambda2 * x) - f2 * (ax - lambda1 * x)) / spread;
            out_y = (f1 * (ay - lambda2 * y) - f2 * (ay - lambda1 * y)) / spread;
        };
        double free_x, free_y, forced_x, forced_y;
        apply(e1, e2, v2, v1, free_x, free_y);
        apply(phi1, phi2, b1, b2, forced_x, forced_y);
        vctrl_out = free_x + forced_x;
        c1_out = free_y + forced_y;
    }

    void advance(const FilterInputs& in, double dt) { predict(in, dt, v2, v1); }

    double c1_f = 0, c2_f = 0;

private:
    // integral_0^t exp(l s) ds
    static double integral_of_exp(double lambda, double t) {
        const double x = lambda * t;
        if (std::fabs(x) < 1e-12) return t;
        return std::expm1(x) / lambda;
    }

    double v2 = 0, v1 = 0;
};

}  // namespace chequad
