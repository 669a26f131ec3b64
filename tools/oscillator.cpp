#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

#include "waveform.hpp"

namespace strobe {

namespace {

constexpr double pi = 3.14159265358979323846;

// Straight line between samples, clamped at the ends
double at(const std::vector<double>& time, const std::vector<double>& value, double moment) {
    const auto upper = std::lower_bound(time.begin(), time.end(), moment);
    if (upper == time.begin()) return value.front();
    if (upper == time.end()) return value.back();
    const std::size_t index = upper - time.begin();
    const double share = (moment - time[index - 1]) / (time[index] - time[index - 1]);
    return value[index - 1] + share * (value[index] - value[index - 1]);
}

// Straight lines between points of a cycle, the last joined to the first one cycle on
double periodic(const std::vector<double>& phase, const std::vector<double>& value, double x) {
    const std::size_t count = phase.size();
    if (count == 1) return value.front();
    const auto upper = std::upper_bound(phase.begin(), phase.end(), x);
    std::size_t next = upper - phase.begin();
    double left, right, low, high;
    if (next == 0) {
        left = phase.back() - 1, right = phase.front(), low = value.back(), high = value.front();
    } else if (next == count) {
        left = phase.back(), right = phase.front() + 1, low = value.back(), high = value.front();
    } else {
        left = phase[next - 1], right = phase[next], low = value[next - 1], high = value[next];
    }
    if (right - left <= 0) return low;
    return low + (x - left) / (right - left) * (high - low);
}

} // namespace

// CROSSINGS
std::vector<double> fine_crossings(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising) {
    const auto rough = crossings(time, value, level, rising ? Edge::rising : Edge::falling, 0.2 * std::abs(level));
    std::vector<double> fine;
    for (double moment : rough) {
        const std::size_t after = std::lower_bound(time.begin(), time.end(), moment) - time.begin();
        if (after < 2 || after + 1 >= time.size()) {
            fine.push_back(moment);
            continue;
        }
        const std::size_t first = after - 2;
        const auto cubic = [&](double t) {
            double sum = 0;
            for (std::size_t a = first; a < first + 4; ++a) {
                double term = value[a] - level;
                for (std::size_t b = first; b < first + 4; ++b)
                    if (b != a) term *= (t - time[b]) / (time[a] - time[b]);
                sum += term;
            }
            return sum;
        };
        double low = time[after - 1], high = time[after];
        double at_low = cubic(low);
        if (at_low * cubic(high) > 0) {
            fine.push_back(moment);
            continue;
        }
        for (int step = 0; step < 60; ++step) {
            const double middle = (low + high) / 2, at_middle = cubic(middle);
            if (at_low * at_middle <= 0) {
                high = middle;
            } else {
                low = middle, at_low = at_middle;
            }
        }
        fine.push_back((low + high) / 2);
    }
    return fine;
}

// KICKS
KickResponse kick_response(const std::vector<double>& rising, const std::vector<Kick>& kicks, double from, int skip) {
    if (kicks.empty()) throw MeasureError("no kicks");
    if (skip < 0) throw MeasureError("a negative count of edges to skip");
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k].time > kicks[k - 1].time)) throw MeasureError("kicks out of time order");
    if (!(kicks.front().time > from)) throw MeasureError("the first kick comes before the steady edges start");

    std::vector<double> edges;
    for (double edge : rising)
        if (edge >= from) edges.push_back(edge);
    if (edges.size() < 3) throw MeasureError("fewer than three edges after the start");

    // steady edges and the run each belongs to
    const std::size_t runs = kicks.size() + 1;
    std::vector<int> run_of(edges.size(), -1);
    // An edge just ahead of a kick's centre can already carry the start of its pulse, when the
    // edge is taken on the kicked node itself, so it is left out too.
    const double guard = 0.02 * (edges.back() - edges.front()) / (edges.size() - 1);
    std::size_t kick = 0;
    int since = skip; // edges since the last kick, so the first run keeps every edge
    for (std::size_t index = 0; index < edges.size(); ++index) {
        while (kick < kicks.size() && kicks[kick].time <= edges[index]) {
            ++kick;
            since = 0;
        }
        const bool ahead = kick < kicks.size() && kicks[kick].time - edges[index] < guard;
        if (since >= skip && !ahead) run_of[index] = static_cast<int>(kick);
        ++since;
    }
    std::vector<int> members(runs, 0);
    for (int run : run_of)
        if (run >= 0) ++members[run];
    for (std::size_t run = 0; run < runs; ++run)
        if (members[run] == 0) throw MeasureError("no steady edge between kick " + std::to_string(run) + " and the next");

    // Rough line first, so the fit works on small residues
    const double rough = (edges.back() - edges.front()) / (edges.size() - 1);
    std::vector<double> residue(edges.size()), parity(edges.size());
    for (std::size_t index = 0; index < edges.size(); ++index) {
        residue[index] = edges[index] - edges.front() - rough * index;
        parity[index] = index % 2 == 0 ? 1 : -1;
    }

    // A slowly drifting period (a cubic in the edge count, for bias nodes that settle over
    // nanoseconds) and the alternation, from the deviations about each run's means
    constexpr int terms = 4; // u, u^2, u^3, parity
    const double middle = (edges.size() - 1) / 2.0, span = std::max(1.0, middle);
    const auto column = [&](std::size_t index, int term) {
        const double u = (index - middle) / span;
        return term == 3 ? parity[index] : std::pow(u, term + 1);
    };
    std::vector<std::vector<double>> mean(runs, std::vector<double>(terms + 1, 0));
    for (std::size_t index = 0; index < edges.size(); ++index) {
        const int run = run_of[index];
        if (run < 0) continue;
        for (int term = 0; term < terms; ++term) mean[run][term] += column(index, term) / members[run];
        mean[run][terms] += residue[index] / members[run];
    }
    double normal[terms][terms + 1] = {};
    for (std::size_t index = 0; index < edges.size(); ++index) {
        const int run = run_of[index];
        if (run < 0) continue;
        double row[terms + 1];
        for (int term = 0; term < terms; ++term) row[term] = column(index, term) - mean[run][term];
        row[terms] = residue[index] - mean[run][terms];
        for (int a = 0; a < terms; ++a)
            for (int b = 0; b <= terms; ++b) normal[a][b] += row[a] * row[b];
    }
    double scale = 0;
    for (int term = 0; term < terms; ++term) scale = std::max(scale, normal[term][term]);
    for (int pivot = 0; pivot < terms; ++pivot) {
        int best = pivot;
        for (int row = pivot + 1; row < terms; ++row)
            if (std::abs(normal[row][pivot]) > std::abs(normal[best][pivot])) best = row;
        if (!(std::abs(normal[best][pivot]) > 1e-12 * scale))
            throw MeasureError("too few runs hold two steady edges to fix the period and its drift");
        for (int b = 0; b <= terms; ++b) std::swap(normal[pivot][b], normal[best][b]);
        for (int row = 0; row < terms; ++row) {
            if (row == pivot) continue;
            const double factor = normal[row][pivot] / normal[pivot][pivot];
            for (int b = pivot; b <= terms; ++b) normal[row][b] -= factor * normal[pivot][b];
        }
    }
    double coefficient[terms];
    for (int term = 0; term < terms; ++term) coefficient[term] = normal[term][terms] / normal[term][term];
    const auto drift = [&](std::size_t index) {
        double sum = 0;
        for (int term = 0; term < 3; ++term) sum += coefficient[term] * column(index, term);
        return sum;
    };
    // period at an edge: the rough one plus the drift's slope there
    const auto period_at = [&](double index) {
        const double u = (index - middle) / span;
        return rough + (coefficient[0] + 2 * coefficient[1] * u + 3 * coefficient[2] * u * u) / span;
    };

    std::vector<double> offset(runs);
    for (std::size_t run = 0; run < runs; ++run) {
        offset[run] = mean[run][terms];
        for (int term = 0; term < terms; ++term) offset[run] -= coefficient[term] * mean[run][term];
    }

    KickResponse found;
    found.period = period_at(middle);
    found.alternation = coefficient[3];
    double squares = 0;
    for (std::size_t index = 0; index < edges.size(); ++index) {
        const int run = run_of[index];
        if (run < 0) continue;
        const double misfit = residue[index] - offset[run] - drift(index) - coefficient[3] * parity[index];
        squares += misfit * misfit;
        ++found.edges;
    }
    const int freedom = found.edges - static_cast<int>(runs) - terms;
    found.residual_rms = freedom > 0 ? std::sqrt(squares / freedom) : 0;

    double shifts = 0;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        if (kicks[k].charge == 0) throw MeasureError("a kick of no charge");
        const auto after = std::upper_bound(rising.begin(), rising.end(), kicks[k].time);
        if (after == rising.begin()) throw MeasureError("a kick before the first edge");
        const auto before = std::lower_bound(edges.begin(), edges.end(), *(after - 1));
        const double period = period_at(static_cast<double>(before - edges.begin()));
        double phase = (kicks[k].time - *(after - 1)) / period;
        phase -= std::floor(phase);
        const double shift = offset[k + 1] - offset[k];
        shifts += shift * shift;
        found.points.push_back({kicks[k].node, phase, -2 * pi * shift / period / kicks[k].charge});
    }
    found.shift_rms = std::sqrt(shifts / kicks.size());
    return found;
}

