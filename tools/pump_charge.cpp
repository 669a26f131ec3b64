#include "pump_charge.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>
#include <string>

#include "waveform.hpp"

namespace strobe {

namespace {

constexpr int channels = 4, pump_codes = 16;
constexpr double knee_low = 1e-12, knee_high = 1e-9, knee_step = 1.01;

// Growth of the knee term at error e > 0
double bend(double error, double knee) { return knee * -std::expm1(-error / knee); }

double side_charge(const ChargeSide& side, double error) { return side.wide * error + (side.gain - side.wide) * bend(error, side.knee); }

struct SideFit {
    ChargeSide side;
    double squares = 0;
};

// Points as (error, charge above zero), both positive on either side
SideFit fit_side(const std::vector<ChargePoint>& points, const char* name) {
    if (points.size() < 3) throw MeasureError(std::string("the ") + name + " side needs three charge runs or more");
    SideFit best;
    bool found = false;
    for (double knee = knee_low; knee <= knee_high; knee *= knee_step) {
        double s11 = 0, s12 = 0, s22 = 0, b1 = 0, b2 = 0;
        for (const auto& point : points) {
            const double x1 = point.error, x2 = bend(point.error, knee);
            s11 += x1 * x1;
            s12 += x1 * x2;
            s22 += x2 * x2;
            b1 += x1 * point.charge;
            b2 += x2 * point.charge;
        }
        const double determinant = s11 * s22 - s12 * s12;
        if (!(determinant > 1e-9 * s11 * s22)) continue;
        ChargeSide side;
        side.wide = (b1 * s22 - b2 * s12) / determinant;
        side.gain = side.wide + (s11 * b2 - s12 * b1) / determinant;
        side.knee = knee;
        double squares = 0;
        for (const auto& point : points) squares += std::pow(side_charge(side, point.error) - point.charge, 2);
        if (!found || squares < best.squares) best = {side, squares};
        found = true;
    }
    if (!found) throw MeasureError(std::string("no charge law fits the ") + name + " side");
    if (!(best.side.gain > 0 && best.side.wide > 0))
        throw MeasureError(std::string("the charge does not grow with the error on the ") + name + " side");
    return best;
}

void figure(std::ostream& out, const std::string& name, double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << "\n";
}

} // namespace

double ChargeLaw::charge(double error) const {
    return error >= 0 ? zero + side_charge(up, error) : zero - side_charge(down, -error);
}

double ChargeLaw::slope(double error) const {
    const ChargeSide& side = error >= 0 ? up : down;
    return side.wide + (side.gain - side.wide) * std::exp(-std::abs(error) / side.knee);
}

// The charge rises with the error on both sides, so the bracket is widened until it holds the
// charge and then halved.
double ChargeLaw::error_at(double target) const {
    double low = -100e-12, high = 100e-12;
    while (charge(low) > target || charge(high) < target) {
        low *= 2;
        high *= 2;
        if (high > 1e-6) throw MeasureError("the charge law never reaches the charge asked for");
    }
    for (int step = 0; step < 100; ++step) {
        const double middle = 0.5 * (low + high);
        (charge(middle) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

ChargeLaw fit_charge_law(std::vector<ChargePoint> points) {
    std::sort(points.begin(), points.end(), [](const auto& a, const auto& b) { return a.error < b.error; });
    for (std::size_t index = 1; index < points.size(); ++index)
        if (points[index].error == points[index - 1].error) throw MeasureError("two charge runs at one error");
    const auto aligned = std::find_if(points.begin(), points.end(), [](const auto& point) { return point.error == 0; });
    if (aligned == points.end()) throw MeasureError("no charge run with ref and div aligned");

    ChargeLaw law;
    law.zero = aligned->charge;
    std::vector<ChargePoint> up, down;
    for (const auto& point : points) {
        if (point.error > 0) up.push_back({point.error, point.charge - law.zero});
        if (point.error < 0) down.push_back({-point.error, law.zero - point.charge});
    }
    const SideFit upper = fit_side(up, "up"), lower = fit_side(down, "down");
    law.up = upper.side;
    law.down = lower.side;
    law.residual = std::sqrt((upper.squares + lower.squares) / points.size());
    return law;
}

ChargeKeys write_charge_keys(const std::vector<ChargeRun>& runs, double leak, double period, int offset_channel, std::ostream& fit,
                       std::ostream& figures) {
    std::map<int, std::vector<ChargePoint>> points;
    std::map<int, int> codes;
    for (const auto& run : runs) {
        if (run.channel < 0 || run.channel >= channels) throw MeasureError("charge channel " + std::to_string(run.channel) + " is not 0 to 3");
        if (run.code <= 0 || run.code >= pump_codes) throw MeasureError("charge code " + std::to_string(run.code) + " is not 1 to 15");
        const auto code = codes.emplace(run.channel, run.code);
        if (code.first->second != run.code) throw MeasureError("channel " + std::to_string(run.channel) + " has charge runs at two codes");
        points[run.channel].push_back(run.point);
    }

    std::vector<ChargeLaw> laws;
    for (int channel = 0; channel < channels; ++channel) {
        if (!points.count(channel)) throw MeasureError("no charge runs of channel " + std::to_string(channel));
        try {
            laws.push_back(fit_charge_law(points[channel]));
        } catch (const MeasureError& error) {
            throw MeasureError("channel " + std::to_string(channel) + ": " + error.what());
        }
        const ChargeLaw& law = laws.back();
        const std::string prefix = "ch" + std::to_string(channel) + "_pump_";
        figure(figures, prefix + "code", codes[channel]);
        figure(figures, prefix + "gain_ua", law.small_signal() * 1e6);
        figure(figures, prefix + "gain_up_ua", law.up.gain * 1e6);
        figure(figures, prefix + "gain_down_ua", law.down.gain * 1e6);
        figure(figures, prefix + "wide_up_ua", law.up.wide * 1e6);
        figure(figures, prefix + "wide_down_ua", law.down.wide * 1e6);
        figure(figures, prefix + "static_error_ps", law.error_at(0) * 1e12);
        figure(figures, prefix + "residual_ac", law.residual * 1e18);
    }

    // The model settles where the law gives the charge that the leakage takes in a period
    const ChargeLaw& reference = laws.at(offset_channel);
    ChargeKeys keys;
    keys.static_error = reference.error_at(0);
    keys.offset = keys.static_error - reference.error_at(leak * period);

    auto row = [&](const std::string& key, auto value_of, const char* format) {
        fit << key << " =";
        char text[64];
        for (const auto& law : laws) {
            std::snprintf(text, sizeof text, format, value_of(law));
            fit << " " << text;
        }
        fit << "\n";
    };
    fit << "pump_gain_code =";
    for (int channel = 0; channel < channels; ++channel) fit << " " << codes[channel];
    fit << "\n";
    row("pump_gain_zero_fc", [](const ChargeLaw& law) { return law.zero * 1e15; }, "%.5f");
    row("pump_gain_up_ua", [](const ChargeLaw& law) { return law.up.gain * 1e6; }, "%.4f");
    row("pump_gain_down_ua", [](const ChargeLaw& law) { return law.down.gain * 1e6; }, "%.4f");
    row("pump_wide_up_ua", [](const ChargeLaw& law) { return law.up.wide * 1e6; }, "%.4f");
    row("pump_wide_down_ua", [](const ChargeLaw& law) { return law.down.wide * 1e6; }, "%.4f");
    row("pump_knee_up_ps", [](const ChargeLaw& law) { return law.up.knee * 1e12; }, "%.3f");
    row("pump_knee_down_ps", [](const ChargeLaw& law) { return law.down.knee * 1e12; }, "%.3f");
    char text[64];
    std::snprintf(text, sizeof text, "%.4f", keys.offset * 1e12);
    fit << "pump_offset_ps = " << text << "\n";
    return keys;
}

} // namespace strobe
