#include <cmath>
#include <sstream>
#include <string>

#include "../measure/compare_figures.hpp"
#include "check.hpp"

using namespace chequad;

namespace {

constexpr double kPeriod = 1.6e-9;

// Errors at REF rises from 10 ns on, one a period
std::vector<PhaseSample> cycles(int count, double (*error)(int), double shift = 0) {
    std::vector<PhaseSample> result;
    for (int i = 0; i < count; ++i) result.push_back({10e-9 + i * kPeriod + shift, error(i)});
    return result;
}

double settling(int i) { return 400e-12 * std::exp(-i / 20.0) + 5e-12; }

Table table_from(const std::string& text) {
    std::istringstream in(text);
    return parse_table(in, "case");
}

}  // namespace

int main() {
    // KNOWN ANSWER: a model 12 ps off the transistors at one cycle, 3 ps elsewhere, against a
    // largest transistor error of 405 ps
    const auto transistor = cycles(300, settling);
    auto model = transistor;
    for (size_t i = 0; i < model.size(); ++i) model[i].error += (i == 40 ? 12e-12 : 3e-12);
    const auto pairs = pair_cycles(transistor, model, 10e-9, kPeriod, 100);
    CHECK(pairs.size() == 300);
    const Agreement known = agreement(pairs);
    CHECK_NEAR(known.difference_s, 12e-12, 1e-18);
    CHECK_NEAR(known.largest_error_s, 405e-12, 1e-18);
    CHECK_NEAR(known.share_pct, 100 * 12.0 / 405.0, 1e-9);
    CHECK_NEAR(known.difference_time, 10e-9 + 40 * kPeriod, 1e-18);
    // A model below the transistors by as much gives the same share
    auto below = transistor;
    for (size_t i = 0; i < below.size(); ++i) below[i].error -= (i == 40 ? 12e-12 : 3e-12);
    CHECK_NEAR(agreement(pair_cycles(transistor, below, 10e-9, kPeriod, 100)).share_pct, 100 * 12.0 / 405.0, 1e-9);

    // Only cycles from the step on count: a 30 ps difference before it is left out
    auto early = model;
    early[2].error += 30e-12;
    const auto late = pair_cycles(transistor, early, 10e-9 + 10 * kPeriod, kPeriod, 100);
    CHECK(late.size() == 290);
    CHECK_NEAR(agreement(late).difference_s, 12e-12, 1e-18);
    CHECK_NEAR(agreement(late).largest_error_s, settling(10), 1e-18);

    // WORST IN BOTH ORDERS: the larger difference and the larger transistor error are taken
    // whichever comes first
    std::vector<CyclePair> forward{{0, 110e-12, 100e-12}, {1, -205e-12, -200e-12}, {2, 50e-12, 48e-12}};
    std::vector<CyclePair> backward{{0, 50e-12, 48e-12}, {1, -205e-12, -200e-12}, {2, 110e-12, 100e-12}};
    CHECK_NEAR(agreement(forward).difference_s, 10e-12, 1e-18);
    CHECK_NEAR(agreement(backward).difference_s, 10e-12, 1e-18);
    CHECK_NEAR(agreement(forward).largest_error_s, 200e-12, 1e-18);
    CHECK_NEAR(agreement(backward).largest_error_s, 200e-12, 1e-18);
    CHECK_NEAR(agreement(forward).share_pct, 5.0, 1e-9);
    CHECK_NEAR(agreement(backward).share_pct, 5.0, 1e-9);
    CHECK(agreement(forward).difference_time == 0 && agreement(backward).difference_time == 2);

    // MISALIGNED OR SHORT LISTS fail: shifted by half a period, a cycle missing or added in the
    // middle, a model that stops early, fewer cycles than asked, a transistor error of zero
    CHECK(check::throws([&] { pair_cycles(transistor, cycles(300, settling, 0.5 * kPeriod), 10e-9, kPeriod, 100); }));
    auto gap = model;
    gap.erase(gap.begin() + 150);
    CHECK(check::throws([&] { pair_cycles(transistor, gap, 10e-9, kPeriod, 100); }));
    auto extra = model;
    extra.insert(extra.begin() + 150, {extra[150].time - 0.5 * kPeriod, 0});
    CHECK(check::throws([&] { pair_cycles(transistor, extra, 10e-9, kPeriod, 100); }));
    const std::vector<PhaseSample> stopped(model.begin(), model.begin() + 250);
    CHECK(check::throws([&] { pair_cycles(transistor, stopped, 10e-9, kPeriod, 100); }));
    CHECK(check::throws([&] { pair_cycles(transistor, model, 10e-9 + 250 * kPeriod, kPeriod, 100); }));
    CHECK(check::throws([&] { agreement({}); }));
    CHECK(check::throws([&] { agreement({{0, 1e-12, 0}, {1, 2e-12, 0}}); }));

    // STATIC ERROR of the model over its last cycles
    CHECK_NEAR(final_mean(model, 100), 5e-12 + 3e-12, 0.05e-12);
    CHECK(check::throws([&] { final_mean(model, 301); }));

    // START STATE: the filter at the freeze, the first REF rise at or after it and its error
    const std::vector<double> time{0, 10e-9, 20e-9};
    const std::vector<double> vctrl{0.80, 0.90, 0.95};
    const std::vector<double> c1{0.70, 0.80, 0.90};
    const StartState state = start_state(time, vctrl, c1, cycles(5, settling), 11e-9);
    CHECK_NEAR(state.vctrl_v, 0.905, 1e-12);
    CHECK_NEAR(state.c1_v, 0.81, 1e-12);
    CHECK_NEAR(state.reference_rise_s, 11.6e-9, 1e-18);
    CHECK_NEAR(state.start_error_s, settling(1), 1e-18);
    CHECK(check::throws([&] { start_state(time, vctrl, c1, cycles(5, settling), 30e-9); }));
    CHECK(check::throws([&] { start_state(time, vctrl, c1, cycles(5, settling), 18e-9); }));

    // MODEL FILE as loop_model state writes it; other columns, rises out of order, a garbled
    // number or a missing file fail
    const auto read = model_errors(table_from("reference_s error_s\n1e-9 2e-12\n2.6e-9 -3e-12\n"));
    CHECK(read.size() == 2 && read[1].time == 2.6e-9 && read[1].error == -3e-12);
    CHECK(check::throws([&] { model_errors(table_from("reference_s phase_s\n1e-9 2e-12\n")); }));
    CHECK(check::throws([&] { model_errors(table_from("reference_s error_s extra\n1e-9 2e-12 0\n")); }));
    CHECK(check::throws([&] { model_errors(table_from("reference_s error_s\n2e-9 2e-12\n1e-9 2e-12\n")); }));
    CHECK(check::throws([&] { model_errors(table_from("reference_s error_s\n1e-9 2e-1x\n")); }));
    CHECK(check::throws([&] { model_errors(table_from("reference_s error_s\n1e-9\n")); }));
    CHECK(check::throws([&] { model_errors(table_from("reference_s error_s\n")); }));
    CHECK(check::throws([&] { read_table("tests/cases/no_such_model_errors.txt"); }));

    return check::summary("compare_figures");
}
