#include <fstream>

#include "check.hpp"
#include "waves.hpp"

using check::expect;
using check::expect_near;

namespace {

const double period = 10e-9;

// Reference edges every 10 ns from 10 ns, divider edges offset by errors[k]
check::Run lock_run(const std::string& name, const std::vector<double>& errors,
                    std::vector<std::string> extra = {})
{
    auto ref = waves::times(period, period, errors.size());
    std::vector<double> div;
    for (size_t k = 0; k < ref.size(); ++k)
        div.push_back(ref[k] + errors[k]);
    std::string path = waves::write(name, {"v(ref)", "v(ckdiv)"},
                                    {waves::pulses(ref, 5e-9), waves::pulses(div, 5e-9)});
    std::vector<std::string> args = {"lock", path, "--ref", "v(ref)", "--div", "v(ckdiv)",
                                     "--level", "0.6", "--last", "48", "--mean", "12"};
    args.insert(args.end(), extra.begin(), extra.end());
    return check::meas(args);
}

// 60 cycles, zero error but for two blocks of 12 inside the last 48
std::vector<double> two_blocks(double first, double second)
{
    std::vector<double> errors(60, 0.0);
    for (size_t k = 12; k < 24; ++k)
        errors[k] = first;
    for (size_t k = 48; k < 60; ++k)
        errors[k] = second;
    return errors;
}

}

CASE(lock_divider_lags)
{
    auto run = lock_run("lag.txt", std::vector<double>(60, 10e-12));
    expect(run.status == 0, run.err);
    expect_near(run.value("lock_error_ps"), 10, 0.01, "lock_error_ps");
    expect_near(run.value("lock_worst_ps"), 10, 0.01, "lock_worst_ps");
    expect_near(run.value("lock_mean_ps"), 10, 0.01, "lock_mean_ps");
    expect_near(run.value("lock_cycles"), 60, 0, "lock_cycles");
}

CASE(lock_divider_leads)
{
    auto run = lock_run("lead.txt", std::vector<double>(60, -7e-12));
    expect(run.status == 0, run.err);
    expect_near(run.value("lock_error_ps"), 7, 0.01, "lock_error_ps");
    expect_near(run.value("lock_worst_ps"), -7, 0.01, "lock_worst_ps");
    expect_near(run.value("lock_mean_ps"), -7, 0.01, "lock_mean_ps");
}

CASE(lock_worst_negative_last)
{
    auto run = lock_run("neg_last.txt", two_blocks(20e-12, -30e-12));
    expect_near(run.value("lock_error_ps"), 30, 0.01, "lock_error_ps");
    expect_near(run.value("lock_worst_ps"), -30, 0.01, "lock_worst_ps");
    expect_near(run.value("lock_mean_ps"), -10.0 / 48 * 12, 0.01, "lock_mean_ps");
}

CASE(lock_worst_negative_first)
{
    auto run = lock_run("neg_first.txt", two_blocks(-30e-12, 20e-12));
    expect_near(run.value("lock_error_ps"), 30, 0.01, "lock_error_ps");
    expect_near(run.value("lock_worst_ps"), -30, 0.01, "lock_worst_ps");
}

CASE(lock_worst_positive_first)
{
    auto run = lock_run("pos_first.txt", two_blocks(30e-12, -20e-12));
    expect_near(run.value("lock_error_ps"), 30, 0.01, "lock_error_ps");
    expect_near(run.value("lock_worst_ps"), 30, 0.01, "lock_worst_ps");
}

CASE(lock_worst_positive_last)
{
    auto run = lock_run("pos_last.txt", two_blocks(-20e-12, 30e-12));
    expect_near(run.value("lock_error_ps"), 30, 0.01, "lock_error_ps");
    expect_near(run.value("lock_worst_ps"), 30, 0.01, "lock_worst_ps");
}

// Six cycles of 24 ps inside a 12-cycle mean give 12 ps, a 6-cycle mean would give 24
CASE(lock_mean_length)
{
    std::vector<double> errors(60, 0.0);
    for (size_t k = 30; k < 36; ++k)
        errors[k] = 24e-12;
    auto run = lock_run("short_burst.txt", errors);
    expect_near(run.value("lock_error_ps"), 12, 0.01, "lock_error_ps");
    expect_near(run.value("lock_mean_ps"), 3, 0.01, "lock_mean_ps");
}

// Errors before the last 48 cycles must not reach any mean
CASE(lock_window_excludes_start)
{
    std::vector<double> errors(60, 5e-12);
    for (size_t k = 0; k < 12; ++k)
        errors[k] = -100e-12;
    auto run = lock_run("settling.txt", errors);
    expect_near(run.value("lock_error_ps"), 5, 0.01, "lock_error_ps");
    expect_near(run.value("lock_mean_ps"), 5, 0.01, "lock_mean_ps");
}

