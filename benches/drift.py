import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wadringclock import drift, edges, ringsearch  # noqa: E402
from wadringclock.spicedata import WaveformError, read_wrdata  # noqa: E402

TEMPERATURES = (-40.0, 125.0)
SUPPLIES = (1.71, 1.89)
TARGETS = (600e6, 800e6, 1000e6)
HALF_STEP_NEAR = 1000e6   # the half-step target sits between the two bands around this frequency
N = 20
NHALF = 10
SETTLE = 10e-9
STOP = 26e-9
SEARCH_STEP = 12.5e-12    # 50 steps a period up to 1.6 GHz, for the band table
ITERATIONS = 6
PUMP_CODE = 127
PUMP_LEVEL_STEP = 0.025   # vctrl staircase for the pump window
PUMP_MARGIN = 0.1
PUMP_HOLD = 100e-9        # the replica loop settles to about 1% in 50 ns
PUMP_TAIL = 5e-9
PUMP_EDGE = 1e-9
PUMP_STEP = 1e-9


def say(text):
    print(f"drift: {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


# RING RUNS

def ring_deck(header, netlist, vdd, runs, workdir):
    """Loaded ring once for each (band, vtune, temperature, step); run i writes run<i>.txt."""
    lines = [
        "* ring at both temperature ends",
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
        f"ven en_source 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        "ren en_source en 50",
        f"vtune tune_source 0 dc {runs[0][1]:.6f}",
        "rtune tune_source vtune 8k ; ladder A at its middle taps",
        *[f"vband{i} band{i}_source 0 dc 0" for i in range(3)],
        *[f"rband{i} band{i}_source band{i} 1k" for i in range(3)],
        "xring vdd 0 en ib_ring vtune band0 band1 band2 osc ring",
        "vdivrst div_rst 0 dc 0",
        *[f"vmod{i} mod{i} 0 dc {vdd * b}" for i, b in enumerate(bits(N, 5))],
        *[f"vnhalf{i} nhalf{i} 0 dc {vdd * b}" for i, b in enumerate(bits(NHALF, 4))],
        "xdiv vdd 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out divider",
        "cdiv div_out 0 10f ; phase detector input",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(osc)",
    ]
    for index, (band, vtune, temperature, step) in enumerate(runs):
        lines += [f"option temp={temperature:g}", f"alter vtune dc={vtune:.6f}"]
        lines += [f"alter vband{i} dc={vdd * b}" for i, b in enumerate(bits(band, 3))]
        lines += [f"tran {step:.4g} {STOP:.4g} 0 {step:.4g}",
                  f"wrdata {Path(workdir) / f'run{index}.txt'} v(osc)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ring_frequencies(header, netlist, vdd, runs, workdir, name):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(runs)):
        (folder / f"run{index}.txt").unlink(missing_ok=True)
    ringsearch.run_ngspice(ring_deck(header, netlist, vdd, runs, folder), folder, "ring")
    frequencies = []
    for index, (band, vtune, temperature, _) in enumerate(runs):
        data = read_wrdata(folder / f"run{index}.txt", ["v(osc)"])
        rising = edges.window(edges.crossings(data["time"], data["v(osc)"], 0.5 * vdd), SETTLE, None)
        if rising.size < 4:
            raise drift.DriftError(f"band {band}, vtune {vtune:.3f} V, {temperature:g} C: the ring does not oscillate")
        frequencies.append(edges.frequency(rising))
    return frequencies


# PUMP WINDOW

def pump_deck(header, netlist, vdd, levels, output):
    """Staircase on vctrl at code 127, with up held on and then down held on, at both temperature ends."""
    points = []
    for k, level in enumerate(levels):
        points += [f"{k * PUMP_HOLD + (PUMP_EDGE if k else 0):.6g} {level:.5f}", f"{(k + 1) * PUMP_HOLD:.6g} {level:.5f}"]
    stop = len(levels) * PUMP_HOLD
    lines = [
        "* pump output current over vctrl",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"ven en_source 0 dc {vdd}",
        "ren en_source en 50",
        "xbias vdd 0 en 0 vdd ib_cp vdd bias",
        "",
        "* CODE AND SWITCHES",
        *[f"vicp{i} icp{i}_source 0 dc {vdd * b}" for i, b in enumerate(bits(PUMP_CODE, 7))],
        *[f"ricp{i} icp{i}_source icp{i} 50" for i in range(7)],
        *[f"v{name} {name}_source 0 dc 0" for name in ("up", "upb", "dn", "dnb")],
        *[f"r{name} {name}_source {name} 50" for name in ("up", "upb", "dn", "dnb")],
        "xpump vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump",
        "* vctrl is held by a source so that the pump's own current is read at each level",
        f"vctrl vctrl 0 pwl({' '.join(points)})",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, temperature in enumerate(TEMPERATURES):
        lines.append(f"option temp={temperature:g}")
        for switch, levels_on in (("up", (1, 0, 0, 1)), ("down", (0, 1, 1, 0))):
            up, upb, dn, dnb = levels_on
            lines += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * upb}",
                      f"alter vdn dc={vdd * dn}", f"alter vdnb dc={vdd * dnb}",
                      f"tran {PUMP_STEP:.3g} {stop:.6g} 0 {PUMP_STEP:.3g}",
                      "let current = i(vctrl)",
                      f"wrdata {output}_{switch}{index}.txt current",
                      "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def pump_windows(header, netlist, vdd, workdir):
    """Working window of the pump at each temperature end."""
    folder = Path(workdir) / f"pump_{vdd:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "sweep"
    for path in folder.glob("sweep_*.txt"):
        path.unlink()
    levels = drift.staircase(vdd / 2, PUMP_LEVEL_STEP, PUMP_MARGIN, vdd - PUMP_MARGIN)
    ringsearch.run_ngspice(pump_deck(header, netlist, vdd, levels, output), folder, "pump")
    windows = {}
    for index, temperature in enumerate(TEMPERATURES):
        currents = []
        for switch in ("up", "down"):
            data = read_wrdata(f"{output}_{switch}{index}.txt", ["current"])
            settled = drift.settled_values(data["time"], data["current"], PUMP_HOLD, len(levels), PUMP_TAIL)
            vctrl, current = drift.sweep_from_staircase(levels, settled)
            currents.append(current)
        windows[temperature] = drift.pump_window(vctrl, currents[0], currents[1], vdd / 2)
    return windows


# SEARCH

def solve(header, netlist, vdd, searches, workdir, label):
    for iteration in range(ITERATIONS):
        pending = [(search, search.next_vtune(vdd)) for search in searches]
        pending = [(search, vtune) for search, vtune in pending if vtune is not None]
        if not pending:
            break
        runs = [(s.band, v, s.temperature, 1 / (50 * 1.1 * s.target)) for s, v in pending]
        frequencies = ring_frequencies(header, netlist, vdd, runs, workdir, f"{label}_step{iteration}")
        for (search, vtune), frequency in zip(pending, frequencies):
            search.points.append((vtune, frequency))
    for search in searches:
        if search.vtune is None and not search.failure:
            search.failure = f"no convergence within {ITERATIONS} runs"
        if search.vtune is not None:
            search.finish()


# BENCH

def supply_cases(header, netlist, vdd, workdir):
    v_mid = vdd / 2
    window = pump_windows(header, netlist, vdd, workdir)
    for temperature in TEMPERATURES:
        low, high = window[temperature]
        say(f"{vdd:.2f} V, {temperature:g} C: pump window {low:.3f} to {high:.3f} V")

    # band table at V_mid
    runs = [(band, v_mid, temperature, SEARCH_STEP) for temperature in TEMPERATURES for band in range(8)]
    table = ring_frequencies(header, netlist, vdd, runs, workdir, f"bands_{vdd:.2f}")
    at_mid = {(band, temperature): f for (band, _, temperature, _), f in zip(runs, table)}
    for temperature in TEMPERATURES:
        say(f"{vdd:.2f} V, {temperature:g} C: MHz at V_mid by band "
            + " ".join(f"{at_mid[(band, temperature)] / 1e6:.0f}" for band in range(8)))

    # cases: target, closing temperature, band
    cases = []
    for closing in TEMPERATURES:
        row = [at_mid[(band, closing)] for band in range(8)]
        targets = list(TARGETS) + [drift.half_step_target(row, HALF_STEP_NEAR)]
        for target in targets:
            band = drift.choose_band(row, target)
            cases.append((target, closing, band))

    # vtune for each case at both ends, one search for each band, temperature and target
    searches = {}
    for target, closing, band in cases:
        for temperature in TEMPERATURES:
            key = (band, temperature, target)
            if key not in searches:
                searches[key] = drift.Search(band, temperature, target, [(v_mid, at_mid[(band, temperature)])])
    solve(header, netlist, vdd, list(searches.values()), workdir, f"search_{vdd:.2f}")

    results = []
    for target, closing, band in cases:
        running = [t for t in TEMPERATURES if t != closing][0]
        close, run = searches[(band, closing, target)], searches[(band, running, target)]
        results.append(drift.Case(vdd, target, closing, running, band, close.vtune, run.vtune,
                                  window[closing], window[running], close.kvco, run.kvco,
                                  close.failure or run.failure, close.note or run.note))
    return results


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        say(f"{missing.args[0]} is not set")
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    started = time.monotonic()

    try:
        cases = []
        for vdd in SUPPLIES:
            cases += supply_cases(header, netlist, vdd, workdir)
        for case in cases:
            say(case.describe())
        worst = drift.worst_margin(cases)
        gains = [g for case in cases for g in (case.kvco_close, case.kvco_run) if g is not None]
    except (ringsearch.RingSearchError, drift.DriftError, edges.EdgeError, WaveformError) as failure:
        say(str(failure))
        return 1

    print(f"drift_margin_mv = {1000 * worst:.1f}")
    if gains:
        print(f"drift_kvco_min_mhz_per_v = {min(gains) / 1e6:.1f}")
        print(f"drift_kvco_max_mhz_per_v = {max(gains) / 1e6:.1f}")
    say(f"{corner}: bench took {(time.monotonic() - started) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
