"""Time-domain model of the analog loop"""

import heapq
import math
from collections import namedtuple

import numpy as np

from model.tuning import TuningLaw

Event = namedtuple("Event", "time signal value")

# tap index of each vctrl_sel code: V_lo', V_lo, V_mid, V_hi, V_hi', then V_mid
SELECTED_TAP = (0, 1, 2, 3, 4, 2, 2, 2)
V_LO2, V_HI2 = 0, 4

# fb_state[1:0] after n ILFD edges, n modulo 4: the first stage (bit 0) toggles on every edge and
# the second (bit 1) on every rise of the first, so the pair counts down
DIV4_STATES = (0, 3, 2, 1)

# clk_fb is the second stage retimed by the ILFD edge after it rises
CLK_FB_COUNT = 2

INPUT_LIMITS = {"en": 1, "band": 7, "ilfd_code": 15, "icp_code": 15, "vctrl_force": 1, "vctrl_sel": 7,
                "mon_en": 1}

# a driver's current limit is found to this fraction of a step
BISECTIONS = 40


class Filter:
    """The three filter nodes (vcp, the plate of C2, vctrl) with a driver on vcp.

    The driver puts i = clip(g (target - vcp), i_min, i_max) into vcp. While it is limited it is a
    constant current into the open filter (conductance 0), otherwise a conductance to its target.
    Each case is linear, so the nodes advance exactly in modal coordinates.
    """

    def __init__(self, params, c3, conductance):
        c1, r2, c2, r3 = params.c1, params.r2, params.c2, params.r3
        matrix = np.array([[-(1 / r2 + 1 / r3 + conductance) / c1, 1 / (r2 * c1), 1 / (r3 * c1)],
                           [1 / (r2 * c2), -1 / (r2 * c2), 0.0],
                           [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates.real)):
            raise ValueError("an RC filter gave complex modes")
        inverse = np.linalg.inv(vectors.real)
        self.rates = [float(rate) for rate in rates.real]
        self.to_modes = inverse.tolist()
        self.from_modes = vectors.real.tolist()
        self.gains = [row[0] / c1 for row in self.to_modes]

    def advance(self, nodes, dt, current):
        """Node voltages after dt with a constant current into vcp."""
        modes = []
        for rate, row, gain in zip(self.rates, self.to_modes, self.gains):
            mode = row[0] * nodes[0] + row[1] * nodes[1] + row[2] * nodes[2]
            product = rate * dt
            weight = math.expm1(product) / rate if product != 0.0 else dt
            modes.append(math.exp(product) * mode + weight * gain * current)
        return [row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2] for row in self.from_modes]


def hermite(s, a0, a1, d0, d1):
    """Cubic through two ends with their slopes (slopes per unit of s), and its slope."""
    s2, s3 = s * s, s * s * s
    value = (2 * s3 - 3 * s2 + 1) * a0 + (s3 - 2 * s2 + s) * d0 + (3 * s2 - 2 * s3) * a1 + (s3 - s2) * d1
    slope = (6 * s2 - 6 * s) * a0 + (3 * s2 - 4 * s + 1) * d0 + (6 * s - 6 * s2) * a1 + (3 * s2 - 2 * s) * d1
    return value, slope


def crossing(level, a0, a1, d0, d1, dt):
    """Time into a step at which a rising phase reaches level, from its ends and slopes."""
    s = (level - a0) / (a1 - a0)
    for _ in range(3):
        value, slope = hermite(s, a0, a1, d0 * dt, d1 * dt)
        if slope <= 0:
            break
        s = min(1.0, max(0.0, s - (value - level) / slope))
    return s * dt


