#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wadringclock import logicbench  # noqa: E402

PARAMETERS = logicbench.ROOT / "wadringclock" / "model" / "data" / "tt.json"


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl's cases against the plant")
    parser.add_argument("--parameters", default=str(PARAMETERS))
    parser.add_argument("--first-carry", default=str(logicbench.FIRST_CARRY))
    parser.add_argument("--cases", nargs="*", default=list(logicbench.CASES))
    arguments = parser.parse_args()

    unknown = [name for name in arguments.cases if name not in logicbench.CASES]
    if unknown:
        sys.exit(f"logic: unknown cases {unknown}")
    parameters = Path(arguments.parameters)
    try:
        source = logicbench.CornerParameters.load(parameters).sources.get("ring", "no source given")
        carries = logicbench.first_carries(arguments.first_carry)
    except logicbench.ParameterError as error:
        sys.exit(f"logic: {error}")

    # Every case runs once with the divider's first carry of each corner.
    workdir = Path(os.environ.get("SIGNOFF_DIR", logicbench.ROOT / "build" / "logic")).resolve()
    build_dir = workdir / "logic_build"
    by_corner = {}
    try:
        runner = logicbench.build(build_dir)
        for corner, periods in carries.items():
            request = {"parameters": str(parameters.resolve()), "cases": arguments.cases,
                       "first_carry_periods": periods}
            by_corner[corner] = logicbench.simulate(runner, build_dir, request, workdir / "cases" / corner)
    except Exception as error:
        sys.exit(f"logic: {type(error).__name__}: {error}")

    # RESULTS
    print(f"parameters: {parameters} (ring from {source})")
    print(f"first carry: {arguments.first_carry}")
    for corner, results in by_corner.items():
        folder = workdir / "cases" / corner
        for result in results:
            (folder / f"{result['case']}.trace").write_text("\n".join(result.pop("trace", [])) + "\n")
        seen = [result["case"] for result in results]
        if seen != arguments.cases:
            sys.exit(f"logic: the simulation stopped after {seen}; see {folder / 'sim.log'}")
        print(f"divider of {corner}: first carry {carries[corner]:.3f} ring periods after the release")
        for result in results:
            record = result.get("record") or {}
            summary = ", ".join(f"{key} {round(record[key], 3) if record[key] is not None else None}"
                                for key in ("band", "icp", "tap_a", "tap_b", "m", "read_a", "read_b", "cal_fail",
                                            "lock_us", "settled_us") if key in record)
            verdict = "pass" if result["passed"] else "FAIL " + "; ".join(result["misses"])
            print(f"{corner} {result['case']}: {verdict} ({summary})")
    for corner, results in by_corner.items():
        print(f"failures_{corner} = {sum(not result['passed'] for result in results)}")
    print(f"failures = {sum(not result['passed'] for results in by_corner.values() for result in results)}")
    print(f"cases = {sum(len(results) for results in by_corner.values())}")


if __name__ == "__main__":
    main()
