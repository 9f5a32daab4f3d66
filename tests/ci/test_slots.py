"""The simulation-slot pool of benches/slots.sh and its use in spice()."""

import os
import pathlib
import signal
import subprocess
import tempfile
import time
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SLOTS = ROOT / "benches" / "slots.sh"
NGSPICE = ROOT / "benches" / "ngspice.sh"


def bash(script, slots=None, folder=None, timeout=60, **options):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("AMELOK_SLOT")}
    if slots is not None:
        environment["AMELOK_SLOTS"] = str(slots)
    if folder is not None:
        environment["AMELOK_SLOT_DIR"] = str(folder)
    environment.update(options.pop("env", {}))
    return subprocess.run(["bash", "-c", f"set -euo pipefail\nsource {SLOTS}\n{script}"], env=environment,
                          capture_output=True, text=True, timeout=timeout, **options)


class Pool(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name) / "slots"

    def tearDown(self):
        self.work.cleanup()

    def make_pool(self, count):
        self.folder.mkdir()
        for index in range(count):
            (self.folder / f"slot{index}").touch()
        (self.folder / "queue").touch()

    def test_two_slots_three_contenders(self):
        self.make_pool(2)
        inside = pathlib.Path(self.work.name) / "inside"
        inside.mkdir()
        contender = f"""slot_take 1
touch {inside}/$BASHPID
ls {inside} | wc -l >> {inside}.counts
sleep 1
rm {inside}/$BASHPID
slot_give"""
        start = time.monotonic()
        runs = [subprocess.Popen(["bash", "-c", f"set -euo pipefail\nsource {SLOTS}\n{contender}"],
                                 env=dict(os.environ, AMELOK_SLOTS="2", AMELOK_SLOT_DIR=str(self.folder)))
                for _ in range(3)]
        self.assertEqual([run.wait(timeout=60) for run in runs], [0, 0, 0])
        counts = [int(line) for line in pathlib.Path(f"{inside}.counts").read_text().split()]
        self.assertEqual(len(counts), 3)
        self.assertEqual(max(counts), 2)
        # the third waits for a slot, so the three take at least two holding times
        self.assertGreaterEqual(time.monotonic() - start, 2.0)

    def test_two_at_once_waits_for_both(self):
        self.make_pool(2)
        holder = subprocess.Popen(["bash", "-c", f"source {SLOTS}\nslot_take 1\nsleep 2\nslot_give"],
                                  env=dict(os.environ, AMELOK_SLOTS="2", AMELOK_SLOT_DIR=str(self.folder)))
        time.sleep(0.5)
        start = time.monotonic()
        done = bash('slot_take 2\necho "held ${#slot_fds[@]}"\nslot_give', slots=2, folder=self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("held 2", done.stdout)
        self.assertGreaterEqual(time.monotonic() - start, 1.0)
        self.assertEqual(holder.wait(timeout=30), 0)

    def test_killed_run_frees_its_slot(self):
        self.make_pool(1)
        holder = subprocess.Popen(["bash", "-c", f"source {SLOTS}\nslot_take 1\nsleep 60\nslot_give"],
                                  env=dict(os.environ, AMELOK_SLOTS="1", AMELOK_SLOT_DIR=str(self.folder)),
                                  process_group=0)
        time.sleep(0.5)
        blocked = bash("flock -n $AMELOK_SLOT_DIR/slot0 true", slots=1, folder=self.folder)
        self.assertNotEqual(blocked.returncode, 0)
        os.killpg(holder.pid, signal.SIGKILL)
        holder.wait()
        done = bash('slot_take 1\necho "held ${#slot_fds[@]}"', slots=1, folder=self.folder, timeout=10)
        self.assertIn("held 1", done.stdout)

    def test_no_pool_takes_nothing(self):
        done = bash('slot_take 2\necho "held ${#slot_fds[@]}"')
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("held 0", done.stdout)

    def test_missing_folder_fails(self):
        done = bash("slot_take 1", slots=2, folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("is not a folder", done.stderr)
        done = bash("slot_take 1", slots=2, folder="")
        self.assertNotEqual(done.returncode, 0)

    def test_missing_or_unusable_slot_fails(self):
        self.make_pool(2)
        (self.folder / "slot1").unlink()
        (self.folder / "slot0").unlink()
        (self.folder / "slot0").mkdir()
        for count in ("2", "3"):
            with self.subTest(count=count):
                done = bash("slot_take 1", slots=count, folder=self.folder)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("slot0 is missing or cannot be opened", done.stderr)

    def test_garbled_count_fails(self):
        self.make_pool(2)
        for count in ("two", "0", "-1", "2.5"):
            with self.subTest(count=count):
                done = bash("slot_take 1", slots=count, folder=self.folder)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("not a count", done.stderr)


class Spice(unittest.TestCase):
    """spice() holds one slot while ngspice runs, and gives it back."""

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.place = pathlib.Path(self.work.name)
        self.folder = self.place / "slots"
        self.folder.mkdir()
        (self.folder / "slot0").touch()
        (self.folder / "queue").touch()
        tools = self.place / "tools"
        tools.mkdir()
        # stands in for ngspice: reports whether the only slot was free while it ran
        fake = tools / "ngspice"
        fake.write_text('#!/usr/bin/env bash\nif flock -n "$AMELOK_SLOT_DIR/slot0" true; then echo "slot free"; '
                        'else echo "slot held"; fi\n')
        fake.chmod(0o755)
        (self.place / "deck.sp").write_text("* deck\n")
        self.path = f"{tools}:{os.environ['PATH']}"

    def tearDown(self):
        self.work.cleanup()

    def run_spice(self, folder):
        return subprocess.run(["bash", "-c", f"set -euo pipefail\nsource {NGSPICE}\nspice deck\n"
                               'flock -n "$AMELOK_SLOT_DIR/slot0" true && echo "free after"'],
                              cwd=self.place, capture_output=True, text=True, timeout=30,
                              env=dict(os.environ, PATH=self.path, AMELOK_SLOTS="1", AMELOK_SLOT_DIR=str(folder)))

    def test_slot_held_while_ngspice_runs(self):
        done = self.run_spice(self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual((self.place / "deck.log").read_text(), "slot held\n")
        self.assertIn("free after", done.stdout)

    def test_missing_pool_fails_the_bench(self):
        done = self.run_spice(self.place / "nowhere")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no simulation slot for deck", done.stderr)
        self.assertFalse((self.place / "deck.log").exists())


if __name__ == "__main__":
    unittest.main()
