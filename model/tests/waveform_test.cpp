#include <sstream>

#include "../measure/waveform.hpp"
#include "check.hpp"

using namespace chequad;

int main() {
    // TABLE PARSING
    std::istringstream good("time v(a)\n0 0\n1e-9 1.8\n2e-9 0\n");
    const Table table = parse_table(good, "good");
    CHECK(table.rows() == 3);
    CHECK_NEAR(table.column("v(a)")[1], 1.8, 1e-12);
    CHECK(check::throws([&] { table.column("v(b)"); }));

    std::istringstream garbled("time v(a)\n0 0\n1e-9 abc\n");
    CHECK(check::throws([&] { parse_table(garbled, "garbled"); }));
    std::istringstream short_row("time v(a)\n0 0\n1e-9\n");
    CHECK(check::throws([&] { parse_table(short_row, "short"); }));
    std::istringstream empty("");
    CHECK(check::throws([&] { parse_table(empty, "empty"); }));
    CHECK(check::throws([] { read_table("/nonexistent/wave.txt"); }));

    // CROSSINGS, both edges of a known triangle
    const std::vector<double> time{0, 1, 2, 3, 4};
    const std::vector<double> v{0, 1, 0, 1, 0};
    const auto rising = crossings(time, v, 0.25, true);
    const auto falling = crossings(time, v, 0.25, false);
    CHECK(rising.size() == 2 && falling.size() == 2);
    CHECK_NEAR(rising[0], 0.25, 1e-12);
    CHECK_NEAR(falling[0], 1.75, 1e-12);
    CHECK_NEAR(rising[1], 2.25, 1e-12);

    // INTEGRAL of the triangle, whole and partial
    CHECK_NEAR(integral(time, v, 0, 4), 2.0, 1e-12);
    CHECK_NEAR(integral(time, v, 0.5, 1.0), 0.375, 1e-12);

    return check::summary("waveform");
}
