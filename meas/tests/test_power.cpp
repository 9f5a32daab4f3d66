#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

// 1 us of supplies: vdd 1.2 V, vddh 3.3 V, currents in A (negative: delivered)
std::string supplies(const std::string& name, double i1_start, double i1_end, double i2, double i3)
{
    std::vector<double> time, vdd, vddh, i1, i2c, i3c;
    for (int k = 0; k <= 100; ++k) {
        double f = k / 100.0;
        time.push_back(f * 1e-6);
        vdd.push_back(1.2);
        vddh.push_back(3.3);
        i1.push_back(i1_start + f * (i1_end - i1_start));
        i2c.push_back(i2);
        i3c.push_back(i3);
    }
    return check::write_wave(name, {"time", "v(vdd)", "v(vddh)", "i(vdd1)", "i(vdd2)", "i(vddh)"},
                             {time, vdd, vddh, i1, i2c, i3c});
}

}

CASE(power_ngspice_resistor)
{
    auto run = check::meas({"power", check::wave("sine.txt"), "--v", "1.2", "--i", "i(vdd)",
                            "--from", "1e-9", "--to", "4e-9"});
    expect(run.status == 0, run.err);
    expect_near(run.value("power_mw"), 1.2, 1e-6, "power_mw");
}

CASE(power_ramp_trapezoid)
{
    std::string path = supplies("ramp.txt", 0, -2e-3, 0, 0);
    auto whole = check::meas({"power", path, "--v", "v(vdd)", "--i", "i(vdd1)", "--from", "0", "--to", "1e-6"});
    expect_near(whole.value("power_mw"), 1.2, 1e-6, "whole");
    auto half = check::meas({"power", path, "--v", "v(vdd)", "--i", "i(vdd1)", "--from", "0.505e-6", "--to",
                             "1e-6"});
    expect_near(half.value("power_mw"), 1.2 * 1.505, 1e-6, "second half");
}

CASE(power_currents_summed)
{
    std::string path = supplies("two.txt", -1e-3, -1e-3, -0.5e-3, 0);
    auto run = check::meas({"power", path, "--v", "v(vdd)", "--i", "i(vdd1)", "--i", "i(vdd2)", "--from",
                            "0", "--to", "1e-6"});
    expect_near(run.value("power_mw"), 1.8, 1e-6, "power_mw");
}

CASE(power_two_supplies)
{
    std::string path = supplies("pairs.txt", -1e-3, -1e-3, 0, -0.1e-3);
    auto run = check::meas({"power", path, "--v", "v(vdd)", "--i", "i(vdd1)", "--v", "v(vddh)", "--i",
                            "i(vddh)", "--from", "0", "--to", "1e-6"});
    expect_near(run.value("power_mw"), 1.2 + 0.33, 1e-6, "power_mw");
}

CASE(power_sign)
{
    std::string path = supplies("sink.txt", 1e-3, 1e-3, 0, 0);
    auto run = check::meas({"power", path, "--v", "v(vdd)", "--i", "i(vdd1)", "--from", "0", "--to", "1e-6"});
    expect_near(run.value("power_mw"), -1.2, 1e-6, "power_mw");
}

CASE(power_supply_without_current)
{
    std::string path = supplies("nocurrent.txt", 1e-3, 1e-3, 0, 0);
    check::expect_failure({"power", path, "--v", "v(vdd)", "--from", "0", "--to", "1e-6"}, "without --i");
}

CASE(power_unknown_current)
{
    std::string path = supplies("unknown.txt", 1e-3, 1e-3, 0, 0);
    check::expect_failure({"power", path, "--v", "v(vdd)", "--i", "i(vss)", "--from", "0", "--to", "1e-6"},
                          "no column 'i(vss)'");
}

CASE(mean_ramp_window)
{
    std::vector<double> time = {0, 0.5, 1}, value = {0, 0.5, 1};
    std::string path = check::write_wave("mean.txt", {"time", "v(vctrl)"}, {time, value});
    auto middle = check::meas({"mean", path, "--col", "v(vctrl)", "--from", "0.25", "--to", "0.75"});
    expect_near(middle.value("mean"), 0.5, 1e-12, "middle");
    auto early = check::meas({"mean", path, "--col", "v(vctrl)", "--from", "0", "--to", "0.4"});
    expect_near(early.value("mean"), 0.2, 1e-12, "early");
}

CASE(mean_empty_window)
{
    std::vector<double> time = {0, 1}, value = {0, 1};
    std::string path = check::write_wave("mean_empty.txt", {"time", "v(x)"}, {time, value});
    check::expect_failure({"mean", path, "--col", "v(x)", "--from", "0.5", "--to", "0.5"}, "is empty");
}
