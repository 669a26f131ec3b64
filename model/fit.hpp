#pragma once

#include <array>
#include <iosfwd>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace strobe::model {

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 8;
constexpr int code_count = 8;
constexpr int pump_code_count = 16;
constexpr int segment_count = 4;
constexpr int channel_count = 4;

// Lines of "key = value ...", with # comments. A key that fit_from never reads is an error, so a
// misspelt key cannot stand in for a missing one.
class FitFile {
public:
    static FitFile read(const std::string& path);
    static FitFile parse(std::istream& in, const std::string& source);

    std::string text(const std::string& key) const;
    double number(const std::string& key) const;
    std::vector<double> numbers(const std::string& key, std::size_t count) const;
    std::size_t count(const std::string& key) const;
    void check_all_read() const;
    const std::string& source() const { return source_; }

private:
    const std::vector<std::string>& tokens(const std::string& key) const;

    std::string source_;
    std::map<std::string, std::vector<std::string>> entries_;
    std::map<std::string, int> lines_;
    mutable std::set<std::string> read_;
};

// Quadratic least-squares fit of frequency against VREG over the measured points. Outside them
// the curve goes on along its end tangent, and it never goes below zero.
class RingCurve {
public:
    RingCurve() = default;
    RingCurve(const std::vector<double>& vreg, const std::vector<double>& frequency);

    double frequency(double vreg) const;
    double slope(double vreg) const;
    double vreg_for(double frequency) const;
    double low() const { return low_; }
    double high() const { return high_; }

private:
    double inside(double vreg) const;
    double inside_slope(double vreg) const;

    double centre_ = 0, a_ = 0, b_ = 0, c_ = 0; // f = a + b (v - centre) + c (v - centre)^2
    double low_ = 0, high_ = 0;
};

// Net charge of a reference cycle against the error at the detector (div less ref). On each side
// of zero the slope is the gain at zero error and falls to the wide slope over a few knees, as the
// detector and pump's charge runs bend.
struct PumpSide {
    double gain = 0, wide = 0; // A
    double knee = 0;           // s
    double extra(double beyond) const; // charge above wide * beyond for a pulse this much past the reset
};

struct PumpLaw {
    double zero = 0; // C, with ref and div aligned
    PumpSide up, down;

    double charge(double error) const;
    double small_signal() const { return 0.5 * (up.gain + down.gain); }
};

// SI units throughout: V, Hz, A, s, ohm, F.
struct LoopFit {
    std::string corner;
    double rscale = 1, cscale = 1, vdd = 0;

    std::array<RingCurve, band_count> ring;

    double reg_gain = 1, reg_offset = 0, reg_bandwidth = 0, reg_dropout = 0;
    std::array<double, segment_count - 1> reg_ceiling{}; // VREG held with 1, 2 and 3 segments on

    double ilfd_vreg = 0;
    std::array<std::array<double, code_count>, band_count> ilfd_free{}, ilfd_lock_low{}, ilfd_lock_high{};
    std::array<RingCurve, band_count> ilfd_track; // free-running code 4 against VREG, on the ring's points
    double ilfd_below_pull = 0;

    double pfd_reset = 0;
    double pfd_blind_ref = 0, pfd_blind_div = 0; // an edge this soon after the edge that starts a reset is lost

    std::array<double, pump_code_count> pump_up{}, pump_down{}; // steady, which scale the laws
    std::array<int, channel_count> pump_code{};                 // of each channel's charge runs
    std::array<PumpLaw, channel_count> pump_law{};              // at the channel's lock and code
    double pump_offset = 0; // lag of the detector's ref input

    double filter_r = 0, filter_c1 = 0, filter_c2 = 0; // nominal, before rscale and cscale
    double filter_leak = 0;                            // drawn from VCTRL
    double vmid = 0, precharge_tau = 0;

    double r() const { return filter_r * rscale; }
    double c1() const { return filter_c1 * cscale; }
    double c2() const { return filter_c2 * cscale; }
    double ring_frequency(int band, double vreg) const;
    PumpLaw pump(int channel, int code) const;
    double ilfd_frequency(int band, int code, double vreg) const;
};

LoopFit fit_from(const FitFile& file);
LoopFit read_fit(const std::string& path);

} // namespace strobe::model
