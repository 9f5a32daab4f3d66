#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <stdexcept>

#include "../meas/measure.hpp"
#include "loop.hpp"

namespace amelok {

namespace {

const double pi = 3.14159265358979323846;
using complex = std::complex<double>;

// Roots of a monic polynomial, Durand-Kerner
std::vector<complex> roots(const std::vector<double>& monic)
{
    std::size_t degree = monic.size() - 1;
    std::vector<complex> z(degree);
    double radius = 0;
    for (std::size_t i = 1; i <= degree; ++i)
        radius = std::max(radius, std::pow(std::fabs(monic[i]), 1.0 / double(i)));
    for (std::size_t i = 0; i < degree; ++i)
        z[i] = std::polar(radius, 2 * pi * (double(i) + 0.25) / double(degree));

    auto value = [&](complex s) {
        complex sum = 1;
        for (std::size_t i = 1; i <= degree; ++i)
            sum = sum * s + monic[i];
        return sum;
    };
    for (int iteration = 0; iteration < 500; ++iteration) {
        double change = 0;
        for (std::size_t i = 0; i < degree; ++i) {
            complex denominator = 1;
            for (std::size_t j = 0; j < degree; ++j)
                if (j != i)
                    denominator *= z[i] - z[j];
            complex step = value(z[i]) / denominator;
            z[i] -= step;
            change = std::max(change, std::abs(step) / std::max(1.0, std::abs(z[i])));
        }
        if (change < 1e-15)
            break;
    }
    return z;
}

void fft(std::vector<complex>& data)
{
    std::size_t n = data.size();
    if (n == 0 || (n & (n - 1)))
        throw std::runtime_error("fft: the length must be a power of two");
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        complex turn = std::polar(1.0, -2 * pi / double(length));
        for (std::size_t start = 0; start < n; start += length) {
            complex w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                complex a = data[start + k], b = data[start + k + length / 2] * w;
                data[start + k] = a + b;
                data[start + k + length / 2] = a - b;
                w *= turn;
            }
        }
    }
}

std::vector<double> hann(std::size_t n)
{
    std::vector<double> w(n);
    for (std::size_t i = 0; i < n; ++i)
        w[i] = 0.5 - 0.5 * std::cos(2 * pi * double(i) / double(n));
    return w;
}

std::vector<double> detrended(const std::vector<double>& x)
{
    std::size_t n = x.size();
    double mean_i = 0.5 * double(n - 1), mean_x = 0;
    for (double v : x)
        mean_x += v;
    mean_x /= double(n);
    double sxy = 0, sxx = 0;
    for (std::size_t i = 0; i < n; ++i) {
        sxy += (double(i) - mean_i) * (x[i] - mean_x);
        sxx += (double(i) - mean_i) * (double(i) - mean_i);
    }
    double slope = sxx > 0 ? sxy / sxx : 0;
    std::vector<double> result(n);
    for (std::size_t i = 0; i < n; ++i)
        result[i] = x[i] - mean_x - slope * (double(i) - mean_i);
    return result;
}

// Least squares through 1, t, sin, cos
void fit_sine(const std::vector<double>& t, const std::vector<double>& y, double omega, double& in_phase,
              double& quadrature)
{
    double centre = 0.5 * (t.front() + t.back());
    double m[4][5] = {};
    for (std::size_t k = 0; k < t.size(); ++k) {
        double basis[4] = {1, t[k] - centre, std::sin(omega * t[k]), std::cos(omega * t[k])};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                m[i][j] += basis[i] * basis[j];
            m[i][4] += basis[i] * y[k];
        }
    }
    for (int i = 0; i < 4; ++i) {
        int pivot = i;
        for (int r = i + 1; r < 4; ++r)
            if (std::fabs(m[r][i]) > std::fabs(m[pivot][i]))
                pivot = r;
        for (int c = 0; c < 5; ++c)
            std::swap(m[i][c], m[pivot][c]);
        if (m[i][i] == 0)
            throw std::runtime_error("sine fit: singular system");
        for (int r = 0; r < 4; ++r) {
            if (r == i)
                continue;
            double factor = m[r][i] / m[i][i];
            for (int c = i; c < 5; ++c)
                m[r][c] -= factor * m[i][c];
        }
    }
    in_phase = m[2][4] / m[2][2];
    quadrature = m[3][4] / m[3][3];
}

