#include "ripple.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "cli.hpp"
#include "signal.hpp"
#include "wrdata.hpp"

namespace amelok {

namespace {

const double pi = 3.14159265358979323846;

const char* usage = R"(usage: amelok-meas ripple FILE --col C --period P --from T0 --periods N [--kv K]
  Ripple of C over N whole periods of P from T0 (N at least 2). The drift is the
  least-squares slope of the period means, and it is removed before the
  peak-to-peak and the DFT at 1 / P. Prints ripple_mean, ripple_drift_per_period,
  ripple_pp, ripple_fundamental (peak) and ripple_periods, in C's unit. With
  --kv (Hz per unit of C), also spur_dbc = 20 log10(K A P / 2), the sideband of
  narrowband FM by the fundamental A.
)";

}

std::complex<double> segment_transform(double t0, double v0, double t1, double v1, double w)
{
    using complex = std::complex<double>;
    double h = t1 - t0;
    complex x(0, w * h);
    // mean of exp(-x s) and of s exp(-x s) over s in [0, 1]
    complex first, second;
    if (std::abs(w * h) < 1e-2) {
        first = 1.0 - x / 2.0 + x * x / 6.0 - x * x * x / 24.0;
        second = 0.5 - x / 3.0 + x * x / 8.0 - x * x * x / 30.0;
    } else {
        complex decay = std::exp(-x);
        first = (1.0 - decay) / x;
        second = (1.0 - decay * (1.0 + x)) / (x * x);
    }
    return std::exp(complex(0, -w * t0)) * h * (v0 * (first - second) + v1 * second);
}

RippleResult ripple(const std::vector<double>& time, const std::vector<double>& value, double period,
                    double from, size_t periods)
{
    if (!(period > 0) || !std::isfinite(period))
        throw std::runtime_error("ripple: the period must be a positive number");
    if (periods < 2)
        throw std::runtime_error("ripple: at least 2 periods are needed to tell drift from ripple");
    double to = from + double(periods) * period;
    check_window(time, from, to);

    RippleResult result;
    result.periods = periods;

    // drift from the period means
    std::vector<double> means;
    for (size_t k = 0; k < periods; ++k)
        means.push_back(window_average(time, value, from + double(k) * period, from + double(k + 1) * period));
    double centre = 0.5 * double(periods - 1), spread = 0, slope = 0;
    for (size_t k = 0; k < periods; ++k) {
        slope += (double(k) - centre) * means[k];
        spread += (double(k) - centre) * (double(k) - centre);
        result.mean += means[k] / double(periods);
    }
    result.drift_per_period = slope / spread;

    // the window's samples with both ends interpolated, drift removed
    std::vector<double> t{from}, v{value_at(time, value, from)};
    size_t first = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (size_t i = first; i < time.size() && time[i] < to; ++i) {
        t.push_back(time[i]);
        v.push_back(value[i]);
    }
    t.push_back(to);
    v.push_back(value_at(time, value, to));
    if (t.size() < 4 * periods)
        throw std::runtime_error("ripple: fewer than 4 samples a period in the window");
    double middle = 0.5 * (from + to);
    for (size_t i = 0; i < t.size(); ++i)
        v[i] -= result.drift_per_period * (t[i] - middle) / period;

    auto [low, high] = std::minmax_element(v.begin(), v.end());
    result.peak_to_peak = *high - *low;

    double w = 2 * pi / period;
    std::complex<double> sum = 0;
    for (size_t i = 1; i < t.size(); ++i)
        if (t[i] > t[i - 1])
            sum += segment_transform(t[i - 1], v[i - 1], t[i], v[i], w);
    result.fundamental = 2 * std::abs(sum) / (to - from);
    return result;
}

double fm_spur_dbc(double kv, double amplitude, double period)
{
    return 20 * std::log10(kv * amplitude * period / 2);
}

int ripple_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        std::string file, column;
        double period = 0, from = 0, kv = 0, periods = 0;
        bool have_period = false, have_from = false, have_kv = false, have_periods = false;
        auto number = [](const std::string& name, const std::string& text) {
            double result;
            if (!parse_number(text, result))
                throw std::runtime_error("ripple: --" + name + " '" + text + "' is not a number");
            return result;
        };
        for (size_t i = 1; i < args.size(); ++i) {
            const std::string& arg = args[i];
            if (arg.compare(0, 2, "--") != 0) {
                if (!file.empty())
                    throw std::runtime_error("ripple: unexpected argument '" + arg + "'");
                file = arg;
                continue;
            }
            if (i + 1 >= args.size())
                throw std::runtime_error("ripple: " + arg + " needs a value");
            const std::string& text = args[++i];
            if (arg == "--col" && column.empty())
                column = text;
            else if (arg == "--period" && !have_period)
                period = number("period", text), have_period = true;
            else if (arg == "--from" && !have_from)
                from = number("from", text), have_from = true;
            else if (arg == "--periods" && !have_periods)
                periods = number("periods", text), have_periods = true;
            else if (arg == "--kv" && !have_kv)
                kv = number("kv", text), have_kv = true;
            else
                throw std::runtime_error("ripple: unknown or repeated option " + arg);
        }
        if (file.empty() || column.empty() || !have_period || !have_from || !have_periods)
            throw std::runtime_error(std::string("ripple: FILE, --col, --period, --from and --periods are required\n") + usage);
        if (periods < 2 || periods != std::floor(periods))
            throw std::runtime_error("ripple: --periods must be a whole number of at least 2");
        if (have_kv && !(kv > 0))
            throw std::runtime_error("ripple: --kv must be positive");

        Waveform wave = read_wrdata(file);
        RippleResult result = ripple(wave.scale(), wave.column(column), period, from, size_t(periods));
        print(out, "ripple_mean", result.mean);
        print(out, "ripple_drift_per_period", result.drift_per_period);
        print(out, "ripple_pp", result.peak_to_peak);
        print(out, "ripple_fundamental", result.fundamental);
        print(out, "ripple_periods", double(result.periods));
        if (have_kv)
            print(out, "spur_dbc", fm_spur_dbc(kv, result.fundamental, period));
        return 0;
    } catch (const std::exception& error) {
        err << "amelok-meas: " << error.what() << "\n";
        return 2;
    }
}

}
