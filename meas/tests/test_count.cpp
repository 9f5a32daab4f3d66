#include <fstream>
#include "check.hpp"
#include "measure.hpp"
#include "waves.hpp"

using check::expect;
using check::expect_near;

namespace {

// A 2 ns clock divided by the moduli given; each divider edge comes 0.1 ns after
// the clock edge that makes it, and words[k] is set 0.5 ns after edge k
struct Divided {
    std::vector<double> clock, div;
    waves::Points bits[4];
};

Divided divide(const std::vector<int>& moduli, const std::vector<int>& words)
{
    Divided result;
    double period = 2e-9;
    int total = 1;
    for (int m : moduli)
        total += m;
    result.clock = waves::times(1e-9, period, size_t(total + 2));
    size_t edge = 0;
    for (int m : moduli) {
        result.div.push_back(result.clock[edge] + 0.1e-9);
        edge += size_t(m);
    }
    result.div.push_back(result.clock[edge] + 0.1e-9);

    for (int b = 0; b < 4; ++b) {
        waves::Points& points = result.bits[b];
        points.push_back({0, 0});
        for (size_t k = 0; k < words.size() && k < moduli.size(); ++k) {
            double level = ((words[k] >> (3 - b)) & 1) ? 1.2 : 0;
            double t = result.div[k] + 0.5e-9;
            points.push_back({t - 10e-12, points.back().second});
            points.push_back({t + 10e-12, level});
        }
    }
    return result;
}

std::string count_file(const std::string& name, const Divided& d)
{
    return waves::write(name, {"v(ckring)", "v(ckdiv)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"},
                        {waves::pulses(d.clock, 0.9e-9), waves::pulses(d.div, 1.9e-9), d.bits[0], d.bits[1],
                         d.bits[2], d.bits[3]});
}

std::vector<std::string> count_args(const std::string& path)
{
    return {"count", path, "--clk", "v(ckring)", "--div", "v(ckdiv)", "--level", "0.6", "--word",
            "v(p3),v(p2),v(p1),v(p0)"};
}

}

CASE(count_moduli_known)
{
    auto counts = amelok::divider_counts(waves::times(0, 1, 30), {0.1, 5.1, 11.1, 15.1});
    expect(counts.size() == 3, "three periods");
    expect(counts[0] == 5 && counts[1] == 6 && counts[2] == 4, "counts 5 6 4");
}

// the word that a correct divider takes: the modulus of the period after next
const std::vector<int> moduli = {5, 6, 4, 6, 6, 4, 7, 5};
const std::vector<int> words = {6, 4, 6, 6, 4, 7, 5};

CASE(count_matches_word)
{
    Divided d = divide(moduli, words);
    auto run = check::meas(count_args(count_file("count.txt", d)));
    expect(run.status == 0, run.err);
    expect_near(run.value("count_mismatches"), 0, 0, "mismatches");
    expect_near(run.value("count_periods"), 7, 0, "periods compared");
    expect_near(run.value("count_mean"), 43.0 / 8, 1e-12, "mean modulus");
}

CASE(count_catches_wrong_word)
{
    // a word one cycle early: edge k carries the modulus of period k+2 to k+3
    Divided d = divide(moduli, {4, 6, 6, 4, 7, 5, 5});
    auto run = check::meas(count_args(count_file("count_early.txt", d)));
    expect(run.status == 0, run.err);
    expect(run.value("count_mismatches") >= 4, "a word one cycle early is caught");
}

CASE(count_swapped_bits)
{
    Divided d = divide(moduli, words);
    std::string path = count_file("count_swap.txt", d);
    auto run = check::meas({"count", path, "--clk", "v(ckring)", "--div", "v(ckdiv)", "--level", "0.6", "--word",
                            "v(p0),v(p1),v(p2),v(p3)"});
    expect(run.status == 0, run.err);
    expect(run.value("count_mismatches") >= 4, "LSB-first word is caught");
}

CASE(count_missing_input)
{
    Divided d = divide({5, 6, 4}, {6, 4});
    std::string path = count_file("count_short.txt", d);
    check::expect_failure({"count", path, "--clk", "v(ckring)", "--div", "v(ckdiv)", "--level", "0.6", "--word",
                           "v(p3),v(p2),v(p1),v(q0)"},
                          "v(q0)");
    check::expect_failure({"count", path, "--clk", "v(ckring)", "--div", "v(ckdiv)", "--level", "0.6"}, "--word");
    check::expect_failure({"count", "no_such_file.txt", "--clk", "v(ckring)", "--div", "v(ckdiv)", "--level", "0.6",
                           "--word", "v(p0)"},
                          "no_such_file");
}

CASE(count_writes_moduli)
{
    Divided d = divide(moduli, words);
    auto args = count_args(count_file("count_moduli.txt", d));
    std::string path = check::work_dir + "/moduli_out.txt";
    args.push_back("--moduli");
    args.push_back(path);
    auto run = check::meas(args);
    expect(run.status == 0, run.err);
    std::ifstream file(path);
    std::vector<int> written;
    for (int m; file >> m;)
        written.push_back(m);
    expect(written == moduli, "the periods' counts in order");
}

CASE(count_record_ends_after_divider_edge)
{
    // the record stops after the last divider edge but before its next clock edge: that
    // divider edge bounds no whole period and is left out, not an error
    Divided d = divide(moduli, words);
    std::vector<double> clock(d.clock.begin(), d.clock.end() - 3);
    std::vector<double> div = d.div;
    div.push_back(clock.back() + 0.1e-9);
    std::string path = waves::write("count_tail.txt", {"v(ckring)", "v(ckdiv)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"},
                                    {waves::pulses(clock, 0.9e-9), waves::pulses(div, 1.9e-9), d.bits[0], d.bits[1],
                                     d.bits[2], d.bits[3]});
    auto run = check::meas(count_args(path));
    expect(run.status == 0, run.err);
    expect_near(run.value("count_mismatches"), 0, 0, "mismatches");
}
