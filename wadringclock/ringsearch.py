import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from wadringclock import edges
from wadringclock.spicedata import WaveformError, read_wrdata

TAP_LOW, TAP_HIGH, LADDER = 16, 47, 64
SETTLE = 10e-9
RUN = 40e-9
STEP = 20e-12
TOLERANCE = 2e6
KVCO_DELTA = 0.015
STAGES = 3
BYPASS_HOLD = 100e-9
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class RingSearchError(RuntimeError):
    pass


@dataclass
class Setting:
    band: int
    vtune: float
    tap: int
    kvco_hz_per_v: float
    f_at_vtune: float


# DECK

def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def plate_nodes(prefix="xring"):
    return {stage: [f"{prefix}.bank{stage}_{bit}" for bit in range(3)] for stage in range(1, STAGES + 1)}



def bypass_source(vdd, hold=BYPASS_HOLD):
    """lpf_bypass closed for the first hold of a run from the operating point, as the band search holds it.

    Started from its operating point, the oscillating ring pulls its fixed gate lines by about a millivolt
    (0.6% of frequency at ss_hot), and through their 200 kohm alone they would take that back over
    microseconds; through the closed bypass they settle with about 25 ns.
    """
    return f"vlpf_bypass lpf_bypass 0 pwl(0 {vdd} {hold:.4g} {vdd} {hold + 0.1e-9:.4g} 0)"

def start_state(vdd, prefix):
    """Initial conditions of the ring: n1 high, n2 and n3 low. The band plates start from the operating point."""
    stages = {1: vdd, 2: 0.0, 3: 0.0}
    return " ".join(f"v({prefix}.n{stage})={volts:.4f}" for stage, volts in stages.items())


