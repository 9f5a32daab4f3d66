"""CI's reading of bench_cpu_minutes and of its parts' times from a recorded run (tests/cases/ci)."""

import contextlib
import importlib.util
import io
import pathlib
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "ci"

spec = importlib.util.spec_from_file_location("bench_cpu", ROOT / ".ci" / "bench_cpu.py")
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def unpack(case, folder):
    """Write the files of a recorded case ('=== PATH' starts each) under folder."""
    path = None
    files = {}
    for line in (CASES / case).read_text().splitlines():
        if line.startswith("=== "):
            path = line[4:]
            files[path] = []
        else:
            files[path].append(line)
    for name, lines in files.items():
        target = pathlib.Path(folder) / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join(lines) + "\n")


class RecordedSignoff(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name)

    def tearDown(self):
        self.work.cleanup()

    def folders(self, *names):
        return [str(self.folder / name) for name in names]

    def test_known_totals(self):
        unpack("signoff.txt", self.folder)
        lines, total = bench_cpu.table(self.folders("amelok", "combiner"))
        self.assertAlmostEqual(total, 27.30, places=6)
        self.assertIn("amelok     model      all runs            11.75", lines)
        self.assertIn("amelok     spur       slow_sample_1        1.40", lines)
        self.assertIn("amelok     rows 14.00, faults 11.10", lines)
        self.assertIn("amelok     fault lpf_resistor_half: model slow 5.00", lines)
        self.assertIn("combiner   rows 2.20, faults 0.00", lines)
        self.assertIn("combiner   fault bank_cap_size reran no bench", lines)

    def test_configurations_in_either_order(self):
        unpack("signoff.txt", self.folder)
        _, forward = bench_cpu.table(self.folders("amelok", "combiner"))
        _, backward = bench_cpu.table(self.folders("combiner", "amelok"))
        self.assertAlmostEqual(forward, backward, places=9)

    def test_missing_figure_fails(self):
        unpack("missing.txt", self.folder)
        with self.assertRaisesRegex(bench_cpu.RecordError, r"pump/tt/command.log: 0 lines"):
            bench_cpu.table(self.folders("amelok"))
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(bench_cpu.main(self.folders("amelok")), 1)
        self.assertIn("pump/tt/command.log", errors.getvalue())

    def test_garbled_figures_fail(self):
        for text, message in (("bench_cpu_minutes = abc\n", "not a number"),
                              ("bench_cpu_minutes = -1.5\n", "is -1.5"),
                              ("bench_cpu_minutes = 1.0\nbench_cpu_minutes = 2.0\n", "2 lines")):
            with self.subTest(text=text):
                unpack("signoff.txt", self.folder)
                (self.folder / "amelok/spec/logic/tt/command.log").write_text(text)
                with self.assertRaisesRegex(bench_cpu.RecordError, message):
                    bench_cpu.table(self.folders("amelok"))

    def test_unfinished_signoff_fails(self):
        unpack("signoff.txt", self.folder)
        (self.folder / "amelok/report.json").unlink()
        with self.assertRaisesRegex(bench_cpu.RecordError, "no report.json"):
            bench_cpu.table(self.folders("amelok"))

    def test_no_runs_fails(self):
        (self.folder / "empty").mkdir()
        (self.folder / "empty/report.json").write_text("{}\n")
        with self.assertRaisesRegex(bench_cpu.RecordError, "no command bench"):
            bench_cpu.table(self.folders("empty"))


