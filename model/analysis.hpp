// Closed-form loop, sinusoidal and step runs of the event-driven loop, spectra
#pragma once

#include <complex>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "logic.hpp"
#include "params.hpp"

namespace amelok {

struct LoopValues {
    double icp_a = 0;
    double r_ohm = 0, c1_f = 0, c2_f = 0;
    double kv_hz_per_v = 0;
    double n = 0;
};

// Reference phase to output phase, type II third order with a continuous-time PFD
std::complex<double> closed_loop(const LoopValues& loop, double f_hz);
// Divider edge minus reference edge, t seconds after the reference is delayed by step_s
double closed_step_error(const LoopValues& loop, double step_s, double t);

struct Sweep {
    double low_gain = 0;
    double bandwidth_hz = 0;
    double peaking_db = 0;
    int runs = 0;
};
// -3 dB bandwidth and peaking of any |H(f)|, searched on a log grid and refined
Sweep sweep(const std::function<double(double)>& gain);

// Loop closed at fixed codes with the MASH at integer + fraction / 2^24, from lock
struct Setup {
    Control control;
    int integer = 5;
    std::uint32_t fraction = 0x555555;
    bool dither = false;
    double temp_c = 27;
    double pump_sign = 1;
    double ring_scale = 1;
    double ratio() const { return integer + fraction / 16777216.0; }
};

// Output phase against a sinusoidal reference phase modulation at f_mod
std::complex<double> measured_transfer(const Params& params, const Setup& setup, double f_mod, double amplitude_s);

// The loop's values at lock for the closed form
LoopValues loop_values(const Params& params, const Setup& setup);

// Errors a reference edge, divider minus reference, their running means over 12 edges and
// the filter's zero node at each edge, from the ring, pump, filter and PFD alone
struct StepRecord {
    std::vector<double> ref_edges, errors, means, zero_v;
};
StepRecord step_run(const Params& params, const Setup& setup, double vctrl, double f_ring_hz, double delay_s,
                    const std::vector<int>& moduli, int cycles);
void write_step_table(const StepRecord& record, const std::string& path);
// Largest difference of the running means over the edges both have, as a share of the step
double step_score(const StepRecord& a, const StepRecord& b, double step_s);
// Largest difference of the zero-node trajectories, each from its first edge, as a share
// of the first record's own change over the edges both have
double zero_score(const StepRecord& a, const StepRecord& b);

// Output phase samples at 4 x the reference from a locked, settled loop: radians of the 1.6 GHz output
// against its ideal carrier
std::vector<double> output_phase(const Params& params, const Setup& setup, double settle_s, std::size_t count,
                                 double& sample_period_s);

// rms jitter in seconds between f_low and f_high, from output phase samples (radians at f_out)
double integrated_jitter(const std::vector<double>& phase, double sample_period_s, double f_out_hz, double f_low,
                         double f_high);
// Larger of the two sideband powers within +-half_width of +-f_offset, against the carrier's power within +-half_width
// of itself, dBc. A MASH spur is a cluster of lines, so its power is summed.
double sideband_dbc(const std::vector<double>& phase, double sample_period_s, double f_offset, double half_width_hz);
// The same in windows of window samples (a power of two) stepped by step samples, with one more window at the
// record's end where the steps do not reach it; the worst window and where it starts
struct WindowSideband {
    double worst_dbc = 0;
    double worst_start_s = 0;
    std::size_t windows = 0;
};
WindowSideband worst_window_sideband(const std::vector<double>& phase, double sample_period_s, double f_offset,
                                     double half_width_hz, std::size_t window, std::size_t step);
// Frequency from straight lines fitted to the ring's phase (cycles) over sliding windows
constexpr double spread_window_s = 48 * 10e-9;
std::vector<double> window_frequency(const std::vector<double>& ring_phase, double sample_period_s);
// Peak-to-peak of that frequency as a share of f_nominal
double frequency_swing_pct(const std::vector<double>& ring_phase, double sample_period_s, double f_nominal_hz);
// Peak-to-peak depth of a triangular spread as a share of f_nominal, from lines fitted to its ramps, negative when
// the sweep's middle lies above f_nominal (an up-spread); the record must hold at least one full spread period
double spread_depth_pct(const std::vector<double>& ring_phase, double sample_period_s, double f_nominal_hz);
// Largest power in a band of width band_hz, relative to the total power, from an output phase record
double peak_band_power(const std::vector<double>& phase, double sample_period_s, double band_hz, double span_low,
                       double span_high);

}
