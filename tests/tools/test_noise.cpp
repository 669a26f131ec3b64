// Known-answer tests of the noise grid, the edge timing noise, slew and delay.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "checks.hpp"
#include "noise.hpp"
#include "signals.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;

namespace {

constexpr double pi = 3.14159265358979323846;

// Log-spaced sweep from low to high, 40 points a decade, with the given density
template <typename Shape>
Spectrum sweep(double low, double high, Shape shape) {
    Spectrum spectrum;
    const int points = static_cast<int>(std::round(40 * std::log10(high / low)));
    for (int index = 0; index <= points; ++index) {
        const double frequency = low * std::pow(high / low, static_cast<double>(index) / points);
        spectrum.frequency.push_back(frequency);
        spectrum.density.push_back(shape(frequency));
    }
    return spectrum;
}

double relative(double value, double expected) { return std::abs(value / expected - 1); }

// A single pole at 10 GHz over a white level of 1e-14 V^2/Hz
const double level = 1e-14, corner = 10e9;
double lorentzian(double frequency) { return level / (1 + (frequency / corner) * (frequency / corner)); }

void grid_and_interpolation() {
    const Spectrum flicker = sweep(1e5, 1e9, [](double f) { return 1e-12 * 1e6 / f; });
    const GridDensity grid = on_grid(flicker);
    for (std::size_t index = 0; index < grid.size(); ++index)
        check(relative(grid[index], 1e-12 * 1e6 / noise_grid[index]) < 1e-9, "1/f density on the grid point " + std::to_string(index));
    check(relative(density_at(flicker, 3.3e6), 1e-12 / 3.3) < 1e-9, "1/f density between sweep points");
    throws<MeasureError>([&] { density_at(flicker, 5e4); }, "a frequency below the sweep");
    throws<MeasureError>([&] { on_grid(sweep(1e5, 1e8, [](double) { return 1.0; })); }, "a sweep that stops below the grid");
}

void integral_and_bandwidth() {
    const Spectrum whole = sweep(1e5, 1e14, lorentzian);
    const double expected = level * corner * (std::atan(5) - std::atan(200e6 / corner));
    check(relative(integral_between(whole, 200e6, 5 * corner), expected) < 2e-3, "integral of a single pole from 200 MHz to 50 GHz");
    throws<MeasureError>([&] { integral_between(whole, 1e9, 1e9); }, "an empty range");
    throws<MeasureError>([&] { integral_between(sweep(1e5, 1e10, lorentzian), 200e6, 1e11); }, "a range beyond the sweep");
    check(relative(edge_bandwidth(0.7 / 20e-12, 0.7), 0.35 / 16e-12) < 1e-12, "bandwidth of a 16 ps 10 to 90% rise");
    throws<MeasureError>([] { edge_bandwidth(1e10, 0); }, "a swing of zero");
}

void edges_from_voltage() {
    const Spectrum whole = sweep(1e5, 1e14, lorentzian);
    const double slew = 2e10, swing = 0.7, rate = 400e6;
    const double top = 0.35 * slew / (0.8 * swing); // 12.5 GHz
    const EdgeNoise found = voltage_edge_noise(whole, slew, swing, rate);
    const double floor = 2 / rate * level * corner * (std::atan(top / corner) - std::atan(200e6 / corner));
    check(relative(found.density[0], (lorentzian(1e6) + floor) / (slew * slew)) < 2e-3, "edge noise at 1 MHz");
    check(relative(found.density[7], (lorentzian(2e8) + floor) / (slew * slew)) < 2e-3, "edge noise at 200 MHz");
    check(relative(found.rms, std::sqrt(level * corner * std::atan(top / corner)) / slew) < 2e-3, "rms of one edge");
    const EdgeNoise slower = voltage_edge_noise(whole, slew / 2, swing, rate);
    const double slower_floor = 2 / rate * level * corner * (std::atan(top / 2 / corner) - std::atan(200e6 / corner));
    check(relative(slower.density[3], 4 * (lorentzian(1e7) + slower_floor) / (slew * slew)) < 2e-3,
          "half the slew, four times the density over half the bandwidth");
    const EdgeNoise faster = voltage_edge_noise(whole, slew, swing, 2 * rate);
    check(faster.density[3] < found.density[3], "a faster edge rate spreads the alias thinner");
    throws<MeasureError>([&] { voltage_edge_noise(whole, 0, swing, rate); }, "a slew of zero");
    throws<MeasureError>([&] { voltage_edge_noise(whole, slew, swing, 100e6); }, "an edge rate below twice the grid's top");
    throws<MeasureError>([&] { voltage_edge_noise(whole, 1e8, swing, rate); }, "an edge slower than half its rate");
}

void edges_from_current() {
    const double white = 4e-24, knee = 1e8; // A^2/Hz, flicker corner
    const Spectrum current = sweep(1e5, 1e11, [&](double f) { return white * (1 + knee / f); });
    const double duration = 20e-12, charge = 40e-6, rate = 400e6;
    const EdgeNoise found = current_edge_noise(current, duration, charge, rate);
    const double scale = duration / charge, floor = white * duration / (charge * charge * rate);
    check(relative(found.density[0], white * (1 + knee / 1e6) * scale * scale + floor) < 2e-3, "flicker edge noise at 1 MHz");
    check(relative(found.density[7], white * (1 + knee / 2e8) * scale * scale + floor) < 2e-3, "edge noise at 200 MHz");
    check(relative(found.rms, std::sqrt(white * duration / 2) / charge) < 1e-3, "rms of one discharge");
    const EdgeNoise doubled = current_edge_noise(current, duration, 2 * charge, rate);
    check(relative(doubled.density[0], found.density[0] / 4) < 1e-9, "twice the current, a quarter of the density");
    throws<MeasureError>([&] { current_edge_noise(sweep(1e5, 1e8, [](double) { return 1e-24; }), duration, charge, rate); },
                         "a current sweep that stops below 1 GHz");
    throws<MeasureError>([&] { current_edge_noise(current, duration, -charge, rate); }, "a negative current");
}

void flat_sources() {
    const GridDensity thermal = thermal_noise(1e3, 26.85);
    check(relative(thermal[0], 4 * 1.380649e-23 * 300 * 1e3) < 1e-9, "4kTR of 1 kOhm at 300 K");
    check(thermal[0] == thermal[7], "thermal noise is flat");
    check(relative(thermal_noise(2e3, 26.85)[4], 2 * thermal[4]) < 1e-9, "twice the resistance, twice the density");
    const GridDensity reference = reference_noise(-150, 400e6);
    check(relative(reference[3], 2e-15 / std::pow(2 * pi * 400e6, 2)) < 1e-9, "-150 dBc/Hz at 400 MHz as timing");
    check(relative(reference_noise(-140, 400e6)[3], 10 * reference[3]) < 1e-9, "10 dB up, ten times the density");
    throws<MeasureError>([] { thermal_noise(-1, 25); }, "a negative resistance");
    throws<MeasureError>([] { reference_noise(10, 400e6); }, "a floor above the carrier");
}

void spectrum_from_plots() {
    Plot plot;
    plot.name = "Noise Spectral Density Curves";
    plot.variables = {"frequency", "onoise_spectrum"};
    plot.values = {{1e6, 1e7, 1e8}, {2e-9, 1e-9, 5e-10}};
    const Spectrum found = noise_spectrum({plot});
    check(relative(found.density[0], 4e-18) < 1e-12, "the density is the square of onoise");
    Plot transient = plot;
    transient.name = "Transient Analysis";
    throws<MeasureError>([&] { noise_spectrum({transient}); }, "a file without a noise plot");
    Plot falling = plot;
    falling.values[0] = {1e8, 1e7, 1e6};
    throws<MeasureError>([&] { noise_spectrum({falling}); }, "frequencies that fall");
}

void slew_and_delay() {
    const auto time = signals::grid(4e-9);
    // rising in 20 ps at 1 ns and 3 ns, falling in 10 ps at 2 ns
    const auto value = signals::sample(time, 0, {{1e-9, 0.7}, {2e-9, 0}, {3e-9, 0.7}}, 20e-12);
    check(relative(slew(time, value, 0.35, 0.1, Edge::rising, 0, 4e-9), 0.7 / 20e-12) < 1e-6, "rising slew of 0.7 V in 20 ps");
    check(relative(slew(time, value, 0.35, 0.1, Edge::falling, 0, 4e-9), 0.7 / 20e-12) < 1e-6, "falling slew of 0.7 V in 20 ps");
    const auto sharp = signals::sample(time, 0.7, {{2e-9, 0}}, 10e-12);
    check(relative(slew(time, sharp, 0.35, 0.1, Edge::falling, 0, 4e-9), 0.7 / 10e-12) < 1e-6, "falling slew of 0.7 V in 10 ps");
    throws<MeasureError>([&] { slew(time, sharp, 0.35, 0.1, Edge::rising, 0, 4e-9); }, "no rising edge to take a slew from");
    throws<MeasureError>([&] { slew(time, value, 0.35, 0.1, Edge::rising, 1.5e-9, 2.5e-9); }, "no edge inside the window");

    check(relative(mean_delay({0, 1e-9, 2e-9, 3e-9}, {0.5e-9, 2.25e-9}), 0.375e-9) < 1e-9, "mean of two delays");
    check(relative(mean_delay({1e-9, 2e-9}, {0.5e-9, 2.25e-9}), 0.25e-9) < 1e-9, "an effect before every cause is left out");
    throws<MeasureError>([] { mean_delay({3e-9}, {1e-9}); }, "no effect after a cause");
}

} // namespace

int main() {
    grid_and_interpolation();
    integral_and_bandwidth();
    edges_from_voltage();
    edges_from_current();
    flat_sources();
    spectrum_from_plots();
    slew_and_delay();
    return summary();
}
