"""Loop model parameters"""

import dataclasses
import json
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Params:
    """Everything the loop model needs, in SI units.

    Frequencies of the ILFD are at its output (the VCO divided by 5). Lists indexed by a code hold
    16 entries, lists indexed by a band hold 8.
    """

    corner: str = "tt"  # corner the figures were measured at
    vdd: float = 1.8  # supply, V
    ilfd_ratio: int = 5  # ILFD division
    div4_ratio: int = 4  # TSPC division after the ILFD
    monitor_ratio: int = 32  # monitor division of the VCO
    tap_fractions: list = field(default_factory=lambda: [0.13, 0.25, 0.47, 0.69, 0.81])  # V_lo' to V_hi' over vdd

    # oscillator
    tuning_vctrl: list = field(default_factory=list)  # control voltages of the tuning points, V
    tuning_hz: list = field(default_factory=list)  # settled VCO frequency at each point, one list a band, Hz
    control_capacitance: list = field(default_factory=list)  # VCO control node, one a band, F
    start_time: float = 2e-6  # from en to bias, pump and VCO running, s

    # filter
    c1: float = 0.6e-12  # pump output to vss, F
    r2: float = 9.5e3  # zero resistor, ohm
    c2: float = 38e-12  # zero capacitor, F
    r3: float = 2e3  # pump output to the VCO control node, ohm

    # pump and PFD
    icp_dc: list = field(default_factory=list)  # pump DC current per code, A
    charge_levels: list = field(default_factory=list)  # vcp levels of the charge gain points, V
    charge_ratio: list = field(default_factory=list)  # charge gain near lock over DC current at each level
    pump_delay: float = 0.6e-9  # PFD input edge to pump current, s
    pfd_reset: float = 200e-12  # PFD reset pulse, s
    force_conductance: float = 0.1  # force buffer and clamp output conductance, S
    force_source: float = 1e-3  # largest current the force buffer sources into vcp, A
    force_sink: float = 150e-6  # largest current the force buffer sinks from vcp, A

    # feedback divider
    ilfd_free: list = field(default_factory=list)  # ILFD free-running frequency per code, Hz
    ilfd_lock_edges: list = field(default_factory=lambda: [-0.06, 0.06])  # lock edges at the output, fractions of f_free
    divider_delay: float = 150e-12  # ILFD output edge to the clk_fb rise, s
    state_delay: float = 100e-12  # ILFD output edge to a fb_state change, s
    monitor_delay: float = 100e-12  # VCO edge to the clk_mon rise, s

    # provenance
    source: dict = field(default_factory=dict)  # generator, run and notes

    def tap(self, index):
        """Forcing tap voltage, index 0 (V_lo') to 4 (V_hi')."""
        return self.tap_fractions[index] * self.vdd

    def ilfd_centre(self, code):
        """Centre of the lock range at the output, Hz."""
        low, high = self.ilfd_lock_edges
        return self.ilfd_free[code] * (1 + (low + high) / 2)

    def ilfd_half_range(self, code):
        """Lock half-range at the output, Hz."""
        low, high = self.ilfd_lock_edges
        return self.ilfd_free[code] * (high - low) / 2

    def check(self):
        """Raise ValueError on a missing or inconsistent field."""
        bands = len(self.tuning_hz)
        if bands != 8 or len(self.control_capacitance) != 8:
            raise ValueError("tuning_hz and control_capacitance need one entry a band (8)")
        for band, hz in enumerate(self.tuning_hz):
            if len(hz) != len(self.tuning_vctrl) or len(hz) < 2:
                raise ValueError(f"band {band}: {len(hz)} frequencies for {len(self.tuning_vctrl)} points")
            if any(b <= a for a, b in zip(hz, hz[1:])):
                raise ValueError(f"band {band}: the tuning law does not rise with vctrl")
        if any(b <= a for a, b in zip(self.tuning_vctrl, self.tuning_vctrl[1:])):
            raise ValueError("tuning_vctrl must rise")
        for name in ("icp_dc", "ilfd_free"):
            if len(getattr(self, name)) != 16:
                raise ValueError(f"{name} needs 16 entries")
        if len(self.charge_levels) != len(self.charge_ratio) or not self.charge_levels:
            raise ValueError("charge_levels and charge_ratio must be of equal, nonzero length")
        low, high = self.ilfd_lock_edges
        if not low < high:
            raise ValueError("the ILFD's low lock edge must sit below its high one")
        positive = ("vdd", "c1", "r2", "c2", "r3", "pump_delay", "pfd_reset", "force_conductance",
                    "force_source", "force_sink", "divider_delay", "start_time")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if not all(c > 0 for c in self.control_capacitance + self.icp_dc + self.ilfd_free):
            raise ValueError("capacitances, currents and frequencies must be positive")
        if len(self.tap_fractions) != 5:
            raise ValueError("tap_fractions needs the five taps")
        return self

    def to_dict(self):
        return dataclasses.asdict(self)

    def save(self, path):
        # one line a field, so that a change of one figure reads as one line
        lines = [f" {json.dumps(name)}: {json.dumps(value)}" for name, value in self.to_dict().items()]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    @classmethod
    def from_dict(cls, data):
        known = {item.name for item in dataclasses.fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ValueError(f"unknown parameters: {', '.join(sorted(unknown))}")
        return cls(**data).check()

    @classmethod
    def load(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))
