// Known-answer tests of the phase-step trajectory comparison and the settled error.
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "trajectory.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;

namespace {

Trajectory make(double first, const std::vector<double>& errors, double period = 2.5e-9) {
    Trajectory trajectory;
    for (std::size_t edge = 0; edge < errors.size(); ++edge) {
        trajectory.time.push_back(first + static_cast<double>(edge) * period);
        trajectory.error.push_back(errors[edge]);
    }
    return trajectory;
}

Trajectory parse(const std::string& text) {
    std::istringstream in(text);
    return read_trajectory(in, "test");
}

} // namespace

int main(int count, char** words) {
    const std::string folder = count > 1 ? words[1] : ".";

    // KNOWN PAIR, BOTH ORDERS
    // The run starts 5.9 ns later than the model; the worst difference is 6 ps at edge 2, so 6% of
    // a 100 ps step. Halving or doubling the step, or pairing by the wrong edge, moves it.
    const Trajectory run = make(6.9e-9, {-100, -80, -60, -40, -20});
    const Trajectory model = make(1.0e-9, {-100, -78, -66, -41, -20, -5, 3});
    auto difference = compare_trajectories(model, run, 100);
    near(difference.worst_pct, 6.0, 1e-9, "worst difference as a share of the step");
    near(difference.worst_ps, -6.0, 1e-9, "model less run at the worst edge");
    check(difference.worst_edge == 2, "worst edge is the third");
    check(difference.edges == 5, "every run edge is compared");
    difference = compare_trajectories(run, make(6.9e-9, {-100, -78, -66, -41, -20}), 100);
    near(difference.worst_ps, 6.0, 1e-9, "swapped order flips the sign only");
    near(difference.worst_pct, 6.0, 1e-9, "swapped order keeps the share");
    near(compare_trajectories(model, run, 50).worst_pct, 12.0, 1e-9, "share scales with the step");

    // the larger difference wins whether it comes first or last
    const Trajectory flat = make(0, {0, 0, 0, 0});
    near(compare_trajectories(make(0, {9, 0, 0, 3}), flat, 100).worst_pct, 9.0, 1e-9, "worst first");
    check(compare_trajectories(make(0, {9, 0, 0, 3}), flat, 100).worst_edge == 0, "worst first is edge 0");
    near(compare_trajectories(make(0, {3, 0, 0, 9}), flat, 100).worst_pct, 9.0, 1e-9, "worst last");
    check(compare_trajectories(make(0, {3, 0, 0, 9}), flat, 100).worst_edge == 3, "worst last is edge 3");
    near(compare_trajectories(make(0, {0, -7, 0, 0}), flat, 100).worst_pct, 7.0, 1e-9, "a negative difference counts by size");

    // a run edge missing from the middle still pairs by time
    Trajectory gap = make(0, {-100, -80, -60, -40});
    gap.time.erase(gap.time.begin() + 1);
    gap.error.erase(gap.error.begin() + 1);
    near(compare_trajectories(make(0, {-100, -80, -61, -40}), gap, 100).worst_pct, 1.0, 1e-9, "pairing skips a missing run edge");

    // SETTLED ERROR
    near(settled_error(make(0, {-100, -50, 2, 4, 6}), 3), 4.0, 1e-12, "mean of the last three");
    near(settled_error(make(0, {-100, 5}), 1), 5.0, 1e-12, "mean of the last one");
    throws<MeasureError>([] { settled_error(make(0, {1, 2}), 3); }, "settled window longer than the run");

    // REFUSED COMPARISONS
    throws<MeasureError>([&] { compare_trajectories(model, run, 0); }, "zero step");
    throws<MeasureError>([&] { compare_trajectories(make(1e-9, {-100, -80}), run, 100); }, "model shorter than the run");
    throws<MeasureError>([&] { compare_trajectories(make(1e-9, {-100, -80, -60, -40, -20}, 4e-9), run, 100); },
                         "model edges off the run's period");

    // FILES
    const Trajectory read = parse("time_s,phase_error_ps\n6.9e-09,-100.5\n9.4e-09,-80.25\n");
    check(read.time.size() == 2, "two rows read");
    near(read.error[1], -80.25, 1e-12, "error read in ps");
    near(read.time[1], 9.4e-9, 1e-21, "time read in s");
    throws<MeasureError>([] { parse(""); }, "empty file");
    throws<MeasureError>([] { parse("time_s,phase_error_ps\n1e-9,2\n3.5e-9,4"); }, "last line cut short");
    throws<MeasureError>([] { parse("time,error\n1e-9,2\n3.5e-9,4\n"); }, "wrong header");
    throws<MeasureError>([] { parse("time_s,phase_error_ps\n1e-9,2\n3.5e-9,4x\n"); }, "garbled number");
    throws<MeasureError>([] { parse("time_s,phase_error_ps\n1e-9,2\n3.5e-9\n"); }, "missing field");
    throws<MeasureError>([] { parse("time_s,phase_error_ps\n1e-9,2\n3.5e-9,4,5\n"); }, "extra field");
    throws<MeasureError>([] { parse("time_s,phase_error_ps\n3.5e-9,2\n1e-9,4\n"); }, "time going back");
    throws<MeasureError>([] { parse("time_s,phase_error_ps\n1e-9,2\n"); }, "a single edge");
    throws<MeasureError>([&] { read_trajectory(folder + "/no_such_trajectory.csv"); }, "missing file");

    const std::string path = folder + "/trajectory.csv";
    {
        std::ofstream out(path);
        out << "time_s,phase_error_ps\n1e-9,-100\n3.5e-9,-90\n6e-9,-70\n";
    }
    near(read_trajectory(path).error[2], -70, 1e-12, "file read from disk");

    return summary();
}
