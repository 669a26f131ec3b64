#include "noise.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace strobe::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr double kelvin = 273.15;

std::string channel_key(const char* prefix, int channel_index, const char* suffix) {
    return std::string(prefix) + std::to_string(channel_index) + suffix;
}

} // namespace

// DENSITY ON THE GRID

Density::Density(const std::array<double, noise_points>& values) : values_(values) {
    for (double value : values_)
        if (!(value >= 0) || !std::isfinite(value)) throw FitError("a noise density must be finite and not negative");
}

double Density::at(double frequency) const {
    // The integration's last point can land a rounding step past the grid's end.
    const double slack = 1e-9;
    if (!(frequency >= noise_grid.front() * (1 - slack) && frequency <= noise_grid.back() * (1 + slack)))
        throw std::out_of_range("noise density asked for at " + std::to_string(frequency) + " Hz, off the 1 to 200 MHz grid");
    std::size_t upper = 1;
    while (upper + 1 < noise_points && frequency > noise_grid[upper]) ++upper;
    const double f0 = noise_grid[upper - 1], f1 = noise_grid[upper];
    const double v0 = values_[upper - 1], v1 = values_[upper];
    if (v0 <= 0 || v1 <= 0) return v0 + (v1 - v0) * (frequency - f0) / (f1 - f0);
    const double share = std::log(frequency / f0) / std::log(f1 / f0);
    return v0 * std::pow(v1 / v0, share);
}

// NOISE FILE

const char* source_name(Source source) {
    switch (source) {
    case Source::ring: return "ring";
    case Source::ilfd: return "ilfd";
    case Source::tspc: return "tspc";
    case Source::detector: return "detector";
    case Source::pump: return "pump";
    case Source::vreg: return "vreg";
    case Source::resistor: return "resistor";
    case Source::buffer: return "buffer";
    case Source::reference: return "reference";
    }
    return "?";
}

const Density& NoiseFile::density(Source source, int channel_index) const {
    channel(channel_index); // throws for a channel that does not exist
    switch (source) {
    case Source::ring: return ring[channel_index];
    case Source::ilfd: return ilfd[channel_index];
    case Source::tspc: return tspc[channel_index];
    case Source::detector: return detector;
    case Source::pump: return pump;
    case Source::vreg: return vreg;
    case Source::resistor: return resistor;
    case Source::buffer: return buffer[channel_index];
    case Source::reference: return reference;
    }
    throw std::logic_error("unknown noise source");
}

NoiseFile noise_from(const FitFile& file) {
    NoiseFile noise;
    const std::string& source = file.source();
    auto fail = [&](const std::string& key, const std::string& why) { throw FitError(source + ": " + key + ": " + why); };

    // GRID
    const std::string grid_key = "noise_frequency_hz";
    const auto grid = file.numbers(grid_key, noise_points);
    for (std::size_t index = 0; index < noise_points; ++index)
        if (std::abs(grid[index] / noise_grid[index] - 1) > 1e-9)
            fail(grid_key, "must be exactly 1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8");

    noise.temperature = file.number("noise_temp_c");
    if (noise.temperature < -kelvin) fail("noise_temp_c", "lies below absolute zero");

    auto density = [&](const std::string& key) {
        const auto values = file.numbers(key, noise_points);
        std::array<double, noise_points> copy{};
        for (std::size_t index = 0; index < noise_points; ++index) {
            if (values[index] < 0) fail(key, "a density cannot be negative");
            copy[index] = values[index];
        }
        return Density(copy);
    };

    // OSCILLATORS
    for (int index = 0; index < channel_count; ++index) {
        noise.ring[index] = density(channel_key("ring_ch", index, "_rad2_per_hz"));
        noise.ilfd[index] = density(channel_key("ilfd_ch", index, "_s2_per_hz"));
    }

    // CIRCUITS
    for (int index = 0; index < channel_count; ++index) {
        noise.tspc[index] = density(channel_key("tspc_ch", index, "_s2_per_hz"));
        noise.buffer[index] = density(channel_key("buffer_ch", index, "_s2_per_hz"));
    }
    noise.detector = density("detector_s2_per_hz");
    noise.pump = density("pump_a2_per_hz");
    noise.vreg = density("vreg_v2_per_hz");
    noise.resistor = density("resistor_v2_per_hz");
    noise.reference = density("reference_s2_per_hz");

    // A rejection below zero would mean the regulator amplifies the supply at 10 MHz, which is
    // far likelier to be a sign slip in the bench than a measurement.
    noise.vreg_rejection_db = file.number("vreg_supply_rejection_10mhz_db");
    if (noise.vreg_rejection_db < 0) fail("vreg_supply_rejection_10mhz_db", "is given in positive dB of rejection");

    file.check_all_read();
    return noise;
}

NoiseFile read_noise(const std::string& path) { return noise_from(FitFile::read(path)); }

void check_resistor_line(const NoiseFile& noise, const LoopFit& fit) {
    const double expected = 4 * boltzmann * (noise.temperature + kelvin) * fit.r();
    for (std::size_t index = 0; index < noise_points; ++index) {
        const double value = noise.resistor.values()[index];
        if (std::abs(value / expected - 1) > 0.02) {
            char message[200];
            std::snprintf(message, sizeof message, "resistor_v2_per_hz: %.4g V^2/Hz at %.3g Hz is not 4kTR = %.4g for %.1f ohm at %.1f C",
                          value, noise_grid[index], expected, fit.r(), noise.temperature);
            throw FitError(message);
        }
    }
}

// JITTER BUDGET

Complex source_transfer(Source source, const LinearLoop& loop, double frequency) {
    switch (source) {
    case Source::ring: return from_ring(loop, frequency);
    case Source::ilfd:
    case Source::tspc:
    case Source::detector:
    case Source::reference: return from_reference_timing(loop, frequency);
    case Source::pump: return from_pump(loop, frequency);
    case Source::vreg: return from_vreg(loop, frequency);
    case Source::resistor: return from_resistor(loop, frequency);
    case Source::buffer: return from_output_timing(loop, frequency);
    }
    throw std::logic_error("unknown noise source");
}

double output_phase(Source source, const NoiseFile& noise, int channel_index, const LinearLoop& loop, double frequency) {
    return noise.density(source, channel_index).at(frequency) * std::norm(source_transfer(source, loop, frequency));
}

ChannelJitter channel_jitter(const NoiseFile& noise, int channel_index, const LinearLoop& loop, double low, double high) {
    ChannelJitter jitter;
    double sum = 0;
    for (std::size_t index = 0; index < source_count; ++index) {
        const Source source = sources[index];
        const Density& density = noise.density(source, channel_index);
        jitter.by_source[index] = integrated_jitter(
            loop, [&](double frequency) { return density.at(frequency); },
            [source](const LinearLoop& at, double frequency) { return source_transfer(source, at, frequency); }, low, high);
        sum += jitter.by_source[index] * jitter.by_source[index];
    }
    jitter.total = std::sqrt(sum);
    return jitter;
}

double ripple_jitter(const LinearLoop& loop, double rejection_db, double amplitude, double frequency) {
    const double at_vreg = amplitude * std::pow(10.0, -rejection_db / 20);
    const double phase = at_vreg * std::abs(from_vreg(loop, frequency));
    return 2 * phase / (2 * pi * loop.output);
}

} // namespace strobe::model
