#include "signal.hpp"

#include <algorithm>
#include <sstream>
#include <stdexcept>

namespace amelok {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge)
{
    std::vector<double> result;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = value[i - 1], b = value[i];
        bool crossed = edge == Edge::rising ? (a < level && b >= level) : (a > level && b <= level);
        if (crossed)
            result.push_back(time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]));
    }
    return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();
    size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    double f = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + f * (value[i] - value[i - 1]);
}

void check_window(const std::vector<double>& time, double from, double to)
{
    if (!(from < to)) {
        std::ostringstream message;
        message << "window [" << from << ", " << to << "] is empty";
        throw std::runtime_error(message.str());
    }
    if (from < time.front() || to > time.back()) {
        std::ostringstream message;
        message << "window [" << from << ", " << to << "] is outside the data [" << time.front()
                << ", " << time.back() << "]";
        throw std::runtime_error(message.str());
    }
}

double window_average(const std::vector<double>& time, const std::vector<double>& value,
                      double from, double to)
{
    check_window(time, from, to);
    double area = 0;
    double t_prev = from, v_prev = value_at(time, value, from);
    size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (v_prev + value[i]) * (time[i] - t_prev);
        t_prev = time[i];
        v_prev = value[i];
    }
    area += 0.5 * (v_prev + value_at(time, value, to)) * (to - t_prev);
    return area / (to - from);
}

}
