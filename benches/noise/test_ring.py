"""Known answers for the noise bench's processing."""

import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ring  # noqa: E402

PERIOD = 1.9e-9


def wave(times, delay_of):
    """A clean sine between 0 and 0.8 V, delayed by delay_of(t)."""
    return [0.4 + 0.4 * math.sin(2 * math.pi * (t - delay_of(t)) / PERIOD) for t in times]


def grid(stop, step=PERIOD / 200):
    return [n * step for n in range(int(stop / step) + 1)]


class Crossings(unittest.TestCase):
    def test_sine(self):
        times = grid(5 * PERIOD)
        rises = ring.crossings(times, wave(times, lambda t: 0), 0.4, True)
        falls = ring.crossings(times, wave(times, lambda t: 0), 0.4, False)
        self.assertAlmostEqual(rises[1] - rises[0], PERIOD, delta=1e-15)
        self.assertAlmostEqual(falls[0], PERIOD / 2, delta=1e-14)


class Kicks(unittest.TestCase):
    def test_known_shifts(self):
        kicks = [(5.3 * PERIOD, 1e-15), (8.1 * PERIOD, 2e-15), (10.95 * PERIOD, 1e-15)]
        shifts = [0.8e-12, -0.3e-12, 0.1e-12]

        def delay(t):
            return sum(s for (when, _), s in zip(kicks, shifts) if t > when)

        times = grid(14 * PERIOD)
        period, _, results = ring.kick_shifts(times, wave(times, delay), wave(times, lambda t: 0), kicks, 0.4)
        self.assertAlmostEqual(period, PERIOD, delta=1e-15)
        for (phase, h), (when, charge), shift, expected_phase in zip(results, kicks, shifts, (0.3, 0.1, 0.95)):
            self.assertAlmostEqual(h, shift / charge, delta=abs(shift / charge) * 0.01 + 1.0)
            self.assertAlmostEqual(phase, expected_phase, delta=1e-3)

    def test_kicks_too_close(self):
        times = grid(10 * PERIOD)
        with self.assertRaises(ring.BenchError):
            ring.kick_shifts(times, wave(times, lambda t: 0), wave(times, lambda t: 0),
                             [(3 * PERIOD, 1e-15), (4 * PERIOD, 1e-15)], 0.4)

    def test_stopped_ring(self):
        times = grid(10 * PERIOD)
        with self.assertRaises(ring.BenchError):
            ring.kick_shifts(times, [0.1] * len(times), [0.1] * len(times), [(3 * PERIOD, 1e-15)], 0.4)

    def test_rail_step(self):
        # a ring 0.2 % faster after the step, for a 2 uA step: 1000 per ampere
        step_at, speed = 3 * PERIOD, 2e-3
        times = grid(20 * PERIOD)
        kicked = [0.4 + 0.4 * math.sin(2 * math.pi * (t + speed * max(0.0, t - step_at)) / PERIOD) for t in times]
        sens = ring.rail_sensitivity(times, kicked, wave(times, lambda t: 0), step_at, 2e-6, 0.4)
        self.assertAlmostEqual(sens, 1000, delta=10)

    def test_slower_rail_is_negative(self):
        step_at = 3 * PERIOD
        times = grid(20 * PERIOD)
        kicked = [0.4 + 0.4 * math.sin(2 * math.pi * (t - 2e-3 * max(0.0, t - step_at)) / PERIOD) for t in times]
        self.assertLess(ring.rail_sensitivity(times, kicked, wave(times, lambda t: 0), step_at, 2e-6, 0.4), 0)


class Interpolation(unittest.TestCase):
    def test_wraps(self):
        samples = [(0.9, 1.0), (0.1, 3.0), (0.5, 5.0)]
        self.assertAlmostEqual(ring.periodic_interpolate(samples, 0.0), 2.0)
        self.assertAlmostEqual(ring.periodic_interpolate(samples, 0.95), 1.5)
        self.assertAlmostEqual(ring.periodic_interpolate(samples, 0.3), 4.0)


