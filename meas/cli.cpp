#include "cli.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <stdexcept>
#include <utility>

#include "measure.hpp"
#include "ripple.hpp"
#include "signal.hpp"
#include "spectrum.hpp"
#include "wrdata.hpp"

namespace amelok {

namespace {

const char* help_text = R"(usage: amelok-meas SUBCOMMAND FILE [OPTIONS]

FILE is ngspice wrdata output written with 'set wr_singlescale' and
'set wr_vecnames'. Columns are named as in its header, e.g. v(ref). Times are
in seconds. Results are printed as 'name = number' lines. Any missing,
empty or garbled input, unknown column, too few edges or NaN is an error
(message on stderr, exit status 2). 'range' exits with 1 when no band
holds the target, and 'rotation' when the words follow no rotation.

  edges FILE --col C --level L [--falling] [--from T0] [--to T1] [--list]
      Threshold crossings, linear between samples. Prints edges_count,
      edges_first_s, edges_last_s and, with --list, edge_K_s for each.

  lock FILE --ref C --div C --level L [--last 48] [--mean 12] [--out F] [--zero Z]
      Rising edges of both. Every reference edge is paired with the nearest
      divider edge, e_k = t_div - t_ref (positive when the divider lags).
      Prints lock_error_ps (largest |mean of --mean consecutive errors| inside
      the last --last reference cycles), lock_worst_ps (the same mean, signed),
      lock_mean_ps (mean of the last --last errors) and lock_cycles (reference
      edges seen). --out writes 'time_s error_ps mean_ps' a reference edge,
      the mean taken over fewer errors for the first edges, and with --zero
      a fourth column, Z at that edge (zero_v).

  freq FILE --col C [--col2 C2] --from T0 --to T1 [--level L]
      Frequency from the rising crossings of C (or of C - C2) inside
      [T0, T1]: (count - 1) / (last - first). The level defaults to 0 with
      --col2, otherwise to the middle of C's range inside the window.
      Prints freq_hz.

  power FILE --v V --i I [--i I ...] [--v V --i I ...] --from T0 --to T1
      Time average of -sum(v * i) by the trapezoidal rule. Every --v starts
      a supply and the --i columns after it are summed into its current.
      V can be a number instead of a column. Prints power_mw.

  mean FILE --col C --from T0 --to T1
      Time average of C by the trapezoidal rule. Prints mean.

  count FILE --clk C --div D --level L --word B3,B2,B1,B0 [--settle 2e-9] [--moduli F]
      Rising edges of both. For every divider period it counts the clock
      edges from one divider edge up to the next (divider edges outside the
      clock's first and last edge are left out). The word (bits given MSB
      first, each high above --level) is read --settle after each divider
      edge and must equal the count of the period after next (the divider
      takes a new word one output cycle late). Prints count_periods (periods
      compared), count_mismatches and count_mean (clock edges a divider
      period, over all periods). --moduli writes each period's count, one
      a line, in the order of the periods.

  compare FILE --with F2 --step-ps S [--from T0] [--from-with T1] [--mean 12] [--zero]
      FILE and F2 are tables as 'lock --out' writes them. Rows after T0 in
      FILE and after T1 in F2 are paired in order; the running mean of up
      to --mean errors is taken in each from its first paired row. Prints
      compare_cycles (pairs), compare_error_pct (largest difference of the
      two means as a share of |S|) and compare_worst_cycle (its pair,
      counted from 0). With --zero both tables need the zero_v column, and
      each run's zero node is taken from its first paired row: the largest
      difference of the two is a share of FILE's own change over the pairs.
      It prints compare_mean_pct and compare_zero_pct, compare_error_pct
      becomes the larger of the two, and compare_zero_change_mv and
      compare_zero_change_with_mv give each run's change over the pairs.

