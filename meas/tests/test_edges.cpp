#include <cmath>

#include "check.hpp"
#include "waves.hpp"
#include "signal.hpp"

using check::expect;
using check::expect_near;

namespace {

std::string sine_file(const std::string& name, double frequency, double step, double stop)
{
    std::vector<double> time, a, b;
    for (size_t k = 0; double(k) * step <= stop; ++k) {
        double t = double(k) * step;
        time.push_back(t);
        a.push_back(0.6 + 0.5 * std::sin(2 * M_PI * frequency * t + 0.3));
        b.push_back(0.6 - 0.5 * std::sin(2 * M_PI * frequency * t + 0.3));
    }
    return check::write_wave(name, {"time", "v(n1)", "v(n2)"}, {time, a, b});
}

}

CASE(edges_ramp_interpolated)
{
    std::vector<double> time = {0, 1e-9, 2e-9}, value = {0, 1.2, 0};
    auto rising = amelok::crossings(time, value, 0.3, amelok::Edge::rising);
    auto falling = amelok::crossings(time, value, 0.3, amelok::Edge::falling);
    expect(rising.size() == 1 && falling.size() == 1, "one edge each way");
    expect_near(rising[0], 0.25e-9, 1e-18, "rising");
    expect_near(falling[0], 1.75e-9, 1e-18, "falling");
}

CASE(edges_sample_on_level)
{
    std::vector<double> time = {0, 1, 2, 3, 4}, value = {0, 0.6, 0.6, 1.2, 0};
    auto rising = amelok::crossings(time, value, 0.6, amelok::Edge::rising);
    expect(rising.size() == 1, "edges " + std::to_string(rising.size()));
    expect_near(rising[0], 1, 1e-12, "rising");
}

CASE(edges_rising_and_falling)
{
    std::string path = waves::write("edges.txt", {"v(x)"}, {waves::pulses({10e-9, 20e-9}, 4e-9)});
    auto rising = check::meas({"edges", path, "--col", "v(x)", "--level", "0.6", "--list"});
    expect(rising.status == 0, rising.err);
    expect_near(rising.value("edges_count"), 2, 0, "rising count");
    expect_near(rising.value("edge_0_s"), 10e-9, 1e-15, "rising 0");
    expect_near(rising.value("edge_1_s"), 20e-9, 1e-15, "rising 1");

    auto falling = check::meas({"edges", path, "--col", "v(x)", "--level", "0.6", "--falling"});
    expect_near(falling.value("edges_first_s"), 14e-9, 1e-15, "falling first");
    expect_near(falling.value("edges_last_s"), 24e-9, 1e-15, "falling last");
}

CASE(edges_none)
{
    std::string path = waves::write("flat.txt", {"v(x)"}, {waves::pulses({10e-9}, 4e-9)});
    check::expect_failure({"edges", path, "--col", "v(x)", "--level", "1.5"}, "no crossings");
}

CASE(freq_ngspice_sine)
{
    auto run = check::meas({"freq", check::wave("sine.txt"), "--col", "v(a)", "--from", "0.5e-9",
                            "--to", "4.5e-9", "--level", "0.6"});
    expect(run.status == 0, run.err);
    expect_near(run.value("freq_hz"), 1e9, 1e5, "freq_hz");
}

CASE(freq_ngspice_differential)
{
    auto run = check::meas({"freq", check::wave("sine.txt"), "--col", "v(a)", "--col2", "v(b)",
                            "--from", "0.5e-9", "--to", "4.5e-9"});
    expect(run.status == 0, run.err);
    expect_near(run.value("freq_hz"), 1e9, 1e5, "freq_hz");
}

CASE(freq_ring)
{
    std::string path = sine_file("ring.txt", 533.3e6, 5e-12, 100e-9);
    auto run = check::meas({"freq", path, "--col", "v(n1)", "--from", "10e-9", "--to", "90e-9"});
    expect(run.status == 0, run.err);
    expect_near(run.value("freq_hz"), 533.3e6, 10e3, "freq_hz");
}

CASE(freq_tank_differential)
{
    std::string path = sine_file("tank.txt", 1.6e9, 5e-12, 40e-9);
    auto run = check::meas({"freq", path, "--col", "v(n1)", "--col2", "v(n2)", "--from", "5e-9", "--to",
                            "35e-9"});
    expect(run.status == 0, run.err);
    expect_near(run.value("freq_hz"), 1.6e9, 50e3, "freq_hz");
}

CASE(freq_one_edge)
{
    check::expect_failure({"freq", check::wave("sine.txt"), "--col", "v(a)", "--from", "0.5e-9",
                           "--to", "1.2e-9", "--level", "0.6"},
                          "too few edges");
}

CASE(freq_window_outside)
{
    check::expect_failure({"freq", check::wave("sine.txt"), "--col", "v(a)", "--from", "1e-9",
                           "--to", "9e-9", "--level", "0.6"},
                          "outside the data");
}
