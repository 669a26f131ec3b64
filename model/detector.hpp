#pragma once

#include <vector>

#include "fit.hpp"

namespace strobe::model {

// Tri-state detector of two flip-flops. A rising edge sets its own flop, and a set flop holds until
// the reset whatever its input does. Once both are set the reset lands a pulse width later and
// clears both. An edge that comes within its input's blind time of the edge that started the reset
// is lost, because its flop has not yet recovered from the reset.
class PhaseDetector {
public:
    void set_blind(double ref_side, double div_side);
    void clear_all();
    bool ref_rise(double time); // true when this edge starts the reset
    bool div_rise(double time);
    void reset_lands();

    bool up() const { return up_; }
    bool down() const { return down_; }
    bool resetting() const { return resetting_; }
    double reset_start() const { return reset_start_; }

    // The pulses carry the law's wide slopes, and the rest of the law's charge lands with the reset.
    double current(const PumpLaw& law) const;
    double reset_charge(const PumpLaw& law, double reset, double time) const;

private:
    bool set(bool& flop, double& start, double time, double blind);

    bool up_ = false, down_ = false, resetting_ = false;
    double up_start_ = 0, down_start_ = 0;
    double reset_start_ = -1e300;
    double blind_up_ = 0, blind_down_ = 0;
};

// A law whose charge is that of steady currents switched by the pulses, overlap included
PumpLaw steady_law(double up, double down, double reset);

struct DetectorRun {
    double mean = 0; // A, up positive
    int up_pulses = 0, down_pulses = 0, resets = 0;
    int near_blind = 0; // edges within the margin of their blind time, over the whole run
};

struct DetectorTiming {
    double reset = 0;                     // s
    double blind_ref = 0, blind_div = 0;  // s, from the edge that starts a reset
    double margin = 0;                    // s, for near_blind
};

// The detector from both flops clear at time zero, driven by the rising edges at its pins, and
// its mean pump current over [from, to]
DetectorRun detector_current(const PumpLaw& law, const DetectorTiming& timing, const std::vector<double>& ref,
                             const std::vector<double>& div, double from, double to);

} // namespace strobe::model
