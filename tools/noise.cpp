#include "noise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

#include "waveform.hpp"

namespace strobe {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

} // namespace

Spectrum noise_spectrum(const std::vector<Plot>& plots) {
    for (const auto& plot : plots) {
        if (lower(plot.name).find("noise spectral density") == std::string::npos) continue;
        Spectrum spectrum;
        spectrum.frequency = plot["frequency"];
        for (double root : plot["onoise_spectrum"]) spectrum.density.push_back(root * root);
        if (spectrum.frequency.size() < 2) throw MeasureError("the noise sweep has fewer than two points");
        for (std::size_t point = 0; point < spectrum.frequency.size(); ++point) {
            if (!(spectrum.frequency[point] > 0)) throw MeasureError("a noise frequency is not positive");
            if (point > 0 && !(spectrum.frequency[point] > spectrum.frequency[point - 1]))
                throw MeasureError("the noise frequencies do not rise");
        }
        return spectrum;
    }
    throw MeasureError("no noise spectrum plot");
}

double density_at(const Spectrum& spectrum, double frequency) {
    const auto& f = spectrum.frequency;
    const auto& s = spectrum.density;
    const double slack = 1e-9;
    if (frequency < f.front() * (1 - slack) || frequency > f.back() * (1 + slack))
        throw MeasureError("frequency " + std::to_string(frequency) + " Hz outside the noise sweep");
    std::size_t upper = std::upper_bound(f.begin(), f.end(), frequency) - f.begin();
    upper = std::clamp<std::size_t>(upper, 1, f.size() - 1);
    const std::size_t lower_point = upper - 1;
    if (s[lower_point] <= 0 || s[upper] <= 0) {
        const double share = (frequency - f[lower_point]) / (f[upper] - f[lower_point]);
        return s[lower_point] + share * (s[upper] - s[lower_point]);
    }
    const double share = std::log(frequency / f[lower_point]) / std::log(f[upper] / f[lower_point]);
    return std::exp(std::log(s[lower_point]) + share * std::log(s[upper] / s[lower_point]));
}

GridDensity on_grid(const Spectrum& spectrum) {
    GridDensity grid{};
    for (std::size_t index = 0; index < noise_grid.size(); ++index) grid[index] = density_at(spectrum, noise_grid[index]);
    return grid;
}

double integral_between(const Spectrum& spectrum, double from, double to) {
    const auto& f = spectrum.frequency;
    if (!(to > from)) throw MeasureError("an empty integration range");
    const double low = density_at(spectrum, from), high = density_at(spectrum, to);
    double sum = 0, last_f = from, last_s = low;
    for (std::size_t point = 0; point < f.size(); ++point) {
        if (f[point] <= from || f[point] >= to) continue;
        sum += 0.5 * (last_s + spectrum.density[point]) * (f[point] - last_f);
        last_f = f[point];
        last_s = spectrum.density[point];
    }
    return sum + 0.5 * (last_s + high) * (to - last_f);
}

double edge_bandwidth(double slew, double swing) {
    if (!(slew > 0) || !(swing > 0)) throw MeasureError("slew and swing must be positive");
    return 0.35 * slew / (0.8 * swing);
}

EdgeNoise voltage_edge_noise(const Spectrum& voltage, double slew, double swing, double rate) {
    if (!(rate > 0)) throw MeasureError("the edge rate must be positive");
    const double nyquist = rate / 2, top = edge_bandwidth(slew, swing);
    if (nyquist < noise_grid.back()) throw MeasureError("the edge rate is too low for the grid");
    if (top <= nyquist) throw MeasureError("an edge slower than half its own rate");
    const double floor = 2 / rate * integral_between(voltage, nyquist, top);
    EdgeNoise found;
    const GridDensity grid = on_grid(voltage);
    for (std::size_t index = 0; index < grid.size(); ++index) found.density[index] = (grid[index] + floor) / (slew * slew);
    found.rms = std::sqrt(integral_between(voltage, voltage.frequency.front(), top)) / slew;
    return found;
}

EdgeNoise current_edge_noise(const Spectrum& current, double duration, double charge_current, double rate) {
    if (!(duration > 0) || !(charge_current > 0) || !(rate > 0)) throw MeasureError("duration, current and rate must be positive");
    if (rate / 2 < noise_grid.back()) throw MeasureError("the edge rate is too low for the grid");
    if (current.frequency.back() < 1e9) throw MeasureError("the current noise sweep must reach 1 GHz for its white level");
    const double white = current.density.back();
    const double scale = duration / charge_current;
    const double floor = white * duration / (charge_current * charge_current * rate);
    EdgeNoise found;
    const GridDensity grid = on_grid(current);
    for (std::size_t index = 0; index < grid.size(); ++index) found.density[index] = grid[index] * scale * scale + floor;
    found.rms = std::sqrt(white * duration / 2) / charge_current;
    return found;
}

GridDensity thermal_noise(double ohms, double celsius) {
    const double kelvin = celsius + 273.15;
    if (!(ohms > 0) || !(kelvin > 0)) throw MeasureError("resistance and absolute temperature must be positive");
    GridDensity grid{};
    grid.fill(4 * boltzmann * kelvin * ohms);
    return grid;
}

GridDensity reference_noise(double dbc_per_hz, double carrier) {
    if (!(carrier > 0)) throw MeasureError("the carrier must be positive");
    if (!(dbc_per_hz < 0)) throw MeasureError("a phase-noise floor must lie below the carrier");
    const double omega = 2 * pi * carrier;
    GridDensity grid{};
    grid.fill(2 * std::pow(10.0, dbc_per_hz / 10) / (omega * omega));
    return grid;
}

} // namespace strobe
