#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <sstream>
#include <stdexcept>

#include "signal.hpp"

namespace amelok {

namespace {

const double pi = 3.14159265358979323846;

// Hann-windowed DFT at one frequency, as a peak amplitude
double windowed_amplitude(const std::vector<double>& samples, const std::vector<double>& window,
                          double window_sum, double step, double frequency)
{
    std::complex<double> sum = 0;
    double phase_step = -2 * pi * frequency * step;
    for (size_t k = 0; k < samples.size(); ++k) {
        double phase = phase_step * double(k);
        sum += samples[k] * window[k] * std::complex<double>(std::cos(phase), std::sin(phase));
    }
    return 2 * std::abs(sum) / window_sum;
}

}

std::vector<double> resample(const std::vector<double>& time, const std::vector<double>& value,
                             double from, double step, size_t count)
{
    std::vector<double> result(count);
    size_t i = 1;
    for (size_t k = 0; k < count; ++k) {
        double t = from + step * double(k);
        while (i + 1 < time.size() && time[i] < t)
            ++i;
        double f = (t - time[i - 1]) / (time[i] - time[i - 1]);
        result[k] = value[i - 1] + f * (value[i] - value[i - 1]);
    }
    return result;
}

std::vector<double> tone_amplitudes(const std::vector<double>& samples, double step,
                                    const std::vector<double>& frequencies)
{
    size_t count = samples.size();
    std::vector<double> window(count);
    double window_sum = 0;
    for (size_t k = 0; k < count; ++k) {
        window[k] = 0.5 - 0.5 * std::cos(2 * pi * double(k) / double(count));
        window_sum += window[k];
    }

    // half a bin either way in twentieths; Hann loses under 0.001 dB over a twentieth
    double bin = 1 / (step * double(count));
    std::vector<double> result;
    for (double frequency : frequencies) {
        double best = 0;
        for (int j = -10; j <= 10; ++j)
            best = std::max(best, windowed_amplitude(samples, window, window_sum, step, frequency + 0.05 * j * bin));
        result.push_back(best);
    }
    return result;
}

SidebandResult sidebands(const std::vector<double>& time, const std::vector<double>& value,
                         double carrier, double offset, double from, double to, size_t min_periods)
{
    if (!(carrier > 0 && offset > 0 && offset < carrier))
        throw std::runtime_error("sideband: needs 0 < offset < carrier");
    check_window(time, from, to);

    SidebandResult result;
    result.periods = size_t(std::floor((to - from) * offset * (1 + 1e-12)));
    if (result.periods < min_periods) {
        std::ostringstream message;
        message << "sideband: the window holds " << result.periods << " periods of the offset, "
                << min_periods << " needed";
        throw std::runtime_error(message.str());
    }
    result.from = from;
    result.to = from + double(result.periods) / offset;

    // median step of the record inside the window
    std::vector<double> steps;
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] > result.from && time[i - 1] < result.to)
            steps.push_back(time[i] - time[i - 1]);
    std::nth_element(steps.begin(), steps.begin() + steps.size() / 2, steps.end());
    double median = steps[steps.size() / 2];

    double span = result.to - result.from;
    result.samples = size_t(std::ceil(span / median * (1 - 1e-9)));
    double step = span / double(result.samples);
    if ((carrier + offset) * step > 0.4) {
        std::ostringstream message;
        message << "sideband: the record's step of " << median << " s is too coarse for "
                << carrier + offset << " Hz";
        throw std::runtime_error(message.str());
    }

    auto samples = resample(time, value, result.from, step, result.samples);
    auto amplitudes = tone_amplitudes(samples, step, {carrier, carrier - offset, carrier + offset});
    result.carrier = amplitudes[0];
    result.low = amplitudes[1];
    result.high = amplitudes[2];
    if (!(result.carrier > 0))
        throw std::runtime_error("sideband: no carrier");
    return result;
}

}
