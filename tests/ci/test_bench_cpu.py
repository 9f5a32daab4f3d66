"""CI's reading of bench_cpu_minutes from a recorded sign-off (tests/cases/ci)."""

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


if __name__ == "__main__":
    unittest.main()
