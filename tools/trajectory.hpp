// Phase-error trajectories at the reference edges, as measure phases and the loop model print them.
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace strobe {

struct Trajectory {
    std::vector<double> time;  // s, reference edges
    std::vector<double> error; // ps, div less ref
};

// A "time_s,phase_error_ps" header, then one row an edge with the times rising. Any other line, a
// file with fewer than two rows or a last line without its newline is an error that names the line.
Trajectory read_trajectory(std::istream& in, const std::string& source);
Trajectory read_trajectory(const std::string& path);

struct TrajectoryDifference {
    double worst_pct = 0; // of the step
    double worst_ps = 0;  // model less run, at the worst edge
    int worst_edge = 0;   // counted from the run's first edge
    int edges = 0;
};

// The first edges of the two are the same instant. Every later edge of the run is paired with the
// model edge nearest the same time after the first, and a run edge with no model edge within a
// quarter of the run's period is an error.
TrajectoryDifference compare_trajectories(const Trajectory& model, const Trajectory& run, double step_ps);

// Mean of the last `cycles` errors, in ps
double settled_error(const Trajectory& run, int cycles);

// measure trajectory MODEL RUN STEP_PS and measure settled PHASES CYCLES
int trajectory_command(int count, char** words);
int settled_command(int count, char** words);

} // namespace strobe
