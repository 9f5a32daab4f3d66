// Synthetic waveforms for the tests
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace waves {

using Points = std::vector<std::pair<double, double>>;

// Pulses from 0 to 1.2 V with 20 ps ramps centred on each rising and falling
// time, so a 0.6 V threshold crosses exactly there
Points pulses(const std::vector<double>& rising, double width);

// Samples every signal on the union of their breakpoints and writes a wrdata file
std::string write(const std::string& file, const std::vector<std::string>& names,
                  const std::vector<Points>& signals);

std::vector<double> times(double first, double period, size_t count);

}
