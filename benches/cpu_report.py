#!/usr/bin/env python3
import glob
import os
import re
import statistics
import sys

# CPU caps of a single run, in seconds
CAPS = {"cal": 60}
DEFAULT_CAP = 180


def runs(folder):
    """CPU seconds of every deck run under a signoff run folder, by bench, and the runs that gave none."""
    found, missing = {}, []
    for deck in sorted(glob.glob(os.path.join(folder, "spec", "*", "**", "run.sp"), recursive=True)):
        run = os.path.dirname(deck)
        bench = os.path.relpath(run, os.path.join(folder, "spec")).split(os.sep)[0]
        try:
            with open(os.path.join(run, "run.log")) as handle:
                values = re.findall(r"^cpu_s = ([0-9.]+)\s*$", handle.read(), re.M)
        except OSError:
            values = []
        if values:
            found.setdefault(bench, []).append(float(values[-1]))
        else:
            missing.append(run)
    return found, missing


def main():
    folders = sorted(path for path in glob.glob(os.path.join(sys.argv[1], "*")) if os.path.isdir(os.path.join(path, "spec")))
    if not folders:
        print(f"cpu_report: no signoff run under {sys.argv[1]}", file=sys.stderr)
        return 1
    status = 0
    print(f"{'configuration':<18} {'bench':<12} {'runs':>5} {'median s':>9} {'max s':>7} {'cap s':>6}")
    for folder in folders:
        found, missing = runs(folder)
        for bench, seconds in sorted(found.items()):
            cap = CAPS.get(bench, DEFAULT_CAP)
            over = "  over the cap" if max(seconds) > cap else ""
            print(f"{os.path.basename(folder):<18} {bench:<12} {len(seconds):>5} {statistics.median(seconds):>9.1f} "
                  f"{max(seconds):>7.1f} {cap:>6}{over}")
        for run in missing:
            print(f"cpu_report: {run} printed no cpu_s", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
