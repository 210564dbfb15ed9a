import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wadringclock import edges, lockmeasure, loopgain, ringsearch  # noqa: E402
from wadringclock.model import measure  # noqa: E402
from wadringclock.model.params import tap_volts  # noqa: E402
from wadringclock.spicedata import WaveformError, initial_solution, read_wrdata  # noqa: E402

N = 20
F_REF = 50e6
BANDWIDTH = 2e6
R_FILTER = 10e3
C1 = 32e-12
C2 = 2e-12
UNIT_CURRENT = 1e-6
CODE_MIN, CODE_MAX = 12, 127
RELEASE = 5e-9
PFD_CLOSE = 1e-9

# STEP AND RUN LENGTH
# The whole transistor loop ran 36 to 38 minutes of ngspice a corner for the 39 to 46 cycles of its settling, past
# the specification's 30 minutes, so two runs stand in its place. The settling run keeps the pump, filter, hold,
# phase detector, bias and the reference's 50 ohm on transistors and puts a behavioural oscillator and divider in
# place of the ring and the divider. It starts from the preset with the 1.1 ns step, which keeps the start 10% above
# the specification's 1000 ps, and lasts until the continuous-time loop with the corner's own Kvco, Icp, R, C1 and
# C2 leaves at most half the lock limit over the last 10 cycles (46 cycles at ss_hot, where the filter zero is
# slowest). It gives the step, the step response and the lock point. The transistor run is the whole deck for 10
# reference cycles, started in lock at the held preset with the divider's first edge placed 50 ps from the lock
# point toward zero phase. It gives the lock error, count, spur and power, and must show the error falling. The loop
# settles not to zero phase but to its static phase error at the chosen pump code, tens of ps at the low codes, so a
# start 50 ps from zero phase began about 100 ps from the lock point at ff_cold. The lock point is the settling
# run's mean error over its last LOCK_EDGES reference edges less the continuous-time loop's remaining step tail
# there. Toward zero phase the start stays inside the lock limit for a lock point of either sign. The correction is
# judged about the lock point and net of the held ring's computed drift over the run, so that drift alone never
# passes as a correction. The held and transistor runs start the ring from the end of a 100 ns run of the ring
# alone, because from its disabled state the band plates and their hold levels slowed it by 0.4% over the first 60
# ns, more than ten cycles of the loop can take out. In `signoff sim`, two corners at a time on the shared machine,
# the bench took 23.4 minutes at tt and 25.1 at ss_hot (two held runs): 7 to 9 minutes of ring table, search and
# held runs, 6.4 to 7.1 of settling run at the 50 ps step and 8.7 to 9.2 of transistor run.
STEP = 1.1e-9
OFFSET = 50e-12
LOCK_EDGES = 5                 # settling run's last edges whose mean gives the lock point; averages the edges' wander
COUNTED_CYCLES = 10
COUNT_TAIL = 0.5e-9            # after the last counted reference edge, for its divider edge
SETTLED = 50e-12
TIME_STEP = 20e-12
SETTLING_STEP = 50e-12         # largest step of the settling run; 100 ps moved single divider edges by 20 ps
EDGE = 80e-12
HELD_CYCLES = 1
HELD_RUNS = 4
HELD_TOLERANCE = 0.25e6
SEARCH_TOLERANCE = 0.1e6       # ring deck and held loop deck agree within about 0.1 MHz, so one held run is usual
FIRST_EDGE = 8e-9              # behavioural divider's first rising edge, low from the start until then
LINE_OHMS = 100
CURVE_STEP = 10e-3
START_RUN = 100e-9             # ring alone from its disabled state; its plates and hold levels settle in about 60 ns
START_WINDOW = 10e-9


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def pump_code(kvco, vdd):
    """Pump code for the target open-loop unity-gain frequency."""
    b = C1 / C2
    current = 2 * math.pi * N * BANDWIDTH * (b + 1) / (R_FILTER * kvco * b)
    unit = UNIT_CURRENT * vdd / 1.8
    code = round(current / unit)
    if not CODE_MIN <= code <= CODE_MAX:
        say(f"pump code {code} for {kvco / 1e6:.0f} MHz/V is outside {CODE_MIN} to {CODE_MAX}; clipped")
    return int(min(max(code, CODE_MIN), CODE_MAX))


def start_error(lock_point):
    """Offset of the transistor run's start from the lock point, toward zero phase, and the phase error that
    places at the divider's first edge."""
    offset = -math.copysign(OFFSET, lock_point)
    return offset, lock_point + offset


def off_plates(band):
    """Band plates whose switch is off in this band."""
    return [node for nodes in ringsearch.plate_nodes("xpll.xring").values()
            for node, off in zip(nodes, bits(band, 3)) if off]


# DECK

