import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wadringclock import drift, edges, ringsearch  # noqa: E402
from wadringclock.spicedata import WaveformError, read_wrdata  # noqa: E402

TEMPERATURES = (-40.0, 125.0)
SUPPLIES = (1.71, 1.89)
TARGETS = (600e6, 800e6, 1000e6)
HALF_STEP_NEAR = 1000e6   # the half-step target sits between the two bands around this frequency
START = 5e-9              # released from its disabled state's levels, the ring runs within 2 ns
TABLE_LEVEL = 9e-9        # each band at V_mid; 7 ns hold three periods of the slowest band
TABLE_MEASURE = 7e-9
LEVEL = 20e-9             # each control voltage of a search; the tuning chain settles within 14 ns of a step
MEASURE = 6e-9            # two edges at least down to about 350 MHz
EDGE = 0.1e-9
TABLE_STEP = 12.5e-12     # 50 steps a period up to 1.6 GHz, for the band table
TOP_RATIO = 1.15          # highest level of a search against its highest target, for the time step
KVCO_GUESS = 0.6          # Hz/V for each Hz at V_mid, for the first levels only
LEVEL_OFFSETS = (-0.08, 0.08)
VTUNE_LOW = 0.1           # levels keep this far from the rails
PASSES = 3
PUMP_CODE = 127
PUMP_LEVEL_STEP = 0.04    # vctrl staircase for the pump window
PUMP_MARGIN = 0.1
PUMP_HOLD = 60e-9         # the replica loop settles to about 1% in 50 ns
PUMP_TAIL = 5e-9
PUMP_EDGE = 1e-9
PUMP_STEP = 1e-9


