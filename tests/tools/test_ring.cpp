#include <fstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "ring.hpp"
#include "signals.hpp"
#include "table.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;
using namespace signals;

namespace {

const double vdd = 0.7;

// A clock of the given frequency and duty from 0.1 ns, with constant supply currents
Plot ring_plot(double ghz, double duty, double stop = 2e-9) {
    const auto time = grid(stop);
    std::vector<double> starts;
    for (double start = 0.1e-9; start < stop; start += 1e-9 / ghz) starts.push_back(start);
    return plot({"time", "v(ring_out)", "v(vdd)", "i(vreg)", "i(ipull)", "i(idrive)"},
                {time, sample(time, 0, pulses(starts, duty / ghz * 1e-9, vdd)), constant(time, vdd), constant(time, -3e-3),
                 constant(time, -10e-6), constant(time, -40e-6)});
}

RingPoint point(int band, double vreg, double freq_ghz) {
    RingPoint made;
    made.band = band;
    made.vreg = vreg;
    made.freq_ghz = freq_ghz;
    return made;
}

// Bands that are linear in VREG: f = base + slope * (v - 0.35)
std::vector<RingPoint> grid_of(const std::vector<std::pair<double, double>>& bands) {
    std::vector<RingPoint> made;
    for (std::size_t band = 0; band < bands.size(); ++band)
        for (double vreg : {0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60})
            made.push_back(point(static_cast<int>(band), vreg, bands[band].first + bands[band].second * (vreg - 0.35)));
    return made;
}

} // namespace

