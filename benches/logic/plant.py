"""Loop around the logic"""

import heapq

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from model.loop import Loop

PICOSECOND = 1e-12

# Reference divider delay, a bench choice. In lock the feedback edges meet the reference edges, so
# clk_half edges fall 200 ps after them. fb_state changes state_delay - divider_delay after clk_fb
# rises, 213 ps with the tt parameters, so there the ILFD count that the logic reads in lock sits on
# the edge of a step and moves by one as the phase settles.
REFDIV_DELAY = 200e-12

# duty monitor: the ladder's 41 taps sit at 20 to 30 % of vdd in 0.25 % steps and face the
# clock's average halved
LADDER_BOTTOM = 0.20
LADDER_STEP = 0.0025
LADDER_TOP_CODE = 40
MONITOR_RATIO = 32

# comparator decision after the rising edge of dcm_clk
DECISION_DELAY = 2e-9

# outputs of the logic that the loop model takes
LOOP_INPUTS = ("en", "band", "ilfd_code", "icp_code", "vctrl_force", "vctrl_sel", "mon_en")


class Comparator:
    """Chopped comparator of the duty monitor, deciding on each rising edge of dcm_clk.

    With dcm_chop low it compares the average plus its offset with the tap; with dcm_chop high the
    inputs swap and the output is inverted, so the offset enters with the other sign. dcm_out is
    high when the average wins.
    """

    def __init__(self, duty, vdd, offset=0.0):
        self.duty = duty
        self.vdd = vdd
        self.offset = offset

    def decide(self, tap_code, chop):
        average = self.duty * self.vdd / 2
        tap = (LADDER_BOTTOM + LADDER_STEP * min(tap_code, LADDER_TOP_CODE)) * self.vdd
        return int(average - tap + (self.offset if not chop else -self.offset) > 0)


class Plant:
    """The reference, clk_half and the analog loop around the logic.

    Once a reference period, the plant hands the logic's outputs and the reference edge to the
    loop model, advances the model to the next reference edge, and plays the model's events on the
    logic's inputs at their times, rounded to 1 ps. clk_half toggles REFDIV_DELAY after every
    reference edge. The model gives rising edges of clk_fb and clk_mon only, so their falling
    edges are placed here: clk_fb falls when fb_state reaches 0, as the retimed divide-by-4 does,
    and clk_mon falls half a divide-by-32 period after it rises.
    """

    def __init__(self, dut, params, reference_hz, seed=0, phase=0.0):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, seed=seed)
        self.period = 1.0 / reference_hz
        self.phase = phase
        self.origin = 0
        self.now = 0
        self.outages = []
        self.retunes = []
        self.pending = []
        self.order = 0
        self.levels = {}
        self.task = None
        self.fall_delay = params.divider_delay - params.state_delay
        self.outputs = [(name, getattr(dut, name)) for name in LOOP_INPUTS]

    # control

    def start(self):
        """Start driving from the present simulation time."""
        self.origin = get_sim_time("ps")
        self.now = self.origin
        for name in ("clk_half", "clk_fb", "clk_mon", "cp_hold", "dcm_out"):
            getattr(self.dut, name).value = 0
        self.dut.fb_state.value = 0
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()

    def time(self):
        """Model time of the present simulation time, s."""
        return (get_sim_time("ps") - self.origin) * PICOSECOND

    def add_outage(self, start, length):
        """Drop every reference edge from start for length, in model seconds."""
        self.outages.append((start, start + length))

    def reference_present(self, t):
        return not any(start <= t < stop for start, stop in self.outages)

    def retune(self, start, reference_hz):
        """Change the reference frequency from the first edge at or after start, in model seconds."""
        self.retunes.append((start, 1.0 / reference_hz))
        self.retunes.sort()

    # driving

    def _push(self, t, name, value):
        self.order += 1
        heapq.heappush(self.pending, (self.origin + round(t / PICOSECOND), self.order, name, value))

    async def _play_until(self, stop_ps):
        while self.pending and self.pending[0][0] < stop_ps:
            at, _, name, value = heapq.heappop(self.pending)
            if at > self.now:
                await Timer(at - self.now, "ps")
                self.now = at
            getattr(self.dut, name).value = value
        if stop_ps > self.now:
            await Timer(stop_ps - self.now, "ps")
            self.now = stop_ps

    def _read_levels(self):
        changed = {}
        for name, handle in self.outputs:
            level = int(handle.value)
            if self.levels.get(name) != level:
                changed[name] = level
                self.levels[name] = level
        return changed

    def _schedule(self, events):
        monitor_half = self.params.monitor_ratio / 2
        for event in events:
            if event.signal == "clk_fb":
                self._push(event.time, "clk_fb", 1)
            elif event.signal == "fb_state":
                self._push(event.time, "fb_state", event.value)
                if event.value == 0:
                    self._push(event.time + self.fall_delay, "clk_fb", 0)
            elif event.signal == "clk_mon":
                self._push(event.time, "clk_mon", 1)
                frequency = max(self.loop.vco_frequency, 1e9)
                self._push(event.time + monitor_half / frequency, "clk_mon", 0)
            elif event.signal == "cp_hold":
                self._push(event.time, "cp_hold", event.value)

    async def _run(self):
        index = 0
        clock_half = 0
        base = self.phase
        edge = self.phase
        fresh = True
        while True:
            # Count edges from the last retune, so that a long run gathers no rounding
            if self.retunes and self.retunes[0][0] <= edge:
                _, self.period = self.retunes.pop(0)
                base = edge
                index = 0
            following = base + (index + 1) * self.period
            # The logic's outputs only move after a rising edge of clk_half
            if fresh:
                changed = self._read_levels()
                if changed:
                    self.loop.set_inputs(edge, **changed)
                fresh = False
            if self.reference_present(edge):
                self.loop.reference_edge(edge)
                clock_half ^= 1
                fresh = clock_half == 1
                self._push(edge + REFDIV_DELAY, "clk_half", clock_half)
            self._schedule(self.loop.advance(following))
            await self._play_until(self.origin + round(following / PICOSECOND))
            edge = following
            index += 1