  charge FILE --ref C --div C --level L (--i I | --node COL=FARADS [--node ...])
         [--min-error-ps 100] [--out F]
      Net charge of the current I in each reference cycle, from half-way
      after the previous reference edge to half-way before the next (the
      first from the record's start, the last left out), beside the cycle's
      error as lock pairs it. With --node instead of --i the charge is the
      sum over the nodes of FARADS times the change of COL over the same
      window, e.g. --node 'v(vctrl)=1.27e-12'. A cycle with an error larger
      than --min-error-ps in size must carry charge of the error's sign (a
      divider that lags needs positive charge). Prints charge_cycles,
      charge_checked and charge_sign_misses. --out writes 'time_s error_ps
      charge_fc' a cycle. No checked cycle is an error.

  start-mean TABLE [--cycles 3] [--from T0]
      TABLE as 'lock --out' writes it. Mean of error_ps over the first
      --cycles rows later than T0 (default: from the first row). Prints
      start_mean_ps.

  zero-change TABLE --v0 V [--cycle 12] [--name N] [--fall]
      zero_v of the --cycle-th row of TABLE (counted from 1) less V, in mV,
      or with --fall V less zero_v. Prints N, by default zero_change_mv
      (zero_fall_mv with --fall).

  range FILE [--target 1.6e9]
      FILE has one row a band, 'band f_low_hz f_high_hz' ('#' starts a
      comment). Bands are ordered by centre frequency. Prints
      band_B_fine_pct for every band and band_B_step_pct (step to the next
      slower centre, relative to this centre) for every band but the
      slowest. Of the unbroken run of overlapping neighbours that holds the
      target it prints fmin_ghz, fmax_ghz and overlap_pct (smallest
      overlap of neighbours as a share of their centre step, 0 for a
      single band).

  sideband FILE --col C --carrier F --offset FM --from T0 [--to T1]
      Tones at F, F - FM and F + FM. The window starts at T0 and holds the
      largest whole number of FM periods up to T1 (default: the record's
      end), at least 16 of them. C is resampled linearly at about
      the record's own step and Hann-windowed, and each tone is the DFT's
      largest peak amplitude within half a bin of its frequency. Prints
      carrier_dbv (dB re 1 V peak), sideband_low_dbc, sideband_high_dbc,
      sideband_dbc (the larger of the two) and sideband_periods.

  worst FILE --key K [--key K ...] --name N
  sum FILE --key K [--key K ...] --name N
  difference FILE --key A --less B --name N
      FILE holds 'name = value' lines, and lines of any other form or name
      are passed over. Every key must appear exactly once with a finite
      number. Prints N, the largest of the values (4 decimals), their sum
      (an integer sum as an integer) or A - B (6 decimals).

  rotation FILE --cycle 6,6,4 [--first N]
      FILE holds one non-negative integer a line, as 'count --moduli'
      writes it. Its first N words (default: the cycle's length) must
      follow the cycle from some offset k, word i being element
      (k + i) mod length of the cycle, so for 6,6,4 they start 6,6,4
      (k = 0), 6,4,6 (k = 1) or 4,6,6 (k = 2). Prints rotation_offset, the
      smallest such k. Words that follow no rotation give exit status 1.

  ripple FILE --col C --period P --from T0 --periods N [--kv K]
      Ripple of C over N whole periods after its drift is removed: its
      peak-to-peak and its fundamental at 1 / P, and with --kv the FM
      sideband that the fundamental makes ('amelok-meas ripple' alone
      prints the whole usage).
)";

struct Options {
    std::string command;
    std::string file;
    std::vector<std::pair<std::string, std::string>> values;
    std::set<std::string> flags;

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> result;
        for (const auto& [key, value] : values)
            if (key == name)
                result.push_back(value);
        return result;
    }

    bool has(const std::string& name) const { return !all(name).empty(); }

    std::string text(const std::string& name) const
    {
        auto found = all(name);
        if (found.empty())
            throw std::runtime_error(command + ": --" + name + " is required");
        if (found.size() > 1)
            throw std::runtime_error(command + ": --" + name + " given twice");
        return found.front();
    }