def loop_deck(header, netlist, vdd, setting, code, state, first_ref, stop, wavefile, closed=True, guesses=None):
    sources = []

    def level(name, value):
        sources.append(f"v{name} {name} 0 dc {vdd * value}")

    for prefix, value, width in [("band", setting.band, 3), ("icp", code, 7), ("mod", N, 5), ("nhalf", N // 2, 4),
                                 ("fdc_ih", 0, 5), ("tap", setting.tap, 5), ("pre_tap", setting.tap, 5)]:
        for i, bit in enumerate(bits(value, width)):
            level(f"{prefix}{i}", bit)
    for name, value in [("en", 1), ("hold", 0), ("pre", 0), ("fdc_en", 0), ("fdc_rst", 1)]:
        level(name, value)
    level("lpf_bypass", 0)

    plates = off_plates(setting.band)
    presets = [f"v(xpll.vctrl)={setting.vtune:.5f}", f"v(xpll.c1)={setting.vtune:.5f}",
               *[f"v(xpll.{node})={volts:.6f}" for node, volts in sorted(state.items())]]
    preset_nodes = {"xpll.vctrl", "xpll.c1", *(f"xpll.{node}" for node in state)}
    nodesets = [f"v({node})={volts:.6g}" for node, volts in (guesses or {}).items() if node not in preset_nodes]

    ports = ("ref clk_out div_out clk_div en lpf_bypass band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6 mod0 mod1 mod2 mod3 mod4 "
             "nhalf0 nhalf1 nhalf2 nhalf3 fdc_ih0 fdc_ih1 fdc_ih2 fdc_ih3 fdc_ih4 div_rst pfd_en hold pre "
             "tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 fdc_en fdc_rst fdc_y0 fdc_y1 phase_big")
    vectors = " ".join(["v(ref) v(div_out) v(clk_out) v(xpll.osc) isupply v(xpll.vctrl) v(xpll.c1)", *[f"v({plate})" for plate in plates]])
    period = 1 / F_REF
    return "\n".join([
        "* closed loop at 1 GHz from a preset filter with a phase step" if closed else "* loop deck held open at a preset control voltage",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'analog' / 'pll_analog.spice'}",
        ".option method=trap",
        ".option klu",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 dc {vdd}",
        "",
        "* REFERENCE",
        f"vrefsource ref_source 0 pulse(0 {vdd} {first_ref - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
        "rref ref_source ref 50",
        "",
        "* CODES AND CONTROLS",
        *sources,
        f"vdiv_rst div_rst 0 pwl(0 {vdd} {RELEASE - 50e-12:.6g} {vdd} {RELEASE + 50e-12:.6g} 0)",
        # the phase detector is closed after the operating point, as the sequencer does; closed from the start,
        # its flip-flops sit with UP and DN both high and the pump dumps charge into the preset filter
        f"vpfd_en pfd_en 0 pwl(0 0 {PFD_CLOSE - 50e-12:.6g} 0 {PFD_CLOSE + 50e-12:.6g} {vdd})" if closed else "vpfd_en pfd_en 0 dc 0",
        "",
        "* LOOP",
        f"xpll vdd 0 {ports} pll_analog",
        "cload clk_out 0 100f",
        *[f"c{name} {name} 0 5f ; logic input" for name in ("fdc_y0", "fdc_y1", "phase_big", "clk_div")],
        # outputs of the powered-down FDC may float, which leaves the operating point singular
        *[f"r{name} {name} 0 1g" for name in ("fdc_y0", "fdc_y1")],
        # the ring starts from the settled state of its own run, and the low-pass bypass stays open as in lock
        *[f".ic {' '.join(presets[index:index + 8])}" for index in range(0, len(presets), 8)],
        # the held run's operating point, which spares the closed run the 50 s of gmin stepping
        *[f".nodeset {' '.join(nodesets[index:index + 8])}" for index in range(0, len(nodesets), 8)],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ref) v(div_out) v(clk_out) v(xpll.osc) vsupply#branch v(xpll.vctrl) v(xpll.c1) {' '.join(f'v({plate})' for plate in plates)}",
        # No device bypass. From the start it gave a false operating point, and from a whole operating point
        # given with uic it moved the lock error at ff_cold from 18.1 to 44.7 ps.
        f"tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g}",
        "rusage traniter tranpoints trantime",
        "let isupply = -vsupply#branch",
        f"wrdata {wavefile} {vectors}",
        ".endc",
        ".end",
        "",
    ])


def run_loop(header, netlist, vdd, setting, code, state, first_ref, stop, workdir, name, closed=True, guesses=None):
    wavefile = Path(workdir).resolve() / f"{name}.txt"
    wavefile.unlink(missing_ok=True)
    deck = loop_deck(header, netlist, vdd, setting, code, state, first_ref, stop, wavefile, closed, guesses)
    ringsearch.run_ngspice(deck, workdir, name)
    return wavefile


# RING START STATE

def start_deck(header, netlist, vdd, band, vtune, wavefile):
    return "\n".join([
        "* ring and buffer from the disabled state until the band plates and hold levels settle",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        ".option klu",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"ven en 0 dc {vdd}",
        "vfdcen fdc_en 0 dc 0",
        "xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc bias",
        "vibcp ib_cp vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* RING AND BUFFER",
        f"vlpf_bypass lpf_bypass 0 dc {vdd}",
        *[f"vband{i} band{i} 0 dc {vdd * bit}" for i, bit in enumerate(bits(band, 3))],
        f"vtune vtune 0 dc {vtune:.5f}",
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        f".ic {ringsearch.start_state(vdd, 'xring')}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIME_STEP:.3g} {START_RUN:.4g} {START_RUN - START_WINDOW:.4g} {TIME_STEP:.3g}",
        f"wrdata {wavefile} all",
        ".endc",
        ".end",
        "",
    ])


