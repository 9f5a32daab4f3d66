// Logic bench: the Verilated logic closed around the model, each case with its expected result
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "blocks.hpp"
#include "chip.hpp"
#include "logic.hpp"
#include "params.hpp"

using namespace amelok;

namespace {

std::string case_dir;
bool tracing = false;
const double target_hz = (5 + 0x555555 / 16777216.0) * ref_hz;

struct CaseFailure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw CaseFailure(what);
}

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));
std::string text(const char* format, ...)
{
    char buffer[512];
    va_list args;
    va_start(args, format);
    std::vsnprintf(buffer, sizeof buffer, format, args);
    va_end(args);
    return buffer;
}

Params corner(const std::string& name)
{
    return Params::load(case_dir + "/" + name + ".txt");
}

double corner_temperature(const std::string& name)
{
    return name == "slow" ? 125 : name == "fast" ? -40 : 27;
}

// Every entry of a per-temperature table, changed by a function of (code, value)
void change_table(Params& params, const std::string& key, std::size_t size,
                  const std::function<double(std::size_t, double)>& change)
{
    for (double t : params.list("temps_c", 3)) {
        std::string name = params.at_temp(key, t);
        auto values = params.list(name, size);
        for (std::size_t i = 0; i < size; ++i)
            values[i] = change(i, values[i]);
        params.set(name, values);
    }
}

int nearest_band(const Blocks& blocks)
{
    int best = 0;
    for (int b = 1; b < 32; ++b)
        if (std::fabs(blocks.ring_hz(band_search_v, b) - target_hz)
            < std::fabs(blocks.ring_hz(band_search_v, best) - target_hz))
            best = b;
    return best;
}

// Codes the trim may keep: the centre of the following codes at the highest level (either middle one)
std::vector<int> expected_tanks(const Blocks& blocks)
{
    double output = 3 * target_hz;
    int best_level = -1;
    std::vector<int> level(16, -1);
    for (int code = 0; code < 16; ++code) {
        if (std::fabs(blocks.tank_free_hz[code] - output) > blocks.tank_lock_frac * output)
            continue;
        for (int thr = 0; thr < 16; ++thr)
            if (blocks.tank_swing_mv[code] >= blocks.thr_mv[thr])
                level[code] = thr;
        best_level = std::max(best_level, level[code]);
    }
    std::vector<int> top;
    for (int code = 0; code < 16; ++code)
        if (level[code] == best_level && best_level >= 0)
            top.push_back(code);
    if (top.empty())
        return {};
    int low = top.front(), high = top.back();
    if ((low + high) % 2 == 0)
        return {(low + high) / 2};
    return {(low + high) / 2, (low + high) / 2 + 1};
}

bool contains(const std::vector<int>& codes, int code)
{
    return std::find(codes.begin(), codes.end(), code) != codes.end();
}

std::string list(const std::vector<int>& codes)
{
    std::string result;
    for (int code : codes)
        result += (result.empty() ? "" : " or ") + std::to_string(code);
    return result.empty() ? "none" : result;
}

// Ring scale that puts the nearest band a share of a step above (positive) or below the target
double ring_scale_off_centre(const Params& params, double temp_c, double share)
{
    Blocks blocks(params, temp_c);
    int band = nearest_band(blocks);
    int neighbour = share > 0 ? std::min(band + 1, 31) : std::max(band - 1, 0);
    double step = std::fabs(std::log(blocks.band_hz[neighbour] / blocks.band_hz[band]));
    return target_hz * std::exp(share * step) / blocks.band_hz[band];
}

std::string lock_note(Chip& chip)
{
    return text("state %d, band %d, tank %d, error %d", chip.logic.state(), chip.loop.control().band,
                chip.loop.control().tank, int(chip.loop.control().error));
}

// Cases

std::string cold_start(const std::string& name)
{
    Params params = corner(name);
    double temp = corner_temperature(name);
    Chip chip(params, temp);
    chip.trace = tracing;
    chip.power_up();
    expect(chip.run_to_lock(30e-6), "no lock within 30 us: " + lock_note(chip));
    const Control& control = chip.loop.control();
    Blocks blocks(params, temp);
    int band = nearest_band(blocks);
    auto tanks = expected_tanks(blocks);
    expect(control.band == band, text("band %d, nearest at 0.575 V is %d", control.band, band));
    expect(contains(tanks, control.tank), text("tank %d, expected %s", control.tank, list(tanks).c_str()));
    expect(control.out_en && !control.error && !control.pre, "output off, error or loop open in LOCKED");
    expect(chip.loop.tank_following(), "the tank does not follow three times the ring");
    return text("locked at %.2f us, band %d, tank %d, icp %d", (chip.first_lock_s - chip.release_s) * 1e6,
                control.band, control.tank, control.icp);
}

