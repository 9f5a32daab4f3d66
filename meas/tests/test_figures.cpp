#include <string>
#include <vector>

#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

std::string scores()
{
    return check::case_dir + "/scores.txt";
}

std::string bad_scores()
{
    return check::case_dir + "/scores_bad.txt";
}

std::vector<std::string> with_keys(const std::string& command, const std::string& path,
                                   const std::vector<std::string>& keys, const std::string& name)
{
    std::vector<std::string> args = {command, path};
    for (const auto& key : keys) {
        args.push_back("--key");
        args.push_back(key);
    }
    args.push_back("--name");
    args.push_back(name);
    return args;
}

const std::vector<std::string> model_keys = {"step_compare_mean_pct", "step_compare_zero_pct", "lag_compare_mean_pct",
                                             "lag_compare_zero_pct"};

}

CASE(worst_of_model_scores)
{
    auto run = check::meas(with_keys("worst", scores(), model_keys, "model_error_pct"));
    expect(run.status == 0, run.err);
    expect(run.out == "model_error_pct = 12.1250\n", "output '" + run.out + "'");
}

CASE(worst_in_both_orders)
{
    auto up = check::meas(with_keys("worst", scores(), {"step_compare_mean_pct", "step_compare_zero_pct"}, "w"));
    auto down = check::meas(with_keys("worst", scores(), {"step_compare_zero_pct", "step_compare_mean_pct"}, "w"));
    expect(up.status == 0 && down.status == 0, up.err + down.err);
    expect_near(up.value("w"), 7.5, 0, "larger last");
    expect_near(down.value("w"), 7.5, 0, "larger first");
}

CASE(worst_is_largest_not_largest_size)
{
    // -2 is the larger of -5 and -2, in either order
    auto a = check::meas(with_keys("worst", scores(), {"step_offset_pct", "lag_offset_pct"}, "w"));
    auto b = check::meas(with_keys("worst", scores(), {"lag_offset_pct", "step_offset_pct"}, "w"));
    expect(a.status == 0 && b.status == 0, a.err + b.err);
    expect(a.out == "w = -2.0000\n", "output '" + a.out + "'");
    expect(b.out == "w = -2.0000\n", "output '" + b.out + "'");
}

CASE(worst_bad_scores_fail)
{
    for (const char* key : {"nan_pct", "inf_pct", "garbled_pct", "empty_pct", "extra_pct"}) {
        check::expect_failure(with_keys("worst", bad_scores(), {"good_pct", key}, "w"), "not a finite number");
        check::expect_failure(with_keys("worst", bad_scores(), {key, "good_pct"}, "w"), "not a finite number");
    }
    check::expect_failure(with_keys("worst", bad_scores(), {"good_pct", "twice_pct"}, "w"), "appears twice");
    check::expect_failure(with_keys("worst", bad_scores(), {"good_pct", "absent_pct"}, "w"), "no absent_pct");
    check::expect_failure(with_keys("worst", scores(), {"step_compare_mean_pct", "step_compare_mean_pct"}, "w"),
                          "given twice");
    check::expect_failure(with_keys("worst", scores(), {}, "w"), "--key");
    check::expect_failure({"worst", scores(), "--key", "step_compare_mean_pct"}, "--name");
    check::expect_failure(with_keys("worst", check::case_dir + "/no_such_scores.txt", model_keys, "w"), "cannot read");
    check::expect_failure(with_keys("worst", check::case_dir + "/empty.txt", model_keys, "w"), "no step_compare");
}

CASE(sum_of_counts_prints_an_integer)
{
    auto none = check::meas(with_keys("sum", scores(), {"step_count_mismatches"}, "count_mismatches"));
    auto both = check::meas(with_keys("sum", scores(), {"step_count_mismatches", "lag_count_mismatches"},
                                      "count_mismatches"));
    expect(none.status == 0 && both.status == 0, none.err + both.err);
    expect(none.out == "count_mismatches = 0\n", "output '" + none.out + "'");
    expect(both.out == "count_mismatches = 2\n", "output '" + both.out + "'");
}

CASE(sum_known_answer)
{
    auto run = check::meas(with_keys("sum", scores(), {"step_compare_mean_pct", "step_offset_pct", "lag_compare_mean_pct"},
                                     "total"));
    expect(run.status == 0, run.err);
    expect_near(run.value("total"), 3.25 - 5 + 12.125, 1e-9, "sum");
    check::expect_failure(with_keys("sum", scores(), {"step_count_mismatches", "mid_count_mismatches"}, "n"),
                          "no mid_count_mismatches");
    check::expect_failure(with_keys("sum", bad_scores(), {"good_pct", "nan_pct"}, "n"), "not a finite number");
}

CASE(difference_known_answer_both_ways)
{
    auto run = check::meas({"difference", scores(), "--key", "step_zero_change_mv", "--less", "lag_zero_change_mv",
                            "--name", "correction_mv"});
    auto back = check::meas({"difference", scores(), "--key", "lag_zero_change_mv", "--less", "step_zero_change_mv",
                             "--name", "correction_mv"});
    expect(run.status == 0 && back.status == 0, run.err + back.err);
    expect(run.out == "correction_mv = 2.966620\n", "output '" + run.out + "'");
    expect(back.out == "correction_mv = -2.966620\n", "output '" + back.out + "'");
}

CASE(difference_bad_inputs_fail)
{
    check::expect_failure({"difference", scores(), "--key", "step_zero_change_mv", "--less", "mid_zero_change_mv",
                           "--name", "c"}, "no mid_zero_change_mv");
    check::expect_failure({"difference", scores(), "--key", "mid_zero_change_mv", "--less", "lag_zero_change_mv",
                           "--name", "c"}, "no mid_zero_change_mv");
    check::expect_failure({"difference", scores(), "--key", "step_zero_change_mv", "--name", "c"}, "--less");
    check::expect_failure({"difference", bad_scores(), "--key", "good_pct", "--less", "twice_pct", "--name", "c"},
                          "appears twice");
    check::expect_failure({"difference", bad_scores(), "--key", "inf_pct", "--less", "good_pct", "--name", "c"},
                          "not a finite number");
}
