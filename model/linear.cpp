#include "linear.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

namespace strobe::model {

namespace {

constexpr double pi = 3.14159265358979323846;

Complex laplace(double frequency) { return Complex(0, 2 * pi * frequency); }

} // namespace

LinearLoop linear_loop(const LoopFit& fit, const OperatingPoint& point, int icp_code) {
    if (icp_code < 0 || icp_code >= pump_code_count) throw FitError("no pump code " + std::to_string(icp_code));
    const Channel target = channel(point.channel);
    LinearLoop loop;
    loop.icp = fit.pump(point.channel, icp_code).small_signal();
    loop.ring_slope = point.ring_slope;
    loop.reg_gain = fit.reg_gain;
    loop.reg_pole = fit.reg_bandwidth;
    loop.ratio = target.ratio;
    loop.r = fit.r();
    loop.c1 = fit.c1();
    loop.c2 = fit.c2();
    loop.delay = reference_period / 2;
    loop.output = target.frequency;
    return loop;
}

// BLOCKS AND LOOP

Complex filter_impedance(const LinearLoop& loop, double frequency) {
    const Complex s = laplace(frequency);
    const double series = loop.c1 * loop.c2 / (loop.c1 + loop.c2);
    return (1.0 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1.0 + s * loop.r * series));
}

Complex regulator(const LinearLoop& loop, double frequency) {
    if (loop.reg_pole <= 0) return loop.reg_gain;
    return loop.reg_gain / (1.0 + Complex(0, frequency / loop.reg_pole));
}

Complex open_loop(const LinearLoop& loop, double frequency) {
    const Complex s = laplace(frequency);
    return loop.icp * loop.ring_slope * filter_impedance(loop, frequency) * regulator(loop, frequency) * std::exp(-s * loop.delay) /
           (static_cast<double>(loop.ratio) * s);
}

// TRANSFERS

Complex from_reference(const LinearLoop& loop, double frequency) {
    const Complex gain = open_loop(loop, frequency);
    return static_cast<double>(loop.ratio) * gain / (1.0 + gain);
}

Complex from_ring(const LinearLoop& loop, double frequency) { return 1.0 / (1.0 + open_loop(loop, frequency)); }

Complex from_vreg(const LinearLoop& loop, double frequency) {
    return 2 * pi * loop.ring_slope / laplace(frequency) * from_ring(loop, frequency);
}

Complex from_pump(const LinearLoop& loop, double frequency) {
    return filter_impedance(loop, frequency) * regulator(loop, frequency) * from_vreg(loop, frequency);
}

// The resistor's noise reaches VCTRL through the divider of R and C1 against C2.
Complex from_resistor(const LinearLoop& loop, double frequency) {
    const Complex s = laplace(frequency);
    const Complex at_vctrl = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2);
    return at_vctrl * regulator(loop, frequency) * from_vreg(loop, frequency);
}

// A timing error on a ref or div edge is a phase error of the reference's own cycle, and the
// loop carries it to ck_out as it carries the reference phase. The sign is lost in the noise sums.
Complex from_reference_timing(const LinearLoop& loop, double frequency) {
    return 2 * pi / reference_period * from_reference(loop, frequency);
}

Complex from_output_timing(const LinearLoop& loop, double) { return 2 * pi * loop.output; }

double integrated_jitter(const LinearLoop& loop, const std::function<double(double)>& spectrum,
                         const std::function<Complex(const LinearLoop&, double)>& transfer, double low, double high) {
    if (!(low > 0 && high > low)) throw std::invalid_argument("integration needs 0 < low < high");
    const int points = 4000;
    const double step = std::log(high / low) / points;
    double sum = 0;
    for (int index = 0; index <= points; ++index) {
        const double frequency = low * std::exp(step * index);
        const double weight = (index == 0 || index == points) ? 0.5 : 1.0;
        sum += weight * spectrum(frequency) * std::norm(transfer(loop, frequency)) * frequency * step;
    }
    return std::sqrt(sum) / (2 * pi * loop.output);
}

// CLOSED-LOOP FIGURES