std::string band_search(double share)
{
    Params params = corner("tt");
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.loop.ring_scale = ring_scale_off_centre(params, 27, share);
    chip.power_up();
    expect(chip.run_to_lock(30e-6), "no lock within 30 us: " + lock_note(chip));
    Blocks blocks(params, 27);
    blocks.ring_scale = chip.loop.ring_scale;
    int band = nearest_band(blocks);
    double kept = 100 * (blocks.ring_hz(band_search_v, chip.loop.control().band) / target_hz - 1);
    double nearest = 100 * (blocks.ring_hz(band_search_v, band) / target_hz - 1);
    expect(chip.loop.control().band == band,
           text("kept band %d (%+.2f %%), nearest %d (%+.2f %%)", chip.loop.control().band, kept, band, nearest));
    return text("band %d at %+.2f %% of the target", band, nearest);
}

// Five codes at the same swing: the trim keeps the middle one
std::string tank_flat_top()
{
    Params params = corner("tt");
    change_table(params, "tank_swing_mv", 16, [](std::size_t code, double swing) {
        return code >= 5 && code <= 9 ? 829.0 : std::min(swing, 700.0);
    });
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.power_up();
    expect(chip.run_to_lock(30e-6), "no lock within 30 us: " + lock_note(chip));
    expect(chip.loop.control().tank == 7, text("kept tank %d, expected 7", chip.loop.control().tank));
    return "kept tank 7 of 5 to 9";
}

// The tank drifts by two codes' worth in LOCKED: the trim follows it, and no output cycle slips
std::string tracking()
{
    Params params = corner("tt");
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.power_up();
    expect(chip.run_to_lock(30e-6), "no lock within 30 us: " + lock_note(chip));
    int start_tank = chip.loop.control().tank;

    Params drifted = params;
    change_table(drifted, "tank_free_hz", 16, [](std::size_t, double f) { return f * 1.02; });
    for (double t : params.list("temps_c", 3)) {
        std::string name = params.at_temp("tank_swing_mv", t);
        auto swing = params.list(name, 16);
        std::vector<double> shifted(16);
        for (int code = 0; code < 16; ++code)
            shifted[code] = swing[std::clamp(code - 2, 0, 15)];
        drifted.set(name, shifted);
    }
    chip.start_counting();
    chip.loop.set_params(drifted);
    chip.run_for(450e-6);

    int end_tank = chip.loop.control().tank;
    expect(chip.max_tank_slip == 0, text("%d output cycles slipped against three times the ring", chip.max_tank_slip));
    expect(chip.lock_falls == 0, text("%d losses of lock", chip.lock_falls));
    expect(end_tank > start_tank, text("the trim stayed at tank %d", end_tank));
    int moves = chip.logic.read(reg::move_count);
    expect(moves == chip.tank_changes, text("move counter %d, code changes seen %d", moves, chip.tank_changes));
    return text("tank %d to %d in %d moves, no slip", start_tank, end_tank, chip.tank_changes);
}

// Bands at 0.575 V: the nearest runs off by the given share, and its neighbour on the far side about three times as far
void set_band_offset(Params& params, double offset)
{
    Blocks blocks(params, 27);
    int band = nearest_band(blocks);
    double scale = target_hz * (1 + offset) / blocks.ring_hz(band_search_v, band);
    change_table(params, "ring_band_f_hz", 32, [=](std::size_t b, double f) {
        bool other_side = offset < 0 ? int(b) < band : int(b) > band;
        return f * scale * (other_side ? (offset < 0 ? 1.04 : 1 / 1.04) : 1.0);
    });
}

// Fine range cut to about 1 % over 0.35 to 0.80 V
void flatten_ring(Params& params)
{
    auto grid = params.list("vgrid_v");
    for (double t : params.list("temps_c", 3)) {
        std::string name = params.at_temp("ring_f_hz", t);
        auto ring = params.list(name, grid.size());
        double centre = Blocks(params, t).ring.at(band_search_v);
        for (std::size_t i = 0; i < grid.size(); ++i)
            ring[i] = centre * (1 + 0.02 * (grid[i] - band_search_v));
        params.set(name, ring);
    }
}

struct Rails {
    bool high = false, low = false;
};

