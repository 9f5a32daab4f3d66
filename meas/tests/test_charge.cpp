#include <fstream>
#include <sstream>

#include "check.hpp"
#include "waves.hpp"

using check::expect;
using check::expect_near;

namespace {

const double period = 10e-9;
const double pump = 15e-6;

// Reference edges every 10 ns from 10 ns, divider edges offset by errors[k], and a pump
// current for each cycle: +pump from the reference to a lagging divider edge, -pump from a
// leading divider edge to the reference, times polarity[k]
std::string charge_wave(const std::string& name, const std::vector<double>& errors,
                        const std::vector<double>& polarity)
{
    const double ramp = 10e-12;
    auto ref = waves::times(period, period, errors.size());
    std::vector<double> div;
    waves::Points current = {{0.0, 0.0}};
    for (size_t k = 0; k < ref.size(); ++k) {
        div.push_back(ref[k] + errors[k]);
        double start = std::min(ref[k], div[k]), end = std::max(ref[k], div[k]);
        double level = (errors[k] > 0 ? pump : -pump) * polarity[k];
        current.push_back({start - ramp, 0.0});
        current.push_back({start + ramp, level});
        current.push_back({end - ramp, level});
        current.push_back({end + ramp, 0.0});
    }
    return waves::write(name, {"v(ref)", "v(ckdiv)", "i(vpump)"},
                        {waves::pulses(ref, 5e-9), waves::pulses(div, 2e-9), current});
}

std::vector<std::string> charge_args(const std::string& path, std::vector<std::string> extra = {})
{
    std::vector<std::string> args = {"charge", path, "--ref", "v(ref)", "--div", "v(ckdiv)",
                                     "--level", "0.6", "--i", "i(vpump)"};
    args.insert(args.end(), extra.begin(), extra.end());
    return args;
}

// 'time_s error_ps charge_fc' rows of an --out file
std::vector<std::vector<double>> rows(const std::string& path)
{
    std::ifstream file(path);
    std::vector<std::vector<double>> result;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        double time, error, charge;
        fields >> time >> error >> charge;
        result.push_back({time, error, charge});
    }
    return result;
}

// Errors of both signs and unequal sizes, one below the 100 ps threshold
const std::vector<double> mixed = {1e-9, -0.5e-9, 0.2e-9, -2e-9, 50e-12, -0.3e-9, 1.5e-9, -1e-9, 0.4e-9, -0.7e-9};

}

CASE(charge_known_answers)
{
    std::string out = check::work_dir + "/charge_rows.txt";
    auto run = check::meas(charge_args(charge_wave("charge_mixed.txt", mixed, std::vector<double>(10, 1.0)),
                                       {"--out", out}));
    expect(run.status == 0, run.err);
    expect_near(run.value("charge_cycles"), 10, 0, "cycles");
    expect_near(run.value("charge_checked"), 9, 0, "checked");
    expect_near(run.value("charge_sign_misses"), 0, 0, "misses");
    auto table = rows(out);
    expect(table.size() == 10, "rows " + std::to_string(table.size()));
    for (size_t k = 0; k < table.size(); ++k) {
        expect_near(table[k][0], period * double(k + 1), 1e-15, "time of cycle " + std::to_string(k));
        expect_near(table[k][1], mixed[k] * 1e12, 0.01, "error of cycle " + std::to_string(k));
        expect_near(table[k][2], pump * mixed[k] * 1e15, 0.01, "charge of cycle " + std::to_string(k));
    }
}

CASE(charge_reversed_pump_misses_every_cycle)
{
    auto run = check::meas(charge_args(charge_wave("charge_reversed.txt", mixed, std::vector<double>(10, -1.0))));
    expect(run.status == 0, run.err);
    expect_near(run.value("charge_checked"), 9, 0, "checked");
    expect_near(run.value("charge_sign_misses"), 9, 0, "misses");
}

CASE(charge_one_wrong_cycle_of_each_sign)
{
    // a lagging cycle pumped down, then a leading one pumped up, in both orders along the run
    std::vector<double> lag_first(10, 1.0), lead_first(10, 1.0);
    lag_first[0] = -1.0;
    lag_first[5] = -1.0;
    lead_first[1] = -1.0;
    lead_first[6] = -1.0;
    auto a = check::meas(charge_args(charge_wave("charge_lag_first.txt", mixed, lag_first)));
    auto b = check::meas(charge_args(charge_wave("charge_lead_first.txt", mixed, lead_first)));
    expect(a.status == 0 && b.status == 0, a.err + b.err);
    expect_near(a.value("charge_sign_misses"), 2, 0, "lag cycle first");
    expect_near(b.value("charge_sign_misses"), 2, 0, "lead cycle first");
}

CASE(charge_threshold)
{
    // 50 ps stays below the default threshold and is checked above a 40 ps one
    auto run = check::meas(charge_args(charge_wave("charge_threshold.txt", mixed, std::vector<double>(10, 1.0)),
                                       {"--min-error-ps", "40"}));
    expect(run.status == 0, run.err);
    expect_near(run.value("charge_checked"), 10, 0, "checked");
}

CASE(charge_bad_inputs_fail)
{
    std::string path = charge_wave("charge_good.txt", mixed, std::vector<double>(10, 1.0));
    check::expect_failure(charge_args("no_such_wave.txt"), "");
    check::expect_failure({"charge", path, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6",
                           "--i", "i(vmissing)"}, "i(vmissing)");
    check::expect_failure({"charge", path, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6"}, "--i");
    std::string small = charge_wave("charge_small.txt", std::vector<double>(10, 20e-12), std::vector<double>(10, 1.0));
    check::expect_failure(charge_args(small), "no cycle has an error");
    std::string one = charge_wave("charge_one.txt", {1e-9}, {1.0});
    check::expect_failure(charge_args(one), "too few reference edges");
    std::string garbled = check::write_text("charge_garbled.txt", " time v(ref) v(ckdiv) i(vpump)\n 0 0 0 0\n 1e-9 0.5 x 0\n");
    check::expect_failure(charge_args(garbled), "");
    check::expect_failure(charge_args(path, {"--min-error-ps", "-5"}), "must not be negative");
}
