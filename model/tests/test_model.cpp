// Known-answer tests of the model: amelok-model-test CASE_DIR WORK_DIR
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../analysis.hpp"
#include "../blocks.hpp"
#include "../logic.hpp"
#include "../loop.hpp"
#include "../params.hpp"

using namespace amelok;

namespace {

std::string case_dir, work_dir;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

void expect_near(double actual, double wanted, double tolerance, const std::string& what)
{
    if (!(std::fabs(actual - wanted) <= tolerance)) {
        std::ostringstream message;
        message.precision(8);
        message << what << ": got " << actual << ", wanted " << wanted << " +- " << tolerance;
        throw Failure(message.str());
    }
}

void expect_throw(const std::function<void()>& body, const std::string& message_part, const std::string& what)
{
    try {
        body();
    } catch (const std::runtime_error& error) {
        if (std::string(error.what()).find(message_part) == std::string::npos)
            throw Failure(what + ": wrong message '" + error.what() + "'");
        return;
    }
    throw Failure(what + ": no error");
}

std::string write_text(const std::string& name, const std::string& text)
{
    std::string path = work_dir + "/" + name;
    std::ofstream(path) << text;
    return path;
}

Params nominal()
{
    return Params::load(case_dir + "/nominal.txt");
}

Setup integer_setup()
{
    Setup setup;
    setup.control.band = 16;
    setup.control.icp = 4;
    setup.integer = 5;
    setup.fraction = 0;
    return setup;
}

const double pi = 3.14159265358979323846;

// Parameter file

void params_read()
{
    auto path = write_text("good.txt", "# comment\n\nalpha = 1 2.5e-3 -4 # trailing\nbeta@27=7\n");
    Params params = Params::load(path);
    expect(params.has("alpha") && !params.has("gamma"), "has");
    expect_near(params.list("alpha", 3)[1], 2.5e-3, 0, "second value");
    expect_near(params.scalar("beta@27"), 7, 0, "scalar");
    expect_throw([&] { params.scalar("alpha"); }, "expected 1", "scalar of a list");
    expect_throw([&] { params.list("alpha", 4); }, "expected 4", "wrong count");
    expect_throw([&] { params.list("gamma"); }, "missing key", "missing key");
}

void params_garbled()
{
    expect_throw([] { Params::load(work_dir + "/no_such_file.txt"); }, "cannot open", "missing file");
    auto load_text = [](const std::string& text) { Params::parse(text, "case"); };
    expect_throw([&] { load_text("alpha 1 2\n"); }, "no '='", "no equals sign");
    expect_throw([&] { load_text("alpha = 1\nalpha = 2\n"); }, "duplicate", "duplicate key");
    expect_throw([&] { load_text("alpha = 1 x2\n"); }, "not a number", "non-number");
    expect_throw([&] { load_text("alpha = 1e999\n"); }, "not a number", "overflow");
    expect_throw([&] { load_text("alpha =\n"); }, "no value", "empty value");
    expect_throw([&] { load_text(" = 3\n"); }, "empty key", "empty key");
    expect_throw([&] { load_text("al pha = 3\n"); }, "bad character", "space in key");
}

void params_tables()
{
    Params params = nominal();
    expect(params.at_temp("vpre_v", 27) == "vpre_v@27", "key at 27 C");
    expect_throw([&] { params.at_temp("vpre_v", 26); }, "not one of temps_c", "temperature not characterised");

    Params short_band = params;
    short_band.set("ring_band_f_hz@125", std::vector<double>(31, 5e8));
    expect_throw([&] { Blocks(short_band, 27); }, "expected 32", "31 bands");

    Params no_filter = Params::parse("vdd_v = 1.2\n", "case");
    expect_throw([&] { Blocks(no_filter, 27); }, "missing key", "missing keys");

    Params descending = params;
    descending.set("temps_c", {125, -40});
    expect_throw([&] { Blocks(descending, 27); }, "distinct ascending", "descending temperatures");
    Params four_temps = params;
    four_temps.set("temps_c", {-40, 0, 27, 125});
    expect_throw([&] { Blocks(four_temps, 27); }, "distinct ascending", "four temperatures");
}

// A corner at an end of the range is characterised at -40 and 125 C: a line between them
void tables_two_temperatures()
{
    Params params = nominal();
    params.set("temps_c", {-40, 125});
    params.set("vpre_v@-40", {0.5});
    params.set("vpre_v@125", {0.6});
    expect_near(Blocks(params, -40).vpre_v, 0.5, 1e-12, "the cold end's own value");
    expect_near(Blocks(params, 125).vpre_v, 0.6, 1e-12, "the hot end's own value");
    expect_near(Blocks(params, 80).vpre_v, 0.5 + 0.1 * 120 / 165, 1e-12, "linear in temperature");
    expect_throw([&] { params.at_temp("vpre_v", 27); }, "not one of temps_c", "27 C is not characterised");
}

// A file characterised at one temperature serves that temperature alone
void tables_one_temperature()
{
    Params params = nominal();
    params.set("temps_c", {125});
    params.set("vpre_v@125", {0.55});
    expect_near(Blocks(params, 125).vpre_v, 0.55, 0, "the one temperature's value");
    expect_throw([&] { Blocks(params, 27); }, "not one of temps_c", "another temperature");
}

// Quadratic through the three temperatures, monotone cubic in vctrl
void tables_interpolate()
{
    Params params = nominal();
    params.set("vpre_v@-40", {0.5});
    params.set("vpre_v@27", {0.6});
    params.set("vpre_v@125", {0.5});
    // Parabola through (-40, 0.5), (27, 0.6), (125, 0.5), its value at 80 C
    double expected = 0.5 + 0.1 * (80 + 40) * (80 - 125) / ((27 + 40) * (27 - 125));
    expect_near(Blocks(params, 80).vpre_v, expected, 1e-12, "quadratic in temperature");

    Blocks blocks(params, 27);
    expect_near(blocks.ring_hz(0.62, 16), 16e8 / 3 + 317e6 * (0.62 - 0.575), 1, "linear ring between points");
    expect_near(blocks.kv(0.43, 16), 317e6, 1e-3, "Kv of a linear ring");
    expect_near(blocks.ring_hz(0.575, 17) / blocks.ring_hz(0.575, 16), 1 / 1.046, 1e-8, "band ratio");
    expect_near(blocks.ring_hz(0.90, 16), 16e8 / 3 + 317e6 * (0.90 - 0.575), 1, "straight beyond the grid");

    Curve bump({0, 1, 2, 3}, {0, 1, 1, 2});
    for (double x = 1; x <= 2; x += 0.05)
        expect(bump.at(x) >= 1 - 1e-12 && bump.at(x) <= 1 + 1e-12, "monotone cubic stays flat on a flat segment");
}

// The filter against fine fourth-order steps of its own equations
void filter_exact()
{
    Filter filter{17.7e3, 50e-12, 1.27e-12, 0.5, 0.6};
    double current = 9e-6, duration = 200e-9;
    double v_ctrl, v_zero, integral;
    filter.look_ahead(current, duration, v_ctrl, v_zero, integral);

    double v1 = 0.5, v2 = 0.6, area = 0;
    int steps = 200000;
    double h = duration / steps;
    auto derivative = [&](double a, double b, double& da, double& db) {
        double through_r = (b - a) / filter.r;
        da = through_r / filter.c1;
        db = (current - through_r) / filter.c2;
    };
    for (int i = 0; i < steps; ++i) {
        double k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
        derivative(v1, v2, k1a, k1b);
        derivative(v1 + 0.5 * h * k1a, v2 + 0.5 * h * k1b, k2a, k2b);
        derivative(v1 + 0.5 * h * k2a, v2 + 0.5 * h * k2b, k3a, k3b);
        derivative(v1 + h * k3a, v2 + h * k3b, k4a, k4b);
        double next2 = v2 + h / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
        area += 0.5 * h * (v2 + next2);
        v1 += h / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
        v2 = next2;
    }
    expect_near(v_ctrl, v2, 1e-9, "vctrl");
    expect_near(v_zero, v1, 1e-9, "zero node");
    expect_near(integral, area, 1e-16, "vctrl integral");
}

void mash_pattern()
{
    Mash mash(5, 0x555555, false);
    long sum = 0;
    long cycles = 3 * 65536;
    std::vector<int> first;
    for (long k = 0; k < cycles; ++k) {
        mash.step();
        int p = mash.p();
        expect(p >= 4 && p <= 7, "modulus within 4 to 7");
        sum += p;
        if (k >= 10 && k < 16)
            first.push_back(p);
    }
    expect_near(double(sum), cycles * (5 + 0x555555 / 16777216.0), 2, "sum of moduli");
    expect(first[0] == first[3] && first[1] == first[4] && first[2] == first[5], "period three at 16/3");

    // The dither moves stage two off the pattern in most cycles and keeps the mean
    Mash dithered(5, 0x555555, true);
    long breaks = 0, dithered_sum = 0;
    int history[4] = {0, 0, 0, 0};
    for (long k = 0; k < cycles; ++k) {
        dithered.step();
        dithered_sum += dithered.p();
        for (int i = 3; i > 0; --i)
            history[i] = history[i - 1];
        history[0] = dithered.p();
        if (k > 10 && history[0] != history[3])
            ++breaks;
    }
    expect(breaks > cycles / 50, "dither breaks the period in more than one cycle in fifty");
    expect_near(double(dithered_sum), cycles * (5 + 0x555555 / 16777216.0), 2, "sum of dithered moduli");
}

// Words of rtl/mash.sv from reset, written by tests/rtl/mash_words.sv, one a line
std::vector<int> rtl_words(const std::string& name)
{
    std::ifstream file(work_dir + "/" + name);
    if (!file)
        throw Failure("cannot open " + name + ", which make model-test writes from the RTL");
    std::vector<int> words;
    std::string line;
    while (std::getline(file, line)) {
        if (line.size() != 1 || line[0] < '4' || line[0] > '7')
            throw Failure(name + ": line " + std::to_string(words.size() + 1) + " is not a modulus 4 to 7: '" + line
                          + "'");
        words.push_back(line[0] - '0');
    }
    if (words.size() < 10000)
        throw Failure(name + ": only " + std::to_string(words.size()) + " words");
    return words;
}

void mash_matches_rtl()
{
    for (bool dither : {false, true}) {
        auto words = rtl_words(dither ? "mash_words_dither.txt" : "mash_words_plain.txt");
        Mash mash(5, 0x555555, dither);
        for (std::size_t k = 0; k < words.size(); ++k) {
            mash.step();
            if (mash.p() != words[k])
                throw Failure(std::string(dither ? "dither on" : "dither off") + ": word " + std::to_string(k + 1)
                              + " is " + std::to_string(mash.p()) + " in the model and " + std::to_string(words[k])
                              + " in the RTL");
        }
    }
}

// Closed-loop transfer against the closed form, and a factor of 2 in Icp must show
void transfer_closed_form()
{
    Params params = nominal();
    Setup setup = integer_setup();
    LoopValues values = loop_values(params, setup);
    expect_near(values.icp_a, 9e-6, 1e-12, "Icp at code 4");
    expect_near(values.kv_hz_per_v, 317e6, 1, "Kv");

    Sweep closed = sweep([&](double f) { return std::abs(closed_loop(values, f)); });
    Sweep measured = sweep([&](double f) { return std::abs(measured_transfer(params, setup, f, 100e-12)); });
    std::printf("  closed form %.4f MHz %.3f dB, model %.4f MHz %.3f dB (%d runs)\n", closed.bandwidth_hz / 1e6,
                closed.peaking_db, measured.bandwidth_hz / 1e6, measured.peaking_db, measured.runs);
    expect_near(measured.bandwidth_hz / closed.bandwidth_hz, 1, 0.03, "bandwidth against the closed form");
    expect_near(measured.peaking_db, closed.peaking_db, 0.15, "peaking against the closed form");
    expect_near(measured.low_gain, 1, 0.01, "unity gain at 10 kHz");

    LoopValues doubled = values;
    doubled.icp_a *= 2;
    Sweep wide = sweep([&](double f) { return std::abs(closed_loop(doubled, f)); });
    expect(wide.bandwidth_hz / closed.bandwidth_hz > 1.3, "the tolerance catches twice the pump current");

    // Phase as well, below, near and above the bandwidth
    for (double f : {300e3, 2e6, 5e6}) {
        double model_phase = std::arg(measured_transfer(params, setup, f, 100e-12));
        double closed_phase = std::arg(closed_loop(values, f));
        expect_near(model_phase * 180 / pi, closed_phase * 180 / pi, 3, "phase at " + std::to_string(f) + " Hz");
    }
}

StepRecord nominal_step(const Params& params, double delay_s, int cycles)
{
    Setup setup = integer_setup();
    double f_ring = 5 * ref_hz;
    Blocks blocks(params, setup.temp_c);
    double v = blocks.vctrl_for(f_ring, setup.control.band);
    return step_run(params, setup, v, f_ring, delay_s, std::vector<int>(cycles + 8, 5), cycles);
}

// A 1 ns reference step against the continuous closed form at each reference edge
void step_closed_form()
{
    Params params = nominal();
    double step = 1e-9;
    int cycles = 150;
    StepRecord record = nominal_step(params, step, cycles);
    LoopValues values = loop_values(params, integer_setup());

    expect_near(record.errors[0], -step, 1e-15, "first error is the step");
    double worst = 0;
    for (int k = 1; k < cycles; ++k) {
        double closed = closed_step_error(values, step, record.ref_edges[k] - step);
        worst = std::max(worst, std::fabs(record.errors[k] - closed));
    }
    std::printf("  largest difference from the closed form %.1f ps of a 1 ns step\n", worst * 1e12);
    expect(worst < 0.05 * step, "step response within 5 % of the step");

    // A lagging divider must draw the same response with the opposite sign
    StepRecord lag = nominal_step(params, -step, cycles);
    expect_near(lag.errors[0], step, 5e-12, "leading reference");
    for (int k = 1; k < cycles; k += 7)
        expect_near(lag.errors[k], -record.errors[k], 0.03 * step, "mirror of the step");
}

// Type II tracks a reference frequency ramp f0 (1 + alpha t) with the error alpha N Ct / (Icp Kv (1 + alpha t))
void frequency_ramp()
{
    Params params = nominal();
    Setup setup = integer_setup();
    LoopValues values = loop_values(params, setup);
    double alpha = 1000;
    double scale = alpha * values.n * (values.c1_f + values.c2_f) / (values.icp_a * values.kv_hz_per_v);

    FixedLogic logic(setup.control, 5, 0, false);
    Loop loop(params, logic, setup.temp_c);
    loop.set_vctrl(Blocks(params, 27).vctrl_for(5 * ref_hz, 16));
    loop.start_ring_now();
    loop.record_edges = true;
    loop.ref_offset = [=](long k) {
        double t = double(k) * ref_period_s;
        return (std::sqrt(1 + 2 * alpha * t) - 1) / alpha - t;
    };
    loop.run_until(30e-6);

    std::size_t count = loop.ref_edges.size();
    double worst = 0;
    for (std::size_t k = count - 400; k < count; ++k) {
        double t_ref = loop.ref_edges[k], nearest = 1;
        for (double t : loop.div_edges)
            if (std::fabs(t - t_ref) < std::fabs(nearest))
                nearest = t - t_ref;
        double expected = scale / (1 + alpha * t_ref);
        worst = std::max(worst, std::fabs(nearest / expected - 1));
    }
    std::printf("  ramp error within %.4f %% of %.1f ps\n", 100 * worst, 1e12 * scale / (1 + alpha * 28e-6));
    expect(worst < 0.02, "steady ramp error within 2 %");
    expect(scale > 50e-12, "the ramp is steep enough to see");
}

bool settles(const StepRecord& record)
{
    double worst = 0;
    std::size_t count = record.means.size();
    for (std::size_t k = count - 48 + 11; k < count; ++k)
        worst = std::max(worst, std::fabs(record.means[k]));
    return worst < 200e-12;
}

// A swapped pump sign must be seen as a loop that does not lock
void pump_sign_swapped()
{
    Params params = nominal();
    expect(settles(nominal_step(params, 1e-9, 200)), "the nominal loop locks");

    Setup setup = integer_setup();
    setup.pump_sign = -1;
    Blocks blocks(params, setup.temp_c);
    double v = blocks.vctrl_for(5 * ref_hz, 16);
    StepRecord swapped = step_run(params, setup, v, 5 * ref_hz, 1e-9, std::vector<int>(400, 5), 200);
    expect(!settles(swapped), "a swapped pump is detected");
}

// Loop-only parameter sets

// A whole set cut to the keys that the loop bench's own characterisation writes
std::string loop_only_text(const Params& full)
{
    const std::vector<std::string> kept = {"vdd_v", "temps_c", "vgrid_v", "band_ref", "ring_f_hz", "ring_band_f_hz",
                                           "copy_i_a", "icp_ratio", "pump_mismatch", "pfd_overlap_s", "lpf_r_ohm",
                                           "lpf_c1_f", "lpf_c2_f"};
    std::ostringstream text;
    text << std::setprecision(17) << "parts = loop\n";
    for (const auto& key : full.keys()) {
        if (std::find(kept.begin(), kept.end(), key.substr(0, key.find('@'))) == kept.end())
            continue;
        text << key << " =";
        for (double value : full.list(key))
            text << ' ' << value;
        text << '\n';
    }
    return text.str();
}

void params_loop_only()
{
    Params full = nominal();
    std::string text = loop_only_text(full);
    expect_throw([&] { Params::parse(text, "case"); }, "loop-only", "a loop-only set where a whole one is needed");

    Params loop = Params::parse(text, "case", Parts::loop);
    expect(loop.parts() == Parts::loop && !loop.has("vpre_v@27") && !loop.has("bias_start_s"), "loop keys only");
    expect(Params::parse("alpha = 1\n", "case", Parts::loop).parts() == Parts::all, "a whole set is taken too");

    Blocks blocks(loop, 27, Parts::loop);
    expect_near(blocks.c1_f, 50e-12, 0, "filter read");
    expect_near(blocks.ring_hz(0.575, 16), 16e8 / 3, 1, "ring read");
    expect(blocks.tank_free_hz[7] == 0 && blocks.thr_mv[0] == 0 && blocks.vpre_v == 0, "tank and detector unread");
    expect(Blocks(full, 27, Parts::loop).tank_free_hz[7] == 0, "a whole set read for the loop alone");
    expect_throw([&] { Blocks(loop, 27); }, "loop-only", "the whole blocks from a loop-only set");

    expect_throw([&] { Params::parse("parts = tank\n", "case", Parts::loop); }, "parts must be", "unknown parts");
    expect_throw([&] { Params::parse("parts =\n", "case", Parts::loop); }, "parts must be", "empty parts");
    expect_throw([&] { Params::parse("parts = loop\nparts = loop\n", "case", Parts::loop); }, "duplicate",
                 "parts twice");
    std::string no_c1 = text;
    no_c1.erase(no_c1.find("lpf_c1_f@27"), no_c1.find('\n', no_c1.find("lpf_c1_f@27")) - no_c1.find("lpf_c1_f@27") + 1);
    Params missing = Params::parse(no_c1, "case", Parts::loop);
    expect_throw([&] { Blocks(missing, 27, Parts::loop); }, "missing key 'lpf_c1_f@27'", "a missing loop key");
}

// The step run on a whole set and on the same set cut to the loop's keys must print the same
// table. The ring is bent so that any extra event would show, since every event starts a new
// span over which the ring and pump are taken as linear.
void step_loop_only_same()
{
    Params full = nominal();
    for (const char* t : {"-40", "27", "125"}) {
        std::string key = std::string("ring_f_hz@") + t;
        auto ring = full.list(key);
        const auto& grid = full.list("vgrid_v");
        for (std::size_t i = 0; i < ring.size(); ++i)
            ring[i] -= 400e6 * (grid[i] - 0.575) * (grid[i] - 0.575);
        full.set(key, ring);
    }
    Params loop = Params::parse(loop_only_text(full), "case", Parts::loop);

    Setup setup = integer_setup();
    Mash mash(5, 0x555555, false);
    std::vector<int> moduli;
    for (int k = 0; k < 80; ++k) {
        mash.step();
        moduli.push_back(mash.p());
    }
    double v = 0.59, f_ring = Blocks(full, 27).ring_hz(v, 16) * 1.002;
    for (double delay : {1e-9, -1e-9}) {
        std::string tables[2];
        double first[2], last[2];
        int k = 0;
        for (const Params* params : {&full, &loop}) {
            StepRecord record = step_run(*params, setup, v, f_ring, delay, moduli, 60);
            std::string path = work_dir + "/step_parts_" + std::to_string(k) + ".txt";
            write_step_table(record, path);
            std::ifstream file(path);
            std::stringstream text;
            text << file.rdbuf();
            tables[k] = text.str();
            first[k] = record.errors.front();
            last[k] = record.means.back();
            ++k;
        }
        char printed[2][64];
        for (int j = 0; j < 2; ++j)
            std::snprintf(printed[j], sizeof printed[j], "%.9g %.9g", first[j] * 1e12, last[j] * 1e12);
        expect(std::count(tables[0].begin(), tables[0].end(), '\n') == 61, "a table of 60 edges");
        expect(tables[0] == tables[1], "the same step table from the whole set and its loop keys");
        expect(std::string(printed[0]) == printed[1], "the same printed step figures");
    }

    // A preset or a stopped ring needs the blocks that the loop alone lacks
    Control preset = setup.control;
    preset.pre = true;
    FixedLogic preset_logic(preset, 5, 0, false);
    Loop preset_loop(loop, preset_logic, 27, Parts::loop);
    preset_loop.start_ring_now();
    expect_throw([&] { preset_loop.run_until(100e-9); }, "loop-only", "a preset on the loop alone");
    FixedLogic logic(setup.control, 5, 0, false);
    Loop stopped(full, logic, 27, Parts::loop);
    expect_throw([&] { stopped.run_until(100e-9); }, "loop-only", "a bias start on the loop alone");
}

// Review case P1: twice and half the loop gain must both score above 20 % against the nominal model
void gain_on_step()
{
    Params params = nominal();
    int cycles = 24;
    StepRecord base = nominal_step(params, 1e-9, cycles);
    expect_near(step_score(base, nominal_step(params, 1e-9, cycles), 1e-9), 0, 1e-9, "the model against itself");

    for (double factor : {2.0, 0.5}) {
        Params scaled = params;
        for (const char* t : {"-40", "27", "125"}) {
            std::string key = std::string("icp_ratio@") + t;
            auto ratio = params.list(key, 8);
            for (double& r : ratio)
                r *= factor;
            scaled.set(key, ratio);
        }
        double score = step_score(base, nominal_step(scaled, 1e-9, cycles), 1e-9);
        std::printf("  loop gain x%.1f scores %.1f %%\n", factor, score);
        expect(score > 20, "a wrong loop gain scores above 20 %");
    }
}

// Review case T6: half of C1 moves the zero node twice as fast after a step, which the
// trajectory score must see over the loop bench's 13 reference edges
void c1_on_zero_node()
{
    Params params = nominal();
    int cycles = 13;
    StepRecord base = nominal_step(params, 1e-9, cycles);
    expect_near(zero_score(base, nominal_step(params, 1e-9, cycles)), 0, 1e-6, "the model against itself");

    Params halved = params;
    for (const char* t : {"-40", "27", "125"}) {
        std::string key = std::string("lpf_c1_f@") + t;
        auto c1 = params.list(key, 1);
        for (double& c : c1)
            c *= 0.5;
        halved.set(key, c1);
    }
    StepRecord small = nominal_step(halved, 1e-9, cycles);
    double score = zero_score(base, small);
    std::printf("  C1 halved scores %.1f %% on the zero node, %.1f %% on the 12-cycle means\n", score,
                step_score(base, small, 1e-9));
    expect(score > 40, "half of C1 scores well over 20 % on the zero node");

    // a lagging step the other way round
    StepRecord lag = nominal_step(params, -1e-9, cycles);
    double lag_score = zero_score(lag, nominal_step(halved, -1e-9, cycles));
    std::printf("  lagging step: %.1f %%\n", lag_score);
    expect(lag_score > 40, "half of C1 seen on a lagging step too");
}

// Spectra and spread of known phase records

std::vector<double> tone(std::size_t count, double dt, double amplitude, double f)
{
    std::vector<double> x(count);
    for (std::size_t j = 0; j < count; ++j)
        x[j] = amplitude * std::sin(2 * pi * f * double(j) * dt);
    return x;
}

void sideband_known()
{
    double dt = 2.5e-9;
    std::size_t n = std::size_t(1) << 15;
    double expected = 20 * std::log10(0.116 / 2);
    expect_near(sideband_dbc(tone(n, dt, 0.116, ref_hz / 3), dt, ref_hz / 3, 500e3), expected, 0.1, "33.3 MHz tone");
    expect_near(sideband_dbc(tone(n, dt, 0.232, ref_hz / 3), dt, ref_hz / 3, 500e3), expected + 6.02, 0.15,
                "twice the tone");
    expect(sideband_dbc(tone(n, dt, 0.116, 20e6), dt, ref_hz / 3, 500e3) < -100, "a 20 MHz tone is not at 33.3 MHz");
    expect_throw([&] { sideband_dbc(tone(n - 1, dt, 0.1, 1e6), dt, ref_hz / 3, 500e3); }, "power of two",
                 "odd record length");
}

// A 33.3 MHz tone of amplitude beta over samples [start, start + count) of a record
void add_burst(std::vector<double>& phase, double dt, std::size_t start, std::size_t count, double beta)
{
    for (std::size_t j = start; j < start + count; ++j)
        phase[j] += beta * std::sin(2 * pi * ref_hz / 3 * double(j) * dt);
}

double burst_dbc(double beta)
{
    return 20 * std::log10(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
}

void window_sideband_known()
{
    double dt = 2.5e-9;
    std::size_t window = 2048, step = 512, n = std::size_t(1) << 15;

    // one window of sideband in a clean record
    std::vector<double> one(n, 0.0);
    add_burst(one, dt, 30 * step, window, 0.1);
    WindowSideband found = worst_window_sideband(one, dt, ref_hz / 3, 500e3, window, step);
    expect_near(found.worst_dbc, burst_dbc(0.1), 0.2, "a sideband in one window");
    expect_near(found.worst_start_s, 30 * step * dt, 0.5 * dt, "the window that holds it");

    // Over the whole record the Hann window's power is 3/8 of its length, and the burst sits where it is near 1
    expect_near(sideband_dbc(one, dt, ref_hz / 3, 500e3),
                burst_dbc(0.1) - 10 * std::log10(3.0 / 8 * double(n) / double(window)), 0.3,
                "the record's average of the same");
    expect_near(found.windows, double((n - window) / step + 1), 0.1, "window count");

    // twice the amplitude reads 6 dB higher
    std::vector<double> doubled(n, 0.0);
    add_burst(doubled, dt, 10 * step, window, 0.2);
    expect_near(worst_window_sideband(doubled, dt, ref_hz / 3, 500e3, window, step).worst_dbc, burst_dbc(0.2), 0.2,
                "twice the sideband");

    // unequal windows, the larger first and then last
    for (bool larger_first : {true, false}) {
        std::vector<double> both(n, 0.0);
        std::size_t early = 4 * step, late = 40 * step;
        add_burst(both, dt, larger_first ? early : late, window, 0.1);
        add_burst(both, dt, larger_first ? late : early, window, 0.05);
        WindowSideband worst = worst_window_sideband(both, dt, ref_hz / 3, 500e3, window, step);
        std::string order = larger_first ? "larger first" : "larger last";
        expect_near(worst.worst_dbc, burst_dbc(0.1), 0.2, order);
        expect_near(worst.worst_start_s, double(larger_first ? early : late) * dt, 0.5 * dt, order + ", where");
    }

    // a sideband in the record's last samples, which the steps do not reach
    std::vector<double> tail(n + 300, 0.0);
    add_burst(tail, dt, n + 300 - window, window, 0.1);
    WindowSideband end = worst_window_sideband(tail, dt, ref_hz / 3, 500e3, window, step);
    expect_near(end.worst_dbc, burst_dbc(0.1), 0.2, "a sideband at the record's end");
    expect_near(end.worst_start_s, double(n + 300 - window) * dt, 0.5 * dt, "the end window");

    // short, garbled or badly sized input
    std::vector<double> short_record(window - 1, 0.0);
    expect_throw([&] { worst_window_sideband(short_record, dt, ref_hz / 3, 500e3, window, step); },
                 "shorter than one window", "a record shorter than one window");
    std::vector<double> garbled = one;
    garbled[n / 2] = std::nan("");
    expect_throw([&] { worst_window_sideband(garbled, dt, ref_hz / 3, 500e3, window, step); }, "finite",
                 "a record with a nan");
    expect_throw([&] { worst_window_sideband(one, dt, ref_hz / 3, 500e3, 2000, step); }, "power of two",
                 "a window of 2000 samples");
    expect_throw([&] { worst_window_sideband(one, dt, ref_hz / 3, 500e3, window, 0); }, "step", "a step of zero");
    expect_throw([&] { worst_window_sideband(one, dt, 300e6, 500e3, window, step); }, "half the sample rate",
                 "an offset above half the sample rate");
    expect_throw([&] { worst_window_sideband(one, -dt, ref_hz / 3, 500e3, window, step); }, "half the sample rate",
                 "a negative sample period");
}

void jitter_known()
{
    double dt = 2.5e-9, f_out = 1.6e9;
    std::size_t n = std::size_t(1) << 15;
    double beta = 0.05;
    double expected = beta / std::sqrt(2.0) / (2 * pi * f_out);
    expect_near(integrated_jitter(tone(n, dt, beta, 1e6), dt, f_out, 10e3, 40e6), expected, 0.01 * expected,
                "1 MHz tone");
    expect_near(integrated_jitter(tone(n, dt, beta, 1e6), dt, f_out / 2, 10e3, 40e6), 2 * expected, 0.02 * expected,
                "the same phase at half the output frequency");
    expect(integrated_jitter(tone(n, dt, beta, 60e6), dt, f_out, 10e3, 40e6) < 0.01 * expected,
           "a 60 MHz tone is outside the band");
}

void band_power_known()
{
    double dt = 2.5e-9;
    std::size_t n = std::size_t(1) << 15;
    std::vector<double> carrier(n, 0.3);
    expect(peak_band_power(carrier, dt, 100e3, -12e6, 4e6) > 0.99, "a clean carrier sits in one band");

    // A linear sweep over 8 MHz spreads the power evenly away from its ends, which ripple
    std::vector<double> chirp(n);
    double length = double(n) * dt, span = 8e6;
    for (std::size_t j = 0; j < n; ++j) {
        double t = double(j) * dt;
        chirp[j] = 2 * pi * (-span * t + 0.5 * span / length * t * t);
    }
    double middle = peak_band_power(chirp, dt, 100e3, -6e6, -2e6);
    expect_near(middle, 100e3 / span, 0.1 * 100e3 / span, "middle of an 8 MHz sweep");
    double whole = peak_band_power(chirp, dt, 100e3, -12e6, 4e6);
    expect(whole >= middle && whole < 2 * middle, "ends of the sweep");
}

void spread_known()
{
    double dt = 2.5e-9, f_ring = 16e8 / 3, period = 1 / 31.5e3, depth = 0.005;
    std::size_t n = std::size_t(std::lround(3.3 * period / dt));
    for (double sign : {-1.0, 1.0}) {
        std::vector<double> phase(n);
        double cycles = 0;
        for (std::size_t j = 0; j < n; ++j) {
            double position = std::fmod(double(j) * dt / period + 0.1, 1.0);
            double triangle = position < 0.5 ? 2 * position : 2 - 2 * position;
            // A period-three ripple of 1 % of a ring cycle stands in for the MASH
            double ripple = 0.01 * ((j / 4) % 3 == 0 ? 1 : -0.5);
            phase[j] = cycles + ripple;
            cycles += f_ring * (1 + sign * depth * triangle) * dt;
        }
        expect_near(spread_depth_pct(phase, dt, f_ring), -sign * 100 * depth, 0.002,
                    sign < 0 ? "down-spread of 0.5 %" : "up-spread of 0.5 %, negative");
        double window_loss = 100 * depth * 0.75 * spread_window_s / period;
        expect_near(frequency_swing_pct(phase, dt, f_ring), 100 * depth - window_loss, 0.002, "swing of the same");
    }
    std::vector<double> flat(40000);
    for (std::size_t j = 0; j < flat.size(); ++j)
        flat[j] = f_ring * double(j) * dt;
    expect_throw([&] { spread_depth_pct(flat, dt, f_ring); }, "spread", "no spread");
}

struct Test {
    const char* name;
    void (*body)();
};

const Test tests[] = {
    {"params_read", params_read},
    {"params_garbled", params_garbled},
    {"params_tables", params_tables},
    {"params_loop_only", params_loop_only},
    {"tables_one_temperature", tables_one_temperature},
    {"tables_two_temperatures", tables_two_temperatures},
    {"tables_interpolate", tables_interpolate},
    {"filter_exact", filter_exact},
    {"mash_pattern", mash_pattern},
    {"mash_matches_rtl", mash_matches_rtl},
    {"transfer_closed_form", transfer_closed_form},
    {"step_closed_form", step_closed_form},
    {"frequency_ramp", frequency_ramp},
    {"pump_sign_swapped", pump_sign_swapped},
    {"gain_on_step", gain_on_step},
    {"c1_on_zero_node", c1_on_zero_node},
    {"step_loop_only_same", step_loop_only_same},
    {"sideband_known", sideband_known},
    {"window_sideband_known", window_sideband_known},
    {"jitter_known", jitter_known},
    {"band_power_known", band_power_known},
    {"spread_known", spread_known},
};

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: amelok-model-test CASE_DIR WORK_DIR\n";
        return 2;
    }
    case_dir = argv[1];
    work_dir = argv[2];
    int failures = 0;
    for (const auto& test : tests) {
        try {
            test.body();
            std::printf("pass %s\n", test.name);
        } catch (const std::exception& error) {
            std::printf("FAIL %s: %s\n", test.name, error.what());
            ++failures;
        }
    }
    std::printf("%d of %zu model tests failed\n", failures, sizeof tests / sizeof tests[0]);
    return failures ? 1 : 0;
}