void watch_rails(Chip& chip, Rails& rails)
{
    chip.loop.on_ref = [&chip, &rails, previous = chip.loop.on_ref](Loop& loop) {
        previous(loop);
        rails.high = rails.high || loop.vctrl() > loop.blocks().vcmon_hi_v;
        rails.low = rails.low || loop.vctrl() < loop.blocks().vcmon_lo_v;
    };
}

// A ring that cannot reach the target inside the window: back to BAND on the rail, ERROR after three attempts
std::string out_of_pump_range(bool slow)
{
    Params params = corner("tt");
    flatten_ring(params);
    set_band_offset(params, slow ? -0.02 : 0.02);
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.watch_states = true;
    Rails rails;
    watch_rails(chip, rails);
    chip.power_up();
    chip.run_for(200e-6);
    const Control& control = chip.loop.control();
    int attempts = chip.state_entries[state_band];
    expect(chip.first_lock_s == never, text("locked at %.2f us with a ring out of pump range (vctrl %.3f V)",
                                            (chip.first_lock_s - chip.release_s) * 1e6, chip.locked_vctrl));
    expect(slow ? rails.high && !rails.low : rails.low && !rails.high,
           text("rails reached: high %d, low %d", int(rails.high), int(rails.low)));
    expect(control.error && chip.logic.state() == state_error, "no ERROR after 200 us: " + lock_note(chip));
    expect(!control.out_en && control.pre, "ERROR with the output on or the loop closed");
    expect(attempts == 3, text("%d band searches before ERROR", attempts));
    return text("ERROR at %.1f us after %d band searches", (chip.error_s - chip.release_s) * 1e6, attempts);
}

// No band within 8 % and almost no pump: vctrl stays inside the window, so only the timeout returns to BAND
std::string lockwait_timeout()
{
    Params params = corner("tt");
    change_table(params, "ring_band_f_hz", 32, [](std::size_t, double f) {
        double ratio = f / target_hz;
        return ratio > 1 && ratio < 1.08 ? 1.08 * target_hz : ratio <= 1 && ratio > 0.92 ? 0.92 * target_hz : f;
    });
    change_table(params, "icp_ratio", 8, [](std::size_t, double ratio) { return ratio * 1e-3; });
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.watch_states = true;
    Rails rails;
    watch_rails(chip, rails);
    chip.power_up();
    chip.run_for(200e-6);
    const Control& control = chip.loop.control();
    int attempts = chip.state_entries[state_band];
    expect(chip.first_lock_s == never, "locked with no band in reach");
    expect(!rails.high && !rails.low, "vctrl left the window");
    expect(control.error && chip.logic.state() == state_error, "no ERROR after 200 us: " + lock_note(chip));
    expect(!control.out_en, "ERROR with the output on");
    expect(attempts == 3, text("%d band searches before ERROR", attempts));
    return text("ERROR at %.1f us after %d band searches", (chip.error_s - chip.release_s) * 1e6, attempts);
}

// In LOCKED the ring drifts 16 % slow (or fast): the loop rails, the logic leaves LOCKED, finds a new band and
// locks again
std::string locked_out_of_range(double scale)
{
    Params params = corner("tt");
    Chip chip(params, 27);
    chip.trace = tracing;
    Rails rails;
    chip.power_up();
    expect(chip.run_to_lock(30e-6), "no first lock: " + lock_note(chip));
    int first_band = chip.loop.control().band;
    watch_rails(chip, rails);
    chip.start_counting();
    chip.loop.ring_scale = scale;
    chip.loop.set_params(params);
    chip.run_for(150e-6);
    const Control& control = chip.loop.control();
    bool slower = scale < 1;
    expect(slower ? rails.high : rails.low, slower ? "vctrl never rose above vc_hi" : "vctrl never fell below vc_lo");
    expect(chip.lock_falls >= 1, "the lock flag never fell");
    expect(control.locked && !control.error, "not locked again after 150 us: " + lock_note(chip));
    expect(slower ? control.band < first_band : control.band > first_band,
           text("band %d after the drift, was %d", control.band, first_band));
    return text("lost lock, band %d to %d, locked again", first_band, control.band);
}

