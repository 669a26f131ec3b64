// Impulse sensitivity and phase noise of the ring and the ILFD from charge kicks and .noise.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace strobe {

// Rising or falling crossings as crossings() finds them, each then placed on the cubic through
// the two samples either side of it. A kick's shift is a few hundred fs, and a straight line
// between samples 1 to 3 ps apart misplaces a sharp edge by up to some tens of fs.
std::vector<double> fine_crossings(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising);

struct Kick {
    double time = 0;   // s, centre of the current pulse
    double charge = 0; // C, into the node
    std::string node;
};

struct Sensitivity {
    std::string node;
    double phase = 0; // share of the cycle after the reference's rising edge, 0 to 1
    double isf = 0;   // phase advance per charge, rad/C
};

struct KickResponse {
    double period = 0;       // at the middle edge
    double alternation = 0;  // s, edge offset that alternates from cycle to cycle
    double residual_rms = 0; // s, of the steady edges about their fit
    double shift_rms = 0;    // s, of the edge shifts that the kicks caused
    int edges = 0;           // steady edges in the fit
    std::vector<Sensitivity> points; // in kick order
};

// Rising edges from `from` on are split by the kicks into steady runs, leaving out the first
// `skip` edges after each kick and any edge within 2% of a period ahead of one. A period that drifts slowly (a cubic in the edge count), one
// alternating offset (a divider on the same rail can make odd and even cycles differ) and one
// time offset for each run are fitted by least squares. A kick's shift is the offset after it less the offset before it, so the edges after a
// kick are compared with the extrapolation of those before it.
KickResponse kick_response(const std::vector<double>& rising, const std::vector<Kick>& kicks, double from, int skip);

// Throws unless the run has a time point within 1 fs of every corner of every kick, a triangle
// from 1 ps before its time to 1 ps after. A pulse whose corners fell between steps put in some
// other charge.
void check_kick_steps(const std::vector<double>& time, const std::vector<Kick>& kicks);

// Largest share of the cycle between neighbouring kick phases of each node, the last joined to
// the first one cycle on. A node whose kicks leave more than 0.2 of the cycle without a point
// throws, since the phase noise would take the ISF there from a straight line.
std::map<std::string, double> kick_gaps(const std::vector<Sensitivity>& points);

// Mean of each signal at `count` evenly spaced phases of the cycles between rising edges, over
// the whole cycles inside [from, to]. Result [phase][signal].
std::vector<std::vector<double>> cycle_points(const std::vector<double>& time, const std::vector<std::vector<double>>& signals,
                                              const std::vector<double>& rising, double from, double to, int count);

struct NoiseFit {
    double white = 0;       // A^2/Hz
    double flicker = 0;     // A^2, density flicker / f
    double worst_error = 0; // largest relative misfit over the points used
    int points = 0;
};

// S(f) = white + flicker / f, least squares on the relative error over [from, to]. A part that
// fits below zero is dropped and the other fitted alone.
NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double from, double to);

struct NoisePoint {
    double phase = 0;
    double white = 0;   // A^2/Hz
    double flicker = 0; // A^2
};

// One node kind of an oscillator: its ISF, its noise current over the cycle and how many nodes
// of the oscillator carry the same pair, shifted in phase.
struct NodeGroup {
    std::vector<Sensitivity> isf;
    std::vector<NoisePoint> noise;
    int nodes = 1;
};

// S_phi(f) = white / f^2 + flicker / f^3, rad^2/Hz, one-sided
struct PhaseNoise {
    double white = 0;   // rad^2 Hz
    double flicker = 0; // rad^2 Hz^2
};

// Each group adds nodes * [mean(g^2 W) + mean(g sqrt(F))^2 / f] / (2 pi f)^2, the means taken over
// the cycle with g and the noise joined by straight lines between their phases, periodically.
PhaseNoise phase_noise(const std::vector<NodeGroup>& groups);

// Density at f, high-passed by f^2 / (f^2 + corner^2) when corner > 0 (an injection-locked
// oscillator's own noise)
double phase_density(const PhaseNoise& noise, double f, double corner);

// Integral of the density over [from, to] in rad^2, exact for this form
double phase_power(const PhaseNoise& noise, double from, double to, double corner);

// Corner of the high-pass through which an injection-locked oscillator passes its own noise. Its
// lock range in output frequency runs from low to high times its free-running frequency, and
// about the range's centre the corner is the half-width, falling as sqrt(half^2 - detuning^2)
// towards the edges, as for a first-order locked loop whose pull saturates at the edge.
double lock_corner(double free, double output, double low, double high);

} // namespace strobe
