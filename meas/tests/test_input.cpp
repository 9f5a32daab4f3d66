#include "check.hpp"
#include "cli.hpp"
#include "wrdata.hpp"

using check::expect;
using check::expect_near;

namespace {

std::string cases(const std::string& name)
{
    return check::case_dir + "/" + name;
}

void lock_fails(const std::string& file, const std::string& message)
{
    check::expect_failure({"lock", file, "--ref", "v(ref)", "--div", "v(ckdiv)", "--level", "0.6"}, message);
}

}

CASE(input_ngspice_layout)
{
    auto wave = amelok::read_wrdata(check::wave("sine.txt"));
    expect(wave.names == std::vector<std::string>({"time", "v(a)", "v(b)", "i(vdd)"}), "header");
    expect(wave.rows() == 258, "rows " + std::to_string(wave.rows()));
    expect(wave.column("i(vdd)")[7] == -1e-3, "i(vdd)");
}

CASE(input_missing_file)
{
    lock_fails(cases("no_such_file.txt"), "cannot open");
}

CASE(input_empty_file)
{
    lock_fails(cases("empty.txt"), "empty file");
}

CASE(input_header_only)
{
    lock_fails(cases("header_only.txt"), "fewer than two data rows");
}

CASE(input_no_header)
{
    lock_fails(cases("no_header.txt"), "no header");
}

CASE(input_non_numeric_field)
{
    lock_fails(cases("garbled.txt"), "bad number 'x.2e+00'");
}

CASE(input_nan_field)
{
    lock_fails(cases("nan.txt"), "bad number 'nan'");
}

CASE(input_short_row)
{
    lock_fails(cases("short_row.txt"), "2 fields");
}

CASE(input_repeated_time)
{
    // a repeated time keeps the later sample
    amelok::Waveform wave = amelok::read_wrdata(cases("repeated_time.txt"));
    expect(wave.rows() == 3, "rows " + std::to_string(wave.rows()));
    expect_near(wave.column("v(ref)")[1], 0.0, 0, "later sample kept");
    expect_near(wave.scale()[2], 3e-10, 0, "last time");
}

CASE(input_backwards_time)
{
    lock_fails(cases("backwards_time.txt"), "does not increase");
}

CASE(input_without_singlescale)
{
    lock_fails(cases("no_singlescale.txt"), "wr_singlescale");
}

CASE(input_unknown_column)
{
    check::expect_failure({"freq", check::wave("sine.txt"), "--col", "v(c)", "--from", "1e-9", "--to", "4e-9"},
                          "no column 'v(c)'");
}

CASE(input_unknown_subcommand)
{
    check::expect_failure({"jitter", check::wave("sine.txt")}, "unknown subcommand");
}

CASE(input_unknown_option)
{
    check::expect_failure({"mean", check::wave("sine.txt"), "--col", "v(a)", "--from", "0", "--to", "1e-9", "--avg"},
                          "unknown option --avg");
}

CASE(input_option_without_value)
{
    check::expect_failure({"mean", check::wave("sine.txt"), "--col", "v(a)", "--from", "0", "--to"}, "needs a value");
}

CASE(input_missing_option)
{
    check::expect_failure({"mean", check::wave("sine.txt"), "--col", "v(a)", "--from", "0"}, "--to is required");
}

CASE(input_bad_option_number)
{
    check::expect_failure({"mean", check::wave("sine.txt"), "--col", "v(a)", "--from", "0", "--to", "1ns"},
                          "not a number");
}

CASE(input_no_file)
{
    check::expect_failure({"mean", "--col", "v(a)", "--from", "0", "--to", "1e-9"}, "no input file");
}

CASE(input_no_arguments)
{
    auto run = check::meas({});
    expect(run.status != 0, "no arguments exits with 0");
}

CASE(input_help)
{
    std::ostringstream out, err;
    int status = amelok::run_meas({"--help"}, out, err);
    expect(status == 0 && err.str().empty(), "help fails");
    expect(out.str().find("lock FILE --ref") != std::string::npos, "help lacks lock");
}