    std::string text(const std::string& name, const std::string& fallback) const
    {
        return has(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        double result;
        if (!parse_number(value, result))
            throw std::runtime_error(command + ": --" + name + " '" + value + "' is not a number");
        return result;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    size_t count(const std::string& name, size_t fallback) const
    {
        double value = number(name, double(fallback));
        if (value < 1 || value != std::floor(value))
            throw std::runtime_error(command + ": --" + name + " must be a positive integer");
        return size_t(value);
    }
};

struct Syntax {
    std::set<std::string> values;
    std::set<std::string> flags;
};

const std::vector<std::pair<std::string, Syntax>> commands = {
    {"edges", {{"col", "level", "from", "to"}, {"falling", "list"}}},
    {"lock", {{"ref", "div", "level", "last", "mean", "out", "zero"}, {}}},
    {"freq", {{"col", "col2", "from", "to", "level"}, {}}},
    {"power", {{"v", "i", "from", "to"}, {}}},
    {"mean", {{"col", "from", "to"}, {}}},
    {"count", {{"clk", "div", "level", "word", "settle", "moduli"}, {}}},
    {"compare", {{"with", "step-ps", "from", "from-with", "mean"}, {"zero"}}},
    {"charge", {{"ref", "div", "level", "i", "node", "min-error-ps", "out"}, {}}},
    {"range", {{"target"}, {}}},
    {"sideband", {{"col", "carrier", "offset", "from", "to"}, {}}},
    {"worst", {{"key", "name"}, {}}},
    {"sum", {{"key", "name"}, {}}},
    {"difference", {{"key", "less", "name"}, {}}},
    {"start-mean", {{"cycles", "from"}, {}}},
    {"zero-change", {{"v0", "cycle", "name"}, {"fall"}}},
    {"rotation", {{"cycle", "first"}, {}}},
};

Options parse(const std::vector<std::string>& args)
{
    Options options;
    options.command = args.front();
    const Syntax* syntax = nullptr;
    for (const auto& [name, entry] : commands)
        if (name == options.command)
            syntax = &entry;
    if (!syntax)
        throw std::runtime_error("unknown subcommand '" + options.command + "' (see --help)");

    for (size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.size() > 2 && arg.compare(0, 2, "--") == 0) {
            std::string name = arg.substr(2);
            if (syntax->flags.count(name)) {
                options.flags.insert(name);
            } else if (syntax->values.count(name)) {
                if (i + 1 >= args.size())
                    throw std::runtime_error(options.command + ": " + arg + " needs a value");
                options.values.emplace_back(name, args[++i]);
            } else {
                throw std::runtime_error(options.command + ": unknown option " + arg);
            }
        } else if (options.file.empty()) {
            options.file = arg;
        } else {
            throw std::runtime_error(options.command + ": unexpected argument '" + arg + "'");
        }
    }
    if (options.file.empty())
        throw std::runtime_error(options.command + ": no input file");
    return options;
}

}

void print(std::ostream& out, const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not a finite number");
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    out << name << " = " << text << "\n";
}

namespace {

void print_fixed(std::ostream& out, const std::string& name, double value, int decimals)
{
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not a finite number");
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    out << name << " = " << text << "\n";
}

std::vector<double> edges_in(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> result;
    for (double t : edges)
        if (t >= from && t <= to)
            result.push_back(t);
    return result;
}

int edges_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    const auto& time = wave.scale();
    double from = options.number("from", time.front());
    double to = options.number("to", time.back());
    check_window(time, from, to);
    Edge edge = options.flags.count("falling") ? Edge::falling : Edge::rising;

    auto edges = edges_in(crossings(time, wave.column(options.text("col")), options.number("level"), edge),
                          from, to);
    if (edges.empty())
        throw std::runtime_error("edges: no crossings of " + options.text("col"));

    print(out, "edges_count", double(edges.size()));
    print(out, "edges_first_s", edges.front());
    print(out, "edges_last_s", edges.back());
    if (options.flags.count("list"))
        for (size_t k = 0; k < edges.size(); ++k)
            print(out, "edge_" + std::to_string(k) + "_s", edges[k]);
    return 0;
}

int lock_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    const auto& time = wave.scale();
    double level = options.number("level");
    auto ref = crossings(time, wave.column(options.text("ref")), level, Edge::rising);
    auto div = crossings(time, wave.column(options.text("div")), level, Edge::rising);
    LockResult lock = lock_error(ref, div, options.count("last", 48), options.count("mean", 12));

