"""Write a one-device-per-finger copy of a signoff bench run, to time it before the layout exists.

The extraction of a drawn core has one device per gate finger, so a kit MOS with m=N on the schematic
becomes N instances there. This copies run.sp and cells.spice of a signoff run folder into another folder
with every such instance repeated N times without m, and leaves everything else as it is.

    python3 sizing/finger_copy.py build/signoff/ebenor5/spec/mode_tran/ss_cold build/finger_copy/mode_tran
    cd build/finger_copy/mode_tran && SPICE_USERINIT_DIR=<run>/spice ngspice -b run.sp
"""

import argparse
import os
import re
import shutil

MULTIPLIER = re.compile(r"\s+m=(\d+)\b")


def expand(line):
    """The lines of one instance, one a finger; any other line unchanged."""
    words = line.split()
    if not words or not words[0].lower().startswith("x") or "sg13_lv_" not in line:
        return [line]
    found = MULTIPLIER.search(line)
    if not found or int(found.group(1)) == 1:
        return [line]
    body = MULTIPLIER.sub("", line, count=1)
    name, rest = body.split(None, 1)
    return [f"{name}_f{index} {rest}" for index in range(int(found.group(1)))]


def copy(source, target):
    os.makedirs(target, exist_ok=True)
    counts = {"before": 0, "after": 0}
    for name in ("run.sp", "cells.spice"):
        lines = open(os.path.join(source, name)).read().splitlines()
        out = []
        for line in lines:
            pieces = expand(line)
            if len(pieces) > 1 or "sg13_lv_" in line and line.lower().startswith("x"):
                counts["before"] += 1
                counts["after"] += len(pieces)
            out.extend(pieces)
        with open(os.path.join(target, name), "w") as handle:
            handle.write("\n".join(out) + "\n")
    for name in os.listdir(source):
        path = os.path.join(source, name)
        if name not in ("run.sp", "cells.spice") and os.path.isfile(path) and not name.endswith((".txt", ".log")):
            shutil.copy(path, target)
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="a signoff bench run folder, with run.sp and cells.spice")
    parser.add_argument("target")
    arguments = parser.parse_args()
    counts = copy(arguments.source, arguments.target)
    print(f"kit MOS instances: {counts['before']} on the schematic, {counts['after']} in the copy (per subcircuit definition)")


if __name__ == "__main__":
    main()
