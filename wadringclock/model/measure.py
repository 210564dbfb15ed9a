"""Block measurements of one corner for the phase-domain model."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from wadringclock import edges
from wadringclock.model.params import (BANDS, LADDER, TAP_OFFSET, TAPS, CornerParameters, Filter, Pump, Ring,
                                       tap_volts)
from wadringclock.spicedata import WaveformError, read_wrdata

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# RING TABLE
RING_STEP = 10e-12        # 50 steps a period up to 2 GHz
RING_TAPS = [0, 4, 8, 12, 16, 20, 24, 28, 31]
RING_STOP = 40e-9         # band 0 at tap 0 runs near 230 MHz at ss_hot
RING_SETTLE = 4e-9        # first edge used, after the start from the held state
RING_PERIODS = 6          # fewest whole periods a run must give
RING_STEPS = 70           # table steps a period, at the shortest period the run can have
RING_FEWEST_STEPS = 60    # below this a table point runs again at RING_STEP
RING_WINDOW = 8           # table periods after RING_SETTLE, at the longest period the run can have
TAP_RATIO = 1.2           # frequency ratio of neighbouring table taps, 1.14 at most at the three corners
BAND_RATIO = 1.45         # frequency ratio of neighbouring bands at one tap, 1.33 at most

# PUMP
PUMP_CODES = [1, 2, 4, 8, 12, 16, 24, 32, 48, 64, 96, 127]
PUMP_TAP = 16
NOISE_CODE = 48           # near the 1 GHz code at N = 20
NOISE_OFFSET = 1e6

# FILTER
FILTER_FREQUENCIES = (1e4, 1e9)

# PHASE NOISE
TARGET_HZ = 1e9
KICKS = 32
KICK_PERIODS = 3          # whole periods between kicks
KICK_CHARGE = 2e-15
KICK_EDGE = 10e-12
KICK_STEPS = 100          # steps a ring period; 200 moved L(1 MHz) by 0.002 dB at tt
KICK_SKIP = 1.5           # periods after a kick before its edges are used
PERIOD_RUN_PERIODS = 12   # last periods of the plain run, which give the period that spaces the kicks
SETTLE_LIMIT = 100e-9     # plain run before those periods
SETTLE_TOLERANCE = 1e-4   # every period from the first kick on within this fraction of the settled period
PHASE_POINTS = 24
NOISE_FREQUENCIES = (1e3, 1e9)
NOISE_POINTS = 5          # a decade
DENSITY_FLOOR = 1e-300
OFFSETS = [1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8]
FDC_ERROR_BOUND = 0.0005 * 20  # the specification's fdc_error bound at N = 20, in count

# DIVIDER
FIRST_CARRY_PERIOD = 1e-9
FIRST_CARRY_RELEASE = 9.5 # periods of the clock to the release, half a period before an edge
FIRST_CARRY_WAIT = 5      # periods after the release in which the first carry must come

# DEVICES
RING_INSTANCE = "xring"
STAGE_DEVICE = re.compile(r"x(spf|spt|snf|snt|sp|sn|ip|in|stop|cb|sw|ph)[1-3](_\d+)?")
STAGE_NET = re.compile(r"n[1-3]|vp[1-3]|vn[1-3]|bank[1-3]_\d")
KIT_INTERNAL = re.compile(r"msky130_fd_pr__\w+|rbody|rhead")   # elements inside the kit's device subcircuits

# FM CHECK
GATE_LINES = ("nfix", "pfix", "ntune", "ptune")   # starving gate lines of the ring subcircuit
FM_STEP_V = 3e-3
FM_STOP = 20e-9
FM_SETTLE = 5e-9
FM_STEPS = 50             # steps a ring period; the up and down runs share the step's error
FM_OFFSET = 1e6


class MeasureError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def run_ngspice(deck_text, workdir, name):
    """Write NAME.sp in workdir, run it in batch mode there and check its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {deck}: {(failed or ['exit ' + str(result.returncode)])[0]}")
    return text


def read_table(path, names):
    try:
        return read_wrdata(path, names)
    except WaveformError as failure:
        raise MeasureError(str(failure)) from failure


def deck_head(title, header, netlist, klu=True):
    return [title, f".include {header}", f".include {netlist}", ".option method=trap",
            *([".option klu"] if klu else []), ""]


def ring_lines(vdd, tune_source, enable=None, bypass=True):
    """Bias, ring and buffer load; the band sources are vband0..2.

    The low-pass bypass of the ring's fixed gate lines is closed in transient runs, where the lines must settle
    in nanoseconds, and open in the .noise runs (bypass False), whose noise the low-pass filters. A ring enabled
    during the run has it closed with en, as from power-up.
    """
    return [
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"vbiasen bias_en 0 dc {vdd}",
        "vfdcen fdc_en 0 dc 0",
        "xbias vdd 0 bias_en fdc_en ib_ring ib_cp ib_fdc bias",
        "vibcp ib_cp vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* RING AND BUFFER",
        f"ven en 0 {enable or f'pwl(0 0 0.5n 0 0.6n {vdd})'}",
        f"vlpf_bypass lpf_bypass 0 dc {vdd if bypass else 0}" if enable else "elpf_bypass lpf_bypass 0 en 0 1",
        f"vtune vtune 0 {tune_source}",
        "vband0 band0 0 dc 0",
        "vband1 band1 0 dc 0",
        "vband2 band2 0 dc 0",
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        "",
    ]


def band_alters(band, vdd):
    return [f"alter vband{i} dc={vdd * b}" for i, b in enumerate(bits(band, 3))]


# RING TABLE

