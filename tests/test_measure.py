"""Known answers, worst-of picks in both orders, and bad inputs for benches/measure.py (the loop
gain's Tian break and phase margin are tested with benches/measure.tcl, in tests/test_loop.tcl)."""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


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