    std::vector<double> zero;
    if (options.has("zero")) {
        const auto& node = wave.column(options.text("zero"));
        for (double t : ref)
            zero.push_back(value_at(time, node, t));
    }

    if (options.has("out")) {
        std::ofstream file(options.text("out"));
        file << (zero.empty() ? "# time_s error_ps mean_ps\n" : "# time_s error_ps mean_ps zero_v\n");
        char row[160];
        for (size_t k = 0; k < lock.errors.size(); ++k) {
            std::snprintf(row, sizeof row, "%.12e %.6f %.6f", lock.ref_edges[k],
                          lock.errors[k] * 1e12, lock.running_mean[k] * 1e12);
            file << row;
            if (!zero.empty()) {
                std::snprintf(row, sizeof row, " %.9f", zero[k]);
                file << row;
            }
            file << "\n";
        }
        if (!file)
            throw std::runtime_error("lock: cannot write " + options.text("out"));
    }

    print(out, "lock_error_ps", std::fabs(lock.worst_mean) * 1e12);
    print(out, "lock_worst_ps", lock.worst_mean * 1e12);
    print(out, "lock_mean_ps", lock.last_mean * 1e12);
    print(out, "lock_cycles", double(ref.size()));
    return 0;
}

int freq_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    const auto& time = wave.scale();
    double from = options.number("from"), to = options.number("to");
    check_window(time, from, to);

    std::vector<double> signal = wave.column(options.text("col"));
    double level;
    if (options.has("col2")) {
        const auto& other = wave.column(options.text("col2"));
        for (size_t i = 0; i < signal.size(); ++i)
            signal[i] -= other[i];
        level = options.number("level", 0.0);
    } else if (options.has("level")) {
        level = options.number("level");
    } else {
        double low = value_at(time, signal, from), high = low;
        for (size_t i = 0; i < time.size(); ++i)
            if (time[i] >= from && time[i] <= to) {
                low = std::min(low, signal[i]);
                high = std::max(high, signal[i]);
            }
        level = 0.5 * (low + high);
    }

    print(out, "freq_hz", edge_frequency(crossings(time, signal, level, Edge::rising), from, to));
    return 0;
}

int power_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    const auto& time = wave.scale();
    double from = options.number("from"), to = options.number("to");

    std::vector<double> power(time.size(), 0.0);
    std::vector<double> voltage;
    bool have_supply = false, have_current = false;

    auto close_supply = [&]() {
        if (have_supply && !have_current)
            throw std::runtime_error("power: a --v without --i");
    };

    for (const auto& [key, value] : options.values) {
        if (key == "v") {
            close_supply();
            double constant;
            if (wave.has(value))
                voltage = wave.column(value);
            else if (parse_number(value, constant))
                voltage.assign(time.size(), constant);
            else
                wave.column(value);
            have_supply = true;
            have_current = false;
        } else if (key == "i") {
            if (!have_supply)
                throw std::runtime_error("power: --i before any --v");
            const auto& current = wave.column(value);
            for (size_t k = 0; k < time.size(); ++k)
                power[k] -= voltage[k] * current[k];
            have_current = true;
        }
    }
    if (!have_supply)
        throw std::runtime_error("power: --v and --i are required");
    close_supply();

    print(out, "power_mw", window_average(time, power, from, to) * 1e3);
    return 0;
}

int mean_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    print(out, "mean",
          window_average(wave.scale(), wave.column(options.text("col")), options.number("from"),
                         options.number("to")));
    return 0;
}

