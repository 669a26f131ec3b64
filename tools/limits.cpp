#include "limits.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "table.hpp"
#include "waveform.hpp"

namespace strobe {

namespace {

// A '#' inside a quoted string is text, not a comment
std::string without_comment(const std::string& line) {
    bool quoted = false;
    for (std::size_t index = 0; index < line.size(); ++index) {
        if (line[index] == '"' && (index == 0 || line[index - 1] != '\\')) quoted = !quoted;
        if (line[index] == '#' && !quoted) return line.substr(0, index);
    }
    return line;
}

int depth_change(const std::string& text) {
    int depth = 0;
    bool quoted = false;
    for (std::size_t index = 0; index < text.size(); ++index) {
        const char c = text[index];
        if (c == '"' && (index == 0 || text[index - 1] != '\\')) quoted = !quoted;
        if (quoted) continue;
        if (c == '[' || c == '{') ++depth;
        if (c == ']' || c == '}') --depth;
    }
    return depth;
}

std::string unquoted(const std::string& value, const std::string& where) {
    if (value.size() < 2 || value.front() != '"' || value.back() != '"') throw MeasureError(where + ": not a string: " + value);
    return value.substr(1, value.size() - 2);
}

std::vector<std::string> string_list(const std::string& value, const std::string& where) {
    if (value.size() < 2 || value.front() != '[' || value.back() != ']') throw MeasureError(where + ": not a list: " + value);
    std::vector<std::string> items;
    std::istringstream parts(value.substr(1, value.size() - 2));
    std::string item;
    while (std::getline(parts, item, ',')) {
        item = trim(item);
        if (!item.empty()) items.push_back(unquoted(item, where));
    }
    return items;
}

void finish(std::vector<Limit>& limits, const Limit& row, bool open, const std::string& where, std::set<std::string>& names) {
    if (!open) return;
    if (row.name.empty()) throw MeasureError(where + ": a [[spec]] row without a name");
    if (row.figure.find('.') == std::string::npos) throw MeasureError(where + ": row " + row.name + " has no BENCH.KEY figure");
    if (!row.has_min && !row.has_max) throw MeasureError(where + ": row " + row.name + " has neither min nor max");
    if (!names.insert(row.name).second) throw MeasureError(where + ": row " + row.name + " is given twice");
    limits.push_back(row);
}

} // namespace

std::vector<Limit> read_limits(const std::vector<std::string>& paths) {
    std::vector<Limit> limits;
    std::set<std::string> names;
    for (const auto& path : paths) {
        std::ifstream in(path);
        if (!in) throw MeasureError(path + ": can't open");
        Limit row;
        bool open = false;
        std::string line, pending;
        int number = 0, start = 0;
        while (std::getline(in, line)) {
            ++number;
            std::string text = trim(without_comment(line));
            if (!pending.empty()) {
                // a value that spans lines, such as a list of records
                pending += " " + text;
                if (depth_change(pending) > 0) continue;
                text = pending;
                pending.clear();
            } else if (text.empty()) {
                continue;
            }
            const std::string where = path + ":" + std::to_string(start ? start : number);
            if (text.front() == '[' && text.find('=') == std::string::npos) {
                finish(limits, row, open, where, names);
                open = text == "[[spec]]";
                row = Limit();
                continue;
            }
            const auto equals = text.find('=');
            if (equals == std::string::npos) throw MeasureError(where + ": neither a table nor a key: " + text);
            if (depth_change(text) > 0) {
                pending = text;
                start = number;
                continue;
            }
            start = 0;
            if (!open) continue;
            const std::string key = trim(text.substr(0, equals)), value = trim(text.substr(equals + 1));
            if (key == "name") row.name = unquoted(value, where);
            else if (key == "figure") row.figure = unquoted(value, where);
            else if (key == "unit") row.unit = unquoted(value, where);
            else if (key == "min") row.has_min = true, row.min = number_field(value, where + ", min");
            else if (key == "max") row.has_max = true, row.max = number_field(value, where + ", max");
            else if (key == "stretch") {
                if (value != "true" && value != "false") throw MeasureError(where + ": stretch is neither true nor false");
                row.stretch = value == "true";
            } else if (key == "corners") row.corners = string_list(value, where);
        }
        if (!pending.empty()) throw MeasureError(path + ":" + std::to_string(start) + ": a value that never closes");
        finish(limits, row, open, path + ":" + std::to_string(number), names);
    }
    if (limits.empty()) throw MeasureError("no [[spec]] rows in the configuration");
    return limits;
}

double margin(const Limit& limit, double figure) {
    if (limit.has_min && limit.has_max) return std::min(figure - limit.min, limit.max - figure);
    if (limit.has_min) return figure - limit.min;
    if (limit.has_max) return limit.max - figure;
    throw MeasureError("row " + limit.name + " has no bound");
}

std::string limit_text(const Limit& limit) {
    if (limit.has_min && limit.has_max) return shown(limit.min) + " to " + shown(limit.max);
    if (limit.has_min) return "at least " + shown(limit.min);
    return "at most " + shown(limit.max);
}

RowValues read_row_values(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": can't open");
    std::string header;
    std::getline(in, header);
    if (trim(header) != "row,where,value,unit,netlist") throw MeasureError(path + ": not a values table: '" + header + "'");
    RowValues values;
    int line = 1;
    for (const auto& row : read_rows(path, 5, ',', true)) {
        const std::string where = path + ", row " + std::to_string(++line);
        const auto key = std::make_pair(row[0], row[1]);
        if (!values.value.emplace(key, number_field(row[2], where)).second)
            throw MeasureError(where + ": " + row[0] + " at " + row[1] + " is given twice");
        values.order.push_back(key);
    }
    return values;
}

std::map<std::string, double> read_printed(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": can't open");
    std::map<std::string, double> printed;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string name, equals, value, rest;
        if (!(words >> name >> equals >> value) || (words >> rest) || equals != "=") continue;
        if (!(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) continue;
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(number)) continue;
        printed[name] = number;
    }
    return printed;
}

std::string run_failure(int status, const std::map<std::string, double>& printed) {
    if (status != 0) return "exit status " + std::to_string(status);
    if (!printed.count("cpu_s")) return "no run totals, so the bench stopped early";
    for (const auto& [name, value] : printed) {
        if (name.find("errors") != std::string::npos && value != 0) return name + " = " + shown(value);
    }
    return "";
}

std::string shown(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

} // namespace strobe
