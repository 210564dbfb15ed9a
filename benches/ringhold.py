#!/usr/bin/env python3
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wadringclock import drift, edges, ringhold, ringsearch  # noqa: E402
from wadringclock.spicedata import WaveformError, read_wrdata  # noqa: E402

TARGET = ringhold.N * ringhold.F_REF
TAPS = 32
TAP_OFFSET = 16
LADDER = 64
STEPS_PER_PERIOD = 50
TABLE_TOP = 1.6e9         # fastest band at V_mid that the band table's step is sized for
TAP_TOP = 1.5             # fastest tap of the chosen band against its frequency at V_mid
START = 5e-9              # a table run starts from the disabled state's node levels
LEVEL = 9e-9              # each band or tap of a table run
MEASURE = 6e-9
EDGE = 100e-12
SAVE_BEFORE = 50e-9       # waveform kept from this long before reading A
SWITCHED_BANDS = ((3, 4), (4, 3))   # the band changes that switch every plate
TRIAL = 34 * 20e-9        # one band trial before the change
SETTLED = 2e-6            # run after the change
FINAL = 0.4e-6            # settled frequency over the last part of that run
TRACE_PIECES = 4          # parts of each reading window printed to the log
PLATES = [f"xring.bank{stage}_{bit}" for stage in (1, 2, 3) for bit in range(3)]
BIAS_NODES = ["xring.nfix", "xring.pfix", "xring.nfix_raw", "xring.pfix_raw"]


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"ringhold: {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def tap_volts(tap, vdd):
    return vdd * (TAP_OFFSET + tap) / LADDER


def pwl(points):
    """PWL source text from (time, value) steps, each step taking EDGE."""
    text = [f"0 {points[0][1]:.6f}"]
    for (when, value), (_, before) in zip(points[1:], points[:-1]):
        text += [f"{when:.6g} {before:.6f}", f"{when + EDGE:.6g} {value:.6f}"]
    return f"pwl({' '.join(text)})"


def ring_nodes(netlist, wanted):
    """Those of the wanted ring nodes (xring.NAME) that the ring's subcircuit has, so that a redesign that renames
    them loses only the log's levels."""
    text = Path(netlist).read_text(errors="replace").lower()
    match = re.search(r"^\.subckt\s+ring\s.*?^\.ends", text, re.M | re.S)
    names = set(re.findall(r"[\w.]+", match.group(0))) if match else set()
    return [node for node in wanted if node.split(".", 1)[1] in names]


def deck(header, netlist, vdd, en, bypass, tune, bands, step, stop, save_from, output, extra=()):
    """Bias, ring and buffer into 100 fF, with every control a list of (time, value) steps."""
    band_bits = [[(when, vdd * bits(band, 3)[i]) for when, band in bands] for i in range(3)]
    lines = [
        "* ring held through the calibration sequence",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        ".option klu",
        "",
        "* SUPPLY AND BIAS",
        "* en powers the bias and the ring together, as in pll_analog",
        f"vsupply vdd 0 dc {vdd}",
        f"ven en_source 0 {en}",
        "ren en_source en 50",
        "xbias vdd 0 en en ib_ring ib_cp ib_fdc bias",
        "vibcp ib_cp vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* CONTROLS FROM THE LOGIC",
        f"vlpf_bypass lpf_bypass_source 0 {pwl(bypass)}",
        "rlpf_bypass lpf_bypass_source lpf_bypass 1k",
        f"vtune tune_source 0 {pwl(tune)}",
        "rtune tune_source vtune 8k ; ladder A at its middle taps",
        *[f"vband{i} band{i}_source 0 {pwl(band_bits[i])}" for i in range(3)],
        *[f"rband{i} band{i}_source band{i} 1k" for i in range(3)],
        "",
        "* RING AND LOAD",
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        "",
        *extra,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(osc) " + " ".join(f"v({node})" for node in ring_nodes(netlist, PLATES + BIAS_NODES)),
        f"tran {step:.4g} {stop:.6g} {save_from:.6g} {step:.4g}",
        f"wrdata {output} v(osc)",
    ]
    return lines