class Spectra(unittest.TestCase):
    freq = [10 ** (3 + n / 10) for n in range(81)]

    def test_white_and_flicker(self):
        density = [2e-24 + 3e-19 / f for f in self.freq]
        white, flicker = ring.fit_spectrum(self.freq, density, 1e4, 1e8)
        self.assertAlmostEqual(white / 2e-24, 1, delta=1e-3)
        self.assertAlmostEqual(flicker / 3e-19, 1, delta=1e-3)

    def test_outside_sweep(self):
        with self.assertRaises(ring.BenchError):
            ring.fit_spectrum(self.freq, [1.0] * len(self.freq), 1e2, 1e8)

    def call(self, argv):
        with tempfile.TemporaryDirectory() as folder:
            out = pathlib.Path(folder) / "out.txt"
            with open(out, "w") as sink:
                stdout, sys.stdout = sys.stdout, sink
                try:
                    code = ring.main(argv[:1] + [self.spectrum(folder)] + argv[1:])
                finally:
                    sys.stdout = stdout
            return code, dict(line.split(" = ") for line in out.read_text().splitlines())

    def test_edge(self):
        # input-referred 1e-16 V^2/Hz white and 1e-12 V^2 flicker, 20 V/ns, 40 ps edges, 100 MHz
        self.spectrum = lambda folder: self.write(folder, [1e-16 + 1e-12 / f for f in self.freq],
                                                  header="frequency inoise_spectrum onoise_spectrum", double=True)
        code, values = self.call(["edge", "--slope", "2e10", "--edge-s", "40e-12", "--rate", "1e8"])
        self.assertEqual(code, 0)
        variance = 1e-16 / (2 * 40e-12) / 4e20
        self.assertAlmostEqual(float(values["sigma_s"]) / math.sqrt(variance), 1, delta=1e-3)
        self.assertAlmostEqual(float(values["white"]) / (2 * variance / 1e8), 1, delta=2e-3)
        self.assertAlmostEqual(float(values["flicker"]) / (1e-12 / 4e20), 1, delta=2e-3)

    def write(self, folder, density, header="frequency onoise_spectrum", double=False):
        path = pathlib.Path(folder) / "spectrum.txt"
        rows = "".join(f"{f} {s} {s * 100}\n" if double else f"{f} {s}\n" for f, s in zip(self.freq, density))
        path.write_text(header + "\n" + rows)
        return str(path)

    def test_resistor(self):
        r, c1, kt4 = 17.7e3, 50e-12, 4 * 1.380649e-23 * 300
        density = [kt4 * r / (r ** 2 + (1 / (2 * math.pi * f * c1)) ** 2) for f in self.freq]
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, density)
            out = pathlib.Path(folder) / "out.txt"
            with open(out, "w") as sink:
                stdout, sys.stdout = sys.stdout, sink
                try:
                    code = ring.main(["resistor", path, "--r", str(r), "--c1", str(c1)])
                finally:
                    sys.stdout = stdout
            self.assertEqual(code, 0)
            values = dict(line.split(" = ") for line in out.read_text().splitlines())
            self.assertAlmostEqual(float(values["white"]) / (kt4 * r), 1, delta=1e-3)

    def test_garbled_and_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "garbled.txt"
            path.write_text("frequency onoise_spectrum\n1e3 1e-20\n1e4 nonsense\n")
            self.assertEqual(ring.main(["current", str(path)]), 1)
            path.write_text("frequency onoise_spectrum\n1e3 1e-20\n1e4\n")
            self.assertEqual(ring.main(["current", str(path)]), 1)
            self.assertEqual(ring.main(["current", str(pathlib.Path(folder) / "missing.txt")]), 1)
            path.write_text("frequency onoise_spectrum\n1e3 1e-20\n1e4 -1e-21\n")
            self.assertEqual(ring.main(["current", str(path)]), 1)


if __name__ == "__main__":
    unittest.main()
