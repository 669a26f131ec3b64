#include "ring.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>

#include "table.hpp"
#include "waveform.hpp"

namespace strobe {

namespace {

// Edges past a moment, at half the starting supply, with no hysteresis, as ngspice's own
// measure counts them
std::vector<double> edges_after(const Plot& plot, const std::string& signal, Edge edge, double after) {
    const double half = plot["vdd"].front() / 2;
    if (!(half > 0)) throw MeasureError("no supply at the start of the run");
    return window(crossings(plot["time"], plot[signal], half, edge, 0), after, plot["time"].back());
}

double first_after(const std::vector<double>& edges, double moment, const char* what) {
    const auto next = std::upper_bound(edges.begin(), edges.end(), moment);
    if (next == edges.end()) throw MeasureError(std::string("no ") + what);
    return *next;
}

std::string key(double vreg) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", vreg);
    return text;
}

} // namespace

RingPoint ring_point(const Plot& plot, int band, double vreg) {
    const auto rises = edges_after(plot, "ring_out", Edge::rising, ring_settle);
    if (rises.size() < 5) throw MeasureError("fewer than five ring periods after the start");
    const auto falls = edges_after(plot, "ring_out", Edge::falling, ring_settle);
    const double first = rises[1], last = rises[4];
    const double fall = first_after(falls, first, "falling edge in the ring's periods");
    const auto& time = plot["time"];

    RingPoint point;
    point.band = band;
    point.vreg = vreg;
    point.freq_ghz = 3 / (last - first) / 1e9;
    point.duty_pct = 300 * (fall - first) / (last - first);
    point.ivreg_ma = -average(time, plot["i(vreg)"], first, last) * 1e3;
    point.ivdd_ua = -(average(time, plot["i(ipull)"], first, last) + average(time, plot["i(idrive)"], first, last)) * 1e6;
    return point;
}

std::vector<RingPoint> read_ring_points(const std::string& path) {
    std::vector<RingPoint> points;
    for (const auto& row : read_rows(path, 6, ',', true)) {
        const std::string where = path + ", point " + std::to_string(points.size() + 1);
        RingPoint point;
        point.band = integer_field(row[0], where);
        point.vreg = number_field(row[1], where);
        point.freq_ghz = number_field(row[2], where);
        point.ivreg_ma = number_field(row[3], where);
        point.ivdd_ua = number_field(row[4], where);
        point.duty_pct = number_field(row[5], where);
        if (point.band < 0 || !(point.freq_ghz > 0)) throw MeasureError(where + ": no band or no frequency");
        points.push_back(point);
    }
    return points;
}

void write_ring_points(const std::string& path, const std::vector<RingPoint>& points) {
    std::FILE* out = path == "-" ? stdout : std::fopen(path.c_str(), "w");
    if (!out) throw MeasureError(path + ": can't write");
    std::fprintf(out, "band,vreg_v,freq_ghz,ivreg_ma,ivdd_ua,duty_pct\n");
    for (const auto& point : points)
        std::fprintf(out, "%d,%.4f,%.6g,%.6g,%.6g,%.6g\n", point.band, point.vreg, point.freq_ghz, point.ivreg_ma, point.ivdd_ua,
                     point.duty_pct);
    if (out != stdout && std::fclose(out) != 0) throw MeasureError(path + ": write failed");
}

BandFigures band_figures(const std::vector<RingPoint>& grid, double low, double high) {
    std::map<std::pair<int, std::string>, double> frequency;
    int bands = 0;
    for (const auto& point : grid) {
        frequency[{point.band, key(point.vreg)}] = point.freq_ghz;
        bands = std::max(bands, point.band + 1);
    }
    auto at = [&](int band, double vreg) {
        const auto found = frequency.find({band, key(vreg)});
        if (found == frequency.end()) throw MeasureError("no grid point for band " + std::to_string(band) + " at " + key(vreg) + " V");
        return found->second;
    };
    if (bands < 2) throw MeasureError("fewer than two bands on the grid");

    BandFigures figures;
    figures.fmin_ghz = 1e300;
    figures.overlap_pct = 1e300;
    for (int band = 0; band < bands; ++band) {
        figures.fmin_ghz = std::min(figures.fmin_ghz, at(band, low));
        figures.fmax_ghz = std::max(figures.fmax_ghz, at(band, high));
    }
    for (int band = 0; band + 1 < bands; ++band) {
        const double top = std::min(at(band, high), at(band + 1, high));
        const double bottom = std::max(at(band, low), at(band + 1, low));
        const double span = std::min(at(band, high) - at(band, low), at(band + 1, high) - at(band + 1, low));
        if (!(span > 0)) throw MeasureError("band " + std::to_string(band) + " or the next does not rise with VREG");
        figures.overlap_pct = std::min(figures.overlap_pct, 100 * (top - bottom) / span);
    }
    return figures;
}

double trial_count(double ring_hz, double channel_hz) {
    if (!(ring_hz > 0) || !(channel_hz > 0)) throw MeasureError("a trial count needs a positive ring and channel frequency");
    return trial_cycles * ring_hz / channel_hz;
}

namespace {

// One pass of the search, with read(band, step) as the count of the step-th count taken
BandSearch search(const std::function<double(int, int)>& read) {
    BandSearch found;
    int band = first_band;
    double count = 0;
    for (int trial = 0; trial < 3; ++trial) {
        count = read(band, trial);
        found.path.push_back(band);
        if (trial < 2) band += (count < trial_cycles ? 1 : -1) * (2 >> trial);
    }
    found.band = band;
    if (count == trial_cycles || (count < trial_cycles && band == band_count - 1)) return found;

    const int neighbour = count < trial_cycles ? band + 1 : band - 1;
    const double other = read(neighbour, 3);
    found.path.push_back(neighbour);
    if (std::abs(other - trial_cycles) < std::abs(count - trial_cycles)) found.band = neighbour;
    return found;
}

} // namespace

