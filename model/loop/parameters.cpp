#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace chequad {

static double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    const size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
    return y[i] + (y[i + 1] - y[i]) * (at - x[i]) / (x[i + 1] - x[i]);
}

double ChargeCurve::at(double phase) const { return interpolate(phase_s, charge_c, phase); }

double LoopParameters::pump_current_a(int code, double vctrl, bool up) const {
    if (code < 0 || code >= int(icp_a.size())) throw std::runtime_error("no ICP code " + std::to_string(code));
    const auto& curve = up ? compliance_up_a : compliance_dn_a;
    const double at_sweep = interpolate(compliance_vctrl_v, curve, detector_vctrl_v);
    return icp_a[code] * interpolate(compliance_vctrl_v, curve, vctrl) / at_sweep;
}

double LoopParameters::cycle_charge_c(int code, double phase, bool armed) const {
    if (code < 0 || code >= int(icp_a.size())) throw std::runtime_error("no ICP code " + std::to_string(code));
    const double charge_low = (armed ? low.armed : low.disarmed).at(phase);
    const double current_low = icp_a[low.code];
    if (low.code == high.code) return charge_low * icp_a[code] / current_low;
    const double charge_high = (armed ? high.armed : high.disarmed).at(phase);
    const double weight = (icp_a[code] - current_low) / (icp_a[high.code] - current_low);
    return charge_low + weight * (charge_high - charge_low);
}

// READER

namespace {

struct RawTable {
    std::vector<std::string> units;
    std::vector<std::vector<double>> columns;
};

class Reader {
public:
    std::map<std::string, std::pair<double, std::string>> values;  // name: value, unit
    std::map<std::string, RawTable> tables;
    std::set<std::string> used;

    void read(std::istream& in, const std::string& origin) {
        std::string line;
        size_t line_number = 0;
        while (std::getline(in, line)) {
            ++line_number;
            const std::string where = origin + ":" + std::to_string(line_number);
            line = line.substr(0, line.find('#'));
            std::istringstream fields(line);
            std::vector<std::string> words;
            for (std::string word; fields >> word;) words.push_back(word);
            if (words.empty()) continue;

            if (words[0] == "value") {
                if (words.size() != 5) throw std::runtime_error(where + ": value needs a name, number, unit and source");
                if (values.count(words[1]) || tables.count(words[1]))
                    throw std::runtime_error(where + ": " + words[1] + " given twice");
                values[words[1]] = {parse_number(words[2], where), words[3]};
            } else if (words[0] == "table") {
                if (words.size() < 5) throw std::runtime_error(where + ": table needs a name, source and columns");
                const std::string name = words[1];
                if (values.count(name) || tables.count(name)) throw std::runtime_error(where + ": " + name + " given twice");
                RawTable table;
                for (size_t i = 3; i < words.size(); ++i) {
                    const size_t colon = words[i].find(':');
                    if (colon == std::string::npos) throw std::runtime_error(where + ": column without unit: " + words[i]);
                    table.units.push_back(words[i].substr(colon + 1));
                }
                table.columns.resize(table.units.size());
                bool closed = false;
                while (std::getline(in, line)) {
                    ++line_number;
                    const std::string row_where = origin + ":" + std::to_string(line_number);
                    line = line.substr(0, line.find('#'));
                    std::istringstream row(line);
                    std::vector<std::string> cells;
                    for (std::string cell; row >> cell;) cells.push_back(cell);
                    if (cells.empty()) continue;
                    if (cells.size() == 1 && cells[0] == "end") {
                        closed = true;
                        break;
                    }
                    if (cells.size() != table.units.size())
                        throw std::runtime_error(row_where + ": row of " + name + " has " + std::to_string(cells.size()) +
                                                 " values for " + std::to_string(table.units.size()) + " columns");
                    for (size_t i = 0; i < cells.size(); ++i) table.columns[i].push_back(parse_number(cells[i], row_where));
                }
                if (!closed) throw std::runtime_error(origin + ": table " + name + " has no end");
                if (table.columns[0].empty()) throw std::runtime_error(origin + ": table " + name + " is empty");
                tables[name] = table;
            } else {
                throw std::runtime_error(where + ": unknown line: " + words[0]);
            }
        }
    }

