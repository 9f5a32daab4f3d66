// The model's rows at one corner
#pragma once

#include <ostream>
#include <string>

#include "params.hpp"

namespace amelok {

// Icp R Kv / N of the typical corner at 27 C on the first loop's figures: Icp 8.3 uA (code 4),
// R 17.7 kohm, Kv 317 MHz/V at the ring, N 16/3
constexpr double nominal_loop_gain = 8.3e-6 * 17.7e3 * 317e6 / (16.0 / 3.0);

struct RowsOptions {
    double temp_c = 27;
    double nominal_gain = nominal_loop_gain;
    std::string spectra_path;
    bool ramp = true;
};

// Runs every case and prints 'name = number' lines once all have succeeded; throws on any failure
void rows(const Params& params, const RowsOptions& options, std::ostream& out, std::ostream& progress);

}
