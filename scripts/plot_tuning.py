import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^f_b(\d)_k(\d+)_mhz = ([-+0-9.eE]+)\s*$")
TAPS = (0, 8, 16, 24, 31)


def read_parameters(path):
    """Band -> {tap: MHz} from the ring table of a model bench's parameters.json."""
    try:
        raw = json.loads(Path(path).read_text())
        vdd = float(raw["vdd"])
        taps = [round(volts * 64 / vdd - 16) for volts in raw["ring"]["vtune_v"]]
        table = raw["ring"]["f_hz"]
        return {band: {tap: float(hz) / 1e6 for tap, hz in zip(taps, row)} for band, row in enumerate(table)}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no ring table: {error}") from error


def read_curves(log):
    """Band -> {tap: MHz} from the ringtune bench's log, or from a model bench's parameters.json."""
    if str(log).endswith(".json"):
        return read_parameters(log)
    curves = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            band, tap, value = int(match[1]), int(match[2]), float(match[3])
            curves.setdefault(band, {})[tap] = value
    if not curves:
        raise ValueError(f"{log}: no tuning figure")
    missing = [f"band {band} tap {tap}" for band in range(8) for tap in TAPS if tap not in curves.get(band, {})]
    if missing:
        print(f"{log}: no figure for {', '.join(missing)}; plotted without them", file=sys.stderr)
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning curves of the ring from ringtune runs.")
    parser.add_argument("logs", nargs="+", help="CORNER=run.log of the ringtune bench, or CORNER=parameters.json of the model bench")
    parser.add_argument("--schematic", action="append", default=[], metavar="CORNER=LOG",
                        help="the same corner's run on the schematic, drawn faint behind")
    parser.add_argument("--output", default="doc/img/tuning_curves.png")
    args = parser.parse_args(argv)
    behind = {}
    for item in args.schematic:
        corner, _, log = item.partition("=")
        behind[corner] = read_curves(log)

    figure, axes = plt.subplots(1, len(args.logs), sharey=True, figsize=(3.2 * len(args.logs), 3.4), squeeze=False)
    for axis, item in zip(axes[0], args.logs):
        corner, _, log = item.partition("=")
        curves = read_curves(log)
        for band, points in sorted(behind.get(corner, {}).items()):
            taps = sorted(points)
            axis.plot(taps, [points[tap] for tap in taps], "-", color=f"C{band}", alpha=0.25, linewidth=1)
        for band in sorted(curves):
            taps = sorted(curves[band])
            axis.plot(taps, [curves[band][tap] for tap in taps], "o-", color=f"C{band}", markersize=3, linewidth=1,
                      label=f"band {band}")
        axis.axhspan(600, 1000, color="grey", alpha=0.12)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("ladder tap")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)")
    axes[0][-1].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
