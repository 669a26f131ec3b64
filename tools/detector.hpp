// Output swing of the phase detector and the charge it passes to the filter against phase error.
#pragma once

#include <utility>
#include <vector>

namespace strobe {

// High-going outputs (up, dn) idle at ground, low-going ones (upb, dnb) at the supply
enum class Swing { high, low };

struct OutputPeak {
    double peak = 0;  // furthest excursion from the idle rail, as a share of the supply
    double dwell = 0; // time spent beyond the share given, in s
};

// Over [from, to], which must lie inside the run. The dwell interpolates its crossings.
OutputPeak output_peak(const std::vector<double>& time, const std::vector<double>& value, Swing swing, double supply,
                       double from, double to, double share);

struct ChargeGain {
    double end_slope = 0; // net charge over phase error from the first offset to the last, in A
    double min_slope = 0; // smallest slope between neighbouring offsets
    double min_at = 0;    // middle of the pair where it lies
    double max_slope = 0;
    double linearity = 0; // min_slope over end_slope
};

// Points are (phase error in s, net charge in C), in any order. At least three distinct offsets
// are needed, and the end-to-end slope must be positive.
ChargeGain charge_gain(std::vector<std::pair<double, double>> points);

} // namespace strobe