void check_kick_steps(const std::vector<double>& time, const std::vector<Kick>& kicks) {
    constexpr double width = 1e-12, slack = 1e-15;
    for (const auto& kick : kicks) {
        for (double corner : {kick.time - width, kick.time, kick.time + width}) {
            const auto upper = std::lower_bound(time.begin(), time.end(), corner);
            double nearest = upper == time.end() ? 1 : *upper - corner;
            if (upper != time.begin()) nearest = std::min(nearest, corner - *(upper - 1));
            if (!(nearest <= slack))
                throw MeasureError("no time step at " + std::to_string(corner * 1e9) + " ns, a corner of the kick on " + kick.node +
                                   ", so its pulse fell between steps");
        }
    }
}

// COVERAGE OF THE CYCLE
std::map<std::string, double> kick_gaps(const std::vector<Sensitivity>& points) {
    constexpr double allowed = 0.2;
    std::map<std::string, std::vector<double>> phases;
    for (const auto& point : points) phases[point.node].push_back(point.phase);
    std::map<std::string, double> gaps;
    for (auto& [node, list] : phases) {
        std::sort(list.begin(), list.end());
        double gap = list.front() + 1 - list.back();
        for (std::size_t index = 1; index < list.size(); ++index) gap = std::max(gap, list[index] - list[index - 1]);
        if (gap > allowed)
            throw MeasureError("the kicks on " + node + " leave " + std::to_string(gap) + " of the cycle without a point, against " +
                               std::to_string(allowed));
        gaps[node] = gap;
    }
    return gaps;
}

