"""Known answers, worst-of picks in both orders, and bad inputs for benches/measure.py."""

import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def tian_runs(h, zd, zl):
    """The probe readings of a loop whose driver is -h v_l behind zd, loading zl (derived by hand).

    Run 1 (unit series voltage, d minus l): v_l = -zl/D, v_d = v_l + 1. Run 2 (unit current into l):
    the current from d to l is -zl (1 + h)/D, with D = zl (1 + h) + zd. A gate break is zl = inf.
    """
    if zl == math.inf:
        vl1 = -1 / (1 + h)
        return vl1 + 1, vl1, -1
    d = zl * (1 + h) + zd
    vl1 = -zl / d
    return vl1 + 1, vl1, -zl * (1 + h) / d


class TianTest(unittest.TestCase):
    def test_finite_impedances_give_the_return_ratio(self):
        h, zd, zl = 500 * cmath.exp(-0.7j), 1000 + 300j, 2000 - 800j
        t = measure.tian_loop_gain(*tian_runs(h, zd, zl))
        self.assertAlmostEqual(abs(t - h * zl / (zd + zl)), 0, delta=1e-9 * abs(t))

    def test_gate_break_gives_the_driver_gain(self):
        t = measure.tian_loop_gain(*tian_runs(40 * cmath.exp(-1.2j), 500, math.inf))
        self.assertAlmostEqual(abs(t - 40 * cmath.exp(-1.2j)), 0, delta=1e-9)

    def test_sign_of_the_series_source_matters(self):
        vd1, vl1, ip2 = tian_runs(100, 1000, 3000)
        right = measure.tian_loop_gain(vd1, vl1, ip2)
        reversed_current = measure.tian_loop_gain(vd1, vl1, -ip2)
        swapped_sides = measure.tian_loop_gain(vl1, vd1, ip2)
        self.assertAlmostEqual(right.real, 100 * 3000 / 4000, delta=1e-6)
        self.assertGreater(abs(reversed_current - right), 10)
        self.assertGreater(abs(swapped_sides - right), 10)

    def test_a_dead_load_side_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.tian_loop_gain(1, 0, -1)


def two_pole(a, f1, f2, per_decade=40, top=1e10):
    freqs = [10 ** (k / per_decade) for k in range(0, int(10 * per_decade) + 1) if 10 ** (k / per_decade) <= top]
    return freqs, [a / ((1 + 1j * f / f1) * (1 + 1j * f / f2)) for f in freqs]


def exact_crossing(a, f1, f2):
    lo, hi = 1.0, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(a / ((1 + 1j * mid / f1) * (1 + 1j * mid / f2))) > 1:
            lo = mid
        else:
            hi = mid
    return lo, 180 - math.degrees(math.atan(lo / f1) + math.atan(lo / f2))


class PhaseMarginTest(unittest.TestCase):
    def test_two_pole_loop(self):
        for a, f1, f2 in ((1000, 1e3, 1e6), (300, 1e4, 2e5)):
            f_exact, pm_exact = exact_crossing(a, f1, f2)
            pm, ugf = measure.phase_margin(*two_pole(a, f1, f2))
            self.assertAlmostEqual(pm, pm_exact, delta=0.3)
            self.assertAlmostEqual(ugf / f_exact, 1, delta=0.01)

    def test_lag_past_180_gives_a_negative_margin(self):
        freqs, gains = two_pole(1e4, 1e3, 1e4)
        gains = [g / (1 + 1j * f / 1e5) ** 2 for f, g in zip(freqs, gains)]
        pm, _ = measure.phase_margin(freqs, gains)
        self.assertLess(pm, 0)

    def test_worst_crossing_in_either_order(self):
        freqs = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]

        def loop(first, second):
            return [10 * cmath.exp(-1j * math.radians(10)), 1.001 * cmath.exp(-1j * math.radians(first)),
                    0.999 * cmath.exp(-1j * math.radians(first)), 1.001 * cmath.exp(-1j * math.radians(second)),
                    0.999 * cmath.exp(-1j * math.radians(second)), 0.1 * cmath.exp(-1j * math.radians(170))]

        pm, ugf = measure.phase_margin(freqs, loop(100, 150))
        self.assertAlmostEqual(pm, 30, delta=0.1)
        self.assertGreater(ugf, 1e6)
        pm, ugf = measure.phase_margin(freqs, loop(150, 100))
        self.assertAlmostEqual(pm, 30, delta=0.1)
        self.assertLess(ugf, 1e5)

    def test_margin_past_a_full_turn_fails(self):
        freqs = [1e3, 1e4, 1e5, 1e6]
        gains = [10, 5 * cmath.exp(1j * math.radians(170)), 2 * cmath.exp(1j * math.radians(340)), 0.5 * cmath.exp(1j * math.radians(350))]
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(freqs, gains)

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([1, 10, 100], [0.5, 0.4, 0.3])
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([1, 10, 100], [50, 40, 30])

    def test_positive_feedback_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([1, 10, 100], [-50, -5, -0.5])

    def test_garbled_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([1, 10, 100], [50, complex("nan"), 0.5])
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([10, 1, 100], [50, 5, 0.5])


