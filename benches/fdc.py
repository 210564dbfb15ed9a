#!/usr/bin/env python3
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wadringclock import edges, fdcreading, ringsearch  # noqa: E402
from wadringclock.spicedata import WaveformError, initial_solution, read_wrdata  # noqa: E402

# N = 12 is run by hand with WADRINGCLOCK_FDC_N=12; signoff runs the bench at N = 20.
N = int(os.environ.get("WADRINGCLOCK_FDC_N", "20"))
NHALF = N // 2
FDC_IH = N
REF_PERIOD = 20e-9
F_TARGET = N / REF_PERIOD
REF_DELAY = 1e-9
# 25 steps a ring period at most, half the rule for frequency: the reading and the ring frequency it is compared
# with come from the same waveform. Halved at ss_hot, the step moved the ring by 0.16% and the error by 0.0003 count.
STEP = 40e-12
SETTLE = 25e-9            # ladder and ring before the release, past the vtune_settle row; the bias starts settled
SEARCH_SETTLE = 10e-9
SEARCH_STOP = 30e-9
TAPS = 32
TAP_OFFSET = 16
LADDER = 64
# Clock to modulus of the logic at the slow corner, from sky130_fd_sc_hd__ss_100C_1v60.lib at 0.3 ns input slew
# and 5 fF: dfrtp_1 CLK to Q 0.86 ns, two mux2_1 A1 to X (the idle mux and pll_ctrl's) 0.78 ns each and a buf_2
# to the analog block 0.35 ns, all falling. d_cosim puts it on every output. The flow's own figure replaces it.
LOGIC_DELAY = 2.76e-9
DELTA_V = 0.05            # quantizer step of the integrator
START_SAMPLES = 10        # ring frequency over these first samples against the whole reading
SAMPLE_SETTLE = 0.3e-9    # held sample after the carry's rising edge
DECISION_DELAY = 1.0e-9   # quantizer output after the sample
PLATE_WINDOW = 20e-9      # start and end of the reading, where the plates' lowest levels are printed
START_TOLERANCE = 5e-3    # reading's operating point against the separate run, at any node
# The logic's bridges would otherwise make ngspice tighten trtol from 7 to 1 for the whole deck.
SPICEINIT = """\
set num_threads=1
set xtrtol=7
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FDC_INSTANCES = """\
xfdcfront vdd 0 fdc_en fdc_rst ib_fdc ref div_out fdc_ih0 fdc_ih1 fdc_ih2 fdc_ih3 fdc_ih4 fdc_rsti fdc_sum fdc_frontend
xfdcint vdd 0 fdc_en ib_fdc fdc_rsti fdc_vr fdc_sum fdc_int fdc_integrator
xfdcsh vdd 0 fdc_en div_out fdc_int fdc_sh fdc_samplehold
xfdcquant vdd 0 fdc_en ib_fdc div_out fdc_sh fdc_vr fdc_y0 fdc_y1 fdc_quantizer
"""


class BenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def sources(prefix, value, width, vdd):
    return [f"v{prefix}{i} {prefix}{i} 0 dc {vdd * b}" for i, b in enumerate(bits(value, width))]


def step_source(name, node, vdd, fall):
    """High until fall, then low, with 100 ps edges through 50 ohm."""
    return [
        f"v{name} {node}_source 0 pwl(0 {vdd} {fall - 50e-12:.6g} {vdd} {fall + 50e-12:.6g} 0)",
        f"r{name} {node}_source {node} 50",
    ]


# BAND AND TAP

def tap_volts(tap, vdd):
    return vdd * (TAP_OFFSET + tap) / LADDER


def ring_bias(vdd):
    """Supply and bias of a ring run, with the pump and FDC outputs of the bias block tied off."""
    return [f"vsupply vdd 0 dc {vdd}", f"ven en 0 dc {vdd}", ringsearch.bypass_source(vdd), "vfdcen fdc_en 0 dc 0",
            "xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc bias", "vibcp ib_cp vdd dc 0", "vibfdc ib_fdc vdd dc 0"]


def ring_runs_deck(header, netlist, vdd, runs, workdir, release, stop):
    """Ring with its divider and buffer, once for each (band, tap), the divider released at release."""
    lines = [
        "* held ring runs",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        *ring_bias(vdd),
        f"vtune vtune 0 dc {tap_volts(runs[0][1], vdd):.6f}",
        *sources("band", 0, 3, vdd),
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        *step_source("divrst", "div_rst", vdd, release),
        *sources("mod", N, 5, vdd),
        *sources("nhalf", NHALF, 4, vdd),
        "xdiv vdd 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div divider",
        "cdiv div_out 0 10f ; phase detector input",
        "cclk_div clk_div 0 10f ; logic clock input",
        "* The bias starts from its operating point, and the ring from a forced edge.",
        ".ic v(osc)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(osc) v(div_out)",
    ]
    for index, (band, tap) in enumerate(runs):
        lines.append(f"alter vtune dc={tap_volts(tap, vdd):.6f}")
        lines += [f"alter vband{i} dc={vdd * b}" for i, b in enumerate(bits(band, 3))]
        lines += [f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
                  f"wrdata {workdir / f'run{index}.txt'} v(osc) v(div_out)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ring_runs(header, netlist, vdd, runs, workdir, name, stop=SEARCH_STOP):
    """Ring frequency after SEARCH_SETTLE, and the first carry after the release, for each run."""
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(runs)):
        (folder / f"run{index}.txt").unlink(missing_ok=True)
    run_deck(ring_runs_deck(header, netlist, vdd, runs, folder, SEARCH_SETTLE, stop), folder, "ring")
    results = []
    for index in range(len(runs)):
        data = read_wrdata(folder / f"run{index}.txt", ["v(osc)", "v(div_out)"])
        rising = edges.window(edges.crossings(data["time"], data["v(osc)"], 0.5 * vdd), SEARCH_SETTLE, None)
        if rising.size < 3:
            raise BenchError(f"band {runs[index][0]} tap {runs[index][1]}: the ring does not oscillate")
        carries = edges.window(edges.crossings(data["time"], data["v(div_out)"], 0.5 * vdd), SEARCH_SETTLE, None)
        latency = carries[0] - SEARCH_SETTLE if carries.size else None
        results.append((edges.frequency(rising), latency))
    return results


def find_band_and_tap(header, netlist, vdd, workdir):
    """Band and tap nearest F_TARGET, with its frequency and release latency, in few short runs."""
    measured = {}

    def frequency_at(band, tap):
        if (band, tap) not in measured:
            name = f"band{band}_tap{tap}"
            measured[(band, tap)] = ring_runs(header, netlist, vdd, [(band, tap)], workdir, name)[0]
        return measured[(band, tap)][0]

    # bands by bisection at the middle tap; the frequency rises with the band
    middle = TAPS // 2
    low, high = 0, 7
    while low < high:
        band = (low + high + 1) // 2
        if frequency_at(band, middle) <= F_TARGET:
            low = band
        else:
            high = band - 1
    bands = [b for b in (low, low + 1) if b <= 7]
    band = min(bands, key=lambda b: abs(frequency_at(b, middle) - F_TARGET))

    # taps by secant until two adjacent taps bracket the target
    def nearest_pair():
        taps = sorted(t for b, t in measured if b == band)
        below = [t for t in taps if measured[(band, t)][0] <= F_TARGET]
        above = [t for t in taps if measured[(band, t)][0] > F_TARGET]
        return (max(below) if below else None), (min(above) if above else None)

    slope = 0.02 * frequency_at(band, middle)
    for _ in range(6):
        below, above = nearest_pair()
        if below is not None and above is not None and above - below == 1:
            break
        if below == TAPS - 1 or above == 0:
            break
        if below is not None and above is not None:
            f_below, f_above = measured[(band, below)][0], measured[(band, above)][0]
            slope = (f_above - f_below) / (above - below)
            guess = below + (F_TARGET - f_below) / slope
            tap = min(max(int(round(guess)), below + 1), above - 1)
        else:
            known = below if below is not None else above
            guess = known + (F_TARGET - measured[(band, known)][0]) / slope
            tap = int(round(guess))
            tap = max(tap, known + 1) if below is not None else min(tap, known - 1)
            tap = min(max(tap, 0), TAPS - 1)
        frequency_at(band, tap)
    taps = [t for b, t in measured if b == band]
    best = min(taps, key=lambda t: abs(measured[(band, t)][0] - F_TARGET))
    frequency, latency = measured[(band, best)]
    if latency is None:
        raise BenchError("the divider gave no carry after its release")
    return band, best, frequency, latency


# BAND PLATES

def off_plates(band):
    """Band plates whose switch is off in this band."""
    return [node for nodes in ringsearch.plate_nodes("xring").values()
            for node, off in zip(nodes, bits(band, 3)) if off]


# DECK

def reading_circuit(vdd, band, tap, release):
    words = " ".join(f"dr{i}" for i in range(13, -1, -1))
    analog_words = " ".join(f"r{i}" for i in range(13, -1, -1))
    return [
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"ven en 0 dc {vdd}",
        ringsearch.bypass_source(vdd),
        f"vfdcen fdc_en 0 dc {vdd}",
        "xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc bias",
        "vibcp ib_cp vdd dc 0",
        "",
        "* RING HELD AT THE TAP",
        "* Only the ring's side of calhold is simulated. The precharge ladder and its mux carry no signal in a",
        "* reading, so the filter starts at the tap's voltage and holds it behind the open hold switch.",
        f"vhold hold 0 dc {vdd}",
        f"vpre pre 0 dc {vdd}",
        *sources("tap", tap, 5, vdd),
        "xhold vdd 0 hold pre fdc_en tap0 tap1 tap2 tap3 tap4 vctrl vtune hold_en hold_enb calhold_ring",
        "xlf vctrl c1 0 loopfilter",
        f".ic v(vctrl)={tap_volts(tap, vdd):.6f} v(c1)={tap_volts(tap, vdd):.6f}",
        *sources("band", band, 3, vdd),
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        f".ic v(osc)=0 {ringsearch.start_state(vdd, 'xring')}",
        "",
        "* DIVIDER",
        *step_source("divrst", "div_rst", vdd, release),
        *sources("nhalf", NHALF, 4, vdd),
        "xdiv vdd 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div divider",
        "cdiv div_out 0 10f ; phase detector input",
        "cclk_div clk_div 0 10f ; logic clock input",
        "",
        "* REFERENCE",
        f"vref ref_source 0 pulse(0 {vdd} {REF_DELAY:.6g} 50p 50p {REF_PERIOD / 2 - 50e-12:.6g} {REF_PERIOD:.6g})",
        "rref ref_source ref 50",
        "",
        "* FDC",
        *sources("fdc_ih", FDC_IH, 5, vdd),
        *step_source("fdcrst", "fdc_rst", vdd, release),
        *FDC_INSTANCES.splitlines(),
        "cw_y0 fdc_y0 0 2f ; logic input",
        "cw_y1 fdc_y1 0 2f ; logic input",
        "",
        "* LOGIC",
        *sources("n", N, 5, vdd),
        "aadc [clk_div fdc_rst n4 n3 n2 n1 n0 fdc_y1 fdc_y0] [dclk drestart dn4 dn3 dn2 dn1 dn0 dy1 dy0] to_digital",
        f".model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p)",
        "alogic [dclk drestart dn4 dn3 dn2 dn1 dn0 dy1 dy0]",
        f"+ [dm4 dm3 dm2 dm1 dm0 ddone {words} di3 di2 di1 di0] fdc_logic",
        f".model fdc_logic d_cosim(simulation=\"{ROOT}/build/cosim/fdc_cosim.so\" delay={LOGIC_DELAY:.3g})",
        f"adac [dm4 dm3 dm2 dm1 dm0 ddone {words} di3 di2 di1 di0]",
        f"+ [mset4 mset3 mset2 mset1 mset0 done {analog_words} i3 i2 i1 i0] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        *[f"rmod{i} mset{i} mod{i} 100" for i in range(5)],
    ]


def initial_condition_nodes(lines):
    return {item.split("=")[0][2:-1] for line in lines if line.startswith(".ic") for item in line.split()[1:]}


def operating_point_deck(header, netlist, vdd, band, tap, release):
    """The reading's circuit run for one step so that ngspice logs its operating point."""
    return "\n".join([
        "* operating point of the FDC reading",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "",
        *reading_circuit(vdd, band, tap, release),
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3g} {STEP:.3g}",
        ".endc",
        ".end",
        "",
    ])


