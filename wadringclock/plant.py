"""Time-domain behavioural model of the analog side, for the logic's testbench."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from wadringclock.model.params import BANDS, F_REF, TAPS, tap_volts

PFD_RESET_DELAY = 150e-12     # middle of the PFD's 100 to 200 ps reset
PHASE_BIG_WIDTH = 1e-9        # pulse width that sets the held lock-window flag
LATCH_AFTER_FALL = 2          # ring periods from the carry's fall to the modulus latch
QUANTIZER_DELAY = 0.5         # ring periods from the carry's rise to the quantizer's decision
LOGIC_CLOCK_DELAY = 2         # ring periods from each carry edge to the same edge of the logic's clk_div
QUADRATURE = np.polynomial.legendre.leggauss(8)

CONTROLS = ("rst_n", "en", "band", "icp", "mod", "nhalf", "fdc_ih", "div_rst", "pfd_en", "hold", "pre", "tap",
            "pre_tap", "fdc_en", "fdc_rst")
Y_CODE = {1: 0b11, 0: 0b01, -1: 0b00}


class PlantError(ValueError):
    pass


@dataclass
class Edge:
    time: float
    kind: str
    pins: dict = field(default_factory=dict)


class Plant:
    """Ring, divider, FDC, PFD, pump and filter of one corner, advanced from event to event.

    The testbench reads the logic's outputs after every edge that it applies and hands them to set_controls,
    so each control takes effect at the edge that changed it.
    """

    def __init__(self, parameters, f_ref=F_REF, start=0.0):
        self.parameters = parameters
        self.vdd = parameters.vdd
        self.ring = parameters.ring
        self.pump = parameters.pump
        r, c1, c2 = parameters.filter.r_ohm, parameters.filter.c1_f, parameters.filter.c2_f
        self.r, self.c1, self.c2 = r, c1, c2
        self.tau = r * c1 * c2 / (c1 + c2)
        self.first_carry = parameters.first_carry_periods
        if self.first_carry is None or not self.first_carry > 0:
            raise PlantError(f"the divider's first carry after its release ({self.first_carry!r} ring periods) "
                             f"is not given")
        self.vtune_limits = (float(self.ring.vtune_v[0]), float(self.ring.vtune_v[-1]))

        self.time = start
        self.ref_period = 1.0 / f_ref
        self.next_ref_period = self.ref_period
        self.next_rise = start + 0.5 * self.ref_period
        self.next_fall = start + self.ref_period
        self.ref_level = 0
        self.last_ref_rise = start - 0.5 * self.ref_period

        self.controls = dict.fromkeys(CONTROLS, 0)
        self.controls.update(nhalf=6, mod=12)

        # filter: C1 node and vctrl
        self.v1 = self.v2 = 0.5 * self.vdd
        self.phase = 0.0                  # ring cycles since start

        # divider
        self.counting = False
        self.carry = 0
        self.logic_clock = 0              # the carry two ring periods late, the logic's clk_div
        self.rise_phase = None
        self.fall_phase = None
        self.latch_phase = None
        self.late_rise_phase = None
        self.late_fall_phase = None
        self.decide_phase = None
        self.count_start = None
        self.modulus = None

        # FDC
        self.q = 0
        self.integrator = 0.0             # inverting output, in steps of Delta_V
        self.integrator_reset = True
        self.y = 0
        self.decision = 0

        # PFD
        self.up_since = None
        self.down_since = None
        self.reset_at = None
        self.flag = False
        self.phase_big = 0
        self.flag_pattern = None          # levels forced on phase_big, one a reference cycle, repeated
        self.flag_cycle = 0
        self.flag_times = []              # reference falls at which each forced level was set

        self.carries = []                 # (time, ref phase error) of every carry while the loop is closed
        self.samples = []                 # (time, y) of every FDC sample

    # CONTROLS
    def set_controls(self, **values):
        unknown = set(values) - set(CONTROLS)
        if unknown:
            raise PlantError(f"unknown controls {sorted(unknown)}")
        for name, value in values.items():
            if value is None or int(value) != value or value < 0:
                raise PlantError(f"control {name} = {value!r} is not a known logic level")
        c = dict(self.controls, **{name: int(value) for name, value in values.items()})
        if not 0 <= c["band"] < BANDS or not 0 <= c["tap"] < TAPS or not 0 <= c["pre_tap"] < TAPS:
            raise PlantError(f"band {c['band']}, tap {c['tap']} or pre_tap {c['pre_tap']} out of range")
        old, self.controls = self.controls, c

        if c["pre"]:
            self.v1 = self.v2 = float(tap_volts(c["pre_tap"], self.vdd))

        pins = {}
        divider_off = not (c["en"] and c["rst_n"]) or c["div_rst"]
        if divider_off:
            # the divider's reset holds both flip-flops of the late clock low
            if self.logic_clock:
                pins["clk_div"] = 0
            self.logic_clock = 0
            self.late_rise_phase = self.late_fall_phase = None
            self.counting = False
            self.carry = 0
            self.rise_phase = self.fall_phase = self.latch_phase = None
        elif not self.counting:
            # The counter leaves reset at Q = 0 and loads nhalf + 3, so the first carry comes on the second ring
            # edge after the release, whatever the modulus.
            self.counting = True
            self.count_start = self.phase
            self.rise_phase = self.phase + self.first_carry

        if not (c["pfd_en"] and c["en"] and c["rst_n"]):
            self.up_since = self.down_since = self.reset_at = None
            self.flag = False
        if not (c["fdc_en"] and c["en"] and c["rst_n"]):
            self.q = 0
            self.decide_phase = None
            self.integrator_reset = True
            if self.y:
                pins["fdc_y"] = Y_CODE[0]
            self.y = 0
        if c["fdc_rst"]:
            self.integrator_reset = True
        if self.integrator_reset:
            self.integrator = 0.0
        if old != self.controls:
            self._check_carry_width()
        return pins

    def force_flags(self, pattern):
        """Set phase_big from pattern (0 and 1, repeated) at every reference fall from the next one on, in place
        of the PFD's pulse widths; None gives it back to the PFD."""
        if pattern is not None:
            pattern = list(pattern)
            if not pattern or any(level not in (0, 1) or isinstance(level, str) for level in pattern):
                raise PlantError(f"flag pattern {pattern!r} is not a list of 0 and 1")
        self.flag_pattern = pattern
        self.flag_cycle = 0
        self.flag_times = []

    def pins(self):
        """Levels of every pin that the plant drives."""
        return {"clk_ref": self.ref_level, "clk_div": self.logic_clock, "fdc_y": Y_CODE[self.y], "phase_big": self.phase_big}

    def set_reference(self, f_ref):
        """Reference period from the next rising edge on."""
        if not f_ref > 0:
            raise PlantError(f"reference frequency {f_ref!r} must be positive")
        self.next_ref_period = 1.0 / f_ref

    def _check_modulus(self, modulus):
        if modulus < self.controls["nhalf"] + LATCH_AFTER_FALL + 1:
            raise PlantError(f"modulus {modulus} leaves no room for a carry of {self.controls['nhalf']} periods")
        return modulus

    def _check_carry_width(self):
        if self.counting and self.controls["nhalf"] < 1:
            raise PlantError("nhalf = 0 gives no carry")

    # ANALOG STATE
    def _pump_current(self):
        c = self.controls
        if not (c["pfd_en"] and c["en"]) or c["pre"]:
            return 0.0
        up = self.up_since is not None
        down = self.down_since is not None
        return float(self.pump.current(c["icp"])) * (int(up) - int(down))

    def _filter_at(self, seconds, current):
        charge = self.c1 * self.v1 + self.c2 * self.v2 + current * seconds
        settled = current * self.r * self.c1 / (self.c1 + self.c2)
        difference = settled + (self.v2 - self.v1 - settled) * np.exp(-np.asarray(seconds) / self.tau)
        total = self.c1 + self.c2
        return (charge - self.c2 * difference) / total, (charge + self.c1 * difference) / total

    def _held(self):
        c = self.controls
        return bool(c["hold"]) or bool(c["pre"]) or (abs(self.v2 - self.v1) < 1e-12 and self._pump_current() == 0)

    def _frequency_of(self, vtune):
        vtune = np.clip(vtune, *self.vtune_limits)
        return np.maximum(self.ring.frequency(self.controls["band"], vtune), 1e3)

    def vtune(self):
        c = self.controls
        return float(tap_volts(c["tap"], self.vdd)) if c["hold"] else self.v2

    def frequency(self):
        if not (self.controls["en"] and self.controls["rst_n"]):
            return 0.0
        return float(self._frequency_of(self.vtune()))

    def _cycles(self, seconds, current):
        """Ring cycles over the next seconds with the pump current held."""
        if seconds <= 0 or not (self.controls["en"] and self.controls["rst_n"]):
            return 0.0
        if self._held():
            return self.frequency() * seconds
        nodes, weights = QUADRATURE
        points = 0.5 * seconds * (nodes + 1.0)
        _, vctrl = self._filter_at(points, current)
        return 0.5 * seconds * float(np.dot(weights, self._frequency_of(vctrl)))

    def advance(self, time):
        seconds = time - self.time
        if seconds < 0:
            raise PlantError(f"time runs back from {self.time} to {time}")
        current = self._pump_current()
        self.phase += self._cycles(seconds, current)
        # the pump runs out of headroom at the rails
        self.v1, self.v2 = (float(np.clip(v, 0.0, self.vdd)) for v in self._filter_at(seconds, current))
        if not self.integrator_reset:
            # inverting integrator, Delta_V = I_unit*T_ref/C_int, I_h = I_gamma = fdc_ih*I_unit
            self.integrator -= self.controls["fdc_ih"] * (self.q - self.carry) * seconds / self.ref_period
        self.time = time

    # EVENTS
    def _next_phase_event(self):
        pending = [(p, kind) for p, kind in ((self.rise_phase, "carry_rise"), (self.fall_phase, "carry_fall"),
                                               (self.latch_phase, "latch"), (self.decide_phase, "decide"),
                                               (self.late_rise_phase, "late_rise"),
                                               (self.late_fall_phase, "late_fall"))
                   if p is not None]
        return min(pending) if pending else (None, None)

    def next_event(self):
        fixed = [(self.next_rise, "ref_rise"), (self.next_fall, "ref_fall")]
        if self.reset_at is not None:
            fixed.append((self.reset_at, "pfd_reset"))
        time, kind = min(fixed)

        target, phase_kind = self._next_phase_event()
        if target is None or not (self.controls["en"] and self.controls["rst_n"]):
            return time, kind
        current = self._pump_current()
        needed = target - self.phase
        if needed <= 0:
            return self.time, phase_kind
        if self._cycles(time - self.time, current) < needed:
            return time, kind
        if self._held():
            return self.time + needed / self.frequency(), phase_kind
        seconds = brentq(lambda s: self._cycles(s, current) - needed, 0.0, time - self.time, xtol=1e-16,
                         rtol=1e-14)
        return self.time + seconds, phase_kind

    def step(self):
        """Advance to the next event and return the edge with the pins that it changes."""
        time, kind = self.next_event()
        self.advance(time)
        pins = getattr(self, "_" + kind)()
        return Edge(time, kind, pins)

    def _ref_rise(self):
        self.ref_period = self.next_ref_period
        self.last_ref_rise = self.time
        self.next_rise = self.time + self.ref_period
        self.next_fall = self.time + 0.5 * self.ref_period
        self.ref_level = 1
        c = self.controls
        if c["fdc_en"] and c["en"] and c["rst_n"]:
            self.q = 1
        if c["pfd_en"] and c["en"] and c["rst_n"] and self.up_since is None:
            self.up_since = self.time
            self._arm_reset()
        return {"clk_ref": 1}

    def _ref_fall(self):
        self.next_fall = self.next_rise + 0.5 * self.next_ref_period
        self.ref_level = 0
        for since in (self.up_since, self.down_since):
            if since is not None and self.time - since > PHASE_BIG_WIDTH:
                self.flag = True
        pins = {"clk_ref": 0}
        level = int(self.flag)
        self.flag = False
        if self.flag_pattern is not None:
            level = self.flag_pattern[self.flag_cycle % len(self.flag_pattern)]
            self.flag_cycle += 1
            self.flag_times.append(self.time)
        if level != self.phase_big:
            self.phase_big = level
            pins["phase_big"] = level
        return pins

    def _arm_reset(self):
        if self.up_since is not None and self.down_since is not None:
            self.reset_at = max(self.up_since, self.down_since) + PFD_RESET_DELAY

    def _pfd_reset(self):
        width = self.time - min(self.up_since, self.down_since)
        if width > PHASE_BIG_WIDTH:
            self.flag = True
        self.up_since = self.down_since = self.reset_at = None
        return {}

    def _carry_rise(self):
        c = self.controls
        pins = {}
        self.carry = 1
        self.count_start = self.rise_phase
        self.late_rise_phase = self.rise_phase + LOGIC_CLOCK_DELAY
        self.fall_phase = self.rise_phase + c["nhalf"]
        self.latch_phase = self.fall_phase + LATCH_AFTER_FALL
        self.rise_phase = None

        if c["fdc_en"]:
            self.q = 0
            level = self.integrator
            self.decision = 1 if level > 0.5 else (-1 if level < -0.5 else 0)
            self.decide_phase = self.count_start + QUANTIZER_DELAY

            # The integrator's reset latch is cleared by this carry, so the first sample after a start is 0
            # and the first ramps are the carry's gamma charge and the next Q pulse.
            self.integrator_reset = bool(c["fdc_rst"])

        if c["pfd_en"]:
            error = self.time - self.last_ref_rise
            if error > 0.5 * self.ref_period:
                error -= self.ref_period
            self.carries.append((self.time, error))
            if self.down_since is None:
                self.down_since = self.time
                self._arm_reset()
        return pins

    def _decide(self):
        self.decide_phase = None
        self.samples.append((self.time, self.decision))
        if self.decision == self.y:
            return {}
        self.y = self.decision
        return {"fdc_y": Y_CODE[self.y]}

    def _carry_fall(self):
        self.carry = 0
        self.late_fall_phase = self.fall_phase + LOGIC_CLOCK_DELAY
        self.fall_phase = None
        return {}

    def _late_rise(self):
        self.late_rise_phase = None
        self.logic_clock = 1
        return {"clk_div": 1}

    def _late_fall(self):
        self.late_fall_phase = None
        self.logic_clock = 0
        return {"clk_div": 0}

    def _latch(self):
        self.modulus = self._check_modulus(self.controls["mod"])
        self.rise_phase = self.count_start + self.modulus
        self.latch_phase = None
        return {}
