import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wadringclock import lockmeasure  # noqa: E402
from wadringclock.spicedata import read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase error and control voltage of the closed-loop run.")
    parser.add_argument("wavefile", help="loop.txt written by the loop bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--output", default="doc/img/lock_transient.png")
    args = parser.parse_args(argv)

    data = read_wrdata(args.wavefile, ["v(ref)", "v(div_out)", "v(xpll.vctrl)"])
    time = data["time"]
    reference = lockmeasure.rising_edges(time, data["v(ref)"], args.vdd)
    divided = lockmeasure.rising_edges(time, data["v(div_out)"], args.vdd)
    edge_times, error = lockmeasure.phase_track(reference, divided)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.plot(1e6 * edge_times, 1e9 * error, "o-", markersize=2, linewidth=1)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("div_out - ref (ns)")
    top.grid(alpha=0.3)

    bottom.plot(1e6 * time, data["v(xpll.vctrl)"], linewidth=0.8, label="vctrl")
    if "v(xpll.c1)" in data:
        bottom.plot(1e6 * time, data["v(xpll.c1)"], linewidth=0.8, label="C1 node")
        bottom.legend(loc="upper right", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
