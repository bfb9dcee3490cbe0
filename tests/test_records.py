import importlib.util
import os
import tempfile
import unittest

import numpy as np

RECORDS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "records.py")
specification = importlib.util.spec_from_file_location("model_records", RECORDS)
records = importlib.util.module_from_spec(specification)
specification.loader.exec_module(records)

VDD = 1.8
DONE = 1.85e-6


def host_wave(folder, slots=2, track_high=False, done=True, columns=None, wrong_at=None):
    """A channel record on a 0.5 ns grid that follows the host schedule, with comp equal to the light
    sampled at the last falling clock edge, code 46 up to 3 us and 47 after, and 2 mV of output."""
    stop = records.slot_starts(slots)[-1] + records.HOST_SLOT
    times = np.arange(0, stop + 0.25e-9, 0.5e-9)
    clock_points = []
    for start in np.arange(0, stop + 100e-9, 100e-9):
        clock_points += [(start + 50e-9, 0), (start + 51e-9, VDD), (start + 100e-9, VDD), (start + 101e-9, 0)]
    clock = np.interp(times, *zip(*clock_points))
    light_points, track_points = records.host_schedule(slots, VDD)
    light = np.interp(times, *zip(*(light_points + [(stop + 1e-6, 0)])))
    track = np.full(times.shape, VDD) if track_high else np.interp(times, *zip(*(track_points + [(stop + 1e-6, 0)])))
    last_fall = np.floor((times - 100.5e-9) / 100e-9) * 100e-9 + 100.5e-9
    comp = np.where(np.interp(last_fall, times, light) > 0.5e-6, VDD, 0.0)
    if wrong_at is not None:
        comp[(times > wrong_at) & (times < wrong_at + 60e-9)] = VDD
    code = np.where(times < 3e-6, 46, 47)
    values = {"time": times, "clk": clock, "rst_n": np.full(times.shape, VDD), "comp": comp, "track": track,
              "done": np.where(times > DONE, VDD, 0.0) if done else np.zeros(times.shape),
              "guard": np.where(times > DONE, VDD, 0.0), "ambient": np.full(times.shape, 2.5e-6), "light": light,
              "difference": np.full(times.shape, 2e-3), "round": np.full(times.shape, VDD),
              "overrange": np.zeros(times.shape)}
    for bit, name in enumerate(records.CODE_BITS):
        values[name] = np.where(code & (32 >> bit), VDD, 0.0)
    names = columns or records.COLUMNS
    path = os.path.join(folder, "wave.txt")
    np.savetxt(path, np.column_stack([values[name] for name in names]), header=" ".join(names), comments="")
    return records.Wave(path, VDD, stop)


class DriftResult(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_reads_codes_and_residual(self):
        found = records.drift_result(host_wave(self.folder.name), 2)
        self.assertEqual(found["samples"], 7)
        self.assertEqual(found["dark_samples"], 4)
        self.assertEqual(found["errors"], 0)
        self.assertIsNone(found["first_wrong_us"])
        self.assertEqual((found["start_code"], found["end_code"], found["code_min"], found["code_max"]),
                         (46, 47, 46, 47))
        self.assertAlmostEqual(found["residual_mv"], 2.0, places=6)

    def test_dark_read_as_light_is_counted(self):
        found = records.drift_result(host_wave(self.folder.name, wrong_at=3.3e-6), 2)
        self.assertEqual((found["errors"], found["false_light"], found["missed"]), (1, 1, 0))
        self.assertAlmostEqual(found["first_wrong_us"], 3.3005, places=3)

    def test_missing_track_column_fails(self):
        columns = [name for name in records.COLUMNS if name != "track"]
        with self.assertRaises(records.RecordError):
            host_wave(self.folder.name, columns=columns)

    def test_track_never_low_fails(self):
        with self.assertRaises(records.RecordError):
            records.drift_result(host_wave(self.folder.name, track_high=True), 2)

    def test_lit_last_slot_fails(self):
        with self.assertRaises(records.RecordError):
            records.drift_result(host_wave(self.folder.name, slots=3), 3)

    def test_done_never_rising_fails(self):
        with self.assertRaises(ValueError):
            records.drift_result(host_wave(self.folder.name, done=False), 2)


class FastestPassing(unittest.TestCase):
    def test_first_failure_ends_the_search(self):
        outcomes = [(0.1, "pass"), (0.05, "pass"), (0.3, "pass"), (0.2, "fail")]
        self.assertEqual(records.fastest_passing(outcomes), (0.1, (0.2, "fail")))

    def test_all_passing(self):
        self.assertEqual(records.fastest_passing([(0.05, "pass"), (0.3, "pass")]), (0.3, None))

    def test_slowest_that_could_not_run(self):
        self.assertEqual(records.fastest_passing([(0.05, "error"), (0.1, "pass")]), (None, (0.05, "error")))

    def test_empty_or_unknown_result_fails(self):
        with self.assertRaises(records.RecordError):
            records.fastest_passing([])
        with self.assertRaises(records.RecordError):
            records.fastest_passing([(0.05, "pass"), (0.1, None)])


class CardValue(unittest.TestCase):
    CARD = ".model channel lunet_channel\n+ rf=14008.8\n+ iu=8.71183e-08\n"

    def test_known_value(self):
        self.assertAlmostEqual(records.card_value(self.CARD, "iu"), 8.71183e-08)

    def test_missing_or_garbled_value_fails(self):
        with self.assertRaises(records.RecordError):
            records.card_value(self.CARD, "cf")
        with self.assertRaises(records.RecordError):
            records.card_value(self.CARD.replace("8.71183e-08", "nan"), "iu")
        with self.assertRaises(records.RecordError):
            records.card_value(self.CARD.replace("8.71183e-08", "8.7x"), "iu")


class Schedule(unittest.TestCase):
    def test_every_run_ends_on_a_dark_slot(self):
        for delay in (1e-6, 1.048e-6, 25e-6):
            self.assertEqual(records.slots_after(records.HOST_START + delay, records.SETTLE_PERIODS) % 2, 0)
        self.assertEqual(records.slots_after(records.HOST_START + 25e-6, 6), 32)

    def test_flicker_starts_at_the_calibration_ambient(self):
        self.assertAlmostEqual(records.flicker_level(records.HOST_START) / records.DRIFT_AMBIENT, 1, places=12)
        peak, ratio = records.flicker_slope()
        self.assertAlmostEqual(peak, 0.0785398, places=6)
        self.assertAlmostEqual(ratio, 125)


if __name__ == "__main__":
    unittest.main()