async def compare(dut, comparator):
    """Decide on each rising edge of dcm_clk while the monitor is on."""
    while True:
        await RisingEdge(dut.dcm_clk)
        if not int(dut.dcm_en.value):
            continue
        decision = comparator.decide(int(dut.dcm_tap.value), int(dut.dcm_chop.value))
        await Timer(round(DECISION_DELAY / PICOSECOND), "ps")
        dut.dcm_out.value = decision


class Clocks:
    """Steady clk_half from a reference, and clk_mon at a set ratio, with no loop model.

    Both come from cocotb's clock driver, so a long self-test costs no Python per edge. clk_mon
    runs whether or not mon_en is high. Its period is whole picoseconds, so the ratio it makes is
    the stated one within 0.001 %, and monitor_ratio_exact holds the ratio actually driven.
    """

    def __init__(self, dut, reference_hz, monitor_ratio=None, comparator=None):
        self.dut = dut
        self.half_period = 2 * round(1 / reference_hz / PICOSECOND)
        self.monitor_period = None
        self.monitor_ratio_exact = None
        if monitor_ratio is not None:
            self.monitor_period = 2 * round(MONITOR_RATIO / (2 * monitor_ratio * reference_hz) / PICOSECOND)
            self.monitor_ratio_exact = MONITOR_RATIO * (self.half_period / 2) / self.monitor_period
        self.comparator = comparator
        self.clocks = []
        self.comparing = None

    def start(self):
        for name in ("clk_half", "clk_fb", "clk_mon", "cp_hold", "dcm_out"):
            getattr(self.dut, name).value = 0
        self.dut.fb_state.value = 0
        self.clocks.append(Clock(self.dut.clk_half, self.half_period, "ps"))
        if self.monitor_period is not None:
            self.clocks.append(Clock(self.dut.clk_mon, self.monitor_period, "ps"))
        for clock in self.clocks:
            clock.start(start_high=False)
        if self.comparator is not None:
            self.comparing = cocotb.start_soon(compare(self.dut, self.comparator))

    def stop(self):
        for clock in self.clocks:
            clock.stop()
        if self.comparing is not None:
            self.comparing.cancel()
