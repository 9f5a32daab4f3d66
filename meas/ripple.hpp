// Periodic ripple on a sampled record and the FM spur it makes
#pragma once

#include <complex>
#include <ostream>
#include <string>
#include <vector>

namespace amelok {

struct RippleResult {
    double mean = 0;               // over the window
    double drift_per_period = 0;   // least-squares slope of the period means
    double peak_to_peak = 0;       // with the drift removed
    double fundamental = 0;        // peak amplitude at 1 / period, with the drift removed
    size_t periods = 0;
};

// Integral of the linear interpolant from (t0, v0) to (t1, v1) times exp(-j w t)
std::complex<double> segment_transform(double t0, double v0, double t1, double v1, double w);

// Ripple over `periods` whole periods from `from`. The record is taken as linear between its
// samples, so the DFT is exact for it at any step.
RippleResult ripple(const std::vector<double>& time, const std::vector<double>& value, double period,
                    double from, size_t periods);

// Sideband of narrowband FM by a sinusoid of peak amplitude `amplitude` at 1 / period,
// through a gain of kv (Hz per unit), in dB against the carrier
double fm_spur_dbc(double kv, double amplitude, double period);

int ripple_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
