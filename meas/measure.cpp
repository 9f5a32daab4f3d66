#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "signal.hpp"
#include "wrdata.hpp"

namespace amelok {

LockResult lock_error(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                      size_t last, size_t mean_length)
{
    if (mean_length < 1 || last < mean_length)
        throw std::runtime_error("the mean length must be at least 1 and at most the window");
    if (ref_edges.size() < last)
        throw std::runtime_error("too few reference edges: " + std::to_string(ref_edges.size())
                                 + ", need " + std::to_string(last));
    if (div_edges.size() < 2)
        throw std::runtime_error("too few divider edges: " + std::to_string(div_edges.size()));

    LockResult result;
    result.ref_edges = ref_edges;

    // nearest divider edge
    for (double t_ref : ref_edges) {
        auto after = std::lower_bound(div_edges.begin(), div_edges.end(), t_ref);
        double best;
        if (after == div_edges.end())
            best = div_edges.back();
        else if (after == div_edges.begin())
            best = *after;
        else
            best = (*after - t_ref < t_ref - *(after - 1)) ? *after : *(after - 1);
        result.errors.push_back(best - t_ref);
    }

    // running means
    double sum = 0;
    for (size_t k = 0; k < result.errors.size(); ++k) {
        sum += result.errors[k];
        if (k >= mean_length)
            sum -= result.errors[k - mean_length];
        result.running_mean.push_back(sum / double(std::min(k + 1, mean_length)));
    }

    // worst full mean inside the last cycles
    size_t count = result.errors.size();
    bool first = true;
    for (size_t k = count - last + mean_length - 1; k < count; ++k) {
        double mean = result.running_mean[k];
        if (first || std::fabs(mean) > std::fabs(result.worst_mean))
            result.worst_mean = mean;
        first = false;
    }

    sum = 0;
    for (size_t k = count - last; k < count; ++k)
        sum += result.errors[k];
    result.last_mean = sum / double(last);
    return result;
}

ErrorTable read_error_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    ErrorTable table;
    std::string line;
    size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        auto garbled = [&] {
            return std::runtime_error(path + ":" + std::to_string(number) + ": expected 'time_s error_ps mean_ps [zero_v]'");
        };
        double time, error, mean, zero;
        std::string rest;
        if (!(fields >> time >> error >> mean) || !std::isfinite(time) || !std::isfinite(error))
            throw garbled();
        bool has_zero = bool(fields >> zero);
        if (!has_zero && !fields.eof())
            throw garbled();
        if (has_zero && ((fields >> rest) || !std::isfinite(zero)))
            throw garbled();
        if (!table.time.empty() && has_zero != (table.zero.size() == table.time.size()))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": the zero-node column comes and goes");
        if (!table.time.empty() && time <= table.time.back())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": time does not increase");
        table.time.push_back(time);
        table.error.push_back(error);
        if (has_zero)
            table.zero.push_back(zero);
    }
    if (table.time.empty())
        throw std::runtime_error(path + ": no rows");
    return table;
}

// Index of a table's first row after FROM
static size_t first_after(const ErrorTable& table, double from)
{
    return size_t(std::upper_bound(table.time.begin(), table.time.end(), from) - table.time.begin());
}

CompareResult compare_means(const ErrorTable& a, double from_a, const ErrorTable& b, double from_b,
                            size_t mean_length)
{
    if (mean_length < 1)
        throw std::runtime_error("the mean length must be at least 1");
    size_t start_a = first_after(a, from_a), start_b = first_after(b, from_b);
    CompareResult result;
    result.cycles = std::min(a.time.size() - start_a, b.time.size() - start_b);
    if (result.cycles < mean_length)
        throw std::runtime_error("the runs share " + std::to_string(result.cycles) + " cycles, fewer than one mean of "
                                 + std::to_string(mean_length));

    double sum_a = 0, sum_b = 0;
    for (size_t k = 0; k < result.cycles; ++k) {
        sum_a += a.error[start_a + k];
        sum_b += b.error[start_b + k];
        if (k >= mean_length) {
            sum_a -= a.error[start_a + k - mean_length];
            sum_b -= b.error[start_b + k - mean_length];
        }
        double count = double(std::min(k + 1, mean_length));
        double difference = std::fabs(sum_a - sum_b) / count;
        if (k == 0 || difference > result.worst_difference) {
            result.worst_difference = difference;
            result.worst_cycle = k;
        }
    }
    return result;
}

