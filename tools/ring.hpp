#pragma once

#include <string>
#include <vector>

#include "raw_file.hpp"

namespace strobe {

// RING POINTS
// One transient of the ring at a band and VREG. The frequency is taken over 3 periods from the
// second rising edge after settle, and the currents are averaged over the same periods.
struct RingPoint {
    int band = 0;
    double vreg = 0;
    double freq_ghz = 0;
    double ivreg_ma = 0; // from VREG
    double ivdd_ua = 0;  // from vdd through the restorer
    double duty_pct = 0;
};

constexpr double ring_settle = 0.3e-9;

// Reads v(ring_out), v(vdd), i(vreg) and the restorer's device currents i(ipull) and i(idrive).
RingPoint ring_point(const Plot& plot, int band, double vreg);

std::vector<RingPoint> read_ring_points(const std::string& path);
void write_ring_points(const std::string& path, const std::vector<RingPoint>& points);

// BANDS AT THE WINDOW ENDS
struct BandFigures {
    double fmin_ghz = 0;    // slowest band at the low end
    double fmax_ghz = 0;    // fastest band at the high end
    double overlap_pct = 0; // smallest overlap of adjacent bands, as a share of the narrower band
};

BandFigures band_figures(const std::vector<RingPoint>& grid, double low, double high);

// BAND SEARCH
// The control logic's search over the div counts of a 64-cycle trial, with VCTRL held at VMID
// and the divider locked to the ring. Trials in bands 4, then 6 or 2, then 7, 5, 3 or 1 move up
// on a count below 64 and down otherwise. The neighbour of the last trial towards 64 is counted
// too, unless that trial read exactly 64 or band 7 read below it, and is kept only when its
// count lies strictly nearer 64.
constexpr int band_count = 8;
constexpr int first_band = 4;
constexpr double trial_cycles = 64; // also the target count

struct BandSearch {
    int band = 0;
    std::vector<int> path;       // bands in the order counted, the neighbour last
    std::vector<int> read_bands; // every band that floor or ceiling reads of the counts can give
};

// The count of one trial window for a ring frequency and a channel
double trial_count(double ring_hz, double channel_hz);

// counts holds one count for each band, 0 slowest
BandSearch band_search(const std::vector<double>& counts);

// CHANNELS
// The band that the search picks on the ring's frequencies at VMID, interpolated on the grid,
// and the crossing of the channel frequency in that band, by linear interpolation between grid
// points.
struct ChannelBand {
    double channel_ghz = 0;
    int band = 0;
    double vreg = 0;
};

ChannelBand channel_band(const std::vector<RingPoint>& grid, double channel_ghz, double vmid);

// Three points about the crossing give Kvco and the lock point, where the currents are
// interpolated. The duty is the middle point's.
struct ChannelFigures {
    double channel_ghz = 0;
    int band = 0;
    double vreg = 0;
    double kvco_ghz_per_v = 0;
    double ivreg_ma = 0;
    double ivdd_ua = 0;
    double duty_pct = 0;
};

ChannelFigures channel_figures(double channel_ghz, std::vector<RingPoint> points);

// RESTORER ON A SINE
// From the first rising edge after 1 ns to the end of the run.
struct RestorerPoint {
    double duty_pct = 0;
    double swing_pct = 0; // peak to peak, as a share of vdd
    double ivdd_ua = 0;
};

// Reads v(out), v(vdd) and i(vdd).
RestorerPoint restorer_point(const Plot& plot);

// "4.0" for 4 GHz goes in figure names as 4g0
std::string frequency_tag(double ghz);

} // namespace strobe
