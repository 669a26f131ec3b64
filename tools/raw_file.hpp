// Reader for ngspice raw files, binary or ASCII, real data only.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace strobe {

struct RawError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Plot {
    std::string name;                        // Plotname line, e.g. "Transient Analysis"
    std::vector<std::string> variables;      // as written, e.g. "time", "v(xdut.vctrl)", "i(vdd)"
    std::vector<std::vector<double>> values; // values[variable][point]

    // Index of a variable by name: exact, then case-blind, then with or without v( ).
    std::size_t find(const std::string& wanted) const;
    const std::vector<double>& operator[](const std::string& wanted) const { return values[find(wanted)]; }
    std::size_t points() const { return values.empty() ? 0 : values.front().size(); }
};

// Every plot in the file, in order. Throws RawError on anything it can't read whole.
std::vector<Plot> read_raw(const std::string& path);

// The first transient plot, with time strictly increasing.
Plot read_transient(const std::string& path);

} // namespace strobe
