#include <string>
#include <vector>

#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

std::vector<std::string> rotation(const std::string& name, std::vector<std::string> extra = {})
{
    std::vector<std::string> args = {"rotation", check::case_dir + "/" + name, "--cycle", "6,6,4"};
    args.insert(args.end(), extra.begin(), extra.end());
    return args;
}

}

CASE(rotation_every_offset)
{
    const std::vector<std::pair<std::string, double>> files = {
        {"moduli_664.txt", 0}, {"moduli_646.txt", 1}, {"moduli_466.txt", 2}};
    for (const auto& [name, offset] : files) {
        auto run = check::meas(rotation(name));
        expect(run.status == 0, name + ": " + run.err);
        expect_near(run.value("rotation_offset"), offset, 0, name);
        auto long_run = check::meas(rotation(name, {"--first", "9"}));
        expect(long_run.status == 0, name + " over 9 words: " + long_run.err);
        expect_near(long_run.value("rotation_offset"), offset, 0, name + " over 9 words");
    }
}

CASE(rotation_misses_exit_one)
{
    for (const char* name : {"moduli_644.txt", "moduli_464.txt"}) {
        auto run = check::meas(rotation(name));
        expect(run.status == 1, std::string(name) + ": status " + std::to_string(run.status));
        expect(run.out.empty(), std::string(name) + " printed '" + run.out + "'");
    }
    auto run = check::meas(rotation("moduli_464.txt"));
    expect(run.err.find("4,6,4") != std::string::npos, "words not named: " + run.err);
}

CASE(rotation_first_words_only)
{
    // 6,6,4 then 6,4,6: a rotation over three words, none over six
    auto three = check::meas(rotation("moduli_broken.txt"));
    expect(three.status == 0, three.err);
    expect_near(three.value("rotation_offset"), 0, 0, "first three");
    auto six = check::meas(rotation("moduli_broken.txt", {"--first", "6"}));
    expect(six.status == 1, "six words: status " + std::to_string(six.status));
    expect(six.err.find("6,6,4,6,4,6") != std::string::npos, "words not named: " + six.err);
}

CASE(rotation_bad_inputs_fail)
{
    check::expect_failure(rotation("moduli_short.txt"), "fewer than 3");
    check::expect_failure(rotation("moduli_664.txt", {"--first", "10"}), "fewer than 10");
    check::expect_failure(rotation("moduli_garbled.txt"), "expected one integer");
    check::expect_failure(rotation("empty.txt"), "no words");
    check::expect_failure(rotation("no_such_moduli.txt"), "cannot read");
    check::expect_failure(rotation("moduli_664.txt", {"--first", "0"}), "positive integer");
    check::expect_failure({"rotation", check::case_dir + "/moduli_664.txt", "--cycle", "6,,4"}, "not a list");
    check::expect_failure({"rotation", check::case_dir + "/moduli_664.txt", "--cycle", "6,6,x"}, "not a list");
    check::expect_failure({"rotation", check::case_dir + "/moduli_664.txt"}, "--cycle");
    for (const char* name : {"moduli_short.txt", "moduli_garbled.txt", "empty.txt", "no_such_moduli.txt"})
        expect(check::meas(rotation(name)).status == 2, std::string(name) + " did not exit with 2");
}