Blocks scaled_blocks(const Params& params, const Setup& setup)
{
    Blocks blocks(params, setup.temp_c);
    blocks.ring_scale = setup.ring_scale;
    return blocks;
}

}

complex closed_loop(const LoopValues& loop, double f_hz)
{
    complex s(0, 2 * pi * f_hz);
    double total = loop.c1_f + loop.c2_f;
    double series = loop.c1_f * loop.c2_f / total;
    complex impedance = (1.0 + s * loop.r_ohm * loop.c1_f) / (s * total * (1.0 + s * loop.r_ohm * series));
    complex gain = loop.icp_a * loop.kv_hz_per_v * impedance / (loop.n * s);
    return gain / (1.0 + gain);
}

double closed_step_error(const LoopValues& loop, double step_s, double t)
{
    double total = loop.c1_f + loop.c2_f;
    double tau_z = loop.r_ohm * loop.c1_f;
    double tau_p = loop.r_ohm * loop.c1_f * loop.c2_f / total;
    double k = loop.icp_a * loop.kv_hz_per_v;
    double a3 = loop.n * total * tau_p, a2 = loop.n * total, a1 = k * tau_z, a0 = k;
    auto poles = roots({1, a2 / a3, a1 / a3, a0 / a3});

    complex sum = 0;
    for (complex p : poles) {
        complex numerator = -step_s * loop.n * total * p * (1.0 + p * tau_p);
        complex derivative = 3.0 * a3 * p * p + 2.0 * a2 * p + a1;
        sum += numerator / derivative * std::exp(p * t);
    }
    return sum.real();
}

Sweep sweep(const std::function<double(double)>& gain)
{
    Sweep result;
    auto count = [&](double f) {
        ++result.runs;
        return gain(f);
    };
    result.low_gain = count(10e3);
    double half_power = result.low_gain / std::sqrt(2.0);

    // Coarse grid, six points a decade from 30 kHz
    std::vector<double> f, g;
    for (int i = 0;; ++i) {
        double fi = 30e3 * std::pow(10.0, i / 6.0);
        if (fi > 100e6)
            throw std::runtime_error("sweep: no -3 dB point below 100 MHz");
        f.push_back(fi);
        g.push_back(count(fi));
        if (g.back() < half_power)
            break;
    }
    if (f.size() < 2)
        throw std::runtime_error("sweep: already below -3 dB at 30 kHz");

    double low = std::log(f[f.size() - 2]), high = std::log(f.back());
    for (int i = 0; i < 12; ++i) {
        double mid = 0.5 * (low + high);
        (count(std::exp(mid)) < half_power ? high : low) = mid;
    }
    result.bandwidth_hz = std::exp(0.5 * (low + high));

    // Golden section around the largest grid point
    std::size_t top = std::max_element(g.begin(), g.end() - 1) - g.begin();
    double a = std::log(f[top > 0 ? top - 1 : 0] * (top > 0 ? 1.0 : 0.5)), b = std::log(f[top + 1]);
    const double ratio = 0.5 * (std::sqrt(5.0) - 1);
    double x1 = b - ratio * (b - a), x2 = a + ratio * (b - a);
    double g1 = count(std::exp(x1)), g2 = count(std::exp(x2));
    for (int i = 0; i < 14; ++i) {
        if (g1 > g2) {
            b = x2;
            x2 = x1;
            g2 = g1;
            x1 = b - ratio * (b - a);
            g1 = count(std::exp(x1));
        } else {
            a = x1;
            x1 = x2;
            g1 = g2;
            x2 = a + ratio * (b - a);
            g2 = count(std::exp(x2));
        }
    }
    double peak = std::max({g1, g2, g[top]});
    result.peaking_db = 20 * std::log10(peak / result.low_gain);
    return result;
}

LoopValues loop_values(const Params& params, const Setup& setup)
{
    Blocks blocks = scaled_blocks(params, setup);
    double n = setup.ratio();
    double v = blocks.vctrl_for(n * ref_hz, setup.control.band);
    LoopValues values;
    values.icp_a = blocks.icp_up(v, setup.control.icp);
    values.r_ohm = blocks.r_ohm;
    values.c1_f = blocks.c1_f;
    values.c2_f = blocks.c2_f;
    values.kv_hz_per_v = blocks.kv(v, setup.control.band);
    values.n = n;
    return values;
}