def netlist_lines(path, seen=None):
    """Lines of a netlist and of the files it includes, continuations joined and comments dropped."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as failure:
        raise BenchError(f"cannot read netlist {path}: {failure}") from failure
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    joined = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            joined += netlist_lines(path.parent / words[1].strip("'\""), seen)
        else:
            joined.append(line)
    return joined


def subcircuit(netlist, cell):
    """Ports and element lines of a subcircuit, lower case."""
    ports, elements, inside = None, [], False
    for line in netlist_lines(netlist):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise BenchError(f"{netlist} defines subcircuit {cell} twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if ports is None:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    if inside:
        raise BenchError(f"{netlist}: subcircuit {cell} has no .ends")
    return ports, elements


def bypass_followers(netlist, cell="ring", control="lpf_bypass", supplies=("vdd", "vss")):
    """Inner nodes of the ring that follow lpf_bypass alone: each group of nodes joined by channels (not through
    a supply) whose every channel is gated by lpf_bypass or by a node already found, and which nothing else but
    capacitance ties to the rest."""
    ports, elements = subcircuit(netlist, cell)
    missing = [port for port in (control, *supplies) if port not in ports]
    if missing:
        raise BenchError(f"subcircuit {cell} in {netlist} has no port {', '.join(missing)}")

    # channels and other ties
    channels, tied = [], set(ports)
    for words in elements:
        nodes = [word for word in words if "=" not in word]
        kind, model = nodes[0][0], nodes[-1]
        if kind == "c" or (kind == "x" and "cap" in model) or kind == "d":
            continue
        if kind == "m" or (kind == "x" and "fet" in model):
            if len(nodes) < 6:
                raise BenchError(f"subcircuit {cell}: transistor line {' '.join(words)} has too few nodes")
            drain, gate, source = nodes[1:4]
            channels.append((gate, drain, source))
        else:
            tied.update(nodes[1:-1] if kind == "x" else nodes[1:3])

    # groups joined by channels
    group = {}

    def root(node):
        while group.setdefault(node, node) != node:
            node = group[node]
        return node

    for _, drain, source in channels:
        if drain not in supplies and source not in supplies:
            group[root(drain)] = root(source)
    members = {}
    for _, drain, source in channels:
        for node in (drain, source):
            if node not in supplies:
                members.setdefault(root(node), set()).add(node)
    gates = {key: {gate for gate, drain, source in channels if {drain, source} & nodes}
             for key, nodes in members.items()}

    # grow from the control
    followers, grown = set(), True
    while grown:
        grown = False
        for key, nodes in members.items():
            if nodes <= followers or nodes & tied:
                continue
            if gates[key] <= followers | {control}:
                followers |= nodes
                grown = True
    return followers


def start_state(header, netlist, vdd, band, vtune, workdir):
    """Ring's node voltages at the end of its own settled run (keyed as in the loop deck, xring.NODE) and its
    frequency over the run's last START_WINDOW, with the nodes that follow lpf_bypass left out."""
    followers = {f"xring.{node}" for node in bypass_followers(netlist)}
    wavefile = Path(workdir).resolve() / "start.txt"
    wavefile.unlink(missing_ok=True)
    ringsearch.run_ngspice(start_deck(header, netlist, vdd, band, vtune, wavefile), workdir, "start")
    data = read_wrdata(wavefile, ["osc"])
    rising = edges.crossings(data["time"], data["osc"], 0.5 * vdd)
    if rising.size < 3:
        raise BenchError(f"ring start run: {rising.size} oscillator edges over its last {START_WINDOW * 1e9:.0f} ns")
    state = {name: float(values[-1]) for name, values in data.items() if name.startswith("xring.") and "#" not in name}
    if not {"xring.n1", "xring.n2", "xring.n3"} <= set(state):
        raise BenchError(f"ring start run wrote no stage nodes; see {wavefile}")

    # The start run holds lpf_bypass high, the loop deck low. Preset from that run, the inverted bypass swung to
    # VDD in the loop deck's first 0.5 ns and kicked the fixed lines by about 7 mV, so its nodes are left to the
    # operating point.
    absent = sorted(followers - set(state))
    if absent:
        raise BenchError(f"ring start run wrote no {', '.join(absent)}, which follow lpf_bypass; see {wavefile}")
    state = {name: volts for name, volts in state.items() if name not in followers}
    return state, edges.frequency(rising), sorted(followers)


# HELD RING

@dataclass
class Held:
    vtune: float
    frequency: float
    cycle_frequencies: list
    first_divider_edge: float
    lowest_plate: float
    divider: lockmeasure.DividerTiming
    solution: dict          # operating point, node to volts


