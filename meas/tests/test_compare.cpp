#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

// A lock table with rows every 10 ns from start_s
std::string table(const std::string& name, double start_s, const std::vector<double>& errors_ps)
{
    std::string text = "# time_s error_ps mean_ps\n";
    char row[96];
    for (size_t k = 0; k < errors_ps.size(); ++k) {
        std::snprintf(row, sizeof row, "%.12e %.6f 0\n", start_s + 10e-9 * double(k), errors_ps[k]);
        text += row;
    }
    return check::write_text(name, text);
}

std::vector<std::string> compare_args(const std::string& a, const std::string& b, const std::string& step)
{
    return {"compare", a, "--with", b, "--step-ps", step};
}

// 30 cycles of zero error with one block of 12 at the given height
std::vector<double> block_at(size_t first, double height)
{
    std::vector<double> errors(30, 0.0);
    for (size_t k = first; k < first + 12 && k < errors.size(); ++k)
        errors[k] = height;
    return errors;
}

}

CASE(compare_known_difference)
{
    // a block of 120 ps against none: the 12-cycle means differ by 120 ps at most
    std::string zero = table("zero.txt", 20e-9, std::vector<double>(30, 0.0));
    std::string bump = table("bump.txt", 20e-9, block_at(5, 120));
    auto run = check::meas(compare_args(zero, bump, "1000"));
    expect(run.status == 0, run.err);
    expect_near(run.value("compare_error_pct"), 12, 1e-6, "share of the step");
    expect_near(run.value("compare_cycles"), 30, 0, "pairs");
    expect_near(run.value("compare_worst_cycle"), 16, 0, "last cycle of the block");
}

CASE(compare_either_order_and_sign)
{
    std::string zero = table("zero2.txt", 20e-9, std::vector<double>(30, 0.0));
    std::string dip = table("dip.txt", 20e-9, block_at(5, -120));
    auto forward = check::meas(compare_args(zero, dip, "-1000"));
    auto backward = check::meas(compare_args(dip, zero, "1000"));
    expect(forward.status == 0 && backward.status == 0, forward.err + backward.err);
    expect_near(forward.value("compare_error_pct"), 12, 1e-6, "forward");
    expect_near(backward.value("compare_error_pct"), 12, 1e-6, "backward");
}

CASE(compare_picks_larger_block_in_both_orders)
{
    // two differences of 60 and 180 ps, in either order along the run
    std::vector<double> small_first(40, 0.0), large_first(40, 0.0);
    for (size_t k = 2; k < 14; ++k) {
        small_first[k] = 60;
        large_first[k] = 180;
    }
    for (size_t k = 24; k < 36; ++k) {
        small_first[k] = 180;
        large_first[k] = 60;
    }
    std::string zero = table("zero40.txt", 0, std::vector<double>(40, 0.0));
    auto a = check::meas(compare_args(zero, table("small_first.txt", 0, small_first), "1000"));
    auto b = check::meas(compare_args(zero, table("large_first.txt", 0, large_first), "1000"));
    expect(a.status == 0 && b.status == 0, a.err + b.err);
    expect_near(a.value("compare_error_pct"), 18, 1e-6, "larger block last");
    expect_near(b.value("compare_error_pct"), 18, 1e-6, "larger block first");
    expect_near(a.value("compare_worst_cycle"), 35, 0, "worst at the end");
    expect_near(b.value("compare_worst_cycle"), 13, 0, "worst at the start");
}

CASE(compare_aligns_from_start_times)
{
    // the second run starts 3 rows later in its own time; --from-with skips them
    std::vector<double> late(33, 500.0);
    for (size_t k = 3; k < 33; ++k)
        late[k] = block_at(5, 120)[k - 3];
    std::string zero = table("zero3.txt", 20e-9, std::vector<double>(30, 0.0));
    std::string shifted = table("shifted.txt", 0, late);
    auto run = check::meas({"compare", zero, "--with", shifted, "--step-ps", "1000", "--from-with", "25e-9"});
    expect(run.status == 0, run.err);
    expect_near(run.value("compare_error_pct"), 12, 1e-6, "after alignment");
}

CASE(compare_bad_inputs_fail)
{
    std::string zero = table("zero4.txt", 0, std::vector<double>(30, 0.0));
    check::expect_failure(compare_args(zero, "no_such_table.txt", "1000"), "cannot read");
    std::string garbled = check::write_text("garbled_table.txt", "# time_s error_ps mean_ps\n1e-9 12.0\n");
    check::expect_failure(compare_args(zero, garbled, "1000"), "expected");
    std::string short_table = table("short_table.txt", 0, std::vector<double>(8, 0.0));
    check::expect_failure(compare_args(zero, short_table, "1000"), "fewer than one mean");
    check::expect_failure(compare_args(zero, zero, "0"), "non-zero");
}

