#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace amelok {

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    std::size_t n = x_.size();
    if (n < 2 || y_.size() != n)
        throw std::runtime_error("a curve needs at least two points and as many values");
    for (std::size_t i = 1; i < n; ++i)
        if (!(x_[i] > x_[i - 1]))
            throw std::runtime_error("a curve's grid must ascend");

    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    d_.assign(n, 0);
    d_[0] = secant[0];
    d_[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0)
            continue;
        // Weighted harmonic mean keeps each segment monotone
        double h0 = x_[i] - x_[i - 1], h1 = x_[i + 1] - x_[i];
        double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        d_[i] = (w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]);
    }
}

std::size_t Curve::segment(double x) const
{
    auto upper = std::upper_bound(x_.begin(), x_.end(), x);
    std::size_t i = upper == x_.begin() ? 0 : std::size_t(upper - x_.begin()) - 1;
    return std::min(i, x_.size() - 2);
}

double Curve::at(double x) const
{
    if (x <= x_.front())
        return y_.front() + d_.front() * (x - x_.front());
    if (x >= x_.back())
        return y_.back() + d_.back() * (x - x_.back());
    std::size_t i = segment(x);
    double h = x_[i + 1] - x_[i];
    double s = (x - x_[i]) / h;
    double s2 = s * s, s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * y_[i] + (s3 - 2 * s2 + s) * h * d_[i] + (-2 * s3 + 3 * s2) * y_[i + 1]
        + (s3 - s2) * h * d_[i + 1];
}

double Curve::slope(double x) const
{
    if (x <= x_.front())
        return d_.front();
    if (x >= x_.back())
        return d_.back();
    std::size_t i = segment(x);
    double h = x_[i + 1] - x_[i];
    double s = (x - x_[i]) / h;
    double s2 = s * s;
    return ((6 * s2 - 6 * s) * y_[i] + (-6 * s2 + 6 * s) * y_[i + 1]) / h + (3 * s2 - 4 * s + 1) * d_[i]
        + (3 * s2 - 2 * s) * d_[i + 1];
}

std::vector<double> at_temperature(const Params& params, const std::string& key, double temp_c, std::size_t size)
{
    // one temperature: that temperature only
    const auto& temps = params.list("temps_c");
    std::size_t count = temps.size();
    if (count == 1)
        return params.list(params.at_temp(key, temp_c), size);
    bool ascending = count == 2 || count == 3;
    for (std::size_t i = 1; ascending && i < count; ++i)
        ascending = temps[i - 1] < temps[i];
    if (!ascending)
        throw std::runtime_error(params.origin()
                                 + ": temps_c must be one temperature or two or three distinct ascending ones");

    // Lagrange weights: a line through two temperatures, a parabola through three
    double weight[3];
    for (std::size_t i = 0; i < count; ++i) {
        weight[i] = 1;
        for (std::size_t j = 0; j < count; ++j)
            if (j != i)
                weight[i] *= (temp_c - temps[j]) / (temps[i] - temps[j]);
    }

    std::vector<double> result(size, 0.0);
    for (std::size_t i = 0; i < count; ++i) {
        const auto& values = params.list(params.at_temp(key, temps[i]), size);
        for (std::size_t k = 0; k < size; ++k)
            result[k] += weight[i] * values[k];
    }
    return result;
}

namespace {

template <std::size_t N>
std::array<double, N> fixed(const std::vector<double>& values)
{
    std::array<double, N> result{};
    std::copy(values.begin(), values.end(), result.begin());
    return result;
}

double one(const Params& params, const std::string& key, double temp_c)
{
    return at_temperature(params, key, temp_c, 1).front();
}

}

Blocks::Blocks(const Params& params, double temp, Parts read) : parts(read), temp_c(temp)
{
    if (parts == Parts::all && params.parts() == Parts::loop)
        throw std::runtime_error(params.origin() + ": a loop-only parameter set (parts = loop) has no tank, peak "
                                 "detector or window comparator tables");
    vdd_v = params.scalar("vdd_v");
    double band = params.scalar("band_ref");
    if (band < 0 || band > 31 || band != std::floor(band))
        throw std::runtime_error(params.origin() + ": band_ref must be an integer 0 to 31");
    band_ref = int(band);

    const auto& grid = params.list("vgrid_v");
    std::size_t n = grid.size();
    if (n < 3 || grid.front() > 0.35 || grid.back() < 0.80)
        throw std::runtime_error(params.origin() + ": vgrid_v must span 0.35 to 0.80 V with at least three points");

    ring = Curve(grid, at_temperature(params, "ring_f_hz", temp, n));
    band_hz = fixed<32>(at_temperature(params, "ring_band_f_hz", temp, 32));
    copy_i = Curve(grid, at_temperature(params, "copy_i_a", temp, n));
    icp_ratio = fixed<8>(at_temperature(params, "icp_ratio", temp, 8));
    mismatch = Curve(grid, at_temperature(params, "pump_mismatch", temp, n));
    overlap_s = one(params, "pfd_overlap_s", temp);
    r_ohm = one(params, "lpf_r_ohm", temp);
    c1_f = one(params, "lpf_c1_f", temp);
    c2_f = one(params, "lpf_c2_f", temp);
    if (!(r_ohm > 0 && c1_f > 0 && c2_f > 0))
        throw std::runtime_error(params.origin() + ": the loop filter needs positive R, C1 and C2");
    for (double f : band_hz)
        if (!(f > 0))
            throw std::runtime_error(params.origin() + ": ring_band_f_hz must be positive");
    if (parts == Parts::loop)
        return;

    vpre_v = one(params, "vpre_v", temp);
    vcmon_hi_v = one(params, "vcmon_hi_v", temp);
    vcmon_lo_v = one(params, "vcmon_lo_v", temp);
    tank_free_hz = fixed<16>(at_temperature(params, "tank_free_hz", temp, 16));
    tank_lock_frac = one(params, "tank_lock_frac", temp);
    tank_swing_mv = fixed<16>(at_temperature(params, "tank_swing_mv", temp, 16));
    beat_factor = one(params, "peakdet_beat_factor", temp);
    thr_mv = fixed<16>(at_temperature(params, "peakdet_thr_mv", temp, 16));
    bias_start_s = params.scalar("bias_start_s");
}

double Blocks::ring_hz(double v, int band) const
{
    double f = ring_scale * ring.at(v) * band_hz.at(band) / band_hz[band_ref];
    // Far outside the grid the straight extension could cross zero
    double floor = 0.01 * ring_scale * band_hz.at(band);
    return std::max(f, floor);
}

double Blocks::kv(double v, int band) const
{
    return ring_scale * ring.slope(v) * band_hz.at(band) / band_hz[band_ref];
}

double Blocks::vctrl_for(double f_hz, int band) const
{
    double low = -0.5, high = vdd_v + 0.5;
    if (ring_hz(low, band) > f_hz || ring_hz(high, band) < f_hz)
        throw std::runtime_error("the ring cannot reach the frequency in this band");
    for (int i = 0; i < 100; ++i) {
        double mid = 0.5 * (low + high);
        (ring_hz(mid, band) < f_hz ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

}
