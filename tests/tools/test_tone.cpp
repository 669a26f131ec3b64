// Known-answer tests of the tone and transfer measurements.
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "signals.hpp"
#include "tone.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

constexpr double pi = 3.14159265358979323846;
int failures = 0, checks = 0;

void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    check(std::abs(value - expected) <= tolerance, what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void throws(const std::function<void()>& action, const std::string& what) {
    try {
        action();
        check(false, what + ": no error raised");
    } catch (const MeasureError&) {
        check(true, what);
    }
}

// Uneven steps of 0.5 to 3.5 ps up to 22 ns, as a simulator's would be
std::vector<double> uneven_time() {
    std::vector<double> time;
    int index = 0;
    for (double moment = 0; moment < 22e-9; ++index) {
        time.push_back(moment);
        moment += (0.5 + (index * 7 % 13) * 0.25) * 1e-12;
    }
    time.push_back(22e-9);
    return time;
}

std::vector<double> wave(const std::vector<double>& time, const std::function<double(double)>& shape) {
    std::vector<double> value;
    for (double moment : time) value.push_back(shape(moment));
    return value;
}

const double frequency = 200e6, omega = 2 * pi * 200e6;

void single_tone() {
    const auto time = uneven_time();
    const auto value = wave(time, [](double t) { return 0.45 + 5e-3 * std::sin(omega * t + 0.3); });
    const Tone found = tone(time, value, frequency, 2e-9, 21e-9);
    near(found.amplitude * 1e3, 5, 1e-4, "amplitude (mV)");
    near(found.phase, 0.3, 1e-6, "phase (rad)");
    near(found.mean, 0.45, 1e-9, "mean (V)");
    check(found.periods == 3, "window cut to three whole periods");

    const auto lagging = wave(time, [](double t) { return 2.5e-3 * std::sin(omega * t - 0.3); });
    const Tone other = tone(time, lagging, frequency, 2e-9, 21e-9);
    near(other.amplitude * 1e3, 2.5, 1e-4, "half the amplitude (mV)");
    near(other.phase, -0.3, 1e-6, "a lag has a negative phase (rad)");
}

// A fast ripple of four times the tone's amplitude, as a ring puts on its supply
void ripple() {
    const auto time = uneven_time();
    const auto value = wave(time, [](double t) { return 0.45 + 5e-3 * std::sin(omega * t) + 20e-3 * std::sin(2 * pi * 6.3e9 * t); });
    const Tone found = tone(time, value, frequency, 2e-9, 22e-9);
    near(found.amplitude * 1e3, 5, 5e-3, "amplitude under ripple (mV)");
    near(found.phase, 0, 1e-3, "phase under ripple (rad)");
}

// Output through a single pole at 550 MHz with a gain of 0.98
void single_pole() {
    const auto time = uneven_time();
    const double pole = 550e6, lag = std::atan(frequency / pole), gain = 0.98 / std::hypot(1.0, frequency / pole);
    const auto input = wave(time, [](double t) { return 0.45 + 5e-3 * std::sin(omega * t); });
    const auto output = wave(time, [&](double t) { return 0.44 + gain * 5e-3 * std::sin(omega * t - lag); });
    const Transfer found = transfer(time, input, output, frequency, 2e-9, 22e-9);
    near(found.pole / 1e6, 550, 1e-3, "pole (MHz)");
    near(found.gain, gain, 1e-7, "gain");
    near(found.phase, -lag, 1e-7, "phase (rad)");
    throws([&] { transfer(time, output, input, frequency, 2e-9, 22e-9); }, "swapped input and output lead");

    const auto inverted = wave(time, [&](double t) { return 0.44 - gain * 5e-3 * std::sin(omega * t - lag); });
    throws([&] { transfer(time, input, inverted, frequency, 2e-9, 22e-9); }, "an inverted output lags by more than a quarter");
    const auto flat = wave(time, [](double) { return 0.45; });
    throws([&] { transfer(time, flat, output, frequency, 2e-9, 22e-9); }, "an input with no tone");
}

// A control near 0.45 V drifting by 4 mV over the run, with 0.4 mV at 400 MHz, its harmonics and a
// ring's ripple at 6.4 GHz on top
void drifting_control() {
    const auto time = uneven_time();
    const double reference = 400e6, slope = 4e-3 / 22e-9;
    const auto value = wave(time, [&](double t) {
        return 0.452 + slope * (t - 11e-9) + 0.4e-3 * std::sin(2 * pi * reference * t + 1.1) +
               0.25e-3 * std::sin(4 * pi * reference * t) + 0.1e-3 * std::cos(6 * pi * reference * t) +
               2e-3 * std::sin(2 * pi * 6.4e9 * t);
    });
    const Tone found = tone_over_drift(time, value, reference, 1.3e-9, 21.8e-9);
    check(found.periods == 8, "window cut to eight whole periods");
    near(found.amplitude * 1e3, 0.4, 1e-5, "ripple under drift (mV)");
    near(found.phase, 1.1, 1e-4, "ripple phase under drift (rad)");
    near(found.drift, slope, 1e-4 * slope, "drift (V/s)");
    near(found.mean, 0.452 + slope * (0.5 * (1.3e-9 + 1.3e-9 + 20e-9) - 11e-9), 1e-7, "mean (V)");

    // Without the line the drift adds some 0.15 mV
    const Tone plain = tone(time, value, reference, 1.3e-9, 21.8e-9);
    check(std::abs(plain.amplitude - 0.4e-3) > 1000 * std::abs(found.amplitude - 0.4e-3), "the plain tone is spoilt by the drift");

    // A steady control gives the plain tone's answer
    const auto steady = wave(time, [&](double t) { return 0.452 + 0.4e-3 * std::sin(2 * pi * reference * t + 1.1); });
    near(tone_over_drift(time, steady, reference, 1.3e-9, 21.8e-9).amplitude * 1e3, 0.4, 1e-5, "ripple without drift (mV)");
    throws([&] { tone_over_drift(time, steady, reference, 1.3e-9, 5e-9); }, "a drift from one period");
    near(tone_over_drift(time, steady, reference, 1.3e-9, 21.8e-9).drift, 0, 1e-3, "no drift (V/s)");
}

// Pump pulses once a reference period, 0.5 mV high, 100 ps wide between the middles of 20 ps edges,
// on a ramp. The fundamental of that trapezoid train is (2 h / pi) sin(pi w / T) sinc(pi e / T).
void pulse_train() {
    const double reference = 400e6, period = 1 / reference, height = 0.5e-3, width = 100e-12, edge = 20e-12;
    const auto time = signals::grid(30e-9);
    std::vector<double> starts;
    for (double start = 0.3e-9; start < 30e-9; start += period) starts.push_back(start);
    auto value = signals::sample(time, 0, signals::pulses(starts, width, height), edge);
    for (std::size_t point = 0; point < time.size(); ++point) value[point] += 0.45 - 0.1 * time[point] * 1e6;
    const double x = pi * edge / period;
    const double expected = 2 * height / pi * std::sin(pi * width / period) * std::sin(x) / x;
    const Tone found = tone_over_drift(time, value, reference, 2.5e-9, 27.5e-9);
    check(found.periods == 10, "ten whole periods of pulses");
    near(found.amplitude * 1e6, expected * 1e6, 1e-3, "fundamental of the pulse train (uV)");
    near(found.drift, -0.1e6, 1, "ramp under the pulses (V/s)");
}

void sideband() {
    near(fm_sideband_dbc(0.4e-3, 20e9, 400e6), -40, 1e-9, "0.4 mV on 20 GHz/V at 400 MHz (dBc)");
    near(fm_sideband_dbc(0.8e-3, 20e9, 400e6), -40 + 20 * std::log10(2.0), 1e-9, "twice the ripple (dBc)");
    throws([] { fm_sideband_dbc(0, 20e9, 400e6); }, "no ripple");
    throws([] { fm_sideband_dbc(0.4e-3, 0, 400e6); }, "no gain");
    throws([] { fm_sideband_dbc(0.4e-3, 20e9, -400e6); }, "a negative frequency");
}

void bad_input() {
    const auto time = uneven_time();
    const auto value = wave(time, [](double t) { return std::sin(omega * t); });
    throws([] { tone({}, {}, frequency, 0, 1e-9); }, "no samples");
    throws([&] { tone(time, std::vector<double>(value.begin(), value.end() - 1), frequency, 2e-9, 21e-9); }, "lengths differ");
    throws([&] { tone(time, value, frequency, 2e-9, 6e-9); }, "window under one period");
    throws([&] { tone(time, value, frequency, 2e-9, 30e-9); }, "window past the run");
    throws([&] { tone(time, value, 0, 2e-9, 21e-9); }, "zero frequency");
    auto broken = value;
    broken[broken.size() / 2] = std::numeric_limits<double>::quiet_NaN();
    throws([&] { tone(time, broken, frequency, 2e-9, 21e-9); }, "a sample that is not a number");
    auto reordered = time;
    std::swap(reordered[100], reordered[101]);
    throws([&] { tone(reordered, value, frequency, 2e-9, 21e-9); }, "time that does not rise");
}

} // namespace

int main() {
    single_tone();
    ripple();
    single_pole();
    drifting_control();
    pulse_train();
    sideband();
    bad_input();
    std::printf("test_tone: %d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
