// Waveform tables written by ngspice's wrdata, and the edge arithmetic the benches share.
#pragma once

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace chequad {

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == name) return columns[i];
        throw std::runtime_error("no column '" + name + "'");
    }
    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

// The whole token as a finite number, or an error that names where it stood.
inline double parse_number(const std::string& token, const std::string& where) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(token, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != token.size() || !std::isfinite(value)) throw std::runtime_error(where + ": not a number: " + token);
    return value;
}

// Parses whitespace-separated numbers under one header line of names. ngspice's wrdata with
// wr_singlescale and wr_vecnames writes exactly this. Anything else is an error, never a zero.
inline Table parse_table(std::istream& in, const std::string& origin) {
    Table table;
    std::string line;
    size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream fields(line);
        if (table.names.empty()) {
            std::string name;
            while (fields >> name) table.names.push_back(name);
            if (table.names.empty()) continue;
            table.columns.resize(table.names.size());
            continue;
        }
        std::vector<double> row;
        std::string token;
        while (fields >> token) row.push_back(parse_number(token, origin + ":" + std::to_string(line_number)));
        if (row.empty()) continue;
        if (row.size() != table.names.size())
            throw std::runtime_error(origin + ":" + std::to_string(line_number) + ": " + std::to_string(row.size()) +
                                     " values under " + std::to_string(table.names.size()) + " names");
        for (size_t i = 0; i < row.size(); ++i) table.columns[i].push_back(row[i]);
    }
    if (table.names.empty() || table.rows() == 0) throw std::runtime_error(origin + ": no data");
    return table;
}

inline Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    return parse_table(in, path);
}

// Times where v crosses level, linearly interpolated; rising or falling only.
inline std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v, double level,
                                     bool rising) {
    if (time.size() != v.size()) throw std::runtime_error("time and value differ in length");
    std::vector<double> result;
    for (size_t i = 1; i < v.size(); ++i) {
        const double a = v[i - 1] - level;
        const double b = v[i] - level;
        const bool crossed = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (!crossed) continue;
        const double t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
        result.push_back(t);
    }
    return result;
}

// Trapezoidal integral of v over [from, to].
inline double integral(const std::vector<double>& time, const std::vector<double>& v, double from, double to) {
    if (time.size() != v.size()) throw std::runtime_error("time and value differ in length");
    double sum = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        const double t0 = std::max(time[i - 1], from);
        const double t1 = std::min(time[i], to);
        if (t1 <= t0) continue;
        const double slope = (v[i] - v[i - 1]) / (time[i] - time[i - 1]);
        const double v0 = v[i - 1] + slope * (t0 - time[i - 1]);
        const double v1 = v[i - 1] + slope * (t1 - time[i - 1]);
        sum += 0.5 * (v0 + v1) * (t1 - t0);
    }
    return sum;
}

}  // namespace chequad