    double value(const std::string& name, const std::string& unit) {
        const auto found = values.find(name);
        if (found == values.end()) throw std::runtime_error("parameter " + name + " is missing");
        if (found->second.second != unit)
            throw std::runtime_error("parameter " + name + " is in " + found->second.second + ", not " + unit);
        used.insert(name);
        return found->second.first;
    }

    const RawTable& table(const std::string& name, const std::vector<std::string>& units) {
        const auto found = tables.find(name);
        if (found == tables.end()) throw std::runtime_error("table " + name + " is missing");
        if (found->second.units != units) throw std::runtime_error("table " + name + " has other columns or units");
        used.insert(name);
        return found->second;
    }

    void all_used() const {
        for (const auto& entry : values)
            if (!used.count(entry.first)) throw std::runtime_error("unknown parameter " + entry.first);
        for (const auto& entry : tables)
            if (!used.count(entry.first)) throw std::runtime_error("unknown table " + entry.first);
    }
};

ChargeCurve charge_curve(const RawTable& table, const std::string& name) {
    ChargeCurve curve{table.columns[0], table.columns[1]};
    if (curve.phase_s.size() < 4) throw std::runtime_error(name + ": fewer than four phases");
    for (size_t i = 1; i < curve.phase_s.size(); ++i)
        if (!(curve.phase_s[i] > curve.phase_s[i - 1])) throw std::runtime_error(name + ": phases do not rise");
    return curve;
}

// The whole-period sweep's last point lies one step short of the period.
bool spans_period(const ChargeCurve& curve, double period) {
    const double span = curve.phase_s.back() - curve.phase_s.front();
    return span < period && span > 0.9 * period;
}

void require(bool ok, const std::string& message) {
    if (!ok) throw std::runtime_error(message);
}

int code(double value, const std::string& name) {
    require(value == std::floor(value) && value >= 0 && value < 8, name + " is not a code");
    return int(value);
}

bool same_curve(const ChargeCurve& a, const ChargeCurve& b) { return a.phase_s == b.phase_s && a.charge_c == b.charge_c; }

}  // namespace

