// Lock judgement, free-running frequency, code acceptance and lock-range edges of the ILFD.
#pragma once

#include <string>
#include <vector>

#include "waveform.hpp"

namespace strobe {

// LOCK OF ONE RUN

struct LockRule {
    double ratio = 2;           // input periods per output period when locked
    double drift_limit = 0.03;  // spread of the core edges against the input grid, in input periods
    double swing_min = 0.1;     // core difference, peak to peak, V
    double output_tolerance = 0.005;  // restored output frequency against the input over the ratio
};

struct LockVerdict {
    double input_hz = 0;
    double output_hz = 0;       // restored output, so a pass-through reads the input frequency
    double core_hz = 0;         // 0 when the core has stopped
    double swing = 0;
    double drift = 0;           // in input periods
    int output_periods = 0;     // whole output periods counted
    int input_edges = 0;        // input edges inside those periods
    bool swinging = false;
    bool locked = false;
};

// Edges and the core swing within the judging window. Throws on a window too short to judge.
LockVerdict judge_lock(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                       const std::vector<double>& core_edges, double core_swing, const LockRule& rule);

// Rising zero crossings of a - b, and its peak-to-peak value within [from, to]
std::vector<double> difference_crossings(const std::vector<double>& time, const std::vector<double>& a,
                                         const std::vector<double>& b, double hysteresis);
double swing_within(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b,
                    double from, double to);

// FREE-RUNNING FREQUENCY

// Frequency of the restored output over one window. Throws when the core has stopped or the output
// does not follow the core (pass-through), since neither is a free-running divider.
double free_running(const std::vector<double>& output_edges, const std::vector<double>& core_edges, double core_swing,
                    double swing_min);

// Output rate over one window as the calibration counter sees it: the edge frequency, or 0 when
// fewer than two edges fall in the window (a frozen output)
double output_rate(const std::vector<double>& output_edges);

// CODE ACCEPTANCE AT VMID

struct CodeCount {
    double count = 0;       // divided count over the window
    double free_share = 0;  // count over the free count at the middle code, injection off
    bool passes = false;
};

// Which of the two middle codes of an even passing run is kept
enum class Middle { lower, upper };

struct CodeChoice {
    std::vector<CodeCount> codes;
    int kept = -1;          // middle of the longest passing run, -1 when none passes
};

// A code passes when the counts at code-1, code and code+1 span at most one count and its own count
// is below free_limit times the free count. Output frequencies are in code order.
CodeChoice choose_code(const std::vector<double>& output_hz, double free_hz, int modulus, double reference_hz,
                       int window_cycles, double free_limit, Middle middle);

// LOCK-RANGE EDGES

enum class Side { lower, upper };
enum class Method { bracket, halving, estimate };

struct EdgeRun {
    double input_hz = 0;
    double output_hz = 0;
    bool locked = false;
    Method placed_by = Method::bracket;
};

struct EdgeSettings {
    Side side = Side::upper;
    double expected_hz = 0;
    double width = 0.04;       // first bracket, share of the expected edge either side
    double tolerance = 0.01;   // done when the locked and unlocked runs lie this close
    double ratio = 2;
};

struct EdgeStep {
    bool done = false;
    double probe_hz = 0;       // next run when not done
    Method method = Method::bracket;
    double edge_hz = 0;        // the locked end of the final pair
    double locked_hz = 0;
    double unlocked_hz = 0;
    double estimate_hz = 0;    // two-run estimate, 0 when the unlocked runs do not beat
};

// Two-run estimate of the locking-range paper (Xu and Condon, section IV, equations 10 and 11):
// the line of input over output frequency through two unlocked runs, extrapolated to the ratio.
// Returns 0 unless both runs beat on the given side of the range.
double two_run_estimate(const EdgeRun& near, const EdgeRun& far, Side side, double ratio);

// The next run of an edge search, or the edge once the bracket is within the tolerance
EdgeStep next_edge_step(const std::vector<EdgeRun>& runs, const EdgeSettings& settings);

// Record file of an edge search: one run a line, "INPUT_HZ OUTPUT_HZ LOCKED METHOD"
std::vector<EdgeRun> read_edge_runs(const std::string& path);

const char* method_name(Method method);

// COMMANDS (measure ilfd-lock, ilfd-free, ilfd-rate, code-keep, lock-edge)
int ilfd_lock_command(int count, char** words);
int ilfd_free_command(int count, char** words);
int ilfd_rate_command(int count, char** words);
int code_keep_command(int count, char** words);
int lock_edge_command(int count, char** words);

} // namespace strobe
