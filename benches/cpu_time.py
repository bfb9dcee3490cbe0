#!/usr/bin/env python3
import os
import sys

# ngspice runs this through a shell, so the simulator is an ancestor, not the parent
pid = os.getppid()
while pid > 1:
    with open(f"/proc/{pid}/comm") as handle:
        name = handle.read().strip()
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    if name == "ngspice":
        ticks = int(fields[11]) + int(fields[12])
        print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.1f}")
        sys.exit(0)
    pid = int(fields[1])
print("cpu_time: no ngspice process above this one", file=sys.stderr)
sys.exit(1)