// Spread on by default in LOCKED, then off by its register bit; lock held throughout
std::string spread_on_off()
{
    Params params = corner("tt");
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.power_up();
    expect(chip.run_to_lock(30e-6), "no lock within 30 us: " + lock_note(chip));
    chip.start_counting();
    const double dt = 2.5e-9;

    chip.run_for(10e-6);
    chip.loop.start_sampling(dt, chip.loop.time());
    chip.run_for(130e-6);
    double on = spread_depth_pct(chip.loop.samples, dt, target_hz);

    int control = chip.logic.read(reg::control);
    chip.logic.write(reg::control, control & ~reg::spread_bit);
    chip.run_for(20e-6);
    chip.loop.start_sampling(dt, chip.loop.time());
    chip.run_for(70e-6);
    double off = frequency_swing_pct(chip.loop.samples, dt, target_hz);

    expect(on > 0.47 && on < 0.53, text("spread depth %.3f %% with the spread on", on));
    expect(off < 0.05, text("spread depth %.3f %% with the spread off", off));
    expect(chip.lock_falls == 0, text("%d losses of lock", chip.lock_falls));
    return text("depth %.3f %% on, %.4f %% off", on, off);
}

// No code can follow 1.6 GHz, so calibration must end in ERROR with the output off
std::string tank_out_of_reach()
{
    Params params = corner("tt");
    change_table(params, "tank_free_hz", 16, [](std::size_t, double f) { return f * 1.2; });
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.power_up();
    chip.run_for(100e-6);
    const Control& control = chip.loop.control();
    expect(chip.first_lock_s == never, "locked with a tank out of reach");
    expect(control.error && chip.logic.state() == state_error, "no ERROR after 100 us: " + lock_note(chip));
    expect(!control.out_en, "ERROR with the output on");
    int cause = (chip.logic.read(reg::status) >> 5) & 3;
    return text("ERROR at %.1f us, cause %d", (chip.error_s - chip.release_s) * 1e6, cause);
}

// After 20 us in LOCKED every tank code beats the given share off three times the ring. A relock with the code held
// must not succeed, every rise of the lock flag must follow a TANK run, attempts must run out into ERROR, and the output
// enable must follow the gating bit throughout.
std::string tank_beats(double share, bool gated)
{
    Params params = corner("tt");
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.power_up();
    expect(chip.run_to_lock(30e-6), "no lock within 30 us: " + lock_note(chip));
    if (!gated) {
        chip.logic.write(reg::control, chip.logic.read(reg::control) & ~reg::gate_bit);
        chip.run_for(0.1e-6);
    }
    chip.run_for(20e-6);
    expect(chip.logic.state() == state_locked, "not LOCKED 20 us after the first lock: " + lock_note(chip));

    Params beating = params;
    change_table(beating, "tank_free_hz", 16, [=](std::size_t, double) { return 3 * target_hz * (1 + share); });
    change_table(beating, "tank_lock_frac", 1, [](std::size_t, double) { return 0.0; });
    chip.start_counting();
    chip.loop.set_params(beating);

    struct Watch {
        int previous = state_locked;
        bool was_locked = true;
        bool tank_ran = false;
        bool since_locked = true;
        int rises_without_tank = 0;
        int tank_runs = 0;
        int enable_faults = 0;
        double first_fault_us = -1;
    };
    auto watch = std::make_shared<Watch>();
    chip.loop.on_ref = [&chip, watch, gated, previous = chip.loop.on_ref](Loop& loop) {
        previous(loop);
        const Control& control = loop.control();
        int state = chip.logic.state();
        Watch& w = *watch;
        if (state == state_tank && w.previous != state_tank)
            ++w.tank_runs;
        if (state == state_tank)
            w.tank_ran = true;
        if (control.locked && !w.was_locked && !w.tank_ran)
            ++w.rises_without_tank;
        if (!control.locked && w.was_locked)
            w.tank_ran = false;
        w.was_locked = control.locked;

        // The output flops follow the state of the cycle before
        bool expected;
        if (gated)
            expected = w.previous == state_locked;
        else if (w.previous == state_close || w.previous == state_lockwait)
            expected = w.since_locked;
        else
            expected = w.previous == state_locked;
        if (control.out_en != expected) {
            if (w.enable_faults == 0)
                w.first_fault_us = (loop.time() - chip.release_s) * 1e6;
            ++w.enable_faults;
        }
        if (w.previous == state_locked)
            w.since_locked = true;
        else if (w.previous != state_close && w.previous != state_lockwait && w.previous != state_tank)
            w.since_locked = false;
        w.previous = state;
    };

    double change_s = chip.loop.time();
    while (chip.loop.time() < change_s + 300e-6 && chip.logic.state() != state_error)
        chip.run_for(1e-6);
    chip.run_for(1e-6);

    const Control& control = chip.loop.control();
    int status = chip.logic.read(reg::status);
    expect(chip.lock_falls >= 1, "the lock flag never fell");
    expect(watch->rises_without_tank == 0,
           text("the lock flag rose %d times without a TANK run before it", watch->rises_without_tank));
    expect(watch->tank_runs >= 1, "TANK never ran again");
    expect(control.error && chip.logic.state() == state_error,
           "no ERROR within 300 us of the change: " + lock_note(chip));
    expect(((status >> 5) & 7) == 2, text("cause %d in ERROR, expected 2", (status >> 5) & 7));
    expect(!control.out_en && !control.locked, "ERROR with the output or the lock flag on");
    expect(watch->enable_faults == 0, text("out_en wrong in %d REF cycles, first at %.2f us", watch->enable_faults,
                                           watch->first_fault_us));
    return text("%d losses of lock, %d TANK runs, ERROR %.1f us after the change, gating %s", chip.lock_falls,
                watch->tank_runs, (chip.error_s - change_s) * 1e6, gated ? "on" : "off");
}