complex measured_transfer(const Params& params, const Setup& setup, double f_mod, double amplitude_s)
{
    FixedLogic logic(setup.control, setup.integer, setup.fraction, setup.dither);
    Loop loop(params, logic, setup.temp_c);
    Blocks blocks = scaled_blocks(params, setup);
    double n = setup.ratio();
    loop.pump_sign = setup.pump_sign;
    loop.ring_scale = setup.ring_scale;
    loop.set_vctrl(blocks.vctrl_for(n * ref_hz, setup.control.band));
    loop.start_ring_now();

    double omega = 2 * pi * f_mod;
    loop.ref_offset = [=](long k) { return amplitude_s * std::sin(omega * double(k) * ref_period_s); };
    loop.sample_period_s = ref_period_s;

    // Whole modulation periods, at least 10 us to settle and 20 us to measure
    double settle_periods = std::ceil(10e-6 * f_mod);
    double measure_periods = std::max(4.0, std::ceil(20e-6 * f_mod));
    double start = settle_periods / f_mod, stop = (settle_periods + measure_periods) / f_mod;
    loop.run_until(stop + ref_period_s);

    std::vector<double> t, y;
    for (std::size_t j = 0; j < loop.samples.size(); ++j) {
        double tj = double(j) * ref_period_s;
        if (tj < start || tj >= stop)
            continue;
        t.push_back(tj);
        y.push_back(tj - loop.samples[j] / (n * ref_hz));
    }
    if (t.size() < 16)
        throw std::runtime_error("sinusoidal run: too few samples");
    double in_phase, quadrature;
    fit_sine(t, y, omega, in_phase, quadrature);
    return complex(in_phase, quadrature) / amplitude_s;
}

StepRecord step_run(const Params& params, const Setup& setup, double vctrl, double f_ring_hz, double delay_s,
                    const std::vector<int>& moduli, int cycles)
{
    if (cycles < 1)
        throw std::runtime_error("step: the cycle count must be positive");
    // The tank is left out whatever the set holds, because its edges split the spans over which
    // the ring and pump are taken as linear. Without them the loop bench at tt gave
    // model_error_pct 4.974 against 5.094 and a model correction of 2.332 mV against 2.328
    // (signoff sim on commits 514255d and ca70ddc).
    ListLogic logic(setup.control, moduli);
    Loop loop(params, logic, setup.temp_c, Parts::loop);
    loop.pump_sign = setup.pump_sign;
    double unscaled = loop.blocks().ring_hz(vctrl, setup.control.band);
    loop.ring_scale = setup.ring_scale * f_ring_hz / unscaled;
    loop.set_vctrl(vctrl);
    loop.record_edges = true;

    // A leading reference starts the run at its own first edge, with the divider edge due at time zero
    double origin = std::min(0.0, delay_s);
    loop.set_time(origin);
    loop.ref_start_s = delay_s;
    loop.start_ring_now(f_ring_hz * -origin);
    loop.run_until(delay_s + (double(cycles) - 0.5) * ref_period_s);

    if (int(loop.ref_edges.size()) < cycles)
        throw std::runtime_error("step: the run ended with too few reference edges");
    std::vector<double> refs(loop.ref_edges.begin(), loop.ref_edges.begin() + cycles);
    std::size_t mean = std::min<std::size_t>(12, refs.size());
    LockResult lock = lock_error(refs, loop.div_edges, refs.size(), mean);

    StepRecord record;
    record.ref_edges = refs;
    record.errors = lock.errors;
    record.means = lock.running_mean;
    record.zero_v.assign(loop.ref_zero_v.begin(), loop.ref_zero_v.begin() + cycles);
    return record;
}

void write_step_table(const StepRecord& record, const std::string& path)
{
    std::ofstream file(path);
    file << "# time_s error_ps mean_ps zero_v\n";
    char row[160];
    for (std::size_t k = 0; k < record.errors.size(); ++k) {
        std::snprintf(row, sizeof row, "%.12e %.6f %.6f %.9f\n", record.ref_edges[k], record.errors[k] * 1e12,
                      record.means[k] * 1e12, record.zero_v[k]);
        file << row;
    }
    if (!file)
        throw std::runtime_error("step: cannot write " + path);
}

