// The ring's impulse sensitivity function from the kick deck's edges.
#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace chequad {

constexpr int kIsfOutputs = 4;          // P0, P90, P180, P270
constexpr int kConditioningKicks = 1;   // the first kick only sets the halves' skew
constexpr double kSettleCycles = 2;     // after a kick, left out of the fits
constexpr double kWindowCycles = 6;     // edges fitted on each side of a kick
constexpr double kLargestGap = 0.1;     // cycles between neighbouring kick phases

struct KickSchedule {
    double first_s = 0;    // start of the first kick
    double spacing_s = 0;
    int count = 0;
    double charge_c = 0;
    double edge_s = 0;     // rise and fall of the triangle; its centre is first + edge
    double period_s = 0;   // nominal, for the windows
};

inline KickSchedule kick_schedule(const Table& table, const std::string& origin) {
    if (table.names != std::vector<std::string>{"first_s", "spacing_s", "count", "charge_c", "edge_s", "period_s"} ||
        table.rows() != 1)
        throw std::runtime_error(origin + ": not one row of first_s spacing_s count charge_c edge_s period_s");
    KickSchedule kicks;
    kicks.first_s = table.columns[0][0];
    kicks.spacing_s = table.columns[1][0];
    kicks.count = int(table.columns[2][0]);
    kicks.charge_c = table.columns[3][0];
    kicks.edge_s = table.columns[4][0];
    kicks.period_s = table.columns[5][0];
    if (!(kicks.period_s > 0) || !(kicks.charge_c != 0) || !(kicks.edge_s > 0) || !(kicks.first_s > 0))
        throw std::runtime_error(origin + ": period, charge, edge and first kick must be non-zero");
    if (double(kicks.count) != table.columns[2][0] || kicks.count <= kConditioningKicks)
        throw std::runtime_error(origin + ": the kick count is not a whole number above the conditioning kick");
    if (kicks.spacing_s < (kSettleCycles + kWindowCycles) * kicks.period_s + 2 * kicks.edge_s)
        throw std::runtime_error(origin + ": kicks closer than a settling time and a fit window");
    return kicks;
}

// Rising edges of each output, in time order, from an "output ns fraction_s" table: whole
// nanoseconds and the rest, because ngspice's echo prints six digits
inline std::vector<std::vector<double>> output_edges(const Table& table, const std::string& origin,
                                                     int outputs = kIsfOutputs) {
    if (table.names != std::vector<std::string>{"output", "ns", "fraction_s"})
        throw std::runtime_error(origin + ": header is not output ns fraction_s");
    std::vector<std::vector<double>> edges(static_cast<size_t>(outputs));
    for (size_t row = 0; row < table.rows(); ++row) {
        const double output = table.columns[0][row];
        if (output != std::floor(output) || output < 0 || output >= outputs)
            throw std::runtime_error(origin + ": output " + std::to_string(output) + " is out of range");
        if (table.columns[1][row] != std::floor(table.columns[1][row]) || !(std::fabs(table.columns[2][row]) < 1.001e-9))
            throw std::runtime_error(origin + ": an edge is not whole nanoseconds and a fraction");
        edges[size_t(output)].push_back(table.columns[1][row] * 1e-9 + table.columns[2][row]);
    }
    for (auto& times : edges) {
        if (times.empty()) throw std::runtime_error(origin + ": an output has no edges");
        if (!std::is_sorted(times.begin(), times.end())) throw std::runtime_error(origin + ": edges out of time order");
    }
    return edges;
}

struct IsfPoint {
    double phase;          // cycles after P0's rising edge, 0..1
    double shift_s;        // edge time after the kick less before it
    double h_rad_per_c;    // phase advance over the kick's charge
};

// h(x) sampled at the kicks' phases, in phase order
struct Isf {
    double period_s = 0;
    double largest_period_step = 0;  // relative change of the period across a kick
    std::vector<IsfPoint> points;

    // Linear between samples, periodic in the phase
    double at(double phase) const {
        if (points.size() < 2) throw std::runtime_error("ISF: fewer than two samples");
        const double x = phase - std::floor(phase);
        const auto upper = std::upper_bound(points.begin(), points.end(), x,
                                            [](double value, const IsfPoint& point) { return value < point.phase; });
        const IsfPoint& high = upper == points.end() ? points.front() : *upper;
        const IsfPoint& low = upper == points.begin() ? points.back() : *(upper - 1);
        double span = high.phase - low.phase, offset = x - low.phase;
        if (span <= 0) span += 1;
        if (offset < 0) offset += 1;
        return low.h_rad_per_c + (high.h_rad_per_c - low.h_rad_per_c) * offset / span;
    }

