import math
import os
import subprocess
import sys
import tempfile
import unittest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)

import channel_errors  # noqa: E402
import loop_margin  # noqa: E402
import noise_shares  # noqa: E402
import track_errors  # noqa: E402
import wrdata  # noqa: E402


def run(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(BENCHES, script), *arguments], env=environment, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


# LOOP MARGIN
def two_pole(frequency, gain, first_pole, second_pole):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def injections(amplifier, driver_resistance=1e3, load_resistance=3e3):
    """Voltage and current runs of Tian's method around an amplifier of gain -amplifier with a resistive driver and load."""
    load_voltage = 1 / (1 + amplifier + driver_resistance / load_resistance)
    driver_voltage = load_voltage - 1
    node = 1 / ((1 + amplifier) / driver_resistance + 1 / load_resistance)
    return driver_voltage, load_voltage, -node / load_resistance


def write_loop(folder, half, amplifiers, frequencies):
    with open(os.path.join(folder, f"loop_{half}_voltage.txt"), "w") as voltage, open(os.path.join(folder, f"loop_{half}_current.txt"), "w") as current:
        for frequency, amplifier in zip(frequencies, amplifiers):
            driver, load, source = injections(amplifier)
            voltage.write(f"{frequency} {driver.real} {driver.imag} {frequency} {load.real} {load.imag}\n")
            current.write(f"{frequency} {source.real} {source.imag}\n")


def sweep():
    return [10 ** (3 + index / 50) for index in range(301)]


def expected_margin(gain, first_pole, second_pole, load_share=0.75):
    """Crossover and margin of load_share * gain / ((1 + s/p1)(1 + s/p2)), by bisection."""
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain * load_share, first_pole, second_pole)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))


