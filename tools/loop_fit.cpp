#include "loop_fit.hpp"

#include <algorithm>
#include <array>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <istream>
#include <ostream>
#include <sstream>

#include "pump_charge.hpp"
#include "waveform.hpp"

namespace strobe {

namespace {

constexpr int bands = 8, codes = 8, pump_codes = 16;
constexpr double period = 2.5e-9;     // reference
constexpr double settle_band = 5e-3;  // precharge is timed to within this of the held level

const std::map<std::string, std::size_t> record_sizes = {
    {"corner", 4}, {"sweep", 5}, {"dropout", 1}, {"ceiling", 3}, {"held", 1}, {"precharge", 2}, {"leakage", 1},
    {"values", 3}, {"rail", 1}, {"free", 3},  {"edges", 4},   {"below", 4},   {"pump", 3},  {"reset", 2},     {"pole", 1},
    {"charge", 4}, {"blind", 2}};

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

double parse(const std::string& token, const std::string& where) {
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw MeasureError(where + "'" + token + "' is not a number");
    return value;
}

class Table {
public:
    explicit Table(const LoopRecords& records) : records_(records) {}

    std::vector<std::vector<double>> all(const std::string& kind) const {
        std::vector<std::vector<double>> found;
        const auto range = records_.records.equal_range(kind);
        for (auto it = range.first; it != range.second; ++it) found.push_back(it->second.second);
        return found;
    }

    std::vector<double> one(const std::string& kind) const {
        const auto found = all(kind);
        if (found.size() != 1)
            throw MeasureError(records_.source + ": expected one '" + kind + "' record, found " + std::to_string(found.size()));
        return found.front();
    }

    [[noreturn]] void fail(const std::string& why) const { throw MeasureError(records_.source + ": " + why); }

private:
    const LoopRecords& records_;
};

int index_of(double value, int count, const Table& table, const std::string& what) {
    if (value != std::floor(value) || value < 0 || value >= count)
        table.fail(what + " " + std::to_string(value) + " is not 0 to " + std::to_string(count - 1));
    return static_cast<int>(value);
}

std::string join(const std::vector<double>& values, const char* format) {
    std::string line;
    char text[64];
    for (double value : values) {
        std::snprintf(text, sizeof text, format, value);
        line += (line.empty() ? "" : " ") + std::string(text);
    }
    return line;
}

std::string formatted(double value, const char* format) { return join({value}, format); }

} // namespace

LoopRecords read_loop_records(std::istream& in, const std::string& source) {
    LoopRecords table;
    table.source = source;
    std::stringstream whole;
    whole << in.rdbuf();
    const std::string content = whole.str();
    if (content.empty()) throw MeasureError(source + ": the table is empty");
    if (content.back() != '\n') throw MeasureError(source + ": the last line has no newline, so the table is taken as cut short");

    std::istringstream lines(content);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number) + ": ";
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;
        std::istringstream words(line);
        std::string kind;
        words >> kind;
        std::vector<std::string> tokens;
        for (std::string token; words >> token;) tokens.push_back(token);
        const auto size = record_sizes.find(kind);
        if (size == record_sizes.end()) throw MeasureError(where + "unknown record '" + kind + "'");
        if (tokens.size() != size->second)
            throw MeasureError(where + kind + " takes " + std::to_string(size->second) + " fields, found " + std::to_string(tokens.size()));
        std::vector<double> fields;
        for (std::size_t index = 0; index < tokens.size(); ++index) {
            if (kind == "corner" && index == 0) {
                table.corner = tokens[0];
                continue;
            }
            fields.push_back(parse(tokens[index], where));
        }
        table.records.emplace(kind, std::make_pair(number, fields));
    }
    return table;
}

