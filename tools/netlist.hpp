#pragma once

#include <string>

namespace strobe {

// Transistors of a subcircuit, through every level of its instances. Device lines start with N
// (OSDI) or M, instances with X, and the last word of an instance that holds no '=' names its
// subcircuit.
int transistor_count(const std::string& netlist_path, const std::string& cell);

} // namespace strobe