class LoopMargin(unittest.TestCase):
    def test_known_loop_gain(self):
        driver, load, source = injections(10.0)
        self.assertAlmostEqual(abs(loop_margin.loop_gain(driver, load, source)), 7.5, places=9)

    def test_two_pole_margin(self):
        frequencies = sweep()
        gains = [0.75 * two_pole(f, 1e4, 1e4, 3e7) for f in frequencies]
        crossover, margin = loop_margin.margin(frequencies, gains)
        expected_crossover, expected = expected_margin(1e4, 1e4, 3e7)
        self.assertAlmostEqual(margin, expected, delta=0.5)
        self.assertAlmostEqual(crossover / expected_crossover, 1, delta=0.01)

    def test_double_gain_moves_margin(self):
        frequencies = sweep()
        _, single = loop_margin.margin(frequencies, [two_pole(f, 1e4, 1e4, 3e7) for f in frequencies])
        _, double = loop_margin.margin(frequencies, [two_pole(f, 2e4, 1e4, 3e7) for f in frequencies])
        self.assertGreater(single - double, 8)

    def test_positive_feedback_has_no_margin(self):
        frequencies = sweep()
        with self.assertRaises(ValueError):
            loop_margin.margin(frequencies, [-two_pole(f, 1e4, 1e4, 3e7) for f in frequencies])
        with self.assertRaises(ValueError):
            loop_margin.margin(frequencies, [two_pole(f, 1e4, 1e4, 3e7) * 1e-5 for f in frequencies])

    def test_lower_half_is_reported_in_both_orders(self):
        frequencies = sweep()
        for low_half in ("p", "n"):
            with tempfile.TemporaryDirectory() as folder:
                for half in ("p", "n"):
                    second_pole = 1.5e7 if half == low_half else 6e7
                    write_loop(folder, half, [two_pole(f, 1e4, 1e4, second_pole) for f in frequencies], frequencies)
                result = run("loop_margin.py", folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                found = figures(result.stdout)
                self.assertEqual(found["pm_deg"], found[f"pm_{low_half}_deg"])
                other = "n" if low_half == "p" else "p"
                self.assertLess(found["pm_deg"], found[f"pm_{other}_deg"] - 5)

    def test_missing_half_fails(self):
        frequencies = sweep()
        with tempfile.TemporaryDirectory() as folder:
            write_loop(folder, "p", [two_pole(f, 1e4, 1e4, 3e7) for f in frequencies], frequencies)
            result = run("loop_margin.py", folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("pm_deg", result.stdout)

    def test_garbled_file_fails(self):
        frequencies = sweep()
        with tempfile.TemporaryDirectory() as folder:
            for half in ("p", "n"):
                write_loop(folder, half, [two_pole(f, 1e4, 1e4, 3e7) for f in frequencies], frequencies)
            with open(os.path.join(folder, "loop_n_current.txt"), "a") as handle:
                handle.write("1e9 nan-ish 0\n")
            result = run("loop_margin.py", folder)
            self.assertNotEqual(result.returncode, 0)


# CHANNEL ERRORS
PERIOD = 100e-9
STEP = 1e-9


class Channel:
    """Synthetic channel record: clock, comp, done, light and output difference."""

    def __init__(self, vdd=1.8, offset=0.0, threshold=0.015, zt=47e3, wrong=()):
        self.vdd, self.offset, self.threshold, self.zt, self.wrong = vdd, offset, threshold, zt, set(wrong)
        self.pulses = [(2.52e-6 + index * 1e-6, 2.92e-6 + index * 1e-6) for index in range(4)]
        self.ramp = (6.2e-6, 8.2e-6, 0.6e-6)

    def light(self, moment):
        if any(start <= moment < end for start, end in self.pulses):
            return 1e-6
        start, end, top = self.ramp
        return top * min(max((moment - start) / (end - start), 0), 1)

    def difference(self, moment):
        return self.offset + self.zt * self.light(moment)

    def record(self):
        times = [index * STEP for index in range(int(8.4e-6 / STEP))]
        clock = [self.vdd if (moment % PERIOD) < PERIOD / 2 else 0.0 for moment in times]
        done = [self.vdd if moment > 1.85e-6 else 0.0 for moment in times]
        comp, state, fall = [], 0.0, 0
        for index, moment in enumerate(times):
            if index and clock[index - 1] > 0 and clock[index] == 0:
                fall += 1
                decided = self.difference(moment) > (self.threshold if moment > 1.85e-6 else 0)
                state = self.vdd if decided != (fall in self.wrong) else 0.0
            comp.append(state)
        return times, clock, comp, done, [self.light(moment) for moment in times], [self.difference(moment) for moment in times]

    def write(self, folder):
        columns = self.record()
        with open(os.path.join(folder, "channel.txt"), "w") as handle:
            for row in zip(*columns):
                handle.write(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) + "\n")


class ChannelErrors(unittest.TestCase):
    def judge(self, channel):
        with tempfile.TemporaryDirectory() as folder:
            channel.write(folder)
            result = run("channel_errors.py", folder, "1e-6", "6.2e-6")
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_clean_channel(self):
        found = self.judge(Channel(offset=-0.002))
        self.assertEqual(found["errors"], 0)
        self.assertGreater(found["samples"], 30)
        self.assertAlmostEqual(found["dark_mv"], -2.0, delta=0.01)
        # the ramp rises 14.1 mV a clock, so the first light decision lies within one clock above 15 mV
        self.assertGreaterEqual(found["dark_margin_mv"], 17.0)
        self.assertLess(found["dark_margin_mv"], 17.0 + 14.2)

    def test_margin_follows_threshold(self):
        low = self.judge(Channel(threshold=0.010))["dark_margin_mv"]
        high = self.judge(Channel(threshold=0.020))["dark_margin_mv"]
        self.assertGreater(high, low)
        self.assertLess(low, 10 + 14.2)

    def test_wrong_samples_are_counted(self):
        # fall 25 is a dark decision and fall 28 a light one, neither the first after an edge
        found = self.judge(Channel(wrong=(25, 28)))
        self.assertEqual(found["errors"], 2)

    def test_first_sample_after_an_edge_is_excused(self):
        clean = self.judge(Channel())
        channel = Channel()
        first_after_edge = next(index for index in range(1, 100) if (index * PERIOD) > channel.pulses[0][0])
        found = self.judge(Channel(wrong=(first_after_edge,)))
        self.assertEqual(found["errors"], 0)
        self.assertEqual(found["samples"], clean["samples"])

    def test_offset_on_light_side_gives_errors(self):
        found = self.judge(Channel(offset=0.020))
        self.assertGreater(found["errors"], 5)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run("channel_errors.py", folder, "1e-6", "6.2e-6")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors", result.stdout)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Channel().write(folder)
            with open(os.path.join(folder, "channel.txt"), "a") as handle:
                handle.write("8.5e-06 1.8 8.5e-06\n")
            result = run("channel_errors.py", folder, "1e-6", "6.2e-6")
        self.assertNotEqual(result.returncode, 0)

    def test_no_light_decision_on_ramp_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Channel(threshold=0.5).write(folder)
            result = run("channel_errors.py", folder, "1e-6", "6.2e-6")
        self.assertNotEqual(result.returncode, 0)


# TRACK ERRORS
class Track:
    """Synthetic track record: a light slot and a track gap in each 1 us period from 2.052 us."""

    def __init__(self, vdd=1.8, dark=0.004, wrong=(), blocked=(1, 3), short=(), raised=()):
        self.vdd, self.dark, self.wrong, self.raised = vdd, dark, set(wrong), dict(raised)
        self.blocked, self.short = set(blocked), set(short)
        self.start, self.stop = 2.052e-6, 7.5e-6

    def period(self, moment):
        return int((moment - self.start) // 1e-6), (moment - self.start) % 1e-6

    def light(self, moment):
        index, phase = self.period(moment)
        return 1e-6 if moment >= self.start and index not in self.blocked and index < 5 and phase < 400e-9 else 0.0

    def track(self, moment):
        index, phase = self.period(moment)
        end = 700e-9 if index in self.short else 1000e-9
        return self.vdd if moment >= self.start and index < 5 and 400e-9 <= phase < end else 0.0

    def difference(self, moment):
        return self.dark + self.raised.get(self.period(moment)[0], 0.0) + 0.047 * self.light(moment) * 1e6

    def record(self):
        times = [index * STEP for index in range(int(self.stop / STEP))]
        # rising edges at 50 ns + k x 100 ns, so fall k comes at k x 100 ns
        clock = [self.vdd if ((moment - PERIOD / 2) % PERIOD) < PERIOD / 2 else 0.0 for moment in times]
        done = [self.vdd if moment > 1.85e-6 else 0.0 for moment in times]
        comp, state, fall = [], 0.0, 0
        for index, moment in enumerate(times):
            if index and clock[index - 1] > 0 and clock[index] == 0:
                fall += 1
                decided = self.light(moment) > 0
                state = self.vdd if decided != (fall in self.wrong) else 0.0
            comp.append(state)
        code = [46.0 if moment < 5e-6 else 47.0 for moment in times]
        return (times, clock, comp, done, [self.track(moment) for moment in times],
                [self.light(moment) for moment in times], [self.difference(moment) for moment in times], code)

    def write(self, folder):
        columns = self.record()
        with open(os.path.join(folder, "track.txt"), "w") as handle:
            for row in zip(*columns):
                handle.write(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) + "\n")


class TrackErrors(unittest.TestCase):
    WINDOW = ("7.2e-6", "7.4e-6")

    def judge(self, track, window=WINDOW):
        with tempfile.TemporaryDirectory() as folder:
            track.write(folder)
            result = run("track_errors.py", folder, "1e-6", *window)
        return result

    def figures(self, track):
        result = self.judge(track)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_clean_record(self):
        found = self.figures(Track())
        self.assertEqual(found["errors"], 0)
        # two reads after done, three in each of the five slots and three after the last gap
        self.assertEqual(found["samples"], 2 + 5 * 3 + 3)
        self.assertEqual(found["dark_samples"], 2 + 2 * 3 + 3)
        self.assertAlmostEqual(found["residual_mv"], 4.0, places=2)
        self.assertAlmostEqual(found["dark_max_mv"], 4.0, places=2)
        self.assertEqual(found["start_code"], 46)
        self.assertEqual(found["final_code"], 47)

    def test_wrong_read_is_counted(self):
        # fall 22 is the second decision in the first lit slot, fall 33 the second in a blocked one
        found = self.figures(Track(wrong=(22, 33)))
        self.assertEqual(found["errors"], 2)

    def test_track_high_and_first_edge_after_it_are_not_read(self):
        clean = self.figures(Track())
        # falls 26 and 27 lie in the first gap with track high, fall 31 is read at the first
        # rising edge after track falls, and fall 41 is the first after a light edge
        found = self.figures(Track(wrong=(26, 27, 31, 41)))
        self.assertEqual(found["errors"], 0)
        self.assertEqual(found["samples"], clean["samples"])

    def test_cut_gap_adds_dark_reads(self):
        clean = self.figures(Track())
        found = self.figures(Track(short=(1,)))
        self.assertEqual(found["samples"], clean["samples"] + 2)
        self.assertEqual(self.figures(Track(short=(1,), wrong=(39,)))["errors"], 1)

    def test_highest_dark_read_in_either_order(self):
        self.assertAlmostEqual(self.figures(Track(raised=((1, 0.006), (3, 0.002))))["dark_max_mv"], 10.0, places=2)
        self.assertAlmostEqual(self.figures(Track(raised=((1, 0.002), (3, 0.006))))["dark_max_mv"], 10.0, places=2)

    def test_residual_follows_dark_level(self):
        self.assertAlmostEqual(self.figures(Track(dark=-0.006))["residual_mv"], -6.0, places=2)

    def test_track_high_in_window_fails(self):
        self.assertNotEqual(self.judge(Track(), ("6.5e-6", "6.7e-6")).returncode, 0)

    def test_missing_and_garbled_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run("track_errors.py", folder, "1e-6", *self.WINDOW).returncode, 0)
            Track().write(folder)
            with open(os.path.join(folder, "track.txt"), "a") as handle:
                handle.write("7.6e-06 1.8 7.6e-06\n")
            result = run("track_errors.py", folder, "1e-6", *self.WINDOW)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors", result.stdout)


