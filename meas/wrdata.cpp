#include "wrdata.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace amelok {

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end == begin + text.size() && std::isfinite(value);
}

bool Waveform::has(const std::string& name) const
{
    for (const auto& n : names)
        if (n == name)
            return true;
    return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    std::string known;
    for (const auto& n : names)
        known += " " + n;
    throw std::runtime_error(path + ": no column '" + name + "' (columns:" + known + ")");
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

Waveform read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    Waveform wave;
    wave.path = path;
    std::string line;
    size_t line_number = 0;

    // header
    while (std::getline(file, line)) {
        ++line_number;
        auto fields = split_fields(line);
        if (fields.empty())
            continue;
        double dummy;
        if (parse_number(fields.front(), dummy))
            throw std::runtime_error(path + ": no header line (write it with 'set wr_vecnames')");
        wave.names = fields;
        break;
    }
    if (wave.names.empty())
        throw std::runtime_error(path + ": empty file");

    // Without wr_singlescale every vector comes with its own copy of the scale.
    for (size_t i = 1; i < wave.names.size(); ++i) {
        if (wave.names[i] == wave.names[0])
            throw std::runtime_error(path + ": scale '" + wave.names[0]
                                     + "' repeated in the header (write it with 'set wr_singlescale')");
        for (size_t j = 0; j < i; ++j)
            if (wave.names[i] == wave.names[j])
                throw std::runtime_error(path + ": column '" + wave.names[i] + "' appears twice");
    }
    wave.columns.assign(wave.names.size(), {});

    // rows
    while (std::getline(file, line)) {
        ++line_number;
        auto fields = split_fields(line);
        if (fields.empty())
            continue;
        std::string where = path + ":" + std::to_string(line_number) + ": ";
        if (fields.size() != wave.names.size())
            throw std::runtime_error(where + std::to_string(fields.size()) + " fields, header has "
                                     + std::to_string(wave.names.size()));
        std::vector<double> row(fields.size());
        for (size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], row[i]))
                throw std::runtime_error(where + "bad number '" + fields[i] + "' in column '"
                                         + wave.names[i] + "'");

        // ngspice prints times to nine digits, so two close time points can print
        // the same: the later sample replaces the earlier one
        const auto& scale = wave.columns.front();
        if (!scale.empty() && row[0] < scale.back())
            throw std::runtime_error(where + wave.names[0] + " does not increase");
        bool repeated = !scale.empty() && row[0] == scale.back();
        for (size_t i = 0; i < row.size(); ++i) {
            if (repeated)
                wave.columns[i].back() = row[i];
            else
                wave.columns[i].push_back(row[i]);
        }
    }
    if (wave.rows() < 2)
        throw std::runtime_error(path + ": fewer than two data rows");
    return wave;
}

}