double step_score(const StepRecord& a, const StepRecord& b, double step_s)
{
    std::size_t count = std::min(a.means.size(), b.means.size());
    if (count == 0)
        throw std::runtime_error("step score: no common edges");
    double worst = 0;
    for (std::size_t k = 0; k < count; ++k)
        worst = std::max(worst, std::fabs(a.means[k] - b.means[k]));
    return 100 * worst / std::fabs(step_s);
}

double zero_score(const StepRecord& a, const StepRecord& b)
{
    ErrorTable first, second;
    first.time = a.ref_edges;
    first.error = a.errors;
    first.zero = a.zero_v;
    second.time = b.ref_edges;
    second.error = b.errors;
    second.zero = b.zero_v;
    TrajectoryResult result = compare_trajectories(first, -1, second, -1);
    return 100 * result.worst_difference / std::fabs(result.own_change);
}

std::vector<double> output_phase(const Params& params, const Setup& setup, double settle_s, std::size_t count,
                                 double& sample_period_s)
{
    FixedLogic logic(setup.control, setup.integer, setup.fraction, setup.dither);
    Loop loop(params, logic, setup.temp_c);
    Blocks blocks = scaled_blocks(params, setup);
    double n = setup.ratio();
    loop.pump_sign = setup.pump_sign;
    loop.ring_scale = setup.ring_scale;
    loop.set_vctrl(blocks.vctrl_for(n * ref_hz, setup.control.band));
    loop.start_ring_now();
    sample_period_s = ref_period_s / 4;
    loop.sample_period_s = sample_period_s;
    loop.sample_start_s = settle_s;
    loop.run_until(settle_s + double(count) * sample_period_s);
    if (loop.samples.size() < count)
        throw std::runtime_error("output phase: too few samples");

    std::vector<double> phase(count);
    for (std::size_t j = 0; j < count; ++j) {
        double t = settle_s + double(j) * sample_period_s;
        phase[j] = 2 * pi * 3 * (loop.samples[j] - n * ref_hz * t);
    }
    return phase;
}

double integrated_jitter(const std::vector<double>& phase, double sample_period_s, double f_out_hz, double f_low,
                         double f_high)
{
    auto x = detrended(phase);
    std::size_t n = x.size();
    auto w = hann(n);
    std::vector<complex> data(n);
    double window_power = 0;
    for (std::size_t i = 0; i < n; ++i) {
        data[i] = x[i] * w[i];
        window_power += w[i] * w[i];
    }
    fft(data);
    double fs = 1 / sample_period_s, resolution = fs / double(n);
    double variance = 0;
    for (std::size_t k = 1; k < n / 2; ++k) {
        double f = double(k) * resolution;
        if (f < f_low || f > f_high)
            continue;
        variance += 2 * std::norm(data[k]) / (fs * window_power) * resolution;
    }
    return std::sqrt(variance) / (2 * pi * f_out_hz);
}

namespace {

// Sideband against carrier over n samples from first, each band summed over +-half_width
double sideband_in(const double* first, std::size_t n, double sample_period_s, double f_offset, double half_width_hz)
{
    if (n == 0 || (n & (n - 1)))
        throw std::runtime_error("sideband: the record length must be a power of two");
    if (!(sample_period_s > 0) || !(half_width_hz > 0) || !(f_offset > 2 * half_width_hz)
        || !(f_offset + half_width_hz < 0.5 / sample_period_s))
        throw std::runtime_error("sideband: the offset and band must lie between the carrier's band and half the "
                                 "sample rate");
    std::vector<double> x(first, first + n);
    for (double v : x)
        if (!std::isfinite(v))
            throw std::runtime_error("sideband: the phase record holds a value that is not a finite number");
    x = detrended(x);
    auto w = hann(n);
    std::vector<complex> data(n);
    for (std::size_t i = 0; i < n; ++i)
        data[i] = w[i] * std::polar(1.0, x[i]);
    fft(data);

    double resolution = 1 / (double(n) * sample_period_s);
    auto power = [&](double centre) {
        long low = std::lround((centre - half_width_hz) / resolution);
        long high = std::lround((centre + half_width_hz) / resolution);
        double sum = 0;
        for (long k = low; k <= high; ++k)
            sum += std::norm(data[std::size_t((k % long(n) + long(n)) % long(n))]);
        return sum;
    };
    double carrier = power(0);
    double worst = std::max(power(f_offset), power(-f_offset));
    return 10 * std::log10(worst / carrier);
}

}

