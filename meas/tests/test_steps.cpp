#include <string>
#include <vector>

#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

std::string table(const std::string& name)
{
    return check::case_dir + "/" + name;
}

std::vector<std::string> with(std::vector<std::string> args, const std::vector<std::string>& extra)
{
    args.insert(args.end(), extra.begin(), extra.end());
    return args;
}

}

CASE(start_mean_known_answers)
{
    // errors 500, 400, 90, 30, -60, -240, -120 ps from 10 ns in steps of 10 ns
    auto first = check::meas({"start-mean", table("lock_steps.txt")});
    expect(first.status == 0, first.err);
    expect(first.out == "start_mean_ps = 330.00\n", "output '" + first.out + "'");

    auto one = check::meas({"start-mean", table("lock_steps.txt"), "--cycles", "1"});
    expect_near(one.value("start_mean_ps"), 500, 0, "one cycle");
    auto two = check::meas({"start-mean", table("lock_steps.txt"), "--cycles", "2", "--from", "15e-9"});
    expect_near(two.value("start_mean_ps"), 245, 0, "two cycles from 15 ns");
}

CASE(start_mean_from_is_strictly_later)
{
    // a row at exactly T0 is left out, so rows 3 to 5 and not 2 to 4
    auto run = check::meas({"start-mean", table("lock_steps.txt"), "--from", "20e-9"});
    expect(run.status == 0, run.err);
    expect_near(run.value("start_mean_ps"), 20, 0, "rows after 20 ns");
    auto late = check::meas({"start-mean", table("lock_steps.txt"), "--from", "45e-9"});
    expect_near(late.value("start_mean_ps"), -140, 0, "negative mean");
}

CASE(start_mean_three_columns)
{
    auto run = check::meas({"start-mean", table("lock_plain.txt")});
    expect(run.status == 0, run.err);
    expect(run.out == "start_mean_ps = -160.00\n", "output '" + run.out + "'");
    auto later = check::meas({"start-mean", table("lock_plain.txt"), "--from", "10e-9"});
    expect_near(later.value("start_mean_ps"), -40, 0, "after the first row");
}

CASE(start_mean_bad_inputs_fail)
{
    check::expect_failure({"start-mean", table("lock_plain.txt"), "--from", "20e-9"}, "fewer than 3");
    check::expect_failure({"start-mean", table("lock_plain.txt"), "--cycles", "5"}, "fewer than 5");
    check::expect_failure({"start-mean", table("lock_steps.txt"), "--from", "140e-9"}, "0 rows");
    check::expect_failure({"start-mean", table("lock_steps.txt"), "--cycles", "0"}, "positive integer");
    check::expect_failure({"start-mean", table("lock_steps.txt"), "--from", "soon"}, "not a number");
    check::expect_failure({"start-mean", table("lock_garbled.txt")}, "expected");
    check::expect_failure({"start-mean", table("lock_nan.txt")}, "expected");
    check::expect_failure({"start-mean", table("lock_zero_nan.txt")}, "expected");
    check::expect_failure({"start-mean", table("empty.txt")}, "no rows");
    check::expect_failure({"start-mean", table("no_such_table.txt")}, "cannot read");
}

CASE(zero_change_row_and_signs)
{
    // zero_v of row n is 0.6 + 0.5 mV n + 0.01 mV n^2
    std::vector<std::string> base = {"zero-change", table("lock_steps.txt"), "--v0", "0.6"};
    auto rise = check::meas(base);
    expect(rise.status == 0, rise.err);
    expect(rise.out == "zero_change_mv = 7.440000\n", "output '" + rise.out + "'");
    auto fall = check::meas(with(base, {"--fall"}));
    expect(fall.out == "zero_fall_mv = -7.440000\n", "output '" + fall.out + "'");

    std::vector<std::string> above = {"zero-change", table("lock_steps.txt"), "--v0", "0.61"};
    auto drop = check::meas(above);
    expect_near(drop.value("zero_change_mv"), -2.56, 1e-9, "change below V0");
    auto drop_fall = check::meas(with(above, {"--fall"}));
    expect_near(drop_fall.value("zero_fall_mv"), 2.56, 1e-9, "fall below V0");
}

CASE(zero_change_row_index)
{
    std::vector<std::string> base = {"zero-change", table("lock_steps.txt"), "--v0", "0.6"};
    expect_near(check::meas(with(base, {"--cycle", "1"})).value("zero_change_mv"), 0.51, 1e-9, "first row");
    expect_near(check::meas(with(base, {"--cycle", "11"})).value("zero_change_mv"), 6.71, 1e-9, "row 11");
    expect_near(check::meas(with(base, {"--cycle", "14"})).value("zero_change_mv"), 8.96, 1e-9, "last row");
    auto named = check::meas(with(base, {"--cycle", "3", "--name", "lag_zero_change_mv"}));
    expect(named.out == "lag_zero_change_mv = 1.590000\n", "output '" + named.out + "'");
    auto named_fall = check::meas(with(base, {"--fall", "--name", "lag_fall_mv"}));
    expect(named_fall.out == "lag_fall_mv = -7.440000\n", "output '" + named_fall.out + "'");
}

CASE(zero_change_bad_inputs_fail)
{
    std::vector<std::string> base = {"zero-change", table("lock_steps.txt"), "--v0", "0.6"};
    check::expect_failure(with(base, {"--cycle", "15"}), "fewer than 15");
    check::expect_failure(with(base, {"--cycle", "0"}), "positive integer");
    check::expect_failure({"zero-change", table("lock_plain.txt"), "--v0", "0.6", "--cycle", "2"}, "no zero_v column");
    check::expect_failure({"zero-change", table("lock_steps.txt"), "--v0", "0.6V"}, "not a number");
    check::expect_failure({"zero-change", table("lock_steps.txt"), "--v0", "nan"}, "not a number");
    check::expect_failure({"zero-change", table("lock_steps.txt")}, "--v0");
    check::expect_failure({"zero-change", table("lock_zero_nan.txt"), "--v0", "0.6", "--cycle", "1"}, "expected");
    check::expect_failure({"zero-change", table("lock_garbled.txt"), "--v0", "0.6", "--cycle", "1"}, "expected");
    check::expect_failure({"zero-change", table("empty.txt"), "--v0", "0.6"}, "no rows");
    check::expect_failure({"zero-change", table("no_such_table.txt"), "--v0", "0.6"}, "cannot read");
}