def held_run(header, netlist, vdd, setting, code, state, workdir, name, guesses=None):
    """Ring frequency over whole divider cycles in the loop's own deck, loop open, reference held low, and the
    divider's delay and edge there."""
    stop = RELEASE + (HELD_CYCLES + 0.3) * N / setting.f_at_vtune
    wavefile = run_loop(header, netlist, vdd, setting, code, state, 1.0, stop, workdir, name, False, guesses)
    data = read_wrdata(wavefile, ["v(clk_out)", "v(div_out)", "v(xpll.osc)"])
    divided = edges.crossings(data["time"], data["v(div_out)"], 0.5 * vdd)
    divided = divided[divided > RELEASE]
    if divided.size < HELD_CYCLES + 1:
        raise BenchError(f"held run {name}: {divided.size} divider edges after release, {HELD_CYCLES + 1} needed")
    cycles = [N / period for period in np.diff(divided)]
    plates = [key for key in data if key.startswith("v(xpll.xring.bank")]
    settled = data["time"] >= divided[0]
    lowest = min((float(np.min(data[plate][settled])) for plate in plates), default=0.0)
    divider = lockmeasure.divider_timing(data["time"], data["v(xpll.osc)"], data["v(div_out)"], vdd, RELEASE)
    return Held(setting.vtune, lockmeasure.held_frequency(divided, N), cycles, float(divided[0]), lowest, divider,
                initial_solution(wavefile.with_suffix(".log")))


def find_preset(header, netlist, vdd, setting, code, state, workdir):
    """Steps on the held ring until it runs at N f_ref: the search's gain first, then the secant."""
    target = N * F_REF
    trial = setting
    history = []
    gain = setting.kvco_hz_per_v
    for attempt in range(HELD_RUNS):
        held = held_run(header, netlist, vdd, trial, code, state, workdir, f"held{attempt}",
                        history[-1].solution if history else None)
        history.append(held)
        say(f"held ring at {held.vtune:.5f} V: {held.frequency / 1e6:.3f} MHz (divider cycles "
            f"{', '.join(f'{f / 1e6:.3f}' for f in held.cycle_frequencies)}), lowest band plate {1e3 * held.lowest_plate:.0f} mV")
        if abs(held.frequency - target) <= HELD_TOLERANCE:
            return trial, history
        if len(history) >= 2 and abs(history[-1].vtune - history[-2].vtune) > 1e-3:
            gain = (history[-1].frequency - history[-2].frequency) / (history[-1].vtune - history[-2].vtune)
            if gain <= 0:
                raise BenchError(f"held ring gain {gain:.3g} Hz/V between the last two runs is not positive")
        trial = ringsearch.Setting(trial.band, trial.vtune + (target - held.frequency) / gain,
                                   trial.tap, trial.kvco_hz_per_v, held.frequency)
    raise BenchError(f"held ring at {history[-1].frequency / 1e6:.3f} MHz after {HELD_RUNS} runs, target {target / 1e6:.3f} MHz")


# PUMP AND FILTER

def pump_filter_deck(header, netlist, vdd, vtune, code):
    pulse = lambda start: f"pwl(0 0 {start:.4g} 0 {start + EDGE:.4g} {vdd} {start + 6e-9:.4g} {vdd} {start + 6e-9 + EDGE:.4g} 0)"
    return "\n".join([
        "* pump current and filter values at the preset",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"ven en 0 dc {vdd}",
        "xbias vdd 0 en 0 ib_ring ib_cp ib_fdc bias",
        "vibring ib_ring vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* PUMP, UP ALONE THEN DOWN ALONE",
        *[f"vicp{i} icp{i} 0 dc {vdd * bit}" for i, bit in enumerate(bits(code, 7))],
        f"vupsource up_source 0 {pulse(2e-9)}",
        f"vdnsource dn_source 0 {pulse(12e-9)}",
        "rup up_source up_in 50",
        "rdn dn_source dn_in 50",
        "xupb vdd 0 up_in upb pfd_inv wn=1.5 wp=3",
        "xup vdd 0 upb up pfd_inv wn=1.5 wp=3",
        "xdnb vdd 0 dn_in dnb pfd_inv wn=1.5 wp=3",
        "xdn vdd 0 dnb dn pfd_inv wn=1.5 wp=3",
        "xcp vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump",
        f"vctrl vctrl 0 dc {vtune:.5f}",
        "",
        "* FILTER",
        # equal AC on both ends leaves no AC current in R, so each source sees its own capacitor
        "xlf filter_top filter_c1 0 loopfilter",
        f"vfiltertop filter_top 0 dc {vtune + 0.1:.5f} ac 1",
        f"vfilterc1 filter_c1 0 dc {vtune:.5f} ac 1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let r_ohm = 0.1 / abs(i(vfiltertop))",
        'echo "r_ohm = $&r_ohm"',
        "ac lin 1 1meg 1meg",
        "let c1_f = abs(imag(i(vfilterc1))) / (2 * pi * 1e6)",
        "let c2_f = abs(imag(i(vfiltertop))) / (2 * pi * 1e6)",
        'echo "c1_f = $&c1_f"',
        'echo "c2_f = $&c2_f"',
        "tran 10p 18.5n",
        "linearize i(vctrl)",
        "let out = i(vctrl)",
        # last 2 ns of each 6 ns pulse, after the switching kick
        "let up_a = abs(mean(out[600,800]))",
        "let down_a = abs(mean(out[1600,1800]))",
        'echo "up_a = $&up_a"',
        'echo "down_a = $&down_a"',
        ".endc",
        ".end",
        "",
    ])


