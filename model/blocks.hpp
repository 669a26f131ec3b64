#pragma once

#include "fit.hpp"

namespace strobe::model {

constexpr double reference_period = 2.5e-9;

struct Channel {
    double frequency; // ck_out
    int ratio;        // N
    int mod;          // TSPC divides by 5 + mod
};

Channel channel(int index);

// ILFD
enum class IlfdState { divide, pass, below, free };

struct IlfdResponse {
    IlfdState state;
    double frequency; // output
};

IlfdResponse ilfd_response(const LoopFit& fit, int band, int code, bool injection, double vreg, double input);
const char* state_name(IlfdState state);

// REGULATOR
double vreg_target(const LoopFit& fit, double vctrl, int segments_on);

// LOCK POINT
// The band whose crossing of the channel frequency lies nearest VMID, as the band search
// finds it, and the middle code of the run that holds the channel there.
struct OperatingPoint {
    int channel = 0, band = 0, code = 0;
    double vreg = 0, vctrl = 0;
    double ring_slope = 0; // Hz/V of VREG
    double kvco = 0;       // Hz/V of VCTRL
};

OperatingPoint lock_point(const LoopFit& fit, int channel_index);

} // namespace strobe::model
