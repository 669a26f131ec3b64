#pragma once

#include <array>
#include <cstddef>
#include <string>

#include "blocks.hpp"
#include "fit.hpp"
#include "linear.hpp"

namespace strobe::model {

constexpr std::size_t noise_points = 8;
constexpr std::array<double, noise_points> noise_grid = {1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8, 2e8}; // Hz

// One-sided density on the noise grid, log-log between its points. A segment with a zero end is
// taken as a straight line, since its logarithm does not exist.
class Density {
public:
    Density() = default;
    explicit Density(const std::array<double, noise_points>& values);

    double at(double frequency) const;
    const std::array<double, noise_points>& values() const { return values_; }

private:
    std::array<double, noise_points> values_{};
};

// SOURCES
enum class Source { ring, ilfd, tspc, detector, pump, vreg, resistor, buffer, reference };
constexpr std::size_t source_count = 9;
constexpr std::array<Source, source_count> sources = {Source::ring,  Source::ilfd,     Source::tspc,
                                                      Source::detector, Source::pump, Source::vreg,
                                                      Source::resistor, Source::buffer, Source::reference};
const char* source_name(Source source);

// Ring in rad^2/Hz at ck_out, VREG and the resistor in V^2/Hz, the pump in A^2/Hz and the
// timing sources in s^2/Hz.
struct NoiseFile {
    double temperature = 0; // C
    std::array<Density, channel_count> ring, ilfd, tspc, buffer;
    Density detector, pump, vreg, resistor, reference;
    double vreg_rejection_db = 0; // supply to VREG at 10 MHz

    const Density& density(Source source, int channel_index) const;
};

NoiseFile noise_from(const FitFile& file);
NoiseFile read_noise(const std::string& path);

// The resistor line must be 4kTR of the fit's own R at the file's temperature.
void check_resistor_line(const NoiseFile& noise, const LoopFit& fit);

// JITTER BUDGET
Complex source_transfer(Source source, const LinearLoop& loop, double frequency); // to ck_out phase, rad

// Output phase density of one source at ck_out, rad^2/Hz
double output_phase(Source source, const NoiseFile& noise, int channel_index, const LinearLoop& loop, double frequency);

struct ChannelJitter {
    std::array<double, source_count> by_source{}; // rms, s
    double total = 0;                             // root-sum-square of the sources, s
};

ChannelJitter channel_jitter(const NoiseFile& noise, int channel_index, const LinearLoop& loop, double low, double high);

// Peak-to-peak timing at ck_out for a supply tone of the given amplitude, carried to VREG by
// the regulator's rejection and then through from_vreg.
double ripple_jitter(const LinearLoop& loop, double rejection_db, double amplitude, double frequency);

} // namespace strobe::model
