#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "blocks.hpp"
#include "loop.hpp"
#include "rows.hpp"

using namespace amelok;

namespace {

const char* help_text = R"(usage: amelok-model SUBCOMMAND PARAMS [OPTIONS]

PARAMS is the model's parameter file. Results are 'name = number' lines on
stdout, progress on stderr. Any missing or garbled input, a run that should
lock and does not, or any other failure is an error (exit status 2).

  rows PARAMS [--temp T] [--nominal-gain G] [--spectra FILE] [--no-ramp]
      Every model case at the corner of PARAMS. The corner's temperature is
      --temp, else $SIGNOFF_TEMP, else the middle of temps_c. G is the
      nominal Icp R Kv / N in 1/s (default: the typical corner's at 27 C,
      band 16, code 4). --spectra is passed to the jitter estimate.
      --no-ramp leaves out the three 10 ms ramps and the figures from them.

  step PARAMS --band B --icp C --vctrl V --fring HZ --delay-s D
       --moduli FILE --cycles K --out FILE [--temp T]
      Closed loop from vctrl V on both filter capacitors, the ring scaled to
      run at HZ at V in band B, the divider taking the moduli in FILE (one
      integer a line, in load order) from its first edge at time zero, the
      reference's first rising edge at D (positive: the reference lags), for
      K reference cycles. Writes 'time_s error_ps mean_ps zero_v' a reference
      edge as amelok-meas lock --out --zero does, and prints step_cycles,
      step_first_ps and step_last_mean_ps. PARAMS may be a loop-only set
      (parts = loop), which no other subcommand takes.
)";

struct Options {
    std::map<std::string, std::string> values;
    std::set<std::string> flags;
    std::string file;

    std::string text(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(result))
            throw std::runtime_error("--" + name + " '" + value + "' is not a number");
        return result;
    }

    int integer(const std::string& name, int low, int high) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < low || value > high)
            throw std::runtime_error("--" + name + " must be an integer " + std::to_string(low) + " to "
                                     + std::to_string(high));
        return int(value);
    }
};

Options parse(const std::vector<std::string>& args, const std::set<std::string>& values,
              const std::set<std::string>& flags)
{
    Options options;
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.compare(0, 2, "--") == 0) {
            std::string name = arg.substr(2);
            if (flags.count(name)) {
                options.flags.insert(name);
            } else if (values.count(name)) {
                if (i + 1 >= args.size())
                    throw std::runtime_error(arg + " needs a value");
                if (options.values.count(name))
                    throw std::runtime_error(arg + " given twice");
                options.values[name] = args[++i];
            } else {
                throw std::runtime_error("unknown option " + arg);
            }
        } else if (options.file.empty()) {
            options.file = arg;
        } else {
            throw std::runtime_error("unexpected argument '" + arg + "'");
        }
    }
    if (options.file.empty())
        throw std::runtime_error("no parameter file");
    return options;
}

double corner_temperature(const Options& options, const Params& params)
{
    if (options.values.count("temp"))
        return options.number("temp");
    if (const char* signoff = std::getenv("SIGNOFF_TEMP")) {
        Options env;
        env.values["SIGNOFF_TEMP"] = signoff;
        return env.number("SIGNOFF_TEMP");
    }
    const auto& temps = params.list("temps_c");
    return temps[temps.size() / 2];
}

std::vector<int> read_moduli(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open moduli file");
    std::vector<int> moduli;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            continue;
        auto last = line.find_last_not_of(" \t\r");
        std::string word = line.substr(first, last - first + 1);
        char* end = nullptr;
        long value = std::strtol(word.c_str(), &end, 10);
        if (end != word.c_str() + word.size() || value < 2 || value > 15)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": '" + word + "' is not a modulus 2 to 15");
        moduli.push_back(int(value));
    }
    if (moduli.empty())
        throw std::runtime_error(path + ": no moduli");
    return moduli;
}

void print(const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not a finite number");
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    std::cout << name << " = " << text << "\n";
}

int rows_command(const std::vector<std::string>& args)
{
    Options options = parse(args, {"temp", "nominal-gain", "spectra"}, {"no-ramp"});
    Params params = Params::load(options.file);
    RowsOptions settings;
    settings.temp_c = corner_temperature(options, params);
    if (options.values.count("nominal-gain"))
        settings.nominal_gain = options.number("nominal-gain");
    if (!(settings.nominal_gain > 0))
        throw std::runtime_error("--nominal-gain must be positive");
    if (options.values.count("spectra"))
        settings.spectra_path = options.text("spectra");
    settings.ramp = !options.flags.count("no-ramp");
    rows(params, settings, std::cout, std::cerr);
    return 0;
}

int step_command(const std::vector<std::string>& args)
{
    Options options = parse(args, {"band", "icp", "vctrl", "fring", "delay-s", "moduli", "cycles", "out", "temp"}, {});
    Params params = Params::load(options.file, Parts::loop);
    Setup setup;
    setup.control.band = options.integer("band", 0, 31);
    setup.control.icp = options.integer("icp", 0, 7);
    setup.temp_c = corner_temperature(options, params);
    double vctrl = options.number("vctrl");
    double f_ring = options.number("fring");
    if (!(f_ring > 0))
        throw std::runtime_error("--fring must be positive");
    int cycles = options.integer("cycles", 1, 10000000);
    auto moduli = read_moduli(options.text("moduli"));

    StepRecord record = step_run(params, setup, vctrl, f_ring, options.number("delay-s"), moduli, cycles);
    write_step_table(record, options.text("out"));
    print("step_cycles", double(record.errors.size()));
    print("step_first_ps", record.errors.front() * 1e12);
    print("step_last_mean_ps", record.means.back() * 1e12);
    return 0;
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        std::cout << help_text;
        return args.empty() ? 2 : 0;
    }
    try {
        if (args[0] == "rows")
            return rows_command(args);
        if (args[0] == "step")
            return step_command(args);
        throw std::runtime_error("unknown subcommand '" + args[0] + "' (see --help)");
    } catch (const std::exception& error) {
        std::cerr << "amelok-model: " << error.what() << "\n";
        return 2;
    }
}