# SLEEP, WAKE AND SELF-TEST
class Modes:
    """Synthetic modes record: done before the sleep and again at 7.35 us, a test gap from 7.752 us
    whose steps are registered at 8.05 and 8.25 us, and a 1 us pulse from 8.452 to 8.852 us."""

    def __init__(self, vdd=1.8, light_step=True, dark_step=False, passed=True, fault=False, wrong=()):
        self.vdd, self.light_step, self.dark_step = vdd, light_step, dark_step
        self.passed, self.fault, self.wrong = passed, fault, set(wrong)
        self.stop = 9.25e-6

    def level(self, flag):
        return self.vdd if flag else 0.0

    def light(self, moment):
        return 1e-6 if 8.452e-6 <= moment < 8.852e-6 else 0.0

    def test(self, moment):
        return self.level(7.752e-6 <= moment < 8.352e-6)

    def decision(self, moment):
        if 7.85e-6 < moment < 8.05e-6:
            return self.light_step
        if 8.05e-6 < moment < 8.25e-6:
            return self.dark_step
        return self.light(moment) > 0

    def record(self):
        times = [index * STEP for index in range(int(self.stop / STEP))]
        clock = [self.vdd if ((moment - PERIOD / 2) % PERIOD) < PERIOD / 2 else 0.0 for moment in times]
        done = [self.level(1.85e-6 < moment < 2.15e-6 or moment > 7.35e-6) for moment in times]
        comp, state, fall = [], 0.0, 0
        for index, moment in enumerate(times):
            if index and clock[index - 1] > 0 and clock[index] == 0:
                fall += 1
                state = self.level(self.decision(moment) != (fall in self.wrong))
            comp.append(state)
        passed = [self.level(self.passed and moment > 8.25e-6) for moment in times]
        fault = [self.level(self.fault and moment > 8.25e-6) for moment in times]
        light = [self.light(moment) for moment in times]
        difference = [-0.002 + 0.047 * value * 1e6 for value in light]
        flat = [0.0 for moment in times]
        return (times, clock, comp, done, [self.test(moment) for moment in times], passed, fault, light,
                difference, flat, flat, flat)

    def write(self, folder):
        columns = self.record()
        with open(os.path.join(folder, "modes.txt"), "w") as handle:
            for row in zip(*columns):
                handle.write(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) + "\n")