def printed_values(log):
    """Every `name = number` line that a run printed, by name; a value that is no number is left out."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def pump_and_filter(header, netlist, vdd, vtune, code, workdir):
    log = ringsearch.run_ngspice(pump_filter_deck(header, netlist, vdd, vtune, code), workdir, "pumpfilter")
    values = printed_values(log)
    missing = [name for name in ("r_ohm", "c1_f", "c2_f", "up_a", "down_a") if name not in values]
    if missing:
        raise BenchError(f"pump and filter run printed no {', '.join(missing)}; see {log}")
    return values


# RING INPUT

def ring_input_deck(header, netlist, vdd, band, vtune):
    return "\n".join([
        "* tuning input of the ring at the preset",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"ven en 0 dc {vdd}",
        "vfdcen fdc_en 0 dc 0",
        "xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc bias",
        "vibcp ib_cp vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* RING",
        "vlpf_bypass lpf_bypass 0 dc 0",
        *[f"vband{i} band{i} 0 dc {vdd * bit}" for i, bit in enumerate(bits(band, 3))],
        f"vtune vtune 0 dc {vtune:.5f} ac 1",
        "xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "ac lin 1 1meg 1meg",
        "let input_f = abs(imag(i(vtune))) / (2 * pi * 1e6)",
        'echo "input_f = $&input_f"',
        ".endc",
        ".end",
        "",
    ])


def ring_input(header, netlist, vdd, band, vtune, workdir):
    """Capacitance of the ring's vtune input at the preset (F)."""
    log = ringsearch.run_ngspice(ring_input_deck(header, netlist, vdd, band, vtune), workdir, "ringinput")
    value = printed_values(log).get("input_f", math.nan)
    if not (math.isfinite(value) and 0 < value < 1e-9):
        raise BenchError(f"ring input run printed no usable input_f; see {log}")
    return value


# BEHAVIOURAL OSCILLATOR AND DIVIDER

@dataclass
class Behaviour:
    volts: np.ndarray       # tuning curve points
    hertz: np.ndarray
    input_f: float          # ring's vtune input
    delay: float            # divider, oscillator edge to div_out edge
    edge: float             # divider, 20 to 80% rise


def tuning_curve(volts, curve, vtune, frequency, gain, step=CURVE_STEP):
    """Tuning curve of the behavioural oscillator on a grid about vtune: the band's table curve, scaled about
    vtune to the given local gain and moved to run the given frequency there."""
    volts, curve = np.asarray(volts, dtype=float), np.asarray(curve, dtype=float)
    if volts.size < 2 or volts.shape != curve.shape or not np.all(np.diff(volts) > 0):
        raise BenchError("the tuning curve needs two or more points at rising voltages")
    if not volts[0] <= vtune <= volts[-1]:
        raise BenchError(f"{vtune:.4f} V is outside the table's {volts[0]:.4f} to {volts[-1]:.4f} V")
    shape = PchipInterpolator(volts, curve)
    slope = float(shape.derivative()(vtune))
    if not (slope > 0 and gain > 0 and frequency > 0):
        raise BenchError(f"table slope {slope:.4g} Hz/V, gain {gain:.4g} Hz/V and {frequency:.4g} Hz must be positive")
    below = np.arange(vtune, volts[0], -step)[::-1]
    above = np.arange(vtune + step, volts[-1], step)
    points = np.concatenate([[volts[0]], below, above, [volts[-1]]])
    points = points[np.concatenate([[True], np.diff(points) > 1e-6])]
    return points, frequency + gain / slope * (shape(points) - shape(vtune))


