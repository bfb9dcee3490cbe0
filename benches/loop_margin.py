#!/usr/bin/env python3

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import complex_vectors  # noqa: E402


def loop_gain(driver_voltage, load_voltage, source_current):
    """Return ratio T from the voltage run (driver and load side of the break) and the current run.

    The series source runs from the load side (+) to the driver side (-), and the current
    run injects 1 A into the driver side, so -source_current is the share that enters the load.
    """
    voltage_gain = -driver_voltage / load_voltage
    load_current = -source_current
    current_gain = (1 - load_current) / load_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unwrapped_phase(gains):
    phases, previous = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def margin(frequencies, gains):
    """Crossover frequency and phase margin at the first fall of |T| through 1."""
    phases = unwrapped_phase(gains)
    if abs(gains[0]) <= 1:
        raise ValueError("the loop gain is below 1 at the lowest frequency")
    if abs(phases[0]) > 90:
        raise ValueError(f"the loop gain starts at {phases[0]:.0f} degrees, so the feedback is positive")
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            log_frequency = math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return math.exp(log_frequency), 180 + phase
    raise ValueError("the loop gain never falls through 1")


def half_margin(folder, half):
    frequencies, (driver, load) = complex_vectors(os.path.join(folder, f"loop_{half}_voltage.txt"), 2)
    current_frequencies, (current,) = complex_vectors(os.path.join(folder, f"loop_{half}_current.txt"), 1)
    if current_frequencies != frequencies:
        raise ValueError(f"the two runs of half {half} have different frequencies")
    gains = [loop_gain(*values) for values in zip(driver, load, current)]
    return margin(frequencies, gains)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    for half in ("p", "n"):
        try:
            results[half] = half_margin(folder, half)
        except (OSError, ValueError) as error:
            print(f"loop_margin: half {half}: {error}", file=sys.stderr)
            return 1
    for half, (crossover, phase_margin) in results.items():
        print(f"pm_{half}_deg = {phase_margin:.2f}")
        print(f"fc_{half}_mhz = {crossover / 1e6:.2f}")
    print(f"pm_deg = {min(phase_margin for _, phase_margin in results.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
