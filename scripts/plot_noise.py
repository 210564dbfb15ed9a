import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ("ring", "resistor", "pump", "reference", "divider")
LABELS = {"reference": "reference (assumed floor)", "divider": "divider (assumed floor)"}


def read_table(path):
    """Offsets, dBc/Hz of each column, integration band and jitter of each source from the model bench's table."""
    band, jitter, columns, rows = None, None, None, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[:2] == ["#", "band_hz"]:
                band = (float(words[2]), float(words[3]))
            elif words[:2] == ["#", "jitter_ps"]:
                jitter = {name: float(value) for name, value in (word.split("=") for word in words[2:])}
            elif words[0] == "offset_hz":
                columns = words[1:]
            elif not words[0].startswith("#"):
                values = [float(word) for word in words]
                if columns is None or len(values) != len(columns) + 1:
                    raise ValueError("row before the column names or with the wrong number of values")
                rows.append(values)
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path}:{number}: cannot read {line!r}: {error}") from error

    needed = (*SOURCES, "total")
    if band is None or jitter is None or columns is None or len(rows) < 2:
        raise ValueError(f"{path}: needs the band, the jitter line, the column names and two or more rows")
    missing = [name for name in needed if name not in columns or name not in jitter]
    if missing:
        raise ValueError(f"{path}: no column or jitter for {', '.join(missing)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: offsets must be positive and rising, levels finite")
    return table[:, 0], {name: table[:, 1 + columns.index(name)] for name in needed}, band, jitter


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop phase noise by source from the model bench.")
    parser.add_argument("table", help="phase_noise.txt written by the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc/img/phase_noise.png")
    args = parser.parse_args(argv)

    try:
        offsets, levels, band, jitter = read_table(args.table)
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 5))
    axis.axvspan(*band, color="grey", alpha=0.12,
                 label=f"integration band, {band[0] / 1e3:g} kHz to {band[1] / 1e6:g} MHz")
    axis.semilogx(offsets, levels["total"], color="black", linewidth=3, alpha=0.5,
                  label=f"sum, {jitter['total']:.3g} ps rms")
    for name in SOURCES:
        axis.semilogx(offsets, levels[name], linestyle="--" if name == "divider" else "-", linewidth=1,
                      label=f"{LABELS.get(name, name)}, {jitter[name]:.3g} ps")

    top = np.max(levels["total"])
    axis.set_ylim(top - 100, top + 10)
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Output phase noise at 1 GHz by source, {args.corner} (model, estimate)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)

    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
