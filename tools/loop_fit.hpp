// The loop model's fit file, made from the block runs of the model bench.
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace strobe {

// Each line of the table is a record, a kind followed by numbers in SI units:
//   corner NAME RSCALE CSCALE VDD
//   sweep BAND VCTRL VREG RING_HZ ILFD_HZ      five VCTRL points in every band, ILFD at code 4
//   dropout VREG                                band 7 with VCTRL at the supply
//   ceiling VREG1 VREG2 VREG3                   soft start with one, two and three segments
//   held VCTRL                                  where the follower holds VCTRL
//   precharge HOLD_S WITHIN_S                   hold rising, and VCTRL within 5 mV of held
//   leakage AMPS                                into the source that forces VCTRL, hold low
//   values R C1 C2                              the filter as drawn
//   rail VREG                                   rail of the free-running table
//   free BAND CODE HZ                           free-running ILFD on that rail
//   edges BAND CODE LOW_HZ HIGH_HZ              lock range of one code, input frequency
//   below BAND CODE IN_HZ OUT_HZ                one run under the lower edge
//   pump CODE UP_A DOWN_A                       current into VCTRL steered up, and steered down
//   reset UP_DUTY DOWN_DUTY                     detector pulses with ref and div together
//   pole HZ                                     regulator pole from the tone run
//   charge CHANNEL CODE OFFSET_S MEAN_A         mean current of a settled cycle, div less ref fixed,
//                                               at the channel's lock and pump code
// '#' starts a comment. A record of an unknown kind, a short or long one, or a field that is not
// a number in full is an error that names the line.
struct LoopRecords {
    std::string source;
    std::multimap<std::string, std::pair<int, std::vector<double>>> records; // kind -> line, fields
    std::string corner;
};

LoopRecords read_loop_records(std::istream& in, const std::string& source);

// Figures beside the fit, for the bench to print
struct LoopFitFigures {
    double static_error = 0; // s, div less ref where the 6.4 GHz channel's charge is zero
    double pole = 0;         // Hz
    double gain = 0, offset = 0;
    std::string pump;        // "name = value" lines of each channel's charge law
};

// Writes the fit. A provisional fit has no pole and no charge records. It carries a 1 THz pole, a
// zero offset and the steady currents of code 8 as every channel's law, says so, and serves only
// to place the lock points.
LoopFitFigures write_loop_fit(const LoopRecords& table, std::ostream& out, bool provisional);

} // namespace strobe
