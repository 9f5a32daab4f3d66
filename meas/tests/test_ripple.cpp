#include <cmath>
#include <cstdio>
#include <functional>

#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

const double pi = 3.14159265358979323846;
const double period = 10e-9;

// 50 ns at an uneven step near 20 ps, as a simulator writes it
std::string record(const std::string& name, const std::function<double(double)>& signal)
{
    std::vector<double> time, value;
    for (size_t k = 0; time.empty() || time.back() < 50e-9; ++k) {
        double t = time.empty() ? 0 : time.back() + 20e-12 * (1 + 0.6 * std::sin(1.3 * double(k)));
        time.push_back(t);
        value.push_back(signal(t));
    }
    return check::write_wave(name, {"time", "v(vctrl)"}, {time, value});
}

check::Run ripple(const std::string& path, const std::vector<std::string>& extra = {})
{
    std::vector<std::string> args = {"ripple", path, "--col", "v(vctrl)", "--period", "10e-9", "--from", "12e-9",
                                     "--periods", "3"};
    args.insert(args.end(), extra.begin(), extra.end());
    auto run = check::meas(args);
    expect(run.status == 0, run.err);
    return run;
}

}

CASE(ripple_sine)
{
    // 0.5 mV peak on 0.56 V at the reference frequency
    std::string path = record("ripple_sine.txt", [](double t) { return 0.56 + 0.5e-3 * std::sin(2 * pi * t / period + 0.4); });
    auto run = ripple(path);
    expect_near(run.value("ripple_fundamental"), 0.5e-3, 0.5e-6, "fundamental");
    expect_near(run.value("ripple_pp"), 1e-3, 2e-6, "peak to peak");
    expect_near(run.value("ripple_mean"), 0.56, 1e-9, "mean");
    expect_near(run.value("ripple_drift_per_period"), 0, 1e-9, "drift");
    expect_near(run.value("ripple_periods"), 3, 0, "periods");
}

CASE(ripple_pulse_train)
{
    // 1 mV pulses a quarter period wide: the fundamental is 2 / pi sin(pi / 4) of the height
    std::vector<double> time = {0}, value = {0};
    for (int k = 0; k < 5; ++k) {
        double start = k * period + 3e-9;
        for (double t : {start, start + 1e-12, start + 2.5e-9, start + 2.5e-9 + 1e-12}) {
            time.push_back(t);
            value.push_back((t > start && t < start + 2.5e-9 + 0.5e-12) ? 1e-3 : 0);
        }
        time.push_back(k * period + 9e-9);
        value.push_back(0);
    }
    time.push_back(50e-9);
    value.push_back(0);
    std::string path = check::write_wave("ripple_pulses.txt", {"time", "v(vctrl)"}, {time, value});
    auto run = ripple(path);
    expect_near(run.value("ripple_fundamental"), 2 / pi * std::sin(pi / 4) * 1e-3, 1e-6, "fundamental");
    expect_near(run.value("ripple_pp"), 1e-3, 1e-9, "peak to peak");
}

CASE(ripple_trend_removed)
{
    // a drift of 40 uV a period under a 0.2 mV sine: the drift is reported and the sine kept
    std::string path = record("ripple_trend.txt", [](double t) {
        return 0.6 + 40e-6 * t / period + 0.2e-3 * std::cos(2 * pi * t / period);
    });
    auto run = ripple(path);
    expect_near(run.value("ripple_drift_per_period"), 40e-6, 0.1e-6, "drift");
    expect_near(run.value("ripple_fundamental"), 0.2e-3, 0.3e-6, "fundamental");
    expect_near(run.value("ripple_pp"), 0.4e-3, 2e-6, "peak to peak");

    // a falling ramp alone is drift, with no ripple
    std::string ramp = record("ripple_ramp.txt", [](double t) { return 0.6 - 40e-6 * t / period; });
    auto flat = ripple(ramp);
    expect_near(flat.value("ripple_drift_per_period"), -40e-6, 0.1e-6, "ramp drift");
    expect(flat.value("ripple_fundamental") < 1e-9, "a ramp gave a fundamental");
}

CASE(ripple_other_frequency)
{
    // the second harmonic carries nothing at the reference frequency
    std::string path = record("ripple_double.txt", [](double t) { return 0.5e-3 * std::sin(4 * pi * t / period); });
    auto run = ripple(path);
    expect(run.value("ripple_fundamental") < 1e-7, "the second harmonic read as the fundamental");
}

CASE(ripple_spur)
{
    // 0.1 mV through 960 MHz/V at 100 MHz: 20 log10(960e6 x 1e-4 / 2e8) = -66.375 dBc
    std::string path = record("ripple_spur.txt", [](double t) { return 0.56 + 0.1e-3 * std::sin(2 * pi * t / period); });
    auto low = ripple(path, {"--kv", "960e6"});
    expect_near(low.value("spur_dbc"), 20 * std::log10(4.8e-4), 0.02, "spur");
    auto high = ripple(path, {"--kv", "1920e6"});
    expect_near(high.value("spur_dbc") - low.value("spur_dbc"), 20 * std::log10(2.0), 1e-6, "twice the gain");
    expect(low.values.count("spur_dbc") && !ripple(path).values.count("spur_dbc"), "spur_dbc without --kv");
}

CASE(ripple_bad_input)
{
    std::string path = record("ripple_bad.txt", [](double t) { return std::sin(2 * pi * t / period); });
    auto base = [&](const std::string& file) {
        return std::vector<std::string>{"ripple", file, "--col", "v(vctrl)", "--period", "10e-9", "--from", "12e-9"};
    };
    auto with = [&](std::vector<std::string> args, const std::vector<std::string>& extra) {
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    check::expect_failure(with(base(check::case_dir + "/no_such_file.txt"), {"--periods", "3"}), "no_such_file");
    check::expect_failure(with(base(check::case_dir + "/garbled.txt"), {"--periods", "3"}), "garbled");
    check::expect_failure(with(base(path), {"--periods", "1"}), "--periods");
    check::expect_failure(with(base(path), {"--periods", "2.5"}), "--periods");
    check::expect_failure(with(base(path), {"--periods", "4"}), "outside the data");
    check::expect_failure(with(base(path), {"--periods", "3", "--kv", "-1e8"}), "--kv");
    check::expect_failure(with(base(path), {"--periods", "3", "--kv", "fast"}), "not a number");
    check::expect_failure(with(base(path), {"--periods", "3", "--level", "0"}), "unknown");
    check::expect_failure(base(path), "required");
    check::expect_failure({"ripple", path, "--col", "v(x)", "--period", "10e-9", "--from", "12e-9", "--periods", "3"},
                          "v(x)");
}
