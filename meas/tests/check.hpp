// Minimal test registry for the measurement tests
#pragma once

#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    void (*body)();
};

std::vector<Case>& cases();

struct Register {
    Register(const char* name, void (*body)()) { cases().push_back({name, body}); }
};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Folders given on the command line
extern std::string case_dir;
extern std::string wave_dir;
extern std::string work_dir;

// ngspice output that the build makes from a deck in case_dir
std::string wave(const std::string& name);

void expect(bool condition, const std::string& what);
void expect_near(double actual, double wanted, double tolerance, const std::string& what);

// Runs amelok-meas in-process
struct Run {
    int status = 0;
    std::string out, err;
    std::map<std::string, double> values;

    double value(const std::string& name) const;
};

Run meas(const std::vector<std::string>& args);
void expect_failure(const std::vector<std::string>& args, const std::string& message_part);

// Writes a wrdata file into work_dir and returns its path
std::string write_wave(const std::string& name, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& columns);
std::string write_text(const std::string& name, const std::string& text);

}

#define CASE(name)                                          \
    static void name();                                     \
    static check::Register register_##name(#name, name);    \
    static void name()