def finish(lines, measures=()):
    return "\n".join(list(lines) + list(measures) + [".endc", ".end", ""])


# TABLE RUNS

def levels_run(header, netlist, vdd, levels, step, workdir, name):
    """Ring frequency at each (band, tap) level of one stepped run, started enabled from the disabled state."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "levels.txt"
    output.unlink(missing_ok=True)
    bounds = drift.level_bounds(len(levels), START, LEVEL)
    tune = [(bounds[k], tap_volts(tap, vdd)) for k, (_, tap) in enumerate(levels)]
    bands = [(bounds[k], band) for k, (band, _) in enumerate(levels)]
    lines = deck(header, netlist, vdd, f"dc {vdd}", [(0.0, 0.0)], tune, bands, step, bounds[-1], 0.0, output,
                 extra=[f".ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0", ""])
    run(finish(lines), folder)
    data = read_wrdata(output, ["v(osc)"])
    rising = edges.crossings(data["time"], data["v(osc)"], 0.5 * vdd)
    return drift.level_frequencies(rising, bounds, MEASURE)


def run(text, folder):
    try:
        return ringsearch.run_ngspice(text, folder, "ring")
    except ringsearch.RingSearchError as failure:
        raise BenchError(str(failure)) from failure


# HELD RUN

def held_run(header, netlist, vdd, timing, tap, step, workdir):
    """Ring from enable through the band search, then held at tap through both readings."""
    folder = Path(workdir) / "held"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "osc.txt"
    output.unlink(missing_ok=True)
    v_mid = tap_volts(16, vdd)
    opened = timing.bypass_open
    stop = timing.window_b[1] + 2 * SAVE_BEFORE
    lines = deck(header, netlist, vdd, f"pwl(0 0 {EDGE:.6g} {vdd})", [(0.0, 0.0), (1e-12, vdd), (opened, 0.0)],
                 [(0.0, v_mid), (opened, tap_volts(tap, vdd))], timing.band_steps, step, stop,
                 timing.window_a[0] - SAVE_BEFORE, output)
    measures = []
    for label, (start, end) in (("a", timing.window_a), ("b", timing.window_b)):
        for node in ring_nodes(netlist, PLATES + BIAS_NODES):
            name = f"{node.split('.')[-1]}_{label}"
            measures.append(f"meas tran {name} avg v({node}) from={start:.6g} to={end:.6g}")
    log = run(finish(lines, measures), folder)
    levels = dict(re.findall(r"^(\w+_[ab])\s+=\s+(\S+) from=", log.read_text(errors="replace"), re.M))
    data = read_wrdata(output, ["v(osc)"])
    return data, levels


# BAND CHANGE

def band_change_run(header, netlist, vdd, before, after, step, workdir):
    """Ring at V_mid in band before for one trial with the bypass closed, then in band after with it open."""
    folder = Path(workdir) / f"band{before}to{after}"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "osc.txt"
    output.unlink(missing_ok=True)
    stop = TRIAL + SETTLED
    lines = deck(header, netlist, vdd, f"dc {vdd}", [(0.0, vdd), (TRIAL, 0.0)], [(0.0, tap_volts(16, vdd))],
                 [(0.0, before), (TRIAL, after)], step, stop, TRIAL - SAVE_BEFORE, output,
                 extra=[f".ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0", ""])
    run(finish(lines), folder)
    data = read_wrdata(output, ["v(osc)"])
    rising = edges.crossings(data["time"], data["v(osc)"], 0.5 * vdd)
    return ringhold.band_settle(rising, TRIAL, (stop - FINAL, stop))


def steps_per_period(data, rising, start, stop):
    points = edges.count_between(data["time"], start, stop)
    periods = edges.count_between(rising, start, stop)
    if periods == 0:
        raise BenchError(f"no ring period from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return points / periods


# BENCH

def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        say(f"{missing.args[0]} is not set")
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    started = time.monotonic()

    try:
        # band search at V_mid, as the logic counts it
        table = levels_run(header, netlist, vdd, [(band, 16) for band in range(8)], 1 / (STEPS_PER_PERIOD * TABLE_TOP),
                           workdir, "bands")
        say("MHz at V_mid by band " + " ".join(f"{f / 1e6:.1f}" for f in table))
        trials, band = ringhold.band_search(table)
        say(f"band search trials {trials}, band {band}")

        # tap nearest the target in that band
        tap_step = 1 / (STEPS_PER_PERIOD * TAP_TOP * table[band])
        taps = levels_run(header, netlist, vdd, [(band, tap) for tap in range(TAPS)], tap_step, workdir, "taps")
        tap = ringhold.nearest_tap(taps, TARGET)
        say(f"band {band}: MHz by tap " + " ".join(f"{f / 1e6:.1f}" for f in taps))
        say(f"tap {tap} at {taps[tap] / 1e6:.2f} MHz in the table run")
        say(f"table runs took {(time.monotonic() - started) / 60:.1f} min")

        # held run from enable
        timing = ringhold.sequence(trials, band)
        say(timing.describe())
        fastest = max([table[b] for b in trials + [band]] + [taps[tap]])
        step = 1 / (STEPS_PER_PERIOD * fastest)
        held_start = time.monotonic()
        data, levels = held_run(header, netlist, vdd, timing, tap, step, workdir)
        held_minutes = (time.monotonic() - held_start) / 60

        # settling after a band change, read before the tap search's first sample
        settles = []
        for before, after in SWITCHED_BANDS:
            change_step = 1 / (STEPS_PER_PERIOD * max(table[before], table[after]))
            first, final, settle = band_change_run(header, netlist, vdd, before, after, change_step, workdir)
            say(f"band {before} to {after}: {first / 1e6:.3f} MHz at the first sample, {final / 1e6:.3f} MHz "
                f"settled, {100 * settle:.4f}%")
            settles.append(settle)
        rising = edges.crossings(data["time"], data["v(osc)"], 0.5 * vdd)
        result = ringhold.hold_drift(rising, timing.window_a, timing.window_b)
        resolution = min(steps_per_period(data, rising, *window) for window in (timing.window_a, timing.window_b))
        for label, window in (("A", timing.window_a), ("B", timing.window_b)):
            trace = ringhold.window_trace(rising, *window, TRACE_PIECES)
            say(f"reading {label} by quarter: " + " ".join(f"{f / 1e6:.4f}" for f in trace) + " MHz")
        for name in sorted(levels):
            say(f"mean {name} {levels[name]} V")
    except (BenchError, ringhold.HoldError, drift.DriftError, edges.EdgeError, WaveformError) as failure:
        say(str(failure))
        return 1

    if resolution < STEPS_PER_PERIOD:
        say(f"{resolution:.1f} time points a ring period in the readings, under {STEPS_PER_PERIOD}")
        return 1
    print(f"hold_drift_count = {result.count:.6f}")
    print(f"hold_f_a_mhz = {result.f_a / 1e6:.4f}")
    print(f"hold_f_b_mhz = {result.f_b / 1e6:.4f}")
    print(f"hold_band = {band}")
    print(f"hold_tap = {tap}")
    print(f"hold_bypass_open_us = {timing.bypass_open * 1e6:.3f}")
    print(f"hold_window_a_start_us = {timing.window_a[0] * 1e6:.3f}")
    print(f"hold_window_a_stop_us = {timing.window_a[1] * 1e6:.3f}")
    print(f"hold_window_b_start_us = {timing.window_b[0] * 1e6:.3f}")
    print(f"hold_window_b_stop_us = {timing.window_b[1] * 1e6:.3f}")
    print(f"hold_steps_per_period = {resolution:.1f}")
    print(f"band_settle_pct = {100 * max(settles):.4f}")
    say(f"{corner}: held run took {held_minutes:.1f} min, bench {(time.monotonic() - started) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
