#include "rows.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <stdexcept>
#include <utility>
#include <vector>

#include "analysis.hpp"
#include "chip.hpp"
#include "jitter.hpp"

namespace amelok {

namespace {

const double pi = 3.14159265358979323846;
const double ratio_16_3 = 5 + 0x555555 / 16777216.0;

struct Figures {
    std::vector<std::pair<std::string, double>> lines;
    void add(const std::string& name, double value)
    {
        if (!std::isfinite(value))
            throw std::runtime_error(name + " is not a finite number");
        lines.emplace_back(name, value);
    }
};

double cpu_seconds()
{
    return double(std::clock()) / CLOCKS_PER_SEC;
}

struct Calibration {
    int band = 0, tank = 0, icp = 0;
    double lock_s = 0;
};

// The 33.3 MHz spur's windows: 2048 samples of 2.5 ns (5.12 us), stepped by a quarter window
constexpr std::size_t spur_window = 2048;
constexpr std::size_t spur_step = 512;

// Every cold start runs this long at most
constexpr double cold_start_limit_s = 200e-6;

// The codes and lock time of a chip that has just locked; a pump code off the table is an error
Calibration calibration_of(Chip& chip)
{
    Calibration result;
    result.band = chip.loop.control().band;
    result.tank = chip.loop.control().tank;
    result.icp = chip.loop.control().icp;
    result.lock_s = chip.first_lock_s - chip.release_s;
    if (result.icp != table_icp(result.band)) {
        char text[120];
        std::snprintf(text, sizeof text, "cold start: icp %d at band %d, where the table gives %d", result.icp,
                      result.band, table_icp(result.band));
        throw std::runtime_error(text);
    }
    return result;
}

Calibration cold_start(Chip& chip, const std::string& what)
{
    chip.power_up();
    if (!chip.run_to_lock(cold_start_limit_s)) {
        char text[160];
        std::snprintf(text, sizeof text, "%s: no lock within 200 us (state %d, error %d)", what.c_str(),
                      chip.logic.state(), int(chip.loop.control().error));
        throw std::runtime_error(text);
    }
    return calibration_of(chip);
}

Setup fixed_setup(const Calibration& calibration, double temp_c)
{
    Setup setup;
    setup.control.band = calibration.band;
    setup.control.tank = calibration.tank;
    setup.control.icp = calibration.icp;
    setup.integer = 5;
    setup.fraction = 0x555555;
    setup.temp_c = temp_c;
    return setup;
}

double loop_gain(const Params& params, const Setup& setup)
{
    LoopValues values = loop_values(params, setup);
    return values.icp_a * values.r_ohm * values.kv_hz_per_v / values.n;
}

struct Ramp {
    int unlocks = 0, band_changes = 0, trim_moves = 0;
    int band = 0, icp = 0;
    double offset_pct = 0;
    double vctrl_cold = 0, vctrl_hot = 0;
};

// Cold start at -40 C, then 10 ms to 125 C with the spread on
Ramp ramp(const Params& params, double ring_scale, const std::string& what)
{
    Chip chip(params, -40);
    chip.loop.ring_scale = ring_scale;
    Calibration calibration = cold_start(chip, what);

    if (!(chip.logic.read(reg::control) & reg::spread_bit))
        throw std::runtime_error(what + ": the spread is off in LOCKED");

    const double length = 10e-3;
    double start = chip.loop.time() + 5e-6;
    chip.loop.run_until(start);
    chip.loop.set_temperature([=](double t) { return -40 + 165 * std::clamp((t - start) / length, 0.0, 1.0); }, 1e-6);
    chip.start_counting();
    double vctrl_cold = chip.loop.vctrl();
    chip.loop.run_until(start + length + 20e-6);

    Ramp result;
    result.unlocks = chip.lock_falls;
    result.band_changes = chip.band_changes;
    result.trim_moves = chip.tank_changes;
    result.vctrl_cold = vctrl_cold;
    result.vctrl_hot = chip.loop.vctrl();
    result.band = calibration.band;
    result.icp = calibration.icp;
    Blocks cold(params, -40);
    cold.ring_scale = ring_scale;
    result.offset_pct = 100 * (cold.ring_hz(cold.vpre_v, calibration.band) / (ratio_16_3 * ref_hz) - 1);
    return result;
}

// Ring scale that puts the nearest band at -40 C a share of a step above (fast) or below the target,
// at the preset voltage that the band search sees (vpre follows the supply)
double half_step_scale(const Params& params, double share, bool fast)
{
    Blocks cold(params, -40);
    double target = ratio_16_3 * ref_hz;
    auto at_preset = [&](int band) { return cold.ring_hz(cold.vpre_v, band); };
    int nearest = 0;
    for (int b = 1; b < 32; ++b)
        if (std::fabs(std::log(at_preset(b) / target)) < std::fabs(std::log(at_preset(nearest) / target)))
            nearest = b;
    int neighbour = fast ? nearest + 1 : nearest - 1;
    if (neighbour < 0 || neighbour > 31)
        throw std::runtime_error("half-step ramp cases: the band found is at the end of the bank");
    double step = std::fabs(std::log(at_preset(nearest) / at_preset(neighbour)));
    return target * std::exp((fast ? share : -share) * step) / at_preset(nearest);
}

// The band search decides between two neighbours near a tie, so the share is reduced until it keeps the band
// on the wanted side
double side_scale(const Params& params, bool fast)
{
    for (double share : {0.45, 0.4, 0.35, 0.3, 0.25}) {
        double scale = half_step_scale(params, share, fast);
        Chip chip(params, -40);
        chip.loop.ring_scale = scale;
        Calibration found = cold_start(chip, "half-step cold start");
        Blocks cold(params, -40);
        cold.ring_scale = scale;
        double offset = cold.ring_hz(cold.vpre_v, found.band) / (ratio_16_3 * ref_hz) - 1;
        if ((offset > 0) == fast)
            return scale;
    }
    throw std::runtime_error(std::string("half-step ramp cases: the band search never kept a band on the ")
                             + (fast ? "fast" : "slow") + " side");
}
}

void rows(const Params& params, const RowsOptions& options, std::ostream& out, std::ostream& progress)
{
    Figures figures;
    double temp = options.temp_c;
    auto note = [&](const std::string& text) {
        char stamp[32];
        std::snprintf(stamp, sizeof stamp, "[%7.1f s] ", cpu_seconds());
        progress << stamp << text << std::endl;
    };

    // Cold start at the corner's temperature. A chip that never locks gets the run's length as
    // its lock time, a lower bound that fails the row, and no other row: they all need lock.
    Chip chip(params, temp);
    chip.power_up();
    if (!chip.run_to_lock(cold_start_limit_s)) {
        note("cold start: no lock within the run");
        out << "cold_lock_us = " << cold_start_limit_s * 1e6 << "\n";
        out << "cold_start_locked = 0\n";
        return;
    }
    Calibration found = calibration_of(chip);
    figures.add("cold_lock_us", found.lock_s * 1e6);
    figures.add("cold_start_locked", 1);
    figures.add("lock_band", found.band);
    figures.add("lock_tank", found.tank);
    figures.add("lock_icp", found.icp);
    note("cold start locked, band " + std::to_string(found.band) + ", icp " + std::to_string(found.icp));

    // Bandwidth and peaking with the calibration's codes, spread off
    Setup setup = fixed_setup(found, temp);
    Sweep measured = sweep([&](double f) { return std::abs(measured_transfer(params, setup, f, 100e-12)); });
    LoopValues values = loop_values(params, setup);
    Sweep closed = sweep([&](double f) { return std::abs(closed_loop(values, f)); });
    figures.add("bw_mhz", measured.bandwidth_hz / 1e6);
    figures.add("peaking_db", measured.peaking_db);
    figures.add("bw_closed_form_mhz", closed.bandwidth_hz / 1e6);
    figures.add("kv_mhz_per_v", values.kv_hz_per_v / 1e6);
    figures.add("icp_ua", values.icp_a * 1e6);
    figures.add("loop_gain_factor", loop_gain(params, setup) / options.nominal_gain);
    note("bandwidth from " + std::to_string(measured.runs) + " sinusoidal runs");

    // Spread depth and EMI from the calibrated chip, against the unspread carrier
    const std::size_t record = std::size_t(1) << 17;
    const double dt = ref_period_s / 4;
    chip.run_for(20e-6);
    if (!chip.loop.control().locked)
        throw std::runtime_error("spread: the chip lost lock after its cold start");
    chip.loop.start_sampling(dt, chip.loop.time());
    chip.run_for(double(record) * dt + dt);
    if (chip.loop.samples.size() < record)
        throw std::runtime_error("spread: too few samples");
    std::vector<double> ring(chip.loop.samples.begin(), chip.loop.samples.begin() + record);
    double carrier = 3 * ratio_16_3 * ref_hz;
    figures.add("spread_depth_pct", spread_depth_pct(ring, dt, carrier / 3));
    std::vector<double> spread_phase(record);
    for (std::size_t j = 0; j < record; ++j)
        spread_phase[j] = 2 * pi * (3 * ring[j] - carrier * double(j) * dt);

    double period;
    auto plain = output_phase(params, setup, 20e-6, record, period);
    double spread_peak = peak_band_power(spread_phase, dt, 100e3, -12e6, 4e6);
    double plain_peak = peak_band_power(plain, period, 100e3, -12e6, 4e6);
    figures.add("emi_reduction_db", 10 * std::log10(plain_peak / spread_peak));
    note("spread and EMI");

    // MASH quantisation alone, spread off, and the 33.3 MHz spur with and without dither
    double jitter_mash = integrated_jitter(plain, period, carrier, 10e3, 40e6);
    figures.add("jitter_mash_ps", jitter_mash * 1e12);
    figures.add("spur_33mhz_dbc",
                worst_window_sideband(plain, period, ref_hz / 3, 500e3, spur_window, spur_step).worst_dbc);
    figures.add("spur_33mhz_average_dbc", sideband_dbc(plain, period, ref_hz / 3, 500e3));
    Setup dithered = setup;
    dithered.dither = true;
    auto dither_phase = output_phase(params, dithered, 20e-6, record, period);
    figures.add("spur_33mhz_dither_dbc",
                worst_window_sideband(dither_phase, period, ref_hz / 3, 500e3, spur_window, spur_step).worst_dbc);
    figures.add("spur_33mhz_dither_average_dbc", sideband_dbc(dither_phase, period, ref_hz / 3, 500e3));
    figures.add("jitter_mash_dither_ps", integrated_jitter(dither_phase, period, carrier, 10e3, 40e6) * 1e12);
    note("MASH jitter and spurs");

    // Random jitter, when the noise part has characterised its sources
    bool noise = false;
    for (const auto& key : params.keys())
        noise = noise || key.compare(0, 6, "noise_") == 0;
    if (noise) {
        LoopPoint point{values.icp_a,  values.kv_hz_per_v, values.n, values.r_ohm, values.c1_f, values.c2_f,
                        values.n * ref_hz, temp};
        JitterReport report = estimate_jitter(params, point, options.spectra_path);
        figures.add("jitter_ps", report.random_ps);
        figures.add("jitter_total_ps", std::hypot(report.random_ps, jitter_mash * 1e12));
        for (const auto& [source, share] : report.by_source_ps)
            figures.add("jitter_" + source + "_ps", share);
        note("random jitter");
    }

    // Loop gain at both temperature ends with the codes the ramp's cold start picks
    if (options.ramp) {
        Ramp centre = ramp(params, 1.0, "ramp");
        Setup cold_codes = setup;
        cold_codes.control.band = centre.band;
        cold_codes.control.icp = centre.icp;
        cold_codes.temp_c = -40;
        figures.add("loop_gain_factor_cold", loop_gain(params, cold_codes) / options.nominal_gain);
        cold_codes.temp_c = 125;
        figures.add("loop_gain_factor_hot", loop_gain(params, cold_codes) / options.nominal_gain);
        note("ramp from the band centre");

        Ramp fast = ramp(params, side_scale(params, true), "ramp with the band half a step fast");
        note("ramp half a step fast");
        Ramp slow = ramp(params, side_scale(params, false), "ramp with the band half a step slow");
        note("ramp half a step slow");

        figures.add("ramp_unlocks", std::max({centre.unlocks, fast.unlocks, slow.unlocks}));
        figures.add("ramp_band_changes", std::max({centre.band_changes, fast.band_changes, slow.band_changes}));
        figures.add("ramp_trim_moves", std::max({centre.trim_moves, fast.trim_moves, slow.trim_moves}));
        const std::pair<const char*, const Ramp*> cases[] = {{"centre", &centre}, {"fast", &fast}, {"slow", &slow}};
        for (const auto& [name, run] : cases) {
            std::string prefix = std::string("ramp_") + name + "_";
            figures.add(prefix + "offset_pct", run->offset_pct);
            figures.add(prefix + "vctrl_cold_v", run->vctrl_cold);
            figures.add(prefix + "vctrl_hot_v", run->vctrl_hot);
            figures.add(prefix + "unlocks", run->unlocks);
            figures.add(prefix + "band_changes", run->band_changes);
            figures.add(prefix + "trim_moves", run->trim_moves);
        }
    }
    figures.add("model_cpu_s", cpu_seconds());

    for (const auto& [name, value] : figures.lines) {
        char text[64];
        std::snprintf(text, sizeof text, "%.9g", value);
        out << name << " = " << text << "\n";
    }
}

}