int main(int count, char** words) {
    const std::string folder = count > 1 ? words[1] : ".";

    // ONE RING POINT
    auto ring = ring_point(ring_plot(5.0, 0.45), 3, 0.45);
    near(ring.freq_ghz, 5.0, 1e-6, "a 5 GHz clock");
    near(ring.duty_pct, 45, 1e-3, "45% high time");
    near(ring.ivreg_ma, 3, 1e-9, "3 mA from VREG, as a positive figure");
    near(ring.ivdd_ua, 50, 1e-9, "10 and 40 uA through the restorer add to 50 uA");
    check(ring.band == 3, "the point keeps its band");
    ring = ring_point(ring_plot(2.5, 0.55, 3e-9), 0, 0.30);
    near(ring.freq_ghz, 2.5, 1e-6, "a 2.5 GHz clock");
    near(ring.duty_pct, 55, 1e-3, "55% high time");
    throws<MeasureError>([] { ring_point(ring_plot(2.5, 0.5, 1.5e-9), 0, 0.3); }, "too few periods after the start");

    // BAND FIGURES, WORST PAIR IN BOTH PLACES
    // Bands 2.0 + 10 (v - 0.35) and up: at 0.35 and 0.55 V they span 2 GHz each.
    auto tuning = grid_of({{2.0, 10}, {2.5, 10}, {3.6, 10}});
    auto bands = band_figures(tuning, 0.35, 0.55);
    near(bands.fmin_ghz, 2.0, 1e-9, "slowest band at the low end");
    near(bands.fmax_ghz, 5.6, 1e-9, "fastest band at the high end");
    near(bands.overlap_pct, 45, 1e-9, "bands 1 and 2 overlap by 0.9 of 2 GHz");
    tuning = grid_of({{2.0, 10}, {3.1, 10}, {3.6, 10}});
    bands = band_figures(tuning, 0.35, 0.55);
    near(bands.overlap_pct, 45, 1e-9, "bands 0 and 1 overlap by 0.9 of 2 GHz");
    tuning = grid_of({{2.0, 10}, {3.5, 5}});
    bands = band_figures(tuning, 0.35, 0.55);
    near(bands.overlap_pct, 50, 1e-9, "the overlap is a share of the narrower band");
    throws<MeasureError>([] { band_figures(grid_of({{2.0, 10}, {2.5, 10}}), 0.35, 0.57); }, "a window end off the grid");
    throws<MeasureError>([] { band_figures(grid_of({{2.0, 10}}), 0.35, 0.55); }, "a single band");

    // BAND SEARCH
    // Channel 0 at ss: band 4 reads below 64, 6 and 5 above, and the neighbour 4 is nearer 64.
    auto search = band_search({40, 45, 50, 56, 61.9, 68.5, 76.4, 85});
    check(search.band == 4, "the neighbour below the last trial kept");
    check(search.path == std::vector<int>({4, 6, 5, 4}), "trials 4, 6 and 5, then the neighbour 4");
    check(search.read_bands == std::vector<int>({4}), "every read gives band 4");
    search = band_search({30, 35, 40, 46, 51.6, 57.1, 63.7, 71.5});
    check(search.band == 6 && search.path == std::vector<int>({4, 6, 7, 6}), "the neighbour 6 of band 7, 0.3 counts from 64");
    check(search.read_bands == std::vector<int>({6}), "band 6 whether it reads 63 or 64");
    search = band_search({20, 24, 28, 32, 36, 40, 44, 48});
    check(search.band == 7 && search.path == std::vector<int>({4, 6, 7}), "band 7 below 64 counts no neighbour");
    search = band_search({40, 45, 50, 55, 60, 64, 70, 76});
    check(search.band == 5 && search.path == std::vector<int>({4, 6, 5}), "a last trial of exactly 64 counts no neighbour");
    search = band_search({40, 45, 50, 55, 60, 62, 66, 76});
    check(search.band == 5 && search.path.back() == 6, "a tie keeps the trial band");
    search = band_search({66, 70, 75, 80, 85, 90, 95, 100});
    check(search.band == 0 && search.path == std::vector<int>({4, 2, 1, 0}), "band 0 only as the neighbour of band 1");
    search = band_search({40, 45, 50, 55, 58, 63.6, 64.5, 76});
    check(search.band == 5, "band 5, 0.4 counts from 64 against 0.5");
    check(search.read_bands == std::vector<int>({5, 6}), "reads of 63 and 64 can also give band 6");
    near(trial_count(4.475e9, 4.0e9), 71.6, 1e-9, "64 cycles times the ring over the channel");
    throws<MeasureError>([] { band_search({60, 62, 64, 66, 68, 70, 72}); }, "seven bands");
    throws<MeasureError>([] { band_search({60, 62, 64, 66, 0, 70, 72, 74}); }, "a band with no count");
    throws<MeasureError>([] { trial_count(4e9, 0); }, "a channel of 0 Hz");

    // CHANNEL BANDS
    // At 0.45 V band 3 runs 0.2 GHz under 4 GHz at 8 GHz/V and band 4 0.22 GHz over it at 10 GHz/V.
    // The search keeps band 3 on the counts, although band 4 crosses nearer VMID.
    tuning = grid_of({{1.8, 8}, {2.2, 8}, {2.6, 8}, {3.0, 8}, {3.22, 10}, {3.7, 10}, {4.2, 10}, {4.7, 10}});
    auto pick = channel_band(tuning, 4.0, 0.45);
    check(pick.band == 3, "the band whose count lies nearer 64");
    near(pick.vreg, 0.475, 1e-9, "its crossing found between grid points");
    pick = channel_band(tuning, 4.0, 0.4275);
    check(pick.band == 4, "VMID between grid points, frequencies interpolated there");
    near(pick.vreg, 0.428, 1e-9, "band 4 crosses 4 GHz at 0.428 V");
    throws<MeasureError>([&] { channel_band(tuning, 4.0, 0.65); }, "VMID off the grid");
    throws<MeasureError>([&] { channel_band(tuning, 9.0, 0.45); }, "the picked band does not reach the channel");
    throws<MeasureError>([] { channel_band(grid_of({{2.0, 10}, {3.5, 10}}), 4.0, 0.45); }, "a grid of two bands");

    // LOCK POINT
    std::vector<RingPoint> three{point(5, 0.46, 6.4 + 0.27), point(5, 0.44, 6.4 - 0.27), point(5, 0.45, 6.4)};
    three[0].ivreg_ma = 3.6;
    three[1].ivreg_ma = 3.2;
    three[2].ivreg_ma = 3.4;
    three[0].ivdd_ua = 52;
    three[1].ivdd_ua = 48;
    three[2].duty_pct = 50.4;
    auto channel = channel_figures(6.4, three);
    near(channel.kvco_ghz_per_v, 27, 1e-9, "Kvco over the outer points");
    near(channel.vreg, 0.45, 1e-12, "lock point at the middle");
    near(channel.ivreg_ma, 3.4, 1e-12, "current interpolated at the lock point");
    near(channel.ivdd_ua, 50, 1e-12, "vdd current interpolated at the lock point");
    near(channel.duty_pct, 50.4, 0, "duty of the middle point");
    channel = channel_figures(6.4 + 0.135, three);
    near(channel.vreg, 0.455, 1e-12, "a channel half a step up locks half a step up");
    near(channel.ivreg_ma, 3.5, 1e-12, "and draws the current there");
    three[1].band = 4;
    throws<MeasureError>([&] { channel_figures(6.4, three); }, "points in two bands");
    throws<MeasureError>([&] { channel_figures(6.4, {three[0], three[2]}); }, "two points only");

    // RESTORER
    const auto time = grid(3e-9);
    std::vector<double> starts;
    for (double start = 0.2e-9; start < 3e-9; start += 0.5e-9) starts.push_back(start);
    Changes swing;
    for (double start : starts) {
        swing.push_back({start, 0.72});
        swing.push_back({start + 0.24e-9, -0.01});
    }
    const auto restored = restorer_point(plot({"time", "v(out)", "v(vdd)", "i(vdd)"},
                                              {time, sample(time, -0.01, swing), constant(time, vdd), constant(time, -20e-6)}));
    // the edges cross 0.35 V 0.14 ps further apart than they start, since the levels sit unevenly about it
    near(restored.duty_pct, 100 * (240e-12 + 0.01 / 0.73 * 10e-12) / 500e-12, 1e-4, "0.24 ns high in 0.5 ns");
    near(restored.swing_pct, 100 * 0.73 / 0.7, 1e-6, "from -0.01 to 0.72 V on 0.7 V");
    near(restored.ivdd_ua, 20, 1e-9, "20 uA from vdd");

    check(frequency_tag(6.4) == "6g4" && frequency_tag(4.0) == "4g0", "figure tags of 6.4 and 4.0 GHz");

    // GRID FILES
    const std::string table = folder + "/grid.csv";
    write_ring_points(table, grid_of({{2.0, 10}, {3.1, 10}}));
    const auto read = read_ring_points(table);
    check(read.size() == 14 && read[8].band == 1, "a grid read back whole");
    near(read[8].freq_ghz, 3.1, 1e-5, "a grid frequency read back");
    {
        std::ofstream out(table);
        out << "band,vreg_v,freq_ghz,ivreg_ma,ivdd_ua,duty_pct\n0,0.35,2.0,3,50,50\n1,0.35,3.1,3,50\n";
    }
    throws<MeasureError>([&] { read_ring_points(table); }, "a grid row cut short");
    {
        std::ofstream out(table);
        out << "band,vreg_v,freq_ghz,ivreg_ma,ivdd_ua,duty_pct\n0,0.35,2.0x,3,50,50\n";
    }
    throws<MeasureError>([&] { read_ring_points(table); }, "a garbled frequency");
    {
        std::ofstream out(table);
        out << "band,vreg_v,freq_ghz,ivreg_ma,ivdd_ua,duty_pct\n";
    }
    throws<MeasureError>([&] { read_ring_points(table); }, "a grid with no points");
    throws<MeasureError>([&] { read_ring_points(folder + "/absent.csv"); }, "a missing grid");

    return summary();
}
