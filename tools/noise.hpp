// Noise densities on the jitter budget's frequency grid, and edge timing noise from .noise runs.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "raw_file.hpp"

namespace strobe {

constexpr std::array<double, 8> noise_grid = {1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8, 2e8}; // Hz
using GridDensity = std::array<double, 8>;

// One-sided density in unit^2/Hz against frequency, which rises strictly
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;
};

// onoise_spectrum (unit/rtHz) of the first noise spectrum plot, squared
Spectrum noise_spectrum(const std::vector<Plot>& plots);

// Log-log interpolation; a frequency outside the sweep is an error.
double density_at(const Spectrum& spectrum, double frequency);
GridDensity on_grid(const Spectrum& spectrum);

// Integral between two frequencies inside the sweep
double integral_between(const Spectrum& spectrum, double from, double to);

// TIMING NOISE OF AN EDGE
// An edge at a switching node samples the node's noise voltage once a period (rate). Below the
// node's bandwidth the timing noise is S_v / slew^2, and the noise above half the rate aliases to
// a flat floor of 2 / rate times its integral, over slew^2. The crossing averages out noise faster
// than the edge itself, so the integral stops at the edge's bandwidth, 0.35 over its 10 to 90%
// rise time at this slew and swing. The kit cells' parasitic resistors keep a node's noise up to
// 100 THz, which no edge sees.
struct EdgeNoise {
    GridDensity density{}; // s^2/Hz
    double rms = 0;        // s, one edge's whole variance
};

double edge_bandwidth(double slew, double swing);
EdgeNoise voltage_edge_noise(const Spectrum& voltage, double slew, double swing, double rate);

// A dynamic node discharged by a current I for a time T before it crosses: slow current noise
// moves the edge by i T / I, and white noise of density S_w gives each edge a variance
// S_w T / (2 I^2), flat at 2 / rate times that after sampling. S_w is the density at the top of
// the sweep, which must lie above 1 GHz so that flicker is gone.
EdgeNoise current_edge_noise(const Spectrum& current, double duration, double charge_current, double rate);

// FLAT SOURCES
GridDensity thermal_noise(double ohms, double celsius);           // 4kTR, V^2/Hz
GridDensity reference_noise(double dbc_per_hz, double carrier);  // white phase floor as timing, s^2/Hz

} // namespace strobe
