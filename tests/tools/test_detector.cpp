// Known-answer tests of the detector's output peaks and charge gain.
#include <string>
#include <utility>
#include <vector>

#include "checks.hpp"
#include "detector.hpp"
#include "signals.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;
using namespace signals;

int main() {
    const double vdd = 0.7;
    const auto time = grid(400e-12);

    // HIGH-GOING PULSE
    // 10 ps edges to 0.68 V: above 95% of the supply (0.665 V) from 109.78 to 140.22 ps
    const auto up = sample(time, 0, {{100e-12, 0.68}, {140e-12, 0}});
    auto found = output_peak(time, up, Swing::high, vdd, 50e-12, 300e-12, 0.95);
    near(found.peak, 0.68 / 0.7, 1e-9, "peak of a high-going pulse");
    near(found.dwell, 50e-12 - 2 * 10e-12 * 0.665 / 0.68, 0.02e-12, "time above 95% of the supply");

    // LOW-GOING PULSE
    const auto upb = sample(time, vdd, {{100e-12, 0.7 - 0.68}, {140e-12, vdd}});
    found = output_peak(time, upb, Swing::low, vdd, 50e-12, 300e-12, 0.95);
    near(found.peak, 0.68 / 0.7, 1e-9, "a low-going pulse measured down from the supply");
    near(found.dwell, 50e-12 - 2 * 10e-12 * 0.665 / 0.68, 0.02e-12, "time below 5% of the supply");

    // RUNT AND WINDOW
    const auto runt = sample(time, 0, {{100e-12, 0.3}, {115e-12, 0}});
    found = output_peak(time, runt, Swing::high, vdd, 50e-12, 300e-12, 0.95);
    near(found.peak, 0.3 / 0.7, 1e-9, "a runt gives its own height");
    near(found.dwell, 0, 1e-18, "a runt never reaches 95%");
    found = output_peak(time, up, Swing::high, vdd, 200e-12, 300e-12, 0.95);
    near(found.peak, 0, 1e-9, "a window after the pulse sees the idle rail");
    found = output_peak(time, up, Swing::high, vdd, 120e-12, 130e-12, 0.95);
    near(found.dwell, 10e-12, 1e-15, "a window inside the flat top dwells throughout");
    throws<MeasureError>([&] { output_peak(time, up, Swing::high, vdd, 300e-12, 500e-12, 0.95); }, "a window past the run");
    throws<MeasureError>([&] { output_peak(time, up, Swing::high, 0, 50e-12, 300e-12, 0.95); }, "no supply");
    throws<MeasureError>([&] { output_peak(time, up, Swing::high, vdd, 50e-12, 300e-12, 1.2); }, "a share above one");

    // LINEAR GAIN
    std::vector<std::pair<double, double>> points;
    for (int step = -8; step <= 8; ++step) points.push_back({step * 2.5e-12, 15e-6 * step * 2.5e-12 + 1e-18});
    auto gain = charge_gain(points);
    near(gain.end_slope, 15e-6, 1e-12, "end-to-end slope of a linear detector");
    near(gain.linearity, 1, 1e-6, "a linear detector has no dead zone");

    // DEAD ZONE
    // No charge within 2.5 ps of zero, then the full slope: the pairs around zero are flat.
    points.clear();
    for (int step = -8; step <= 8; ++step) {
        const double offset = step * 2.5e-12;
        const double dead = std::max(0.0, std::abs(offset) - 2.5e-12) * (offset < 0 ? -1 : 1);
        points.push_back({offset, 15e-6 * dead});
    }
    std::swap(points.front(), points.back());
    gain = charge_gain(points);
    near(gain.min_slope, 0, 1e-12, "flat pairs inside the dead zone");
    near(gain.min_at, -1.25e-12, 1e-18, "the first flat pair lies just below zero");
    near(gain.end_slope, 15e-6 * 17.5 / 20, 1e-12, "the dead zone lowers the end-to-end slope");
    near(gain.max_slope, 15e-6, 1e-12, "full slope outside the dead zone");
    near(gain.linearity, 0, 1e-9, "a dead zone gives no gain");

    // BAD SWEEPS
    throws<MeasureError>([] { charge_gain({{0, 0}, {1e-12, 1e-18}}); }, "two offsets");
    throws<MeasureError>([] { charge_gain({{0, 0}, {0, 1e-18}, {1e-12, 2e-18}}); }, "a repeated offset");
    throws<MeasureError>([] { charge_gain({{-1e-12, 1e-18}, {0, 0}, {1e-12, -1e-18}}); }, "a falling charge");
    return summary();
}
