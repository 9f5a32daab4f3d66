// The model's rows at one corner
#pragma once

#include <ostream>
#include <string>

#include "params.hpp"

namespace amelok {

// Icp R Kv / N of the typical corner at 27 C, band 16 and code 4, from the pump and ring runs
// of doc/pump.rst: Icp 8.80 uA, R 17.72 kohm, Kv 323 MHz/V at the ring, N 16/3
constexpr double nominal_loop_gain = 8.80e-6 * 17.72e3 * 323e6 / (16.0 / 3.0);

struct RowsOptions {
    double temp_c = 27;
    double nominal_gain = nominal_loop_gain;
    std::string spectra_path;
    bool ramp = true;
};

// Runs every case and prints 'name = number' lines once all have succeeded; throws on any failure
void rows(const Params& params, const RowsOptions& options, std::ostream& out, std::ostream& progress);

}