LoopFitFigures write_loop_fit(const LoopRecords& records, std::ostream& out, bool provisional) {
    const Table table(records);
    LoopFitFigures figures;

    // CORNER
    const auto corner = table.one("corner");
    const double vdd = corner[2];

    // REGULATOR LINE
    // Least squares of VREG on VCTRL over every band and point
    std::array<std::vector<std::vector<double>>, bands> sweep;
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (const auto& point : table.all("sweep")) {
        sweep[index_of(point[0], bands, table, "sweep band")].push_back(point);
        sx += point[1];
        sy += point[2];
        sxx += point[1] * point[1];
        sxy += point[1] * point[2];
    }
    const std::size_t points = sweep[0].size();
    for (auto& band : sweep) {
        if (band.size() != 5) table.fail("every band needs five sweep points");
        std::sort(band.begin(), band.end(), [](const auto& a, const auto& b) { return a[1] < b[1]; });
        for (std::size_t k = 0; k < points; ++k)
            if (std::abs(band[k][1] - sweep[0][k][1]) > 1e-3) table.fail("the bands were swept at different VCTRL points");
    }
    const double count = bands * static_cast<double>(points);
    figures.gain = (count * sxy - sx * sy) / (count * sxx - sx * sx);
    figures.offset = (sy - figures.gain * sx) / count;
    if (!(figures.gain > 0)) table.fail("VREG does not rise with VCTRL");

    // ILFD FREE-RUNNING
    std::array<std::array<double, codes>, bands> free{};
    for (const auto& entry : table.all("free")) {
        const int band = index_of(entry[0], bands, table, "free band"), code = index_of(entry[1], codes, table, "free code");
        if (free[band][code] != 0) table.fail("free band " + std::to_string(band) + " code " + std::to_string(code) + " given twice");
        if (!(entry[2] > 0)) table.fail("a free-running frequency must be positive");
        free[band][code] = entry[2];
    }
    for (const auto& band : free)
        for (double value : band)
            if (value == 0) table.fail("the free-running table needs every band and code");

    // LOCK EDGES
    // Measured bands give the edges as input over twice the free-running output. A band between
    // two measured ones takes the straight line between them, and one beyond takes the nearest.
    std::array<double, bands> low{}, high{};
    std::vector<int> measured;
    for (const auto& entry : table.all("edges")) {
        const int band = index_of(entry[0], bands, table, "edges band"), code = index_of(entry[1], codes, table, "edges code");
        if (std::find(measured.begin(), measured.end(), band) != measured.end()) table.fail("edges of band " + std::to_string(band) + " given twice");
        if (!(entry[2] > 0 && entry[3] > entry[2])) table.fail("the lock edges of band " + std::to_string(band) + " are not a range");
        low[band] = entry[2] / (2 * free[band][code]);
        high[band] = entry[3] / (2 * free[band][code]);
        measured.push_back(band);
    }
    if (measured.empty()) table.fail("no edges record");
    std::sort(measured.begin(), measured.end());
    for (int band = 0; band < bands; ++band) {
        if (std::binary_search(measured.begin(), measured.end(), band)) continue;
        const auto above = std::upper_bound(measured.begin(), measured.end(), band);
        const int upper = above == measured.end() ? measured.back() : *above;
        const int lower = above == measured.begin() ? measured.front() : *(above - 1);
        const double share = upper == lower ? 0 : static_cast<double>(band - lower) / (upper - lower);
        low[band] = low[lower] + share * (low[upper] - low[lower]);
        high[band] = high[lower] + share * (high[upper] - high[lower]);
    }
    const auto below = table.one("below");
    const int below_band = index_of(below[0], bands, table, "below band"), below_code = index_of(below[1], codes, table, "below code");
    const double half = below[2] / 2;
    if (!(below[2] < 2 * low[below_band] * free[below_band][below_code])) table.fail("the below record lies inside the lock range");
    const double pull = (below[3] - half) / (free[below_band][below_code] - half);

    // PUMP
    std::array<double, pump_codes> up{}, down{};
    std::array<bool, pump_codes> seen{};
    seen[0] = true; // code 0 turns every unit off
    for (const auto& entry : table.all("pump")) {
        const int code = index_of(entry[0], pump_codes, table, "pump code");
        if (code == 0 || seen[code]) table.fail("pump code " + std::to_string(code) + " given twice or for code 0");
        seen[code] = true;
        up[code] = entry[1];
        down[code] = -entry[2];
        if (!(up[code] > 0 && down[code] > 0)) table.fail("pump code " + std::to_string(code) + " does not pump both ways");
    }
    if (std::find(seen.begin(), seen.end(), false) != seen.end()) table.fail("the pump needs codes 1 to 15");
    const auto duty = table.one("reset");
    const double reset = 0.5 * (duty[0] + duty[1]) * period;
    const auto blind = table.one("blind");
    for (double gap : blind)
        if (!(gap >= reset)) table.fail("a blind time under the reset pulse");

    // FILTER
    const double held = table.one("held")[0];
    const auto precharge = table.one("precharge");
    if (!(precharge[1] > precharge[0]) || !(held > settle_band)) table.fail("the precharge record has no rise");
    const double tau = (precharge[1] - precharge[0]) / std::log(held / settle_band);
    const double leak = -table.one("leakage")[0]; // drawn from VCTRL
    const auto values = table.one("values");

    // POLE AND CHARGE LAW
    figures.pole = 1e12;
    std::ostringstream pump_keys, pump_figures;
    if (!provisional) {
        figures.pole = table.one("pole")[0];
        if (!(figures.pole > 0)) table.fail("the regulator pole must be positive");
        std::vector<ChargeRun> runs;
        for (const auto& entry : table.all("charge")) {
            ChargeRun run;
            run.channel = index_of(entry[0], 4, table, "charge channel");
            run.code = index_of(entry[1], pump_codes, table, "charge code");
            run.point = {entry[2], entry[3] * period};
            runs.push_back(run);
        }
        try {
            const ChargeKeys keys = write_charge_keys(runs, leak, period, 3, pump_keys, pump_figures);
            figures.static_error = keys.static_error;
        } catch (const MeasureError& error) {
            table.fail(error.what());
        }
        figures.pump = pump_figures.str();
    } else {
        // Code 8's steady currents with no extra charge, which the lock points never read
        const int code = 8;
        auto repeated = [](double value, const char* format) { return join(std::vector<double>(4, value), format); };
        pump_keys << "pump_gain_code = " << repeated(code, "%.0f") << "\n";
        pump_keys << "pump_gain_zero_fc = " << repeated((up[code] - down[code]) * reset * 1e15, "%.5f") << "\n";
        pump_keys << "pump_gain_up_ua = " << repeated(up[code] * 1e6, "%.4f") << "\n";
        pump_keys << "pump_gain_down_ua = " << repeated(down[code] * 1e6, "%.4f") << "\n";
        pump_keys << "pump_wide_up_ua = " << repeated(up[code] * 1e6, "%.4f") << "\n";
        pump_keys << "pump_wide_down_ua = " << repeated(down[code] * 1e6, "%.4f") << "\n";
        pump_keys << "pump_knee_up_ps = " << repeated(10, "%.3f") << "\n";
        pump_keys << "pump_knee_down_ps = " << repeated(10, "%.3f") << "\n";
        pump_keys << "pump_offset_ps = 0.0000\n";
    }

    // FIT FILE
    auto row = [&](const std::string& key, const std::string& value) { out << key << " = " << value << "\n"; };
    out << "# Loop model at " << records.corner << ", fitted to the block runs of the model bench.\n";
    if (provisional) out << "# Provisional: the pole, the offset and the pump stand in until they are measured at the lock points.\n";

    out << "\n# CORNER\n";
    row("corner", records.corner);
    row("rscale", formatted(corner[0], "%.6g"));
    row("cscale", formatted(corner[1], "%.6g"));
    row("vdd_v", formatted(vdd, "%.6g"));

    out << "\n# RING\n# Frequencies at five VCTRL points, placed at the VREG that the fitted regulator gives for them\n";
    std::vector<double> grid;
    for (const auto& point : sweep[0]) grid.push_back(figures.gain * point[1] + figures.offset);
    row("ring_vreg_v", join(grid, "%.5f"));
    for (int band = 0; band < bands; ++band) {
        std::vector<double> ring;
        for (const auto& point : sweep[band]) ring.push_back(point[3] / 1e9);
        row("ring_band" + std::to_string(band) + "_ghz", join(ring, "%.5f"));
    }

    out << "\n# REGULATOR\n";
    const auto ceiling = table.one("ceiling");
    row("reg_gain_v_per_v", formatted(figures.gain, "%.5f"));
    row("reg_offset_mv", formatted(1e3 * figures.offset, "%.3f"));
    row("reg_bandwidth_mhz", formatted(figures.pole / 1e6, "%.1f"));
    row("reg_ceiling_v", join(ceiling, "%.4f"));
    row("reg_dropout_mv", formatted(1e3 * (vdd - table.one("dropout")[0]), "%.2f"));

    out << "\n# ILFD\n# Edges measured in band";
    for (int band : measured) out << " " << band;
    out << ", the others on the line between\n";
    row("ilfd_vreg_v", formatted(table.one("rail")[0], "%.5f"));
    for (int band = 0; band < bands; ++band) {
        const std::string prefix = "ilfd_band" + std::to_string(band);
        std::vector<double> table_ghz, track;
        for (double value : free[band]) table_ghz.push_back(value / 1e9);
        for (const auto& point : sweep[band]) track.push_back(point[4] / 1e9);
        row(prefix + "_free_ghz", join(table_ghz, "%.5f"));
        row(prefix + "_track_ghz", join(track, "%.5f"));
        row(prefix + "_lock_low_frac", join(std::vector<double>(codes, low[band]), "%.4f"));
        row(prefix + "_lock_high_frac", join(std::vector<double>(codes, high[band]), "%.4f"));
    }
    row("ilfd_below_pull_frac", formatted(pull, "%.4f"));

    out << "\n# DETECTOR AND PUMP\n";
    if (!provisional) out << "# Static error of the transistors at 6.4 GHz " << formatted(figures.static_error * 1e12, "%.3f") << " ps\n";
    row("pfd_reset_ps", formatted(reset * 1e12, "%.3f"));
    out << "# Blind time of ref and div after the edge that starts a reset\n";
    row("pfd_blind_ps", join(std::vector<double>{blind[0] * 1e12, blind[1] * 1e12}, "%.1f"));
    out << "# Steady currents at VMID\n";
    std::vector<double> up_ua, down_ua;
    for (int code = 0; code < pump_codes; ++code) {
        up_ua.push_back(up[code] * 1e6);
        down_ua.push_back(down[code] * 1e6);
    }
    row("pump_up_ua", join(up_ua, "%.4f"));
    row("pump_down_ua", join(down_ua, "%.4f"));
    if (!provisional) out << "# Charge law of each channel at its lock and pump code, from the detector and pump's charge runs\n";
    out << pump_keys.str();

    out << "\n# FILTER\n";
    row("filter_r_ohm", formatted(values[0], "%.6g"));
    row("filter_c1_pf", formatted(values[1] * 1e12, "%.6g"));
    row("filter_c2_pf", formatted(values[2] * 1e12, "%.6g"));
    row("filter_leak_na", formatted(leak * 1e9, "%.4f"));
    row("filter_vmid_v", formatted(held, "%.5f"));
    row("filter_precharge_tau_ns", formatted(tau * 1e9, "%.3f"));
    return figures;
}

} // namespace strobe
