#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>

#include "cli.hpp"
#include "wrdata.hpp"

namespace check {

std::string case_dir;
std::string wave_dir;
std::string work_dir;

std::string wave(const std::string& name)
{
    return wave_dir + "/" + name;
}

std::vector<Case>& cases()
{
    static std::vector<Case> all;
    return all;
}

void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

void expect_near(double actual, double wanted, double tolerance, const std::string& what)
{
    if (!(std::fabs(actual - wanted) <= tolerance)) {
        std::ostringstream message;
        message.precision(10);
        message << what << ": got " << actual << ", wanted " << wanted << " +- " << tolerance;
        throw Failure(message.str());
    }
}

double Run::value(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end())
        throw Failure("no '" + name + "' in output (status " + std::to_string(status) + ", stderr: " + err + ")");
    return found->second;
}

Run meas(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run run;
    run.status = amelok::run_meas(args, out, err);
    run.out = out.str();
    run.err = err.str();

    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        double value;
        if (equals == std::string::npos || !amelok::parse_number(line.substr(equals + 3), value))
            throw Failure("bad output line '" + line + "'");
        run.values[line.substr(0, equals)] = value;
    }
    return run;
}

void expect_failure(const std::vector<std::string>& args, const std::string& message_part)
{
    Run run = meas(args);
    expect(run.status != 0, "exit status 0 where a failure was wanted");
    expect(run.err.find(message_part) != std::string::npos,
           "stderr lacks '" + message_part + "': " + run.err);
}

std::string write_text(const std::string& name, const std::string& text)
{
    std::string path = work_dir + "/" + name;
    std::ofstream file(path);
    file << text;
    if (!file)
        throw Failure("cannot write " + path);
    return path;
}

std::string write_wave(const std::string& name, const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& columns)
{
    std::string text;
    for (const auto& n : names)
        text += " " + n;
    text += "\n";
    char field[32];
    for (size_t row = 0; row < columns.front().size(); ++row) {
        for (const auto& column : columns) {
            std::snprintf(field, sizeof field, " %.15e", column[row]);
            text += field;
        }
        text += "\n";
    }
    return write_text(name, text);
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: amelok-meas-test CASE_DIR WAVE_DIR WORK_DIR\n";
        return 2;
    }
    check::case_dir = argv[1];
    check::wave_dir = argv[2];
    check::work_dir = argv[3];

    int passed = 0, failed = 0;
    for (const auto& test : check::cases()) {
        try {
            test.body();
            ++passed;
            std::cout << "pass  " << test.name << "\n";
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL  " << test.name << ": " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