def settling_deck(header, netlist, vdd, setting, code, behaviour, first_ref, stop, wavefile):
    target = N * F_REF
    period = 1 / F_REF
    sources = []
    for prefix, value, width in [("icp", code, 7), ("tap", setting.tap, 5), ("pre_tap", setting.tap, 5)]:
        sources += [f"v{prefix}{i} {prefix}{i} 0 dc {vdd * bit}" for i, bit in enumerate(bits(value, width))]
    curve = ", ".join(f"{volts:.5f}, {hertz - target:.6g}" for volts, hertz in zip(behaviour.volts, behaviour.hertz))
    sharpness = 2 * math.atanh(0.6) * N / (2 * math.pi * target * behaviour.edge)
    return "\n".join([
        "* loop with a behavioural oscillator and divider from a preset filter with a phase step",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        ".option klu",
        # A step across the behavioural divider's edge left the PFD's down flop unset at ff_cold, and the loop
        # slipped cycles. The tighter truncation error resolves every edge at the same largest step.
        ".option trtol=1",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 dc {vdd}",
        "",
        "* REFERENCE",
        f"vrefsource ref_source 0 pulse(0 {vdd} {first_ref - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
        "rref ref_source ref 50",
        "",
        "* CODES AND CONTROLS",
        f"ven en 0 dc {vdd}",
        *[f"v{name} {name} 0 dc 0" for name in ("fdc_en", "hold", "pre")],
        *sources,
        f"vpfd_en pfd_en 0 pwl(0 0 {PFD_CLOSE - 50e-12:.6g} 0 {PFD_CLOSE + 50e-12:.6g} {vdd})",
        "",
        "* BIAS, PHASE DETECTOR, PUMP, FILTER AND HOLD",
        "xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc bias",
        "vibring ib_ring vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "xpfd vdd 0 ref div_out pfd_en up upb dn dnb phase_big pfd",
        "cphase_big phase_big 0 5f ; logic input",
        "xcp vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump",
        "xlf vctrl c1 0 loopfilter",
        "xhold vdd 0 hold pre fdc_en tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 vctrl c1 vtune calhold",
        "",
        "* BEHAVIOURAL OSCILLATOR",
        # excess phase over N f_ref in output cycles, one volt a cycle on 1 pF, so that the node stays near a
        # volt where the whole phase would reach a thousand
        f"cring vtune 0 {behaviour.input_f:.4g} ; ring's tuning input",
        f"bexcess 0 excess i = 1e-12 * pwl(v(vtune), {curve})",
        "cexcess excess 0 1p",
        "",
        "* BEHAVIOURAL DIVIDER",
        # high for the first half of every N cycles; the source-terminated line delays the edge without echoes
        f"bdivider divider_source 0 v = {vdd / 2} * (1 + tanh({sharpness:.5g} * sin({2 * math.pi / N:.8g} * "
        f"({target:.8g} * (time - {FIRST_EDGE - behaviour.delay:.6g}) + v(excess)))))",
        f"rdivider divider_source divider_line {LINE_OHMS}",
        f"tdivider divider_line 0 div_out 0 z0={LINE_OHMS} td={behaviour.delay:.4g}",
        f".ic v(vctrl)={setting.vtune:.5f} v(c1)={setting.vtune:.5f} v(excess)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(div_out) v(vctrl) v(c1) v(vtune) v(excess)",
        f"tran {TIME_STEP:.3g} {stop:.6g} 0 {SETTLING_STEP:.3g}",
        "rusage traniter tranpoints trantime",
        f"wrdata {wavefile} v(ref) v(div_out) v(vctrl) v(c1) v(vtune) v(excess)",
        ".endc",
        ".end",
        "",
    ])


def run_settling(header, netlist, vdd, setting, code, behaviour, first_ref, stop, workdir):
    wavefile = Path(workdir).resolve() / "settling.txt"
    wavefile.unlink(missing_ok=True)
    deck = settling_deck(header, netlist, vdd, setting, code, behaviour, first_ref, stop, wavefile)
    ringsearch.run_ngspice(deck, workdir, "settling")
    return wavefile


# RUN

@dataclass
class LoopRun:
    """One corner's two runs.

    figures holds step_ps and lock_point_ps from the settling run and lock_error_ps, count_error, spur_dbc and
    power_mw from the transistor run. response_time and response_error are the settling run's phase error after
    the step (s against s, None when the waveform gives none). parameters holds what a model needs to repeat the
    settling run: icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, n and step_s.
    """
    figures: dict
    failures: dict
    wavefile: Path
    settling_wavefile: Path
    response_time: np.ndarray
    response_error: np.ndarray
    parameters: dict = field(default_factory=dict)


def table_start(header, netlist, vdd, workdir):
    """Band, control voltage and gain for N f_ref from the block runs' ring table deck (every band at both window
    ends, then the chosen band's other taps), and that band's tuning curve (V, Hz)."""
    low, high = measure.RING_TAPS[0], measure.RING_TAPS[-1]
    ends = [(band, tap) for band in range(8) for tap in (low, high)]
    frequencies = measure.ring_frequencies(header, netlist, vdd, ends, workdir, "ends")
    band = ringsearch.choose_band({band: (frequencies[band, low], frequencies[band, high]) for band in range(8)},
                                  N * F_REF)
    inner = [(band, tap) for tap in measure.RING_TAPS[1:-1]]
    frequencies.update(measure.ring_frequencies(header, netlist, vdd, inner, workdir, "band"))
    volts = tap_volts(measure.RING_TAPS, vdd)
    curve = [frequencies[band, tap] for tap in measure.RING_TAPS]
    vtune, gain = ringsearch.curve_start(volts, curve, N * F_REF)
    return band, vtune, gain, list(volts), curve


def minutes(since):
    return (time.monotonic() - since) / 60