class ModesErrors(unittest.TestCase):
    def judge(self, modes):
        with tempfile.TemporaryDirectory() as folder:
            modes.write(folder)
            return run("modes_errors.py", folder, "1e-6", "4.55e-6")

    def figures(self, modes):
        result = self.judge(modes)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_clean_record(self):
        found = self.figures(Modes())
        self.assertEqual(found["test_errors"], 0)
        self.assertEqual(found["errors"], 0)
        # four dark reads before the test, the first read after the gap, three in the pulse
        # (its first decision excused) and one after it (the first after the falling edge excused)
        self.assertEqual(found["samples"], 9)
        self.assertEqual(found["dark_samples"], 6)
        self.assertAlmostEqual(found["dark_max_mv"], -2.0, places=2)

    def test_each_wrong_step_and_verdict_counts(self):
        self.assertEqual(self.figures(Modes(light_step=False))["test_errors"], 1)
        self.assertEqual(self.figures(Modes(dark_step=True))["test_errors"], 1)
        self.assertEqual(self.figures(Modes(passed=False, fault=True))["test_errors"], 2)
        self.assertEqual(self.figures(Modes(light_step=False, passed=False, fault=True))["test_errors"], 3)

    def test_reads_in_the_test_gap_are_not_counted(self):
        # falls 79 to 83 lie in the test gap, fall 84 is read at the first edge after test falls,
        # and fall 40 comes before the wake
        found = self.figures(Modes(wrong=(40, 79, 80, 81, 82, 83, 84)))
        self.assertEqual(found["errors"], 0)
        self.assertEqual(self.figures(Modes(wrong=(76,)))["errors"], 1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run("modes_errors.py", folder, "1e-6", "4.55e-6").returncode, 0)


