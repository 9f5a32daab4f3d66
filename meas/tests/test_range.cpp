#include "check.hpp"

using check::expect;
using check::expect_near;

namespace {

std::string cases(const std::string& name)
{
    return check::case_dir + "/" + name;
}

}

// Every band overlaps its neighbours, the smallest overlap is the fastest pair
CASE(range_all_bands)
{
    auto run = check::meas({"range", cases("bands.txt")});
    expect(run.status == 0, run.err);
    expect_near(run.value("fmin_ghz"), 1.40, 1e-9, "fmin_ghz");
    expect_near(run.value("fmax_ghz"), 2.00, 1e-9, "fmax_ghz");
    expect_near(run.value("overlap_pct"), 100 * 0.04 / 0.15, 1e-6, "overlap_pct");
    expect_near(run.value("band_0_fine_pct"), 100 * 0.20 / 1.90, 1e-6, "band_0_fine_pct");
    expect_near(run.value("band_2_fine_pct"), 100 * 0.18 / 1.61, 1e-6, "band_2_fine_pct");
    expect_near(run.value("band_0_step_pct"), 100 * 0.15 / 1.90, 1e-6, "band_0_step_pct");
    expect_near(run.value("band_2_step_pct"), 100 * 0.13 / 1.61, 1e-6, "band_2_step_pct");
    expect(run.values.count("band_3_step_pct") == 0, "the slowest band has a step");
}

// Band 0 is cut off by a gap, the smallest overlap is the slowest pair
CASE(range_gap_and_order)
{
    auto run = check::meas({"range", cases("bands_gap.txt")});
    expect(run.status == 0, run.err);
    expect_near(run.value("fmin_ghz"), 1.40, 1e-9, "fmin_ghz");
    expect_near(run.value("fmax_ghz"), 1.80, 1e-9, "fmax_ghz");
    expect_near(run.value("overlap_pct"), 100 * 0.04 / 0.13, 1e-6, "overlap_pct");
    expect_near(run.value("band_1_step_pct"), 100 * 0.10 / 1.71, 1e-6, "band_1_step_pct");
}

CASE(range_isolated_band)
{
    auto run = check::meas({"range", cases("bands_gap.txt"), "--target", "1.95e9"});
    expect(run.status == 0, run.err);
    expect_near(run.value("fmin_ghz"), 1.90, 1e-9, "fmin_ghz");
    expect_near(run.value("fmax_ghz"), 2.10, 1e-9, "fmax_ghz");
    expect_near(run.value("overlap_pct"), 0, 0, "overlap_pct");
}

// Frequencies that rise with the code are sorted the same way
CASE(range_rising_codes)
{
    std::string path = check::write_text("bands_rising.txt",
                                         "0 1.40e9 1.56e9\n1 1.52e9 1.70e9\n2 1.66e9 1.84e9\n");
    auto run = check::meas({"range", path});
    expect(run.status == 0, run.err);
    expect_near(run.value("fmin_ghz"), 1.40, 1e-9, "fmin_ghz");
    expect_near(run.value("fmax_ghz"), 1.84, 1e-9, "fmax_ghz");
    expect_near(run.value("band_2_step_pct"), 100 * 0.14 / 1.75, 1e-6, "band_2_step_pct");
    expect(run.values.count("band_0_step_pct") == 0, "the slowest band has a step");
}

CASE(range_target_missed)
{
    auto run = check::meas({"range", cases("bands.txt"), "--target", "1.2e9"});
    expect(run.status != 0, "a missed target exits with 0");
    expect(run.values.count("band_3_fine_pct") == 1, "bands not printed");
    expect(run.values.count("fmin_ghz") == 0, "fmin_ghz printed");
    expect(run.err.find("no band holds") != std::string::npos, run.err);
}

CASE(range_target_in_gap)
{
    auto run = check::meas({"range", cases("bands_gap.txt"), "--target", "1.85e9"});
    expect(run.status != 0, "a target in the gap exits with 0");
}

CASE(range_garbled)
{
    check::expect_failure({"range", cases("bands_garbled.txt")}, "bad row");
}

CASE(range_empty)
{
    check::expect_failure({"range", cases("empty.txt")}, "no bands");
}

CASE(range_duplicate_band)
{
    std::string path = check::write_text("bands_twice.txt", "0 1.8e9 2.0e9\n0 1.6e9 1.7e9\n");
    check::expect_failure({"range", path}, "appears twice");
}