// Manual mode at 16/3, spread off: the RTL's moduli are the model's MASH, bit for bit
std::string mash_matches_rtl()
{
    Params params = corner("tt");
    Chip chip(params, 27);
    chip.trace = tracing;
    chip.power_up();
    chip.run_for(0.2e-6);
    chip.logic.write(reg::overrides, 17 | (7 << 5) | (4 << 9));
    chip.logic.write(reg::control, reg::manual_bit | reg::gate_bit | reg::out_en_bit);
    chip.run_for(20e-6);
    expect(chip.logic.state() == state_manual, "not in MANUAL: " + lock_note(chip));
    chip.logic.record_moduli = true;
    chip.run_for(40e-6);
    const auto& rtl = chip.logic.loaded;
    expect(rtl.size() > 3000, "too few divider cycles");

    Mash mash(5, 0x555555, false);
    std::vector<int> model;
    for (int k = 0; k < 20000; ++k) {
        model.push_back(mash.p());
        mash.step();
    }
    std::size_t compare = 3000;
    for (std::size_t shift = 0; shift + compare + 100 < model.size(); ++shift)
        if (std::equal(rtl.begin() + 100, rtl.begin() + 100 + compare, model.begin() + shift))
            return text("%zu moduli equal the model's MASH", compare);
    throw CaseFailure("the RTL's moduli are not the model's MASH sequence");
}

struct Case {
    std::string name;
    std::function<std::string()> body;
};

}

int main(int argc, char** argv)
{
    // AMELOK_TRACE=NAME prints that case's state changes
    if (argc != 2) {
        std::cerr << "usage: amelok-logic-bench CASE_DIR\n";
        return 2;
    }
    case_dir = argv[1];
    const std::vector<Case> cases = {
        {"cold_start_tt", [] { return cold_start("tt"); }},
        {"cold_start_slow", [] { return cold_start("slow"); }},
        {"cold_start_fast", [] { return cold_start("fast"); }},
        {"band_search_fast", [] { return band_search(0.35); }},
        {"band_search_slow", [] { return band_search(-0.35); }},
        {"tank_flat_top", tank_flat_top},
        {"tracking", tracking},
        {"lockwait_vc_hi", [] { return out_of_pump_range(true); }},
        {"lockwait_vc_lo", [] { return out_of_pump_range(false); }},
        {"lockwait_timeout", lockwait_timeout},
        {"locked_ring_slow", [] { return locked_out_of_range(0.84); }},
        {"locked_ring_fast", [] { return locked_out_of_range(1.16); }},
        {"spread_on_off", spread_on_off},
        {"tank_out_of_reach", tank_out_of_reach},
        {"mash_matches_rtl", mash_matches_rtl},
        {"tank_beats_1pct", [] { return tank_beats(0.01, true); }},
        {"tank_beats_2pct_ungated", [] { return tank_beats(0.02, false); }},
        {"tank_beats_3pct", [] { return tank_beats(0.03, true); }},
    };

    const char* trace = std::getenv("AMELOK_TRACE");
    int failures = 0;
    for (const auto& entry : cases) {
        tracing = trace && entry.name == trace;
        try {
            std::string note = entry.body();
            std::printf("case %s: pass (%s)\n", entry.name.c_str(), note.c_str());
        } catch (const std::exception& error) {
            std::printf("case %s: FAIL (%s)\n", entry.name.c_str(), error.what());
            ++failures;
        }
        std::fflush(stdout);
    }
    std::printf("failures = %d\ncases = %zu\n", failures, cases.size());
    return 0;
}
