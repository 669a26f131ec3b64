#pragma once

#include <string>
#include <vector>

#include "raw_file.hpp"
#include "stimulus.hpp"

namespace strobe {

struct GateFigures {
    double min_pulse_pct = 0; // shortest high or low time of ck_out, as a share of the period
    int pulses = 0;
    double duty_pct = 0;      // mean over steady output cycles
    double ck_duty_pct = 0;   // of the clock into the gate, after reset is released
    double delay_ps = 0;      // from the last ck rise to the ck_out rise, mean over steady cycles
    double reset_level_pct = 0;
    double ripple_pct = 0;
    int changes = 0;          // channel changes checked
    double change_level_pct = 0; // highest ck_out at the reset of a channel change
    double stop_periods = 0;     // longest time from en falling to the last ck_out fall
    std::vector<std::string> errors;
};

// Reads v(vdd), v(ck) and v(ck_out). The first 0.5 ns, where vdd ramps, is left out.
GateFigures gate_figures(const Plot& plot, const std::vector<GateEvent>& events, double period);

// Figures of a sequence run in parts: the worst of each figure, with counts and errors summed.
// A duty is worst furthest from 50%.
GateFigures worst_of(const std::vector<GateFigures>& parts);

} // namespace strobe
