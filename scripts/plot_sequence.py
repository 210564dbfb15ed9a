import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sequence_trace import STATES, trace_sequence  # noqa: E402
from wadringclock.logicbench import FIRST_CARRY, first_carries  # noqa: E402

MODES = ("fdc", "fallback")
TITLES = {"fdc": "FDC mode", "fallback": "fallback mode"}
F_REF = 50e6


def read_trace(path, mode):
    """Time from enable in us, ring frequency in MHz, state index and lock time of one trace."""
    trace = json.loads(Path(path).read_text())
    if trace.get("error"):
        raise ValueError(f"{path}: {trace['error']}")
    if trace.get("mode") != mode or trace.get("lock_us") is None:
        raise ValueError(f"{path}: not a {mode} trace that reached lock")
    samples = [sample for sample in trace["samples"] if sample["time_s"] >= trace["start_s"]]
    if len(samples) < 2:
        raise ValueError(f"{path}: fewer than two samples after enable")
    time = [(sample["time_s"] - trace["start_s"]) * 1e6 for sample in samples]
    frequency = [sample["f_ring_hz"] / 1e6 for sample in samples]
    states = [sample["state"] for sample in samples]
    if any(state not in range(len(STATES)) for state in states):
        raise ValueError(f"{path}: state outside {STATES}")
    return time, frequency, states, trace["lock_us"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock sequence of pll_ctrl around the plant in both modes.")
    parser.add_argument("parameters", help="corner parameters, such as wadringclock/model/data/tt.json")
    parser.add_argument("--first-carry", default=str(FIRST_CARRY),
                        help="the divider's first carry by corner, from make first-carry")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--workdir", default="build/sequence")
    parser.add_argument("--output", default="doc/img/lock_sequence.png")
    args = parser.parse_args(argv)

    try:
        if not Path(args.parameters).is_file():
            raise ValueError(f"{args.parameters}: no such file")
        raw = json.loads(Path(args.parameters).read_text())
        corner = raw["corner"]
        first_carry = raw.get("first_carry_periods") or first_carries(args.first_carry)[corner]
        traces = {mode: read_trace(trace_sequence(args.parameters, args.n, mode, Path(args.workdir) / mode,
                                                  first_carry), mode)
                  for mode in MODES}
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"plot_sequence: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(8, 4.6), gridspec_kw={"height_ratios": (3, 2)})
    for column, mode in enumerate(MODES):
        time, frequency, states, lock_us = traces[mode]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, frequency, linewidth=1)
        top.axhline(args.n * F_REF / 1e6, color="grey", linestyle="--", linewidth=0.8)
        top.set_title(f"{TITLES[mode]}, lock at {lock_us:.2f} us", fontsize=9)
        bottom.step(time, states, where="post", linewidth=1, color="tab:green")
        visited = sorted(set(states))
        bottom.set_yticks(visited, [STATES[state] for state in visited], fontsize=7)
        bottom.set_xlabel("time from enable (us)")
        for axis in (top, bottom):
            axis.axvline(lock_us, color="tab:red", linewidth=0.8)
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)")
    axes[1][0].set_ylabel("sequencer state")
    figure.suptitle(f"Enable to lock at N = {args.n}, {corner} parameters (model plant with the RTL sequencer)",
                    fontsize=10)

    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