namespace {

// A lock table with a zero-node column rising by slope_v a row from start_v
std::string zero_table(const std::string& name, double start_v, double slope_v, size_t rows)
{
    std::string text = "# time_s error_ps mean_ps zero_v\n";
    char row[128];
    for (size_t k = 0; k < rows; ++k) {
        std::snprintf(row, sizeof row, "%.12e 0 0 %.9f\n", 10e-9 * double(k + 1), start_v + slope_v * double(k));
        text += row;
    }
    return check::write_text(name, text);
}

std::vector<std::string> zero_args(const std::string& a, const std::string& b)
{
    return {"compare", a, "--with", b, "--step-ps", "1000", "--zero"};
}

}

CASE(compare_zero_against_itself)
{
    // a different starting voltage alone does not count
    std::string a = zero_table("zero_a.txt", 0.56, 1e-4, 14);
    std::string b = zero_table("zero_b.txt", 0.58, 1e-4, 14);
    auto run = check::meas(zero_args(a, b));
    expect(run.status == 0, run.err);
    expect_near(run.value("compare_zero_pct"), 0, 1e-6, "same trajectory");
    expect_near(run.value("compare_zero_change_mv"), 1.3, 1e-6, "own change");
    expect_near(run.value("compare_error_pct"), 0, 1e-6, "worst of both");
}

CASE(compare_zero_twice_the_slope_in_both_orders)
{
    // against twice its slope a run differs by its whole change; the steeper run against
    // the shallower differs by half of its own
    std::string shallow = zero_table("zero_shallow.txt", 0.56, 1e-4, 14);
    std::string steep = zero_table("zero_steep.txt", 0.56, 2e-4, 14);
    auto forward = check::meas(zero_args(shallow, steep));
    auto backward = check::meas(zero_args(steep, shallow));
    expect(forward.status == 0 && backward.status == 0, forward.err + backward.err);
    expect_near(forward.value("compare_zero_pct"), 100, 1e-4, "shallow first");
    expect_near(backward.value("compare_zero_pct"), 50, 1e-4, "steep first");
    expect_near(forward.value("compare_zero_change_with_mv"), 2.6, 1e-6, "the other run's change");
    expect_near(forward.value("compare_mean_pct"), 0, 1e-6, "equal errors");
    expect_near(forward.value("compare_error_pct"), 100, 1e-4, "worst of both");
    expect_near(forward.value("compare_zero_worst_cycle"), 13, 0, "worst at the end");
}

CASE(compare_zero_falling_run)
{
    // a falling run against one that falls by 1.5 times as much: a share of 50 %
    std::string fall = zero_table("zero_fall.txt", 0.56, -1e-4, 14);
    std::string faster = zero_table("zero_faster.txt", 0.56, -1.5e-4, 14);
    auto run = check::meas(zero_args(fall, faster));
    expect(run.status == 0, run.err);
    expect_near(run.value("compare_zero_pct"), 50, 1e-4, "falling");
    expect_near(run.value("compare_zero_change_mv"), -1.3, 1e-6, "own change");
}

CASE(compare_zero_bad_inputs_fail)
{
    std::string with = zero_table("zero_with.txt", 0.56, 1e-4, 14);
    std::string without = table("zero_without.txt", 10e-9, std::vector<double>(14, 0.0));
    check::expect_failure(zero_args(with, without), "no zero-node column");
    check::expect_failure(zero_args(without, with), "no zero-node column");
    std::string flat = zero_table("zero_flat.txt", 0.56, 0, 14);
    check::expect_failure(zero_args(flat, with), "does not move");
    std::string mixed = check::write_text("zero_mixed.txt", "1e-8 0 0 0.56\n2e-8 0 0\n");
    check::expect_failure(zero_args(mixed, with), "comes and goes");
    std::string garbled = check::write_text("zero_garbled.txt", "1e-8 0 0 0.56\n2e-8 0 0 nan\n");
    check::expect_failure(zero_args(garbled, with), "expected");
    std::string extra = check::write_text("zero_extra.txt", "1e-8 0 0 0.56 7\n");
    check::expect_failure(zero_args(extra, with), "expected");
}
