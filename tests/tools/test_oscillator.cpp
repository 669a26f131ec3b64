// Known-answer tests of the ISF, bias point, noise fit and phase noise measurements.
#include <cmath>
#include <string>
#include <vector>

#include "checks.hpp"
#include "oscillator.hpp"
#include "waveform.hpp"

using namespace strobe;
using checks::check;
using checks::near;

namespace {

constexpr double pi = 3.14159265358979323846;

// ISF of the made-up oscillator, rad/C
double made_isf(double x) { return 4e13 * std::sin(2 * pi * x) + 1e13; }

// Edges of a 6.4 GHz oscillator whose odd cycles run 6 fs longer than its even ones. Each kick
// moves every later edge by its ISF times its charge, and the two edges after it by a further
// amount that stands for the amplitude settling.
struct MadeRun {
    std::vector<double> edges;
    std::vector<Kick> kicks;
    std::vector<double> phases; // of each kick after the edge before it
};

MadeRun made_run(double period, int count, double spacing, double charge, double drift = 0) {
    MadeRun run;
    const double start = 1e-9;
    for (int k = 0; k < count; ++k) run.kicks.push_back({start + (k + 1) * spacing * period, k % 3 == 2 ? -charge : charge, "node"});
    double moved = 0;
    std::size_t next = 0;
    int since = 100;
    for (int index = 0; start + index * period < start + (count + 2) * spacing * period; ++index) {
        const double plain = start + index * period + 3e-15 * (index % 2 == 0 ? 1 : -1) + drift * index * index;
        while (next < run.kicks.size() && run.kicks[next].time <= plain - moved) {
            const double x = (run.kicks[next].time - run.edges.back()) / period;
            run.phases.push_back(x);
            moved += made_isf(x) * run.kicks[next].charge * period / (2 * pi);
            ++next;
            since = 0;
        }
        const double settling = since == 0 ? 200e-15 : since == 1 ? 50e-15 : 0;
        run.edges.push_back(plain - moved + settling);
        ++since;
    }
    return run;
}

void kicks() {
    const double period = 1 / 6.4e9, charge = 1e-15;
    const MadeRun run = made_run(period, 24, 4.618034, charge);
    const KickResponse found = kick_response(run.edges, run.kicks, 0.9e-9, 2);
    near(found.period, period, 1e-18, "the period of the steady edges");
    near(found.alternation, 3e-15, 1e-18, "the alternating offset");
    check(found.residual_rms < 1e-18, "the made edges fit exactly");
    check(found.points.size() == 24, "one ISF point a kick");
    for (std::size_t k = 0; k < found.points.size(); ++k) {
        const double x = run.phases[k];
        near(found.points[k].phase, x, 1e-6, "the phase of kick " + std::to_string(k));
        near(found.points[k].isf / 1e13, made_isf(x) / 1e13, 1e-4, "the ISF at kick " + std::to_string(k) + ", either sign");
    }

    // A period that drifts by 0.1% over the run
    const MadeRun drifting = made_run(period, 24, 4.618034, charge, 1e-18);
    const KickResponse followed = kick_response(drifting.edges, drifting.kicks, 0.9e-9, 2);
    check(followed.residual_rms < 1e-18, "a drifting period fits exactly");
    for (std::size_t k = 0; k < followed.points.size(); ++k)
        near(followed.points[k].isf / 1e13, made_isf(drifting.phases[k]) / 1e13, 2e-3,
             "the ISF at kick " + std::to_string(k) + " with a drifting period");

    // The settling edges kept in the fit make it scatter
    const KickResponse early = kick_response(run.edges, run.kicks, 0.9e-9, 0);
    check(early.residual_rms > 0.05 * early.shift_rms, "edges kept while the amplitude settles scatter");

    checks::throws<MeasureError>([&] { kick_response(run.edges, run.kicks, 0.9e-9, 5); }, "no steady edge between two kicks");
    auto swapped = run.kicks;
    std::swap(swapped[3], swapped[4]);
    checks::throws<MeasureError>([&] { kick_response(run.edges, swapped, 0.9e-9, 2); }, "kicks out of time order");
    auto empty = run.kicks;
    empty[5].charge = 0;
    checks::throws<MeasureError>([&] { kick_response(run.edges, empty, 0.9e-9, 2); }, "a kick of no charge");
    checks::throws<MeasureError>([&] { kick_response(run.edges, run.kicks, 2e-9, 2); }, "a kick before the steady edges");
}

void coverage() {
    // Eight kicks a node every 0.125 of the cycle, one of them moved on b
    std::vector<Sensitivity> points;
    for (int k = 0; k < 8; ++k) {
        points.push_back({"a", k / 8.0 + 0.01, 1});
        points.push_back({"b", k == 3 ? 0.44 : k / 8.0, 1});
    }
    auto gaps = kick_gaps(points);
    check(gaps.size() == 2, "one gap a node");
    near(gaps["a"], 0.125, 1e-12, "even phases");
    near(gaps["b"], 0.19, 1e-12, "a gap of 0.19 passes");

    auto wide = points;
    wide[7].phase = 0.46;
    checks::throws<MeasureError>([&] { kick_gaps(wide); }, "a gap of 0.21 fails");
    auto wrapped = points;
    wrapped[0].phase = 0.1;
    wrapped[14].phase = 0.85;
    checks::throws<MeasureError>([&] { kick_gaps(wrapped); }, "a gap of 0.25 across the wrap fails");
}

void kick_steps() {
    std::vector<double> time;
    for (int point = 0; point <= 100; ++point) time.push_back(point * 1e-12);
    check_kick_steps(time, {{20e-12, 1e-15, "a"}, {20e-12 + 0.5e-15, 1e-15, "a"}, {1e-12, 1e-15, "a"}, {99e-12, 1e-15, "a"}});
    checks::throws<MeasureError>([&] { check_kick_steps(time, {{20.5e-12, 1e-15, "a"}}); }, "a kick between steps");
    checks::throws<MeasureError>([&] { check_kick_steps(time, {{100e-12, 1e-15, "a"}}); }, "a kick that ends after the run");
    auto missed = time;
    missed.erase(missed.begin() + 31);
    check_kick_steps(missed, {{20e-12, 1e-15, "a"}});
    checks::throws<MeasureError>([&] { check_kick_steps(missed, {{30e-12, 1e-15, "a"}}); }, "a kick whose end fell between steps");
}

void fine_edges() {
    // A sharp sine edge sampled every 2.5 ps at an uneven offset
    const double period = 500e-12, rise = 40e-12;
    std::vector<double> time, value;
    for (int point = 0; point < 2000; ++point) {
        const double moment = point * 2.5e-12 + (point % 7) * 0.1e-12;
        time.push_back(moment);
        value.push_back(0.35 + 0.35 * std::tanh(std::sin(2 * pi * moment / period) * period / (2 * pi * rise)));
    }
    const auto fine = fine_crossings(time, value, 0.35, true);
    const auto rough = crossings(time, value, 0.35, Edge::rising, 0.07);
    check(fine.size() == rough.size() && fine.size() >= 9, "every rising crossing refined");
    double worst = 0, worst_rough = 0;
    for (std::size_t index = 0; index < fine.size(); ++index) {
        const double exact = std::round(fine[index] / period) * period;
        worst = std::max(worst, std::abs(fine[index] - exact));
        worst_rough = std::max(worst_rough, std::abs(rough[index] - exact));
    }
    check(worst < 2e-15, "cubic crossings within 2 fs, against " + std::to_string(worst_rough * 1e15) + " fs for straight lines");
}

void bias_points() {
    const double period = 200e-12;
    std::vector<double> time, wave, cosine_wave, rising;
    for (int point = 0; point <= 20000; ++point) {
        const double moment = point * 0.1e-12;
        time.push_back(moment);
        wave.push_back(0.3 + 0.2 * std::sin(2 * pi * moment / period));
        cosine_wave.push_back(0.2 * std::cos(2 * pi * moment / period));
    }
    for (int cycle = 0; cycle * period <= 2e-9; ++cycle) rising.push_back(cycle * period);
    const auto points = cycle_points(time, {wave, cosine_wave}, rising, 0.1e-9, 1.9e-9, 4);
    check(points.size() == 4 && points[0].size() == 2, "four phases of two signals");
    const double expected[] = {0.3, 0.5, 0.3, 0.1}, cosine[] = {0.2, 0, -0.2, 0};
    for (int phase = 0; phase < 4; ++phase) {
        near(points[phase][0], expected[phase], 1e-6, "the sine at phase " + std::to_string(phase) + " of 4");
        near(points[phase][1], cosine[phase], 1e-6, "the cosine at phase " + std::to_string(phase) + " of 4");
    }
    checks::throws<MeasureError>([&] { cycle_points(time, {wave}, rising, 0.05e-9, 0.15e-9, 4); }, "no whole cycle in the window");
}

void noise_fits() {
    std::vector<double> frequency, both, white, flicker;
    for (int point = 0; point <= 16; ++point) {
        const double f = 1e5 * std::pow(10, point / 4.0);
        frequency.push_back(f);
        both.push_back(3e-22 + 1e-16 / f);
        white.push_back(3e-22);
        flicker.push_back(1e-16 / f);
    }
    NoiseFit found = fit_noise(frequency, both, 1e5, 1e9);
    near(found.white / 1e-22, 3, 1e-9, "white part");
    near(found.flicker / 1e-16, 1, 1e-9, "flicker part");
    check(found.points == 17 && found.worst_error < 1e-12, "all 17 points fit");
    found = fit_noise(frequency, white, 1e6, 1e8);
    near(found.white / 1e-22, 3, 1e-9, "white alone");
    check(found.flicker < 1e-9 * 3e-22 * 1e6 && found.points == 9, "no flicker in white noise, 9 points in 1 to 100 MHz");
    found = fit_noise(frequency, flicker, 1e5, 1e9);
    near(found.flicker / 1e-16, 1, 1e-9, "flicker alone");
    check(found.white == 0, "no white in flicker noise");
    checks::throws<MeasureError>([&] { fit_noise(frequency, both, 1e5, 2e5); }, "two points in the range");
    auto negative = both;
    negative[3] = -1e-22;
    checks::throws<MeasureError>([&] { fit_noise(frequency, negative, 1e5, 1e9); }, "a negative density");
}

// A triangle from -1 at phase 0 to +1 at phase 0.5 plus an offset c, sampled at its corners, so
// straight lines join it exactly: mean(g^2) = 1/3 + c^2 and mean(g) = c.
void phase_noises() {
    const double scale = 2e13, offset = 0.5, white = 2e-22, flicker = 5e-17;
    NodeGroup group;
    group.isf = {{"n", 0.75, scale * offset}, {"n", 0, scale * (offset - 1)}, {"n", 0.5, scale * (offset + 1)}, {"n", 0.25, scale * offset}};
    group.noise = {{0.1, white, flicker}, {0.6, white, flicker}};
    group.nodes = 3;
    const PhaseNoise found = phase_noise({group});
    const double white_expected = 3 * scale * scale * white * (1.0 / 3 + offset * offset) / (4 * pi * pi);
    const double flicker_expected = 3 * scale * scale * offset * offset * flicker / (4 * pi * pi);
    near(found.white / white_expected, 1, 1e-6, "white: 3 nodes of mean(g^2) W over (2 pi)^2");
    near(found.flicker / flicker_expected, 1, 1e-6, "flicker: 3 nodes of mean(g)^2 F over (2 pi)^2");
    near(phase_density(found, 1e6, 0) / ((white_expected + flicker_expected / 1e6) / 1e12), 1, 1e-6, "density at 1 MHz");

    // Noise only where the ISF is zero adds nothing
    NodeGroup hidden = group;
    hidden.isf = {{"n", 0, 0}, {"n", 0.25, 0}, {"n", 0.5, scale}, {"n", 0.75, 0}};
    hidden.noise = {{0, white, 0}, {0.25, 0, 0}, {0.5, 0, 0}, {0.75, 0, 0}};
    near(phase_noise({hidden}).white, 0, 1e-30, "noise where the ISF is zero");

    // Integrals against a fine sum, free and high-passed
    for (double corner : {0.0, 1e9, 5e7}) {
        double sum = 0;
        const int steps = 200000;
        for (int step = 0; step < steps; ++step) {
            const double low = 1e6 * std::pow(200.0, static_cast<double>(step) / steps);
            const double high = 1e6 * std::pow(200.0, static_cast<double>(step + 1) / steps);
            sum += (phase_density(found, low, corner) + phase_density(found, high, corner)) / 2 * (high - low);
        }
        near(phase_power(found, 1e6, 2e8, corner) / sum, 1, 1e-6, "integral from 1 to 200 MHz, corner " + std::to_string(corner));
    }
    near(phase_density(found, 1e8, 1e8) / phase_density(found, 1e8, 0), 0.5, 1e-12, "half the density at the corner");

    checks::throws<MeasureError>([&] { phase_noise({}); }, "no groups");
    NodeGroup single = group;
    single.isf.resize(1);
    checks::throws<MeasureError>([&] { phase_noise({single}); }, "an ISF of one point");
    NodeGroup outside = group;
    outside.isf[0].phase = 1.0;
    checks::throws<MeasureError>([&] { phase_noise({outside}); }, "an ISF phase of a whole cycle");
}

void lock_corners() {
    near(lock_corner(1e9, 1.0e9, 0.5, 1.5) / 1e9, 0.5, 1e-12, "the half-width at the centre");
    near(lock_corner(1e9, 1.3e9, 0.5, 1.5) / 1e9, 0.4, 1e-12, "0.3 off the centre of a 0.5 half-width");
    near(lock_corner(2e9, 1.3e9, 0.5, 1.5) / 1e9, std::sqrt(0.51), 1e-12, "0.7 below the centre of a 1.0 half-width");
    checks::throws<MeasureError>([] { lock_corner(1e9, 1.6e9, 0.5, 1.5); }, "an output above the range");
    checks::throws<MeasureError>([] { lock_corner(1e9, 1e9, 1.5, 0.5); }, "edges swapped");
}

} // namespace

int main() {
    kicks();
    coverage();
    kick_steps();
    fine_edges();
    bias_points();
    noise_fits();
    phase_noises();
    lock_corners();
    return checks::summary();
}
