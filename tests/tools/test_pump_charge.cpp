// Known-answer tests of the pump's charge law.
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "pump_charge.hpp"
#include "waveform.hpp"

using namespace strobe;
using checks::check;
using checks::near;

namespace {

const std::vector<double> errors_ps = {-100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100};

// Runs of a known law: 20 aC aligned, the up side 25 uA at zero falling to 14 uA over 6 ps, the
// down side 22 uA falling to 13 uA over 12 ps
ChargeLaw known_law(double scale = 1) {
    ChargeLaw law;
    law.zero = 20e-18 * scale;
    law.up = {25e-6 * scale, 14e-6 * scale, 6e-12};
    law.down = {22e-6 * scale, 13e-6 * scale, 12e-12};
    return law;
}

std::vector<ChargePoint> runs_of(const ChargeLaw& law) {
    std::vector<ChargePoint> points;
    for (double error : errors_ps) points.push_back({error * 1e-12, law.charge(error * 1e-12)});
    return points;
}

void known_answers() {
    const ChargeLaw law = known_law();
    near(law.charge(6e-12) * 1e18, 20 + 14 * 6 + 11 * 6 * (1 - std::exp(-1.0)), 1e-9, "law 6 ps ahead (aC)");
    near(law.charge(-12e-12) * 1e18, 20 - 13 * 12 - 9 * 12 * (1 - std::exp(-1.0)), 1e-9, "law 12 ps behind (aC)");
    near(law.slope(1e-15) * 1e6, 25, 0.01, "slope just ahead (uA)");
    near(law.slope(-1e-15) * 1e6, 22, 0.01, "slope just behind (uA)");
    near(law.slope(-200e-12) * 1e6, 13, 0.01, "slope far behind (uA)");
    near(law.small_signal() * 1e6, 23.5, 1e-9, "slope about zero (uA)");
    near(law.charge(law.error_at(0)), 0, 1e-24, "the zero of the law");
    check(law.error_at(0) < 0 && law.error_at(0) > -1e-12, "20 aC ahead puts the zero within 1 ps behind");

    // Runs listed from either end give the law back
    std::vector<ChargePoint> points = runs_of(law);
    for (const auto& order : {points, std::vector<ChargePoint>(points.rbegin(), points.rend())}) {
        const ChargeLaw fitted = fit_charge_law(order);
        near(fitted.zero * 1e18, 20, 1e-6, "charge aligned (aC)");
        near(fitted.up.gain * 1e6, 25, 0.2, "up gain (uA)");
        near(fitted.up.wide * 1e6, 14, 0.05, "up wide slope (uA)");
        near(fitted.up.knee * 1e12, 6, 0.06, "up knee (ps)");
        near(fitted.down.gain * 1e6, 22, 0.2, "down gain (uA)");
        near(fitted.down.wide * 1e6, 13, 0.05, "down wide slope (uA)");
        near(fitted.down.knee * 1e12, 12, 0.12, "down knee (ps)");
        check(fitted.residual < 0.1e-18, "residual of exact runs under 0.1 aC");
    }

    // A straight pump is its own gain at every error
    ChargeLaw straight;
    straight.zero = -30e-18;
    straight.up = {16e-6, 16e-6, 10e-12};
    straight.down = {15e-6, 15e-6, 10e-12};
    const ChargeLaw line = fit_charge_law(runs_of(straight));
    near(line.up.gain * 1e6, 16, 0.01, "straight up side (uA)");
    near(line.down.wide * 1e6, 15, 0.01, "straight down side (uA)");
    near(line.error_at(0) * 1e12, 1.875, 1e-6, "30 aC short takes 1.875 ps of the up current (ps)");
}

std::string keys_of(const std::vector<ChargeRun>& runs, double leak, ChargeKeys* keys = nullptr, std::string* figures = nullptr) {
    std::ostringstream fit, printed;
    const ChargeKeys found = write_charge_keys(runs, leak, 2.5e-9, 3, fit, printed);
    if (keys) *keys = found;
    if (figures) *figures = printed.str();
    return fit.str();
}

std::vector<ChargeRun> four_channels() {
    std::vector<ChargeRun> runs;
    for (int channel = 0; channel < 4; ++channel)
        for (const auto& point : runs_of(known_law(1 + 0.25 * channel))) runs.push_back({channel, 5 + channel, point});
    return runs;
}

std::vector<double> line_values(const std::string& text, const std::string& key) {
    const auto at = text.find(key + " = ");
    std::vector<double> values;
    if (at == std::string::npos) return values;
    std::istringstream line(text.substr(at + key.size() + 3, text.find('\n', at) - at - key.size() - 3));
    for (double value; line >> value;) values.push_back(value);
    return values;
}

void fit_keys() {
    ChargeKeys keys;
    std::string figures;
    const std::string text = keys_of(four_channels(), 1e-9, &keys, &figures);
    check(line_values(text, "pump_gain_code") == std::vector<double>{5, 6, 7, 8}, "codes by channel");
    const auto gains = line_values(text, "pump_gain_up_ua");
    check(gains.size() == 4, "four up gains");
    if (gains.size() == 4) {
        near(gains[0], 25, 0.2, "channel 0 up gain (uA)");
        near(gains[3], 25 * 1.75, 0.35, "channel 3 up gain (uA)");
    }
    near(line_values(text, "pump_gain_zero_fc").at(2), 0.030, 1e-6, "channel 2 charge aligned (fC)");
    near(line_values(text, "pump_knee_down_ps").at(1), 12, 0.12, "channel 1 down knee (ps)");

    // 1 nA over 2.5 ns is 2.5 aC, which the down side near zero gives in 2.5 aC / 38.5 uA
    const ChargeLaw channel3 = known_law(1.75);
    near(keys.static_error * 1e12, channel3.error_at(0) * 1e12, 0.01, "static error of channel 3 (ps)");
    near(keys.offset * 1e12, (channel3.error_at(0) - channel3.error_at(2.5e-18)) * 1e12, 0.01, "offset (ps)");
    check(keys.offset < 0, "leakage drawn from VCTRL puts the offset behind the zero");
    near(line_values(text, "pump_offset_ps").at(0), keys.offset * 1e12, 1e-4, "offset line (ps)");
    check(figures.find("ch2_pump_gain_ua = ") != std::string::npos, "each channel's figures are printed");
}

template <typename Action>
void refused(Action action, const std::string& text, const std::string& what) {
    try {
        action();
        check(false, what + ": no error raised");
    } catch (const MeasureError& error) {
        check(std::string(error.what()).find(text) != std::string::npos, what + ": message '" + error.what() + "' does not name " + text);
    }
}

void bad_runs() {
    auto points = runs_of(known_law());
    auto without = [&](double error) {
        std::vector<ChargePoint> kept;
        for (const auto& point : points)
            if (std::abs(point.error - error * 1e-12) > 1e-15) kept.push_back(point);
        return kept;
    };
    refused([&] { fit_charge_law(without(0)); }, "aligned", "no aligned run");
    near(fit_charge_law(without(10)).up.gain * 1e6, 25, 0.3, "a side of four runs still fits (uA)");
    refused([&] { fit_charge_law({points[5], points[6], points[7], points[8]}); }, "down side needs three", "a side of no runs");
    auto twice = points;
    twice.push_back(points[7]);
    refused([&] { fit_charge_law(twice); }, "two charge runs", "two runs at one error");
    auto falling = points;
    for (auto& point : falling)
        if (point.error > 0) point.charge = falling[5].charge - (point.charge - falling[5].charge);
    refused([&] { fit_charge_law(falling); }, "up side", "a charge that falls with the error");

    auto runs = four_channels();
    refused([&] { keys_of(std::vector<ChargeRun>(runs.begin(), runs.begin() + 33), 0); }, "channel 3", "a channel without runs");
    auto codes = runs;
    codes[4].code = 9;
    refused([&] { keys_of(codes, 0); }, "two codes", "one channel at two codes");
    auto off = runs;
    for (auto& run : off)
        if (run.channel == 1) run.code = 0;
    refused([&] { keys_of(off, 0); }, "code 0", "runs at code 0");
}

} // namespace

int main() {
    known_answers();
    fit_keys();
    bad_runs();
    std::printf("test_pump_charge: ");
    return checks::summary();
}
