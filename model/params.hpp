// Model parameter file: 'key = v1 v2 ...' a line, '#' comments
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace amelok {

// A whole characterisation, or the ring, pump, filter and PFD alone for the step run (a file
// with the line 'parts = loop')
enum class Parts { all, loop };

class Params {
public:
    // A loop-only file is refused unless accepted is Parts::loop
    static Params load(const std::string& path, Parts accepted = Parts::all);
    static Params parse(const std::string& text, const std::string& origin, Parts accepted = Parts::all);

    bool has(const std::string& key) const;
    double scalar(const std::string& key) const;
    const std::vector<double>& list(const std::string& key) const;
    const std::vector<double>& list(const std::string& key, std::size_t size) const;
    std::string at_temp(const std::string& key, double temp_c) const;

    std::vector<std::string> keys() const;

    // Tests and the logic bench build variants of a loaded set
    void set(const std::string& key, std::vector<double> values);
    const std::string& origin() const { return origin_; }
    Parts parts() const { return parts_; }

private:
    std::map<std::string, std::vector<double>> entries_;
    std::string origin_;
    Parts parts_ = Parts::all;
};

}
