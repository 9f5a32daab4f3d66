#include <cmath>
#include <cstdio>
#include <complex>
#include <functional>

#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

const double pi = 3.14159265358979323846;
const double ring_hz = 533.333e6;
const double tank_hz = 3 * ring_hz;

// A record from 0 to `stop` with an uneven step around `step`, as a simulator writes it
std::string record(const std::string& name, double stop, double step, const std::function<double(double)>& signal)
{
    std::vector<double> time, value;
    for (size_t k = 0; time.empty() || time.back() < stop; ++k) {
        double t = time.empty() ? 0 : time.back() + step * (1 + 0.3 * std::sin(0.7 * double(k)));
        time.push_back(t);
        value.push_back(signal(t));
    }
    return check::write_wave(name, {"time", "vd"}, {time, value});
}

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

check::Run sideband(const std::string& path, double carrier, double offset, double from)
{
    auto run = check::meas({"sideband", path, "--col", "vd", "--carrier", text(carrier), "--offset", text(offset),
                            "--from", text(from)});
    expect(run.status == 0, run.err);
    return run;
}

// 20 ns of settling, then 70 ring periods
const double stop = 20e-9 + 70 / ring_hz;

std::string tones(const std::string& name, double carrier, double low, double high)
{
    return record(name, stop, 5e-12, [=](double t) {
        return carrier * std::cos(2 * pi * tank_hz * t) + low * std::cos(2 * pi * (tank_hz - ring_hz) * t + 1)
               + high * std::sin(2 * pi * (tank_hz + ring_hz) * t);
    });
}

}

CASE(sideband_am_tone)
{
    // 0.4 V with 10 % AM: each sideband is m / 2, -26.02 dBc
    std::string path = record("am.txt", stop, 5e-12, [](double t) {
        return 0.4 * (1 + 0.1 * std::cos(2 * pi * ring_hz * t)) * std::cos(2 * pi * tank_hz * t);
    });
    auto run = sideband(path, tank_hz, ring_hz, 20e-9);
    expect_near(run.value("carrier_dbv"), 20 * std::log10(0.4), 0.05, "carrier_dbv");
    expect_near(run.value("sideband_low_dbc"), 20 * std::log10(0.05), 0.1, "sideband_low_dbc");
    expect_near(run.value("sideband_high_dbc"), 20 * std::log10(0.05), 0.1, "sideband_high_dbc");
    expect_near(run.value("sideband_dbc"), 20 * std::log10(0.05), 0.1, "sideband_dbc");
    expect_near(run.value("sideband_periods"), 70, 0, "sideband_periods");
}

CASE(sideband_unequal_both_orders)
{
    // -40 and -30.46 dBc against a 0.5 V carrier
    auto first = sideband(tones("low_small.txt", 0.5, 0.005, 0.015), tank_hz, ring_hz, 20e-9);
    expect_near(first.value("sideband_low_dbc"), -40, 0.1, "low, small first");
    expect_near(first.value("sideband_high_dbc"), 20 * std::log10(0.03), 0.1, "high, large first");
    expect_near(first.value("sideband_dbc"), 20 * std::log10(0.03), 0.1, "larger, high side");

    auto second = sideband(tones("high_small.txt", 0.5, 0.015, 0.005), tank_hz, ring_hz, 20e-9);
    expect_near(second.value("sideband_low_dbc"), 20 * std::log10(0.03), 0.1, "low, large second");
    expect_near(second.value("sideband_high_dbc"), -40, 0.1, "high, small second");
    expect_near(second.value("sideband_dbc"), 20 * std::log10(0.03), 0.1, "larger, low side");
}

CASE(sideband_tone_off_its_bin)
{
    // the carrier 0.1 % above the given frequency, a fifth of a bin at 64 periods
    std::string path = record("off_bin.txt", stop, 5e-12, [](double t) {
        return 0.3 * std::cos(2 * pi * tank_hz * 1.001 * t) + 0.003 * std::cos(2 * pi * (tank_hz + ring_hz) * t);
    });
    auto run = sideband(path, tank_hz, ring_hz, 20e-9);
    expect_near(run.value("carrier_dbv"), 20 * std::log10(0.3), 0.05, "carrier_dbv");
    expect_near(run.value("sideband_high_dbc"), -40, 0.1, "sideband_high_dbc");
    expect(run.value("sideband_low_dbc") < -80, "no tone below the carrier");
}

