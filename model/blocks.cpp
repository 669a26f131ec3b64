#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace strobe::model {

Channel channel(int index) {
    if (index < 0 || index >= channel_count) throw FitError("no channel " + std::to_string(index));
    return Channel{4.0e9 + 0.8e9 * index, 10 + 2 * index, index};
}

// ILFD

IlfdResponse ilfd_response(const LoopFit& fit, int band, int code, bool injection, double vreg, double input) {
    const double free = fit.ilfd_frequency(band, code, vreg);
    if (!injection || free <= 0) return {IlfdState::free, free};
    const double ratio = input / (2 * free);
    if (ratio > fit.ilfd_lock_high.at(band).at(code)) return {IlfdState::pass, input};
    if (ratio >= fit.ilfd_lock_low.at(band).at(code)) return {IlfdState::divide, input / 2};
    const double half = input / 2;
    return {IlfdState::below, half + fit.ilfd_below_pull * (free - half)};
}

const char* state_name(IlfdState state) {
    switch (state) {
    case IlfdState::divide: return "divide";
    case IlfdState::pass: return "pass";
    case IlfdState::below: return "below";
    case IlfdState::free: return "free";
    }
    return "?";
}

// REGULATOR

// With fewer than four segments on, the pass device holds VREG at or below the soft-start
// bench's reading for that count, and with all four at or below the supply less the dropout.
double vreg_target(const LoopFit& fit, double vctrl, int segments_on) {
    if (segments_on <= 0) return 0;
    const double follow = fit.reg_gain * vctrl + fit.reg_offset;
    const double ceiling = segments_on >= segment_count ? fit.vdd - fit.reg_dropout : fit.reg_ceiling.at(segments_on - 1);
    return std::min(follow, ceiling);
}

// LOCK POINT

OperatingPoint lock_point(const LoopFit& fit, int channel_index) {
    const Channel target = channel(channel_index);
    OperatingPoint point;
    point.channel = channel_index;
    double best = std::numeric_limits<double>::infinity();
    for (int band = 0; band < band_count; ++band) {
        const auto& curve = fit.ring[band];
        if (curve.frequency(curve.low()) > target.frequency || curve.frequency(curve.high()) < target.frequency) continue;
        const double vreg = curve.vreg_for(target.frequency);
        const double vctrl = (vreg - fit.reg_offset) / fit.reg_gain;
        if (std::abs(vctrl - fit.vmid) < best) {
            best = std::abs(vctrl - fit.vmid);
            point.band = band;
            point.vreg = vreg;
            point.vctrl = vctrl;
        }
    }
    if (!std::isfinite(best))
        throw FitError("no ring band reaches channel " + std::to_string(channel_index) + " inside the measured points");
    point.ring_slope = fit.ring[point.band].slope(point.vreg);
    point.kvco = point.ring_slope * fit.reg_gain;

    int run = 0, longest = 0, top = -1;
    for (int code = 0; code < code_count; ++code) {
        const auto response = ilfd_response(fit, point.band, code, true, point.vreg, target.frequency);
        run = response.state == IlfdState::divide ? run + 1 : 0;
        if (run > longest) {
            longest = run;
            top = code;
        }
    }
    if (longest == 0)
        throw FitError("no ILFD code holds channel " + std::to_string(channel_index) + " in band " + std::to_string(point.band));
    point.code = top - longest + 1 + (longest - 1) / 2;
    return point;
}

} // namespace strobe::model