int count_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    const auto& time = wave.scale();
    double level = options.number("level");
    double settle = options.number("settle", 2e-9);
    auto clock = crossings(time, wave.column(options.text("clk")), level, Edge::rising);
    auto div = crossings(time, wave.column(options.text("div")), level, Edge::rising);
    // A divider edge comes a little after the clock edge that makes it, so the record can
    // end between the two; only divider edges inside the clock's record bound a period.
    if (!clock.empty())
        div = edges_in(div, clock.front(), clock.back());
    if (div.size() < 2)
        throw std::runtime_error("count: fewer than two divider edges inside the clock's record");
    std::vector<int> counts = divider_counts(clock, div);

    std::vector<std::vector<double>> bits;
    std::string list = options.text("word");
    for (size_t start = 0; start <= list.size();) {
        size_t comma = list.find(',', start);
        if (comma == std::string::npos)
            comma = list.size();
        bits.push_back(wave.column(list.substr(start, comma - start)));
        start = comma + 1;
    }

    // word after edge k against the period from edge k+1 to k+2
    size_t compared = 0, mismatches = 0;
    for (size_t k = 0; k + 2 < div.size(); ++k) {
        double at = div[k] + settle;
        if (at > time.back())
            break;
        int word = 0;
        for (const auto& bit : bits)
            word = 2 * word + (value_at(time, bit, at) > level ? 1 : 0);
        ++compared;
        if (counts[k + 1] != word)
            ++mismatches;
    }
    if (compared == 0)
        throw std::runtime_error("count: no divider period to compare");

    if (options.has("moduli")) {
        std::ofstream file(options.text("moduli"));
        for (int count : counts)
            file << count << "\n";
        if (!file)
            throw std::runtime_error("count: cannot write " + options.text("moduli"));
    }

    double total = 0;
    for (int count : counts)
        total += count;
    print(out, "count_periods", double(compared));
    print(out, "count_mismatches", double(mismatches));
    print(out, "count_mean", total / double(counts.size()));
    return 0;
}

int compare_command(const Options& options, std::ostream& out)
{
    double step = options.number("step-ps");
    if (step == 0 || !std::isfinite(step))
        throw std::runtime_error("compare: --step-ps must be a non-zero number");
    ErrorTable first = read_error_table(options.file);
    ErrorTable second = read_error_table(options.text("with"));
    double from = options.number("from", -1.0), from_with = options.number("from-with", -1.0);
    CompareResult result = compare_means(first, from, second, from_with, options.count("mean", 12));
    double mean_pct = 100 * result.worst_difference / std::fabs(step);
    print(out, "compare_cycles", double(result.cycles));
    print(out, "compare_worst_cycle", double(result.worst_cycle));
    if (!options.flags.count("zero")) {
        print(out, "compare_error_pct", mean_pct);
        return 0;
    }

    TrajectoryResult zero = compare_trajectories(first, from, second, from_with);
    double zero_pct = 100 * zero.worst_difference / std::fabs(zero.own_change);
    print(out, "compare_mean_pct", mean_pct);
    print(out, "compare_zero_pct", zero_pct);
    print(out, "compare_zero_worst_cycle", double(zero.worst_cycle));
    print(out, "compare_zero_change_mv", zero.own_change * 1e3);
    print(out, "compare_zero_change_with_mv", zero.other_change * 1e3);
    print(out, "compare_error_pct", std::max(mean_pct, zero_pct));
    return 0;
}

int charge_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    const auto& time = wave.scale();
    double level = options.number("level");
    double min_error = options.number("min-error-ps", 100) * 1e-12;
    if (!(min_error >= 0))
        throw std::runtime_error("charge: --min-error-ps must not be negative");
    auto ref = crossings(time, wave.column(options.text("ref")), level, Edge::rising);
    auto div = crossings(time, wave.column(options.text("div")), level, Edge::rising);
    bool by_current = options.has("i");
    if (by_current == options.has("node"))
        throw std::runtime_error("charge: give either --i or --node, not both or neither");

    ChargeResult result;
    if (by_current) {
        result = cycle_charges(time, wave.column(options.text("i")), ref, div, min_error);
    } else {
        std::vector<Capacitor> nodes;
        for (const auto& node : options.all("node")) {
            size_t equals = node.rfind('=');
            double farads;
            if (equals == std::string::npos || equals == 0 || !parse_number(node.substr(equals + 1), farads)
                || !(farads > 0))
                throw std::runtime_error("charge: --node '" + node + "' is not COL=FARADS with FARADS above 0");
            nodes.push_back({wave.column(node.substr(0, equals)), farads});
        }
        result = capacitor_charges(time, nodes, ref, div, min_error);
    }
    if (result.checked == 0)
        throw std::runtime_error("charge: no cycle has an error above the threshold, so no sign was checked");

    if (options.has("out")) {
        std::ofstream file(options.text("out"));
        file << "# time_s error_ps charge_fc\n";
        char row[128];
        for (const auto& cycle : result.cycles) {
            std::snprintf(row, sizeof row, "%.12e %.6f %.6f\n", cycle.time, cycle.error * 1e12, cycle.charge * 1e15);
            file << row;
        }
        if (!file)
            throw std::runtime_error("charge: cannot write " + options.text("out"));
    }

    print(out, "charge_cycles", double(result.cycles.size()));
    print(out, "charge_checked", double(result.checked));
    print(out, "charge_sign_misses", double(result.misses));
    return 0;
}

