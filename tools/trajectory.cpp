#include "trajectory.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "commands.hpp"
#include "waveform.hpp"

namespace strobe {

namespace {

double field(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw MeasureError(where + ": not a number: '" + text + "'");
    return value;
}

} // namespace

Trajectory read_trajectory(std::istream& in, const std::string& source) {
    std::stringstream whole_file;
    whole_file << in.rdbuf();
    const std::string content = whole_file.str();
    if (content.empty()) throw MeasureError(source + ": empty");
    if (content.back() != '\n') throw MeasureError(source + ": the last line has no newline, so the file is taken as cut short");

    std::istringstream lines(content);
    std::string line;
    std::getline(lines, line);
    if (line != "time_s,phase_error_ps") throw MeasureError(source + ":1: expected the header time_s,phase_error_ps");

    Trajectory trajectory;
    for (int number = 2; std::getline(lines, line); ++number) {
        const std::string where = source + ":" + std::to_string(number);
        const auto comma = line.find(',');
        if (comma == std::string::npos || line.find(',', comma + 1) != std::string::npos)
            throw MeasureError(where + ": expected two fields");
        const double time = field(line.substr(0, comma), where);
        const double error = field(line.substr(comma + 1), where);
        if (!trajectory.time.empty() && !(time > trajectory.time.back())) throw MeasureError(where + ": time does not rise");
        trajectory.time.push_back(time);
        trajectory.error.push_back(error);
    }
    if (trajectory.time.size() < 2) throw MeasureError(source + ": fewer than two edges");
    return trajectory;
}

Trajectory read_trajectory(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": can't open");
    return read_trajectory(in, path);
}

TrajectoryDifference compare_trajectories(const Trajectory& model, const Trajectory& run, double step_ps) {
    if (!(std::abs(step_ps) > 0)) throw MeasureError("the step must not be zero");
    if (model.time.size() < 2 || run.time.size() < 2) throw MeasureError("a trajectory has fewer than two edges");
    const double period = (run.time.back() - run.time.front()) / static_cast<double>(run.time.size() - 1);
    const double shift = model.time.front() - run.time.front();

    TrajectoryDifference result;
    std::size_t next = 0;
    for (std::size_t edge = 0; edge < run.time.size(); ++edge) {
        const double wanted = run.time[edge] + shift;
        while (next + 1 < model.time.size() && std::abs(model.time[next + 1] - wanted) < std::abs(model.time[next] - wanted)) ++next;
        if (std::abs(model.time[next] - wanted) > 0.25 * period)
            throw MeasureError("run edge " + std::to_string(edge) + " has no model edge within a quarter period");
        const double difference = model.error[next] - run.error[edge];
        const double share = 100 * std::abs(difference) / std::abs(step_ps);
        if (edge == 0 || share > result.worst_pct) {
            result.worst_pct = share;
            result.worst_ps = difference;
            result.worst_edge = static_cast<int>(edge);
        }
        ++result.edges;
    }
    return result;
}

double settled_error(const Trajectory& run, int cycles) {
    if (cycles < 1) throw MeasureError("the settled window needs one edge or more");
    if (static_cast<int>(run.error.size()) < cycles) throw MeasureError("fewer edges than the settled window");
    double sum = 0;
    for (std::size_t edge = run.error.size() - cycles; edge < run.error.size(); ++edge) sum += run.error[edge];
    return sum / cycles;
}

int trajectory_command(int count, char** words) {
    if (count != 5) throw MeasureError("usage: measure trajectory MODEL RUN STEP_PS");
    const auto difference = compare_trajectories(read_trajectory(words[2]), read_trajectory(words[3]), number(words[4]));
    std::printf("edges = %d\n", difference.edges);
    std::printf("worst_edge = %d\n", difference.worst_edge);
    std::printf("worst_diff_ps = %.4f\n", difference.worst_ps);
    std::printf("worst_diff_pct = %.3f\n", difference.worst_pct);
    return 0;
}

int settled_command(int count, char** words) {
    if (count != 4) throw MeasureError("usage: measure settled PHASES CYCLES");
    const int cycles = whole(words[3]);
    std::printf("settled_error_ps = %.4f\n", settled_error(read_trajectory(words[2]), cycles));
    return 0;
}

} // namespace strobe
