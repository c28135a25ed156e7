#include <sstream>

#include "../measure/ring_figures.hpp"
#include "check.hpp"

using namespace chequad;

static Bands mhz(const std::vector<double>& low, const std::vector<double>& mid, const std::vector<double>& high) {
    Bands bands;
    for (double f : low) bands.low.push_back(f * 1e6);
    for (double f : mid) bands.mid.push_back(f * 1e6);
    for (double f : high) bands.high.push_back(f * 1e6);
    return bands;
}

// Every band rises 12.5% of its mid frequency per volt, so 0.45 V gives 0.95 and 1.25 V 1.05 of it.
static std::string full_table(double scale, double from = 0.25, double to = 1.45, int bands = band_count) {
    std::ostringstream text;
    text << "band vctrl_v f_hz\n";
    for (int b = 0; b < bands; ++b) {
        const double mid = scale * (300e6 + 10e6 * b);
        for (double v = from; v < to + 0.05; v += 0.1) text << b << " " << v << " " << mid * (1 + 0.125 * (v - 0.85)) << "\n";
    }
    return text.str();
}

static RingTable ring_of(const std::string& text) {
    std::istringstream in(text);
    return ring_table(parse_table(in, "case"), "case");
}

int main() {
    // RANGE: lowest at the low end of control, highest at the high end
    const Bands three = mhz({450, 520, 600}, {480, 550, 640}, {500, 580, 680});
    CHECK_NEAR(lowest_mhz(three), 450, 1e-9);
    CHECK_NEAR(highest_mhz(three), 680, 1e-9);

    // OVERLAP: 20 MHz shared by spans of 50 and 70 is 40% of the smaller
    const Bands pair = mhz({500, 530}, {525, 565}, {550, 600});
    CHECK_NEAR(overlap_min_pct(pair), 40, 1e-9);

    // Worst pair picked whichever comes first: 40% and 10%, in both orders
    const Bands wide_then_narrow = mhz({500, 530, 595}, {525, 565, 630}, {550, 600, 660});
    const Bands narrow_then_wide = mhz({500, 545, 575}, {525, 575, 615}, {550, 605, 650});
    CHECK_NEAR(overlap_min_pct(wide_then_narrow), 100.0 * 5 / 65, 1e-9);
    CHECK_NEAR(overlap_min_pct(narrow_then_wide), 10, 1e-9);

    // A gap between bands is a negative overlap
    const Bands gap = mhz({500, 560}, {525, 585}, {550, 610});
    CHECK_NEAR(overlap_min_pct(gap), -20, 1e-9);

    // Pairs wholly outside 500 to 800 MHz do not count, pairs with one band inside do
    const Bands outside = mhz({300, 400, 500, 530}, {320, 410, 525, 565}, {340, 420, 550, 600});
    CHECK_NEAR(overlap_min_pct(outside), -400, 1e-9);
    const Bands far = mhz({300, 330, 350, 480}, {310, 345, 430, 520}, {320, 360, 510, 560});
    CHECK_NEAR(overlap_min_pct(far), 100.0 / 3, 1e-9);
    const Bands above = mhz({480, 790, 830, 860}, {520, 830, 850, 870}, {810, 850, 845, 880});
    CHECK_NEAR(overlap_min_pct(above), 20.0 / 60 * 100, 1e-9);
    const Bands none = mhz({300, 320}, {310, 330}, {320, 340});
    CHECK(check::throws([&] { overlap_min_pct(none); }));

    // A band that tunes downwards has no span to share
    const Bands downward = mhz({550, 530}, {525, 565}, {500, 600});
    CHECK(check::throws([&] { overlap_min_pct(downward); }));

    // ORDER: an equal or falling mid frequency is a reversal
    const Bands order = mhz({1, 1, 1, 1, 1}, {500, 510, 510, 530, 520}, {2, 2, 2, 2, 2});
    CHECK(band_reversals(order) == 2);
    CHECK(band_reversals(three) == 0);

    // SPAN: 50 MHz over a 500 MHz mid is 10%; the smaller of 10% and 5% in both orders
    const Bands spans = mhz({475, 585}, {500, 600}, {525, 615});
    const Bands spans_reversed = mhz({585, 475}, {600, 500}, {615, 525});
    CHECK_NEAR(span_min_pct(spans), 5, 1e-9);
    CHECK_NEAR(span_min_pct(spans_reversed), 5, 1e-9);
    CHECK_NEAR(span_min_pct(mhz({475}, {500}, {525})), 10, 1e-9);

    // STEP: rises of 4% then 2%, and 2% then 4%
    const Bands steps = mhz({490, 510, 520}, {500, 520, 530.4}, {510, 530, 540});
    const Bands steps_reversed = mhz({490, 500, 520}, {500, 510, 530.4}, {510, 520, 540});
    CHECK_NEAR(top_step_max_pct(steps), 4, 1e-9);
    CHECK_NEAR(top_step_max_pct(steps_reversed), 4, 1e-9);

    // GAIN: 56 MHz over 0.8 V is 70 MHz/V, the band nearest 625 MHz is picked
    const Bands gains = mhz({560, 597, 640}, {590, 625, 670}, {616, 653, 720});
    CHECK_NEAR(kvco_mhz_per_v(gains, 0), 70, 1e-9);
    CHECK_NEAR(kvco_min_mhz_per_v(gains), 70, 1e-9);
    CHECK_NEAR(kvco_max_mhz_per_v(gains), 100, 1e-9);
    CHECK(band_for_typical(gains) == 1);
    const Bands gains_reversed = mhz({640, 597, 560}, {670, 625, 590}, {720, 653, 616});
    CHECK_NEAR(kvco_min_mhz_per_v(gains_reversed), 70, 1e-9);
    CHECK_NEAR(kvco_max_mhz_per_v(gains_reversed), 100, 1e-9);
    CHECK(band_for_typical(mhz({600, 610}, {618, 630}, {640, 650})) == 1);
    CHECK(band_for_typical(mhz({610, 600}, {630, 618}, {650, 640})) == 0);

    // WIRE RATIO: loaded over bare, never inverted
    CHECK_NEAR(wire_ratio({40, 500e6, 625e6}), 0.8, 1e-12);
    CHECK(check::throws([] { wire_ratio({40, 0, 625e6}); }));

    // FILES: a whole table gives the band plan at 0.45, 0.85 and 1.25 V
    const RingTable whole = ring_of(full_table(1));
    const Bands parsed = bands_at_control(whole);
    CHECK(parsed.size() == 64);
    CHECK_NEAR(lowest_mhz(parsed), 285, 1e-6);
    CHECK_NEAR(highest_mhz(parsed), 1.05 * 930, 1e-6);
    CHECK_NEAR(parsed.mid[10] / 1e6, 400, 1e-6);
    CHECK_NEAR(kvco_mhz_per_v(parsed, 10), 0.125 * 400, 1e-6);

    // Too few bands, or a table that stops at the control range's ends, must fail
    CHECK(check::throws([] { bands_at_control(ring_of(full_table(1, 0.25, 1.45, 63))); }));
    CHECK(check::throws([] { bands_at_control(ring_of(full_table(1, 0.45, 1.25))); }));
    CHECK(check::throws([] { bands_at_control(ring_of(full_table(1, 0.25, 1.25))); }));

    std::string garbled_text = full_table(1);
    garbled_text.replace(garbled_text.find("\n5 0.35 ") + 9, 4, "nan ");
    CHECK(check::throws([&] { ring_of(garbled_text); }));

    // PRESET MARGIN: band 63 and band 0 at VPRESET, not at the control range's ends
    CHECK_NEAR(top_at_preset_mhz(whole, 0.85), 930, 1e-6);
    CHECK_NEAR(bottom_at_preset_mhz(whole, 0.85), 300, 1e-6);
    CHECK_NEAR(top_at_preset_mhz(whole, 1.05), 930 * 1.025, 1e-6);
    CHECK_NEAR(bottom_at_preset_mhz(whole, 0.65), 300 * 0.975, 1e-6);
    CHECK(check::throws([&] { top_at_preset_mhz(whole, 1.5); }));

    std::istringstream preset("vpreset_v\n0.8507\n");
    CHECK_NEAR(preset_from_table(parse_table(preset, "preset"), "preset"), 0.8507, 1e-12);
    std::istringstream preset_misnamed("vctrl_v\n0.8507\n");
    CHECK(check::throws([&] { preset_from_table(parse_table(preset_misnamed, "preset"), "preset"); }));
    std::istringstream preset_two_rows("vpreset_v\n0.85\n0.86\n");
    CHECK(check::throws([&] { preset_from_table(parse_table(preset_two_rows, "preset"), "preset"); }));
    std::istringstream preset_zero("vpreset_v\n0\n");
    CHECK(check::throws([&] { preset_from_table(parse_table(preset_zero, "preset"), "preset"); }));

    // STANDBY CHARGE: one named value, signed
    std::istringstream charge("charge_fc\n-3.5\n");
    CHECK_NEAR(single_value(parse_table(charge, "charge"), "charge_fc", "charge"), -3.5, 1e-12);
    std::istringstream charge_garbled("charge_fc\nfailed\n");
    CHECK(check::throws([&] { parse_table(charge_garbled, "charge"); }));
    CHECK(check::throws([] { read_table("/nonexistent/ring_standby.txt"); }));

    std::istringstream wire("band f_loaded_hz f_bare_hz\n40 6.2e8 7.8e8\n");
    const WireRun run = wire_from_table(parse_table(wire, "wire"), "wire");
    CHECK(run.band == 40);
    CHECK_NEAR(wire_ratio(run), 6.2 / 7.8, 1e-12);
    std::istringstream wire_two_rows("band f_loaded_hz f_bare_hz\n40 6.2e8 7.8e8\n41 6.3e8 7.9e8\n");
    CHECK(check::throws([&] { wire_from_table(parse_table(wire_two_rows, "wire"), "wire"); }));
    std::istringstream wire_bad_band("band f_loaded_hz f_bare_hz\n64 6.2e8 7.8e8\n");
    CHECK(check::throws([&] { wire_from_table(parse_table(wire_bad_band, "wire"), "wire"); }));
    CHECK(check::throws([] { read_table("/nonexistent/ring_table.txt"); }));

    return check::summary("ring_figures");
}
