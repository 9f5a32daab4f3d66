"""Tests of the results generator on recorded sign-off reports.

The reports in tests/cases/results were recorded by `signoff run tests/cases/results/NAME.toml -j 1`
on the bias bench, and each test that needs a broken or incomplete run edits a copy of them.
"""

import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import results  # noqa: E402

ROOT = os.path.join(HERE, "..", "..")
CASES = os.path.join(ROOT, "tests", "cases", "results")


def run(reports, *extra, commit="0123abc"):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = results.main(["--commit", commit, "--reports", reports, "--configs", CASES, "--root", ROOT]
                              + list(extra))
    return status, output.getvalue(), errors.getvalue()


def cells(markdown, row):
    for line in markdown.splitlines():
        if line.startswith(f"| {row} ("):
            return [entry.strip() for entry in line.strip("|").split("|")]
    raise AssertionError(f"no row {row}")


class Copy(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in ("amelok", "combiner"):
            shutil.copytree(os.path.join(CASES, name), os.path.join(self.folder, name))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def path(self, *parts):
        return os.path.join(self.folder, *parts)

    def edit_values(self, name, change):
        path = self.path(name, "spec", "values.csv")
        with open(path) as file:
            lines = file.read().splitlines()
        with open(path, "w") as file:
            file.write("\n".join(change(lines)) + "\n")

    def edit_report(self, name, change):
        path = self.path(name, "report.json")
        with open(path) as file:
            report = json.load(file)
        change(report)
        with open(path, "w") as file:
            json.dump(report, file)


class RecordedRun(unittest.TestCase):
    def test_every_corner_in_its_own_column(self):
        status, output, errors = run(CASES)
        self.assertEqual(status, 0, errors)
        self.assertEqual(cells(output, "bias_power"),
                         ["bias_power (mW)", "at most 1", "0.1679", "0.1935", "0.1604", "bias", "schematic"])

    def test_corners_not_held(self):
        output = run(CASES)[1]
        self.assertEqual(cells(output, "tail_current")[1:5], ["1 to 100", "19.74", "n/a", "n/a"])

    def test_temperature_ends(self):
        output = run(CASES)[1]
        self.assertEqual(cells(output, "vpre_ends")[1:5],
                         ["at least 0.5 at -40 and 125 C", "n/a", "0.575 at -40 C, 0.5759 at 125 C", "n/a"])
        self.assertEqual(cells(output, "vpre_swing")[4], "0.5754 at -40 C, 0.5765 at 125 C")
        self.assertIn("vpre_swing (V), combiner configuration", output)

    def test_worst_sample_by_the_limit_side(self):
        output = run(CASES)[1]
        self.assertEqual(cells(output, "vpre_low_samples")[2], "0.5738 (worst of 3 samples)")
        self.assertEqual(cells(output, "vpre_high_samples")[2], "0.5748 (worst of 3 samples)")

    def test_stretch_row(self):
        output = run(CASES)[1]
        self.assertEqual(cells(output, "disabled_current")[:5],
                         ["disabled_current (uA, stretch)", "at most 0.001", "0.007211", "0.1048", "0.001034"])

    def test_names_the_commit_and_the_verdicts(self):
        output = run(CASES, commit="9f8e7d6")[1]
        self.assertIn("CI run of commit 9f8e7d6", output)
        self.assertIn("the chip's configuration ended SIGNOFF FAIL", output)
        self.assertIn("the combiner core's SIGNOFF FAIL", output)

    def test_restructured_text(self):
        status, output, _ = run(CASES, "--format", "rst")
        self.assertEqual(status, 0)
        self.assertIn(".. list-table::", output)
        self.assertIn("   * - bias_power (mW)\n     - at most 1\n     - 0.1679\n     - 0.1935\n     - 0.1604\n",
                      output)


class Numbers(unittest.TestCase):
    def test_four_digits(self):
        self.assertEqual(results.number(437.649), "437.6")
        self.assertEqual(results.number(-47.2149), "-47.21")
        self.assertEqual(results.number(0.0), "0")
        self.assertEqual(results.number(12227.4), "12227")


class SampleOrder(Copy):
    def test_worst_in_both_orders(self):
        def reverse_samples(lines):
            samples = [line for line in lines if "sample" in line]
            return [line for line in lines if "sample" not in line] + samples[::-1]
        self.edit_values("amelok", reverse_samples)
        status, output, _ = run(self.folder)
        self.assertEqual(status, 0)
        self.assertEqual(cells(output, "vpre_low_samples")[2], "0.5738 (worst of 3 samples)")
        self.assertEqual(cells(output, "vpre_high_samples")[2], "0.5748 (worst of 3 samples)")


class MissingFigures(Copy):
    def test_row_without_figures(self):
        self.edit_values("amelok", lambda lines: [line for line in lines if not line.startswith("tail_current,")])
        self.edit_report("amelok", lambda report: report["figures"].pop("spec.tail_current"))
        status, output, errors = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(cells(output, "tail_current")[2:], ["no figure", "n/a", "n/a", "bias", "not run"])
        self.assertIn("no figure for tail_current at tt", errors)

    def test_one_corner_without_a_figure(self):
        self.edit_values("amelok", lambda lines: [line for line in lines if not line.startswith("bias_power,slow")])
        self.edit_report("amelok", lambda report: report["figures"].update({"spec.bias_power": 0.167887}))
        status, output, errors = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(cells(output, "bias_power")[2:5], ["0.1679", "no figure", "0.1604"])
        self.assertIn("no figure for bias_power at slow", errors)

    def test_one_temperature_without_a_figure(self):
        self.edit_values("combiner", lambda lines: [line for line in lines
                                                    if not line.startswith("vpre_swing,fast temp=125")])
        status, output, _ = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(cells(output, "vpre_swing")[4], "0.5754 at -40 C, no figure at 125 C")

    def test_a_sample_short(self):
        self.edit_values("amelok", lambda lines: [line for line in lines
                                                  if not line.startswith("vpre_high_samples,tt sample 3")])
        self.edit_report("amelok", lambda report: report["figures"].update({"spec.vpre_high_samples": 0.574247}))
        status, output, _ = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(cells(output, "vpre_high_samples")[2], "0.5742 (2 of 3 samples)")


class BrokenInput(Copy):
    def refused(self, message, *extra):
        status, output, errors = run(self.folder, *extra)
        self.assertEqual(status, 2)
        self.assertEqual(output, "")
        self.assertIn(message, errors)

    def test_missing_report(self):
        os.remove(self.path("combiner", "report.json"))
        self.refused("cannot read")

    def test_truncated_report(self):
        path = self.path("amelok", "report.json")
        with open(path) as file:
            text = file.read()
        with open(path, "w") as file:
            file.write(text[: len(text) // 2])
        self.refused("cannot read")

    def test_missing_values(self):
        os.remove(self.path("amelok", "spec", "values.csv"))
        self.refused("cannot read")

    def test_garbled_value(self):
        self.edit_values("amelok", lambda lines: [line.replace("0.193491", "0.19x") for line in lines])
        self.refused("is not a number")

    def test_short_line(self):
        self.edit_values("amelok", lambda lines: lines + ["bias_power,tt"])
        self.refused("2 fields where 5 were expected")

    def test_worst_figure_that_is_no_value(self):
        self.edit_report("amelok", lambda report: report["figures"].update({"spec.bias_power": 0.386982}))
        self.refused("the worst figure of bias_power is none of its values")

    def test_unit_that_the_limits_do_not_give(self):
        self.edit_values("amelok", lambda lines: [line.replace(",mW,", ",W,") for line in lines])
        self.refused("unit W where the limits give mW")

    def test_row_the_limits_lack(self):
        self.edit_values("amelok", lambda lines: lines + ["other_row,tt,1.0,V,schematic"])
        self.refused("row other_row is not in the limits")

    def test_partial_run(self):
        self.edit_report("amelok", lambda report: report.update({"verdict": "PARTIAL"}))
        self.refused("is not that of a whole run")

    def test_report_of_another_configuration(self):
        self.edit_report("combiner", lambda report: report.update({"name": "amelok"}))
        self.refused("is not the report of configuration combiner")

    def test_missing_configuration(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = results.main(["--commit", "0123abc", "--reports", self.folder, "--configs", self.folder,
                                   "--root", ROOT])
        self.assertEqual(status, 2)
        self.assertIn("cannot read", errors.getvalue())

    def test_commit_is_required(self):
        status, _, errors = run(self.folder, commit="HEAD")
        self.assertEqual(status, 2)
        self.assertIn("is not a commit hash", errors)


class Carried(Copy):
    def write(self, name, text):
        path = self.path(name)
        with open(path, "w") as file:
            file.write(text)
        return path

    def read(self, path):
        with open(path) as file:
            return file.read()

    def test_between_the_markers_and_again(self):
        path = self.write("page.md", "# Title\n\n<!-- results: begin -->\nstale table\n<!-- results: end -->\n\nAfter.\n")
        self.assertEqual(run(CASES, "--into", path)[0], 0)
        first = self.read(path)
        self.assertNotIn("stale table", first)
        self.assertTrue(first.startswith("# Title\n\n<!-- results: begin -->\n\nGenerated by"))
        self.assertTrue(first.endswith("<!-- results: end -->\n\nAfter.\n"))
        run(CASES, "--into", path)
        self.assertEqual(self.read(path), first)

    def test_restructured_page(self):
        path = self.write("page.rst", "Results\n-------\n\n.. results: begin\n\n.. results: end\n")
        self.assertEqual(run(CASES, "--into", path)[0], 0)
        self.assertIn("   * - bias_power (mW)", self.read(path))

    def test_page_without_markers_is_left_alone(self):
        text = "# Title\n\nNo markers here.\n"
        path = self.write("page.md", text)
        status, _, errors = run(CASES, "--into", path)
        self.assertEqual(status, 2)
        self.assertIn("needs one line", errors)
        self.assertEqual(self.read(path), text)


class ProjectConfigurations(unittest.TestCase):
    def configuration(self, name):
        return results.read_configuration(os.path.join(ROOT, "signoff", f"{name}.toml"), ROOT, name)

    def test_reads_the_specification(self):
        chip, core = self.configuration("amelok"), self.configuration("combiner")
        names = [row.name for row in chip.rows]
        self.assertIn("loop_bandwidth", names)
        self.assertIn("logic_power", names)
        self.assertEqual([row.name for row in core.rows], ["core_swing"])
        ring_spur = chip.rows[names.index("ring_spur")]
        self.assertEqual(results.limit(ring_spur), "at most -35, 10 mismatch samples")

    def test_drawn_core_by_bench(self):
        chip, core = self.configuration("amelok"), self.configuration("combiner")
        rows = {row.name: row for row in chip.rows}
        for name in ("range_low", "ref_spur", "model_agreement", "loop_bandwidth"):
            rows[name].values = [("tt", (), None, 1.0, "configured")]
        self.assertEqual(results.source(rows["range_low"], chip), "extracted")
        self.assertEqual(results.source(rows["ref_spur"], chip), "schematic")
        self.assertEqual(results.source(rows["model_agreement"], chip), "model against extracted")
        self.assertEqual(results.source(rows["loop_bandwidth"], chip), "model")
        self.assertEqual(results.source(rows["logic_bench"], chip), "RTL")
        core.rows[0].values = [("tt", ("temp=-40",), None, 1.0, "configured")]
        self.assertEqual(results.source(core.rows[0], core), "extracted")

    def test_schematic_label_on_a_drawn_bench(self):
        # the CI run of commit aa17a2b labelled the range bench's runs "schematic" while they held
        # the extracted combiner; the configuration decides
        chip = self.configuration("amelok")
        rows = {row.name: row for row in chip.rows}
        for name in ("range_low", "ref_spur", "lock_typical"):
            rows[name].values = [("tt", (), None, 1.0, "schematic")]
        self.assertEqual(results.source(rows["range_low"], chip), "extracted")
        self.assertEqual(results.source(rows["ref_spur"], chip), "schematic")
        self.assertIn("settling run", results.source(rows["lock_typical"], chip))


if __name__ == "__main__":
    unittest.main()
