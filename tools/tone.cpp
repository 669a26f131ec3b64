#include "tone.hpp"

#include <algorithm>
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

} // namespace

Tone tone(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from, double to) {
    if (time.size() != value.size() || time.size() < 2) throw MeasureError("too few points for a tone");
    if (!(frequency > 0) || !std::isfinite(frequency)) throw MeasureError("the tone frequency must be positive");
    for (std::size_t point = 0; point < time.size(); ++point) {
        if (!std::isfinite(time[point]) || !std::isfinite(value[point])) throw MeasureError("a sample is not a number");
        if (point > 0 && !(time[point] > time[point - 1])) throw MeasureError("time does not rise");
    }
    const double slack = 1e-9 * (time.back() - time.front());
    if (!(to > from) || from < time.front() - slack || to > time.back() + slack) throw MeasureError("tone window outside the run");
    from = std::max(from, time.front());

    // WHOLE PERIODS
    Tone result;
    result.periods = static_cast<int>(std::floor((to - from) * frequency + 1e-9));
    if (result.periods < 1) throw MeasureError("the tone window holds less than one period");
    to = std::min(from + result.periods / frequency, time.back());
    const double span = to - from;

    // Each straight piece v0 + k (t - t0) is integrated against exp(i w t) in closed form.
    const double omega = 2 * pi * frequency;
    const std::complex<double> j(0, 1);
    std::complex<double> sum = 0;
    double area = 0;
    for (std::size_t point = 1; point < time.size(); ++point) {
        double start = time[point - 1], end = time[point];
        if (end <= from || start >= to) continue;
        double v0 = value[point - 1], v1 = value[point];
        if (start < from) {
            v0 = interpolate(time, value, point, from);
            start = from;
        }
        if (end > to) {
            v1 = interpolate(time, value, point, to);
            end = to;
        }
        const double width = end - start, angle = omega * width;
        const std::complex<double> first = std::polar(1.0, omega * start), last = std::polar(1.0, omega * end);
        const std::complex<double> change = first * std::complex<double>(-2 * std::sin(angle / 2) * std::sin(angle / 2), std::sin(angle));
        sum += (v1 * last - v0 * first) / (j * omega) + (v1 - v0) / width * change / (omega * omega);
        area += 0.5 * (v0 + v1) * width;
    }

    // v = mean + a cos(wt) + b sin(wt) = mean + A sin(wt + phase)
    const double a = 2 * sum.real() / span, b = 2 * sum.imag() / span;
    result.amplitude = std::hypot(a, b);
    result.phase = std::atan2(a, b);
    result.mean = area / span;
    return result;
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