def run(header, netlist, vdd, workdir, corner="?"):
    workdir = Path(workdir).resolve()
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    failures = {}

    # band, tuning voltage and ring gain
    # The ring table's deck (ring and buffer alone) runs about five times faster than the search deck with its
    # divider, so it finds the band and a first control voltage, and the search deck only refines them.
    started = time.monotonic()
    band, vtune, gain, table_volts, table_curve = table_start(header, netlist, vdd, workdir / "ringtable")
    say(f"{corner}: ring table gives band {band}, {vtune:.4f} V, {gain / 1e6:.1f} MHz/V, {minutes(started):.1f} min")
    started = time.monotonic()
    setting = ringsearch.refine(header, netlist, vdd, N * F_REF, band, vtune, workdir / "ringsearch",
                                SEARCH_TOLERANCE, gain)
    code = pump_code(setting.kvco_hz_per_v, vdd)
    say(f"{corner}: search gives band {setting.band}, vtune {setting.vtune:.4f} V (tap {setting.tap}), "
        f"{setting.f_at_vtune / 1e6:.3f} MHz, Kvco {setting.kvco_hz_per_v / 1e6:.1f} MHz/V, pump code {code}, "
        f"{minutes(started):.1f} min")

    # settled ring state, then the preset in the loop's own deck
    started = time.monotonic()
    state, settled, followers = start_state(header, netlist, vdd, setting.band, setting.vtune, workdir / "start")
    say(f"{corner}: ring and buffer alone run {settled / 1e6:.3f} MHz at {setting.vtune:.5f} V after "
        f"{START_RUN * 1e9:.0f} ns, whose state starts the ring in the loop deck, {minutes(started):.1f} min; "
        f"{len(state)} nodes preset, left to the operating point as followers of lpf_bypass: "
        f"{', '.join(followers) or 'none'}")
    started = time.monotonic()
    preset, history = find_preset(header, netlist, vdd, setting, code, state, workdir)
    held = history[-1]
    say(f"{corner}: at the search's {setting.vtune:.5f} V the held ring runs {history[0].frequency / 1e6:.3f} MHz, "
        f"the search read {setting.f_at_vtune / 1e6:.3f} MHz; preset {preset.vtune:.5f} V "
        f"({1e3 * (preset.vtune - setting.vtune):+.1f} mV), {len(history)} held runs, {minutes(started):.1f} min")

    # expected unity-gain frequency
    started = time.monotonic()
    parts = pump_and_filter(header, netlist, vdd, preset.vtune, code, workdir / "pumpfilter")
    input_f = ring_input(header, netlist, vdd, preset.band, preset.vtune, workdir / "ringinput")
    icp = 0.5 * (parts["up_a"] + parts["down_a"])
    kvco = setting.kvco_hz_per_v
    loop = (icp, kvco, parts["r_ohm"], parts["c1_f"], parts["c2_f"], N)
    expected = loopgain.unity_gain_hz(*loop)
    margin = loopgain.phase_margin_deg(*loop)
    say(f"{corner}: Icp {1e6 * icp:.2f} uA (up {1e6 * parts['up_a']:.2f}, down {1e6 * parts['down_a']:.2f}), "
        f"R {parts['r_ohm'] / 1e3:.3f} kohm, C1 {1e12 * parts['c1_f']:.2f} pF, C2 {1e12 * parts['c2_f']:.3f} pF, "
        f"phase margin {margin:.1f} deg, ring tuning input {1e15 * input_f:.0f} fF, {minutes(started):.1f} min")
    parameters = {"band": preset.band, "vtune_v": preset.vtune, "code": code, "icp_a": icp, "kvco_hz_per_v": kvco,
                  "r_ohm": parts["r_ohm"], "c1_f": parts["c1_f"], "c2_f": parts["c2_f"], "n": N, "step_s": STEP}
    figures = {"expected_fc_mhz": expected / 1e6}

    # settling run, behavioural oscillator and divider, the reference leading their first edge by the step
    behaviour = Behaviour(*tuning_curve(table_volts, table_curve, preset.vtune, held.frequency, kvco),
                          input_f, held.divider.delay, held.divider.edge)
    say(f"{corner}: settling run's behavioural oscillator runs {held.frequency / 1e6:.3f} MHz at {preset.vtune:.5f} V "
        f"(held run) with the search's {kvco / 1e6:.1f} MHz/V, shaped by the band {band} table curve; its divider "
        f"has the held run's median delay {1e12 * held.divider.delay:.0f} ps from the oscillator edge and 20 to 80% "
        f"edge {1e12 * held.divider.edge:.0f} ps over {held.divider.edges} div_out edges")
    cycles = loopgain.settling_cycles(STEP, *loop, F_REF, SETTLED)
    first_ref = FIRST_EDGE - STEP
    stop = first_ref + (cycles - 0.5) / F_REF
    started = time.monotonic()
    settling_wavefile = run_settling(header, netlist, vdd, preset, code, behaviour, first_ref, stop, workdir)
    say(f"{corner}: settling run (behavioural oscillator and divider) of {cycles} reference cycles "
        f"({stop * 1e6:.2f} us) took {minutes(started):.1f} min")

    response_time = response_error = lock_point = None
    try:
        data = read_wrdata(settling_wavefile, ["v(ref)", "v(div_out)"])
        reference = lockmeasure.rising_edges(data["time"], data["v(ref)"], vdd)
        divided = lockmeasure.rising_edges(data["time"], data["v(div_out)"], vdd)
        figures["step_ps"] = 1e12 * lockmeasure.step_error(reference, divided)
        settled = lockmeasure.lock_error(reference, divided)
        response_time, response_error = lockmeasure.step_response(settling_wavefile, vdd)
        lock_point, last_error, tail = loopgain.lock_point(response_time, response_error, *loop, last=LOCK_EDGES)
    except (lockmeasure.LockError, edges.EdgeError, WaveformError, loopgain.LoopGainError) as failure:
        failures["step_response"] = f"settling run (behavioural oscillator and divider): {failure}"
    else:
        model = loopgain.step_error(response_time, response_error[0], *loop)
        window = response_time >= response_time[-1] - 9.5 / F_REF
        say(f"{corner}: settling run (behavioural oscillator and divider): step {figures['step_ps']:.1f} ps, "
            f"largest phase error over the last 10 cycles {1e12 * settled:.1f} ps (diagnostic), where a "
            f"continuous-time loop with these parameters gives {1e12 * np.max(np.abs(model[window])):.1f} ps; the "
            f"two differ by at most {100 * np.max(np.abs(model - response_error)) / abs(response_error[0]):.1f}% "
            f"of the step")
        figures["lock_point_ps"] = 1e12 * lock_point
        say(f"{corner}: settling run: lock point {1e12 * lock_point:+.1f} ps, the mean phase error "
            f"{1e12 * last_error:+.1f} ps over its last {LOCK_EDGES} reference edges less the continuous-time "
            f"loop's tail of {1e12 * tail:+.1f} ps there")

    # transistor run, started in lock with the divider's first edge 50 ps from the lock point toward zero phase
    # Without a lock point the run still gives its lock figures, and the correction fails unjudged.
    drift = COUNTED_CYCLES * (N / held.frequency - 1 / F_REF)
    centre = 0.0 if lock_point is None else lock_point
    offset, placed = start_error(centre)
    first_ref = held.first_divider_edge - placed
    stop = first_ref + COUNTED_CYCLES / F_REF + COUNT_TAIL
    started = time.monotonic()
    wavefile = run_loop(header, netlist, vdd, preset, code, state, first_ref, stop, workdir, "loop",
                        guesses=held.solution)
    say(f"{corner}: transistor run of {COUNTED_CYCLES} reference cycles ({stop * 1e6:.3f} us) from the held preset, "
        f"divider's first edge placed {1e12 * placed:+.1f} ps from the reference, {1e12 * offset:+.0f} ps from the "
        f"lock point, took {minutes(started):.1f} min")

    locked, lock_failures = lockmeasure.measure(wavefile, vdd, N, COUNTED_CYCLES)
    locked.pop("step_ps", None)
    lock_failures.pop("step_ps", None)
    figures.update(locked)
    failures.update({name: f"transistor run: {reason}" for name, reason in lock_failures.items()})
    try:
        check = lockmeasure.run_correction(wavefile, vdd, centre, offset, drift)
    except (lockmeasure.LockError, edges.EdgeError, WaveformError) as failure:
        failures["correction"] = f"transistor run: {failure}"
    else:
        model = loopgain.step_error(np.array([0.0, COUNTED_CYCLES / F_REF]), check.start, *loop)
        verdict = "of the right sign" if check.failure is None else f"FAILED: {check.failure}"
        if lock_point is None:
            verdict = "not judged, the settling run gave no lock point"
            failures["correction"] = "transistor run: no lock point from the settling run to judge the correction by"
        elif check.failure:
            failures["correction"] = f"transistor run: {check.failure}"
        say(f"{corner}: transistor run: phase error {1e12 * check.first:+.1f} ps at the first reference edge and "
            f"{1e12 * check.last:+.1f} ps at the last; from the lock point {1e12 * check.start:+.1f} to "
            f"{1e12 * (check.last - centre):+.1f} ps, {1e12 * check.end:+.1f} ps net of the held "
            f"ring's computed drift of {1e12 * drift:+.1f} ps (a continuous-time loop gives {1e12 * model[-1]:+.1f} "
            f"ps); correction {verdict}")
    for name in ("lock_error_ps", "count_error", "spur_dbc", "power_mw"):
        if name in figures:
            say(f"{corner}: transistor run: {name} = {figures[name]:.4g}")
    if "step_ps" in figures:
        say(f"{corner}: settling run (behavioural oscillator and divider): step_ps = {figures['step_ps']:.4g}")
    return LoopRun(figures, failures, wavefile, settling_wavefile, response_time, response_error, parameters)


# BENCH

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        say(f"{missing.args[0]} is not set")
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    started = time.monotonic()

    try:
        result = run(header, netlist, vdd, workdir, corner)
    except (ringsearch.RingSearchError, measure.MeasureError, lockmeasure.LockError, edges.EdgeError, WaveformError,
            BenchError, loopgain.LoopGainError) as failure:
        say(str(failure))
        return 1

    figures = result.figures
    for name in ("lock_error_ps", "count_error", "step_ps", "spur_dbc", "power_mw", "expected_fc_mhz",
                 "lock_point_ps"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    for name, reason in result.failures.items():
        say(f"{name}: {reason}")
    say(f"{corner}: bench took {(time.monotonic() - started) / 60:.1f} min")
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