int range_command(const Options& options, std::ostream& out, std::ostream& err)
{
    double target = options.number("target", 1.6e9);
    RangeResult range = band_range(read_bands(options.file), target);

    const auto& bands = range.bands;
    for (size_t j = 0; j < bands.size(); ++j) {
        std::string name = "band_" + std::to_string(bands[j].code);
        print(out, name + "_fine_pct", 100 * (bands[j].high - bands[j].low) / bands[j].centre());
        if (j + 1 < bands.size())
            print(out, name + "_step_pct",
                  100 * (bands[j].centre() - bands[j + 1].centre()) / bands[j].centre());
    }

    if (!range.found) {
        double low = bands.front().low, high = bands.front().high;
        for (const auto& band : bands) {
            low = std::min(low, band.low);
            high = std::max(high, band.high);
        }
        err << "amelok-meas: range: no band holds " << target << " Hz (the bands span " << low << " to "
            << high << " Hz)\n";
        for (const auto& band : bands)
            err << "  band " << band.code << ": " << band.low << " to " << band.high << " Hz\n";
        return 1;
    }
    print(out, "fmin_ghz", range.fmin * 1e-9);
    print(out, "fmax_ghz", range.fmax * 1e-9);
    print(out, "overlap_pct", range.overlap_pct);
    return 0;
}

int sideband_command(const Options& options, std::ostream& out)
{
    Waveform wave = read_wrdata(options.file);
    const auto& time = wave.scale();
    SidebandResult result = sidebands(time, wave.column(options.text("col")), options.number("carrier"),
                                      options.number("offset"), options.number("from"),
                                      options.number("to", time.back()), 16);
    double low = 20 * std::log10(result.low / result.carrier);
    double high = 20 * std::log10(result.high / result.carrier);
    print(out, "carrier_dbv", 20 * std::log10(result.carrier));
    print(out, "sideband_low_dbc", low);
    print(out, "sideband_high_dbc", high);
    print(out, "sideband_dbc", std::max(low, high));
    print(out, "sideband_periods", double(result.periods));
    return 0;
}

std::vector<std::string> distinct_keys(const Options& options)
{
    auto keys = options.all("key");
    if (keys.empty())
        throw std::runtime_error(options.command + ": --key is required");
    for (size_t j = 0; j < keys.size(); ++j)
        for (size_t i = 0; i < j; ++i)
            if (keys[i] == keys[j])
                throw std::runtime_error(options.command + ": --key " + keys[j] + " given twice");
    return keys;
}

int worst_command(const Options& options, std::ostream& out)
{
    std::string name = options.text("name");
    auto values = read_figures(options.file, distinct_keys(options));
    print_fixed(out, name, *std::max_element(values.begin(), values.end()), 4);
    return 0;
}

int sum_command(const Options& options, std::ostream& out)
{
    std::string name = options.text("name");
    double total = 0;
    for (double value : read_figures(options.file, distinct_keys(options)))
        total += value;
    if (total == std::floor(total) && std::fabs(total) < 1e15)
        print_fixed(out, name, total + 0.0, 0);
    else
        print(out, name, total);
    return 0;
}

