#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_errors import crossings, decisions, value_at  # noqa: E402
from wrdata import real_vectors  # noqa: E402


def host_reads(times, clock, comp, done, track, light, pulse):
    """The decisions that the host reads, as (fall, decision, lit).

    The host reads comp only while track is low, from the second rising edge after track
    falls, so track must have been low at the read and at the rising edge before it. The
    first decision after each light edge is excused, as in the channel bench.
    """
    level = max(clock) / 2
    reads = []
    for fall, read, decision, lit, excused in decisions(times, clock, comp, done, light, pulse):
        previous = read - 100e-9
        if excused or previous < times[0]:
            continue
        if value_at(times, track, read) < level and value_at(times, track, previous) < level:
            reads.append((fall, decision, lit))
    return reads


def average(times, values, start, end):
    if not times[0] <= start < end <= times[-1]:
        raise ValueError(f"the window {start:.4g} to {end:.4g} s lies outside the record")
    points = [start] + [moment for moment in times if start < moment < end] + [end]
    levels = [value_at(times, values, moment) for moment in points]
    area = sum((levels[index] + levels[index + 1]) / 2 * (points[index + 1] - points[index])
               for index in range(len(points) - 1))
    return area / (end - start)


def judge(times, clock, comp, done, track, light, difference, code, pulse, window):
    """Wrong samples read by the host, the highest dark output read, and the residual in window."""
    reads = host_reads(times, clock, comp, done, track, light, pulse)
    dark = [value_at(times, difference, fall) for fall, _, lit in reads if not lit]
    if not dark or len(dark) == len(reads):
        raise ValueError(f"{len(dark)} dark samples of {len(reads)} read")
    level = max(track) / 2
    if any(value_at(times, track, moment) > level for moment in (window[0], window[1])):
        raise ValueError("track is high in the residual window")
    errors = sum(decision != lit for _, decision, lit in reads)
    start = crossings(times, done, max(done) / 2, True)[0] + 50e-9
    return {"start_code": round(value_at(times, code, start)), "errors": errors, "samples": len(reads), "dark_samples": len(dark), "dark_max_mv": max(dark) * 1e3,
            "residual_mv": average(times, difference, *window) * 1e3, "final_code": round(code[-1])}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        pulse, start, end = (float(argument) for argument in sys.argv[1:4])
        times, columns = real_vectors(os.path.join(folder, "track.txt"), 7)
        found = judge(times, *columns, pulse, (start, end))
    except (ValueError, OSError) as error:
        print(f"track_errors: {error}", file=sys.stderr)
        return 1
    print(f"errors = {found['errors']}")
    print(f"samples = {found['samples']}")
    print(f"dark_samples = {found['dark_samples']}")
    print(f"dark_max_mv = {found['dark_max_mv']:.2f}")
    print(f"residual_mv = {found['residual_mv']:.2f}")
    print(f"start_code = {found['start_code']}")
    print(f"final_code = {found['final_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
