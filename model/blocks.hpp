// Block tables of one corner at one temperature
#pragma once

#include <array>
#include <vector>

#include "params.hpp"

namespace amelok {

// Monotone cubic (Fritsch-Carlson) through the points, straight lines beyond the ends
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);
    double at(double x) const;
    double slope(double x) const;

private:
    std::size_t segment(double x) const;
    std::vector<double> x_, y_, d_;
};

// Element by element through the characterised temperatures: a line through two, a parabola through three
std::vector<double> at_temperature(const Params& params, const std::string& key, double temp_c, std::size_t size);

constexpr double band_search_v = 0.575;

// Parts::loop reads the ring, pump, filter and PFD alone and leaves the rest zero, from either
// kind of set. Parts::all needs a whole set.
struct Blocks {
    Blocks() = default;
    Blocks(const Params& params, double temp_c, Parts parts = Parts::all);

    Parts parts = Parts::all;
    double temp_c = 0;
    double vdd_v = 0;
    int band_ref = 0;
    Curve ring;
    std::array<double, 32> band_hz{};
    Curve copy_i;
    std::array<double, 8> icp_ratio{};
    Curve mismatch;
    double overlap_s = 0;
    double r_ohm = 0, c1_f = 0, c2_f = 0;
    double vpre_v = 0, vcmon_hi_v = 0, vcmon_lo_v = 0;
    std::array<double, 16> tank_free_hz{}, tank_swing_mv{}, thr_mv{};
    double tank_lock_frac = 0, beat_factor = 0;
    double bias_start_s = 0;

    // Ring scale for step mode and the half-step ramp cases
    double ring_scale = 1;

    double ring_hz(double v, int band) const;
    double kv(double v, int band) const;
    double icp_up(double v, int code) const { return copy_i.at(v) * icp_ratio.at(code); }
    // vctrl at which the ring runs at f_hz in band, by bisection over a wide window
    double vctrl_for(double f_hz, int band) const;
};

}
