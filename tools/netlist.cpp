#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

#include "waveform.hpp"

namespace strobe {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

struct Cell {
    int devices = 0;
    std::vector<std::string> instances;
};

int count(const std::map<std::string, Cell>& cells, const std::string& name, std::set<std::string>& open) {
    const auto found = cells.find(name);
    if (found == cells.end()) throw MeasureError("no subcircuit " + name + " in the netlist");
    if (!open.insert(name).second) throw MeasureError("subcircuit " + name + " instantiates itself");
    int total = found->second.devices;
    for (const auto& instance : found->second.instances) total += count(cells, instance, open);
    open.erase(name);
    return total;
}

} // namespace

int transistor_count(const std::string& netlist_path, const std::string& cell) {
    std::ifstream in(netlist_path);
    if (!in) throw MeasureError(netlist_path + ": can't open");
    std::map<std::string, Cell> cells;
    std::string line, current;
    std::vector<std::string> statement;

    // continuation lines join the statement above them
    auto finish = [&]() {
        if (statement.empty()) return;
        const std::string first = lower(statement[0]);
        if (first == ".subckt") {
            if (statement.size() < 2) throw MeasureError(netlist_path + ": a .subckt without a name");
            current = lower(statement[1]);
            if (cells.count(current)) throw MeasureError(netlist_path + ": subcircuit " + current + " defined twice");
            cells[current];
        } else if (first == ".ends") {
            current.clear();
        } else if (!current.empty() && (first[0] == 'n' || first[0] == 'm')) {
            ++cells[current].devices;
        } else if (!current.empty() && first[0] == 'x') {
            std::string target;
            for (std::size_t word = 1; word < statement.size() && lower(statement[word]) != "params:"; ++word)
                if (statement[word].find('=') == std::string::npos) target = statement[word];
            if (target.empty() || statement.size() < 2) throw MeasureError(netlist_path + ": instance " + statement[0] + " names no subcircuit");
            cells[current].instances.push_back(lower(target));
        }
        statement.clear();
    };

    while (std::getline(in, line)) {
        const auto comment = line.find('$');
        if (comment != std::string::npos) line.erase(comment);
        std::istringstream words(line);
        std::string word;
        if (!(words >> word) || word[0] == '*') continue;
        if (word[0] == '+') {
            if (statement.empty()) throw MeasureError(netlist_path + ": a continuation line with nothing to continue");
            word.erase(0, 1);
        } else {
            finish();
        }
        if (!word.empty()) statement.push_back(word);
        while (words >> word) statement.push_back(word);
    }
    finish();
    std::set<std::string> open;
    return count(cells, lower(cell), open);
}

} // namespace strobe
