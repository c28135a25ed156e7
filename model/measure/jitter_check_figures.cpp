// The ISF's accumulated jitter against a free-running ring driven by a seeded noise current.
#include <cstdio>
#include <string>

#include "isf.hpp"

using namespace chequad;

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: jitter_check_figures MODEL_RUN CHECK_RUN   ISF from the model bench's isf.txt\n");
        return 2;
    }
    try {
        const std::string model = argv[1], run = argv[2];
        const Table points = read_table(model + "/isf.txt");
        if (points.names != std::vector<std::string>{"phase", "shift_s", "h_rad_per_c"})
            throw std::runtime_error(model + "/isf.txt: header is not phase shift_s h_rad_per_c");
        Isf isf;
        for (size_t i = 0; i < points.rows(); ++i)
            isf.points.push_back({points.columns[0][i], points.columns[1][i], points.columns[2][i]});

        const auto edges = output_edges(read_table(run + "/check_edges.txt"), run + "/check_edges.txt", 1)[0];
        const Table source = read_table(run + "/check_source.txt");
        if (source.names != std::vector<std::string>{"noise_sigma_a", "noise_hold_s"} || source.rows() != 1)
            throw std::runtime_error(run + "/check_source.txt: not one row of noise_sigma_a noise_hold_s");
        const double sigma = source.columns[0][0], hold = source.columns[1][0];
        const double density = 2 * sigma * sigma * hold;

        // The first 20 cycles leave standby. The free ring's period drifts by several ps over the
        // run, so the edges are taken less a quartic in the edge number, and the figures are
        // read over 10 cycles, which the quartic leaves nearly whole.
        if (edges.size() < 200) throw std::runtime_error(run + "/check_edges.txt: fewer than 200 edges");
        const std::vector<double> settled(edges.begin() + 20, edges.end());
        isf.period_s = (settled.back() - settled.front()) / double(settled.size() - 1);
        const std::vector<double> residual = detrended(settled, 4);
        for (size_t lag : {10, 20, 50}) {
            std::fprintf(stderr, "jitter check over %zu cycles: %.3f ps measured, %.3f ps from the ISF\n", lag,
                         std::sqrt(lag_variance(residual, lag)) * 1e12,
                         std::sqrt(predicted_lag_variance(isf, density, lag)) * 1e12);
        }
        std::printf("check_measured_ps = %.4g\n", std::sqrt(lag_variance(residual, 10)) * 1e12);
        std::printf("check_isf_ps = %.4g\n", std::sqrt(predicted_lag_variance(isf, density, 10)) * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jitter_check_figures: %s\n", error.what());
        return 1;
    }
}