double sideband_dbc(const std::vector<double>& phase, double sample_period_s, double f_offset, double half_width_hz)
{
    return sideband_in(phase.data(), phase.size(), sample_period_s, f_offset, half_width_hz);
}

WindowSideband worst_window_sideband(const std::vector<double>& phase, double sample_period_s, double f_offset,
                                     double half_width_hz, std::size_t window, std::size_t step)
{
    if (window == 0 || step == 0 || step > window)
        throw std::runtime_error("window sideband: the step must be 1 to the window's length");
    if (phase.size() < window)
        throw std::runtime_error("window sideband: the record is shorter than one window");

    // The last window ends at the record's end, so no sample is left out
    std::vector<std::size_t> starts;
    for (std::size_t start = 0; start + window <= phase.size(); start += step)
        starts.push_back(start);
    if (starts.back() + window < phase.size())
        starts.push_back(phase.size() - window);

    WindowSideband result;
    for (std::size_t start : starts) {
        double level = sideband_in(phase.data() + start, window, sample_period_s, f_offset, half_width_hz);
        if (result.windows == 0 || level > result.worst_dbc) {
            result.worst_dbc = level;
            result.worst_start_s = double(start) * sample_period_s;
        }
        ++result.windows;
    }
    return result;
}

// Frequency is the slope of a straight line fitted to the phase over each window. The window spans 48 reference
// periods, so the MASH's period-three pattern at 16/3 cancels in it.
std::vector<double> window_frequency(const std::vector<double>& ring_phase, double sample_period_s)
{
    std::size_t window = std::size_t(std::lround(spread_window_s / sample_period_s));
    if (window < 8 || ring_phase.size() < 4 * window)
        throw std::runtime_error("spread: the record is too short");

    // Running sums of the phase and of index times phase, relative to the first sample
    std::size_t n = ring_phase.size();
    std::vector<double> sum(n + 1, 0.0), moment(n + 1, 0.0);
    for (std::size_t i = 0; i < n; ++i) {
        double phase = ring_phase[i] - ring_phase.front();
        sum[i + 1] = sum[i] + phase;
        moment[i + 1] = moment[i] + double(i) * phase;
    }
    double w = double(window);
    double spread_of_index = w * (w * w - 1) / 12;
    std::vector<double> frequency;
    for (std::size_t j = 0; j + window <= n; ++j) {
        double phases = sum[j + window] - sum[j];
        double weighted = moment[j + window] - moment[j] - double(j) * phases;
        frequency.push_back((weighted - 0.5 * (w - 1) * phases) / spread_of_index / sample_period_s);
    }
    return frequency;
}

double frequency_swing_pct(const std::vector<double>& ring_phase, double sample_period_s, double f_nominal_hz)
{
    auto frequency = window_frequency(ring_phase, sample_period_s);
    auto [low, high] = std::minmax_element(frequency.begin(), frequency.end());
    return 100 * (*high - *low) / f_nominal_hz;
}

