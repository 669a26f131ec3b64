#include "table.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace strobe {

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

namespace {

std::vector<std::string> split(const std::string& line, char separator) {
    std::vector<std::string> fields;
    if (separator == ' ') {
        std::istringstream words(line);
        std::string word;
        while (words >> word) fields.push_back(word);
        return fields;
    }
    std::string field;
    std::istringstream parts(line);
    while (std::getline(parts, field, separator)) fields.push_back(trim(field));
    if (!line.empty() && line.back() == separator) fields.push_back("");
    return fields;
}

} // namespace

std::vector<std::vector<std::string>> read_rows(const std::string& path, std::size_t columns, char separator, bool has_header) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": can't open");
    std::vector<std::vector<std::string>> rows;
    std::string line;
    int number = 0;
    bool header_seen = !has_header;
    while (std::getline(in, line)) {
        ++number;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;
        if (!header_seen) {
            header_seen = true;
            continue;
        }
        auto fields = split(text, separator);
        if (fields.size() != columns)
            throw MeasureError(path + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) + " fields, expected " +
                               std::to_string(columns));
        rows.push_back(fields);
    }
    if (rows.empty()) throw MeasureError(path + ": holds no rows");
    return rows;
}

double number_field(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) throw MeasureError(where + ": not a number: '" + text + "'");
    return value;
}

int integer_field(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0') throw MeasureError(where + ": not a whole number: '" + text + "'");
    return static_cast<int>(value);
}

} // namespace strobe