LoopParameters parse_parameters(std::istream& in, const std::string& origin) {
    Reader reader;
    reader.read(in, origin);
    LoopParameters p;

    p.vdd_v = reader.value("vdd", "V");
    p.detector_frequency_hz = reader.value("detector_frequency", "Hz");
    p.detector_vctrl_v = reader.value("detector_vctrl", "V");
    for (auto [curves, end] : {std::pair{&p.low, "_low"}, std::pair{&p.high, "_high"}}) {
        curves->code = code(reader.value(std::string("detector_code") + end, "1"), std::string("detector_code") + end);
        for (auto [curve, name] : {std::pair{&curves->armed, "charge_armed"}, std::pair{&curves->disarmed, "charge_disarmed"}})
            *curve = charge_curve(reader.table(name + std::string(end), {"s", "C"}), name + std::string(end));
    }
    const auto& icp = reader.table("icp", {"1", "A"});
    for (size_t i = 0; i < icp.columns[0].size(); ++i)
        require(icp.columns[0][i] == double(i), "icp: codes are not 0, 1, 2, ... in order");
    require(icp.columns[0].size() == 8, "icp: not eight codes");
    p.icp_a = icp.columns[1];
    const auto& compliance = reader.table("compliance", {"V", "A", "A"});
    p.compliance_vctrl_v = compliance.columns[0];
    p.compliance_up_a = compliance.columns[1];
    p.compliance_dn_a = compliance.columns[2];
    for (size_t i = 1; i < p.compliance_vctrl_v.size(); ++i)
        require(p.compliance_vctrl_v[i] > p.compliance_vctrl_v[i - 1], "compliance: control voltages do not rise");
    p.hold_delay_s = reader.value("hold_delay", "s");

    p.filter_r_ohm = reader.value("filter_r", "ohm");
    p.filter_c1_f = reader.value("filter_c1", "F");
    p.filter_c2_f = reader.value("filter_c2", "F");
    p.preset_r_ohm = reader.value("preset_r", "ohm");
    p.search_r_ohm = reader.value("search_r", "ohm");
    p.vpreset_v = reader.value("vpreset", "V");
    p.leak_hold_a = reader.value("leak_hold", "A");
    p.leak_standby_a = reader.value("leak_standby", "A");

    const auto& ring = reader.table("ring", {"1", "V", "Hz"});
    Table ring_rows;
    ring_rows.names = {"band", "vctrl_v", "f_hz"};
    ring_rows.columns = ring.columns;
    p.ring = ring_table(ring_rows, origin + ": ring");
    p.ring_standby_charge_c = reader.value("ring_standby_charge", "C");

    p.trim_lsb_s = reader.value("trim_lsb", "s");
    p.qed_gain_v_per_s = reader.value("qed_gain", "V/s");
    p.qed_ripple_v = reader.value("qed_ripple", "V");
    p.qed_offset_v = reader.value("qed_offset", "V");
    reader.all_used();

    // RANGES
    require(p.vdd_v > 1 && p.vdd_v < 2.5, "vdd out of range");
    require(p.detector_frequency_hz > 0, "detector_frequency must be positive");
    for (const DetectorCurves* curves : {&p.low, &p.high})
        for (const ChargeCurve* curve : {&curves->armed, &curves->disarmed})
            require(spans_period(*curve, 1 / p.detector_frequency_hz),
                    "a charge curve of code " + std::to_string(curves->code) + " does not span one period of detector_frequency");
    for (double current : p.icp_a) require(current > 0, "icp: a code delivers no current");
    require(p.low.code <= p.high.code, "detector_code_low is above detector_code_high");
    if (p.low.code == p.high.code) {
        require(same_curve(p.low.armed, p.high.armed) && same_curve(p.low.disarmed, p.high.disarmed),
                "the two curves of one detector code differ");
    } else {
        require(p.icp_a[p.high.code] > p.icp_a[p.low.code], "detector_code_high delivers no more current than detector_code_low");
    }
    require(p.hold_delay_s > 0, "hold_delay must be positive");
    require(p.filter_r_ohm > 0 && p.filter_c1_f > 0 && p.filter_c2_f > 0, "filter values must be positive");
    require(p.preset_r_ohm > 0 && p.preset_r_ohm <= p.filter_r_ohm, "preset_r must be positive and at most R");
    require(p.search_r_ohm > 0, "search_r must be positive");
    require(p.vpreset_v > 0 && p.vpreset_v < p.vdd_v, "vpreset outside the supply");
    require(p.trim_lsb_s > 0, "trim_lsb must be positive");
    require(p.qed_gain_v_per_s > 0, "qed_gain must be positive");
    require(p.qed_ripple_v >= 0, "qed_ripple must not be negative");
    require(p.ring.bands() == 64, "ring: not 64 bands");
    require(p.compliance_vctrl_v.front() <= p.detector_vctrl_v && p.compliance_vctrl_v.back() >= p.detector_vctrl_v,
            "compliance does not hold detector_vctrl");
    return p;
}

LoopParameters read_parameters(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    LoopParameters p = parse_parameters(in, path);
    p.corner = path;
    return p;
}

// COMPARISON

namespace {

class Comparison {
public:
    ParameterDifference worst;

    void value(const std::string& name, double a, double b) {
        const double size = std::max(std::fabs(a), std::fabs(b));
        keep(size > 0 ? std::fabs(a - b) / size : 0, name);
    }