def fdc_deck(header, netlist, vdd, band, tap, release, start, stop, output, nodesets):
    plates = " ".join(f"v({node})" for node in off_plates(band))
    circuit = reading_circuit(vdd, band, tap, release)
    held = initial_condition_nodes(circuit)
    guesses = [f"v({node})={volts:.6g}" for node, volts in nodesets.items() if node not in held]
    lines = [
        "* FDC reading of the held ring",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "* KLU is not used: it took 30 Newton iterations a time point on this deck against 4.7 without it.",
        "* Device bypass is left off. Its stale gate charges pumped the ring's fixed line (then 800 kohm, 5 pF) up by",
        "* 20 mV in 500 ns after the low-pass bypass opened, a frequency ramp of 12% over a reading at tt.",
        "",
        *circuit,
        "",
        "* OPERATING POINT",
        "* With device bypass the operating point once converged falsely, with the logic near mid-supply, so every",
        "* node starts from the operating point of the separate run.",
        *(("+ " if index else ".nodeset ") + " ".join(guesses[index:index + 6]) for index in range(0, len(guesses), 6)),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(osc) v(div_out) v(ref) v(fdc_int) v(fdc_sh) v(fdc_y0) v(fdc_y1) v(fdc_rsti) v(done) v(fdc_sum) v(fdc_vr)",
        "save v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)" + (f" {plates}" if plates else ""),
        "save " + " ".join(f"v(r{i})" for i in range(14)) + " v(i0) v(i1) v(i2) v(i3)",
        f"tran {STEP:.3g} {stop:.6g} {start:.6g} {STEP:.3g}",
        "rusage traniter tranpoints trantime",
        f"let half = {0.5 * vdd}",
        "let word = 0",
        "let weight = 1",
        "foreach bit r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12",
        "  let word = word + weight * (v($bit) gt half)",
        "  let weight = 2 * weight",
        "end",
        "let word = word - 8192 * (v(r13) gt half)",
        "let modulus = 16*(v(mod4) gt half) + 8*(v(mod3) gt half) + 4*(v(mod2) gt half) + 2*(v(mod1) gt half) + (v(mod0) gt half)",
        "let illegal = 8*(v(i3) gt half) + 4*(v(i2) gt half) + 2*(v(i1) gt half) + (v(i0) gt half)",
        f"wrdata {output} v(osc) v(div_out) v(ref) v(fdc_int) v(fdc_sh) v(fdc_y0) v(fdc_y1) v(fdc_rsti) v(done) v(fdc_sum) v(fdc_vr)"
        f" word modulus illegal {plates}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(deck_text, workdir, name):
    try:
        return ringsearch.run_ngspice(deck_text, workdir, name, init=SPICEINIT)
    except ringsearch.RingSearchError as failure:
        raise BenchError(str(failure)) from failure


# MEASUREMENT

def start_shift(reference, start):
    """Largest node difference between two operating points, and its node."""
    missing = sorted(set(reference) - set(start))
    if missing:
        raise BenchError(f"{len(missing)} nodes missing from the reading's operating point, such as {missing[0]}")
    node = max(reference, key=lambda name: abs(start[name] - reference[name]))
    return abs(start[node] - reference[node]), node


def measure(path, vdd, release, band):
    plates = [f"v({node})" for node in off_plates(band)]
    data = read_wrdata(path, ["v(osc)", "v(div_out)", "v(ref)", "v(fdc_int)", "v(fdc_sh)", "v(fdc_y0)", "v(fdc_y1)",
                              "v(done)", "v(fdc_sum)", "v(fdc_vr)", "word", "modulus", "illegal", *plates])
    time_axis = data["time"]
    reading, done_at = fdcreading.reading_at_done(time_axis, data["v(done)"], data["word"], vdd)

    carries = edges.crossings(time_axis, data["v(div_out)"], 0.5 * vdd)
    carries = carries[carries > release]
    if carries.size < fdcreading.SAMPLES + 1:
        raise BenchError(f"{carries.size} carries after the release, {fdcreading.SAMPLES + 1} needed")
    window = (carries[0], carries[fdcreading.SAMPLES - 1])

    ring_edges = edges.crossings(time_axis, data["v(osc)"], 0.5 * vdd)
    f_ring = fdcreading.window_frequency(ring_edges, *window)
    f_start = fdcreading.window_frequency(ring_edges, carries[0], carries[START_SAMPLES])
    f_ref = edges.frequency(edges.window(edges.crossings(time_axis, data["v(ref)"], 0.5 * vdd), *window))
    result = fdcreading.compare(reading, N, f_ref, f_ring)
    f_weighted = fdcreading.weighted_frequency(ring_edges, carries[:fdcreading.SAMPLES + 1])
    weighted = fdcreading.compare(reading, N, f_ref, f_weighted)

    ref_edges = edges.crossings(time_axis, data["v(ref)"], 0.5 * vdd)
    before = ref_edges[ref_edges < carries[0]]
    first_phase = (carries[0] - before[-1]) / REF_PERIOD if before.size else float("nan")

    keep = (time_axis >= window[0]) & (time_axis <= done_at)
    integrator = data["v(fdc_int)"][keep]
    sample_times = carries[:fdcreading.SAMPLES] + SAMPLE_SETTLE
    samples = np.interp(sample_times, time_axis, data["v(fdc_sh)"])
    decisions = (np.interp(sample_times + DECISION_DELAY, time_axis, data["v(fdc_y1)"]) > 0.5 * vdd).astype(int) \
        + (np.interp(sample_times + DECISION_DELAY, time_axis, data["v(fdc_y0)"]) > 0.5 * vdd).astype(int) - 1
    ref_before = np.array([ref_edges[ref_edges < c][-1] if np.any(ref_edges < c) else np.nan
                           for c in carries[:fdcreading.SAMPLES]])
    phases = (carries[:fdcreading.SAMPLES] - ref_before) / REF_PERIOD
    summing = data["v(fdc_sum)"] - data["v(fdc_vr)"]
    summing_low, summing_high = fdcreading.swing(summing[keep])
    start_offset = fdcreading.start_offset(time_axis, summing, carries[:fdcreading.SAMPLES], START_SAMPLES)
    low, high = fdcreading.swing(integrator)
    lowest = time_axis[keep][np.argmin(integrator)]
    highest = time_axis[keep][np.argmax(integrator)]
    steps = fdcreading.multibit_steps(data["modulus"][(time_axis >= release) & (time_axis <= done_at)])

    # lowest plate at the start and at the end of the reading
    plate_lows = None
    if plates:
        first = (time_axis >= window[0]) & (time_axis <= window[0] + PLATE_WINDOW)
        last = (time_axis >= window[1] - PLATE_WINDOW) & (time_axis <= window[1])
        plate_lows = tuple(min(fdcreading.swing(data[plate][part])[0] for plate in plates) for part in (first, last))
    return {
        "reading": reading,
        "result": result,
        "weighted": weighted,
        "drift_counts": (f_weighted - f_ring) / f_ref,
        "first_phase": first_phase,
        "start_ppm": 1e6 * (f_start / f_ring - 1),
        "excursion": high - low,
        "steps": steps,
        "illegal": int(data["illegal"][time_axis <= done_at][-1]),
        "summing_low": summing_low,
        "summing_high": summing_high,
        "start_offset": start_offset,
        "low": low,
        "high": high,
        "lowest_at": float(lowest - window[0]),
        "highest_at": float(highest - window[0]),
        "samples": samples,
        "decisions": decisions,
        "phases": phases,
        "carries": carries[:fdcreading.SAMPLES],
        "plate_lows": plate_lows,
    }


# BENCH

# On the split ring the reading deck took 74 CPU minutes at tt on a loaded machine, at 5.1 Newton iterations a
# time point (7.6 at ff_cold). Its time goes with the transistor count: about half is the divider and a quarter the
# idle calhold_ring, and neither moves the iteration count or the time step by more than 15%.
def main():
    started = time.time()
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"fdc: {missing.args[0]} is not set; run under signoff", file=sys.stderr)
        return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/fdc")).resolve()
    if not (ROOT / "build" / "cosim" / "fdc_cosim.so").exists():
        print("fdc: build/cosim/fdc_cosim.so is missing; run make rtl", file=sys.stderr)
        return 1

    try:
        band, tap, f_tap, latency = find_band_and_tap(header, netlist, vdd, workdir)

        # first carry half a reference period after a reference edge
        edge = REF_DELAY + REF_PERIOD * np.ceil((SETTLE + latency - REF_DELAY) / REF_PERIOD)
        release = edge + 0.5 * REF_PERIOD - latency
        stop = edge + 0.5 * REF_PERIOD + (fdcreading.SAMPLES + 1) * REF_PERIOD
        start = release - 10e-9

        operating_point = initial_solution(run_deck(operating_point_deck(header, netlist, vdd, band, tap, release),
                                                    workdir / "op", "op"))
        output = workdir / "fdc.txt"
        output.unlink(missing_ok=True)
        log = run_deck(fdc_deck(header, netlist, vdd, band, tap, release, start, stop, output, operating_point),
                       workdir, "fdc")
        shift, node = start_shift(operating_point, initial_solution(log))
        if shift > START_TOLERANCE:
            raise BenchError(f"the reading started {1e3 * shift:.1f} mV off the operating point at {node}")
        figures = measure(output, vdd, release, band)
    except (fdcreading.ReadingError, BenchError, WaveformError, OSError, ValueError) as failure:
        print(f"fdc: {failure}", file=sys.stderr)
        return 1

    result = figures["result"]
    crossed = any({before, after} == {19, 20} for before, after in figures["steps"])
    print(f"n = {N}")
    print(f"band = {band}")
    print(f"tap = {tap}")
    print(f"f_tap_mhz = {f_tap / 1e6:.4f}")
    if figures["plate_lows"]:
        print(f"plate_low_first_mv = {1e3 * figures['plate_lows'][0]:.1f}")
        print(f"plate_low_last_mv = {1e3 * figures['plate_lows'][1]:.1f}")
    print(f"start_shift_mv = {1e3 * shift:.3f}")
    print(f"f_ring_mhz = {result.f_ring / 1e6:.4f}")
    print(f"f_fdc_mhz = {result.f_fdc / 1e6:.4f}")
    print(f"reading_counts = {figures['reading'] / fdcreading.FULL_SCALE:.5f}")
    print(f"error_pct = {result.error_pct:.5f}")
    print(f"error_counts = {result.error_counts:.5f}")
    print(f"weighted_error_counts = {figures['weighted'].error_counts:.5f}")
    print(f"ring_drift_counts = {abs(figures['drift_counts']):.5f}")
    print(f"first_carry_phase = {figures['first_phase']:.3f}")
    print(f"ring_start_ppm = {abs(figures['start_ppm']):.2f}")
    print(f"integrator_excursion_v = {figures['excursion']:.4f}")
    print(f"integrator_range_v = {(N / 2 + 2.5) * DELTA_V:.4f}")
    print(f"integrator_excursion_steps = {figures['excursion'] / DELTA_V:.2f}")
    print(f"integrator_range_steps = {N / 2 + 2.5:.2f}")
    print(f"summing_node_low_mv = {1e3 * figures['summing_low']:.1f}")
    print(f"summing_node_high_mv = {1e3 * figures['summing_high']:.1f}")
    print(f"start_offset_mv = {1e3 * figures['start_offset']:.1f}")
    print(f"modulus_multibit_steps = {len(figures['steps'])}")
    print(f"modulus_19_20_crossed = {int(crossed)}")
    print(f"illegal_codes = {figures['illegal']}")
    print(f"integrator_low_v = {figures['low']:.4f}")
    print(f"integrator_high_v = {figures['high']:.4f}")
    print(f"sample_low_v = {figures['samples'].min():.4f}")
    print(f"sample_high_v = {figures['samples'].max():.4f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    print(f"ngspice_cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")
    with open(workdir / "samples.txt", "w") as handle:
        handle.write("index carry_ns phase_ref sample_v y\n")
        for index, values in enumerate(zip(figures["carries"], figures["phases"], figures["samples"],
                                           figures["decisions"])):
            handle.write(f"{index} {1e9 * values[0]:.4f} {values[1]:.4f} {values[2]:.4f} {values[3]}\n")
    print(f"fdc: lowest at {1e9 * figures['lowest_at']:.2f} ns, highest at {1e9 * figures['highest_at']:.2f} ns "
          "after the first carry", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
