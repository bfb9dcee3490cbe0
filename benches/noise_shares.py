#!/usr/bin/env python3
import os
import re
import sys

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")


def read_totals(path):
    totals = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                totals[match.group(1)] = float(match.group(2))
    if "onoise_total" not in totals:
        raise ValueError(f"{path}: no onoise_total")
    if totals["onoise_total"] <= 0:
        raise ValueError(f"{path}: onoise_total is not positive")
    return totals


def device_name(vector):
    """Instance path of a noise source, without the bench's top levels and the model's own name."""
    name = vector[len("onoise_total_"):]
    parts = name.split(".")[1:]
    while parts and parts[0] in ("xdut", "xcore"):
        parts.pop(0)
    if parts and parts[-1].startswith(("msky130", "rbody", "rhead")):
        parts.pop()
    return ".".join(parts) or name


def shares(totals):
    """Share of the output noise power of each device, largest first.

    A device's own total is the name that is no other entry's name plus a suffix
    (its 1/f, thermal and terminal-resistance parts follow it after a dot or an underscore).
    """
    names = [name for name in totals if name != "onoise_total"]
    prefixes = set(names)
    devices = [name for name in names if not any(name[:cut] in prefixes for cut in range(len(name)) if name[cut] in "._")]
    total = totals["onoise_total"] ** 2
    grouped = {}
    for name in devices:
        key = device_name(name)
        grouped[key] = grouped.get(key, 0) + totals[name] ** 2 / total
    return sorted(grouped.items(), key=lambda item: -item[1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        ranked = shares(read_totals(os.path.join(folder, "noise_totals.txt")))
    except (OSError, ValueError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for name, share in ranked[:12]:
        print(f"share {100 * share:5.1f} % {name}")
    print(f"share {100 * sum(share for _, share in ranked):5.1f} % in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