def ring_table_deck(header, netlist, vdd, workdir, stop=RING_STOP, points=None):
    """One run for each (band, tap) in points, by default every band and tap of the table.

    Every run starts from its own operating point with n1 high and n2, n3 low,
    as the ring's disable state leaves them, so the bias is settled at t = 0.
    """
    points = points or [(band, tap) for band in range(BANDS) for tap in RING_TAPS]
    lines = deck_head("* ring frequency against vtune at fixed taps", header, netlist)
    lines += ring_lines(vdd, "dc 0", enable=f"dc {vdd}")
    lines += [f".ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0", ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    band_set = None
    for band, tap in points:
        if band != band_set:
            lines += band_alters(band, vdd)
            band_set = band
        lines += [f"alter vtune dc={float(tap_volts(tap, vdd)):.6f}",
                  f"tran {RING_STEP:.3g} {stop:.6g} 0 {RING_STEP:.3g}",
                  f"wrdata {Path(workdir) / f'ring_{band}_{tap}.txt'} v(osc)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def paced_table_deck(header, netlist, vdd, workdir, stop=RING_STOP):
    """Every band and tap of the table, each run paced by the period of a slower run before it.

    The taps rise within a band and the bands rise at each tap, so the
    period of the previous tap, or of the band below at tap 0, is the
    longest the run can have and that divided by TAP_RATIO or BAND_RATIO
    the shortest. The run's step gives RING_STEPS steps to the shortest
    period and its stop RING_WINDOW of the longest after RING_SETTLE, within
    stop. The first run keeps RING_STEP and stop. The period is read
    between the third and fourth rising edges, where the ring runs up to
    0.6% fast while its fixed lines settle, which the margins cover.
    The ring still slows by 0.1 to 0.3% over a run, so a fast point, whose
    window ends early, reads up to 0.13% faster than it would over 4 to 20 ns.
    """
    lines = deck_head("* ring frequency against vtune at fixed taps, paced by the run before", header, netlist)
    lines += ring_lines(vdd, "dc 0", enable=f"dc {vdd}")
    lines += [f".ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0", ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"set ringstep = {RING_STEP:.4g}", f"set ringstop = {stop:.6g}"]
    for band in range(BANDS):
        lines += band_alters(band, vdd)
        for index, tap in enumerate(RING_TAPS):
            lines += [f"alter vtune dc={float(tap_volts(tap, vdd)):.6f}",
                      "tran $ringstep $ringstop 0 $ringstep",
                      f"wrdata {Path(workdir) / f'ring_{band}_{tap}.txt'} v(osc)",
                      f"meas tran ringperiod trig v(osc) val={0.5 * vdd:.4g} rise=3 targ v(osc) val={0.5 * vdd:.4g} "
                      f"rise=4"]
            if index == 0:
                lines += ['set bandperiod = "$&ringperiod"']
            if index + 1 < len(RING_TAPS):
                lines += [f"let ringnext = ringperiod / {TAP_RATIO * RING_STEPS:.6g}",
                          f"let stopnext = {RING_SETTLE:.6g} + {RING_WINDOW} * ringperiod"]
            else:
                lines += [f"let ringnext = $bandperiod / {BAND_RATIO * RING_STEPS:.6g}",
                          f"let stopnext = {RING_SETTLE:.6g} + {RING_WINDOW} * $bandperiod"]
            lines += [f"if stopnext > {stop:.6g}", f"let stopnext = {stop:.6g}", "end",
                      'set ringstep = "$&ringnext"', 'set ringstop = "$&stopnext"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled_frequency(time, osc, vdd, settle=RING_SETTLE):
    """Mean frequency over the whole periods after settle."""
    rising = edges.crossings(time, osc, 0.5 * vdd)
    rising = rising[rising >= settle]
    if rising.size < RING_PERIODS + 1:
        raise MeasureError(f"ring does not oscillate: {rising.size} edges after {settle * 1e9:.0f} ns")
    return edges.frequency(rising)


def ring_frequencies(header, netlist, vdd, points, workdir, name="ringtable"):
    """Loaded ring frequency at each (band, tap) of points, from the ring table's deck."""
    workdir = Path(workdir)
    for band, tap in points:
        (workdir / f"ring_{band}_{tap}.txt").unlink(missing_ok=True)
    run_ngspice(ring_table_deck(header, netlist, vdd, workdir, points=points), workdir, name)
    frequencies = {}
    for band, tap in points:
        data = read_table(workdir / f"ring_{band}_{tap}.txt", ["v(osc)"])
        frequencies[band, tap] = settled_frequency(data["time"], data["v(osc)"], vdd)
    return frequencies


def table_frequencies(header, netlist, vdd, workdir, name="ringtable"):
    """Loaded ring frequency at every band and tap of the table, from the paced deck.

    A point that gives too few periods in its run, or too few steps a
    period, runs again as ring_frequencies runs it.
    """
    workdir = Path(workdir)
    points = [(band, tap) for band in range(BANDS) for tap in RING_TAPS]
    for band, tap in points:
        (workdir / f"ring_{band}_{tap}.txt").unlink(missing_ok=True)
    run_ngspice(paced_table_deck(header, netlist, vdd, workdir), workdir, name)
    frequencies, again = {}, []
    for band, tap in points:
        data = read_table(workdir / f"ring_{band}_{tap}.txt", ["v(osc)"])
        try:
            frequency = settled_frequency(data["time"], data["v(osc)"], vdd)
        except MeasureError:
            again.append((band, tap))
            continue
        if run_step(data["time"]) * frequency * RING_FEWEST_STEPS > 1:
            again.append((band, tap))
        else:
            frequencies[band, tap] = frequency
    if again:
        frequencies.update(ring_frequencies(header, netlist, vdd, again, workdir, name + "_long"))
    return frequencies


def run_step(time):
    """The largest time step of a run, which ngspice holds to its maximum step away from the edges."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("a run needs three or more time points in order")
    return float(np.max(np.diff(time)))


def measure_ring(header, netlist, vdd, workdir):
    frequencies = table_frequencies(header, netlist, vdd, workdir)
    table = [[frequencies[band, tap] for tap in RING_TAPS] for band in range(BANDS)]
    return Ring(vtune_v=[float(v) for v in tap_volts(RING_TAPS, vdd)], f_hz=table)


# PUMP

def pump_deck(header, netlist, vdd, workdir, noise):
    """Pulsed currents by code, or the output noise with both switches held on.

    The pulses follow the pump bench: both switches on from 2 to 8 ns, where
    the output carries only the up/down difference, then up alone from 12 to
    18 ns, with 100 ps edges through 50 ohm and two kit inverters. The pulsed
    run uses KLU and the noise run does not, because KLU breaks .noise.
    """
    vctrl = float(tap_volts(PUMP_TAP, vdd))
    if noise:
        title = "* charge pump output noise with both switches on"
        up = down = f"dc {vdd}"
    else:
        title = "* charge pump pulsed current against code"
        up = f"pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0)"
        down = f"pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)"
    lines = deck_head(title, header, netlist, klu=not noise)
    lines += [
        ".subckt bench_inverter vdd vss a y",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58",
        ".ends bench_inverter",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd} ac 1",
        f"ven en_source 0 dc {vdd}",
        "ren en_source en 50",
        "xbias vdd 0 en 0 vdd ib_cp vdd bias",
        "",
        "* CODE AND SWITCHES",
        *[f"vcode{i} icp{i} 0 dc {vdd * b}" for i, b in enumerate(bits(NOISE_CODE, 7))],
        f"vup up_source 0 {up}",
        f"vdn dn_source 0 {down}",
        "rup up_source up_in 50",
        "rdn dn_source dn_in 50",
        "xup_b vdd 0 up_in upb bench_inverter",
        "xup vdd 0 upb up bench_inverter",
        "xdn_b vdd 0 dn_in dnb bench_inverter",
        "xdn vdd 0 dnb dn bench_inverter",
        "",
        "* DEVICE UNDER TEST",
        "xpump vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump",
        f"vctrl vctrl 0 dc {vctrl:.6f}",
        "hsense sense 0 vctrl 1 ; noiseless sense of the current into vctrl",
        "",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if noise:
        lines += ["noise v(sense) vsupply dec 10 1e3 1e9",
                  "setplot noise1",
                  f"wrdata {Path(workdir) / 'pumpnoise.txt'} onoise_spectrum"]
    else:
        for code in PUMP_CODES:
            lines += [f"alter vcode{i} dc={vdd * b}" for i, b in enumerate(bits(code, 7))]
            lines += ["tran 10p 18.5n 0 10p",
                      f"wrdata {Path(workdir) / f'pump{code}.txt'} i(vctrl)",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pulse_currents(time, current):
    """Up and down currents from the pulsed run, from 3 to 5.5 ns into each pulse as in the pump bench."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time[-1] < 18e-9:
        raise MeasureError("pump run ends before its second pulse")
    grid = np.linspace(0, 2.5e-9, 251)
    net = np.mean(np.interp(5e-9 + grid, time, current))
    up = np.mean(np.interp(15e-9 + grid, time, current))
    down = up - net
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump current has the wrong sign: up {up:.3g} A, down {down:.3g} A")
    return up, down


def measure_pump(header, netlist, vdd, workdir):
    workdir = Path(workdir)
    for code in PUMP_CODES:
        (workdir / f"pump{code}.txt").unlink(missing_ok=True)
    (workdir / "pumpnoise.txt").unlink(missing_ok=True)
    run_ngspice(pump_deck(header, netlist, vdd, workdir, noise=False), workdir, "pump")
    run_ngspice(pump_deck(header, netlist, vdd, workdir, noise=True), workdir, "pumpnoise")

    up, down = [], []
    for code in PUMP_CODES:
        data = read_table(workdir / f"pump{code}.txt", ["i(vctrl)"])
        source, sink = pulse_currents(data["time"], data["i(vctrl)"])
        up.append(source)
        down.append(sink)
    up, down = np.array(up), np.array(down)

    noise = read_table(workdir / "pumpnoise.txt", ["onoise_spectrum"])
    frequency, psd = noise["frequency"], noise["onoise_spectrum"]
    if np.any(psd <= 0):
        raise MeasureError("pump noise spectrum is not positive")
    pump = Pump(codes=list(PUMP_CODES), current_a=[float(i) for i in 0.5 * (up + down)],
                noise_a2_per_hz=float(np.exp(np.interp(np.log(NOISE_OFFSET), np.log(frequency), np.log(psd)))),
                noise_code=NOISE_CODE, noise_f_hz=[float(f) for f in frequency],
                noise_psd_a2_per_hz=[float(s) for s in psd])
    mismatch = float(np.max(np.abs(up - down) / (0.5 * (up + down))))
    return pump, mismatch


# FILTER

def filter_deck(header, netlist, workdir):
    low, high = FILTER_FREQUENCIES
    lines = deck_head("* loop filter admittance", header, netlist, klu=False)
    lines += [
        "vdrive vctrl 0 dc 0 ac 1",
        "xfilter vctrl c1 0 loopfilter",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec 10 {low:.3g} {high:.3g}",
        "let yr = -real(i(vdrive))",
        "let yi = -imag(i(vdrive))",
        f"wrdata {Path(workdir) / 'filter.txt'} yr yi",
        ".endc", ".end", ""]
    return "\n".join(lines)


def filter_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of Y(s) = s*C2 + s*C1/(1 + s*R*C1), by relative least squares."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise MeasureError("filter fit needs six or more finite admittance points")
    omega = 2 * np.pi * frequency
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    r = 1 / admittance.real[-1] if admittance.real[-1] > 0 else 0.0
    if not total > c2 > 0 or r <= 0:
        raise MeasureError("filter admittance does not look like R in series with C1, C2 across")

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([r, total - c2, c2]), method="lm", xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 0.02:
        raise MeasureError(f"filter fit misses the admittance by {100 * worst:.1f}%")
    return tuple(float(v) for v in np.exp(fit.x))


def measure_filter(header, netlist, workdir):
    workdir = Path(workdir)
    (workdir / "filter.txt").unlink(missing_ok=True)
    run_ngspice(filter_deck(header, netlist, workdir), workdir, "filter")
    data = read_table(workdir / "filter.txt", ["yr", "yi"])
    r, c1, c2 = fit_filter(data["frequency"], data["yr"] + 1j * data["yi"])
    return Filter(r_ohm=r, c1_f=c1, c2_f=c2)


# DIVIDER'S FIRST CARRY

def first_carry_deck(header, netlist, vdd, period=FIRST_CARRY_PERIOD):
    """The divider at N = 20 clocked through two inverters sized as the ring's output stage, loaded as in the
    divider bench, and released half a period before a ring edge."""
    lines = deck_head("* divider: first carry after the release", header, netlist)
    release = FIRST_CARRY_RELEASE * period
    lines += [
        "* CLOCK",
        f"vsupply vdd 0 dc {vdd}",
        f"vclk clk_src 0 pulse(0 {vdd} {period - 30e-12:.6g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
        "rclk clk_src clk_in 50",
        "xdrv1p osc_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xdrv1n osc_n clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58",
        "xdrv2p osc osc_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xdrv2n osc osc_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58",
        "",
        "* DIVIDER AT N = 20",
        f"ven en 0 dc {vdd}",
        f"vrst rst_s 0 pwl(0 {vdd} {release - 40e-12:.6g} {vdd} {release + 40e-12:.6g} 0)",
        "rrst rst_s div_rst 200",
        *[f"vmod{i} mod{i} 0 dc {vdd * b}" for i, b in enumerate(bits(20, 5))],
        *[f"vnhalf{i} nhalf{i} 0 dc {vdd * b}" for i, b in enumerate(bits(10, 4))],
        "xdiv vdd 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div divider",
        "* LOADS, AS IN THE DIVIDER BENCH",
        "xldp div_load div_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xldn div_load div_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58",
        "cdiv div_out 0 20f ; phase detector, FDC and wiring",
        "xlcp clk_load clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58",
        "xlcn clk_load clk_div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58",
        "cclk_div clk_div 0 20f ; logic clock input and wiring",
        "",
        ".control",
        "set num_threads=1",
        f"tran {period / 50:.4g} {release + FIRST_CARRY_WAIT * period:.6g}",
        f"meas tran release_s when v(div_rst)={vdd / 2:.6g} fall=1",
        f"meas tran carry_s when v(div_out)={vdd / 2:.6g} rise=1",
        ".endc", ".end", ""]
    return "\n".join(lines)


def first_carry_periods(log, period=FIRST_CARRY_PERIOD):
    """Ring periods from the release to the first carry, from the two measurements in a run's log."""
    found = {}
    for name, value in re.findall(r"^(release_s|carry_s)\s*=\s*(\S+)", log, re.MULTILINE):
        if name in found:
            raise MeasureError(f"first carry: {name} measured twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"first carry: {name} = {value} is not a number") from None
    if set(found) != {"release_s", "carry_s"}:
        raise MeasureError(f"first carry: the divider gave no carry within {FIRST_CARRY_WAIT} periods of its "
                           f"release ({sorted(found)} measured)")
    periods = (found["carry_s"] - found["release_s"]) / period
    if not 0 < periods < FIRST_CARRY_WAIT:
        raise MeasureError(f"first carry {periods:.3f} ring periods after the release")
    return periods


def measure_first_carry(header, netlist, vdd, workdir, period=FIRST_CARRY_PERIOD):
    """Ring periods from the fall of div_rst to the first rise of div_out."""
    log = run_ngspice(first_carry_deck(header, netlist, vdd, period), workdir, "first_carry")
    return first_carry_periods(log, period)


# PHASE NOISE

def nearest_setting(ring, vdd, target=TARGET_HZ):
    """Band whose mid-tap frequency is nearest the target, then its tap nearest the target."""
    middle = float(tap_volts(TAPS // 2, vdd))
    band = int(np.argmin([abs(ring.frequency(b, middle) - target) for b in range(BANDS)]))
    taps = np.arange(TAPS)
    tap = int(taps[np.argmin(np.abs(ring.frequency(band, tap_volts(taps, vdd)) - target))])
    return band, tap


def kick_deck(header, netlist, vdd, band, tap, period, workdir, settle,
              runs=(("kicked", KICK_CHARGE), ("opposite", -KICK_CHARGE)), stop=None):
    """The loaded ring run once for each (name, charge) in runs, with kicks of that charge into n1 from settle on.

    Each kick is a trapezoid with equal rise, top and fall, since a pulse
    width of zero would mean the whole run.
    The runs share their pulse corners, so they share their time step
    breakpoints and the difference of their edges is the kicks' alone.
    """
    spacing = (KICK_PERIODS + 1 / KICKS) * period
    stop = stop or settle + (KICKS + 1) * spacing
    step = period / KICK_STEPS
    pulse = f"{settle:.6g} {KICK_EDGE:.3g} {KICK_EDGE:.3g} {KICK_EDGE:.3g} {spacing:.6g} {KICKS}"
    lines = deck_head("* impulse sensitivity of the loaded ring", header, netlist)
    lines += ring_lines(vdd, f"dc {float(tap_volts(tap, vdd)):.6f}", enable=f"dc {vdd}")
    lines += [f".ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0",
              f"ikick 0 xring.n1 pulse(0 {runs[0][1] / (2 * KICK_EDGE):.6g} {pulse})",
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += band_alters(band, vdd)
    for name, charge in runs:
        lines += [f"alter @ikick[pulse] = [ 0 {charge / (2 * KICK_EDGE):.6g} {pulse} ]",
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  f"wrdata {Path(workdir) / f'{name}.txt'} v(xring.n1) v(xring.n2) v(xring.n3)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), spacing


def kick_shifts(plain_edges, kicked_edges, kick_times, skip=KICK_SKIP):
    """Delay that each kick adds to the edges after it.

    The edges of the kicked run are compared with those of the plain run, and
    the shift of each kick is the change in that difference over the edges
    that lie skip periods or more after it and a tenth of a period or more
    before the next kick, which the next kick's rise could still move.
    """
    plain_edges = np.asarray(plain_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    count = min(plain_edges.size, kicked_edges.size)
    if count < 10 or abs(plain_edges.size - kicked_edges.size) > 1:
        raise MeasureError(f"kicked and plain runs give {kicked_edges.size} and {plain_edges.size} edges")
    plain_edges, kicked_edges = plain_edges[:count], kicked_edges[:count]
    period = np.median(np.diff(plain_edges))
    delay = kicked_edges - plain_edges
    if np.max(np.abs(delay)) > 0.25 * period:
        raise MeasureError("kicked run slipped by more than a quarter period")

    bounds = np.concatenate([kick_times, [plain_edges[-1] + period]])
    levels = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        settled = (plain_edges >= start + skip * period) & (plain_edges < stop - 0.1 * period)
        if not np.any(settled):
            raise MeasureError(f"no settled edge after the kick at {start * 1e9:.3f} ns")
        levels.append(np.mean(delay[settled]))
    before = (plain_edges < kick_times[0]) & (plain_edges >= kick_times[0] - 3 * period)
    if not np.any(before):
        raise MeasureError("no edge before the first kick")
    return np.diff(np.concatenate([[np.mean(delay[before])], levels]))


def settle_time(rising, periods=PERIOD_RUN_PERIODS, tolerance=SETTLE_TOLERANCE):
    """First rising edge from which every period lies within tolerance of the mean of the last periods.

    The fixed gate lines settle through the closed bypass after the start,
    and the ring's period with them, so the kicks start here. The mean of
    the last periods must lie within half the tolerance of the mean of the
    periods before them, or the run fails as one that still drifts.
    """
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or rising.size < 2 * periods + 1 or not np.all(np.isfinite(rising)) \
            or np.any(np.diff(rising) <= 0):
        raise MeasureError(f"settling: {2 * periods + 1} or more rising edges in time order needed, got {rising.size}")
    period = np.diff(rising)
    final = np.mean(period[-periods:])
    change = np.mean(period[-2 * periods:-periods]) / final - 1
    if abs(change) > 0.5 * tolerance:
        raise MeasureError(f"the ring's period still drifts: {change * 1e6:+.0f} ppm between its last two sets of "
                           f"{periods} periods, at {rising[-1] * 1e9:.1f} ns")
    off = np.nonzero(np.abs(period / final - 1) > tolerance)[0]
    return float(rising[off[-1] + 1] if off.size else rising[0])


def kick_coverage(phases, kicks=KICKS):
    """Widest gap between the kicks' phases around the cycle, which must be two spacings (2 / kicks) or less."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError(f"kick phases: {phases.size} finite phases needed, two or more")
    ordered = np.sort(np.mod(phases, 1.0))
    widest = float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))
    if widest > 2.0 / kicks + 1e-9:
        raise MeasureError(f"the kicks leave a gap of {widest:.3f} cycles, more than two spacings "
                           f"({2.0 / kicks:.3f}), so the ISF is not sampled over the whole cycle")
    return widest


def periodic_interpolate(phases, values, at):
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(np.mod(at, 1.0), phases, values, period=1.0)


def measure_isf(header, netlist, vdd, band, tap, f_estimate, workdir):
    """ISF of n1 in s/C against phase from n1's rising edge, and the plain run that spaced the kicks.

    The kicks are spaced from the period of a first plain run of the same
    deck, because the ring table's frequency can miss this deck's by a
    percent, which walks 32 kicks off a part of the cycle. They start where
    that run's period has settled, 53 ns at tt, 80 ns at ss_hot and 29 ns at
    ff_cold, as its fixed lines settle through the closed bypass. The ISF is
    half the difference between a run with kicks of +2 fC and one with -2 fC. A kick's
    response has an even part as well, which does not cancel over the cycle:
    at tt, +2 fC kicks against a plain run read the ISF's mean about 40% high
    and -2 fC kicks about 40% low, while their difference matches the
    frequency shift of a DC current into n1.
    """
    workdir = Path(workdir)
    for name in ("period", "kicked", "opposite"):
        (workdir / f"{name}.txt").unlink(missing_ok=True)
    names = ["v(xring.n1)", "v(xring.n2)", "v(xring.n3)"]
    level = 0.5 * vdd

    # PERIOD AND SETTLING OF THE PLAIN DECK
    estimate = 1 / f_estimate
    deck, _ = kick_deck(header, netlist, vdd, band, tap, estimate, workdir, SETTLE_LIMIT, runs=(("period", 0.0),),
                        stop=SETTLE_LIMIT + PERIOD_RUN_PERIODS * estimate)
    run_ngspice(deck, workdir, "kickperiod")
    plain = read_table(workdir / "period.txt", names)
    plain_edges = edges.crossings(plain["time"], plain["v(xring.n1)"], level)
    plain_edges = plain_edges[plain_edges >= RING_SETTLE]
    settle = settle_time(plain_edges)
    measured = 1 / edges.frequency(plain_edges[-PERIOD_RUN_PERIODS - 1:])

    # KICKS OF BOTH SIGNS
    deck, spacing = kick_deck(header, netlist, vdd, band, tap, measured, workdir, settle)
    run_ngspice(deck, workdir, "kicks")
    kicked = read_table(workdir / "kicked.txt", names)
    opposite = read_table(workdir / "opposite.txt", names)
    kicked_edges = edges.crossings(kicked["time"], kicked["v(xring.n1)"], level)
    opposite_edges = edges.crossings(opposite["time"], opposite["v(xring.n1)"], level)
    kicked_edges = kicked_edges[kicked_edges >= RING_SETTLE]
    opposite_edges = opposite_edges[opposite_edges >= RING_SETTLE]

    kick_times = settle + 1.5 * KICK_EDGE + spacing * np.arange(KICKS)
    shifts = 0.5 * kick_shifts(opposite_edges, kicked_edges, kick_times)
    count = min(kicked_edges.size, opposite_edges.size)
    middle = 0.5 * (kicked_edges[:count] + opposite_edges[:count])
    previous = middle[np.searchsorted(middle, kick_times) - 1]
    phases = np.mod((kick_times - previous) / np.median(np.diff(middle)), 1.0)
    kick_coverage(phases)
    return phases, shifts / KICK_CHARGE, plain, plain_edges, measured, settle


def cycle_states(plain, plain_edges, period, vdd, points=PHASE_POINTS):
    """n1..n3 at evenly spaced phases of the last whole cycle, and the phase lag of n2 and n3 behind n1."""
    start = plain_edges[-2]
    at = start + period * np.arange(points) / points
    names = ["v(xring.n1)", "v(xring.n2)", "v(xring.n3)"]
    states = np.array([[np.interp(t, plain["time"], plain[name]) for name in names] for t in at])
    lags = []
    for name in names[1:]:
        rising = edges.crossings(plain["time"], plain[name], 0.5 * vdd)
        following = rising[rising > start]
        if following.size == 0:
            raise MeasureError(f"{name} has no rising edge after {start * 1e9:.3f} ns")
        lags.append(np.mod((following[0] - start) / period, 1.0))
    return states, lags


def noise_deck(header, netlist, vdd, band, tap, states, weights, workdir):
    """Device noise into n1..n3, held at each phase's voltages, summed with the ISF of each node as weight.

    The summary count of 1 makes ngspice keep every device's own part of the
    output. No KLU, because it breaks .noise.
    """
    low, high = NOISE_FREQUENCIES
    lines = deck_head("* ring device noise at the bias points of one cycle", header, netlist, klu=False)
    lines += ring_lines(vdd, f"dc {float(tap_volts(tap, vdd)):.6f}", enable=f"dc {vdd}", bypass=False)
    lines[lines.index(f"vsupply vdd 0 dc {vdd}")] = f"vsupply vdd 0 dc {vdd} ac 1"
    lines += [f"vforce{k} xring.n{k} 0 dc {states[0][k - 1]:.6f}" for k in (1, 2, 3)]
    lines += ["hweight1 sum1 0 vforce1 0", "hweight2 sum2 sum1 vforce2 0", "hweight3 sum sum2 vforce3 0",
              "", ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    lines += band_alters(band, vdd)
    for index, (state, weight) in enumerate(zip(states, weights)):
        lines += [f"alter vforce{k} dc={state[k - 1]:.6f}" for k in (1, 2, 3)]
        lines += [f"alter hweight{k} gain={weight[k - 1]:.6g}" for k in (1, 2, 3)]
        lines += [f"noise v(sum) vsupply dec {NOISE_POINTS} {low:.3g} {high:.3g} 1",
                  "setplot previous",
                  f"wrdata {Path(workdir) / f'ringnoise{index}.txt'} all",
                  "setplot const"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# DEVICES

def device_name(vector):
    """Device and kind of one per-device total of ngspice's noise1 plot.

    Inside a subcircuit ngspice names an element by its type letter and its
    path, and the kit's devices are subcircuits of their own, so
    onoise.m.xring.xsn1.msky130_fd_pr__nfet_01v8 is xring.xsn1 (nfet_01v8) and
    onoise_r.xring.xrdeg.rbody is xring.xrdeg (resistor), whose rhead joins it.
    """
    parts = vector[len("onoise") + 1:].split(".")
    kind = "element"
    if len(parts) > 1:
        letter, parts = parts[0], parts[1:]
        kind = {"m": "mosfet", "r": "resistor"}.get(letter, letter)
        if len(parts) > 1 and KIT_INTERNAL.fullmatch(parts[-1]):
            if parts[-1].startswith("msky130_fd_pr__"):
                kind = parts[-1][len("msky130_fd_pr__"):]
            parts = parts[:-1]
    return ".".join(parts), kind


def device_spectra(data, source="noise table"):
    """Each device's own output noise from a noise1 table written with a summary count, and its kind.

    ngspice gives each device's total beside its sub-sources (onoise.m.X and
    onoise.m.X.1overf, onoise_r.X and onoise_r.X_thermal), so only the totals
    are taken, and the devices must add up to onoise_spectrum.
    """
    names = {name for name in data if name.startswith("onoise") and name != "onoise_spectrum"}
    if "onoise_spectrum" not in data or not names:
        raise MeasureError(f"{source}: no per-device noise (the noise run needs a summary count)")

    def part(name):
        return any(name.rpartition(separator)[0] in names for separator in "._")

    spectra, kinds = {}, {}
    for name in sorted(names):
        if part(name):
            continue
        device, kind = device_name(name)
        spectra[device] = spectra.get(device, 0.0) + np.asarray(data[name], dtype=float)
        kinds[device] = kind
    total = np.asarray(data["onoise_spectrum"], dtype=float)
    summed = sum(spectra.values())
    if np.any(total <= 0) or any(np.any(spectrum < 0) for spectrum in spectra.values()):
        raise MeasureError(f"{source}: noise densities must be positive")
    if np.max(np.abs(summed / total - 1)) > 1e-3:
        raise MeasureError(f"{source}: the devices add up to {np.min(summed / total):.3g} to "
                           f"{np.max(summed / total):.3g} of the total")
    return spectra, kinds


def stage_device(device, ring_noise=None):
    """True for a device of one of the ring's stages; every other device is the bias chain's. An extracted ring's
    devices are numbered, so the list that its noise measurement took from their nets is used where it exists."""
    if ring_noise is not None and "stage_devices" in ring_noise:
        return device in ring_noise["stage_devices"]
    ring, _, name = device.partition(".")
    return ring == RING_INSTANCE and STAGE_DEVICE.fullmatch(name) is not None


def stage_devices(netlist):
    """The ring's devices, as .noise names them, whose channel or either end lies on a stage's own net: a ring
    node, a stage's starved supply or a band plate. The same rule picks the named stage devices of the schematic."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    picked, inside = set(), False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ring"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
            model = next((word.lower() for word in words[1:] if "=" not in word and word.lower().startswith("sky130")), "")
            ends = [nodes[0], nodes[2]] if "fet" in model and len(nodes) >= 4 else nodes[:2]
            if any(STAGE_NET.fullmatch(node) for node in ends):
                picked.add(f"{RING_INSTANCE}.{words[0].lower()}")
    if not picked:
        raise MeasureError(f"{netlist}: no device of the ring's stages")
    return picked


# RING PHASE NOISE

def device_rates(frequency, spectra, offsets):
    """Timing-rate spectrum of each device at the offsets, 1/Hz.

    spectra holds each device's ISF-weighted density S_d(x, f), phase points x
    by sweep frequencies f. It is read at the offsets straight in log S
    against log f. The white part w_d(x) is what is left at the top of the
    sweep (never more than S_d itself), and the slow part s_d = S_d - w_d.
    Slow noise converts through the cycle mean of the weighted amplitude and
    white noise through the cycle mean of the weighted density:
    S_rate,d(f) = (mean_x sqrt(s_d(x, f)))^2 + mean_x w_d(x, f).
    """
    frequency = np.asarray(frequency, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("device noise: the sweep's frequencies must be positive and rising")
    if offsets.size == 0 or offsets.min() < 0.999 * frequency[0] or offsets.max() > 1.001 * frequency[-1]:
        raise MeasureError("device noise: offsets outside the .noise sweep")
    if not spectra:
        raise MeasureError("device noise: no devices")
    rates = {}
    for device, density in spectra.items():
        density = np.asarray(density, dtype=float)
        if density.ndim != 2 or density.shape[1] != frequency.size or not np.all(np.isfinite(density)) \
                or np.any(density < 0):
            raise MeasureError(f"device noise of {device}: needs finite non-negative densities, phase points by "
                               f"{frequency.size} frequencies")
        logs = np.log(np.maximum(density, DENSITY_FLOOR))
        at = np.exp([np.interp(np.log(offsets), np.log(frequency), row) for row in logs])
        white = np.minimum(density[:, -1:], at)
        slow = at - white
        rates[device] = np.mean(np.sqrt(slow), axis=0) ** 2 + np.mean(white, axis=0)
    return rates


def phase_level(f0, rate, offsets):
    """L(f) in dBc/Hz from the timing-rate spectrum.

    The rate dt/dt = sum over nodes of h_k(x) i_k(t) is integrated, so
    S_phi(f) = (2 pi f0)^2 S_rate(f) / (2 pi f)^2 and L = S_phi / 2, as in
    "A general theory of phase noise in electrical oscillators" (Hajimiri and
    Lee).
    """
    rate = np.maximum(np.asarray(rate, dtype=float), DENSITY_FLOOR)
    offsets = np.asarray(offsets, dtype=float)
    return 10 * np.log10(0.5 * (2 * np.pi * f0) ** 2 * rate / (2 * np.pi * offsets) ** 2)


def measure_ring_noise(header, netlist, vdd, ring, workdir):
    workdir = Path(workdir)
    band, tap = nearest_setting(ring, vdd)
    f_estimate = float(ring.frequency(band, tap_volts(tap, vdd)))
    phases, isf, plain, plain_edges, period, settle = measure_isf(header, netlist, vdd, band, tap, f_estimate,
                                                                  workdir)
    states, lags = cycle_states(plain, plain_edges, period, vdd)

    grid = np.arange(PHASE_POINTS) / PHASE_POINTS
    weights = np.stack([periodic_interpolate(phases, isf, grid - lag) for lag in [0.0, *lags]], axis=1)
    for index in range(PHASE_POINTS):
        (workdir / f"ringnoise{index}.txt").unlink(missing_ok=True)
    run_ngspice(noise_deck(header, netlist, vdd, band, tap, states, weights, workdir), workdir, "ringnoise")
    frequency, spectra = None, {}
    for index in range(PHASE_POINTS):
        path = workdir / f"ringnoise{index}.txt"
        data = read_table(path, ["onoise_spectrum"])
        point, kinds = device_spectra(data, path.name)
        if frequency is None:
            frequency = data["frequency"]
        elif data["frequency"].shape != frequency.shape or np.any(data["frequency"] != frequency):
            raise MeasureError(f"{path.name}: its sweep differs from the first phase point's")
        if spectra and set(point) != set(spectra):
            raise MeasureError(f"{path.name}: its devices differ from the first phase point's")
        for device, spectrum in point.items():
            spectra.setdefault(device, []).append(spectrum)

    f0 = 1 / period
    scale = 20 * np.log10(TARGET_HZ / f0)
    rates = device_rates(frequency, {device: np.array(rows) for device, rows in spectra.items()}, OFFSETS)
    level = phase_level(f0, sum(rates.values()), OFFSETS) + scale
    at_1mhz = OFFSETS.index(1e6)
    order = sorted(rates, key=lambda device: -rates[device][at_1mhz])
    return {
        "estimate": True,
        "offset_hz": list(OFFSETS),
        "l_dbc_hz": [float(v) for v in level],
        "f0_hz": float(f0),
        "band": band,
        "tap": tap,
        "kick_start_s": settle,
        "isf_phase": [float(v) for v in phases],
        "isf_s_per_c": [float(v) for v in isf],
        "node_lag_cycles": [float(v) for v in lags],
        "hold_v": [float(v) for v in states[0]],
        "device_l_dbc_hz": {device: [round(float(v), 3) for v in phase_level(f0, rates[device], OFFSETS) + scale]
                            for device in order},
        "device_kind": {device: kinds[device] for device in order},
        "stage_devices": sorted(stage_devices(netlist) & set(order)),
    }


def device_levels(ring_noise):
    """Offsets and each device's L(f) at 1 GHz from the parameters' ring noise."""
    try:
        offsets = np.asarray(ring_noise["offset_hz"], dtype=float)
        levels = {device: np.asarray(values, dtype=float) for device, values in ring_noise["device_l_dbc_hz"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasureError(f"ring noise has no per-device levels: {error!r}") from error
    if not levels or offsets.ndim != 1 or offsets.size < 2 or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0) \
            or any(values.shape != offsets.shape or not np.all(np.isfinite(values)) for values in levels.values()):
        raise MeasureError("ring noise: per-device levels must be finite, one a rising positive offset")
    return offsets, levels


def chain_level(ring_noise, offset, stage=False):
    """L at one offset in dBc/Hz of the bias chain's devices (stage=False) or the stages' (stage=True), added in
    power."""
    offsets, levels = device_levels(ring_noise)
    picked = [values for device, values in levels.items() if stage_device(device, ring_noise) == stage]
    if not picked:
        raise MeasureError(f"ring noise: no {'stage' if stage else 'bias chain'} devices")
    at = np.log10(offset)
    return float(10 * np.log10(sum(10 ** (np.interp(at, np.log10(offsets), values) / 10) for values in picked)))


# FM CHECK OF THE BIAS CHAIN

def ring_nodes(netlist):
    """Names that appear on the lines of the ring subcircuit in the netlist (its nodes among them)."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    names, inside = set(), False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ring"
            if inside:
                names.update(word.lower() for word in words[2:] if "=" not in word)
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and not words[0].startswith("*"):
            names.update(word.lower() for word in words[1:] if "=" not in word)
    if not names:
        raise MeasureError(f"{netlist}: no ring subcircuit")
    return names


def check_gate_lines(netlist, lines=GATE_LINES):
    nodes = ring_nodes(netlist)
    missing = [line for line in lines if line.lower() not in nodes]
    if missing:
        raise MeasureError(f"gate line{'s' if len(missing) > 1 else ''} {', '.join(missing)} not in the "
                           f"ring subcircuit of {netlist}")


def fm_head(title, header, netlist, vdd, tap, lines, klu, hold=None):
    head = deck_head(title, header, netlist, klu=klu)
    head += ring_lines(vdd, f"dc {float(tap_volts(tap, vdd)):.6f}", enable=f"dc {vdd}", bypass=hold is None)
    head += [f"ifm{index} 0 {RING_INSTANCE}.{line} dc 0" for index, line in enumerate(lines)]
    if hold is not None:
        head[head.index(f"vsupply vdd 0 dc {vdd}")] = f"vsupply vdd 0 dc {vdd} ac 1"
        head += [f"vforce{k} {RING_INSTANCE}.n{k} 0 dc {hold[k - 1]:.6f}" for k in (1, 2, 3)]
    return head


def resistance_deck(header, netlist, vdd, band, tap, lines):
    """DC resistance of each gate line from its node to ground, to size the current that moves it by 3 mV."""
    deck = fm_head("* dc resistance of the ring's starving gate lines", header, netlist, vdd, tap, lines, klu=False)
    deck += ["", ".control", "set num_threads=1", *band_alters(band, vdd)]
    for index, line in enumerate(lines):
        deck += [f"tf v({RING_INSTANCE}.{line}) ifm{index}",
                 f'echo "fm_resistance {index} $&transfer_function"',
                 "destroy all"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def line_resistances(log, count):
    found = dict(re.findall(r"^fm_resistance (\d+) (\S+)\s*$", log, flags=re.MULTILINE))
    resistances = []
    for index in range(count):
        try:
            value = float(found[str(index)])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"no resistance of gate line {index} in the tf run") from error
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"gate line {index} has a resistance of {value} ohm")
        resistances.append(value)
    return resistances


def shift_deck(header, netlist, vdd, band, tap, lines, currents, period, workdir):
    """Short runs of the loaded ring with each gate line pushed up and down by a DC current into its node."""
    step = period / FM_STEPS
    deck = fm_head("* ring frequency against each starving gate line", header, netlist, vdd, tap, lines, klu=True)
    deck += [f".ic v({RING_INSTANCE}.n1)={vdd} v({RING_INSTANCE}.n2)=0 v({RING_INSTANCE}.n3)=0",
             "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *band_alters(band, vdd)]
    for index, (line, current) in enumerate(zip(lines, currents)):
        for sign, name in ((1, "up"), (-1, "down")):
            deck += [f"alter ifm{index} dc={sign * current:.6g}",
                     f"tran {step:.4g} {FM_STOP:.6g} 0 {step:.4g}",
                     f"wrdata {Path(workdir) / f'fm_{line}_{name}.txt'} v(osc) "
                     + " ".join(f"v({RING_INSTANCE}.{other})" for other in lines),
                     "destroy all"]
        deck.append(f"alter ifm{index} dc=0")
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def frequency_and_levels(time, osc, lines, vdd, settle=FM_SETTLE):
    """Mean frequency over the whole periods after settle, and each line's mean over the same periods."""
    time = np.asarray(time, dtype=float)
    rising = edges.crossings(time, osc, 0.5 * vdd)
    rising = rising[rising >= settle]
    if rising.size < RING_PERIODS + 1:
        raise MeasureError(f"ring does not oscillate: {rising.size} edges after {settle * 1e9:.0f} ns")
    grid = np.linspace(rising[0], rising[-1], 20 * (rising.size - 1) * FM_STEPS + 1)
    return edges.frequency(rising), np.array([np.mean(np.interp(grid, time, line)) for line in lines])


def line_gains(frequency_steps, voltage_steps, lines=GATE_LINES):
    """Sensitivity K_i of the frequency to each line with the other lines still, in Hz/V.

    Run j pushes line j, but a line that feeds another (nbias drives pbias
    through its mirror) moves that one too. With dV[j, i] the move of line i
    and dF[j] the frequency's in run j, dF = dV K, which is solved for K, so
    that the weighted sum of the lines' noise does not count a follower twice.
    """
    frequency_steps = np.asarray(frequency_steps, dtype=float)
    voltage_steps = np.asarray(voltage_steps, dtype=float)
    count = len(lines)
    if frequency_steps.shape != (count,) or voltage_steps.shape != (count, count) \
            or not np.all(np.isfinite(frequency_steps)) or not np.all(np.isfinite(voltage_steps)):
        raise MeasureError(f"line sensitivities need {count} runs, each with the move of all {count} lines")
    for index, line in enumerate(lines):
        if not voltage_steps[index, index] > 0.4 * FM_STEP_V:
            raise MeasureError(f"{line} moved by {1e3 * voltage_steps[index, index]:.2f} mV for "
                               f"{2e3 * FM_STEP_V:.0f} mV asked")
    if np.linalg.cond(voltage_steps) > 1e3:
        raise MeasureError("the lines' moves do not separate their sensitivities")
    return np.linalg.solve(voltage_steps, frequency_steps)


def fm_noise_deck(header, netlist, vdd, band, tap, lines, gains, hold, workdir):
    """Bias-chain noise at its DC point with n1..n3 held, on the output sum_i K_i v(line_i).

    The weighted sum is a chain of noiseless E sources, so a device that
    reaches two lines adds its parts with their signs before it is squared.
    """
    deck = fm_head("* bias chain noise through the ring's frequency sensitivity", header, netlist, vdd, tap, lines,
                   klu=False, hold=hold)
    deck += [f"efm{index + 1} fm{index + 1} {f'fm{index}' if index else '0'} {RING_INSTANCE}.{line} 0 {gain:.6g}"
             for index, (line, gain) in enumerate(zip(lines, gains))]
    low, high = NOISE_FREQUENCIES
    deck += ["", ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
             *band_alters(band, vdd),
             f"noise v(fm{len(lines)}) vsupply dec {NOISE_POINTS} {low:.3g} {high:.3g} 1",
             "setplot previous",
             f"wrdata {Path(workdir) / 'fmnoise.txt'} all",
             ".endc", ".end", ""]
    return "\n".join(deck)


def fm_level(frequency, s_f, f0, offsets):
    """L_FM(f) = S_f / (2 f^2) in dBc/Hz at the offsets, from S_f in Hz^2/Hz read straight in log S against log f,
    scaled from f0 to 1 GHz."""
    frequency = np.asarray(frequency, dtype=float)
    s_f = np.asarray(s_f, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or s_f.shape != frequency.shape or frequency[0] <= 0 \
            or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(s_f)) or np.any(s_f <= 0):
        raise MeasureError("frequency noise must be positive at rising positive frequencies")
    if offsets.min() < 0.999 * frequency[0] or offsets.max() > 1.001 * frequency[-1] or not f0 > 0:
        raise MeasureError("frequency noise: offsets outside the sweep or no ring frequency")
    at = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(s_f)))
    return 10 * np.log10(at / (2 * offsets**2)) + 20 * np.log10(TARGET_HZ / f0)


def fm_check(header, netlist, vdd, ring_noise, workdir, lines=GATE_LINES):
    """L(f) of the bias chain from each gate line's frequency sensitivity and the lines' .noise.

    K_i in Hz/V comes from the ring's frequency with line i moved by about
    +-3 mV, S_f is the .noise of sum_i K_i v(line_i) at the DC point, and
    L_FM(f) = S_f / (2 f^2), scaled to 1 GHz like the ISF estimate.
    """
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    check_gate_lines(netlist, lines)
    try:
        band, tap, hold = int(ring_noise["band"]), int(ring_noise["tap"]), [float(v) for v in ring_noise["hold_v"]]
        period = 1 / float(ring_noise["f0_hz"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise MeasureError(f"the ring noise gives no setting: {error!r}") from error
    if len(hold) != 3:
        raise MeasureError("the ring noise needs n1..n3 to hold")

    # LINE SENSITIVITIES
    log = run_ngspice(resistance_deck(header, netlist, vdd, band, tap, lines), workdir, "fmresistance")
    currents = [FM_STEP_V / resistance for resistance in line_resistances(log, len(lines))]
    for line in lines:
        for name in ("up", "down"):
            (workdir / f"fm_{line}_{name}.txt").unlink(missing_ok=True)
    run_ngspice(shift_deck(header, netlist, vdd, band, tap, lines, currents, period, workdir), workdir, "fmshift")
    names = [f"v({RING_INSTANCE}.{line})" for line in lines]
    frequency_steps, voltage_steps, frequencies = [], [], []
    for line in lines:
        runs = []
        for name in ("up", "down"):
            data = read_table(workdir / f"fm_{line}_{name}.txt", ["v(osc)", *names])
            runs.append(frequency_and_levels(data["time"], data["v(osc)"], [data[name] for name in names], vdd))
        (f_up, v_up), (f_down, v_down) = runs
        frequency_steps.append(f_up - f_down)
        voltage_steps.append(v_up - v_down)
        frequencies += [f_up, f_down]
    gains = line_gains(frequency_steps, voltage_steps, lines)
    steps = 0.5 * np.diag(voltage_steps)

    # NOISE OF THE WEIGHTED LINES
    (workdir / "fmnoise.txt").unlink(missing_ok=True)
    run_ngspice(fm_noise_deck(header, netlist, vdd, band, tap, lines, gains, hold, workdir), workdir, "fmnoise")
    data = read_table(workdir / "fmnoise.txt", ["onoise_spectrum"])
    spectra, _ = device_spectra(data, "fmnoise.txt")
    f0 = float(np.mean(frequencies))
    level = fm_level(data["frequency"], data["onoise_spectrum"], f0, OFFSETS)
    index = int(np.argmin(np.abs(np.log(data["frequency"] / FM_OFFSET))))
    total = data["onoise_spectrum"][index]
    shares = {device: float(spectrum[index] / total)
              for device, spectrum in sorted(spectra.items(), key=lambda item: -item[1][index])}
    return {
        "lines": list(lines),
        "k_hz_per_v": [float(v) for v in gains],
        "step_v": [float(v) for v in steps],
        "f0_hz": f0,
        "offset_hz": list(OFFSETS),
        "l_dbc_hz": [float(v) for v in level],
        "device_share": shares,
        "share_at_hz": float(data["frequency"][index]),
    }


# CORNER

def measure_corner(header, netlist, vdd, temp_c, corner, workdir):
    """Block parameters of one corner from runs of the blocks through the given netlists."""
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"no such file: {path}")

    ring = measure_ring(header, netlist, vdd, workdir)
    pump, mismatch = measure_pump(header, netlist, vdd, workdir)
    loop_filter = measure_filter(header, netlist, workdir)
    ring_noise = measure_ring_noise(header, netlist, vdd, ring, workdir)
    first_carry = measure_first_carry(header, netlist, vdd, workdir)
    sources = {
        "generated": "by python3 -m wadringclock.model.measure through signoff's netlists of the corner "
                     "(make params for tt); not edited by hand",
        "ring": f"loaded ring (bias, ring, buffer into 100 fF) at taps {RING_TAPS}, each run from its operating "
                f"point with the ring's disable state, mean frequency from {RING_SETTLE * 1e9:.0f} ns over "
                f"{RING_WINDOW} periods of the slower run before it, at {RING_STEPS} steps to its shortest period "
                f"and within {RING_STOP * 1e9:.0f} ns (again at {RING_STEP * 1e12:.0f} ps where that holds too few "
                f"periods or steps), schematic",
        "pump": f"pulsed pump runs at tap {PUMP_TAP}, mean of up and down from 3 to 5.5 ns into 6 ns pulses "
                f"(largest up/down difference {100 * mismatch:.2f}%); noise from .noise with both switches on at "
                f"code {NOISE_CODE}, schematic",
        "filter": "R, C1 and C2 fitted to the admittance of an AC run of the loopfilter subcircuit, schematic",
        "ring_noise": f"estimate: ISF from {KICKS} kicks into n1 of the loaded ring at band {ring_noise['band']}, "
                      f"tap {ring_noise['tap']}, half the difference of runs with +{KICK_CHARGE * 1e15:.0f} and "
                      f"-{KICK_CHARGE * 1e15:.0f} fC, {KICK_PERIODS} periods apart from "
                      f"{ring_noise['kick_start_s'] * 1e9:.1f} ns, where a plain run of the same deck had settled to "
                      f"{SETTLE_TOLERANCE * 1e6:.0f} ppm of its period, spaced from that run's period (n2 and "
                      f"n3 by the ring's symmetry); each device's noise from .noise with n1..n3 "
                      f"held at {PHASE_POINTS} points of the cycle, its slow part through the cycle mean of its "
                      f"weighted amplitude and its white part through the cycle mean of its weighted density, the "
                      f"devices added in power, scaled to 1 GHz, schematic",
        "fdc_error_count": "the specification's fdc_error bound at N = 20 (0.05% of the reading), not measured here",
        "first_carry_periods": f"divider at N = 20 clocked at {1e-9 / FIRST_CARRY_PERIOD:.0f} GHz through two "
                               f"inverters, div_out and clk_div each into an inverter and 20 fF, from the fall of div_rst half a period "
                               f"before a clock edge to the first rise of div_out, schematic",
    }
    return CornerParameters(corner=corner, vdd=float(vdd), temp_c=float(temp_c), ring=ring, pump=pump,
                            filter=loop_filter, fdc_error_count=FDC_ERROR_BOUND, ring_noise=ring_noise,
                            sources=sources, first_carry_periods=first_carry)


# CHECK OF THE RING TABLE

def check_deck(header, netlist, vdd, points, stop, workdir):
    """Long runs of the ring loaded by the divider at N = 20 as well, started by en as in the ring bench."""
    lines = deck_head("* ring table check: long runs with the divider load", header, netlist)
    lines += ring_lines(vdd, "dc 0")
    lines += [
        "* DIVIDER AT N = 20",
        "vdivrst div_rst 0 dc 0",
        *[f"vmod{i} mod{i} 0 dc {vdd * b}" for i, b in enumerate(bits(20, 5))],
        *[f"vnhalf{i} nhalf{i} 0 dc {vdd * b}" for i, b in enumerate(bits(10, 4))],
        "xdiv vdd 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div divider",
        "cdiv div_out 0 10f ; phase detector input",
        "cclk_div clk_div 0 10f ; logic clock input",
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band, tap in points:
        lines += band_alters(band, vdd)
        lines += [f"alter vtune dc={float(tap_volts(tap, vdd)):.6f}",
                  f"tran {RING_STEP:.3g} {stop:.6g} 0 {RING_STEP:.3g}",
                  f"wrdata {Path(workdir) / f'check_{band}_{tap}.txt'} v(osc)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_ring(header, netlist, vdd, ring, points, workdir, stop=200e-9, window=50e-9):
    """Table frequency against the mean over the last window of a long loaded run, at each point."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run_ngspice(check_deck(str(Path(header).resolve()), str(Path(netlist).resolve()), vdd, points, stop, workdir),
                workdir, "check")
    rows = []
    for band, tap in points:
        data = read_table(workdir / f"check_{band}_{tap}.txt", ["v(osc)"])
        loaded = settled_frequency(data["time"], data["v(osc)"], vdd, settle=stop - window)
        rows.append((band, tap, float(ring.frequency(band, tap_volts(tap, vdd))), loaded))
    return rows


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadringclock.model.measure")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/measure"))
    parser.add_argument("--write", help="parameter file to write")
    parser.add_argument("--check", help="parameter file whose ring table is checked against long loaded runs")
    args = parser.parse_args(argv)
    missing = [name for name in ("header", "netlist", "vdd", "temp", "corner") if getattr(args, name) is None]
    if missing:
        parser.error(f"--{', --'.join(missing)} (or the SIGNOFF_ variables) are needed")

    if args.check:
        return main_check(args)

    start = time.monotonic()
    try:
        parameters = measure_corner(args.header, args.netlist, float(args.vdd), float(args.temp), args.corner,
                                    args.workdir)
    except MeasureError as failure:
        print(f"measure: {failure}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start
    if args.write:
        Path(args.write).parent.mkdir(parents=True, exist_ok=True)
        parameters.save(args.write)

    ring = parameters.ring
    low = ring.frequency(0, ring.vtune_v[0]) / 1e6
    high = ring.frequency(BANDS - 1, ring.vtune_v[-1]) / 1e6
    print(f"ring_low_mhz = {low:.2f}")
    print(f"ring_high_mhz = {high:.2f}")
    for band in range(BANDS):
        middle = float(tap_volts(TAPS // 2, parameters.vdd))
        print(f"kvco_b{band}_mhz_per_v = {ring.gain(band, middle) / 1e6:.1f}")
    for code in (12, 127):
        print(f"icp{code}_ua = {parameters.pump.current(code) * 1e6:.3f}")
    print(f"pump_noise_a2_per_hz = {parameters.pump.noise_a2_per_hz:.4g}")
    print(f"filter_r_kohm = {parameters.filter.r_ohm / 1e3:.3f}")
    print(f"filter_c1_pf = {parameters.filter.c1_f * 1e12:.3f}")
    print(f"filter_c2_pf = {parameters.filter.c2_f * 1e12:.4f}")
    noise = parameters.ring_noise
    print(f"ring_l_1mhz_dbc_hz = {np.interp(6.0, np.log10(noise['offset_hz']), noise['l_dbc_hz']):.1f}")
    print(f"first_carry_periods = {parameters.first_carry_periods:.3f}")
    print(f"measure_s = {elapsed:.1f}")
    return 0


def main_check(args):
    parameters = CornerParameters.load(args.check)
    band, tap = nearest_setting(parameters.ring, parameters.vdd)
    points = [(0, 0), (3, 16), (band, tap), (BANDS - 1, TAPS - 1)]
    try:
        rows = check_ring(args.header, args.netlist, float(args.vdd), parameters.ring, points, args.workdir)
    except MeasureError as failure:
        print(f"measure: {failure}", file=sys.stderr)
        return 1
    for band, tap, table, loaded in rows:
        print(f"band {band} tap {tap}: table {table / 1e6:.2f} MHz, loaded long run {loaded / 1e6:.2f} MHz, "
              f"table error {100 * (table / loaded - 1):+.3f}%")
    worst = max(abs(table / loaded - 1) for _, _, table, loaded in rows)
    print(f"ring_table_error_pct = {100 * worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
