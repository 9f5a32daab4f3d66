#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace amelok {

namespace {

bool key_character(char c)
{
    return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_' || c == '.'
        || c == '@' || c == '+' || c == '-';
}

std::string trim(const std::string& text)
{
    const char* space = " \t\r";
    auto first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

bool to_number(const std::string& word, double& value)
{
    if (word.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return errno == 0 && end == word.c_str() + word.size() && std::isfinite(value);
}

}

Params Params::load(const std::string& path, Parts accepted)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open parameter file");
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path, accepted);
}

Params Params::parse(const std::string& text, const std::string& origin, Parts accepted)
{
    Params params;
    params.origin_ = origin;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = origin + ":" + std::to_string(number) + ": ";
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;

        auto equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + "no '=' in '" + line + "'");
        std::string key = trim(line.substr(0, equals));
        if (key.empty())
            throw std::runtime_error(where + "empty key");
        for (char c : key)
            if (!key_character(c))
                throw std::runtime_error(where + "bad character in key '" + key + "'");
        if (params.entries_.count(key) || (key == "parts" && params.parts_ != Parts::all))
            throw std::runtime_error(where + "duplicate key '" + key + "'");

        // The one key whose value is a word
        if (key == "parts") {
            if (trim(line.substr(equals + 1)) != "loop")
                throw std::runtime_error(where + "parts must be 'loop', or the line left out for a whole set");
            params.parts_ = Parts::loop;
            continue;
        }

        std::vector<double> values;
        std::istringstream words(line.substr(equals + 1));
        std::string word;
        while (words >> word) {
            double value;
            if (!to_number(word, value))
                throw std::runtime_error(where + key + ": '" + word + "' is not a number");
            values.push_back(value);
        }
        if (values.empty())
            throw std::runtime_error(where + key + " has no value");
        params.entries_[key] = std::move(values);
    }
    if (params.parts_ == Parts::loop && accepted != Parts::loop)
        throw std::runtime_error(origin + ": a loop-only parameter set (parts = loop) has no tank, peak detector or "
                                 "window comparator tables, so only the step command takes it");
    return params;
}

bool Params::has(const std::string& key) const
{
    return entries_.count(key) != 0;
}

const std::vector<double>& Params::list(const std::string& key) const
{
    auto found = entries_.find(key);
    if (found == entries_.end())
        throw std::runtime_error(origin_ + ": missing key '" + key + "'");
    return found->second;
}

const std::vector<double>& Params::list(const std::string& key, std::size_t size) const
{
    const auto& values = list(key);
    if (values.size() != size)
        throw std::runtime_error(origin_ + ": " + key + " has " + std::to_string(values.size()) + " values, expected "
                                 + std::to_string(size));
    return values;
}

double Params::scalar(const std::string& key) const
{
    return list(key, 1).front();
}

std::string Params::at_temp(const std::string& key, double temp_c) const
{
    for (double t : list("temps_c"))
        if (t == temp_c && t == std::floor(t))
            return key + "@" + std::to_string(static_cast<long>(t));
    std::ostringstream text;
    text << origin_ << ": " << temp_c << " C is not one of temps_c";
    throw std::runtime_error(text.str());
}

std::vector<std::string> Params::keys() const
{
    std::vector<std::string> result;
    for (const auto& entry : entries_)
        result.push_back(entry.first);
    return result;
}

void Params::set(const std::string& key, std::vector<double> values)
{
    if (values.empty())
        throw std::runtime_error("Params::set: " + key + " has no value");
    entries_[key] = std::move(values);
}

}