TrajectoryResult compare_trajectories(const ErrorTable& a, double from_a, const ErrorTable& b, double from_b)
{
    if (a.zero.size() != a.time.size() || b.zero.size() != b.time.size())
        throw std::runtime_error("a table has no zero-node column");
    size_t start_a = first_after(a, from_a), start_b = first_after(b, from_b);
    TrajectoryResult result;
    result.cycles = std::min(a.time.size() - start_a, b.time.size() - start_b);
    if (result.cycles < 2)
        throw std::runtime_error("the runs share " + std::to_string(result.cycles) + " rows, too few for a trajectory");
    for (size_t k = 0; k < result.cycles; ++k) {
        double difference = std::fabs((a.zero[start_a + k] - a.zero[start_a]) - (b.zero[start_b + k] - b.zero[start_b]));
        if (k == 0 || difference > result.worst_difference) {
            result.worst_difference = difference;
            result.worst_cycle = k;
        }
    }
    size_t last = result.cycles - 1;
    result.own_change = a.zero[start_a + last] - a.zero[start_a];
    result.other_change = b.zero[start_b + last] - b.zero[start_b];
    if (result.own_change == 0)
        throw std::runtime_error("the first run's zero node does not move, so no share of its change exists");
    return result;
}

// Cycle windows and sign checks shared by the current and the capacitor forms
template <typename Charge>
static ChargeResult charges_by_cycle(const std::vector<double>& time, const std::vector<double>& ref_edges,
                                     const std::vector<double>& div_edges, double min_error, Charge charge)
{
    if (ref_edges.size() < 2)
        throw std::runtime_error("too few reference edges: " + std::to_string(ref_edges.size()));
    LockResult lock = lock_error(ref_edges, div_edges, ref_edges.size(), 1);
    ChargeResult result;
    for (size_t k = 0; k < ref_edges.size(); ++k) {
        double from = k == 0 ? time.front() : 0.5 * (ref_edges[k - 1] + ref_edges[k]);
        double to = k + 1 < ref_edges.size() ? 0.5 * (ref_edges[k] + ref_edges[k + 1])
                                             : ref_edges[k] + 0.5 * (ref_edges[k] - ref_edges[k - 1]);
        if (to > time.back())
            break;
        CycleCharge cycle;
        cycle.time = ref_edges[k];
        cycle.error = lock.errors[k];
        cycle.charge = charge(from, to);
        if (std::fabs(cycle.error) > min_error) {
            ++result.checked;
            if (cycle.charge * cycle.error <= 0)
                ++result.misses;
        }
        result.cycles.push_back(cycle);
    }
    if (result.cycles.empty())
        throw std::runtime_error("the record holds no whole reference cycle");
    return result;
}

ChargeResult cycle_charges(const std::vector<double>& time, const std::vector<double>& current,
                           const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                           double min_error)
{
    return charges_by_cycle(time, ref_edges, div_edges, min_error, [&](double from, double to) {
        return window_average(time, current, from, to) * (to - from);
    });
}

ChargeResult capacitor_charges(const std::vector<double>& time, const std::vector<Capacitor>& nodes,
                               const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                               double min_error)
{
    if (nodes.empty())
        throw std::runtime_error("no capacitor nodes");
    return charges_by_cycle(time, ref_edges, div_edges, min_error, [&](double from, double to) {
        check_window(time, from, to);
        double charge = 0;
        for (const auto& node : nodes)
            charge += node.farads * (value_at(time, node.voltage, to) - value_at(time, node.voltage, from));
        return charge;
    });
}

double start_mean(const ErrorTable& table, double from, size_t cycles)
{
    if (cycles < 1)
        throw std::runtime_error("the start mean needs at least one cycle");
    size_t start = first_after(table, from);
    if (table.time.size() - start < cycles)
        throw std::runtime_error(std::to_string(table.time.size() - start) + " rows after the start, fewer than "
                                 + std::to_string(cycles));
    double sum = 0;
    for (size_t k = start; k < start + cycles; ++k)
        sum += table.error[k];
    return sum / double(cycles);
}

std::vector<double> read_figures(const std::string& path, const std::vector<std::string>& keys)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<double> values(keys.size());
    std::vector<size_t> found(keys.size(), 0);
    std::string line;
    size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto fields = split_fields(line);
        if (fields.size() < 2 || fields[1] != "=")
            continue;
        for (size_t j = 0; j < keys.size(); ++j) {
            if (fields[0] != keys[j])
                continue;
            std::string where = path + ":" + std::to_string(number) + ": ";
            if (found[j]++)
                throw std::runtime_error(where + keys[j] + " appears twice");
            if (fields.size() != 3 || !parse_number(fields[2], values[j]))
                throw std::runtime_error(where + keys[j] + " is not a finite number: '" + line + "'");
        }
    }
    for (size_t j = 0; j < keys.size(); ++j)
        if (!found[j])
            throw std::runtime_error(path + ": no " + keys[j]);
    return values;
}

bool parse_word(const std::string& text, int& value)
{
    if (text.empty() || text.size() > 9 || text.find_first_not_of("0123456789") != std::string::npos)
        return false;
    value = std::stoi(text);
    return true;
}

