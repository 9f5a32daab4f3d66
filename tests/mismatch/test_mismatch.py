"""Tests of the mismatch target's reader on the hand-written run folder in tests/cases/mismatch."""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import mismatch  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "mismatch", "run")


class Reader(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        shutil.copytree(CASE, os.path.join(self.folder, "run"))
        self.run_folder = os.path.join(self.folder, "run")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def path(self, bench, seed, name):
        return os.path.join(self.run_folder, "spec", bench, f"slow_sample_{seed}", name)

    def edit(self, bench, seed, name, old, new):
        path = self.path(bench, seed, name)
        with open(path) as file:
            text = file.read()
        self.assertIn(old, text)
        with open(path, "w") as file:
            file.write(text.replace(old, new))

    def read(self, seeds="1 2"):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = mismatch.main([self.run_folder, "--corner", "slow", "--seeds", seeds])
        return status, output.getvalue(), errors.getvalue()

    def swap_samples(self):
        for bench in ("cp", "pump"):
            first, second = (os.path.join(self.run_folder, "spec", bench, f"slow_sample_{seed}") for seed in (1, 2))
            for name in ("run.log", "command.log"):
                if os.path.exists(os.path.join(first, name)):
                    os.rename(os.path.join(first, name), os.path.join(self.folder, "held"))
                    os.rename(os.path.join(second, name), os.path.join(first, name))
                    os.rename(os.path.join(self.folder, "held"), os.path.join(second, name))

    def assert_fails(self, says, seeds="1 2"):
        status, _, errors = self.read(seeds)
        self.assertEqual(status, 1)
        self.assertIn(says, errors)

    # known answers
    def test_table(self):
        status, output, errors = self.read()
        self.assertEqual(status, 0, errors)
        rows = [line.split() for line in output.splitlines()[1:3]]
        self.assertEqual(rows, [["1", "1", "0.500", "-72.50"], ["2", "2", "-0.700", "-80.00"]])

    def test_worst_mismatch_by_magnitude_with_its_sign(self):
        _, output, _ = self.read()
        self.assertIn("worst_mismatch_worst_pct = -0.700 (sample 2, seed 2)", output)

    def test_worst_spur_is_the_highest(self):
        _, output, _ = self.read()
        self.assertIn("worst_ref_spur_dbc = -72.50 (sample 1, seed 1)", output)

    def test_worst_in_the_other_order(self):
        self.swap_samples()
        status, output, errors = self.read()
        self.assertEqual(status, 0, errors)
        self.assertIn("worst_mismatch_worst_pct = -0.700 (sample 1, seed 1)", output)
        self.assertIn("worst_ref_spur_dbc = -72.50 (sample 2, seed 2)", output)

    def test_worst_helper_both_orders(self):
        self.assertEqual(mismatch.worst([0.5, -0.7], "magnitude"), 1)
        self.assertEqual(mismatch.worst([-0.7, 0.5], "magnitude"), 0)
        self.assertEqual(mismatch.worst([-80.0, -72.5], "highest"), 1)
        self.assertEqual(mismatch.worst([-72.5, -80.0], "highest"), 0)

    # missing or garbled runs
    def test_missing_sample(self):
        self.assert_fails("seed 3, cp: no run folder", "1 2 3")

    def test_missing_log(self):
        os.remove(self.path("pump", 2, "command.log"))
        self.assert_fails("seed 2, pump: no command.log or run.log")

    def test_missing_figure(self):
        self.edit("cp", 1, "run.log", "mismatch_worst_pct = 0.5\n", "")
        self.assert_fails("prints no mismatch_worst_pct")

    def test_garbled_figure(self):
        self.edit("pump", 1, "command.log", "ref_spur_dbc = -72.50", "ref_spur_dbc = -72.5x")
        self.assert_fails("prints ref_spur_dbc = '-72.5x'")

    def test_nan_figure(self):
        self.edit("cp", 2, "run.log", "mismatch_worst_pct = -0.7", "mismatch_worst_pct = nan")
        self.assert_fails("prints mismatch_worst_pct = nan")

    def test_repeated_figure(self):
        self.edit("pump", 2, "command.log", "ref_spur_dbc = -80.00\n", "ref_spur_dbc = -80.00\nref_spur_dbc = -90.00\n")
        self.assert_fails("prints ref_spur_dbc 2 times")

    def test_wrong_seed(self):
        self.edit("pump", 2, "header.spice", ".option seed=2", ".option seed=12")
        self.assert_fails("sets seed 12, not 2")

    def test_no_mismatch_models(self):
        self.edit("cp", 1, "run.sp", "mos_ss_mismatch", "mos_ss")
        self.assert_fails("seed 1, cp: ")
        self.assert_fails("loads no mismatch models")

    def test_bad_seed_list(self):
        for seeds in ("", "1 1", "1 x", "0 1"):
            with self.subTest(seeds=seeds):
                status, _, errors = self.read(seeds)
                self.assertEqual(status, 2)
                self.assertIn("is not a list of distinct seeds", errors)


if __name__ == "__main__":
    unittest.main()
