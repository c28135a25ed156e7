#include <cstdint>
#include <sstream>

#include "../measure/isf.hpp"
#include "../measure/noise_table.hpp"
#include "check.hpp"

using namespace chequad;

namespace {

constexpr double kPeriod = 1.6e-9;
constexpr double kAmplitude = 2e12;  // rad/C
constexpr double kOffset = 0.5e12;

double true_isf(double phase) { return kAmplitude * std::sin(2 * M_PI * phase) + kOffset; }

KickSchedule schedule() {
    KickSchedule kicks;
    kicks.first_s = 8 * kPeriod;
    kicks.spacing_s = 8.618 * kPeriod;
    kicks.count = 41;
    kicks.charge_c = 1e-15;
    kicks.edge_s = kPeriod / 100;
    kicks.period_s = kPeriod;
    return kicks;
}

// Four outputs a quarter period apart; every kick moves all later edges by -h q T / (2 pi)
std::vector<std::vector<double>> synthetic_edges(const KickSchedule& kicks, double sign) {
    std::vector<std::vector<double>> edges(kIsfOutputs);
    std::vector<double> centres, shifts;
    double shifted = 0;
    for (int kick = 0; kick < kicks.count; ++kick) {
        const double centre = kicks.first_s + kick * kicks.spacing_s + kicks.edge_s;
        const double phase_time = centre - 0.1 * kPeriod - shifted;
        double phase = phase_time / kPeriod - std::floor(phase_time / kPeriod);
        const double shift = -sign * true_isf(phase) * kicks.charge_c * kPeriod / (2 * M_PI);
        centres.push_back(centre);
        shifts.push_back(shift);
        shifted += shift;
    }
    const double end = kicks.first_s + kicks.count * kicks.spacing_s;
    for (int output = 0; output < kIsfOutputs; ++output) {
        for (int n = 0;; ++n) {
            double t = (0.1 + 0.25 * output + n) * kPeriod;
            if (t > end) break;
            for (size_t k = 0; k < centres.size(); ++k)
                if (t + shifts[k] > centres[k]) t += shifts[k];
            edges[size_t(output)].push_back(t);
        }
    }
    return edges;
}

Table parse(const std::string& text) {
    std::istringstream in(text);
    return parse_table(in, "case");
}

}  // namespace

