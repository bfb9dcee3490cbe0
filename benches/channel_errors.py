#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import real_vectors  # noqa: E402

# Light current above this share of the pulse reads as light
LIGHT_SHARE = 0.5


def crossings(times, values, level, rising):
    """Times at which values cross level, upward or downward, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise ValueError(f"{moment:.4g} s lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (moment - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def decisions(times, clock, comp, done, light, pulse):
    """Each comparator decision after done, as (fall, read, decision, lit, excused).

    A decision is taken at a falling clock edge and read from comp just before the next
    rising edge, where the logic registers it. The first decision after each light edge is excused.
    """
    level = max(clock) / 2
    done_times = crossings(times, done, level, True)
    if not done_times:
        raise ValueError("done never rises")
    falls = [moment for moment in crossings(times, clock, level, False) if moment > done_times[0]]
    rises = crossings(times, clock, level, True)
    light_edges = crossings(times, light, LIGHT_SHARE * pulse, True) + crossings(times, light, LIGHT_SHARE * pulse, False)

    found = []
    for fall in falls:
        following = [moment for moment in rises if moment > fall]
        if not following:
            break
        read = following[0] - 1e-9
        decision = value_at(times, comp, read) > level
        lit = value_at(times, light, fall) > LIGHT_SHARE * pulse
        excused = any(edge < fall and not any(edge < other < fall for other in falls) for edge in light_edges)
        found.append((fall, read, decision, lit, excused))
    return found


def judge(times, clock, comp, done, light, difference, pulse, ramp_start):
    """Wrong comparator samples between done and ramp_start, and the dark margin from the ramp."""
    errors, samples, dark, threshold = 0, 0, [], None
    for fall, _, decision, lit, excused in decisions(times, clock, comp, done, light, pulse):
        if fall < ramp_start:
            if excused:
                continue
            samples += 1
            errors += decision != lit
            if not lit:
                dark.append(value_at(times, difference, fall))
        elif decision and threshold is None:
            threshold = value_at(times, difference, fall)
    if not dark:
        raise ValueError("no dark sample before the ramp")
    if threshold is None:
        raise ValueError("the comparator never read light on the ramp")
    dark_level = sum(dark) / len(dark)
    return errors, samples, threshold - dark_level, dark_level


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        pulse, ramp_start = float(sys.argv[1]), float(sys.argv[2])
        times, (clock, comp, done, light, difference) = real_vectors(os.path.join(folder, "channel.txt"), 5)
        errors, samples, margin, dark_level = judge(times, clock, comp, done, light, difference, pulse, ramp_start)
    except (IndexError, OSError, ValueError) as error:
        print(f"channel_errors: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"samples = {samples}")
    print(f"dark_mv = {dark_level * 1e3:.2f}")
    print(f"dark_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