    double mean() const {
        double sum = 0;
        for (int i = 0; i < 1000; ++i) sum += at((i + 0.5) / 1000);
        return sum / 1000;
    }

    double rms() const {
        double sum = 0;
        for (int i = 0; i < 1000; ++i) sum += std::pow(at((i + 0.5) / 1000), 2);
        return std::sqrt(sum / 1000);
    }
};

// Least squares of a small dense system by Gaussian elimination with partial pivoting
inline std::vector<double> solve_least_squares(std::vector<std::vector<double>> normal, std::vector<double> right) {
    const size_t n = right.size();
    for (size_t pivot = 0; pivot < n; ++pivot) {
        size_t best = pivot;
        for (size_t r = pivot + 1; r < n; ++r)
            if (std::fabs(normal[r][pivot]) > std::fabs(normal[best][pivot])) best = r;
        std::swap(normal[pivot], normal[best]);
        std::swap(right[pivot], right[best]);
        if (!(std::fabs(normal[pivot][pivot]) > 1e-300)) throw std::runtime_error("ISF fit: edges do not determine the fit");
        for (size_t r = 0; r < n; ++r) {
            if (r == pivot) continue;
            const double factor = normal[r][pivot] / normal[pivot][pivot];
            for (size_t c = 0; c < n; ++c) normal[r][c] -= factor * normal[pivot][c];
            right[r] -= factor * right[pivot];
        }
    }
    std::vector<double> x(n);
    for (size_t i = 0; i < n; ++i) x[i] = right[i] / normal[i][i];
    return x;
}

// Each kick's shift from the edges of every output around it. On each side of the kick, within
// six cycles before it and from two to eight cycles after it, an output's edges are numbered
// in order from six cycles before, and t = c_output + T n is fitted to the four outputs with one
// period. The shift is the after-line less the before-line at the kick's centre, averaged over
// the outputs, and the phase advance is -2 pi shift / T. A kick that moves the halves' skew
// also moves the period; the largest change is kept. The kick's phase is its centre's time
// after the last P0 edge before it, in periods.
struct SideFit {
    std::vector<double> offset;  // per output
    double period = 0;
};

inline SideFit fit_side(const std::vector<std::vector<double>>& edges, double from, double to, double origin,
                        double nominal, double skip_from, double skip_to, bool later, int kick) {
    constexpr size_t unknowns = kIsfOutputs + 1;
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0));
    std::vector<double> right(unknowns, 0);
    for (int output = 0; output < kIsfOutputs; ++output) {
        int used = 0, number = 0;
        for (double t : edges[size_t(output)]) {
            if (t < origin || t >= to) continue;
            const double n = number++;
            if (t < from || (t >= skip_from && t < skip_to)) continue;
            ++used;
            std::vector<double> basis(unknowns, 0);
            basis[size_t(output)] = 1;
            basis[kIsfOutputs] = n;
            for (size_t r = 0; r < unknowns; ++r) {
                for (size_t c = 0; c < unknowns; ++c) normal[r][c] += basis[r] * basis[c];
                right[r] += basis[r] * (t - origin) / nominal;
            }
        }
        if (used < 3)
            throw std::runtime_error("ISF: kick " + std::to_string(kick) + " has fewer than three edges of output " +
                                     std::to_string(output) + (later ? " after it" : " before it"));
    }
    const std::vector<double> fit = solve_least_squares(normal, right);
    SideFit side;
    for (int output = 0; output < kIsfOutputs; ++output) side.offset.push_back(origin + fit[size_t(output)] * nominal);
    side.period = fit[kIsfOutputs] * nominal;
    if (!(std::fabs(side.period / nominal - 1) < 0.1))
        throw std::runtime_error("ISF: kick " + std::to_string(kick) + " fits a period 10% off the nominal");
    return side;
}