std::vector<int> read_words(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<int> words;
    std::string line;
    size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto fields = split_fields(line);
        int word;
        if (fields.size() != 1 || !parse_word(fields[0], word))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected one integer, got '" + line + "'");
        words.push_back(word);
    }
    if (words.empty())
        throw std::runtime_error(path + ": no words");
    return words;
}

int rotation_offset(const std::vector<int>& words, const std::vector<int>& cycle)
{
    if (cycle.empty())
        throw std::runtime_error("the cycle is empty");
    for (size_t k = 0; k < cycle.size(); ++k) {
        bool match = true;
        for (size_t i = 0; i < words.size() && match; ++i)
            match = words[i] == cycle[(k + i) % cycle.size()];
        if (match)
            return int(k);
    }
    return -1;
}

std::vector<int> divider_counts(const std::vector<double>& clock_edges, const std::vector<double>& div_edges)
{
    if (div_edges.size() < 2)
        throw std::runtime_error("too few divider edges: " + std::to_string(div_edges.size()));
    if (clock_edges.empty() || clock_edges.front() > div_edges.front() || clock_edges.back() < div_edges.back())
        throw std::runtime_error("the clock edges do not span the divider edges");
    std::vector<int> counts;
    for (size_t k = 0; k + 1 < div_edges.size(); ++k) {
        auto first = std::lower_bound(clock_edges.begin(), clock_edges.end(), div_edges[k]);
        auto last = std::lower_bound(clock_edges.begin(), clock_edges.end(), div_edges[k + 1]);
        counts.push_back(int(last - first));
    }
    return counts;
}

double edge_frequency(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> inside;
    for (double t : edges)
        if (t >= from && t <= to)
            inside.push_back(t);
    if (inside.size() < 2)
        throw std::runtime_error("too few edges in the window: " + std::to_string(inside.size()));
    return double(inside.size() - 1) / (inside.back() - inside.front());
}

std::vector<Band> read_bands(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::vector<Band> bands;
    std::string line;
    size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty() || fields.front()[0] == '#')
            continue;

        std::string where = path + ":" + std::to_string(line_number) + ": ";
        if (fields.size() != 3)
            throw std::runtime_error(where + "expected 'band f_low_hz f_high_hz'");
        double code, low, high;
        if (!parse_number(fields[0], code) || code != std::floor(code) || code < 0
            || !parse_number(fields[1], low) || !parse_number(fields[2], high) || low <= 0
            || high <= 0)
            throw std::runtime_error(where + "bad row '" + line + "'");
        for (const auto& band : bands)
            if (band.code == int(code))
                throw std::runtime_error(where + "band " + fields[0] + " appears twice");
        bands.push_back({int(code), std::min(low, high), std::max(low, high)});
    }
    if (bands.empty())
        throw std::runtime_error(path + ": no bands");
    return bands;
}

static bool overlaps(const Band& a, const Band& b)
{
    return a.low <= b.high && b.low <= a.high;
}

RangeResult band_range(std::vector<Band> bands, double target)
{
    std::stable_sort(bands.begin(), bands.end(),
                     [](const Band& a, const Band& b) { return a.centre() > b.centre(); });
    for (size_t i = 1; i < bands.size(); ++i)
        if (bands[i].centre() == bands[i - 1].centre())
            throw std::runtime_error("bands " + std::to_string(bands[i - 1].code) + " and "
                                     + std::to_string(bands[i].code) + " have the same centre");

    RangeResult result;
    result.bands = bands;

    // Runs of overlapping neighbours. If two runs hold the target (a band
    // far wider than its neighbours), the one with the wider span is kept.
    size_t start = 0;
    for (size_t i = 0; i < bands.size(); ++i) {
        if (i + 1 < bands.size() && overlaps(bands[i], bands[i + 1]))
            continue;
        double low = bands[start].low, high = bands[start].high;
        bool holds = false;
        for (size_t j = start; j <= i; ++j) {
            low = std::min(low, bands[j].low);
            high = std::max(high, bands[j].high);
            holds = holds || (bands[j].low <= target && target <= bands[j].high);
        }
        if (holds && (!result.found || high - low > result.fmax - result.fmin)) {
            result.found = true;
            result.run_first = start;
            result.run_last = i;
            result.fmin = low;
            result.fmax = high;
        }
        start = i + 1;
    }

    if (result.found) {
        bool first = true;
        for (size_t j = result.run_first; j < result.run_last; ++j) {
            const Band &a = bands[j], &b = bands[j + 1];
            double overlap = std::min(a.high, b.high) - std::max(a.low, b.low);
            double pct = 100 * overlap / (a.centre() - b.centre());
            if (first || pct < result.overlap_pct)
                result.overlap_pct = pct;
            first = false;
        }
    }
    return result;
}

}