// A divider 6 ns late in a 10 ns period is nearer the next reference edge
CASE(lock_pairs_nearest_edge)
{
    auto run = lock_run("nearest.txt", std::vector<double>(60, 6e-9));
    expect_near(run.value("lock_mean_ps"), -4000, 0.1, "lock_mean_ps");
}

// Divider pulses end on the reference edges and start 3 ns before them
CASE(lock_uses_rising_edges)
{
    auto ref = waves::times(period, period, 60);
    std::vector<double> div;
    for (double t : ref)
        div.push_back(t - 3e-9);
    std::string path = waves::write("falling.txt", {"v(ref)", "v(ckdiv)"},
                                    {waves::pulses(ref, 5e-9), waves::pulses(div, 3e-9)});
    auto run = check::meas({"lock", path, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6"});
    expect_near(run.value("lock_mean_ps"), -3000, 0.1, "lock_mean_ps");
}

CASE(lock_writes_cycles)
{
    std::vector<double> errors(60, 0.0);
    errors[59] = 12e-12;
    std::string out = check::work_dir + "/lock_cycles.txt";
    auto run = lock_run("cycles.txt", errors, {"--out", out});
    expect(run.status == 0, run.err);

    std::ifstream file(out);
    std::string header, line, last;
    std::getline(file, header);
    size_t rows = 0;
    while (std::getline(file, line)) {
        ++rows;
        last = line;
    }
    expect(rows == 60, "rows " + std::to_string(rows));
    double time, error, mean;
    std::istringstream(last) >> time >> error >> mean;
    expect_near(time, 600e-9, 1e-15, "last time");
    expect_near(error, 12, 0.01, "last error");
    expect_near(mean, 1, 0.01, "last mean");
}

CASE(lock_too_few_reference_edges)
{
    auto run = lock_run("forty.txt", std::vector<double>(40, 0.0));
    expect(run.status != 0, "40 cycles accepted for a 48-cycle window");
    expect(run.err.find("too few reference edges") != std::string::npos, run.err);
}

CASE(lock_too_few_divider_edges)
{
    auto ref = waves::times(period, period, 60);
    std::string path = waves::write("nodiv.txt", {"v(ref)", "v(ckdiv)"},
                                    {waves::pulses(ref, 5e-9), waves::pulses({20e-9}, 5e-9)});
    check::expect_failure({"lock", path, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6"},
                          "too few divider edges");
}

CASE(lock_ngspice_clocks)
{
    auto run = check::meas({"lock", check::wave("clocks.txt"), "--ref", "v(ref)", "--div", "v(ckdiv)",
                            "--level", "0.6"});
    expect(run.status == 0, run.err);
    expect_near(run.value("lock_error_ps"), 25, 0.01, "lock_error_ps");
    expect_near(run.value("lock_mean_ps"), 25, 0.01, "lock_mean_ps");
    expect_near(run.value("lock_cycles"), 50, 0, "lock_cycles");

    auto reference = check::meas({"freq", check::wave("clocks.txt"), "--col", "v(ref)", "--from", "0",
                                  "--to", "500e-9"});
    expect_near(reference.value("freq_hz"), 100e6, 1, "reference freq_hz");
}

// The zero node at each reference edge, from a ramp of 0.1 V a microsecond
CASE(lock_writes_zero_node)
{
    auto ref = waves::times(period, period, 60);
    std::string path = waves::write("zero_ramp.txt", {"v(ref)", "v(ckdiv)", "v(zero)"},
                                    {waves::pulses(ref, 5e-9), waves::pulses(ref, 5e-9),
                                     {{0.0, 0.5}, {1e-6, 0.6}}});
    std::string out = check::work_dir + "/lock_zero.txt";
    auto run = check::meas({"lock", path, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6",
                            "--out", out, "--zero", "v(zero)"});
    expect(run.status == 0, run.err);
    std::ifstream file(out);
    std::string header, line;
    std::getline(file, header);
    expect(header == "# time_s error_ps mean_ps zero_v", header);
    for (size_t k = 0; std::getline(file, line); ++k) {
        double time, error, mean, zero;
        std::istringstream(line) >> time >> error >> mean >> zero;
        expect_near(zero, 0.5 + 0.1 * time / 1e-6, 1e-9, "zero node at row " + std::to_string(k));
    }
    check::expect_failure({"lock", path, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6",
                           "--out", out, "--zero", "v(nozero)"}, "v(nozero)");
}
