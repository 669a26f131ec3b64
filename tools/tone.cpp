#include "tone.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>

#include "waveform.hpp"

namespace strobe {

namespace {

constexpr double pi = 3.14159265358979323846;

double interpolate(const std::vector<double>& time, const std::vector<double>& value, std::size_t point, double moment) {
    const double step = time[point] - time[point - 1];
    return value[point - 1] + (value[point] - value[point - 1]) * (moment - time[point - 1]) / step;
}

// Integral of the straight piece from (start, v0) to (end, v1) against exp(i omega t), in closed form
std::complex<double> piece(double start, double end, double v0, double v1, double omega) {
    const std::complex<double> j(0, 1);
    const double width = end - start, angle = omega * width;
    const std::complex<double> first = std::polar(1.0, omega * start), last = std::polar(1.0, omega * end);
    const std::complex<double> change = first * std::complex<double>(-2 * std::sin(angle / 2) * std::sin(angle / 2), std::sin(angle));
    return (v1 * last - v0 * first) / (j * omega) + (v1 - v0) / width * change / (omega * omega);
}

// Whole periods of a checked run from `from`, and the pieces of the samples inside them
struct Window {
    double from = 0, to = 0;
    int periods = 0;
    std::vector<std::array<double, 4>> pieces; // start, end, value at start, value at end
};

Window whole_periods(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from, double to) {
    if (time.size() != value.size() || time.size() < 2) throw MeasureError("too few points for a tone");
    if (!(frequency > 0) || !std::isfinite(frequency)) throw MeasureError("the tone frequency must be positive");
    for (std::size_t point = 0; point < time.size(); ++point) {
        if (!std::isfinite(time[point]) || !std::isfinite(value[point])) throw MeasureError("a sample is not a number");
        if (point > 0 && !(time[point] > time[point - 1])) throw MeasureError("time does not rise");
    }
    const double slack = 1e-9 * (time.back() - time.front());
    if (!(to > from) || from < time.front() - slack || to > time.back() + slack) throw MeasureError("tone window outside the run");

    Window window;
    window.from = std::max(from, time.front());
    window.periods = static_cast<int>(std::floor((to - window.from) * frequency + 1e-9));
    if (window.periods < 1) throw MeasureError("the tone window holds less than one period");
    window.to = std::min(window.from + window.periods / frequency, time.back());

    for (std::size_t point = 1; point < time.size(); ++point) {
        double start = time[point - 1], end = time[point];
        if (end <= window.from || start >= window.to) continue;
        double v0 = value[point - 1], v1 = value[point];
        if (start < window.from) {
            v0 = interpolate(time, value, point, window.from);
            start = window.from;
        }
        if (end > window.to) {
            v1 = interpolate(time, value, point, window.to);
            end = window.to;
        }
        window.pieces.push_back({start, end, v0, v1});
    }
    return window;
}

} // namespace

Tone tone(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from, double to) {
    const Window window = whole_periods(time, value, frequency, from, to);
    const double omega = 2 * pi * frequency, span = window.to - window.from;
    std::complex<double> sum = 0;
    double area = 0;
    for (const auto& [start, end, v0, v1] : window.pieces) {
        sum += piece(start, end, v0, v1, omega);
        area += 0.5 * (v0 + v1) * (end - start);
    }

    // v = mean + a cos(wt) + b sin(wt) = mean + A sin(wt + phase)
    Tone result;
    const double a = 2 * sum.real() / span, b = 2 * sum.imag() / span;
    result.amplitude = std::hypot(a, b);
    result.phase = std::atan2(a, b);
    result.mean = area / span;
    result.periods = window.periods;
    return result;
}

Tone tone_over_drift(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from,
                     double to) {
    const Window window = whole_periods(time, value, frequency, from, to);
    if (window.periods < 2) throw MeasureError("the drift needs two whole periods");
    const double omega = 2 * pi * frequency, span = window.to - window.from, centre = 0.5 * (window.from + window.to);

    // DRIFT
    // A periodic ripple adds the same to every period's average, so the line through the averages
    // at the periods' centres is the drift alone, whatever the ripple's harmonics.
    double sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (int period = 0; period < window.periods; ++period) {
        const double start = window.from + period / frequency, end = window.from + (period + 1) / frequency;
        const double x = 0.5 * (start + end) - centre, y = average(time, value, start, std::min(end, window.to));
        sum_x += x;
        sum_y += y;
        sum_xx += x * x;
        sum_xy += x * y;
    }
    const double count = window.periods;
    const double slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);

    // TONE OF WHAT THE LINE LEAVES
    std::complex<double> sum = 0;
    double area = 0;
    for (const auto& [start, end, v0, v1] : window.pieces) {
        sum += piece(start, end, v0, v1, omega);
        area += 0.5 * (v0 + v1) * (end - start);
    }
    sum -= slope * piece(window.from, window.to, window.from - centre, window.to - centre, omega);

    Tone result;
    const double a = 2 * sum.real() / span, b = 2 * sum.imag() / span;
    result.amplitude = std::hypot(a, b);
    result.phase = std::atan2(a, b);
    result.mean = area / span;
    result.drift = slope;
    result.periods = window.periods;
    return result;
}

double fm_sideband_dbc(double amplitude, double gain, double frequency) {
    if (!(amplitude > 0) || !std::isfinite(amplitude)) throw MeasureError("no tone to carry to the output");
    if (!(gain > 0) || !std::isfinite(gain)) throw MeasureError("the control gain must be positive");
    if (!(frequency > 0) || !std::isfinite(frequency)) throw MeasureError("the tone frequency must be positive");
    return 20 * std::log10(gain * amplitude / (2 * frequency));
}

Transfer transfer(const std::vector<double>& time, const std::vector<double>& input, const std::vector<double>& output,
                  double frequency, double from, double to) {
    const Tone in = tone(time, input, frequency, from, to);
    const Tone out = tone(time, output, frequency, from, to);
    if (!(in.amplitude > 0)) throw MeasureError("the input holds no tone at that frequency");
    Transfer result;
    result.gain = out.amplitude / in.amplitude;
    result.phase = std::remainder(out.phase - in.phase, 2 * pi);
    if (result.phase <= -pi) result.phase += 2 * pi;
    if (!(result.phase < 0)) throw MeasureError("the output leads the input, which no single pole gives");
    if (!(result.phase > -pi / 2)) throw MeasureError("the output lags by a quarter period or more, which no single pole gives");
    result.pole = frequency / std::tan(-result.phase);
    return result;
}

} // namespace strobe
