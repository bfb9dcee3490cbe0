import importlib.util
import math
import os
import unittest

import numpy as np

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "bench.py")
specification = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

FREQUENCY = np.logspace(1, 10, 361)


class OpampFit(unittest.TestCase):
    def test_two_poles_are_found_again(self):
        gain = bench.opamp_gain(FREQUENCY, 300.0, 2e6, 500e6)
        a0, pole1, pole2 = bench.fit_opamp(FREQUENCY, gain)
        self.assertAlmostEqual(a0 / 300.0, 1, places=3)
        self.assertAlmostEqual(pole1 / 2e6, 1, places=2)
        self.assertAlmostEqual(pole2 / 500e6, 1, places=2)

    def test_phase_that_never_reaches_135_degrees_fails(self):
        gain = 300.0 / (1 + 1j * FREQUENCY / 2e6)
        with self.assertRaises(bench.BenchError):
            bench.fit_opamp(FREQUENCY, gain)


class Bandwidth(unittest.TestCase):
    def test_one_pole(self):
        response = 1e4 / (1 + 1j * FREQUENCY / 40e6)
        self.assertAlmostEqual(bench.bandwidth(FREQUENCY, response) / 40e6, 1, places=3)

    def test_flat_response_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.bandwidth(FREQUENCY, np.full(FREQUENCY.shape, 1e4, dtype=complex))

    def test_value_outside_the_sweep_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.at_frequency(FREQUENCY, np.ones(FREQUENCY.shape, dtype=complex), 1.0)


class TiaFit(unittest.TestCase):
    def test_feedback_and_input_capacitance_are_found_again(self):
        a0, pole1, pole2 = 300.0, 2e6, 500e6
        rf, cf, cin = 14e3, 0.32e-12, 0.43e-12
        gain = bench.opamp_gain(FREQUENCY, a0, pole1, pole2)
        half = bench.tia_response(FREQUENCY, gain, rf, cf, bench.PHOTODIODE + cin)
        tia = {"frequency": FREQUENCY, "out_p": -half, "out_n": np.zeros(FREQUENCY.shape, dtype=complex)}
        fitted_cf, fitted_cin, tia_bw = bench.fit_tia(tia, rf, 0.3e-12, a0, pole1, pole2)
        self.assertAlmostEqual(fitted_cf / cf, 1, places=3)
        self.assertAlmostEqual(fitted_cin / cin, 1, places=3)
        self.assertGreater(tia_bw, 10e6)


class Values(unittest.TestCase):
    def test_spice_suffixes(self):
        self.assertTrue(math.isclose(bench.spice_value("20f"), 20e-15))
        self.assertTrue(math.isclose(bench.spice_value("1.5meg"), 1.5e6))
        self.assertTrue(math.isclose(bench.spice_value("22.2"), 22.2))
        with self.assertRaises(bench.BenchError):
            bench.spice_value("abc")


if __name__ == "__main__":
    unittest.main()
