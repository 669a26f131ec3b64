#pragma once

#include <string>
#include <vector>

#include "waveform.hpp"

namespace strobe {

// Rows of a list or table file, each split at separator (' ' splits at any run of blanks). Blank
// lines and lines starting with '#' are skipped, and a header line is dropped when has_header is
// set. Every row must hold exactly columns fields, and the file at least one row.
std::vector<std::vector<std::string>> read_rows(const std::string& path, std::size_t columns, char separator = ' ',
                                                bool has_header = false);

// The text without its leading and trailing blanks, tabs and carriage returns
std::string trim(const std::string& text);

// Strict conversions of one field, naming where it came from on failure
double number_field(const std::string& text, const std::string& where);
int integer_field(const std::string& text, const std::string& where);

} // namespace strobe
