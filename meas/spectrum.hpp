// Tone and sideband amplitudes from a sampled record
#pragma once

#include <cstddef>
#include <vector>

namespace amelok {

struct SidebandResult {
    double from = 0, to = 0;     // window actually used, a whole number of offset periods
    size_t periods = 0;          // offset periods in it
    size_t samples = 0;          // uniform samples in it
    double carrier = 0;          // peak amplitudes, in the record's unit
    double low = 0, high = 0;    // at carrier - offset and carrier + offset
};

// Peak amplitude of a tone near each frequency over a Hann-windowed, uniformly
// resampled record. The DFT is read at the frequency and within half a bin of it,
// and the largest value is kept, so a tone slightly off the given frequency reads true.
std::vector<double> tone_amplitudes(const std::vector<double>& samples, double step,
                                    const std::vector<double>& frequencies);

// Record resampled linearly onto count points from `from` with spacing step
std::vector<double> resample(const std::vector<double>& time, const std::vector<double>& value,
                             double from, double step, size_t count);

// Window of whole offset periods from `from` up to `to` (at least min_periods), resampled at
// about the record's own median step
SidebandResult sidebands(const std::vector<double>& time, const std::vector<double>& value,
                         double carrier, double offset, double from, double to, size_t min_periods);

}