class RecordedParts(unittest.TestCase):
    """The parts of a recorded CI run: tools 0.01, build 2.00, make test 2.50, the sign-offs 27.10 and
    3.20 CPU minutes, the script's shell 0.02, in all 34.83."""

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name)
        unpack("signoff.txt", self.folder)
        unpack("parts.txt", self.folder)
        self.cpu = self.folder / "cpu"

    def tearDown(self):
        self.work.cleanup()

    def folders(self, *names):
        return [str(self.folder / name) for name in names]

    def accounts(self, *names):
        return bench_cpu.accounts(self.cpu, self.folders(*(names or ("amelok", "combiner"))))

    def test_known_parts(self):
        lines, total = self.accounts()
        self.assertAlmostEqual(total, 34.83, places=6)
        for line in ("tools (.ci/tools)                               0.01          0.0",
                     "build (make all, make layout)                   2.00          1.2",
                     "make test                                       2.50          1.5",
                     "amelok sign-off outside its bench runs          2.00         30.0",
                     "amelok bench runs of its rows                  14.00",
                     "amelok bench runs of its faults                11.10",
                     "combiner sign-off outside its bench runs        1.00         15.0",
                     "combiner bench runs of its rows                 2.20",
                     "the CI script itself                            0.02",
                     "CI CPU time: 34.83 minutes, the parts above add to 34.83",
                     "CI wall time: 32.5 minutes"):
            self.assertIn(line, lines)

    def test_shares(self):
        lines, _ = self.accounts()
        for line in ("model                          11.75     21",
                     "swing                           2.20     20",
                     "logic and flow                  0.85     15",
                     "range                           0.00     14",
                     "faults                         11.10     16",
                     "build and make test             4.50      4  over",
                     "the shares together: 31.80 CPU minutes against 165"):
            self.assertIn(line, lines)

    def test_bench_over_its_share_or_without_one(self):
        (self.folder / "amelok/spec/model/tt/command.log").write_text("bench_cpu_minutes = 10.00\n")
        (self.folder / "amelok/spec/loop_full/tt").mkdir(parents=True)
        (self.folder / "amelok/spec/loop_full/tt/command.log").write_text("bench_cpu_minutes = 1.00\n")
        # the sign-off's own time grows with them, so the parts still add up
        (self.cpu / "signoff.amelok").write_text("0m0.000s 0m0.000s\n29m36.000s 2m0.000s\nwall 1800\n")
        (self.cpu / "total").write_text("0m1.200s 0m0.000s\n39m18.600s 0m0.000s\nwall 1950\n")
        lines, _ = self.accounts()
        self.assertIn("model                          15.25     21", lines)
        self.assertIn("loop_full                       1.00   none  over", lines)
        self.assertIn("amelok sign-off outside its bench runs          2.00         30.0", lines)

    def test_configurations_in_either_order(self):
        _, forward = self.accounts("amelok", "combiner")
        _, backward = self.accounts("combiner", "amelok")
        self.assertAlmostEqual(forward, backward, places=9)
        lines, _ = self.accounts("combiner", "amelok")
        self.assertIn("amelok sign-off outside its bench runs          2.00         30.0", lines)

    def test_missing_part_fails(self):
        for name in ("total", "tools", "build", "test", "signoff.amelok", "signoff.combiner"):
            with self.subTest(name=name):
                unpack("parts.txt", self.folder)
                (self.cpu / name).unlink()
                with self.assertRaisesRegex(bench_cpu.RecordError, f"cannot read .*cpu/{name}"):
                    self.accounts()

    def test_garbled_part_fails(self):
        for text, message in (("0m1.0s 0m0.0s\nwall 5\n", "2 lines"),
                              ("", "0 lines"),
                              ("1.0 0.5\n0m0.0s 0m0.0s\nwall 5\n", "not a line of times"),
                              ("0m1.0s 0m0.0s\n0mabc 0m0.0s\nwall 5\n", "not a line of times"),
                              ("0m1.0s 0m0.0s\n0m1.0s 0m0.0s\nwall\n", "no wall time"),
                              ("0m1.0s 0m0.0s\n0m1.0s 0m0.0s\n5\n", "no wall time")):
            with self.subTest(text=text):
                (self.cpu / "build").write_text(text)
                with self.assertRaisesRegex(bench_cpu.RecordError, message):
                    self.accounts()

    def test_unmeasured_part_fails(self):
        # a minute of CPU in CI that no part holds, and a minute that the parts hold and CI did not
        for children in ("35m48.600s", "33m48.600s"):
            with self.subTest(children=children):
                (self.cpu / "total").write_text(f"0m1.200s 0m0.000s\n{children} 0m0.000s\nwall 1950\n")
                with self.assertRaisesRegex(bench_cpu.RecordError, "a part is not measured"):
                    self.accounts()

    def test_benches_above_their_signoff_fail(self):
        (self.cpu / "signoff.combiner").write_text("0m0.000s 0m0.000s\n2m0.000s 0m0.000s\nwall 900\n")
        with self.assertRaisesRegex(bench_cpu.RecordError, "combiner: its bench runs report 2.20 CPU minutes, more than the 2.00"):
            self.accounts()

    def test_main_prints_or_fails(self):
        arguments = ["--cpu", str(self.cpu), *self.folders("amelok", "combiner")]
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(bench_cpu.main(arguments), 0)
        self.assertIn("CI CPU time: 34.83 minutes", printed.getvalue())
        self.assertIn("bench CPU minutes in all: 27.30", printed.getvalue())
        (self.cpu / "test").unlink()
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(bench_cpu.main(arguments), 1)
        self.assertIn("cpu/test", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