// BIAS POINTS OVER THE CYCLE
std::vector<std::vector<double>> cycle_points(const std::vector<double>& time, const std::vector<std::vector<double>>& signals,
                                              const std::vector<double>& rising, double from, double to, int count) {
    if (count < 1) throw MeasureError("no phases asked for");
    const auto edges = window(rising, from, to);
    if (edges.size() < 2) throw MeasureError("no whole cycle in the window");
    std::vector<std::vector<double>> points(count, std::vector<double>(signals.size(), 0));
    const double cycles = static_cast<double>(edges.size() - 1);
    for (std::size_t cycle = 0; cycle + 1 < edges.size(); ++cycle) {
        for (int phase = 0; phase < count; ++phase) {
            const double moment = edges[cycle] + (edges[cycle + 1] - edges[cycle]) * phase / count;
            for (std::size_t signal = 0; signal < signals.size(); ++signal) points[phase][signal] += at(time, signals[signal], moment) / cycles;
        }
    }
    return points;
}

// DEVICE NOISE
NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double from, double to) {
    if (frequency.size() != density.size()) throw MeasureError("frequency and density differ in length");
    std::vector<double> a, b; // rows [1/S, 1/(f S)] against 1
    for (std::size_t index = 0; index < frequency.size(); ++index) {
        if (frequency[index] < from * (1 - 1e-9) || frequency[index] > to * (1 + 1e-9)) continue;
        if (!(density[index] > 0) || !(frequency[index] > 0)) throw MeasureError("a noise density or frequency that is not positive");
        a.push_back(1 / density[index]);
        b.push_back(1 / (frequency[index] * density[index]));
    }
    if (a.size() < 3) throw MeasureError("fewer than three noise points in the fit's range");
    double saa = 0, sab = 0, sbb = 0, sa = 0, sb = 0;
    for (std::size_t index = 0; index < a.size(); ++index) {
        saa += a[index] * a[index], sab += a[index] * b[index], sbb += b[index] * b[index];
        sa += a[index], sb += b[index];
    }
    NoiseFit found;
    const double determinant = saa * sbb - sab * sab;
    found.white = (sa * sbb - sb * sab) / determinant;
    found.flicker = (saa * sb - sab * sa) / determinant;
    if (!(determinant > 0) || found.flicker < 0) {
        found.white = sa / saa;
        found.flicker = 0;
    } else if (found.white < 0) {
        found.white = 0;
        found.flicker = sb / sbb;
    }
    if (!(found.white > 0) && !(found.flicker > 0)) throw MeasureError("the noise fits neither white nor flicker");
    for (std::size_t index = 0; index < a.size(); ++index) {
        const double misfit = std::abs(found.white * a[index] + found.flicker * b[index] - 1);
        found.worst_error = std::max(found.worst_error, misfit);
    }
    found.points = static_cast<int>(a.size());
    return found;
}

