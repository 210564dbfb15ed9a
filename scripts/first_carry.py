#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
RUNS = ROOT / "build" / "signoff" / "pll.sim.divider" / "spec" / "divider"
OUTPUT = ROOT / "wadringclock" / "model" / "data" / "first_carry.json"
FIGURE = re.compile(r"^first_carry_periods = (\S+)$", re.MULTILINE)


class FirstCarryError(RuntimeError):
    pass


def read_periods(log):
    found = FIGURE.findall(Path(log).read_text())
    if len(found) != 1:
        raise FirstCarryError(f"{log}: {len(found)} first_carry_periods lines, expected one")
    try:
        periods = float(found[0])
    except ValueError:
        raise FirstCarryError(f"{log}: first_carry_periods = {found[0]} is not a number") from None
    if not periods > 0:
        raise FirstCarryError(f"{log}: first carry {periods} ring periods after the release")
    return periods


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "analog", "benches/divider.sp"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes to the divider or its bench" if changed else "")


def main():
    parser = argparse.ArgumentParser(description="the divider's first carry after release at each corner")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    try:
        periods = {corner: read_periods(arguments.runs / corner / "run.log") for corner in CORNERS}
    except (OSError, FirstCarryError) as error:
        print(f"first carry: {error}", file=sys.stderr)
        return 1
    record = {
        "generated": "by scripts/first_carry.py (make first-carry) from the divider bench's 1 GHz run, "
                     "signoff sim of signoff/pll.toml, schematic; not edited by hand",
        "commit": commit(),
        "first_carry_periods": periods,
    }
    arguments.output.write_text(json.dumps(record, indent=1) + "\n")
    print(" ".join(f"{corner} {value:.3f}" for corner, value in periods.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