def ring_deck(header, netlist, vdd, runs, workdir, n=20, stop=RUN):
    """Deck that runs the loaded ring once for each (band, vtune) in runs.

    Each run writes run<i>.txt with time, v(osc) and v(div_out).
    """
    mod = bits(n, 5)
    nhalf = bits(n // 2, 4)
    lines = [
        "* ring search",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        ".option klu",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"vbiasen bias_en 0 dc {vdd}",
        "vfdcen fdc_en 0 dc 0",
        "xbias vdd 0 bias_en fdc_en ib_ring ib_cp ib_fdc bias",
        "vibcp ib_cp vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* RING WITH ITS LOADS",
        f"ven en 0 dc {vdd}",
        bypass_source(vdd),
        f"vtune vtune 0 dc {runs[0][1]:.6f}",
        "vband0 band0 0 dc 0",
        "vband1 band1 0 dc 0",
        "vband2 band2 0 dc 0",
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "vdivrst div_rst 0 dc 0",
        *[f"vmod{i} mod{i} 0 dc {vdd * b}" for i, b in enumerate(mod)],
        *[f"vnhalf{i} nhalf{i} 0 dc {vdd * b}" for i, b in enumerate(nhalf)],
        "xdiv vdd 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div divider",
        "cdiv div_out 0 10f ; phase detector input",
        "cclk_div clk_div 0 10f ; logic clock input",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        "",
        "* STAGE NODES",
        # Enabled from its disabled state, the ring took 19 ns to oscillate at ss_hot, past the settling time,
        # so it is enabled from the start and released from the disabled state's node levels instead.
        ".ic " + start_state(vdd, "xring"),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (band, vtune) in enumerate(runs):
        lines += [f"alter vtune dc={vtune:.6f}"]
        lines += [f"alter vband{i} dc={vdd * b}" for i, b in enumerate(bits(band, 3))]
        lines += [
            f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
            f"wrdata {Path(workdir) / f'run{index}.txt'} v(osc) v(div_out)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck_text, workdir, name, init=SPICEINIT):
    """Write NAME.sp in workdir, run it in batch mode there and check its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(init)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise RingSearchError(f"ngspice failed on {deck}: {(failed or ['exit ' + str(result.returncode)])[0]}")
    return log


def simulate(header, netlist, vdd, runs, workdir, name, **options):
    """Run the loaded ring and return one waveform dict per run."""
    workdir = Path(workdir).resolve() / name
    workdir.mkdir(parents=True, exist_ok=True)
    for index in range(len(runs)):
        (workdir / f"run{index}.txt").unlink(missing_ok=True)
    run_ngspice(ring_deck(header, netlist, vdd, runs, workdir, **options), workdir, "ring")
    try:
        return [read_wrdata(workdir / f"run{index}.txt", ["v(osc)", "v(div_out)"]) for index in range(len(runs))]
    except WaveformError as failure:
        raise RingSearchError(f"ngspice wrote no usable waveform in {workdir}: {failure}") from failure


# FREQUENCY

def ring_frequency(data, vdd, n=20):
    """Frequency over whole divider cycles after the ring has settled."""
    rising = edges.crossings(data["time"], data["v(osc)"], 0.5 * vdd)
    rising = rising[rising >= SETTLE]
    if rising.size < 3:
        raise RingSearchError(f"ring does not oscillate: {rising.size} edges after {SETTLE * 1e9:.0f} ns")
    periods = rising.size - 1
    if periods >= n:
        periods -= periods % n
    return edges.frequency(rising[:periods + 1])


def measure(header, netlist, vdd, runs, workdir, name):
    return [ring_frequency(data, vdd) for data in simulate(header, netlist, vdd, runs, workdir, name)]


# SEARCH

def window(vdd):
    return vdd * TAP_LOW / LADDER, vdd * TAP_HIGH / LADDER


def nearest_tap(vtune, vdd):
    return int(np.clip(round(LADDER * vtune / vdd - TAP_LOW), 0, TAP_HIGH - TAP_LOW))


def choose_band(ranges, target_hz):
    """Band whose range puts the target nearest its middle, as a share of its span."""
    def score(band):
        low, high = ranges[band]
        return abs(target_hz - 0.5 * (low + high)) / max(high - low, 1.0)
    band = min(ranges, key=score)
    low, high = ranges[band]
    if not low <= target_hz <= high:
        spans = ", ".join(f"{b}: {lo / 1e6:.0f}-{hi / 1e6:.0f}" for b, (lo, hi) in sorted(ranges.items()))
        raise RingSearchError(f"no band reaches {target_hz / 1e6:.1f} MHz in the tap window (MHz by band: {spans})")
    return band


def find_setting(header, netlist, vdd, target_hz, workdir):
    low, high = window(vdd)

    # band ranges at the window ends
    runs = [(band, v) for band in range(8) for v in (low, high)]
    f = measure(header, netlist, vdd, runs, workdir, "bands")
    ranges = {band: (f[2 * band], f[2 * band + 1]) for band in range(8)}
    band = choose_band(ranges, target_hz)

    # sweep across the window
    inner = list(np.linspace(low, high, 7)[1:-1])
    f_inner = measure(header, netlist, vdd, [(band, v) for v in inner], workdir, "sweep")
    volts = np.array([low, *inner, high])
    freqs = np.array([ranges[band][0], *f_inner, ranges[band][1]])
    return refine(header, netlist, vdd, target_hz, band, crossing(volts, freqs, target_hz), workdir)


def crossing(volts, freqs, target_hz):
    """Control voltage at which a sampled tuning curve reaches the target."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if np.all(np.diff(freqs) > 0):
        return float(PchipInterpolator(freqs, volts)(target_hz))
    above = int(np.argmax(freqs >= target_hz))
    below = max(above - 1, 0)
    return float(np.interp(target_hz, freqs[[below, above]], volts[[below, above]]))


def curve_start(volts, freqs, target_hz):
    """Control voltage and gain for the target on a band's sampled tuning curve, as a starting point for
    refine."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    vtune = crossing(volts, freqs, target_hz)
    gain = float(PchipInterpolator(volts, freqs).derivative()(vtune))
    if not gain > 0:
        raise RingSearchError(f"the sampled tuning curve gives a gain of {gain:.3g} Hz/V at {vtune:.3f} V")
    return vtune, gain


def refine(header, netlist, vdd, target_hz, band, vtune, workdir, tolerance=TOLERANCE, gain=None):
    """Newton steps on the loaded ring from vtune until it runs within tolerance of the target.

    The local gain is measured once, at the first point within TOLERANCE of the target, or at the start when no
    gain is given. A given gain (from a table) serves only for the steps before that.
    """
    low, high = window(vdd)
    kvco = None
    for attempt in range(6):
        near = gain is None or (attempt > 0 and abs(f_here - target_hz) <= TOLERANCE)
        points = [vtune, vtune - KVCO_DELTA, vtune + KVCO_DELTA] if kvco is None and near else [vtune]
        f_points = measure(header, netlist, vdd, [(band, v) for v in points], workdir, f"refine{attempt}")
        if len(points) == 3:
            kvco = (f_points[2] - f_points[1]) / (2 * KVCO_DELTA)
            if kvco <= 0:
                raise RingSearchError(f"ring gain {kvco:.3g} Hz/V at {vtune:.3f} V is not positive")
        f_here = f_points[0]
        if kvco is not None and abs(f_here - target_hz) <= tolerance:
            return Setting(band, vtune, nearest_tap(vtune, vdd), kvco, f_here)
        vtune += (target_hz - f_here) / (kvco or gain)
        if not low - 0.05 <= vtune <= high + 0.05:
            raise RingSearchError(f"search for {target_hz / 1e6:.1f} MHz left the tap window at {vtune:.3f} V in band {band}")
    raise RingSearchError(f"band {band}: {f_here / 1e6:.3f} MHz at {vtune:.4f} V after {attempt + 1} steps, "
                          f"target {target_hz / 1e6:.3f} MHz")


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadringclock.ringsearch")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--target", type=float, default=1e9, help="Hz")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/ringsearch"))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("--header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST) are needed")

    try:
        setting = find_setting(os.path.abspath(args.header), os.path.abspath(args.netlist), args.vdd, args.target, args.workdir)
    except RingSearchError as failure:
        print(f"ringsearch: {failure}", file=sys.stderr)
        return 1
    print(f"band: {setting.band}")
    print(f"vtune: {setting.vtune:.4f} V")
    print(f"tap: {setting.tap}")
    print(f"kvco: {setting.kvco_hz_per_v / 1e6:.1f} MHz/V")
    print(f"frequency: {setting.f_at_vtune / 1e6:.3f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
