#include <fstream>
#include <string>

#include "checks.hpp"
#include "limits.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;

int main(int count, char** words) {
    const std::string folder = count > 1 ? words[1] : ".";
    auto write = [&](const std::string& name, const std::string& text) {
        const std::string path = folder + "/" + name;
        std::ofstream out(path);
        out << text;
        return path;
    };

    // ROWS OF TWO FILES
    const std::string locked = write("locked.toml",
                                     "kind = \"models\"\n[[corner]]\nname = \"tt\"\nparams = {rscale = 1.0, cscale = 1.0}\n\n"
                                     "[[spec]]\nname = \"ring_high\"\nfigure = \"ring.fmax_ghz\"\nmin = 6.4\nunit = \"GHz\"\n"
                                     "about = \"highest # of the fastest band\"\n\n"
                                     "[[spec]]\nname = \"spe\"\nfigure = \"pump.spe_ps\"\nmax = 30 # ps\nunit = \"ps\"\n"
                                     "corners = [\"tt\", \"ss\"]\n\n"
                                     "[[spec]]\nname = \"spur\"\nfigure = \"loop.spur_db\"\nmin = 35\nstretch = true\n");
    const std::string own = write("own.toml",
                                  "include = \"locked.toml\"\n[library]\ncells = [\"a\",\n  \"b\"]\n\n"
                                  "[[bench]]\nname = \"ldo\"\ncommand = \"bash bench/ldo/run.sh\"\n\n"
                                  "[[spec]]\nname = \"window\"\nfigure = \"ldo.vreg_v\"\nmin = 0.4\nmax = 0.5\n"
                                  "out_of_reach = [\n  \"a.rst\",\n  \"b.rst\",\n]\n\n"
                                  "[[spec]]\nname = \"after\"\nfigure = \"ldo.noise_nv\"\nmax = 4\n");
    const auto limits = read_limits({locked, own});
    check(limits.size() == 5, "five rows over two files, multi-line lists skipped");
    check(limits[0].name == "ring_high" && limits[0].has_min && !limits[0].has_max, "a lower bound alone");
    check(limits[1].corners.size() == 2 && limits[1].corners[1] == "ss", "the corners of a row");
    check(limits[2].stretch && !limits[1].stretch, "stretch rows told apart");
    check(limits[3].has_min && limits[3].has_max, "a row with both bounds");
    check(limits[4].name == "after" && limits[4].max == 4, "the row after a multi-line list");
    near(limits[1].max, 30, 1e-12, "a bound with a comment after it");

    // MARGINS ON BOTH SIDES, IN BOTH ORDERS
    near(margin(limits[0], 7.0), 0.6, 1e-12, "above a lower bound");
    near(margin(limits[0], 6.0), -0.4, 1e-12, "below a lower bound");
    near(margin(limits[1], 12), 18, 1e-12, "under an upper bound");
    near(margin(limits[1], 31), -1, 1e-12, "over an upper bound");
    near(margin(limits[3], 0.42), 0.02, 1e-12, "nearer the lower of two bounds");
    near(margin(limits[3], 0.47), 0.03, 1e-12, "nearer the upper of two bounds");
    near(margin(limits[3], 0.55), -0.05, 1e-12, "outside two bounds");
    check(limit_text(limits[0]) == "at least 6.4", "lower bound text");
    check(limit_text(limits[1]) == "at most 30", "upper bound text");
    check(limit_text(limits[3]) == "0.4 to 0.5", "two bounds text");

    // WRONG CONFIGURATIONS
    throws<MeasureError>([&] { read_limits({folder + "/absent.toml"}); }, "a missing file");
    throws<MeasureError>([&] { read_limits({locked, locked}); }, "a row given twice");
    throws<MeasureError>([&] { read_limits({write("bad.toml", "[[spec]]\nname = \"x\"\nfigure = \"a.b\"\nmax = many\n")}); },
                         "a bound that is not a number");
    throws<MeasureError>([&] { read_limits({write("bad.toml", "[[spec]]\nname = \"x\"\nfigure = \"a.b\"\n")}); }, "a row without a bound");
    throws<MeasureError>([&] { read_limits({write("bad.toml", "[[spec]]\nname = \"x\"\nfigure = \"a.b\"\nmax = 1\nlist = [\n\"a\",\n")}); },
                         "a list that never closes");
    throws<MeasureError>([&] { read_limits({write("bad.toml", "[library]\ncells = []\n")}); }, "no rows at all");

    // VALUES TABLES
    const auto values = read_row_values(write("values.csv", "row,where,value,unit,netlist\nspe,tt,16.5,ps,schematic\n"
                                                            "spe,ss,12.6,ps,schematic\nring_high,tt,10.9,GHz,schematic\n"));
    check(values.order.size() == 3 && values.order[1].second == "ss", "rows in file order");
    near(values.value.at({"spe", "ss"}), 12.6, 1e-12, "a value by row and corner");
    throws<MeasureError>([&] { read_row_values(write("values.csv", "row,where,value,unit,netlist\nspe,tt,,ps,schematic\n")); },
                         "an empty value");
    throws<MeasureError>([&] { read_row_values(write("values.csv", "row,where,value\nspe,tt,1\n")); }, "a table of another kind");
    throws<MeasureError>(
        [&] { read_row_values(write("values.csv", "row,where,value,unit,netlist\nspe,tt,1,ps,schematic\nspe,tt,2,ps,schematic\n")); },
        "a figure given twice");

    // PRINTED FIGURES AND RUN VERDICTS
    const auto printed = read_printed(write("bench.log", "# wire loads at wscale 1\nfmax_ghz = 8.9\nnoise line = 3 4\n"
                                                         "ratio = nan\ngate_errors = 0\nrun: ring at tt\ncpu_s = 45.9\n"));
    check(printed.size() == 3 && printed.at("fmax_ghz") == 8.9, "figures, with comments and stray lines left out");
    check(run_failure(0, printed).empty(), "a whole run with no errors worked");
    check(run_failure(1, printed) == "exit status 1", "a run that exited with 1");
    auto broken = printed;
    broken["count_errors_5"] = 2;
    check(run_failure(0, broken) == "count_errors_5 = 2", "an error count above zero");
    broken = printed;
    broken.erase("cpu_s");
    check(!run_failure(0, broken).empty(), "a run without its totals");

    return summary();
}
