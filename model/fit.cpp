#include "fit.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace strobe::model {

namespace {

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool valid_key(const std::string& key) {
    if (key.empty() || !std::islower(static_cast<unsigned char>(key.front()))) return false;
    return std::all_of(key.begin(), key.end(), [](char c) {
        return std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_';
    });
}

std::string band_key(const char* prefix, int band, const char* suffix) {
    return std::string(prefix) + std::to_string(band) + suffix;
}

} // namespace

// FIT FILE

FitFile FitFile::read(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw FitError(path + ": cannot open the fit file");
    return parse(in, path);
}

FitFile FitFile::parse(std::istream& in, const std::string& source) {
    FitFile file;
    file.source_ = source;
    std::stringstream whole;
    whole << in.rdbuf();
    const std::string content = whole.str();
    if (content.empty()) throw FitError(source + ": the fit file is empty");

    // A file cut short mid-line could still parse, with one value cut in half.
    if (content.back() != '\n') throw FitError(source + ": the last line has no newline, so the file is taken as truncated");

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

        const auto equals = line.find('=');
        if (equals == std::string::npos) throw FitError(where + "not a key = value line: " + line);
        const std::string key = trim(line.substr(0, equals));
        if (!valid_key(key)) throw FitError(where + "bad key '" + key + "'");
        if (file.entries_.count(key)) throw FitError(where + key + ": given twice");

        std::istringstream values(line.substr(equals + 1));
        std::vector<std::string> tokens;
        for (std::string token; values >> token;) tokens.push_back(token);
        if (tokens.empty()) throw FitError(where + key + ": no value");
        file.entries_[key] = tokens;
        file.lines_[key] = number;
    }
    return file;
}

const std::vector<std::string>& FitFile::tokens(const std::string& key) const {
    const auto found = entries_.find(key);
    if (found == entries_.end()) throw FitError(source_ + ": missing key " + key);
    read_.insert(key);
    return found->second;
}

std::string FitFile::text(const std::string& key) const {
    const auto& values = tokens(key);
    if (values.size() != 1) throw FitError(source_ + ": " + key + ": expected one word, found " + std::to_string(values.size()));
    return values.front();
}

std::vector<double> FitFile::numbers(const std::string& key, std::size_t count) const {
    const auto& values = tokens(key);
    const std::string where = source_ + ":" + std::to_string(lines_.at(key)) + ": " + key + ": ";
    if (values.size() != count)
        throw FitError(where + "expected " + std::to_string(count) + " values, found " + std::to_string(values.size()));
    std::vector<double> result;
    for (const auto& token : values) {
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(token.c_str(), &end);
        if (end == token.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw FitError(where + "'" + token + "' is not a number");
        result.push_back(value);
    }
    return result;
}

double FitFile::number(const std::string& key) const { return numbers(key, 1).front(); }

std::size_t FitFile::count(const std::string& key) const { return tokens(key).size(); }

void FitFile::check_all_read() const {
    for (const auto& entry : entries_)
        if (!read_.count(entry.first))
            throw FitError(source_ + ":" + std::to_string(lines_.at(entry.first)) + ": unknown key " + entry.first);
}

// RING CURVE

RingCurve::RingCurve(const std::vector<double>& vreg, const std::vector<double>& frequency) {
    if (vreg.size() < 3 || vreg.size() != frequency.size()) throw FitError("a ring curve needs three or more points");
    low_ = vreg.front();
    high_ = vreg.back();
    for (double v : vreg) centre_ += v / static_cast<double>(vreg.size());

    // normal equations of the least-squares quadratic in x = v - centre
    double sum[5] = {0, 0, 0, 0, 0}, right[3] = {0, 0, 0};
    for (std::size_t index = 0; index < vreg.size(); ++index) {
        const double x = vreg[index] - centre_;
        double power = 1;
        for (int k = 0; k < 5; ++k) {
            sum[k] += power;
            if (k < 3) right[k] += power * frequency[index];
            power *= x;
        }
    }
    double matrix[3][4] = {{sum[0], sum[1], sum[2], right[0]}, {sum[1], sum[2], sum[3], right[1]}, {sum[2], sum[3], sum[4], right[2]}};
    for (int column = 0; column < 3; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 3; ++row)
            if (std::abs(matrix[row][column]) > std::abs(matrix[pivot][column])) pivot = row;
        for (int k = 0; k < 4; ++k) std::swap(matrix[column][k], matrix[pivot][k]);
        if (std::abs(matrix[column][column]) < 1e-30) throw FitError("ring curve points do not define a quadratic");
        for (int row = 0; row < 3; ++row) {
            if (row == column) continue;
            const double factor = matrix[row][column] / matrix[column][column];
            for (int k = column; k < 4; ++k) matrix[row][k] -= factor * matrix[column][k];
        }
    }
    a_ = matrix[0][3] / matrix[0][0];
    b_ = matrix[1][3] / matrix[1][1];
    c_ = matrix[2][3] / matrix[2][2];
    if (inside_slope(low_) <= 0 || inside_slope(high_) <= 0)
        throw FitError("the fitted ring curve falls with VREG inside the measured points");
}

