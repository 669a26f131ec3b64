#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace strobe {

// One [[spec]] row of a signoff configuration
struct Limit {
    std::string name;
    std::string figure;           // BENCH.KEY
    std::string unit;
    bool has_min = false;
    bool has_max = false;
    double min = 0;
    double max = 0;
    bool stretch = false;
    std::vector<std::string> corners;
};

// The [[spec]] rows of the given configuration files, in file order. A row named twice, a row
// without a name, figure or bound, and a bound that is not a number are errors.
std::vector<Limit> read_limits(const std::vector<std::string>& paths);

// Distance of a figure inside its limit, in the row's unit: negative when the limit is missed.
// With both bounds, the nearer one counts.
double margin(const Limit& limit, double figure);
std::string limit_text(const Limit& limit);

// Figures of a signoff values.csv, keyed by row and corner, with the keys in file order
struct RowValues {
    std::vector<std::pair<std::string, std::string>> order;
    std::map<std::pair<std::string, std::string>, double> value;
};
RowValues read_row_values(const std::string& path);

// The "name = number" lines that a bench printed; other lines are left alone
std::map<std::string, double> read_printed(const std::string& path);

// A whole bench run: exit status 0, its run totals printed, and every error count zero. Returns
// an empty string for a run that worked, else the reason.
std::string run_failure(int status, const std::map<std::string, double>& printed);

// Number in four significant digits, as the tables show it
std::string shown(double value);

} // namespace strobe