# NOISE SHARES
class NoiseShares(unittest.TestCase):
    TOTALS = """onoise_total = 5.0e-04
onoise_total_m.xdut.xcore.xtia.x1.xm1.msky130_fd_pr__nfet_01v8_lvt = 3.0e-04
onoise_total_m.xdut.xcore.xtia.x1.xm1.msky130_fd_pr__nfet_01v8_lvt_1overf = 2.0e-04
onoise_total_m.xdut.xcore.xtia.x1.xm1.msky130_fd_pr__nfet_01v8_lvt_id = 2.2e-04
onoise_total_r.xdut.xcore.xtia.xr1.rbody = 4.0e-04
"""

    DOTTED = """onoise_total = 5.0e-04
onoise_total.m.xdut.xcore.xtia.x1.xm1.msky130_fd_pr__nfet_01v8_lvt = 4.0e-04
onoise_total.m.xdut.xcore.xtia.x1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 3.0e-04
onoise_total.m.xdut.xcore.xtia.x1.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 2.6e-04
onoise_total_r.xdut.xcore.xtia.xr1.rbody = 3.0e-04
"""

    def test_shares_of_power(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise_totals.txt")
            with open(path, "w") as handle:
                handle.write(self.TOTALS)
            ranked = noise_shares.shares(noise_shares.read_totals(path))
        self.assertEqual([name for name, _ in ranked], ["xtia.xr1", "xtia.x1.xm1"])
        self.assertAlmostEqual(ranked[0][1], 0.64)
        self.assertAlmostEqual(ranked[1][1], 0.36)

    def test_dotted_parts_are_not_counted_twice(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "noise_totals.txt"), "w") as handle:
                handle.write(self.DOTTED)
            result = run("noise_shares.py", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("64.0 % xtia.x1.xm1", lines[0])
        self.assertIn("36.0 % xtia.xr1", lines[1])
        self.assertIn("100.0 % in all", lines[-1])

    def test_missing_total_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "noise_totals.txt"), "w") as handle:
                handle.write(self.TOTALS.splitlines(True)[1])
            self.assertNotEqual(run("noise_shares.py", folder).returncode, 0)
            os.remove(os.path.join(folder, "noise_totals.txt"))
            self.assertNotEqual(run("noise_shares.py", folder).returncode, 0)


# WRDATA
class Reader(unittest.TestCase):
    def test_uneven_rows_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "data.txt")
            with open(path, "w") as handle:
                handle.write("1 2\n3 4\n5\n")
            with self.assertRaises(ValueError):
                wrdata.read_rows(path)

    def test_wrong_vector_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "data.txt")
            with open(path, "w") as handle:
                handle.write("1 2 1 3\n2 4 2 5\n")
            self.assertEqual(wrdata.real_vectors(path, 2)[1], [[2.0, 4.0], [3.0, 5.0]])
            with self.assertRaises(ValueError):
                wrdata.real_vectors(path, 3)


if __name__ == "__main__":
    unittest.main()