    void column(const std::string& name, const std::vector<double>& a, const std::vector<double>& b) {
        if (a.size() != b.size()) {
            keep(1, name + ": " + std::to_string(a.size()) + " against " + std::to_string(b.size()) + " entries");
            return;
        }
        double size = 0;
        for (size_t i = 0; i < a.size(); ++i) size = std::max({size, std::fabs(a[i]), std::fabs(b[i])});
        if (size == 0) return;
        for (size_t i = 0; i < a.size(); ++i) keep(std::fabs(a[i] - b[i]) / size, name + " entry " + std::to_string(i));
    }

    // Another code is a wholly other curve.
    void curves(const std::string& end, const DetectorCurves& a, const DetectorCurves& b) {
        if (a.code != b.code) {
            keep(1, "detector_code" + end + ": " + std::to_string(a.code) + " against " + std::to_string(b.code));
            return;
        }
        column("charge_armed" + end + " phase", a.armed.phase_s, b.armed.phase_s);
        column("charge_armed" + end + " charge", a.armed.charge_c, b.armed.charge_c);
        column("charge_disarmed" + end + " phase", a.disarmed.phase_s, b.disarmed.phase_s);
        column("charge_disarmed" + end + " charge", a.disarmed.charge_c, b.disarmed.charge_c);
    }

private:
    void keep(double relative, const std::string& name) {
        if (std::isnan(relative)) throw std::runtime_error(name + ": no difference");
        if (relative > worst.relative) worst = {relative, name};
    }
};

std::vector<double> flattened(const std::vector<std::vector<double>>& rows) {
    std::vector<double> all;
    for (const auto& row : rows) all.insert(all.end(), row.begin(), row.end());
    return all;
}

}  // namespace

ParameterDifference largest_difference(const LoopParameters& a, const LoopParameters& b) {
    Comparison c;
    c.value("vdd", a.vdd_v, b.vdd_v);
    c.value("detector_frequency", a.detector_frequency_hz, b.detector_frequency_hz);
    c.value("detector_vctrl", a.detector_vctrl_v, b.detector_vctrl_v);
    c.curves("_low", a.low, b.low);
    c.curves("_high", a.high, b.high);
    c.column("icp", a.icp_a, b.icp_a);
    c.column("compliance vctrl", a.compliance_vctrl_v, b.compliance_vctrl_v);
    c.column("compliance up", a.compliance_up_a, b.compliance_up_a);
    c.column("compliance dn", a.compliance_dn_a, b.compliance_dn_a);
    c.value("hold_delay", a.hold_delay_s, b.hold_delay_s);

    c.value("filter_r", a.filter_r_ohm, b.filter_r_ohm);
    c.value("filter_c1", a.filter_c1_f, b.filter_c1_f);
    c.value("filter_c2", a.filter_c2_f, b.filter_c2_f);
    c.value("preset_r", a.preset_r_ohm, b.preset_r_ohm);
    c.value("search_r", a.search_r_ohm, b.search_r_ohm);
    c.value("vpreset", a.vpreset_v, b.vpreset_v);
    c.value("leak_hold", a.leak_hold_a, b.leak_hold_a);
    c.value("leak_standby", a.leak_standby_a, b.leak_standby_a);

    c.column("ring vctrl", a.ring.vctrl_v, b.ring.vctrl_v);
    c.column("ring f", flattened(a.ring.f_hz), flattened(b.ring.f_hz));
    c.value("ring_standby_charge", a.ring_standby_charge_c, b.ring_standby_charge_c);

    c.value("trim_lsb", a.trim_lsb_s, b.trim_lsb_s);
    c.value("qed_gain", a.qed_gain_v_per_s, b.qed_gain_v_per_s);
    c.value("qed_ripple", a.qed_ripple_v, b.qed_ripple_v);
    c.value("qed_offset", a.qed_offset_v, b.qed_offset_v);
    return c.worst;
}

}  // namespace chequad
