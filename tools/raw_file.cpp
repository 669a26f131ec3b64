#include "raw_file.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>

namespace strobe {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

std::string strip_voltage(const std::string& name) {
    const std::string low = lower(name);
    if (low.size() > 3 && low.compare(0, 2, "v(") == 0 && low.back() == ')') return low.substr(2, low.size() - 3);
    return low;
}

long to_count(const std::string& text, const std::string& what) {
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || trim(end) != "" || value < 0) throw RawError("unreadable " + what + ": '" + text + "'");
    return value;
}

double to_number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || trim(end) != "" || !std::isfinite(value)) throw RawError("unreadable value '" + text + "' " + where);
    return value;
}

// One header line, "Key: value"
bool header_line(std::istream& in, std::string& key, std::string& value) {
    std::string line;
    if (!std::getline(in, line)) return false;
    const auto colon = line.find(':');
    if (colon == std::string::npos) throw RawError("header line without a colon: '" + line + "'");
    key = lower(trim(line.substr(0, colon)));
    value = trim(line.substr(colon + 1));
    return true;
}

Plot read_plot(std::istream& in, const std::string& path) {
    Plot plot;
    long variables = -1, points = -1;
    bool real = false;
    std::string key, value;

    // HEADER
    while (true) {
        if (!header_line(in, key, value)) throw RawError(path + ": header ends before its data");
        if (key == "plotname") plot.name = value;
        else if (key == "flags") real = lower(value).find("real") != std::string::npos && lower(value).find("complex") == std::string::npos;
        else if (key == "no. variables") variables = to_count(value, "variable count");
        else if (key == "no. points") points = to_count(value, "point count");
        else if (key == "variables") {
            if (variables <= 0) throw RawError(path + ": variables listed before their count");
            for (long index = 0; index < variables; ++index) {
                std::string line;
                if (!std::getline(in, line)) throw RawError(path + ": variable list cut short");
                std::istringstream words(line);
                long number = -1;
                std::string name;
                if (!(words >> number >> name) || number != index) throw RawError(path + ": bad variable line '" + line + "'");
                plot.variables.push_back(name);
            }
        } else if (key == "binary" || key == "values") {
            break;
        }
    }
    if (!real) throw RawError(path + ": plot '" + plot.name + "' is not real data");
    if (variables <= 0 || points < 0 || static_cast<long>(plot.variables.size()) != variables)
        throw RawError(path + ": header lacks the variable or point count");
    plot.values.assign(variables, std::vector<double>(points));

    // DATA
    if (key == "binary") {
        std::vector<double> row(variables);
        for (long point = 0; point < points; ++point) {
            in.read(reinterpret_cast<char*>(row.data()), static_cast<std::streamsize>(sizeof(double) * variables));
            if (in.gcount() != static_cast<std::streamsize>(sizeof(double) * variables))
                throw RawError(path + ": binary data ends at point " + std::to_string(point) + " of " + std::to_string(points));
            for (long index = 0; index < variables; ++index) {
                if (!std::isfinite(row[index])) throw RawError(path + ": value not finite at point " + std::to_string(point));
                plot.values[index][point] = row[index];
            }
        }
    } else {
        for (long point = 0; point < points; ++point) {
            std::string word;
            if (!(in >> word) || to_count(word, "point index") != point)
                throw RawError(path + ": ASCII data lacks point " + std::to_string(point));
            for (long index = 0; index < variables; ++index) {
                if (!(in >> word)) throw RawError(path + ": ASCII data ends at point " + std::to_string(point));
                plot.values[index][point] = to_number(word, "at point " + std::to_string(point));
            }
        }
        std::string rest;
        std::getline(in, rest);
        if (trim(rest) != "") throw RawError(path + ": unexpected text after the data: '" + trim(rest) + "'");
    }
    return plot;
}

} // namespace

std::size_t Plot::find(const std::string& wanted) const {
    for (std::size_t index = 0; index < variables.size(); ++index)
        if (variables[index] == wanted) return index;
    for (std::size_t index = 0; index < variables.size(); ++index)
        if (lower(variables[index]) == lower(wanted)) return index;
    for (std::size_t index = 0; index < variables.size(); ++index)
        if (strip_voltage(variables[index]) == strip_voltage(wanted)) return index;
    throw RawError("no variable '" + wanted + "' in plot '" + name + "'");
}

std::vector<Plot> read_raw(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw RawError(path + ": can't open");
    std::vector<Plot> plots;
    while (in.peek() != std::char_traits<char>::eof()) {
        // blank lines between ASCII plots
        if (in.peek() == '\n' || in.peek() == '\r') {
            in.get();
            continue;
        }
        plots.push_back(read_plot(in, path));
    }
    if (plots.empty()) throw RawError(path + ": holds no plot");
    return plots;
}

Plot read_transient(const std::string& path) {
    for (auto& plot : read_raw(path)) {
        if (lower(plot.name).find("transient") == std::string::npos) continue;
        const auto& time = plot.values[plot.find("time")];
        if (time.size() < 2) throw RawError(path + ": transient has fewer than two points");
        for (std::size_t point = 1; point < time.size(); ++point)
            if (time[point] < time[point - 1]) throw RawError(path + ": time runs backwards at point " + std::to_string(point));
        return plot;
    }
    throw RawError(path + ": holds no transient plot");
}

} // namespace strobe