inline Isf impulse_sensitivity(const std::vector<std::vector<double>>& edges, const KickSchedule& kicks) {
    if (edges.size() != size_t(kIsfOutputs)) throw std::runtime_error("ISF: edges of four outputs are needed");
    const double nominal = kicks.period_s;
    Isf isf;
    double period_sum = 0;
    for (int kick = kConditioningKicks; kick < kicks.count; ++kick) {
        const double start = kicks.first_s + kick * kicks.spacing_s;
        const double centre = start + kicks.edge_s;
        const double origin = start - kWindowCycles * nominal;
        const double settled = start + 2 * kicks.edge_s + kSettleCycles * nominal;
        const double to = start + (kSettleCycles + kWindowCycles) * nominal;
        const SideFit before = fit_side(edges, origin, start, origin, nominal, start, to, false, kick);
        const SideFit after = fit_side(edges, settled, to, origin, nominal, start, settled, true, kick);

        double shift = 0;
        for (int output = 0; output < kIsfOutputs; ++output) {
            const double n = (centre - before.offset[size_t(output)]) / before.period;
            shift += (after.offset[size_t(output)] + after.period * n) - (before.offset[size_t(output)] + before.period * n);
        }
        shift /= kIsfOutputs;
        isf.largest_period_step = std::max(isf.largest_period_step, std::fabs(after.period / before.period - 1));

        const auto& p0 = edges[0];
        const auto last = std::upper_bound(p0.begin(), p0.end(), centre);
        if (last == p0.begin()) throw std::runtime_error("ISF: no P0 edge before kick " + std::to_string(kick));
        double phase = (centre - *(last - 1)) / before.period;
        phase -= std::floor(phase);
        isf.points.push_back({phase, shift, -2 * M_PI * shift / before.period / kicks.charge_c});
        period_sum += before.period;
    }
    isf.period_s = period_sum / double(isf.points.size());
    std::sort(isf.points.begin(), isf.points.end(),
              [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    for (size_t i = 0; i < isf.points.size(); ++i) {
        const double next = i + 1 < isf.points.size() ? isf.points[i + 1].phase : isf.points.front().phase + 1;
        if (!(next > isf.points[i].phase)) throw std::runtime_error("ISF: two kicks at one phase");
        if (next - isf.points[i].phase > kLargestGap)
            throw std::runtime_error("ISF: no kick between phases " + std::to_string(isf.points[i].phase) + " and " +
                                     std::to_string(next - std::floor(next)));
    }
    return isf;
}

// Variance of the time across `lag` edges less its mean, over every start edge: for a phase
// that walks at random it grows as lag times the variance of one cycle.
inline double lag_variance(const std::vector<double>& edges, size_t lag) {
    if (lag == 0 || edges.size() < 2 * lag + 2) throw std::runtime_error("lag variance: fewer edges than two lags");
    const size_t count = edges.size() - lag;
    double mean = 0;
    for (size_t k = 0; k < count; ++k) mean += edges[k + lag] - edges[k];
    mean /= double(count);
    double sum = 0;
    for (size_t k = 0; k < count; ++k) sum += std::pow(edges[k + lag] - edges[k] - mean, 2);
    return sum / double(count - 1);
}

// Edge times less a least-squares polynomial in the edge number, which takes out the free ring's
// slow drift of period; it also takes a little of a random walk's slowest part.
inline std::vector<double> detrended(const std::vector<double>& edges, int degree) {
    const size_t terms = size_t(degree) + 1;
    if (degree < 1 || edges.size() < 4 * terms) throw std::runtime_error("detrend: too few edges for the polynomial");
    const double scale = double(edges.size() - 1);
    std::vector<std::vector<double>> normal(terms, std::vector<double>(terms, 0));
    std::vector<double> right(terms, 0);
    auto basis = [&](size_t k) {
        std::vector<double> b(terms, 1);
        for (size_t i = 1; i < terms; ++i) b[i] = b[i - 1] * (2 * double(k) / scale - 1);
        return b;
    };
    for (size_t k = 0; k < edges.size(); ++k) {
        const auto b = basis(k);
        for (size_t r = 0; r < terms; ++r) {
            for (size_t c = 0; c < terms; ++c) normal[r][c] += b[r] * b[c];
            right[r] += b[r] * (edges[k] - edges.front());
        }
    }
    const auto fit = solve_least_squares(normal, right);
    std::vector<double> residual;
    for (size_t k = 0; k < edges.size(); ++k) {
        const auto b = basis(k);
        double value = edges.front();
        for (size_t i = 0; i < terms; ++i) value += fit[i] * b[i];
        residual.push_back(edges[k] - value);
    }
    return residual;
}

// The same predicted from the ISF for a white current of one-sided density S into the kicked
// node: the phase's variance grows as <h^2> S / 2 per second, so over lag periods T
//   var = lag T <h^2> (S / 2) (T / 2 pi)^2
inline double predicted_lag_variance(const Isf& isf, double density, size_t lag) {
    const double period = isf.period_s;
    return double(lag) * period * std::pow(isf.rms(), 2) * 0.5 * density * std::pow(period / (2 * M_PI), 2);
}

}  // namespace chequad
