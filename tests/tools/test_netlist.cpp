#include <fstream>
#include <string>

#include "checks.hpp"
#include "netlist.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;

int main(int count, char** words) {
    const std::string folder = count > 1 ? words[1] : ".";
    const std::string path = folder + "/cells.sp";
    auto write = [&](const std::string& text) {
        std::ofstream out(path);
        out << text;
    };

    // TWO LEVELS
    write("* title\n.subckt INV a y vdd vss\nNp y a vdd vdd pmos\nNn y a vss vss nmos\n.ends\n"
          ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss INV l=2\nNkeep y m vss vss nmos\n.ends\n"
          ".subckt top a y vdd vss\nXb1 a m vdd vss buf\nXb2 m y\n+ vdd vss buf\n.ends\n");
    check(transistor_count(path, "inv") == 2, "an inverter holds 2 transistors");
    check(transistor_count(path, "buf") == 5, "a buffer of two inverters and a keeper holds 5");
    check(transistor_count(path, "TOP") == 10, "two buffers hold 10, found case-blind");

    // WRONG NETLISTS
    throws<MeasureError>([&] { transistor_count(path, "nosuch"); }, "a cell that is not there");
    write(".subckt top a y\nX1 a y missing\n.ends\n");
    throws<MeasureError>([&] { transistor_count(path, "top"); }, "an instance of a missing subcircuit");
    write(".subckt loop a y\nX1 a y loop\n.ends\n");
    throws<MeasureError>([&] { transistor_count(path, "loop"); }, "a subcircuit that holds itself");
    write(".subckt top a y\nNp y a 0 0 nmos\n.ends\n.subckt top a y\n.ends\n");
    throws<MeasureError>([&] { transistor_count(path, "top"); }, "a subcircuit defined twice");
    throws<MeasureError>([&] { transistor_count(folder + "/absent.sp", "top"); }, "a missing netlist");

    return summary();
}