CASE(sideband_late_pulse)
{
    // Three Gaussian pulses a ring period, the second 10 ps late. Harmonic n of the ring has
    // amplitude |P(n fring)| |sum_k exp(-j 2 pi n fring t_k)|, and the carrier is n = 3.
    const double period = 1 / ring_hz, sigma = 60e-12, late = 10e-12;
    const double centres[3] = {0, period / 3 + late, 2 * period / 3};
    auto pulses = [=](double t) {
        double sum = 0;
        for (double centre : centres)
            for (int shift = -1; shift <= 1; ++shift) {
                double phase = std::fmod(t, period) - centre - shift * period;
                sum += std::exp(-phase * phase / (2 * sigma * sigma));
            }
        return sum;
    };
    auto harmonic = [=](int n) {
        std::complex<double> sum = 0;
        for (double centre : centres)
            sum += std::polar(1.0, -2 * pi * n * centre / period);
        double f = n / period;
        return std::abs(sum) * std::exp(-2 * pi * pi * sigma * sigma * f * f);
    };
    auto run = sideband(record("late.txt", stop, 2e-12, pulses), tank_hz, ring_hz, 20e-9);
    double low = 20 * std::log10(harmonic(2) / harmonic(3));
    double high = 20 * std::log10(harmonic(4) / harmonic(3));
    expect(high - low > 1, "the upper sideband is the larger one here");
    expect_near(run.value("sideband_low_dbc"), low, 0.2, "sideband_low_dbc");
    expect_near(run.value("sideband_high_dbc"), high, 0.2, "sideband_high_dbc");
    expect_near(run.value("sideband_dbc"), high, 0.2, "sideband_dbc");
}

CASE(sideband_sixteen_periods)
{
    // the shortest window, with unequal sidebands in both orders
    auto tones_short = [](const std::string& name, double low, double high) {
        return record(name, 20e-9 + 16.5 / ring_hz, 5e-12, [=](double t) {
            return 0.5 * std::cos(2 * pi * tank_hz * t) + low * std::cos(2 * pi * (tank_hz - ring_hz) * t + 1)
                   + high * std::sin(2 * pi * (tank_hz + ring_hz) * t);
        });
    };
    auto first = sideband(tones_short("short_low_small.txt", 0.0005, 0.005), tank_hz, ring_hz, 20e-9);
    expect_near(first.value("sideband_periods"), 16, 0, "sideband_periods");
    expect_near(first.value("sideband_low_dbc"), -60, 0.2, "low, small first");
    expect_near(first.value("sideband_high_dbc"), -40, 0.1, "high, large first");
    expect_near(first.value("sideband_dbc"), -40, 0.1, "larger, high side");

    auto second = sideband(tones_short("short_high_small.txt", 0.005, 0.0005), tank_hz, ring_hz, 20e-9);
    expect_near(second.value("sideband_low_dbc"), -40, 0.1, "low, large second");
    expect_near(second.value("sideband_high_dbc"), -60, 0.2, "high, small second");
    expect_near(second.value("sideband_dbc"), -40, 0.1, "larger, low side");
}

CASE(sideband_too_few_periods)
{
    // 15 ring periods after 20 ns
    std::string path = record("short.txt", 20e-9 + 15.5 / ring_hz, 5e-12,
                              [](double t) { return std::cos(2 * pi * tank_hz * t); });
    check::expect_failure({"sideband", path, "--col", "vd", "--carrier", text(tank_hz), "--offset",
                           text(ring_hz), "--from", "20e-9"},
                          "holds 15 periods of the offset, 16 needed");
}

CASE(sideband_coarse_record)
{
    std::string path = record("coarse.txt", stop, 200e-12, [](double t) { return std::cos(2 * pi * tank_hz * t); });
    check::expect_failure({"sideband", path, "--col", "vd", "--carrier", text(tank_hz), "--offset",
                           text(ring_hz), "--from", "20e-9"},
                          "too coarse");
}

CASE(sideband_bad_input)
{
    std::vector<std::string> options = {"--carrier", "1.6e9", "--offset", "533.333e6", "--from", "0"};
    auto with = [&](std::vector<std::string> head) {
        head.insert(head.end(), options.begin(), options.end());
        return head;
    };
    check::expect_failure(with({"sideband", check::case_dir + "/garbled.txt", "--col", "v(ref)"}), "bad number");
    check::expect_failure(with({"sideband", check::case_dir + "/no_such_file.txt", "--col", "vd"}), "cannot open");
    std::string path = tones("columns.txt", 0.5, 0.005, 0.005);
    check::expect_failure(with({"sideband", path, "--col", "v(n1)"}), "no column 'v(n1)'");
    check::expect_failure({"sideband", path, "--col", "vd", "--carrier", "1.6e9", "--offset", "2e9", "--from", "0"},
                          "offset < carrier");
    check::expect_failure({"sideband", path, "--col", "vd", "--carrier", "1.6e9", "--offset", "533e6"}, "--from");
}
