// Random jitter of the locked loop from each source's noise, shaped by the loop
#pragma once

#include "params.hpp"

#include <string>
#include <utility>
#include <vector>

namespace amelok {

struct LoopPoint {            // the locked loop at which jitter is estimated, from the model
    double icp_a;             // pump current
    double kv_hz_per_v;       // ring gain at the lock point (ring frequency per volt of vctrl)
    double n;                 // mean division ratio (ring / reference)
    double r_ohm, c1_f, c2_f; // loop filter
    double f_ring_hz;         // ring frequency at lock
    double temp_c;
};

struct JitterReport {
    double random_ps;                                          // rms, 10 kHz to 40 MHz, output (1.6 GHz) phase
    std::vector<std::pair<std::string, double>> by_source_ps;  // each source's rms share
};

// Reads the noise_* entries of params; throws std::runtime_error when one it needs is missing or garbled.
// Writes the output phase noise by source to spectra_path (columns: f_hz then one dBc/Hz column per source, header line
// naming them) unless spectra_path is empty.
JitterReport estimate_jitter(const Params& params, const LoopPoint& loop, const std::string& spectra_path);

}
