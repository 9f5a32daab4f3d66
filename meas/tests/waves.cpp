#include "waves.hpp"

#include <algorithm>

#include "check.hpp"
#include "signal.hpp"

namespace waves {

Points pulses(const std::vector<double>& rising, double width)
{
    const double ramp = 10e-12;
    Points points;
    for (double t : rising) {
        points.push_back({t - ramp, 0.0});
        points.push_back({t + ramp, 1.2});
        points.push_back({t + width - ramp, 1.2});
        points.push_back({t + width + ramp, 0.0});
    }
    return points;
}

std::string write(const std::string& file, const std::vector<std::string>& names,
                  const std::vector<Points>& signals)
{
    std::vector<double> grid = {0.0};
    for (const auto& signal : signals)
        for (const auto& point : signal)
            grid.push_back(point.first);
    double end = *std::max_element(grid.begin(), grid.end()) + 1e-9;
    grid.push_back(end);
    std::sort(grid.begin(), grid.end());
    // Merge points that would print as the same time
    grid.erase(std::unique(grid.begin(), grid.end(), [](double a, double b) { return b - a < 1e-15; }),
               grid.end());

    std::vector<std::vector<double>> columns = {grid};
    for (const auto& signal : signals) {
        std::vector<double> t = {0.0}, v = {signal.front().second};
        for (const auto& point : signal) {
            t.push_back(point.first);
            v.push_back(point.second);
        }
        t.push_back(end + 1);
        v.push_back(signal.back().second);
        std::vector<double> column;
        for (double g : grid)
            column.push_back(amelok::value_at(t, v, g));
        columns.push_back(column);
    }
    std::vector<std::string> header = {"time"};
    header.insert(header.end(), names.begin(), names.end());
    return check::write_wave(file, header, columns);
}

std::vector<double> times(double first, double period, size_t count)
{
    std::vector<double> result;
    for (size_t k = 0; k < count; ++k)
        result.push_back(first + period * double(k));
    return result;
}

}
