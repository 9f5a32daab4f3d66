#include "jitter.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <stdexcept>

namespace amelok {

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;
constexpr double band_low_hz = 10e3;
constexpr double band_high_hz = 40e6;
constexpr double output_multiple = 3.0;

// A density of the form white + flicker / f
struct Density {
    double white = 0;
    double flicker = 0;
    double at(double f) const { return white + flicker / f; }
};

double checked(const std::string& key, double value)
{
    if (!std::isfinite(value) || value < 0)
        throw std::runtime_error("jitter: " + key + " must be finite and not negative");
    return value;
}

double noise_scalar(const Params& params, const std::string& key)
{
    if (!params.has(key))
        throw std::runtime_error("jitter: missing " + key);
    return checked(key, params.scalar(key));
}

Density noise_density(const Params& params, const std::string& key)
{
    if (!params.has(key))
        throw std::runtime_error("jitter: missing " + key);
    const auto& values = params.list(key, 2);
    return {checked(key, values[0]), checked(key, values[1])};
}

void check_loop(const LoopPoint& loop)
{
    const double values[] = {loop.icp_a, loop.kv_hz_per_v, loop.n, loop.r_ohm, loop.c1_f, loop.c2_f, loop.f_ring_hz};
    for (double value : values)
        if (!std::isfinite(value) || value <= 0)
            throw std::runtime_error("jitter: the loop point needs positive, finite values");
}

struct Source {
    std::string name;
    std::function<double(double)> output_phase;   // rad^2/Hz at the output, single-sided
};

}

JitterReport estimate_jitter(const Params& params, const LoopPoint& loop, const std::string& spectra_path)
{
    check_loop(loop);
    const double ring_fm_white = noise_scalar(params, "noise_ring_fm_white");
    const double ring_fm_flicker = noise_scalar(params, "noise_ring_fm_flicker");
    const double rail_sens = noise_scalar(params, "noise_rail_sens_per_a");
    const Density vtoi = noise_density(params, "noise_vtoi_a2");
    const Density pump = noise_density(params, "noise_cp_a2");
    const Density resistor = noise_density(params, "noise_lpf_v2");
    const Density reference = noise_density(params, "noise_ref_s2");
    const Density divider = noise_density(params, "noise_div_s2");

    // loop gain: PFD and pump Icp / 2 pi, filter Z, ring 2 pi Kv / s, divider 1 / N
    const double f_out = output_multiple * loop.f_ring_hz;
    const double c_sum = loop.c1_f + loop.c2_f;
    auto filter = [&](Complex s) {
        return (1.0 + s * loop.r_ohm * loop.c1_f) / (s * c_sum * (1.0 + s * loop.r_ohm * loop.c1_f * loop.c2_f / c_sum));
    };
    auto open_loop = [&](Complex s) { return loop.icp_a * loop.kv_hz_per_v * filter(s) / (loop.n * s); };
    auto closed = [&](double f) {
        const Complex g = open_loop(Complex(0, 2 * pi * f));
        return g / (1.0 + g);
    };

    // current into vctrl to output phase
    auto vctrl_current = [&](double f) {
        const Complex s(0, 2 * pi * f);
        const Complex g = open_loop(s);
        return output_multiple * 2 * pi * loop.kv_hz_per_v * filter(s) / (s * (1.0 + g));
    };

    // edge timing at the PFD: low-pass, N H to the ring, 3 to the output
    auto edge_type = [&](const Density& timing) {
        return [&, timing](double f) { return std::pow(2 * pi * f_out, 2) * std::norm(closed(f)) * timing.at(f); };
    };

    // free-running ring phase (from fractional frequency noise): high-pass through 1 - H
    auto ring_type = [&](std::function<double(double)> fractional) {
        return [&, fractional](double f) {
            const double ring_phase = std::pow(loop.f_ring_hz / f, 2) * fractional(f);
            return output_multiple * output_multiple * std::norm(1.0 - closed(f)) * ring_phase;
        };
    };

    const std::vector<Source> sources = {
        {"ring", ring_type([=](double f) { return ring_fm_white + ring_fm_flicker / f; })},
        {"vtoi", ring_type([=](double f) { return rail_sens * rail_sens * vtoi.at(f); })},
        {"pump", [&, pump](double f) { return std::norm(vctrl_current(f)) * pump.at(f); }},
        {"filter", [&, resistor](double f) {
             // the resistor's series voltage drives vctrl through R and C1 in series
             const Complex branch = loop.r_ohm + 1.0 / Complex(0, 2 * pi * f * loop.c1_f);
             return std::norm(vctrl_current(f) / branch) * resistor.at(f);
         }},
        {"reference", edge_type(reference)},
        {"divider", edge_type(divider)},
    };

    // trapezoids on a log grid, 400 points a decade
    const int points_per_decade = 400;
    const int steps = static_cast<int>(std::ceil(std::log10(band_high_hz / band_low_hz) * points_per_decade));
    JitterReport report{0, {}};
    double total = 0;
    for (const auto& source : sources) {
        double integral = 0;
        double f_last = band_low_hz, s_last = source.output_phase(band_low_hz);
        for (int i = 1; i <= steps; ++i) {
            const double f = band_low_hz * std::pow(band_high_hz / band_low_hz, double(i) / steps);
            const double s = source.output_phase(f);
            integral += 0.5 * (s + s_last) * (f - f_last);
            f_last = f;
            s_last = s;
        }
        const double jitter_ps = std::sqrt(integral) / (2 * pi * f_out) * 1e12;
        report.by_source_ps.emplace_back(source.name, jitter_ps);
        total += jitter_ps * jitter_ps;
    }
    report.random_ps = std::sqrt(total);

    if (!spectra_path.empty()) {
        std::ofstream out(spectra_path);
        if (!out)
            throw std::runtime_error(spectra_path + ": cannot write");
        out << "f_hz";
        for (const auto& source : sources)
            out << ' ' << source.name;
        out << '\n';
        char field[32];
        for (int i = 0; i <= 5 * 20; ++i) {
            const double f = 1e3 * std::pow(10.0, i / 20.0);
            std::snprintf(field, sizeof field, "%.6e", f);
            out << field;
            for (const auto& source : sources) {
                const double density = source.output_phase(f) / 2;
                std::snprintf(field, sizeof field, " %.3f", density > 0 ? 10 * std::log10(density) : -400.0);
                out << field;
            }
            out << '\n';
        }
        if (!out)
            throw std::runtime_error(spectra_path + ": write failed");
    }
    return report;
}

}