double RingCurve::inside(double vreg) const {
    const double x = vreg - centre_;
    return a_ + b_ * x + c_ * x * x;
}

double RingCurve::inside_slope(double vreg) const { return b_ + 2 * c_ * (vreg - centre_); }

double RingCurve::frequency(double vreg) const {
    double value;
    if (vreg < low_) value = inside(low_) + inside_slope(low_) * (vreg - low_);
    else if (vreg > high_) value = inside(high_) + inside_slope(high_) * (vreg - high_);
    else value = inside(vreg);
    return std::max(0.0, value);
}

double RingCurve::slope(double vreg) const {
    if (frequency(vreg) <= 0) return 0;
    return inside_slope(std::clamp(vreg, low_, high_));
}

double RingCurve::vreg_for(double target) const {
    if (target <= 0) throw FitError("no VREG gives a ring frequency of zero or less");
    double lower = low_ - 1, upper = high_ + 1;
    if (frequency(upper) < target) throw FitError("the ring curve does not reach the requested frequency");
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (lower + upper);
        if (frequency(middle) < target) lower = middle;
        else upper = middle;
    }
    return 0.5 * (lower + upper);
}

// FITTED LOOP

double LoopFit::ring_frequency(int band, double vreg) const { return ring.at(band).frequency(vreg); }

// PUMP

double PumpSide::extra(double beyond) const { return beyond > 0 ? (gain - wide) * knee * -std::expm1(-beyond / knee) : 0.0; }

double PumpLaw::charge(double error) const {
    if (error >= 0) return zero + up.wide * error + up.extra(error);
    return zero - down.wide * -error - down.extra(-error);
}

// Only the channel's own code was run. Another code takes the law scaled by the steady currents
// of the two codes, side by side, which is an estimate for choosing a code.
PumpLaw LoopFit::pump(int channel, int code) const {
    if (channel < 0 || channel >= channel_count) throw FitError("no channel " + std::to_string(channel));
    if (code < 0 || code >= pump_code_count) throw FitError("no pump code " + std::to_string(code));
    PumpLaw law = pump_law[channel];
    const int measured = pump_code[channel];
    if (code == measured) return law;
    const double up_scale = pump_up[code] / pump_up[measured], down_scale = pump_down[code] / pump_down[measured];
    law.up.gain *= up_scale;
    law.up.wide *= up_scale;
    law.down.gain *= down_scale;
    law.down.wide *= down_scale;
    law.zero *= 0.5 * (up_scale + down_scale);
    return law;
}

// Every code of a band is taken to move with VREG as its code 4 does.
double LoopFit::ilfd_frequency(int band, int code, double vreg) const {
    const double at_table = ilfd_track.at(band).frequency(ilfd_vreg);
    return ilfd_free.at(band).at(code) * ilfd_track.at(band).frequency(vreg) / at_table;
}

