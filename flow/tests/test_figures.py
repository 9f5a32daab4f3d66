"""Tests of the flow's figures against reports with known answers."""

import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run_main(drc, slow, fast, typical, locked="locked_a.txt", vcd="locked_a.vcd",
             power="power_a.rpt"):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = figures.main(["--drc", case(drc), "--slow", case(slow),
                               "--fast", case(fast), "--typical", case(typical),
                               "--locked", case(locked), "--vcd", case(vcd),
                               "--power", case(power)])
    printed = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        printed[name] = value
    return status, printed, errors.getvalue()


class DrcReport(unittest.TestCase):
    def test_counts_each_violation(self):
        self.assertEqual(figures.drc_violations(case("drc_two.rpt")), 2)

    def test_empty_report_is_clean(self):
        self.assertEqual(figures.drc_violations(case("drc_clean.rpt")), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.drc_violations(case("drc_garbled.rpt"))

    def test_missing_report_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.drc_violations(case("drc_missing.rpt"))


class CornerReport(unittest.TestCase):
    def test_known_slacks(self):
        self.assertEqual(figures.corner_slacks(case("slow_a.rpt"), "slow"), (-0.3125, 0.0625))

    def test_wrong_corner_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.corner_slacks(case("slow_a.rpt"), "fast")

    def test_missing_hold_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.corner_slacks(case("slow_no_hold.rpt"), "slow")

    def test_unconstrained_endpoints_fail(self):
        with self.assertRaises(figures.ReportError):
            figures.corner_slacks(case("slow_unconstrained.rpt"), "slow")

    def test_session_error_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.corner_slacks(case("slow_error.rpt"), "slow")


class TypicalReport(unittest.TestCase):
    def test_power_in_milliwatts(self):
        self.assertAlmostEqual(figures.typical_figures(case("typ.rpt"))["power_vectorless_mw"], 15.7)

    def test_cells_and_areas(self):
        found = figures.typical_figures(case("typ.rpt"))
        self.assertEqual(found["cells"], 8396)
        self.assertEqual(found["flip_flops"], 977)
        self.assertAlmostEqual(found["core_area_um2"], 272922.0)
        self.assertAlmostEqual(found["cell_area_um2"], 129517.3)

    def test_missing_cell_count_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.typical_figures(case("typ_no_cells.rpt"))


class ActivityPower(unittest.TestCase):
    def test_power_in_milliwatts(self):
        self.assertAlmostEqual(figures.activity_power(case("power_a.rpt")), 2.46)

    def test_pins_without_activity_fail(self):
        with self.assertRaises(figures.ReportError):
            figures.activity_power(case("power_missed.rpt"))

    def test_missing_total_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.activity_power(case("power_no_total.rpt"))

    def test_vectorless_report_is_refused(self):
        with self.assertRaises(figures.ReportError):
            figures.activity_power(case("typ.rpt"))

    def test_missing_report_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.activity_power(case("power_missing.rpt"))


class LockedRun(unittest.TestCase):
    def test_known_record(self):
        run = figures.locked_run(case("locked_a.txt"))
        self.assertAlmostEqual(run["locked_us"], 25.695)
        self.assertAlmostEqual(run["window_us"], 20.0)
        self.assertAlmostEqual(run["window_spread_pct"], 0.2969)

    def test_never_locked_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.locked_run(case("locked_never.txt"))

    def test_lock_drop_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.locked_run(case("locked_drop.txt"))


class Dump(unittest.TestCase):
    def test_window_in_picoseconds(self):
        window_us, changes = figures.vcd_window(case("locked_a.vcd"))
        self.assertAlmostEqual(window_us, 20.0)
        self.assertEqual(changes, 4)

    def test_window_in_ten_nanosecond_steps(self):
        window_us, changes = figures.vcd_window(case("locked_10ns.vcd"))
        self.assertAlmostEqual(window_us, 20.0)
        self.assertEqual(changes, 3)

    def test_empty_file_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.vcd_window(case("locked_empty.vcd"))

    def test_missing_file_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.vcd_window(case("locked_missing.vcd"))

    def test_header_alone_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.vcd_window(case("locked_header.vcd"))

    def test_garbled_time_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.vcd_window(case("locked_garbled.vcd"))

    def test_dump_switched_off_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.vcd_window(case("locked_dumpoff.vcd"))

    def test_no_changes_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.vcd_window(case("locked_still.vcd"))


class Bench(unittest.TestCase):
    def test_worst_setup_at_slow_and_hold_at_fast(self):
        status, printed, _ = run_main("drc_two.rpt", "slow_a.rpt", "fast_a.rpt", "typ.rpt")
        self.assertEqual(status, 0)
        self.assertEqual(printed["drc_violations"], "2")
        self.assertEqual(printed["setup_slack_ns"], "-0.3125")
        self.assertEqual(printed["hold_slack_ns"], "-0.0150")
        self.assertEqual(printed["setup_slack_slow_ns"], "-0.3125")
        self.assertEqual(printed["hold_slack_fast_ns"], "-0.0150")

    def test_worst_setup_at_fast_and_hold_at_slow(self):
        status, printed, _ = run_main("drc_clean.rpt", "slow_b.rpt", "fast_b.rpt", "typ.rpt")
        self.assertEqual(status, 0)
        self.assertEqual(printed["drc_violations"], "0")
        self.assertEqual(printed["setup_slack_ns"], "-0.3125")
        self.assertEqual(printed["hold_slack_ns"], "-0.0150")
        self.assertEqual(printed["setup_slack_fast_ns"], "-0.3125")
        self.assertEqual(printed["hold_slack_slow_ns"], "-0.0150")

    def test_readme_figures(self):
        _, printed, _ = run_main("drc_clean.rpt", "slow_a.rpt", "fast_a.rpt", "typ.rpt")
        self.assertEqual(printed["cells"], "8396")
        self.assertEqual(printed["flip_flops"], "977")
        self.assertEqual(printed["area_um2"], "272922.0")
        self.assertEqual(printed["power_vectorless_mw"], "15.7")
        self.assertEqual(printed["power_mw"], "2.46")
        self.assertEqual(printed["power_window_us"], "20.000")

    def test_short_dump_fails_the_bench(self):
        status, printed, errors = run_main("drc_clean.rpt", "slow_a.rpt", "fast_a.rpt", "typ.rpt",
                                           vcd="locked_short.vcd")
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})
        self.assertIn("10.000 us", errors)

    def test_never_locked_fails_the_bench(self):
        status, printed, _ = run_main("drc_clean.rpt", "slow_a.rpt", "fast_a.rpt", "typ.rpt",
                                      locked="locked_never.txt")
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})

    def test_missing_power_total_fails_the_bench(self):
        status, printed, _ = run_main("drc_clean.rpt", "slow_a.rpt", "fast_a.rpt", "typ.rpt",
                                      power="power_no_total.rpt")
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})

    def test_missing_report_fails_the_bench(self):
        status, printed, errors = run_main("drc_clean.rpt", "slow_a.rpt", "fast_missing.rpt", "typ.rpt")
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})
        self.assertIn("fast_missing.rpt", errors)

    def test_garbled_drc_fails_the_bench(self):
        status, printed, _ = run_main("drc_garbled.rpt", "slow_a.rpt", "fast_a.rpt", "typ.rpt")
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})


if __name__ == "__main__":
    unittest.main()