// The ramps between the turns are fitted with straight lines away from the turns, and each turn is where its two
// lines meet, so neither the window nor the MASH's noise at the extremes enters the depth
double spread_depth_pct(const std::vector<double>& ring_phase, double sample_period_s, double f_nominal_hz)
{
    auto frequency = window_frequency(ring_phase, sample_period_s);
    std::size_t n = frequency.size();

    // Turns of a 4 us average, with hysteresis of a third of its swing
    std::size_t smooth = std::size_t(std::lround(4e-6 / sample_period_s));
    if (n < 4 * smooth)
        throw std::runtime_error("spread: the record is too short");
    std::vector<double> average(n - smooth);
    double running = 0;
    for (std::size_t i = 0; i < smooth; ++i)
        running += frequency[i];
    for (std::size_t i = 0; i + smooth < n; ++i) {
        average[i] = running / double(smooth);
        running += frequency[i + smooth] - frequency[i];
    }
    auto [low, high] = std::minmax_element(average.begin(), average.end());
    double hysteresis = (*high - *low) / 3;
    std::vector<std::size_t> turns;
    std::vector<bool> tops;
    std::size_t extreme = 0, lowest = 0, highest = 0;
    int direction = 0;
    for (std::size_t i = 1; i < average.size(); ++i) {
        if (direction == 0) {
            lowest = average[i] < average[lowest] ? i : lowest;
            highest = average[i] > average[highest] ? i : highest;
            if (average[i] < average[highest] - hysteresis || average[i] > average[lowest] + hysteresis) {
                direction = average[i] < average[highest] - hysteresis ? -1 : 1;
                extreme = i;
            }
            continue;
        }
        if ((direction > 0) == (average[i] > average[extreme]))
            extreme = i;
        if (direction > 0 && average[i] < average[extreme] - hysteresis) {
            turns.push_back(extreme + smooth / 2);
            tops.push_back(true);
            direction = -1;
            extreme = i;
        } else if (direction < 0 && average[i] > average[extreme] + hysteresis) {
            turns.push_back(extreme + smooth / 2);
            tops.push_back(false);
            direction = 1;
            extreme = i;
        }
    }

    // A line through each ramp, leaving out 1.5 us beside each turn
    std::size_t margin = std::size_t(std::lround(1.5e-6 / sample_period_s));
    struct Line {
        double slope, offset;
    };
    std::vector<Line> lines;
    for (std::size_t k = 0; k + 1 < turns.size(); ++k) {
        std::size_t first = turns[k] + margin, last = turns[k + 1] - margin;
        if (last <= first + 8)
            throw std::runtime_error("spread: a ramp is too short to fit");
        double count = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
        for (std::size_t i = first; i < last && i < n; ++i) {
            double x = double(i);
            count += 1;
            sx += x;
            sy += frequency[i];
            sxx += x * x;
            sxy += x * frequency[i];
        }
        double slope = (count * sxy - sx * sy) / (count * sxx - sx * sx);
        lines.push_back({slope, (sy - slope * sx) / count});
    }

    double top_sum = 0, bottom_sum = 0;
    int top_count = 0, bottom_count = 0;
    for (std::size_t k = 1; k < lines.size(); ++k) {
        const Line& a = lines[k - 1];
        const Line& b = lines[k];
        double x = (b.offset - a.offset) / (a.slope - b.slope);
        double value = a.slope * x + a.offset;
        (tops[k] ? top_sum : bottom_sum) += value;
        ++(tops[k] ? top_count : bottom_count);
    }
    if (top_count == 0 || bottom_count == 0)
        throw std::runtime_error("spread: the record holds no full spread period");
    double top = top_sum / top_count, bottom = bottom_sum / bottom_count;
    double sign = (top + bottom) / 2 < f_nominal_hz ? 1 : -1;
    return sign * 100 * (top - bottom) / f_nominal_hz;
}

double peak_band_power(const std::vector<double>& phase, double sample_period_s, double band_hz, double span_low,
                       double span_high)
{
    std::size_t n = 1;
    while (n < phase.size())
        n <<= 1;
    if (n != phase.size())
        throw std::runtime_error("band power: the record length must be a power of two");
    // No window: a spread visits each frequency at its own time, and a taper would weight the middle of the record
    std::vector<complex> data(n);
    for (std::size_t i = 0; i < n; ++i)
        data[i] = std::polar(1.0, phase[i] - phase.front());
    fft(data);

    double resolution = 1 / (double(n) * sample_period_s);
    double total = 0;
    for (const auto& value : data)
        total += std::norm(value);
    auto bin_power = [&](long k) { return std::norm(data[std::size_t((k % long(n) + long(n)) % long(n))]); };

    long width = std::max(1L, std::lround(band_hz / resolution));
    long first = std::lround(span_low / resolution), last = std::lround(span_high / resolution);
    double sum = 0, best = 0;
    for (long k = first; k < first + width; ++k)
        sum += bin_power(k);
    best = sum;
    for (long k = first + 1; k + width - 1 <= last; ++k) {
        sum += bin_power(k + width - 1) - bin_power(k - 1);
        best = std::max(best, sum);
    }
    return best / total;
}

}
