#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_errors import crossings, value_at  # noqa: E402
from track_errors import host_reads  # noqa: E402
from wrdata import real_vectors  # noqa: E402


def self_test(times, clock, comp, test, passed, fault):
    """Steps L and D as the logic registers them, and pass and fault at the end of the record.

    The first rising edge after test rises sets step L, and the edges 200 and 400 ns later
    register L and D from comp as it stands just before them.
    """
    level = max(clock) / 2
    starts = crossings(times, test, level, True)
    if len(starts) != 1:
        raise ValueError(f"test rises {len(starts)} times, expected once")
    rises = [moment for moment in crossings(times, clock, level, True) if moment > starts[0]]
    if len(rises) < 5:
        raise ValueError("the record ends before step D is registered")
    light_step = value_at(times, comp, rises[2] - 1e-9) > level
    dark_step = value_at(times, comp, rises[4] - 1e-9) > level
    return light_step, dark_step, passed[-1] > level, fault[-1] > level


def after(moment, times, columns):
    first = next(index for index, value in enumerate(times) if value >= moment)
    return times[first:], [column[first:] for column in columns]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        pulse, wake = float(sys.argv[1]), float(sys.argv[2])
        times, columns = real_vectors(os.path.join(folder, "modes.txt"), 11)
        clock, comp, done, test, passed, fault, light, difference = columns[:8]
        light_step, dark_step, pass_level, fault_level = self_test(times, clock, comp, test, passed, fault)

        # The host reads comp with test low, from the second rising edge after it falls.
        times, (clock, comp, done, test, light, difference) = after(wake, times, (clock, comp, done, test, light, difference))
        reads = host_reads(times, clock, comp, done, test, light, pulse)
        dark = [value_at(times, difference, fall) for fall, _, lit in reads if not lit]
        if not dark or len(dark) == len(reads):
            raise ValueError(f"{len(dark)} dark samples of {len(reads)} read after wake")
    except (IndexError, OSError, StopIteration, ValueError) as error:
        print(f"modes_errors: {error}", file=sys.stderr)
        return 1

    test_errors = (not light_step) + dark_step + (not pass_level) + fault_level
    print(f"test_errors = {test_errors}")
    print(f"light_step = {int(light_step)}")
    print(f"dark_step = {int(dark_step)}")
    print(f"pass = {int(pass_level)}")
    print(f"fault = {int(fault_level)}")
    print(f"errors = {sum(decision != lit for _, decision, lit in reads)}")
    print(f"samples = {len(reads)}")
    print(f"dark_samples = {len(dark)}")
    print(f"dark_max_mv = {max(dark) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