Response closed_loop_response(const LinearLoop& loop) {
    auto magnitude = [&](double log_frequency) {
        return std::abs(from_reference(loop, std::exp(log_frequency))) / loop.ratio;
    };
    const double start = std::log(1e3), stop = std::log(1e10);
    const int points = 7 * 400;
    const double step = (stop - start) / points;

    // peak on the grid, then refined by golden section
    int peak = 0;
    for (int index = 1; index <= points; ++index)
        if (magnitude(start + step * index) > magnitude(start + step * peak)) peak = index;
    double low = start + step * std::max(0, peak - 1), high = start + step * std::min(points, peak + 1);
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    for (int iteration = 0; iteration < 80; ++iteration) {
        const double left = high - golden * (high - low), right = low + golden * (high - low);
        if (magnitude(left) > magnitude(right)) high = right;
        else low = left;
    }
    Response response;
    response.peak_frequency = std::exp(0.5 * (low + high));
    response.peaking_db = 20 * std::log10(std::max(1.0, magnitude(0.5 * (low + high))));

    // first fall through 1/sqrt(2) above the peak
    const double level = 1 / std::sqrt(2.0);
    int index = peak;
    while (index <= points && magnitude(start + step * index) >= level) ++index;
    if (index > points || index == 0) throw std::runtime_error("the closed loop has no -3 dB frequency below 10 GHz");
    low = start + step * (index - 1);
    high = start + step * index;
    for (int iteration = 0; iteration < 80; ++iteration) {
        const double middle = 0.5 * (low + high);
        if (magnitude(middle) >= level) low = middle;
        else high = middle;
    }
    response.bandwidth = std::exp(0.5 * (low + high));
    return response;
}

// The loop in time: the pump's mean current follows the detector error, delayed by a (2, 2)
// Pade section, and the div edge moves against the ring's frequency change.
std::vector<double> step_error(const LinearLoop& loop, double step, const std::vector<double>& times) {
    if (loop.c2 <= 0 || loop.reg_pole <= 0) throw std::invalid_argument("the step response needs C2 and a regulator pole");
    using State = std::array<double, 6>; // v1, v2, vreg, div timing, two delay states
    const double period = static_cast<double>(loop.ratio) / loop.output;
    const double pole = 2 * pi * loop.reg_pole;
    const double tau = loop.delay;

    auto error_of = [&](const State& x) { return x[3] - step; };
    auto delayed = [&](const State& x) {
        const double error = error_of(x);
        return tau > 0 ? error - 12 / tau * x[5] : error;
    };
    auto derivative = [&](const State& x) {
        const double current = loop.icp * delayed(x) / period;
        State d{};
        d[0] = (x[1] - x[0]) / (loop.r * loop.c1);
        d[1] = (current - (x[1] - x[0]) / loop.r) / loop.c2;
        d[2] = pole * (loop.reg_gain * x[1] - x[2]);
        d[3] = -loop.ring_slope * x[2] / loop.output;
        if (tau > 0) {
            d[4] = x[5];
            d[5] = -12 / (tau * tau) * x[4] - 6 / tau * x[5] + error_of(x);
        }
        return d;
    };
    auto advance = [&](const State& x, double h) {
        auto add = [](const State& a, const State& b, double scale) {
            State sum;
            for (std::size_t k = 0; k < a.size(); ++k) sum[k] = a[k] + scale * b[k];
            return sum;
        };
        const State k1 = derivative(x), k2 = derivative(add(x, k1, h / 2)), k3 = derivative(add(x, k2, h / 2)),
                    k4 = derivative(add(x, k3, h));
        State next;
        for (std::size_t k = 0; k < x.size(); ++k) next[k] = x[k] + h / 6 * (k1[k] + 2 * k2[k] + 2 * k3[k] + k4[k]);
        return next;
    };

    std::vector<double> errors;
    State x{};
    double now = 0;
    const double largest = period / 100;
    for (double time : times) {
        if (time < now) throw std::invalid_argument("step response times must not fall");
        while (now < time) {
            const double h = std::min(largest, time - now);
            x = advance(x, h);
            now += h;
        }
        errors.push_back(error_of(x));
    }
    return errors;
}

} // namespace strobe::model