int difference_command(const Options& options, std::ostream& out)
{
    std::string name = options.text("name");
    auto values = read_figures(options.file, {options.text("key"), options.text("less")});
    print_fixed(out, name, values[0] - values[1], 6);
    return 0;
}

int start_mean_command(const Options& options, std::ostream& out)
{
    size_t cycles = options.count("cycles", 3);
    double from = options.number("from", -HUGE_VAL);
    print_fixed(out, "start_mean_ps", start_mean(read_error_table(options.file), from, cycles), 2);
    return 0;
}

int zero_change_command(const Options& options, std::ostream& out)
{
    double v0 = options.number("v0");
    size_t cycle = options.count("cycle", 12);
    bool fall = options.flags.count("fall") > 0;
    std::string name = options.text("name", fall ? "zero_fall_mv" : "zero_change_mv");
    ErrorTable table = read_error_table(options.file);
    if (table.zero.size() != table.time.size())
        throw std::runtime_error("zero-change: " + options.file + " has no zero_v column");
    if (table.zero.size() < cycle)
        throw std::runtime_error("zero-change: " + options.file + " has " + std::to_string(table.zero.size())
                                 + " rows, fewer than " + std::to_string(cycle));
    double change = table.zero[cycle - 1] - v0;
    print_fixed(out, name, (fall ? -change : change) * 1e3, 6);
    return 0;
}

std::string joined(const std::vector<int>& words)
{
    std::string text;
    for (size_t i = 0; i < words.size(); ++i)
        text += (i ? "," : "") + std::to_string(words[i]);
    return text;
}

int rotation_command(const Options& options, std::ostream& out, std::ostream& err)
{
    std::string list = options.text("cycle");
    std::vector<int> cycle;
    for (size_t start = 0; start <= list.size();) {
        size_t comma = list.find(',', start);
        if (comma == std::string::npos)
            comma = list.size();
        int word;
        if (!parse_word(list.substr(start, comma - start), word))
            throw std::runtime_error("rotation: --cycle '" + list + "' is not a list of integers");
        cycle.push_back(word);
        start = comma + 1;
    }
    size_t first = options.count("first", cycle.size());

    std::vector<int> words = read_words(options.file);
    if (words.size() < first)
        throw std::runtime_error("rotation: " + options.file + " has " + std::to_string(words.size())
                                 + " words, fewer than " + std::to_string(first));
    words.resize(first);

    int offset = rotation_offset(words, cycle);
    if (offset < 0) {
        err << "amelok-meas: rotation: the first " << first << " words " << joined(words)
            << " are not a rotation of " << joined(cycle) << "\n";
        return 1;
    }
    print(out, "rotation_offset", double(offset));
    return 0;
}

}

int run_meas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || args.front() == "--help" || args.front() == "-h" || args.front() == "help") {
        (args.empty() ? err : out) << help_text;
        return args.empty() ? 2 : 0;
    }
    if (args.front() == "ripple")
        return ripple_command(args, out, err);
    try {
        Options options = parse(args);
        if (options.command == "edges")
            return edges_command(options, out);
        if (options.command == "lock")
            return lock_command(options, out);
        if (options.command == "freq")
            return freq_command(options, out);
        if (options.command == "power")
            return power_command(options, out);
        if (options.command == "mean")
            return mean_command(options, out);
        if (options.command == "count")
            return count_command(options, out);
        if (options.command == "compare")
            return compare_command(options, out);
        if (options.command == "charge")
            return charge_command(options, out);
        if (options.command == "sideband")
            return sideband_command(options, out);
        if (options.command == "worst")
            return worst_command(options, out);
        if (options.command == "sum")
            return sum_command(options, out);
        if (options.command == "difference")
            return difference_command(options, out);
        if (options.command == "start-mean")
            return start_mean_command(options, out);
        if (options.command == "zero-change")
            return zero_change_command(options, out);
        if (options.command == "rotation")
            return rotation_command(options, out, err);
        return range_command(options, out, err);
    } catch (const std::exception& error) {
        err << "amelok-meas: " << error.what() << "\n";
        return 2;
    }
}

}