BandSearch band_search(const std::vector<double>& counts) {
    if (counts.size() != static_cast<std::size_t>(band_count)) throw MeasureError("the band search needs one count for each of 8 bands");
    for (double count : counts)
        if (!(count > 0) || !std::isfinite(count)) throw MeasureError("a band's count is not a positive number");

    BandSearch found = search([&](int band, int) { return counts[band]; });

    // A locked divider reads the floor or the ceiling of its count, whichever the phase gives.
    std::set<int> bands;
    for (int reads = 0; reads < 16; ++reads)
        bands.insert(search([&](int band, int step) {
                         return (reads >> step) & 1 ? std::ceil(counts[band]) : std::floor(counts[band]);
                     }).band);
    found.read_bands.assign(bands.begin(), bands.end());
    return found;
}

ChannelBand channel_band(const std::vector<RingPoint>& grid, double channel_ghz, double vmid) {
    std::map<int, std::vector<RingPoint>> bands;
    for (const auto& point : grid) bands[point.band].push_back(point);
    if (bands.size() != static_cast<std::size_t>(band_count) || bands.begin()->first != 0 || bands.rbegin()->first != band_count - 1)
        throw MeasureError("the grid does not hold bands 0 to 7");

    // frequencies at VMID
    auto interpolated = [](const std::vector<RingPoint>& points, double vreg) {
        for (std::size_t index = 0; index + 1 < points.size(); ++index) {
            const auto &below = points[index], &above = points[index + 1];
            if (below.vreg <= vreg && vreg <= above.vreg)
                return below.freq_ghz + (vreg - below.vreg) * (above.freq_ghz - below.freq_ghz) / (above.vreg - below.vreg);
        }
        throw MeasureError("VMID " + key(vreg) + " V lies off the grid");
    };
    std::vector<double> counts;
    for (auto& [band, points] : bands) {
        std::sort(points.begin(), points.end(), [](const RingPoint& a, const RingPoint& b) { return a.vreg < b.vreg; });
        counts.push_back(trial_count(interpolated(points, vmid), channel_ghz));
    }
    const int band = band_search(counts).band;

    // crossing in the picked band
    const auto& points = bands[band];
    for (std::size_t index = 0; index + 1 < points.size(); ++index) {
        const auto &below = points[index], &above = points[index + 1];
        if (!(below.freq_ghz <= channel_ghz && above.freq_ghz > channel_ghz)) continue;
        const double crossing =
            below.vreg + (channel_ghz - below.freq_ghz) * (above.vreg - below.vreg) / (above.freq_ghz - below.freq_ghz);
        return {channel_ghz, band, crossing};
    }
    throw MeasureError("band " + std::to_string(band) + ", which the search picks, does not reach " + key(channel_ghz) + " GHz on the grid");
}

ChannelFigures channel_figures(double channel_ghz, std::vector<RingPoint> points) {
    if (points.size() != 3) throw MeasureError("a channel needs three points about its crossing");
    std::sort(points.begin(), points.end(), [](const RingPoint& a, const RingPoint& b) { return a.vreg < b.vreg; });
    const auto &low = points[0], &middle = points[1], &high = points[2];
    if (low.band != middle.band || middle.band != high.band) throw MeasureError("a channel's points lie in different bands");
    if (!(high.vreg > middle.vreg && middle.vreg > low.vreg)) throw MeasureError("a channel's points share a VREG");

    ChannelFigures figures;
    figures.channel_ghz = channel_ghz;
    figures.band = middle.band;
    figures.kvco_ghz_per_v = (high.freq_ghz - low.freq_ghz) / (high.vreg - low.vreg);
    if (!(figures.kvco_ghz_per_v > 0)) throw MeasureError("the ring's frequency does not rise with VREG");
    figures.vreg = middle.vreg + (channel_ghz - middle.freq_ghz) / figures.kvco_ghz_per_v;
    const double share = (figures.vreg - low.vreg) / (high.vreg - low.vreg);
    figures.ivreg_ma = low.ivreg_ma + share * (high.ivreg_ma - low.ivreg_ma);
    figures.ivdd_ua = low.ivdd_ua + share * (high.ivdd_ua - low.ivdd_ua);
    figures.duty_pct = middle.duty_pct;
    return figures;
}

RestorerPoint restorer_point(const Plot& plot) {
    const double start = 1e-9;
    const auto& time = plot["time"];
    const auto& out = plot["out"];
    const auto rises = edges_after(plot, "out", Edge::rising, start);
    const auto falls = edges_after(plot, "out", Edge::falling, start);
    if (rises.size() < 2) throw MeasureError("fewer than two restorer periods after 1 ns");
    const double fall = first_after(falls, rises[0], "falling edge in the restorer's period");

    double lowest = 1e300, highest = -1e300;
    for (std::size_t point = 0; point < time.size(); ++point) {
        if (time[point] < start) continue;
        lowest = std::min(lowest, out[point]);
        highest = std::max(highest, out[point]);
    }

    RestorerPoint figures;
    figures.duty_pct = 100 * (fall - rises[0]) / (rises[1] - rises[0]);
    figures.swing_pct = 100 * (highest - lowest) / plot["vdd"].front();
    figures.ivdd_ua = -average(time, plot["i(vdd)"], start, time.back()) * 1e6;
    return figures;
}

std::string frequency_tag(double ghz) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f", ghz);
    std::string tag = text;
    std::replace(tag.begin(), tag.end(), '.', 'g');
    return tag;
}

} // namespace strobe
