// Operations on sampled waveforms, linear between samples
#pragma once

#include <vector>

namespace amelok {

enum class Edge { rising, falling };

// Threshold crossings by linear interpolation. A sample exactly at the level
// counts as crossed, so a flat top at the level gives one edge, not two.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Time average over [from, to] by the trapezoidal rule, both ends interpolated
double window_average(const std::vector<double>& time, const std::vector<double>& value,
                      double from, double to);

void check_window(const std::vector<double>& time, double from, double to);

}