def say(text):
    print(f"drift: {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


# RING RUNS

def ring_deck(header, netlist, vdd, temperature, levels, step, length, output):
    """Loaded ring stepped through (band, vtune) levels in one run, written to output."""
    bounds = drift.level_bounds(len(levels), START, length)

    def pwl(values):
        points = [f"0 {values[0]:.6f}"]
        for k in range(1, len(values)):
            points += [f"{bounds[k]:.6g} {values[k - 1]:.6f}", f"{bounds[k] + EDGE:.6g} {values[k]:.6f}"]
        return f"pwl({' '.join(points)})"

    band_bits = [[vdd * bits(band, 3)[i] for band, _ in levels] for i in range(3)]
    lines = [
        "* ring stepped through bands and control voltages",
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
        f"ven en_source 0 dc {vdd}",
        "ren en_source en 50",
        # The fixed lines sit at the same level in steady state with the bypass open or closed; closed, they follow
        # the drain waveform of each level within nanoseconds instead of microseconds.
        f"vlpf_bypass lpf_bypass 0 dc {vdd}",
        f"vtune tune_source 0 {pwl([vtune for _, vtune in levels])}",
        "rtune tune_source vtune 8k ; ladder A at its middle taps",
        *[f"vband{i} band{i}_source 0 {pwl(band_bits[i])}" for i in range(3)],
        *[f"rband{i} band{i}_source band{i} 1k" for i in range(3)],
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "",
        "* DIVIDER CLOCK GATE",
        "* The divider's clock gate and driver, sized as in the divider, stand for the whole divider on osc. Its",
        "* counter took five sixths of the run time and moved the ring by 0.0006% at most (ss_hot, bands 0, 3 and 7).",
        "xgatep div_clock osc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98",
        "xgateoff div_clock en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98",
        "xgaten div_clock osc gate_source 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98",
        "xgateen gate_source en 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98",
        "xclockp clock div_clock vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58",
        "xclockn clock div_clock 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58",
        "cclock clock 0 60f ; nine flip-flop clocks and their wire estimate",
        "cw_div_clock div_clock 0 1f",
        "",
        "* BUFFER",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        "",
        "* START STATE",
        "* The ring is enabled from the start and released from the levels that it holds while disabled, because a",
        "* start from power-down took up to 27 ns (ff_cold, 125 C). The band plates keep their operating point.",
        f".ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(osc)",
        f"option temp={temperature:g}",
        f"tran {step:.4g} {bounds[-1]:.6g} 0 {step:.4g}",
        f"wrdata {output} v(osc)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_levels(header, netlist, vdd, temperature, levels, step, workdir, name, length=LEVEL, measure=MEASURE):
    """Ring frequency at each (band, vtune) level, from one stepped run."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "levels.txt"
    output.unlink(missing_ok=True)
    ringsearch.run_ngspice(ring_deck(header, netlist, vdd, temperature, levels, step, length, output), folder, "ring")
    data = read_wrdata(output, ["v(osc)"])
    rising = edges.crossings(data["time"], data["v(osc)"], 0.5 * vdd)
    bounds = drift.level_bounds(len(levels), START, length)
    return drift.level_frequencies(rising, bounds, measure)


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

def solve(header, netlist, vdd, temperature, wanted, workdir, label):
    """Vtune for each (band, target) in wanted at one temperature, with the local gain.

    wanted maps (band, target) to a first guess of vtune. Each pass runs levels around the guesses
    that are not yet bracketed. The band table's points are left out, since their time step and
    settling differ by a few tenths of a percent in frequency.
    """
    measured = {band: [] for band, _ in wanted}
    guesses = dict(wanted)
    answers = {}
    for attempt in range(PASSES):
        levels = sorted({(band, round(min(max(guess + offset, VTUNE_LOW), vdd - VTUNE_LOW), 4))
                         for (band, _), guess in guesses.items() for offset in LEVEL_OFFSETS})
        top = max(target for _, target in guesses)
        frequencies = ring_levels(header, netlist, vdd, temperature, levels, 1 / (50 * TOP_RATIO * top),
                                  workdir, f"{label}_pass{attempt}")
        for (band, vtune), frequency in zip(levels, frequencies):
            measured[band].append((vtune, frequency))
        guesses = {}
        for band, target in wanted:
            if (band, target) in answers:
                continue
            answer = drift.vtune_for(measured[band], target)
            if answer.found or answer.failure:
                answers[(band, target)] = answer
            elif answer.vtune is None or not VTUNE_LOW <= answer.vtune <= vdd - VTUNE_LOW:
                answers[(band, target)] = drift.Answer(None, None, False,
                                                       f"{target / 1e6:.1f} MHz is out of reach in band {band}")
            else:
                guesses[(band, target)] = answer.vtune
        if not guesses:
            break
    for key in wanted:
        if key not in answers:
            answers[key] = drift.Answer(None, None, False, f"not bracketed after {PASSES} passes")
    return answers


# BENCH

def supply_cases(header, netlist, vdd, workdir):
    v_mid = vdd / 2
    window = pump_windows(header, netlist, vdd, workdir)
    for temperature in TEMPERATURES:
        low, high = window[temperature]
        say(f"{vdd:.2f} V, {temperature:g} C: pump window {low:.3f} to {high:.3f} V")

    # band table at V_mid
    at_mid = {}
    for temperature in TEMPERATURES:
        table = ring_levels(header, netlist, vdd, temperature, [(band, v_mid) for band in range(8)], TABLE_STEP,
                            workdir, f"bands_{vdd:.2f}_{temperature:g}", TABLE_LEVEL, TABLE_MEASURE)
        at_mid.update({(band, temperature): f for band, f in enumerate(table)})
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

    # vtune for each case at both ends
    answers = {}
    for temperature in TEMPERATURES:
        wanted = {}
        for target, _, band in cases:
            f_mid = at_mid[(band, temperature)]
            wanted[(band, target)] = v_mid + (target - f_mid) / (KVCO_GUESS * f_mid)
        for (band, target), answer in solve(header, netlist, vdd, temperature, wanted, workdir,
                                            f"search_{vdd:.2f}_{temperature:g}").items():
            answers[(band, temperature, target)] = answer

    results = []
    for target, closing, band in cases:
        running = [t for t in TEMPERATURES if t != closing][0]
        close, run = answers[(band, closing, target)], answers[(band, running, target)]
        results.append(drift.Case(vdd, target, closing, running, band, close.vtune, run.vtune,
                                  window[closing], window[running], close.kvco, run.kvco,
                                  close.failure or run.failure))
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