int main() {
    // KNOWN ISF from a synthetic edge list: catches a factor of 2 and a swapped sign
    {
        const KickSchedule kicks = schedule();
        const Isf isf = impulse_sensitivity(synthetic_edges(kicks, 1), kicks);
        CHECK(isf.points.size() == 40);
        double worst = 0;
        for (const auto& point : isf.points) worst = std::max(worst, std::fabs(point.h_rad_per_c - true_isf(point.phase)));
        CHECK(worst < 0.02 * kAmplitude);
        CHECK_NEAR(isf.period_s, kPeriod, 1e-15);
        CHECK_NEAR(isf.mean(), kOffset, 0.02 * kAmplitude);
        CHECK_NEAR(isf.rms(), std::sqrt(kOffset * kOffset + 0.5 * kAmplitude * kAmplitude), 0.02 * kAmplitude);
        CHECK_NEAR(isf.at(0.25), kAmplitude + kOffset, 0.05 * kAmplitude);
        CHECK_NEAR(isf.at(1.25), kAmplitude + kOffset, 0.05 * kAmplitude);
        CHECK(isf.largest_period_step < 1e-6);

        // the opposite response gives the opposite function
        const Isf negative = impulse_sensitivity(synthetic_edges(kicks, -1), kicks);
        CHECK_NEAR(negative.at(0.25), -(kAmplitude + kOffset), 0.05 * kAmplitude);
        CHECK_NEAR(negative.at(0.75), kAmplitude - kOffset, 0.05 * kAmplitude);
    }

    // FILES OF THE KICK DECK
    {
        const Table kicks = parse("first_s spacing_s count charge_c edge_s period_s\n1.28e-08 1.37888e-08 41 1e-15 1.6e-11 1.6e-09\n");
        const KickSchedule read = kick_schedule(kicks, "case");
        CHECK(read.count == 41);
        CHECK_NEAR(read.charge_c, 1e-15, 1e-24);
        CHECK(check::throws([] { kick_schedule(parse("first_s spacing_s count charge_c edge_s\n1 2 3 4 5\n"), "case"); }));
        CHECK(check::throws([] { kick_schedule(parse("first_s spacing_s count charge_c edge_s period_s\n1.28e-08 1.37888e-08 1 1e-15 1.6e-11 1.6e-09\n"), "case"); }));
        CHECK(check::throws([] { kick_schedule(parse("first_s spacing_s count charge_c edge_s period_s\n1.28e-08 4e-9 41 1e-15 1.6e-11 1.6e-09\n"), "case"); }));

        const auto edges = output_edges(parse("output ns fraction_s\n0 12 3.5e-10\n1 12 7.5e-10\n2 13 1.5e-10\n3 13 5.5e-10\n"), "case");
        CHECK_NEAR(edges[1][0], 12.75e-9, 1e-18);
        CHECK(check::throws([] { output_edges(parse("output time_s\n0 1e-9\n"), "case"); }));
        CHECK(check::throws([] { output_edges(parse("output ns fraction_s\n0 12 3e-10\n4 12 5e-10\n"), "case"); }));
        CHECK(check::throws([] { output_edges(parse("output ns fraction_s\n0 12 3e-10\n1 12 5e-10\n2 12 7e-10\n"), "case"); }));
        CHECK(check::throws([] { output_edges(parse("output ns fraction_s\n0 12.5 3e-10\n1 12 5e-10\n2 12 7e-10\n3 12 9e-10\n"), "case"); }));
        CHECK(check::throws([] { read_table("/nonexistent/isf_edges.txt"); }));

        // an output that stops: the kicks after it cannot be fitted
        const KickSchedule kicks_read = schedule();
        auto cut = synthetic_edges(kicks_read, 1);
        cut[2].resize(cut[2].size() / 2);
        CHECK(check::throws([&] { impulse_sensitivity(cut, kicks_read); }));
    }

    // NOISE TABLES: a MOS device with flicker and thermal noise and a resistor
    {
        const std::string header =
            "frequency frequency inoise_spectrum onoise_spectrum onoise.m.xring.x1.m1 onoise.m.xring.x1.m1.1overf "
            "onoise.m.xring.x1.m1.id onoise_r.xfilter.r1 onoise_r.xfilter.r1_thermal\n";
        const NoiseTable noise = noise_table(parse(header + "1e5 1e5 1 13e-12 5e-12 3e-12 4e-12 12e-12 12e-12\n"
                                                          "1e6 1e6 1 12.369e-12 4.123e-12 1e-12 4e-12 11.66e-12 11.66e-12\n"),
                                             "case");
        CHECK(noise.devices.size() == 2);
        CHECK_NEAR(noise.white_of("xring.")[0], 4e-12, 1e-16);
        CHECK_NEAR(noise.flicker_of("xring.")[0], 3e-12, 1e-16);
        CHECK_NEAR(noise.white_of("xfilter.")[1], 11.66e-12, 1e-16);
        CHECK_NEAR(noise.flicker_of("xfilter.")[1], 0, 1e-20);
        CHECK(check::throws([&] { noise.white_of("xpump."); }));

        // a device whose mechanisms do not add up, devices that do not add up to the output,
        // no output column, and frequencies that fall
        CHECK(check::throws([&] { noise_table(parse(header + "1e5 1e5 1 13e-12 6e-12 3e-12 4e-12 12e-12 12e-12\n"), "case"); }));
        CHECK(check::throws([&] { noise_table(parse(header + "1e5 1e5 1 20e-12 5e-12 3e-12 4e-12 12e-12 12e-12\n"), "case"); }));
        CHECK(check::throws([] { noise_table(parse("frequency inoise_spectrum onoise.m1\n1e5 1 1e-12\n"), "case"); }));
        CHECK(check::throws([&] {
            noise_table(parse(header + "1e6 1e6 1 13e-12 5e-12 3e-12 4e-12 12e-12 12e-12\n"
                                       "1e5 1e5 1 13e-12 5e-12 3e-12 4e-12 12e-12 12e-12\n"),
                        "case");
        }));
        CHECK(check::throws([] { read_noise_table("/nonexistent/noise_filter.txt"); }));
    }

    // ACCUMULATED JITTER of a random walk with a known variance a cycle, from a fixed-seed
    // generator; a factor of 2 in the variance is far outside the tolerance
    {
        uint64_t state = 12345;
        auto uniform = [&] {
            state = state * 6364136223846793005ULL + 1442695040888963407ULL;
            return double(state >> 11) / double(1ULL << 53);
        };
        const double step = 0.1e-12;
        std::vector<double> edges{0};
        for (int k = 0; k < 20000; ++k) edges.push_back(edges.back() + kPeriod + step * (uniform() < 0.5 ? -1 : 1));
        CHECK_NEAR(lag_variance(edges, 20), 20 * step * step, 0.15 * 20 * step * step);
        CHECK_NEAR(lag_variance(edges, 1), step * step, 0.05 * step * step);
        CHECK(check::throws([] { lag_variance({0, 1, 2}, 2); }));
        CHECK_NEAR(lag_variance(detrended(edges, 4), 1), step * step, 0.05 * step * step);

        // a quartic drift of the period leaves nothing
        std::vector<double> drifting;
        for (int k = 0; k < 500; ++k) drifting.push_back(kPeriod * k + 1e-15 * k * k - 2e-21 * std::pow(k, 4));
        double largest = 0;
        for (double r : detrended(drifting, 4)) largest = std::max(largest, std::fabs(r));
        CHECK(largest < 1e-16);
        CHECK(check::throws([] { detrended({0, 1, 2, 3}, 4); }));

        Isf flat;
        flat.period_s = kPeriod;
        for (int i = 0; i < 8; ++i) flat.points.push_back({i / 8.0, 0, 1e12});
        const double expected = 10 * kPeriod * 1e24 * 0.5 * 1e-20 * std::pow(kPeriod / (2 * M_PI), 2);
        CHECK_NEAR(predicted_lag_variance(flat, 1e-20, 10), expected, 1e-6 * expected);
    }

    return check::summary("isf");
}