LoopFit fit_from(const FitFile& file) {
    LoopFit fit;
    const std::string& source = file.source();
    auto fail = [&](const std::string& key, const std::string& why) { throw FitError(source + ": " + key + ": " + why); };
    auto positive = [&](const std::string& key) {
        const double value = file.number(key);
        if (value <= 0) fail(key, "must be positive");
        return value;
    };
    auto increasing = [&](const std::string& key, const std::vector<double>& values) {
        for (std::size_t index = 1; index < values.size(); ++index)
            if (values[index] <= values[index - 1]) fail(key, "not monotonic: value " + std::to_string(index + 1) + " does not rise");
    };

    // CORNER
    fit.corner = file.text("corner");
    fit.rscale = positive("rscale");
    fit.cscale = positive("cscale");
    fit.vdd = positive("vdd_v");

    // RING
    const std::string grid_key = "ring_vreg_v";
    const std::size_t points = file.count(grid_key);
    if (points < 3) fail(grid_key, "needs three or more points");
    const auto grid = file.numbers(grid_key, points);
    increasing(grid_key, grid);
    for (int band = 0; band < band_count; ++band) {
        const std::string key = band_key("ring_band", band, "_ghz");
        auto frequency = file.numbers(key, grid.size());
        for (double& value : frequency) {
            if (value <= 0) fail(key, "a frequency must be positive");
            value *= 1e9;
        }
        increasing(key, frequency);
        try {
            fit.ring[band] = RingCurve(grid, frequency);
        } catch (const FitError& error) {
            fail(key, error.what());
        }
    }

    // ILFD AGAINST VREG
    for (int band = 0; band < band_count; ++band) {
        const std::string key = band_key("ilfd_band", band, "_track_ghz");
        auto frequency = file.numbers(key, grid.size());
        for (double& value : frequency) {
            if (value <= 0) fail(key, "a frequency must be positive");
            value *= 1e9;
        }
        increasing(key, frequency);
        try {
            fit.ilfd_track[band] = RingCurve(grid, frequency);
        } catch (const FitError& error) {
            fail(key, error.what());
        }
    }

    // REGULATOR
    fit.reg_gain = positive("reg_gain_v_per_v");
    fit.reg_offset = file.number("reg_offset_mv") * 1e-3;
    fit.reg_bandwidth = positive("reg_bandwidth_mhz") * 1e6;
    const auto ceiling = file.numbers("reg_ceiling_v", segment_count - 1);
    for (int segment = 0; segment + 1 < segment_count; ++segment) {
        if (ceiling[segment] <= 0) fail("reg_ceiling_v", "must be positive");
        if (segment > 0 && ceiling[segment] < ceiling[segment - 1]) fail("reg_ceiling_v", "falls as segments are added");
        fit.reg_ceiling[segment] = ceiling[segment];
    }
    fit.reg_dropout = file.number("reg_dropout_mv") * 1e-3;
    if (fit.reg_dropout < 0 || fit.reg_dropout >= fit.vdd) fail("reg_dropout_mv", "must lie from 0 to the supply");

    // ILFD
    fit.ilfd_vreg = positive("ilfd_vreg_v");
    for (int band = 0; band < band_count; ++band) {
        const std::string free_key = band_key("ilfd_band", band, "_free_ghz");
        const std::string low_key = band_key("ilfd_band", band, "_lock_low_frac");
        const std::string high_key = band_key("ilfd_band", band, "_lock_high_frac");
        const auto free = file.numbers(free_key, code_count);
        const auto low = file.numbers(low_key, code_count);
        const auto high = file.numbers(high_key, code_count);
        increasing(free_key, free);
        for (int code = 0; code < code_count; ++code) {
            if (free[code] <= 0) fail(free_key, "a frequency must be positive");
            if (low[code] <= 0) fail(low_key, "an edge must be positive");
            if (high[code] <= low[code]) fail(high_key, "an upper edge must lie above its lower edge");
            fit.ilfd_free[band][code] = free[code] * 1e9;
            fit.ilfd_lock_low[band][code] = low[code];
            fit.ilfd_lock_high[band][code] = high[code];
        }
    }
    for (int band = 0; band < band_count; ++band)
        if (fit.ilfd_track[band].frequency(fit.ilfd_vreg) <= 0) fail("ilfd_vreg_v", "lies where the ILFD does not run");
    fit.ilfd_below_pull = file.number("ilfd_below_pull_frac");
    if (fit.ilfd_below_pull < 0 || fit.ilfd_below_pull > 1) fail("ilfd_below_pull_frac", "must lie from 0 to 1");

    // DETECTOR AND PUMP
    fit.pfd_reset = positive("pfd_reset_ps") * 1e-12;
    const auto blind = file.numbers("pfd_blind_ps", 2);
    for (double value : blind)
        if (!(value * 1e-12 >= fit.pfd_reset)) fail("pfd_blind_ps", "a blind time must be at least the reset pulse");
    fit.pfd_blind_ref = blind[0] * 1e-12;
    fit.pfd_blind_div = blind[1] * 1e-12;
    auto currents = [&](const std::string& key, std::array<double, pump_code_count>& into) {
        const auto current = file.numbers(key, pump_code_count);
        for (int code = 0; code < pump_code_count; ++code) {
            if (current[code] < 0) fail(key, "a current cannot be negative");
            into[code] = current[code] * 1e-6;
        }
    };
    currents("pump_up_ua", fit.pump_up);
    currents("pump_down_ua", fit.pump_down);
    const auto codes = file.numbers("pump_gain_code", channel_count);
    auto per_channel = [&](const std::string& key, double unit, bool signed_value) {
        auto values = file.numbers(key, channel_count);
        for (double& value : values) {
            if (!signed_value && value <= 0) fail(key, "must be positive");
            value *= unit;
        }
        return values;
    };
    const auto zero = per_channel("pump_gain_zero_fc", 1e-15, true);
    const auto up_gain = per_channel("pump_gain_up_ua", 1e-6, false), down_gain = per_channel("pump_gain_down_ua", 1e-6, false);
    const auto up_wide = per_channel("pump_wide_up_ua", 1e-6, false), down_wide = per_channel("pump_wide_down_ua", 1e-6, false);
    const auto up_knee = per_channel("pump_knee_up_ps", 1e-12, false), down_knee = per_channel("pump_knee_down_ps", 1e-12, false);
    for (int channel = 0; channel < channel_count; ++channel) {
        const double code = codes[channel];
        if (code != std::floor(code) || code < 1 || code >= pump_code_count) fail("pump_gain_code", "a code is 1 to 15");
        fit.pump_code[channel] = static_cast<int>(code);
        if (!(fit.pump_up[fit.pump_code[channel]] > 0 && fit.pump_down[fit.pump_code[channel]] > 0))
            fail("pump_gain_code", "code " + std::to_string(fit.pump_code[channel]) + " has no steady current to scale by");
        PumpLaw& law = fit.pump_law[channel];
        law.zero = zero[channel];
        law.up = PumpSide{up_gain[channel], up_wide[channel], up_knee[channel]};
        law.down = PumpSide{down_gain[channel], down_wide[channel], down_knee[channel]};
    }
    fit.pump_offset = file.number("pump_offset_ps") * 1e-12;

    // FILTER
    fit.filter_r = positive("filter_r_ohm");
    fit.filter_c1 = positive("filter_c1_pf") * 1e-12;
    fit.filter_c2 = positive("filter_c2_pf") * 1e-12;
    fit.filter_leak = file.number("filter_leak_na") * 1e-9;
    if (fit.filter_leak < 0) fail("filter_leak_na", "a current cannot be negative");
    fit.vmid = positive("filter_vmid_v");
    fit.precharge_tau = positive("filter_precharge_tau_ns") * 1e-9;

    file.check_all_read();
    return fit;
}

LoopFit read_fit(const std::string& path) { return fit_from(FitFile::read(path)); }

} // namespace strobe::model
