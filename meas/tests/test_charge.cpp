#include <algorithm>
#include <cmath>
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

namespace {

// Reference edges every 10 ns from 10 ns with the divider lagging by lag_s, and a node
// ramping from 0.5 V at slope_v_per_s over the whole record
std::string ramp_wave(const std::string& name, double lag_s, const std::vector<double>& slopes)
{
    auto ref = waves::times(period, period, 10);
    auto div = ref;
    for (double& t : div)
        t += lag_s;
    std::vector<waves::Points> signals = {waves::pulses(ref, 5e-9), waves::pulses(div, 2e-9)};
    std::vector<std::string> names = {"v(ref)", "v(ckdiv)"};
    for (size_t j = 0; j < slopes.size(); ++j) {
        signals.push_back({{0.0, 0.5}, {200e-9, 0.5 + slopes[j] * 200e-9}});
        names.push_back("v(node" + std::to_string(j) + ")");
    }
    return waves::write(name, names, signals);
}

std::vector<std::string> node_args(const std::string& path, const std::vector<std::string>& nodes,
                                   std::vector<std::string> extra = {})
{
    std::vector<std::string> args = {"charge", path, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6"};
    for (const auto& node : nodes) {
        args.push_back("--node");
        args.push_back(node);
    }
    args.insert(args.end(), extra.begin(), extra.end());
    return args;
}

}

CASE(charge_node_ramp_known_answer)
{
    // 10 mV a cycle on 2 pF is 20 fC; the first window runs from 0 to 15 ns
    std::string out = check::work_dir + "/charge_ramp_rows.txt";
    auto run = check::meas(node_args(ramp_wave("charge_ramp.txt", 1e-9, {1e6}), {"v(node0)=2e-12"}, {"--out", out}));
    expect(run.status == 0, run.err);
    expect_near(run.value("charge_cycles"), 10, 0, "cycles");
    expect_near(run.value("charge_checked"), 10, 0, "checked");
    expect_near(run.value("charge_sign_misses"), 0, 0, "misses");
    auto table = rows(out);
    expect(table.size() == 10, "rows " + std::to_string(table.size()));
    expect_near(table[0][2], 30, 1e-6, "first cycle");
    for (size_t k = 1; k < table.size(); ++k)
        expect_near(table[k][2], 20, 1e-6, "charge of cycle " + std::to_string(k));
}

CASE(charge_node_sum_of_two)
{
    // 1.27 pF at 10 mV and 50 pF at 2 mV a cycle: 12.7 + 100 fC
    std::string path = ramp_wave("charge_two_nodes.txt", 1e-9, {1e6, 0.2e6});
    std::string out = check::work_dir + "/charge_two_rows.txt";
    auto run = check::meas(node_args(path, {"v(node0)=1.27e-12", "v(node1)=50e-12"}, {"--out", out}));
    expect(run.status == 0, run.err);
    auto table = rows(out);
    expect(table.size() == 10, "rows " + std::to_string(table.size()));
    for (size_t k = 1; k < table.size(); ++k)
        expect_near(table[k][2], 112.7, 1e-6, "charge of cycle " + std::to_string(k));
}

CASE(charge_node_falling_ramp_misses)
{
    // a falling node under a lagging divider, and a rising one under a leading divider
    auto fall = check::meas(node_args(ramp_wave("charge_fall.txt", 1e-9, {-1e6}), {"v(node0)=2e-12"}));
    auto lead = check::meas(node_args(ramp_wave("charge_lead.txt", -1e-9, {1e6}), {"v(node0)=2e-12"}));
    expect(fall.status == 0 && lead.status == 0, fall.err + lead.err);
    expect_near(fall.value("charge_sign_misses"), 10, 0, "falling node");
    expect_near(lead.value("charge_sign_misses"), 10, 0, "leading divider");
}

CASE(charge_node_agrees_with_current)
{
    // Two capacitor nodes whose slopes change at the pump pulse edges, with i = sum of C dV/dt.
    // The current steps in 2 ps ramps centred on each slope change, so its integral over a
    // cycle equals the capacitor charge exactly.
    const double c1 = 1.27e-12, c2 = 50e-12, ramp = 1e-12, end = 120e-9;
    auto ref = waves::times(period, period, mixed.size());
    std::vector<double> div;
    std::vector<std::pair<double, double>> slopes = {{-0.05e6, 0.01e6}};
    std::vector<double> bounds = {0.0};
    for (size_t k = 0; k < ref.size(); ++k) {
        div.push_back(ref[k] + mixed[k]);
        double sign = mixed[k] > 0 ? 1.0 : -1.0;
        bounds.push_back(std::min(ref[k], div[k]));
        slopes.push_back({sign * 2e6, sign * 0.1e6});
        bounds.push_back(std::max(ref[k], div[k]));
        slopes.push_back({-0.05e6, 0.01e6});
    }
    bounds.push_back(end);

    waves::Points v1 = {{0.0, 0.5}}, v2 = {{0.0, 0.55}};
    waves::Points current = {{0.0, c1 * slopes[0].first + c2 * slopes[0].second}};
    for (size_t j = 1; j < bounds.size(); ++j) {
        double span = bounds[j] - bounds[j - 1];
        v1.push_back({bounds[j], v1.back().second + slopes[j - 1].first * span});
        v2.push_back({bounds[j], v2.back().second + slopes[j - 1].second * span});
        double before = c1 * slopes[j - 1].first + c2 * slopes[j - 1].second;
        if (j + 1 < bounds.size()) {
            double after = c1 * slopes[j].first + c2 * slopes[j].second;
            current.push_back({bounds[j] - ramp, before});
            current.push_back({bounds[j] + ramp, after});
        } else {
            current.push_back({bounds[j], before});
        }
    }
    std::string path = waves::write("charge_filter.txt", {"v(ref)", "v(ckdiv)", "v(vctrl)", "v(zero)", "i(vpump)"},
                                    {waves::pulses(ref, 5e-9), waves::pulses(div, 2e-9), v1, v2, current});

    std::string by_current = check::work_dir + "/charge_filter_i.txt";
    std::string by_nodes = check::work_dir + "/charge_filter_nodes.txt";
    auto a = check::meas(charge_args(path, {"--out", by_current}));
    auto b = check::meas(node_args(path, {"v(vctrl)=1.27e-12", "v(zero)=50e-12"}, {"--out", by_nodes}));
    expect(a.status == 0 && b.status == 0, a.err + b.err);
    expect_near(b.value("charge_checked"), 9, 0, "checked");
    expect_near(b.value("charge_sign_misses"), a.value("charge_sign_misses"), 0, "misses");
    auto rows_i = rows(by_current), rows_nodes = rows(by_nodes);
    expect(rows_i.size() == 10 && rows_nodes.size() == 10, "rows");
    for (size_t k = 0; k < rows_i.size(); ++k)
        expect_near(rows_nodes[k][2], rows_i[k][2], 2e-6, "charge of cycle " + std::to_string(k));

    // cycle 6 lags by 1.5 ns: 7.54 uA during the pulse and 0.4365 uA for the other 8.5 ns
    expect_near(rows_nodes[6][2], 15.02025, 1e-5, "charge of cycle 6");
}

CASE(charge_node_bad_inputs_fail)
{
    std::string path = ramp_wave("charge_ramp_bad.txt", 1e-9, {1e6});
    std::string both = charge_wave("charge_both.txt", mixed, std::vector<double>(10, 1.0));
    check::expect_failure(node_args(both, {"v(ref)=1e-12"}, {"--i", "i(vpump)"}), "either --i or --node");
    check::expect_failure(node_args(path, {}), "either --i or --node");
    check::expect_failure(node_args(path, {"v(node0)"}), "not COL=FARADS");
    check::expect_failure(node_args(path, {"v(node0)=1p"}), "not COL=FARADS");
    check::expect_failure(node_args(path, {"v(node0)="}), "not COL=FARADS");
    check::expect_failure(node_args(path, {"=2e-12"}), "not COL=FARADS");
    check::expect_failure(node_args(path, {"v(node0)=-2e-12"}), "not COL=FARADS");
    check::expect_failure(node_args(path, {"v(node0)=nan"}), "not COL=FARADS");
    check::expect_failure(node_args(path, {"v(node0)=2e-12", "v(nothere)=1e-12"}), "v(nothere)");
}