class SettleTest(unittest.TestCase):
    def test_exponential_rise(self):
        tau, t0 = 1e-6, 2e-6
        times = [k * 10e-9 for k in range(3001)]
        values = [0 if t < t0 else 1.35 * (1 - math.exp(-(t - t0) / tau)) for t in times]
        self.assertAlmostEqual(measure.settle_time(times, values, t0, 30e-6, 0.01) / tau, math.log(100), delta=0.02)
        self.assertAlmostEqual(measure.settle_time(times, values, t0, 30e-6, 0.02) / tau, math.log(50), delta=0.02)

    def test_fall_from_above(self):
        times = [k * 10e-9 for k in range(2001)]
        values = [15e-6 * (1 + 0.5 * math.exp(-t / 2e-6)) for t in times]
        self.assertAlmostEqual(measure.settle_time(times, values, 0, 20e-6, 0.02) / 2e-6, math.log(25), delta=0.02)

    def test_still_moving_fails(self):
        times = [k * 10e-9 for k in range(1001)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, [t * 1e5 for t in times], 0, 10e-6, 0.01)

    def test_run_too_short_fails(self):
        times = [k * 10e-9 for k in range(101)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, [1.0] * 101, 0, 10e-6, 0.01)


class PickTest(unittest.TestCase):
    def test_worst_drift_keeps_its_sign_in_either_order(self):
        self.assertAlmostEqual(measure.drift_pct([15.45, 14.1], 15.0), -6.0)
        self.assertAlmostEqual(measure.drift_pct([14.1, 15.45], 15.0), -6.0)
        self.assertAlmostEqual(measure.drift_pct([16.05, 14.7], 15.0), 7.0)

    def test_closest_code(self):
        self.assertEqual(measure.closest_code({130: 15.03e-6, 131: 15.05e-6, 129: 14.99e-6}, 15e-6), 129)
        self.assertEqual(measure.closest_code({129: 14.9e-6, 130: 15.02e-6}, 15e-6), 130)

    def test_empty_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.drift_pct([], 15.0)
        with self.assertRaises(measure.MeasureError):
            measure.drift_pct([15.0], 0)
        with self.assertRaises(measure.MeasureError):
            measure.closest_code({}, 15e-6)


class NgspiceLogTest(unittest.TestCase):
    def test_errors_are_found_and_clean_logs_pass(self):
        log = "Circuit: * x\nDoing analysis at TEMP = 27\nError: no such vector v(a)\ntran simulation(s) aborted\n"
        self.assertEqual(len(measure.ngspice_errors(log)), 2)
        self.assertEqual(measure.ngspice_errors("Circuit: * x\nNo. of Data Rows : 81\nerror_pct = 1\n"), [])
        self.assertEqual(len(measure.ngspice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")), 1)


class ReadTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        self.assertEqual(measure.read_columns(self.write(" 1e-6 2.5 \n 2e-6 3.5\n"), 2), [[1e-6, 2.5], [2e-6, 3.5]])

    def test_garbled_missing_and_empty_fail(self):
        for text in ("1 2\n3 x\n", "1 2 3\n", ""):
            with self.assertRaises(measure.MeasureError):
                measure.read_columns(self.write(text), 2)
        with self.assertRaises(measure.MeasureError):
            measure.read_columns("/nonexistent/wake.dat", 2)


class RunningVbgTest(unittest.TestCase):
    LOG = "Circuit: x\nvbg_op_v = 5.99690e-01\nnoise\nvbg_op_v = 0.6012\n"

    def test_reads_every_operating_point(self):
        self.assertEqual(measure.running_vbg(self.LOG), [0.59969, 0.6012])

    def test_either_edge_of_the_window_fails(self):
        # 0.115 V is the zero-current state met in the first circuits; 0.3 V is half of vbg, a
        # factor of 2; 0.64 V is just above the window.
        for bad in ("0.115", "0.3", "0.5699", "0.6301", "0.64", "-0.6"):
            with self.assertRaises(measure.MeasureError):
                measure.running_vbg(f"vbg_op_v = 0.6\nvbg_op_v = {bad}\n")
            with self.assertRaises(measure.MeasureError):
                measure.running_vbg(f"vbg_op_v = {bad}\nvbg_op_v = 0.6\n")

    def test_missing_or_garbled_fails(self):
        for text in ("", "vreg = 1.35\n", "vbg_op_v = nan(x)\n", "vbg_op_v = \n"):
            with self.assertRaises(measure.MeasureError):
                measure.running_vbg(text)


if __name__ == "__main__":
    unittest.main()
