// Content of a sampled waveform at one frequency, and the transfer between two waveforms there.
#pragma once

#include <vector>

namespace strobe {

// value ~ mean + amplitude sin(2 pi f t + phase) over a whole number of periods
struct Tone {
    double amplitude = 0;
    double phase = 0; // rad
    double mean = 0;
    double drift = 0; // per second, from tone_over_drift only
    int periods = 0;
};

// The window [from, to] is cut back to a whole number of periods from `from`, and must hold at
// least one. The samples are joined by straight lines, which are integrated exactly.
Tone tone(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from, double to);

// As tone(), less the straight line through the averages of the whole periods, so a level that
// drifts over the window puts nothing into the tone. Needs two whole periods.
Tone tone_over_drift(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from,
                     double to);

// Sideband of narrowband FM in dBc, 20 log10(gain amplitude / (2 frequency)), from a tone of the
// given amplitude (V) at the given frequency on a control of the given gain (Hz/V)
double fm_sideband_dbc(double amplitude, double gain, double frequency);

struct Transfer {
    double gain = 0;  // output amplitude over input amplitude
    double phase = 0; // rad, output less input, in (-pi, pi]
    double pole = 0;  // Hz, the single pole that lags by that phase
};

// A phase lead, or a lag of a quarter period or more, fits no single pole and is an error.
Transfer transfer(const std::vector<double>& time, const std::vector<double>& input, const std::vector<double>& output,
                  double frequency, double from, double to);

} // namespace strobe
