// The pump's net charge of a reference cycle against the phase error at the detector.
#pragma once

#include <iosfwd>
#include <vector>

namespace strobe {

struct ChargePoint {
    double error = 0;  // s, div less ref, so positive means ref ahead and the up pulse longer
    double charge = 0; // C, net into VCTRL over one cycle
};

// On each side of zero the charge grows as wide e + (gain - wide) knee (1 - exp(-e / knee)), so
// the slope is the gain at zero error and falls to the wide slope a few knees out.
struct ChargeSide {
    double gain = 0; // A, at zero error
    double wide = 0; // A, far from zero
    double knee = 0; // s
};

struct ChargeLaw {
    double zero = 0; // C, with ref and div aligned
    ChargeSide up, down;
    double residual = 0; // C, rms of the runs about the law

    double charge(double error) const;
    double slope(double error) const;
    double small_signal() const { return 0.5 * (up.gain + down.gain); }
    double error_at(double charge) const;
};

// Least squares through the runs of one channel and code. The run at zero error fixes zero, and
// each side needs three runs or more. A side whose slope is not positive is an error.
ChargeLaw fit_charge_law(std::vector<ChargePoint> points);

struct ChargeRun {
    int channel = 0, code = 0;
    ChargePoint point;
};

struct ChargeKeys {
    double static_error = 0; // s, where the charge of offset_channel is zero
    double offset = 0;       // s
};

// The fit file's pump_gain, pump_wide, pump_knee and pump_offset_ps lines of channels 0 to 3 from
// their runs. The offset is that of offset_channel, chosen so that the model with the leakage
// drawn from VCTRL settles at the zero of that channel's charge. Each channel's figures go to
// figures as "name = value" lines.
ChargeKeys write_charge_keys(const std::vector<ChargeRun>& runs, double leak, double period, int offset_channel, std::ostream& fit,
                       std::ostream& figures);

} // namespace strobe