// PHASE NOISE
PhaseNoise phase_noise(const std::vector<NodeGroup>& groups) {
    if (groups.empty()) throw MeasureError("no node groups");
    constexpr int steps = 4096;
    PhaseNoise total;
    for (const NodeGroup& group : groups) {
        if (group.isf.size() < 2) throw MeasureError("an ISF needs two points at least");
        if (group.noise.empty()) throw MeasureError("a node group without noise points");
        if (group.nodes < 1) throw MeasureError("a node group of no nodes");

        auto isf = group.isf;
        std::sort(isf.begin(), isf.end(), [](const Sensitivity& a, const Sensitivity& b) { return a.phase < b.phase; });
        auto noise = group.noise;
        std::sort(noise.begin(), noise.end(), [](const NoisePoint& a, const NoisePoint& b) { return a.phase < b.phase; });
        std::vector<double> isf_phase, isf_value, noise_phase, white, flicker;
        for (const auto& point : isf) {
            if (point.phase < 0 || point.phase >= 1) throw MeasureError("an ISF phase outside one cycle");
            isf_phase.push_back(point.phase), isf_value.push_back(point.isf);
        }
        for (const auto& point : noise) {
            if (point.phase < 0 || point.phase >= 1) throw MeasureError("a noise phase outside one cycle");
            if (point.white < 0 || point.flicker < 0) throw MeasureError("a negative noise density");
            noise_phase.push_back(point.phase), white.push_back(point.white), flicker.push_back(point.flicker);
        }

        double squares = 0, flicker_mean = 0;
        for (int step = 0; step < steps; ++step) {
            const double x = (step + 0.5) / steps;
            const double g = periodic(isf_phase, isf_value, x);
            squares += g * g * periodic(noise_phase, white, x) / steps;
            flicker_mean += g * std::sqrt(periodic(noise_phase, flicker, x)) / steps;
        }
        total.white += group.nodes * squares / (4 * pi * pi);
        total.flicker += group.nodes * flicker_mean * flicker_mean / (4 * pi * pi);
    }
    return total;
}

double phase_density(const PhaseNoise& noise, double f, double corner) {
    if (!(f > 0)) throw MeasureError("a frequency that is not positive");
    const double free = noise.white / (f * f) + noise.flicker / (f * f * f);
    return corner > 0 ? free * f * f / (f * f + corner * corner) : free;
}

double phase_power(const PhaseNoise& noise, double from, double to, double corner) {
    if (!(from > 0) || !(to > from)) throw MeasureError("an integration band that is empty or reaches zero");
    if (!(corner > 0)) return noise.white * (1 / from - 1 / to) + noise.flicker / 2 * (1 / (from * from) - 1 / (to * to));
    const double white = noise.white / corner * (std::atan(to / corner) - std::atan(from / corner));
    const auto antiderivative = [corner](double f) { return std::log(f) - 0.5 * std::log(f * f + corner * corner); };
    const double flicker = noise.flicker / (corner * corner) * (antiderivative(to) - antiderivative(from));
    return white + flicker;
}

double lock_corner(double free, double output, double low, double high) {
    if (!(free > 0) || !(output > 0) || !(low > 0) || !(high > low)) throw MeasureError("a lock range that is empty or not positive");
    const double half = (high - low) / 2 * free, detuning = output - (high + low) / 2 * free;
    if (std::abs(detuning) >= half) throw MeasureError("the output lies outside the lock range");
    return std::sqrt(half * half - detuning * detuning);
}

} // namespace strobe
