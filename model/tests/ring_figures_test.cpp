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

static std::string full_table(double scale) {
    std::ostringstream text;
    text << "band f_low_hz f_mid_hz f_high_hz\n";
    for (int b = 0; b < band_count; ++b) {
        const double mid = scale * (300e6 + 10e6 * b);
        text << b << " " << 0.95 * mid << " " << mid << " " << 1.05 * mid << "\n";
    }
    return text.str();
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

    // FILES: a whole table parses; a short, garbled, misnamed or failed one must not
    std::istringstream good(full_table(1));
    const Bands parsed = bands_from_table(parse_table(good, "good"), "good");
    CHECK(parsed.size() == 64);
    CHECK_NEAR(lowest_mhz(parsed), 285, 1e-6);
    CHECK_NEAR(highest_mhz(parsed), 1.05 * 930, 1e-6);

    std::string short_text = full_table(1);
    short_text.erase(short_text.rfind("63 "));
    std::istringstream short_table(short_text);
    CHECK(check::throws([&] { bands_from_table(parse_table(short_table, "short"), "short"); }));

    std::string garbled_text = full_table(1);
    garbled_text.replace(garbled_text.find("\n5 ") + 3, 4, "nan ");
    std::istringstream garbled(garbled_text);
    CHECK(check::throws([&] { bands_from_table(parse_table(garbled, "garbled"), "garbled"); }));

    std::string misnamed_text = full_table(1);
    misnamed_text.replace(0, 4, "code");
    std::istringstream misnamed(misnamed_text);
    CHECK(check::throws([&] { bands_from_table(parse_table(misnamed, "misnamed"), "misnamed"); }));

    std::string swapped_text = full_table(1);
    swapped_text.replace(swapped_text.find("\n5 "), 3, "\n6 ");
    std::istringstream swapped(swapped_text);
    CHECK(check::throws([&] { bands_from_table(parse_table(swapped, "swapped"), "swapped"); }));

    std::istringstream failed(full_table(1) + "");
    Table failed_table = parse_table(failed, "failed");
    failed_table.columns[2][10] = 0;
    CHECK(check::throws([&] { bands_from_table(failed_table, "failed"); }));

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