class Loop:
    """The analog loop as the logic sees it: VCO, ILFD, dividers, PFD, pump and filter.

    Loop(params, seed=0) starts cold, with en low, every filter node at 0 V and nothing running.
    The seed draws the phases of the VCO, the ILFD ring, the divide-by-4 and the divide-by-32
    each time the loop starts, so cold starts over many seeds cover the phases it may wake in.

    set_inputs(t, **levels) takes the logic's outputs from time t on: en, band (0..7), ilfd_code
    (0..15), icp_code (0..15), vctrl_force (0/1), vctrl_sel (0..7: V_lo', V_lo, V_mid, V_hi,
    V_hi', then V_mid) and mon_en (0/1). A change dated before the model's present applies from
    the present, because a bench may run the model up to a reference period ahead of the logic.

    reference_edge(t) is a rising reference edge at the PFD at t (s). It must not lie in the
    model's past. Edges may stop and resume.

    advance(t) runs the loop up to t (s, never decreasing) and returns the Event(time, signal,
    value) tuples in the interval since the last call, sorted by time:

    - ("clk_fb", 1) at each rising edge of clk_fb,
    - ("fb_state", n) at each change of fb_state[1:0], n = 2 fb_state[1] + fb_state[0], and once
      when the dividers start,
    - ("clk_mon", 1) at each rising edge of clk_mon, only while mon_en is high,
    - ("cp_hold", 0 or 1) at each change of cp_hold.

    vctrl, vcp, vco_frequency and ilfd_locked read the present state.

    Start-up: start_time after en rises, the bias, pump, force buffer, VCO and dividers run.
    Forcing: vctrl_force holds the pump off and the force buffer drives vcp to the selected tap,
    with its current limited, so C2 settles behind R2. Pump: the PFD's up and dn reach the pump
    pump_delay later, and the clamps stop up above V_hi' and dn below V_lo'. Hold: the PFD holds
    the pump on the third fb edge without a reference edge, counting the one that met the last
    reference edge, and releases it on the next reference edge. ILFD: Adler's equation, whose
    phase follows the VCO's fifth through the pole sqrt(fL^2 - df^2) inside the lock range and
    slips outside it.
    """

    def __init__(self, params, seed=0):
        params.check()
        self.params = params
        self.random = np.random.default_rng(seed)
        self.laws = [TuningLaw(params.tuning_vctrl, hertz) for hertz in params.tuning_hz]
        self.ilfd = [(params.ilfd_centre(code), params.ilfd_half_range(code)) for code in range(16)]
        self.taps = [params.tap(index) for index in range(5)]
        self.step_limit = min(0.5e-9, 0.9 * (params.divider_delay + params.pump_delay))
        self.filters = {}

        self.now = 0.0
        self.nodes = [0.0, 0.0, 0.0]
        self.inputs = {"en": 0, "band": 0, "ilfd_code": 8, "icp_code": 0, "vctrl_force": 0, "vctrl_sel": 2,
                       "mon_en": 0}
        self.running = False
        self.start_count = 0

        # phases in cycles, and the divider states
        self.vco_phase = 0.0
        self.ilfd_phase = 0.0
        self.div4_count = 0
        self.monitor_next = None

        # PFD, and the pump as it acts on vcp pump_delay later
        self.up = self.dn = self.hold = False
        self.fb_count = 0
        self.reset_pending = False
        self.pump = (False, False, False)

        self.queue = []
        self.order = 0
        self.output = []

    # interface

    def set_inputs(self, t, **levels):
        for name, level in levels.items():
            if name not in INPUT_LIMITS:
                raise ValueError(f"unknown input {name}")
            if int(level) != level or not 0 <= level <= INPUT_LIMITS[name]:
                raise ValueError(f"{name} = {level} is out of range")
        self._schedule(max(t, self.now), "inputs", {name: int(level) for name, level in levels.items()})

    def reference_edge(self, t):
        if t < self.now:
            raise ValueError(f"reference edge at {t:.6e} s lies before the model's present {self.now:.6e} s")
        self._schedule(t, "ref", None)

    def advance(self, t):
        if t < self.now:
            raise ValueError(f"advance to {t:.6e} s lies before the model's present {self.now:.6e} s")
        self.output = []
        while True:
            while self.queue and self.queue[0][0] <= self.now:
                time, _, kind, data = heapq.heappop(self.queue)
                self._handle(time, kind, data)
            if self.now >= t:
                return self.output
            limit = min(t, self.queue[0][0]) if self.queue else t
            self._step(limit)

    def start_locked(self, vctrl, first_feedback, **levels):
        """Run from the present in lock at vctrl, as a bench's preset does: en set, vctrl_force
        cleared, the other inputs as given, every filter node at vctrl, the ILFD locked to the
        VCO's fifth with Adler's steady lag, the PFD idle, and the next clk_fb rise at
        first_feedback, which must fall within one feedback period from the present."""
        self.set_inputs(self.now, en=1, vctrl_force=0, **levels)
        self.advance(self.now)
        params = self.params
        self.start_count += 1
        self.running = True
        self.nodes = [float(vctrl)] * 3
        self.up = self.dn = self.hold = self.reset_pending = False
        self.fb_count = 0
        self.pump = (False, False, False)

        # the ILFD runs at the VCO's fifth, lagging it by Adler's steady phase
        vco = self.vco_frequency
        centre, half = self.ilfd[self.inputs["ilfd_code"]]
        pull = (vco / params.ilfd_ratio - centre) / half
        if abs(pull) >= 1:
            raise ValueError(f"the ILFD does not lock at {vco / 1e6:.1f} MHz with code {self.inputs['ilfd_code']}")
        ilfd = vco / params.ilfd_ratio
        edge = first_feedback - params.divider_delay
        ahead = (edge - self.now) * ilfd
        if not 0 < ahead <= params.div4_ratio:
            raise ValueError("the first clk_fb rise must fall within one feedback period, after the divider delay")

        # the ILFD edge that makes clk_fb crosses phase 1, and the divide-by-4 counts to it
        self.ilfd_phase = 1 - ahead
        self.div4_count = (CLK_FB_COUNT - math.ceil(ahead)) % params.div4_ratio
        self.vco_phase = params.ilfd_ratio * (self.ilfd_phase + math.asin(pull) / (2 * math.pi))
        self._emit(self.now, "fb_state", DIV4_STATES[self.div4_count])
        self.monitor_next = None
        if self.inputs["mon_en"]:
            self._monitor_start()

    def shift_feedback(self, cycles):
        """Move the feedback phase ahead by cycles of clk_fb, the ILFD staying locked: whole ILFD
        cycles move the divide-by-4's count, the rest moves the ILFD and the VCO together."""
        ilfd_cycles = self.params.div4_ratio * cycles
        whole = math.floor(ilfd_cycles)
        fraction = ilfd_cycles - whole
        passed = math.floor(self.ilfd_phase + fraction) - math.floor(self.ilfd_phase)
        self.div4_count = (self.div4_count + whole + passed) % self.params.div4_ratio
        self.ilfd_phase += fraction
        self.vco_phase += self.params.ilfd_ratio * fraction

    @property
    def vctrl(self):
        return self.nodes[2]

    @property
    def vcp(self):
        return self.nodes[0]

    @property
    def vco_frequency(self):
        return self.laws[self.inputs["band"]].frequency(self.nodes[2]) if self.running else 0.0

    @property
    def ilfd_locked(self):
        if not self.running:
            return False
        centre, half = self.ilfd[self.inputs["ilfd_code"]]
        return abs(self.vco_frequency / self.params.ilfd_ratio - centre) < half

    # events

    def _schedule(self, time, kind, data):
        self.order += 1
        heapq.heappush(self.queue, (time, self.order, kind, data))

    def _emit(self, time, signal, value):
        self.output.append(Event(time, signal, value))

    def _handle(self, time, kind, data):
        if kind == "ref":
            self._reference(time)
        elif kind == "fb":
            self._emit(time, "clk_fb", 1)
            self._feedback(time)
        elif kind == "state":
            self._emit(time, "fb_state", data)
        elif kind == "mon":
            if self.inputs["mon_en"]:
                self._emit(time, "clk_mon", 1)
        elif kind == "reset":
            self.up = self.dn = self.reset_pending = False
            self._pump_follows(time)
        elif kind == "pump":
            self.pump = data
        elif kind == "inputs":
            self._inputs(time, data)
        elif kind == "start":
            if data == self.start_count and self.inputs["en"]:
                self._start(time)

    def _inputs(self, time, levels):
        before = dict(self.inputs)
        self.inputs.update(levels)
        if self.inputs["en"] and not before["en"]:
            self.start_count += 1
            self._schedule(time + self.params.start_time, "start", self.start_count)
        if before["en"] and not self.inputs["en"]:
            self.start_count += 1
            self.running = False
            self.monitor_next = None
        if self.inputs["mon_en"] and not before["mon_en"] and self.running:
            self._monitor_start()
        if not self.inputs["mon_en"]:
            self.monitor_next = None

    def _start(self, time):
        # draw the phases the oscillators and dividers wake in
        self.running = True
        self.vco_phase = float(self.random.random())
        self.ilfd_phase = self.vco_phase / self.params.ilfd_ratio - float(self.random.random())
        self.div4_count = int(self.random.integers(4))
        self._emit(time, "fb_state", DIV4_STATES[self.div4_count])
        if self.inputs["mon_en"]:
            self._monitor_start()

    def _monitor_start(self):
        self.monitor_next = math.floor(self.vco_phase) + int(self.random.integers(1, self.params.monitor_ratio + 1))

    # PFD

    def _reference(self, time):
        if self.hold:
            self.hold = False
            self._emit(time, "cp_hold", 0)
        self.fb_count = 1 if self.dn else 0
        self.up = True
        self._pfd_changed(time)

    def _feedback(self, time):
        self.fb_count += 1
        if self.fb_count >= 3 and not self.hold:
            self.hold = True
            self._emit(time, "cp_hold", 1)
        self.dn = True
        self._pfd_changed(time)

    def _pfd_changed(self, time):
        if self.up and self.dn and not self.reset_pending:
            self.reset_pending = True
            self._schedule(time + self.params.pfd_reset, "reset", None)
        self._pump_follows(time)

    def _pump_follows(self, time):
        self._schedule(time + self.params.pump_delay, "pump", (self.up, self.dn, self.hold))

    # analog state

    def _filter(self, driven):
        key = (self.inputs["band"], driven)
        if key not in self.filters:
            conductance = self.params.force_conductance if driven else 0.0
            self.filters[key] = Filter(self.params, self.params.control_capacitance[key[0]], conductance)
        return self.filters[key]

    def _pump_current(self, vcp):
        params = self.params
        ratio = float(np.interp(vcp, params.charge_levels, params.charge_ratio))
        return params.icp_dc[self.inputs["icp_code"]] * ratio

    def _driver(self):
        """Target, conductance and current limits of what drives vcp now."""
        if not self.running:
            return 0.0, 0.0, 0.0, 0.0
        params = self.params
        if self.inputs["vctrl_force"]:
            target = self.taps[SELECTED_TAP[self.inputs["vctrl_sel"]]]
            return target, params.force_conductance, -params.force_sink, params.force_source
        up, dn, hold = self.pump
        if hold or up == dn:
            return 0.0, 0.0, 0.0, 0.0
        current = self._pump_current(self.nodes[0])
        if up:
            return self.taps[V_HI2], params.force_conductance, 0.0, current
        return self.taps[V_LO2], params.force_conductance, -current, 0.0

    def _step(self, limit):
        dt = min(self.step_limit, limit - self.now) if self.running else limit - self.now
        target, conductance, low, high = self._driver()

        # pick the linear case the driver is in, and shorten the step where it leaves it
        nodes = self.nodes
        if conductance == 0.0:
            system, current, leaves = self._filter(False), low, None
        else:
            wanted = conductance * (target - nodes[0])
            if wanted >= high:
                system, current = self._filter(False), high
                leaves = lambda state: conductance * (target - state[0]) < high  # noqa: E731
            elif wanted <= low:
                system, current = self._filter(False), low
                leaves = lambda state: conductance * (target - state[0]) > low  # noqa: E731
            else:
                system, current = self._filter(True), conductance * target
                leaves = lambda state: not low <= conductance * (target - state[0]) <= high  # noqa: E731
        end = system.advance(nodes, dt, current)
        if leaves is not None and leaves(end):
            inside, outside = 0.0, dt
            for _ in range(BISECTIONS):
                middle = 0.5 * (inside + outside)
                if leaves(system.advance(nodes, middle, current)):
                    outside = middle
                else:
                    inside = middle
            dt = outside
            end = system.advance(nodes, dt, current)

        if self.running:
            self._oscillate(nodes, system.advance(nodes, 0.5 * dt, current), end, dt)
        self.nodes = end
        self.now = limit if self.now + dt >= limit else self.now + dt

    def _oscillate(self, start, middle, end, dt):
        """VCO and ILFD phases over one step, and the divider edges inside it."""
        params = self.params
        law = self.laws[self.inputs["band"]]
        f0, fm, f1 = law.frequency(start[2]), law.frequency(middle[2]), law.frequency(end[2])

        # VCO phase by Simpson's rule on the quadratic through the three frequencies
        b0 = self.vco_phase
        bm = b0 + dt * (5 * f0 + 8 * fm - f1) / 24
        b1 = b0 + dt * (f0 + 4 * fm + f1) / 6

        # ILFD by Adler's equation, fourth-order Runge-Kutta
        ratio = params.ilfd_ratio
        centre, half = self.ilfd[self.inputs["ilfd_code"]]
        turn = 2 * math.pi
        a0 = self.ilfd_phase
        k1 = centre + half * math.sin(turn * (b0 / ratio - a0))
        k2 = centre + half * math.sin(turn * (bm / ratio - a0 - 0.5 * dt * k1))
        k3 = centre + half * math.sin(turn * (bm / ratio - a0 - 0.5 * dt * k2))
        k4 = centre + half * math.sin(turn * (b1 / ratio - a0 - dt * k3))
        a1 = a0 + dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        slope_end = centre + half * math.sin(turn * (b1 / ratio - a1))

        # ILFD edges drive the divide-by-4
        edge = math.floor(a0) + 1
        while edge <= a1:
            time = self.now + crossing(edge, a0, a1, k1, slope_end, dt)
            self.div4_count = (self.div4_count + 1) % params.div4_ratio
            self._schedule(time + params.state_delay, "state", DIV4_STATES[self.div4_count])
            if self.div4_count == CLK_FB_COUNT:
                self._schedule(time + params.divider_delay, "fb", None)
            edge += 1

        # VCO edges drive the divide-by-32
        while self.monitor_next is not None and self.monitor_next <= b1:
            time = self.now + crossing(self.monitor_next, b0, b1, f0, f1, dt)
            self._schedule(time + params.monitor_delay, "mon", None)
            self.monitor_next += params.monitor_ratio

        self.vco_phase, self.ilfd_phase = b1, a1
