// Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)
#pragma once

#include <string>
#include <vector>

namespace amelok {

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& scale() const { return columns.front(); }
    size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

// The first column is the scale (time, or v-sweep for a DC sweep).
// Throws std::runtime_error on any fault in the file.
Waveform read_wrdata(const std::string& path);

// Strict number parsing: the whole text, finite
bool parse_number(const std::string& text, double& value);

// Whitespace-separated fields of one line
std::vector<std::string> split_fields(const std::string& line);

}
