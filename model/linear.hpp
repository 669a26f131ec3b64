#pragma once

#include <complex>
#include <functional>
#include <vector>

#include "blocks.hpp"

namespace strobe::model {

using Complex = std::complex<double>;

// Continuous-time loop about one lock point. A regulator pole of zero frequency means none, and
// so does a delay of zero.
struct LinearLoop {
    double icp = 0;        // A, slope of the pump's charge against the error about zero
    double ring_slope = 0; // Hz/V of VREG
    double reg_gain = 1;   // VREG per VCTRL
    double reg_pole = 0;   // Hz
    int ratio = 1;         // N
    double r = 0, c1 = 0, c2 = 0;
    double delay = 0;      // s, half the reference period for the detector
    double output = 0;     // ck_out frequency, Hz

    double kvco() const { return ring_slope * reg_gain; }
};

LinearLoop linear_loop(const LoopFit& fit, const OperatingPoint& point, int icp_code);

// BLOCKS AND LOOP
Complex filter_impedance(const LinearLoop& loop, double frequency);
Complex regulator(const LinearLoop& loop, double frequency);
Complex open_loop(const LinearLoop& loop, double frequency);

// TRANSFERS TO THE OUTPUT PHASE (rad at ck_out)
Complex from_reference(const LinearLoop& loop, double frequency); // per rad of reference phase
Complex from_ring(const LinearLoop& loop, double frequency);      // per rad of free-running ring phase
Complex from_vreg(const LinearLoop& loop, double frequency);      // per V on VREG
Complex from_pump(const LinearLoop& loop, double frequency);      // per A into VCTRL
Complex from_resistor(const LinearLoop& loop, double frequency);  // per V in series with R
Complex from_reference_timing(const LinearLoop& loop, double frequency); // per s on a ref or div edge
Complex from_output_timing(const LinearLoop& loop, double frequency);    // per s on a ck_out edge

// rms timing jitter at ck_out from a one-sided spectrum (unit^2/Hz) through a transfer
double integrated_jitter(const LinearLoop& loop, const std::function<double(double)>& spectrum,
                         const std::function<Complex(const LinearLoop&, double)>& transfer, double low, double high);

// CLOSED-LOOP FIGURES
struct Response {
    double bandwidth = 0;   // -3 dB of the reference-to-output transfer, Hz
    double peaking_db = 0;
    double peak_frequency = 0;
};

Response closed_loop_response(const LinearLoop& loop);

// Detector error (div less ref, s) at the given times after the reference edges move later by step
std::vector<double> step_error(const LinearLoop& loop, double step, const std::vector<double>& times);

} // namespace strobe::model
