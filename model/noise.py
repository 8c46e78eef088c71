"""Phase noise by source and the integrated jitter estimate"""

import re
import subprocess
from pathlib import Path

import numpy as np

from hogard import measure
from hogard.ngspice import SimulationError, read_table

RATIO = 20
ILFD_RATIO = 5
BAND = (10e3, 80e6)
PS = 1e-12

# integration grid and the .noise sweep that covers it
GRID_POINTS = 400
SWEEP = (10e3, 100e6)
SWEEP_PER_DECADE = 5

# VCO kick run
KICKS = 20
KICK_CHARGE = 6e-15
KICK_SETTLE_CYCLES = 4
KICK_FIT_CYCLES = 3
KICK_SPACING_CYCLES = 7.618
VCO_SETTLE = 15e-9
VCO_WINDOW = 3e-9
VCO_AGREE = 1e6
VCO_STEPS_PER_CYCLE = 80
PHASES = 32
GRID_PER_CYCLE = 64
GRID_CYCLES = 2
HARMONICS = 4

# Phases that crowd together leave the fit ill-conditioned long before it loses rank.
FIT_CONDITION = 10

# output buffer paths to the rising clk_out edge, kept in the kick run
BUFFER_P = ("xbuffer.gate_p", "xbuffer.first_p", "xbuffer.second_p", "xbuffer.third_p", "clk_out")
BUFFER_N = ("xbuffer.gate_n", "xbuffer.first_n", "xbuffer.second_n", "xbuffer.third_n", "xbuffer.clk_twin")

# pin every other node through this inductor, a short for the operating point and open for .noise
PIN_HENRY = 1e6


class NoiseError(RuntimeError):
    pass


class SpreadError(NoiseError):
    pass


# ngspice runs

FAILURES = ("error:", "timestep too small", "could not find a valid modelname", "unknown subckt",
            "no such vector", "singular matrix", "iteration limit reached", "aborted")


def run_deck(text, folder, name, timeout=1800):
    """Run one deck in its own folder and return its log, failing on any error line.

    Unlike hogard.ngspice.run, a paused transient ('stop when') is not a failure here, since the
    kick run stops at each phase of its last cycle to write the node voltages.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        try:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired as expired:
            raise SimulationError(f"{deck}: no result within {timeout} s") from expired
    output = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}, see {log}")
    for line in output.lower().splitlines():
        if any(marker in line for marker in FAILURES) and "warning" not in line:
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    if "total analysis time" not in output.lower():
        raise SimulationError(f"{deck}: the run did not reach its end (see {log})")
    return output


def read_nodes(path):
    """Node voltages and their time from a wrnodev file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no node file was written")
    time = None
    nodes = {}
    for line in path.read_text().splitlines():
        found = re.match(r"\*\s*Recorded at simulation time:\s*(\S+)", line)
        if found:
            time = float(found.group(1))
            continue
        found = re.match(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if found:
            nodes[found.group(1)] = float(found.group(2))
    if time is None or not nodes:
        raise SimulationError(f"{path}: no time or no node voltages in the file")
    return time, nodes


def read_raw(path):
    """Plots of a binary raw file, each a dict of vector name to array (complex where stored so)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no raw file was written")
    content = path.read_bytes()
    plots = []
    position = 0
    while position < len(content):
        marker = content.find(b"Binary:\n", position)
        if marker < 0:
            break
        header = content[position:marker].decode(errors="replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if line.startswith("Variables:"):
                in_variables = True
            elif in_variables and line.strip():
                names.append(line.split()[1])
            else:
                key, _, value = line.partition(":")
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"{path}: unreadable raw header") from error
        if len(names) != count:
            raise SimulationError(f"{path}: {len(names)} names for {count} variables")
        width = 2 if "complex" in fields.get("Flags", "") else 1
        start = marker + len(b"Binary:\n")
        size = points * count * width * 8
        if start + size > len(content):
            raise SimulationError(f"{path}: the raw file ends inside its data")
        values = np.frombuffer(content[start:start + size], dtype="<f8").reshape(points, count, width)
        if width == 2:
            values = values[..., 0] + 1j * values[..., 1]
        else:
            values = values[..., 0]
        plots.append({"name": fields.get("Plotname", ""),
                      "data": {name: values[:, k] for k, name in enumerate(names)}})
        position = start + size
    if not plots:
        raise SimulationError(f"{path}: no plot in the raw file")
    return plots


# circuits

def code_sources(prefix, code, width, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1):.4f}"
                     for bit in range(width))


def coil_instance(includes, q, name="xcoil", ports="coil_p coil_n 0 0"):
    """The coil with its Q where the cell takes a q parameter, and a note where it does not."""
    for line in includes.splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line)
        if not found or not Path(found.group(1)).is_file():
            continue
        text = Path(found.group(1)).read_text(errors="replace")
        header = re.search(r"^\.subckt\s+hogard_coil\b([^\n]*(?:\n\+[^\n]*)*)", text, re.MULTILINE | re.IGNORECASE)
        if header:
            if re.search(r"\bq\s*=", header.group(1), re.IGNORECASE):
                return f"{name} {ports} hogard_coil q={q:g}", None
            return f"{name} {ports} hogard_coil", "the coil has no q parameter, so its own Q stands"
    raise NoiseError("no included netlist defines hogard_coil")


def vco_circuit(includes, vdd, operating):
    """The VCO with its coil and every neighbour on the tank, wired as in the synthesizer."""
    coil, note = coil_instance(includes, operating["q"])
    band = int(operating["band"])
    text = f"""\
vsupply vdd 0 {vdd:.4f}
vvco vdd_vco 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
{code_sources("band", band, 3, vdd)}
{code_sources("ilfd", int(operating["ilfd_code"]), 4, vdd)}
* the pump's forcing state holds vcp, and the filter feeds the control node as in the loop
vhold_vcp vcp 0 {operating["vctrl"]:.5f}
xfilter vcp vctrl 0 hogard_filter
cwire_vcp vcp 0 5f
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
* stands in for the pump's input diode on ib_cp
xpump_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22
xvco vdd_vco 0 vctrl band0 band1 band2 ib_vco coil_p coil_n 0 hogard_vco
{coil}
xbuffer vdd 0 coil_p coil_n clk_out hogard_buffer
cadc clk_out 0 30f
cmonitor clk_out 0 1f
xdiv32 vdd 0 0 coil_n clk_mon hogard_div32
clogic_mon clk_mon 0 10f
xilfd vdd 0 coil_p ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out hogard_ilfd
xdiv4 vdd 0 ilfd_out clk_fb fb_state0 fb_state1 hogard_div4
cpfd clk_fb 0 20f
cstate0 fb_state0 0 10f
cstate1 fb_state1 0 10f
cwire_coil_p coil_p 0 10f
cwire_coil_n coil_n 0 10f
cwire_vctrl vctrl 0 5f
cwire_clk_out clk_out 0 8f
cwire_ilfd_out ilfd_out 0 6f
cwire_clk_fb clk_fb 0 12f
cwire_vtap vtap 0 4f
cwire_ib_cp ib_cp 0 4f
cwire_ib_vco ib_vco 0 4f
cwire_ib_ilfd ib_ilfd 0 4f
"""
    return text, note


def kick_times(period, settle):
    """Start of each kick, one every KICK_SPACING_CYCLES periods after the settling time.

    The fractional part of the spacing is near the golden ratio, so the kicks spread over the
    cycle even where the VCO runs a little off the nominal period.
    """
    return settle + period * KICK_SPACING_CYCLES * np.arange(KICKS)


def kick_deck(includes, vdd, operating, period):
    circuit, _ = vco_circuit(includes, vdd, operating)
    step = period / VCO_STEPS_PER_CYCLE
    starts = kick_times(period, VCO_SETTLE)
    width = 2e-12
    current = KICK_CHARGE / (2 * width)

    # kick the nodes in turn, p then n, each sign in turn
    kicks = []
    for index, start in enumerate(starts):
        node = "coil_p" if index % 2 == 0 else "coil_n"
        sign = 1 if index % 4 < 2 else -1
        kicks.append(f"ikick{index} 0 {node} pulse(0 {sign * current:.6e} {start:.6e} {width:g} {width:g} {width:g} 1)")

    # stop at GRID_PER_CYCLE instants a cycle over late cycles to write every node voltage
    grid_start = starts[-1] + (KICK_SETTLE_CYCLES + KICK_FIT_CYCLES + 1.5) * period
    grid = grid_start + period * np.arange(GRID_PER_CYCLE * GRID_CYCLES) / GRID_PER_CYCLE
    stop = grid[-1] + 1.5 * period
    stops = []
    for index, instant in enumerate(grid):
        stops += [f"stop when time > {instant:.6e}", "resume" if index else "tran", f"wrnodev phase{index}.txt",
                  "delete all"]
    stops[1] = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"
    saved = "v(coil_p) v(coil_n) " + " ".join(f"v({node})" for node in BUFFER_P + BUFFER_N)
    return f"""\
* hogard_vco kick run for the impulse sensitivity function
{includes}
.options method=trap
{circuit}
* start-up kick, since a noiseless symmetric tank never starts
ikick 0 coil_p pulse(0 1m 50p 20p 20p 100p 1)
.ic v(xilfd.ring1)=0 v(xilfd.ring2)={vdd:.4f} v(xilfd.ring3)=0 v(xilfd.ring4)={vdd:.4f} v(xilfd.ring5)=0
{chr(10).join(kicks)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
{chr(10).join(stops)}
resume
wrdata wave.txt {saved}
rusage time
.endc
.end
""", starts + 1.5 * width, KICK_CHARGE


# impulse sensitivity function

def settled_period(t, v, end, window=VCO_WINDOW, agree=VCO_AGREE):
    """Period from two late windows that must agree within agree Hz."""
    late = measure.frequency(t, v, 0.0, end - window, end)
    early = measure.frequency(t, v, 0.0, end - 2 * window, end - window)
    if abs(late - early) > agree:
        raise NoiseError(f"the oscillator has not settled: {early / 1e6:.2f} then {late / 1e6:.2f} MHz "
                         f"in the two windows before {end * 1e9:.1f} ns")
    return 1 / late


def kick_phase_shifts(edges, centres, period, settle_cycles=KICK_SETTLE_CYCLES, fit_cycles=KICK_FIT_CYCLES,
                      degree=8):
    """Phase of each kick in the cycle and the steady phase shift that it left, both in rad.

    The rising crossings, less those inside each kick's settling time, are fitted with a smooth
    drift (a polynomial in the cycle count) plus one step a kick. A step of the crossing times by
    dt is a phase shift of -2 pi dt / period.
    """
    edges = np.asarray(edges, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if edges.size < 4 or centres.size < 1 or np.any(np.diff(edges) <= 0):
        raise NoiseError("too few or unordered crossings for the kick fit")
    if centres[0] <= edges[0] or centres[-1] >= edges[-1]:
        raise NoiseError("every kick must fall between crossings")
    count = np.arange(edges.size, dtype=float)
    keep = edges > centres[0] - 6 * period
    for centre in centres:
        keep &= ~((edges > centre) & (edges < centre + settle_cycles * period))
    keep &= edges < centres[-1] + (settle_cycles + fit_cycles + 0.5) * period
    used = count[keep]
    if used.size < degree + centres.size + 4:
        raise NoiseError("too few crossings outside the settling times for the kick fit")

    # drift as Chebyshev terms of the cycle count, one step column a kick
    scaled = 2 * (used - used[0]) / (used[-1] - used[0]) - 1
    drift = np.polynomial.chebyshev.chebvander(scaled, degree)
    steps = (edges[keep][:, None] > centres[None, :]).astype(float)
    design = np.hstack([drift, steps])
    solution, _, rank, _ = np.linalg.lstsq(design, edges[keep], rcond=None)
    if rank < design.shape[1]:
        raise NoiseError("the kick fit is singular: two kicks share their crossings")
    shifts = -2 * np.pi * solution[degree + 1:] / period

    # phase of each kick after the last rising crossing before it
    before = edges[np.searchsorted(edges, centres) - 1]
    theta = 2 * np.pi * ((centres - before) / period % 1)
    residual = edges[keep] - design @ solution
    return theta, shifts, float(np.std(residual))


def fourier_fit(theta, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...] of samples over a cycle."""
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.shape != values.shape or theta.size < 2 * harmonics + 1:
        raise NoiseError(f"{theta.size} samples are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))):
        raise NoiseError("the samples hold NaN or infinite values")
    design = fourier_basis(theta, harmonics)
    coefficients, _, rank, singular = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1] or singular[0] > FIT_CONDITION * singular[-1]:
        raise SpreadError("the samples do not spread over the cycle")
    return coefficients


def fourier_basis(theta, harmonics):
    columns = [np.ones_like(theta)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * theta), np.sin(k * theta)]
    return np.column_stack(columns)


def fourier_value(coefficients, theta, derivative=False):
    theta = np.asarray(theta, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    total = np.zeros_like(theta) if derivative else np.full_like(theta, coefficients[0])
    for k in range(1, harmonics + 1):
        a, b = coefficients[2 * k - 1], coefficients[2 * k]
        if derivative:
            total += k * (-a * np.sin(k * theta) + b * np.cos(k * theta))
        else:
            total += a * np.cos(k * theta) + b * np.sin(k * theta)
    return total


def gamma(shifts, charge, q_max):
    """Impulse sensitivity Gamma = dphi q_max / dq."""
    return np.asarray(shifts, dtype=float) * q_max / charge


def cycle_mean(theta, values):
    """Mean over one cycle of samples at the given phases, trapezoidal with wrap-around."""
    theta = np.asarray(theta, dtype=float) % (2 * np.pi)
    values = np.asarray(values, dtype=float)
    order = np.argsort(theta)
    theta, values = theta[order], values[order]
    if theta.size < 2:
        raise NoiseError("a cycle mean needs two samples or more")
    closed_theta = np.append(theta, theta[0] + 2 * np.pi)
    closed_values = np.append(values, values[0])
    return float(np.trapezoid(closed_values, closed_theta) / (2 * np.pi))


def vco_kicks(folder, includes, vdd, operating):
    """Kick run of the VCO: its ISF per unit charge, period, swing and the states of a late cycle.

    The kicks are timed on the nominal period. An oscillator 2.8 MHz above it crowded their phases
    into eight groups, so where the fit finds them crowded the run is repeated with the kicks timed
    on the period that the first run settled at.
    """
    nominal = 1 / (RATIO * operating["f_ref"])
    try:
        return kick_run(folder, includes, vdd, operating, nominal)
    except CrowdedKicks as crowded:
        return kick_run(Path(folder) / "retimed", includes, vdd, operating, crowded.period)


class CrowdedKicks(NoiseError):
    def __init__(self, period):
        super().__init__(f"the kick phases crowd together at {1e-6 / period:.2f} MHz")
        self.period = period


def kick_run(folder, includes, vdd, operating, timing):
    """One kick run with the kicks timed on the period timing (s)."""
    folder = Path(folder)
    deck, centres, charge = kick_deck(includes, vdd, operating, timing)
    run_deck(deck, folder, "vco_kicks")
    wave = read_table(folder / "wave.txt")
    t = wave["time"]
    v = wave["v(coil_p)"] - wave["v(coil_n)"]
    period = settled_period(t, v, VCO_SETTLE)
    edges = measure.crossings(t, v, 0.0, "rise")
    theta, shifts, residual = kick_phase_shifts(edges, centres, period)

    # kicks on coil_n stand at theta + pi on coil_p, by the symmetry of the tank
    signs = np.where(np.arange(centres.size) % 4 < 2, 1.0, -1.0)
    on_n = np.arange(centres.size) % 2 == 1
    theta_p = np.where(on_n, theta + np.pi, theta) % (2 * np.pi)
    per_charge = shifts / (signs * charge)
    try:
        coefficients = fourier_fit(theta_p, per_charge)
    except SpreadError as error:
        if timing == period:
            raise
        raise CrowdedKicks(period) from error
    scatter = float(np.std(per_charge - fourier_value(coefficients, theta_p)))

    late = t > t[-1] - 4 * period
    swing = 0.5 * (np.ptp(wave["v(coil_p)"][late]) + np.ptp(wave["v(coil_n)"][late])) / 2
    grid = []
    for index in range(GRID_PER_CYCLE * GRID_CYCLES):
        instant, nodes = read_nodes(folder / f"phase{index}.txt")
        last = edges[edges <= instant][-1]
        grid.append({"time": instant, "theta": 2 * np.pi * ((instant - last) / period % 1), "nodes": nodes})
    states = grid[:GRID_PER_CYCLE:GRID_PER_CYCLE // PHASES]
    return {"period": period, "theta": theta_p, "per_charge": per_charge, "isf": coefficients,
            "scatter": scatter, "residual": residual, "swing": swing, "charge": charge, "states": states,
            "grid": grid, "wave": wave, "edges": edges, "centres": centres, "signs": signs}


# pinned operating points through the cycle

def driven_nodes(circuit):
    """Nodes that a voltage source of the circuit text drives."""
    nodes = set()
    for line in circuit.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("v"):
            nodes.update(fields[1:3])
    nodes.discard("0")
    return nodes


def pinned_netlist(circuit, nodes, held, skip_prefixes=(), through=True):
    """Hold some nodes by sources and pin every other one at its state.

    held maps a node to the name of its holding source. A pin goes through an inductor, a short
    for the operating point and open for the small-signal analyses, or with through=False holds
    its node outright. The pins and holds start at 0 V and are set per state with 'alter'.
    Returns the added lines and the pin source of each pinned node.
    """
    driven = driven_nodes(circuit)
    lines = []
    pins = {}
    for node, source in held.items():
        lines.append(f"{source} {node} 0 dc 0 ac 0")
    for index, node in enumerate(sorted(nodes)):
        if node in driven or node in held or node.startswith(tuple(skip_prefixes)):
            continue
        if through:
            lines.append(f"lpin{index} {node} pin{index} {PIN_HENRY:g}")
            lines.append(f"vpin{index} pin{index} 0 dc 0")
        else:
            lines.append(f"vpin{index} {node} 0 dc 0 ac 0")
        pins[node] = f"vpin{index}"
    return "\n".join(lines), pins


def set_state(nodes, pins, held):
    """Alter commands that put the pins and holds at one state's node voltages."""
    lines = []
    for node, source in list(pins.items()) + list(held.items()):
        if node not in nodes:
            raise NoiseError(f"node {node} is missing from the state")
        lines.append(f"alter {source} dc = {nodes[node]:.7g}")
    return "\n".join(lines)


def device_totals(plot):
    """Output noise density of each device, as a power density, from a per-device noise plot."""
    names = {name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"}

    # a device's total is the name that its generators extend by '.id', '_thermal' and the like
    parents = set()
    for name in names:
        for separator in (".", "_"):
            parent = name.rsplit(separator, 1)[0]
            if parent != name and parent in names:
                parents.add(parent)
    totals = {name: np.abs(plot[name]) ** 2 for name in parents}
    if not totals:
        raise NoiseError("the noise plot holds no device contributions")
    return totals


def block_of(device):
    """Instance of the top level that holds a device of a noise plot (the coil, the pump)."""
    path = device[len("onoise"):].lstrip("._").split(".")
    return path[1] if len(path) > 2 else "top"


# VCO noise at the bias points of its cycle

SIGN_FREQUENCY = 1e5
CHARGE_FREQUENCY = 2e9
RING_NODES = tuple(f"xilfd.ring{k}" for k in range(1, 6))
SIGN_GROUPS = ("tail", "cross_p", "cross_n")
SIGN_EVERY = 2
CHARGE_EVERY = 3
SPLIT_HARMONICS = 3

# the pair's shared tail, and the nodes of the VCO that only set a static level
VCO_TAIL = "xvco.tail"
VCO_STATIC = re.compile(r"^xvco\.(tail|band\d+b)$")


def vco_slow_nodes(nodes):
    """Nodes whose slow level moves the tank capacitance: the VCO's bias nodes and vctrl."""
    chosen = sorted(node for node in nodes if node.count(".") == 1 and node.startswith("xvco.")
                    and not VCO_STATIC.match(node))
    if not chosen:
        raise NoiseError("the VCO shows no internal bias node")
    return chosen + ["vctrl"]


def sweep_command(output, source):
    return f"noise v({output}) {source} dec {SWEEP_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g} 1"


def vco_held(states):
    held = {"coil_p": "vhold_p", "coil_n": "vhold_n"}
    held.update({node: f"vhold_ring{k}" for k, node in enumerate(RING_NODES, 1)})
    for node in list(held) + [VCO_TAIL]:
        if node not in states[0]["nodes"]:
            raise NoiseError(f"node {node} is missing from the VCO's states")
    return held


def vco_noise_deck(includes, vdd, operating, kicks, frequency):
    """Pinned operating points of the VCO's cycle with their noise and unit injections.

    At every state the output is the isf-weighted sum of the currents into the held tank nodes,
    and unit currents at low frequency give the sign of the tail's and the pair's paths. At every
    other state a unit charge is put on each slow node in turn, at a frequency where every slow
    node floats, and the held currents and slow levels are written.
    """
    circuit, _ = vco_circuit(includes, vdd, operating)
    states = kicks["states"]
    held = vco_held(states)
    pins_text, pins = pinned_netlist(circuit, states[0]["nodes"], held, skip_prefixes=("xcoil.",))
    slow = vco_slow_nodes(states[0]["nodes"])

    injections = [("vdd_vco", VCO_TAIL), (VCO_TAIL, "coil_p"), (VCO_TAIL, "coil_n")]
    injections += [("0", node) for node in slow]
    sources = [f"iinj{k} {a} {b} dc 0 ac 0" for k, (a, b) in enumerate(injections)]
    probes = "i(vhold_p) i(vhold_n) " + " ".join(f"v({node})" for node in slow)

    control = []
    for index, state in enumerate(states):
        theta = state["theta"]
        control += [set_state(state["nodes"], pins, held),
                    f"alter @hout_p[gain] = {fourier_value(kicks['isf'], theta):.6e}",
                    f"alter @hout_n[gain] = {fourier_value(kicks['isf'], theta + np.pi):.6e}",
                    sweep_command("bout", "vnin"), "destroy", f"write base{index}.raw", "destroy",
                    f"noise v(bout) vnin lin 1 {frequency:.6e} {frequency:.6e} 1", f"write white{index}.raw",
                    "destroy"]
        if index % SIGN_EVERY == 0:
            for k, group in enumerate(SIGN_GROUPS):
                control += [f"alter @iinj{k}[acmag] = 1", f"ac lin 1 {SIGN_FREQUENCY:g} {SIGN_FREQUENCY:g}",
                            f"write sign{index}_{group}.raw i(vhold_p) i(vhold_n)", f"alter @iinj{k}[acmag] = 0",
                            "destroy"]
        if index % CHARGE_EVERY:
            continue
        for k, node in enumerate(slow, len(SIGN_GROUPS)):
            control += [f"alter @iinj{k}[acmag] = 1", f"ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}",
                        f"write charge{index}_{k - len(SIGN_GROUPS)}.raw {probes}",
                        f"alter @iinj{k}[acmag] = 0", "destroy"]
    deck = f"""\
* hogard_vco noise at the bias points of its cycle
{includes}
{circuit}
{pins_text}
{chr(10).join(sources)}
* phase output: isf-weighted currents into the held tank nodes
hout_p bout bmid vhold_p 1
hout_n bmid 0 vhold_n 1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
{chr(10).join(control)}
rusage time
.endc
.end
"""
    return deck, slow


def ac_values(path, names):
    plot = read_raw(path)[0]["data"]
    values = []
    for name in names:
        if name not in plot:
            raise NoiseError(f"{path}: no vector {name}")
        values.append(complex(plot[name][0]))
    return np.array(values)


def device_group(device):
    """Source that a device's noise belongs to, or None for one measured elsewhere."""
    block = block_of(device)
    if block == "xfilter":
        return None
    if block in ("xbias", "xpump_in"):
        return "bias"
    return "vco"


def sign_group(device):
    if ".xvco.xtail." in device or ".xvco.xdiode." in device or block_of(device) in ("xbias", "xpump_in"):
        return "tail"
    for side in ("p", "n"):
        if f".xvco.xcross_{side}." in device:
            return f"cross_{side}"
    return None


def cyclostationary_phase(theta, base, white, signs, frequency):
    """Open-loop phase noise of each device, rad^2/Hz, from its isf-weighted noise through the cycle.

    base[d] holds the weighted output density of device d at each state and sweep frequency, and
    white[d] at each state at the carrier. The baseband term takes the signed cycle mean, and the
    carrier term the rest of the mean square, which holds the harmonics.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    result = {}
    for device, density in base.items():
        sign = signs.get(device, np.ones(len(theta)))
        amplitude = np.sqrt(np.maximum(density, 0.0))
        baseband = np.array([cycle_mean(theta, sign * amplitude[:, j]) ** 2 for j in range(amplitude.shape[1])])
        carrier = np.sqrt(np.maximum(white[device], 0.0))
        harmonics = max(cycle_mean(theta, carrier ** 2) - cycle_mean(theta, sign * carrier) ** 2, 0.0)
        result[device] = (baseband + harmonics) / omega ** 2
    return result


def level_gains(theta, isf, split_p, split_n, levels, omega0):
    """Frequency shift per volt of slow level at each slow node, rad/s/V.

    For a unit charge on slow node j at each state, split_p[:, j] and split_n[:, j] are the charges
    that reach the held tank nodes and levels[:, i, j] the voltage of slow node i. The change of
    the split over the cycle drives a current into the tank, so a charge shifts the frequency by
    omega0 times the cycle mean of isf times the split's derivative. The slow levels are the cycle
    means of the voltages, and the gains per volt solve the charges that set one level with the
    others held.
    """
    dense = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    h_p = fourier_value(isf, dense)
    h_n = fourier_value(isf, dense + np.pi)
    count = split_p.shape[1]
    per_charge = np.zeros(count)
    for j in range(count):
        slope_p = fourier_value(fourier_fit(theta, split_p[:, j], SPLIT_HARMONICS), dense, derivative=True)
        slope_n = fourier_value(fourier_fit(theta, split_n[:, j], SPLIT_HARMONICS), dense, derivative=True)
        per_charge[j] = omega0 * np.mean(h_p * slope_p + h_n * slope_n)
    matrix = np.array([[cycle_mean(theta, levels[:, i, j]) for j in range(count)] for i in range(count)])
    if not np.all(np.isfinite(matrix)) or np.linalg.cond(matrix) > 1e12:
        raise NoiseError("the slow levels do not determine the charges of the slow nodes")
    return np.linalg.solve(matrix.T, per_charge)


def vco_level_deck(includes, vdd, operating, state, gains):
    """Noise of the slow levels at the VCO's bias nodes, weighted by their frequency gains."""
    circuit, _ = vco_circuit(includes, vdd, operating)
    held = vco_held([state])
    pins_text, pins = pinned_netlist(circuit, state["nodes"], held, skip_prefixes=("xcoil.",))
    terms = " + ".join(f"({gain:.6e})*v({node})" for node, gain in gains.items())
    return f"""\
* hogard_vco slow levels of its bias nodes
{includes}
{circuit}
{pins_text}
blevels fm 0 v = {terms}
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
{set_state(state["nodes"], pins, held)}
{sweep_command("fm", "vnin")}
destroy
write levels.raw
rusage time
.endc
.end
"""


def vco_sources(folder, includes, vdd, operating, kicks):
    """Open-loop phase noise of the VCO and of the bias through its tail, per device."""
    period = kicks["period"]
    omega0 = 2 * np.pi / period
    deck, slow = vco_noise_deck(includes, vdd, operating, kicks, 1 / period)
    run_deck(deck, folder, "vco_noise")
    states = kicks["states"]
    theta = np.array([state["theta"] for state in states])
    h_p = fourier_value(kicks["isf"], theta)
    h_n = fourier_value(kicks["isf"], theta + np.pi)

    # sign of each group's low-frequency path into the tank over the cycle
    group_sign = {}
    sampled = np.arange(0, len(states), SIGN_EVERY)
    for group in SIGN_GROUPS:
        held = np.array([ac_values(folder / f"sign{k}_{group}.raw", ["i(vhold_p)", "i(vhold_n)"]) for k in sampled])
        weighted = h_p[sampled] * held[:, 0].real + h_n[sampled] * held[:, 1].real
        group_sign[group] = np.repeat(np.where(weighted < 0, -1.0, 1.0), SIGN_EVERY)[:len(states)]

    # device densities through the cycle
    base, white = {}, {}
    frequency = None
    for index in range(len(states)):
        plot = read_raw(folder / f"base{index}.raw")[0]["data"]
        frequency = np.real(plot["frequency"])
        carrier = device_totals(read_raw(folder / f"white{index}.raw")[0]["data"])
        for device, density in device_totals(plot).items():
            base.setdefault(device, []).append(density)
            white.setdefault(device, []).append(carrier[device][0])
    base = {device: np.array(rows) for device, rows in base.items()}
    white = {device: np.array(rows) for device, rows in white.items()}
    signs = {device: group_sign[sign_group(device)] for device in base if sign_group(device)}
    phase = cyclostationary_phase(theta, base, white, signs, frequency)

    # gains of the slow levels, then their noise
    chosen = [k for k in range(len(states)) if k % CHARGE_EVERY == 0]
    names = ["i(vhold_p)", "i(vhold_n)"] + [f"v({node})" for node in slow]
    omega_ac = 2 * np.pi * CHARGE_FREQUENCY
    response = np.array([[ac_values(folder / f"charge{k}_{j}.raw", names) for j in range(len(slow))]
                         for k in chosen])
    split_p = response[:, :, 0].real
    split_n = response[:, :, 1].real
    levels = np.real(1j * omega_ac * np.transpose(response[:, :, 2:], (0, 2, 1)))
    gains = dict(zip(slow, level_gains(theta[chosen], kicks["isf"], split_p, split_n, levels, omega0)))
    run_deck(vco_level_deck(includes, vdd, operating, states[0], gains), folder, "vco_levels")
    plot = read_raw(folder / "levels.raw")[0]["data"]
    slow_phase = {device: density / (2 * np.pi * np.real(plot["frequency"])) ** 2
                  for device, density in device_totals(plot).items()}

    components = []
    for group in ("vco", "bias"):
        total = sum((density for device, density in phase.items() if device_group(device) == group),
                    np.zeros_like(frequency))
        total = total + sum((density for device, density in slow_phase.items() if device_group(device) == group),
                            np.zeros_like(frequency))
        components.append({"source": group, "kind": "vco", "frequency": frequency, "density": total,
                           "part": "VCO cycle and bias levels"})
    return components, {"gains": gains, "phase": phase, "slow": slow_phase, "frequency": frequency,
                        "signs": group_sign}


# edge timing noise of driven stages

EDGE_ADMITTANCE = 1e9


def node_levels(wave, node, start):
    """Lowest and highest level of a node after a time."""
    v = wave[f"v({node})"][wave["time"] > start]
    if v.size < 2:
        raise NoiseError(f"{node}: no waveform after {start * 1e9:.2f} ns")
    return float(v.min()), float(v.max())


def chain_crossings(wave, chain, end_time, start, last_edge=None):
    """Crossing time of each node of a causal chain, walking back from the last node's crossing.

    Each node is taken at the middle of its own swing after start. The last node's first crossing
    after end_time is taken (rising or falling only, with last_edge), then for each earlier node
    the crossing closest before the one of the node after it.
    """
    t = wave["time"]
    chosen = []
    limit = None
    for node in reversed(chain):
        v = wave[f"v({node})"]
        low, high = node_levels(wave, node, start)
        if high - low <= 0:
            raise NoiseError(f"{node} does not swing")
        edges = ("rise", "fall") if limit is not None or last_edge is None else (last_edge,)
        times = np.sort(np.concatenate([measure.crossings(t, v, (low + high) / 2, edge) for edge in edges]))
        if limit is None:
            times = times[times > end_time]
            if times.size == 0:
                raise NoiseError(f"{node} does not switch after {end_time * 1e9:.2f} ns")
            chosen.append(float(times[0]))
        else:
            times = times[times < limit]
            if times.size == 0:
                raise NoiseError(f"{node} does not switch before {limit * 1e9:.2f} ns")
            chosen.append(float(times[-1]))
        limit = chosen[-1]
    return list(reversed(chosen))


def edge_shape(t, v, crossing, low, high):
    """Slope at a crossing of the middle of the swing, and the time the edge took to it from 10 %
    of the swing past its starting level."""
    index = int(np.searchsorted(t, crossing))
    if index < 2 or index > t.size - 2:
        raise NoiseError("a crossing lies at the end of the waveform")
    slope = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
    rising = slope > 0
    level = low + 0.1 * (high - low) if rising else high - 0.1 * (high - low)
    before = v[:index]
    outside = np.nonzero(before <= level)[0] if rising else np.nonzero(before >= level)[0]
    if outside.size == 0:
        raise NoiseError("an edge starts before the waveform")
    start = outside[-1]
    fraction = (level - v[start]) / (v[start + 1] - v[start])
    began = t[start] + fraction * (t[start + 1] - t[start])
    return abs(float(slope)), float(crossing - began)


def edge_timing(frequency, current, capacitance, slope, width, rate):
    """Single-sided density of an edge's timing noise, s^2/Hz, sampled once per period of rate.

    A noise current of density current (A^2/Hz, over frequency) charges the node's capacitance
    for the time width before the crossing, so a charge q moves the edge by q / (C slope). The
    white part is independent from edge to edge, and the rest (flicker) moves the edges together.
    """
    current = np.asarray(current, dtype=float)
    white = float(current[-1])
    sensitivity = width / (capacitance * slope)
    variance = white * width / (2 * (capacitance * slope) ** 2)
    return np.maximum(current - white, 0.0) * sensitivity ** 2 + 2 * variance / rate, variance


def interpolated_state(states, instant):
    """Node voltages at an instant, linear between the two states that bracket it."""
    times = np.array([state["time"] for state in states])
    index = int(np.searchsorted(times, instant))
    if index == 0 or index == times.size:
        raise NoiseError(f"no two states bracket {instant * 1e9:.4f} ns")
    early, late = states[index - 1], states[index]
    share = (instant - early["time"]) / (late["time"] - early["time"])
    return {node: early["nodes"][node] + share * (late["nodes"][node] - early["nodes"][node])
            for node in early["nodes"]}


def state_at(wave, instant, skip=()):
    """Node voltages at an instant from a waveform that holds every node."""
    t = wave["time"]
    nodes = {}
    for name, values in wave.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            node = name[2:-1]
            if node not in skip:
                nodes[node] = float(np.interp(instant, t, values))
    return nodes


def edge_deck(title, includes, circuit, chain, edge_states, prefix, skip_prefixes=()):
    """Every node held at the state of each chain node's crossing in turn, with the noise of the
    current into that node and its admittance. Holding every other node leaves the devices on the
    node alone as its noise, and no latch or ring can close a loop around it."""
    pins_text, pins = pinned_netlist(circuit, edge_states[0], {}, skip_prefixes, through=False)
    outputs = []
    control = []
    for index, (node, nodes) in enumerate(zip(chain, edge_states)):
        if node not in pins:
            raise NoiseError(f"{node} is not a free node of the circuit")
        outputs.append(f"hedge{index} eout{index} 0 {pins[node]} 1")
        control += [set_state(nodes, pins, {}),
                    f"noise v(eout{index}) vnin dec {SWEEP_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}", "destroy",
                    f"write {prefix}_noise{index}.raw onoise_spectrum frequency", "destroy",
                    f"alter @{pins[node]}[acmag] = 1", f"ac lin 1 {EDGE_ADMITTANCE:g} {EDGE_ADMITTANCE:g}",
                    f"write {prefix}_admittance{index}.raw i({pins[node]})", "destroy",
                    f"alter @{pins[node]}[acmag] = 0"]
    return f"""\
* {title}
{includes}
{circuit}
{pins_text}
{chr(10).join(outputs)}
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
{chr(10).join(control)}
rusage time
.endc
.end
""", pins


def chain_timing(folder, prefix, chain, pins, wave, crossings, start, rate, weights=None):
    """Timing noise density of a chain's edge, s^2/Hz, summed over its nodes, and each node's sigma."""
    weights = weights or {}
    total = None
    sigmas = {}
    frequency = None
    for index, (node, crossing) in enumerate(zip(chain, crossings)):
        plot = read_raw(folder / f"{prefix}_noise{index}.raw")[0]["data"]
        frequency = np.real(plot["frequency"])
        current = np.abs(plot["onoise_spectrum"]) ** 2
        admittance = -ac_values(folder / f"{prefix}_admittance{index}.raw", [f"i({pins[node]})"])[0]
        capacitance = admittance.imag / (2 * np.pi * EDGE_ADMITTANCE)
        if capacitance <= 0:
            raise NoiseError(f"{node}: no capacitance at its crossing")
        low, high = node_levels(wave, node, start)
        slope, width = edge_shape(wave["time"], wave[f"v({node})"], crossing, low, high)
        density, variance = edge_timing(frequency, current, capacitance, slope, width, rate)
        weight = weights.get(node, 1.0)
        sigmas[node] = float(np.sqrt(weight * variance))
        total = weight * density if total is None else total + weight * density
    return frequency, total, sigmas


# pump, PFD and reference path

FB_DELAY = 60e-12
PUMP_PERIODS = 2
PUMP_STEP = 10e-12
EDGE_STEP = 3e-12
UP_CHAIN = ("xrefdiv.ref_b", "ref", "xpfd.refa", "xpfd.refc", "xpfd.yu", "xpfd.ua", "xpfd.uq", "up", "xcp.upgb")
DN_CHAIN = ("xpfd.fba", "xpfd.fbc", "xpfd.yd", "xpfd.da", "xpfd.dq", "dn", "dnb", "xcp.dng")


def pad_source(name, node, vdd, period, delay, edge):
    """Pad driver through 100 ohm with real edges, rising at delay and every period after."""
    high = period / 2 - edge
    return (f"v{name} {name}_src 0 pulse(0 {vdd:.4f} {delay:.6e} {edge:g} {edge:g} {high:.6e} {period:.6e})\n"
            f"r{name} {name}_src {node} 100")


def pump_circuit(vdd, operating):
    period = 1 / operating["f_ref"]
    return f"""\
vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
vforce force 0 0
{code_sources("icp", int(operating["icp_code"]), 4, vdd)}
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
* bias loads standing for the VCO's tail diode and the ILFD's reference
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
{pad_source("ref", "ref_in", vdd, period, 1e-9, 100e-12)}
{pad_source("fb", "clk_fb", vdd, period, 1e-9 + FB_DELAY, 50e-12)}
xrefdiv vdd 0 ref_in ref clk_half hogard_refdiv
xpfd vdd 0 ref clk_fb up upb dn dnb cp_hold hogard_pfd
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp hogard_cp
* the loop holds vcp at the control voltage, and the pump's noise is its current into it
vhold_vcp vcp 0 {operating["vctrl"]:.5f}
clogic_half clk_half 0 5f
clogic_hold cp_hold 0 3f
cwire_ref ref 0 8f
cwire_clk_fb clk_fb 0 12f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_vtap vtap 0 4f
cwire_ib_cp ib_cp 0 4f
cwire_ib_vco ib_vco 0 4f
cwire_ib_ilfd ib_ilfd 0 4f
"""


def transient_deck(title, includes, circuit, step, stop, extra="", output="tran.raw", saved=None):
    """A transient that writes every node to a raw file, or only the saved vectors and then the
    final node voltages to final.txt, from which a later run can start."""
    lines = ["save all", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write {output}"]
    if saved is not None:
        lines = [f"save {saved}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write {output}",
                 "wrnodev final.txt"]
    body = "\n".join(lines)
    return f"""\
* {title}
{includes}
.options method=trap
{circuit}
{extra}
.control
set num_threads=1
{body}
rusage time
.endc
.end
"""


def initial_conditions(circuit, state):
    """An .ic line that starts a run from a state of an earlier one, less the driven nodes."""
    driven = driven_nodes(circuit)
    values = [f"v({node})={volts:.7g}" for node, volts in state.items() if node not in driven]
    return "\n".join(".ic " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8))


def read_transient(path):
    return {name: np.real(values) for name, values in read_raw(path)[0]["data"].items()}


def high_interval(t, v, level, after):
    """First interval after a time where v stays above level."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise NoiseError("no pulse after the last reference edge")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise NoiseError("a pulse does not end")
    return float(rises[0]), float(falls[0])


def pump_sources(folder, includes, vdd, operating):
    """Pump output current noise (idle and during the reset pulse) and the PFD and reference edges."""
    period = 1 / operating["f_ref"]
    circuit = pump_circuit(vdd, operating)
    # settle coarsely, then run the last period finely from the settled state
    settle = PUMP_PERIODS * period
    run_deck(transient_deck("hogard_cp, hogard_pfd and hogard_refdiv settling", includes, circuit,
                            PUMP_STEP, settle, output="settle.raw", saved="v(vcp)"), folder, "pump_settle")
    settled = read_nodes(folder / "final.txt")[1]
    run_deck(transient_deck("hogard_cp, hogard_pfd and hogard_refdiv near lock", includes, circuit, EDGE_STEP,
                            1e-9 + 0.6 * period, initial_conditions(circuit, settled)), folder, "pump_run")
    wave = read_transient(folder / "tran.raw")
    t = wave["time"]

    # the reset pulse, an idle instant, the chains' crossings
    edge = 1e-9
    up = high_interval(t, wave["v(up)"], vdd / 2, edge)
    dn = high_interval(t, wave["v(dn)"], vdd / 2, edge)
    overlap = (max(up[0], dn[0]), min(up[1], dn[1]))
    if overlap[1] <= overlap[0]:
        raise NoiseError("up and dn never meet in the reset pulse")
    on_time = min(up[1] - up[0], dn[1] - dn[0])
    states = {"idle": state_at(wave, edge + period / 2), "reset": state_at(wave, sum(overlap) / 2)}
    up_times = chain_crossings(wave, UP_CHAIN, edge, 0.0)
    dn_times = chain_crossings(wave, DN_CHAIN, edge, 0.0)
    chain = UP_CHAIN + DN_CHAIN
    times = up_times + dn_times
    edge_states = [state_at(wave, instant) for instant in times]

    # pump output at its two states, then the edges with every node held
    pins_text, pins = pinned_netlist(circuit, states["idle"], {})
    control = []
    for name, nodes in states.items():
        control += [set_state(nodes, pins, {}), sweep_command("pout", "vnin"), "destroy",
                    f"write pump_{name}.raw", "destroy"]
    run_deck(f"""\
* hogard_cp noise at its bias points
{includes}
{circuit}
{pins_text}
hpump pout 0 vhold_vcp 1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
{chr(10).join(control)}
rusage time
.endc
.end
""", folder, "pump_noise")
    deck, edge_pins = edge_deck("hogard_pfd and hogard_refdiv edge noise", includes, circuit, chain, edge_states, "pfd")
    run_deck(deck, folder, "pfd_edges")

    # pump current: idle most of the period, the reset state for the on-time
    share = on_time / period
    components = []
    frequency = None
    parts = {}
    for name, weight in (("idle", 1 - share), ("reset", share)):
        plot = read_raw(folder / f"pump_{name}.raw")[0]["data"]
        frequency = np.real(plot["frequency"])
        for device, density in device_totals(plot).items():
            group = {"xcp": "pump", "xbias": "bias"}.get(block_of(device), "dividers_pfd")
            parts[group] = parts.get(group, 0) + weight * density
    for group, density in parts.items():
        components.append({"source": group, "kind": "pump", "frequency": frequency, "density": density,
                           "part": "pump output current"})

    # edges, referred to the PFD input in radians of the reference
    frequency, timing, sigmas = chain_timing(folder, "pfd", chain, edge_pins, wave, times, 0.0,
                                             operating["f_ref"])
    components.append({"source": "dividers_pfd", "kind": "reference", "frequency": frequency,
                       "density": (2 * np.pi * operating["f_ref"]) ** 2 * timing, "part": "PFD and reference path"})
    return components, {"on_time": on_time, "edge_sigma": sigmas, "up": up, "dn": dn}


# ILFD ring, its output buffer and the divide-by-4

RING_KICKS = 20
RING_KICK_CHARGE = 0.15e-15
RING_SETTLE = 60e-9
RING_KICK_SETTLE_CYCLES = 2
RING_KICK_FIT_CYCLES = 2
RING_SPACING_CYCLES = 4.618
RING_STEPS_PER_CYCLE = 100
RING_PHASES = 24
RING_FINE_CYCLES = 6
RING_AGREE = 0.5e6
RING_START = ("* kick the ring, whose DC point is metastable\n"
              ".ic v(xilfd.ring1)=0 v(xilfd.ring2)={vdd:.4f} v(xilfd.ring3)=0 v(xilfd.ring4)={vdd:.4f} v(xilfd.ring5)=0")
FB_CHAIN = ("xilfd.bufin", "xilfd.buf", "ilfd_out", "xdiv4.retime3", "clk_fb")
RING_DEVICE = re.compile(r"\.xilfd\.xring([pn])(\d)\.")


def ilfd_circuit(vdd, operating):
    return f"""\
vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
{code_sources("ilfd", int(operating["ilfd_code"]), 4, vdd)}
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
* bias loads standing for the VCO's tail diode and the pump's input diode
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpump_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22
* the tank's DC level on the injector, so that the ring runs free
vtank tank 0 0
xilfd vdd 0 tank ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out hogard_ilfd
xdiv4 vdd 0 ilfd_out clk_fb fb_state0 fb_state1 hogard_div4
cpfd clk_fb 0 20f
cstate0 fb_state0 0 10f
cstate1 fb_state1 0 10f
cwire_ilfd_out ilfd_out 0 6f
cwire_clk_fb clk_fb 0 12f
cwire_ib_ilfd ib_ilfd 0 4f
cwire_ib_vco ib_vco 0 4f
cwire_ib_cp ib_cp 0 4f
"""


def ring_kick_deck(includes, vdd, operating, period):
    circuit = ilfd_circuit(vdd, operating)
    starts = RING_SETTLE + period * RING_SPACING_CYCLES * np.arange(RING_KICKS)
    width = 2e-12
    current = RING_KICK_CHARGE / (2 * width)
    kicks = [f"ikick{index} 0 xilfd.ring1 pulse(0 {(1 if index % 2 == 0 else -1) * current:.6e} {start:.6e} "
             f"{width:g} {width:g} {width:g} 1)" for index, start in enumerate(starts)]
    stop = starts[-1] + (RING_KICK_SETTLE_CYCLES + RING_KICK_FIT_CYCLES + 2) * period
    step = period / RING_STEPS_PER_CYCLE
    extra = "\n".join(kicks) + "\n" + RING_START.format(vdd=vdd)
    deck = transient_deck("hogard_ilfd ring kick run", includes, circuit, step, stop, extra,
                          saved=" ".join(f"v({node})" for node in RING_NODES))
    return deck, starts + 1.5 * width, stop


def ring_signs(device, theta, h_ring, spread):
    """Sign of a device's low-frequency path into the ring's phase at each state, or None."""
    found = RING_DEVICE.search(device)
    if found:
        drain = int(found.group(2)) % 5
        if found.group(1) == "p":
            weighted = h_ring[:, drain]
        else:
            weighted = -h_ring[:, drain] + spread
        return np.where(weighted < 0, -1.0, 1.0)
    if block_of(device) in ("xilfd", "xbias", "xvco_in", "xpump_in") and ".xbuf" not in device \
            and ".xcouplebuf" not in device and ".xselfbias" not in device:
        return np.where(spread < 0, -1.0, 1.0)
    return None


def ilfd_sources(folder, includes, vdd, operating):
    """Open-loop phase noise of the free-running ring at its output, and the feedback edge's timing."""
    nominal = ILFD_RATIO / (RATIO * operating["f_ref"])

    # space the kicks by the ring's own period, since a few % off the nominal one puts them at two phases
    circuit = ilfd_circuit(vdd, operating)
    run_deck(transient_deck("hogard_ilfd free-running period", includes, circuit, nominal / RING_STEPS_PER_CYCLE,
                            RING_SETTLE, RING_START.format(vdd=vdd), saved=f"v({RING_NODES[0]})"), folder, "ring_period")
    wave = read_transient(folder / "tran.raw")
    low, high = node_levels(wave, RING_NODES[0], RING_SETTLE / 2)
    free = settled_period(wave["time"], wave[f"v({RING_NODES[0]})"] - (low + high) / 2, RING_SETTLE,
                          window=6 * nominal, agree=RING_AGREE)
    deck, centres, stop = ring_kick_deck(includes, vdd, operating, free)
    run_deck(deck, folder, "ring_kicks")
    wave = read_transient(folder / "tran.raw")
    t = wave["time"]

    # phase from ring1 at the middle of its swing, whose slower edges time well at this step
    low, high = node_levels(wave, RING_NODES[0], RING_SETTLE)
    reference = wave[f"v({RING_NODES[0]})"] - (low + high) / 2
    period = settled_period(t, reference, RING_SETTLE, window=6 * nominal, agree=RING_AGREE)
    edges = measure.crossings(t, reference, 0.0, "rise")
    theta, shifts, residual = kick_phase_shifts(edges, centres, period, RING_KICK_SETTLE_CYCLES,
                                                RING_KICK_FIT_CYCLES)
    kick_signs = np.where(np.arange(centres.size) % 2 == 0, 1.0, -1.0)
    per_charge = shifts / (kick_signs * RING_KICK_CHARGE)
    isf = fourier_fit(theta, per_charge)

    # run a few cycles finely from the last state, for the states and the feedback edge
    run_deck(transient_deck("hogard_ilfd and hogard_div4 fine run", includes, circuit, EDGE_STEP,
                            RING_FINE_CYCLES * period, initial_conditions(circuit, read_nodes(folder / "final.txt")[1]),
                            output="fine.raw"), folder, "ring_fine")
    fine = read_transient(folder / "fine.raw")
    t_fine = fine["time"]
    start = 2 * period

    # delay of each ring node behind ring1, from their crossings at mid swing
    ring = [fine[f"v({node})"] for node in RING_NODES]
    middle = [sum(node_levels(fine, node, start)) / 2 for node in RING_NODES]
    first = measure.crossings(t_fine, ring[0], middle[0], "rise")
    first = first[first > start]
    lags = []
    for v, level in zip(ring, middle):
        rises = measure.crossings(t_fine, v, level, "rise")
        after = rises[rises >= first[0]]
        lags.append(2 * np.pi * ((after[0] - first[0]) / period % 1))

    # states of one cycle
    instants = first[0] + period * np.arange(RING_PHASES) / RING_PHASES
    states = [{"time": instant, "theta": 2 * np.pi * k / RING_PHASES, "nodes": state_at(fine, instant)}
              for k, instant in enumerate(instants)]
    state_theta = np.array([state["theta"] for state in states])
    h_ring = np.column_stack([fourier_value(isf, state_theta - lag) for lag in lags])

    # ring noise at its states, weighted by each node's isf, and the tail's spread into the nodes
    held = {node: f"vhold_ring{k}" for k, node in enumerate(RING_NODES, 1)}
    pins_text, pins = pinned_netlist(circuit, states[0]["nodes"], held)
    stack = [f"hring{k} rout{k} {f'rout{k - 1}' if k > 1 else '0'} vhold_ring{k} 1" for k in range(1, 6)]
    control = []
    for index, state in enumerate(states):
        control += [set_state(state["nodes"], pins, held)]
        control += [f"alter @hring{k}[gain] = {h_ring[index, k - 1]:.6e}" for k in range(1, 6)]
        control += [sweep_command("rout5", "vnin"), "destroy", f"write ring_base{index}.raw", "destroy",
                    f"noise v(rout5) vnin lin 1 {1 / period:.6e} {1 / period:.6e} 1", f"write ring_white{index}.raw",
                    "destroy", "alter @iinj_tail[acmag] = 1", f"ac lin 1 {SIGN_FREQUENCY:g} {SIGN_FREQUENCY:g}",
                    f"write ring_tail{index}.raw " + " ".join(f"i(vhold_ring{k})" for k in range(1, 6)),
                    "alter @iinj_tail[acmag] = 0", "destroy"]
    run_deck(f"""\
* hogard_ilfd ring noise at the bias points of its cycle
{includes}
{circuit}
{pins_text}
iinj_tail 0 xilfd.tail dc 0 ac 0
{chr(10).join(stack)}
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
{chr(10).join(control)}
rusage time
.endc
.end
""", folder, "ring_noise")

    base, white, spread = {}, {}, []
    frequency = None
    for index in range(len(states)):
        plot = read_raw(folder / f"ring_base{index}.raw")[0]["data"]
        frequency = np.real(plot["frequency"])
        carrier = device_totals(read_raw(folder / f"ring_white{index}.raw")[0]["data"])
        for device, density in device_totals(plot).items():
            base.setdefault(device, []).append(density)
            white.setdefault(device, []).append(carrier[device][0])
        into = ac_values(folder / f"ring_tail{index}.raw", [f"i(vhold_ring{k})" for k in range(1, 6)]).real
        spread.append(float(np.dot(into, h_ring[index])))
    spread = np.array(spread)
    base = {device: np.array(rows) for device, rows in base.items()}
    white = {device: np.array(rows) for device, rows in white.items()}
    signs = {}
    for device in base:
        sign = ring_signs(device, state_theta, h_ring, spread)
        if sign is not None:
            signs[device] = sign
    phase = cyclostationary_phase(state_theta, base, white, signs, frequency)
    ring_parts = {}
    for device, density in phase.items():
        if block_of(device) != "xdiv4":
            group = "bias" if block_of(device) in ("xbias", "xvco_in", "xpump_in") else "ilfd"
            ring_parts[group] = ring_parts.get(group, 0) + density

    # feedback edge through the ring's output buffer and the divide-by-4
    crossings = chain_crossings(fine, FB_CHAIN, start, start, last_edge="rise")
    edge_states = [state_at(fine, instant) for instant in crossings]
    deck, edge_pins = edge_deck("hogard_ilfd buffer and hogard_div4 edge noise", includes, circuit, FB_CHAIN,
                                edge_states, "fb")
    run_deck(deck, folder, "fb_edges")
    frequency_edges, timing, sigmas = chain_timing(folder, "fb", FB_CHAIN, edge_pins, fine, crossings, start,
                                                   operating["f_ref"])
    components = [{"source": group, "kind": "ilfd", "frequency": frequency, "density": density, "part": "ring"}
                  for group, density in ring_parts.items()]
    components += [
        {"source": "dividers_pfd", "kind": "reference", "frequency": frequency_edges,
         "density": (2 * np.pi * operating["f_ref"]) ** 2 * timing, "part": "ILFD buffer and divide-by-4"}]
    return components, {"period": period, "isf": isf, "theta": theta, "per_charge": per_charge,
                        "residual": residual, "lags": lags, "edge_sigma": sigmas}


# output buffer

BUFFER_WEIGHT = 0.25


def buffer_sources(folder, includes, vdd, operating, kicks):
    """Added timing noise of the output buffer's rising clk_out edge, as output phase noise.

    The two paths meet in cross-coupled pairs, so the edge moves by the mean of the two paths'
    timing errors, and each node counts a quarter of its own timing variance.
    """
    wave = kicks["wave"]
    grid = kicks["grid"]
    period = kicks["period"]
    window = (grid[0]["time"], grid[-1]["time"])
    start = window[0] - 4 * period
    for edge_time in np.arange(window[0], window[1], period / 4):
        crossings_p = chain_crossings(wave, BUFFER_P, edge_time, start, last_edge="rise")
        if crossings_p[0] > window[0] and crossings_p[-1] < window[1]:
            break
    else:
        raise NoiseError("no clk_out edge has its whole path inside the states of the kick run")
    crossings_n = chain_crossings(wave, BUFFER_N, crossings_p[-1] - period / 4, start, last_edge="fall")
    if crossings_n[0] <= window[0] or crossings_n[-1] >= window[1]:
        raise NoiseError("the twin path of the clk_out edge leaves the states of the kick run")
    chain = BUFFER_P + BUFFER_N
    crossings = crossings_p + crossings_n
    edge_states = [interpolated_state(grid, instant) for instant in crossings]
    circuit, _ = vco_circuit(includes, vdd, operating)
    deck, pins = edge_deck("hogard_buffer edge noise", includes, circuit, chain, edge_states, "buffer",
                           skip_prefixes=("xcoil.",))
    run_deck(deck, folder, "buffer_edges")
    frequency, timing, sigmas = chain_timing(folder, "buffer", chain, pins, wave, crossings, start, 1 / period,
                                             {node: BUFFER_WEIGHT for node in chain})
    return [{"source": "buffer", "kind": "output", "frequency": frequency,
             "density": (2 * np.pi / period) ** 2 * timing, "part": "output buffer"}], {"edge_sigma": sigmas}


# loop filter resistors

COIL_FREQUENCY = 100e6

def filter_circuit(includes, vdd, operating):
    """Bias, pump idle, filter and the VCO at its operating point, with the coil on the tank, and a
    second coil driven alone for its inductance."""
    coil, _ = coil_instance(includes, operating["q"])
    probe, _ = coil_instance(includes, operating["q"], "xprobe", "probe_p probe_n 0 0")
    return f"""\
vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
vforce force 0 0
{code_sources("icp", int(operating["icp_code"]), 4, vdd)}
{code_sources("band", int(operating["band"]), 3, vdd)}
* PFD outputs idle
vup up 0 0
vupb upb 0 {vdd:.4f}
vdn dn 0 0
vdnb dnb 0 {vdd:.4f}
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp hogard_cp
xfilter vcp vctrl 0 hogard_filter
xvco vdd 0 vctrl band0 band1 band2 ib_vco coil_p coil_n 0 hogard_vco
{coil}
* the loop holds the DC level of vcp, which is left free for the small signal
lhold_vcp vcp vcp_dc {PIN_HENRY:g}
vhold_vcp vcp_dc 0 {operating["vctrl"]:.5f}
cwire_vcp vcp 0 5f
cwire_vctrl vctrl 0 5f
iinj 0 vcp dc 0 ac 0
{probe}
iprobe probe_n probe_p dc 0 ac 0
"""


def filter_sources(folder, includes, vdd, operating):
    """Noise of the filter's resistors at vctrl, as the pump current that would make it."""
    circuit = filter_circuit(includes, vdd, operating)
    sweep = f"dec {SWEEP_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}"
    run_deck(f"""\
* hogard_filter noise at the control node
{includes}
{circuit}
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set num_threads=1
noise v(vctrl) vnin {sweep} 1
destroy
write filter_noise.raw
destroy
alter @iinj[acmag] = 1
ac {sweep}
write filter_gain.raw v(vctrl)
destroy
alter @iinj[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 {COIL_FREQUENCY:g} {COIL_FREQUENCY:g}
write coil.raw v(probe_p) v(probe_n)
rusage time
.endc
.end
""", folder, "filter")
    plot = read_raw(folder / "filter_noise.raw")[0]["data"]
    frequency = np.real(plot["frequency"])
    voltage = sum((density for device, density in device_totals(plot).items() if block_of(device) == "xfilter"),
                  np.zeros_like(frequency))
    gain = read_raw(folder / "filter_gain.raw")[0]["data"]
    if not np.allclose(np.real(gain["frequency"]), frequency):
        raise NoiseError("the filter's gain and noise sweeps differ")
    transimpedance = np.abs(gain["v(vctrl)"])
    across = ac_values(folder / "coil.raw", ["v(probe_p)", "v(probe_n)"])
    inductance = float(np.imag(across[0] - across[1]) / (2 * np.pi * COIL_FREQUENCY))
    if inductance <= 0:
        raise NoiseError("the coil shows no inductance")
    return [{"source": "filter", "kind": "pump", "frequency": frequency, "density": voltage / transimpedance ** 2,
             "part": "filter resistors"}], {"transimpedance": transimpedance, "inductance": inductance}


# all sources at one corner

REQUIRED = ("band", "vctrl", "icp_code", "ilfd_code", "f_ref", "q")


def measure_sources(folder, includes, vdd, operating):
    """Noise sources of the synthesizer at the bench's corner, each as a density with its kind.

    operating holds band, vctrl (V), icp_code, ilfd_code, f_ref (Hz) and q (the coil's Q). The
    result holds 'components', each a dict of source, kind, frequency (Hz) and density, where the
    kind sets the density's unit and its way to the output: 'vco' and 'ilfd' are open-loop phase
    noise (rad^2/Hz) of the VCO and of the ILFD ring at its output, 'pump' a current into the
    pump output (A^2/Hz), 'reference' phase at the PFD input (rad^2/Hz at f_ref), and 'output'
    phase added at clk_out (rad^2/Hz). It also holds the figures read on the way and notes.
    """
    missing = [key for key in REQUIRED if key not in operating]
    if missing:
        raise NoiseError(f"the operating point lacks {', '.join(missing)}")
    for key in REQUIRED:
        value = operating[key]
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise NoiseError(f"operating {key} is {value!r}, not a number")
    folder = Path(folder)
    _, note = coil_instance(includes, operating["q"])
    notes = [note] if note else []

    kicks = vco_kicks(folder / "vco", includes, vdd, operating)
    components, vco_info = vco_sources(folder / "vco", includes, vdd, operating, kicks)
    buffer_components, buffer_info = buffer_sources(folder / "vco", includes, vdd, operating, kicks)
    pump_components, pump_info = pump_sources(folder / "pump", includes, vdd, operating)
    ring_components, ring_info = ilfd_sources(folder / "ilfd", includes, vdd, operating)
    filter_components, filter_info = filter_sources(folder / "filter", includes, vdd, operating)
    components += buffer_components + pump_components + ring_components + filter_components
    components.append(stated_reference(operating["f_ref"]))

    # Gamma with q_max as the node's share of the tank capacitance times its swing
    omega0 = 2 * np.pi / kicks["period"]
    node_capacitance = 2 / (omega0 ** 2 * filter_info["inductance"])
    q_max = node_capacitance * kicks["swing"]
    dense = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    figures = {
        "f_vco_mhz": 1e-6 / kicks["period"],
        "swing_mv": 1e3 * kicks["swing"],
        "coil_nh": 1e9 * filter_info["inductance"],
        "kick_share_of_qmax_pct": 100 * kicks["charge"] / q_max,
        "isf_gamma_rms": float(np.sqrt(np.mean(gamma(fourier_value(kicks["isf"], dense), 1.0, q_max) ** 2))),
        "isf_scatter_pct": 100 * kicks["scatter"] / float(np.sqrt(2 * np.mean(fourier_value(kicks["isf"], dense) ** 2))),
        "kvco_isf_mhz_v": vctrl_gain(vco_info["gains"], int(operating["band"])) / (2 * np.pi) * 1e-6,
        "ring_f_mhz": 1e-6 / ring_info["period"],
        "pump_on_ps": 1e12 * pump_info["on_time"],
    }
    return {"components": components, "figures": figures, "notes": notes,
            "details": {"vco": vco_info, "buffer": buffer_info, "pump": pump_info, "ilfd": ring_info,
                        "isf": kicks["isf"], "isf_theta": kicks["theta"], "isf_samples": kicks["per_charge"]}}


def vctrl_gain(gains, band):
    """Frequency shift per volt of vctrl, rad/s/V, with the varactor segments that follow it.

    A band bit at 0 ties its segment's tune node to vctrl, so that node moves with vctrl.
    """
    total = gains["vctrl"]
    for bit in range(3):
        if not (band >> bit) & 1:
            total += gains.get(f"xvco.tune{bit}", 0.0)
    return total


# stated reference, for information only

REFERENCE_FLOOR_DBC = -155.0
REFERENCE_10K_DBC = -140.0


def stated_reference(f_ref):
    """A stated reference oscillator: -140 dBc/Hz at 10 kHz falling as 1/f to a -155 dBc/Hz floor."""
    frequency = np.logspace(np.log10(SWEEP[0]), np.log10(SWEEP[1]), 41)
    ssb = 10 ** (REFERENCE_FLOOR_DBC / 10) + 10 ** (REFERENCE_10K_DBC / 10) * 1e4 / frequency
    return {"source": "reference", "kind": "reference", "frequency": frequency, "density": 2 * ssb,
            "part": "stated reference, information only", "information": True}


# output phase noise and jitter

KINDS = ("vco", "pump", "reference", "ilfd", "output")


def _param(params, name):
    value = params[name] if isinstance(params, dict) else getattr(params, name)
    if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
        raise NoiseError(f"parameter {name} is {value!r}, not a positive number")
    return float(value)


def loop_gain(open_loop, frequency):
    """G at each frequency, from a callable that takes one frequency or an array."""
    try:
        gain = np.asarray(open_loop(frequency), dtype=complex)
    except (TypeError, ValueError):
        gain = None
    if gain is None or gain.shape != frequency.shape:
        gain = np.array([complex(open_loop(float(f))) for f in frequency])
    if not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain is not finite over the band")
    return gain


def transfer(kind, frequency, gain, params):
    """Power transfer of a source kind to the output phase, per unit of its density."""
    closed = gain / (1 + gain)
    if kind == "vco":
        return np.abs(1 / (1 + gain)) ** 2
    if kind == "pump":
        return np.abs(_param(params, "N") * closed * 2 * np.pi / _param(params, "Icp")) ** 2
    if kind == "reference":
        return np.abs(_param(params, "N") * closed) ** 2
    if kind == "ilfd":
        pole = _param(params, "ilfd_pole")
        return np.abs(ILFD_RATIO * closed) ** 2 * frequency ** 2 / (frequency ** 2 + pole ** 2)
    if kind == "output":
        return np.ones_like(frequency)
    raise NoiseError(f"unknown source kind {kind!r}")


def on_grid(component, grid):
    """A component's density at the grid frequencies, log-log between its points."""
    frequency = np.asarray(component["frequency"], dtype=float)
    density = np.asarray(component["density"], dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError(f"{component.get('source')}: frequency and density must be matching lists")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{component.get('source')}: the density holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise NoiseError(f"{component.get('source')}: frequencies must rise and densities be non-negative")
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise NoiseError(f"{component.get('source')}: its density does not cover {grid[0]:g} to {grid[-1]:g} Hz")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))


def jitter_ps(grid, phase, f0):
    """Integrated jitter in ps of a single-sided phase noise density over the grid."""
    return float(np.sqrt(np.trapezoid(phase, grid)) / (2 * np.pi * f0) / PS)


def integrate(sources, open_loop, params):
    """Output phase noise of each source through its transfer, and the integrated jitter.

    sources is the result of measure_sources (or its list of components), open_loop a callable
    G(f_hz) -> complex at the PFD, and params a mapping (or object) with N, Icp (A), f0 (Hz) and
    ilfd_pole (Hz, the ILFD's tracking pole at its output). Returns jitter_ps over 10 kHz to
    80 MHz with the sources marked for information left out, the jitter of each source, the grid,
    and each source's single-sided output phase noise (rad^2/Hz) and L (dBc/Hz).
    """
    components = sources["components"] if isinstance(sources, dict) else sources
    if not components:
        raise NoiseError("no noise source to integrate")
    f0 = _param(params, "f0")
    grid = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), GRID_POINTS)
    gain = loop_gain(open_loop, grid)
    spectra = {}
    informative = set()
    for component in components:
        for key in ("source", "kind", "frequency", "density"):
            if key not in component:
                raise NoiseError(f"a noise component lacks its {key}")
        if component["kind"] not in KINDS:
            raise NoiseError(f"{component['source']}: unknown kind {component['kind']!r}")
        phase = on_grid(component, grid) * transfer(component["kind"], grid, gain, params)
        name = component["source"]
        spectra[name] = spectra.get(name, 0) + phase
        if component.get("information"):
            informative.add(name)
    counted = [name for name in spectra if name not in informative]
    if not counted:
        raise NoiseError("every source is marked for information only")
    total = sum(spectra[name] for name in counted)
    return {"jitter_ps": jitter_ps(grid, total, f0),
            "share_ps": {name: jitter_ps(grid, spectra[name], f0) for name in spectra},
            "information": sorted(informative),
            "frequency": grid,
            "phase": spectra,
            "ssb_dbc": {name: 10 * np.log10(np.maximum(value, 1e-300) / 2) for name, value in spectra.items()}}


def write_report(path, result, run):
    """Write the output phase noise by source (dBc/Hz) for the plot, with the run named in its header."""
    names = sorted(result["ssb_dbc"])
    lines = [f"# run {run}", f"# jitter_ps {result['jitter_ps']:.4f}"]
    lines += [f"# share_ps {name} {result['share_ps'][name]:.4f}" + (" information" if name in result["information"] else "")
              for name in names]
    lines.append("frequency_hz," + ",".join(names))
    for index, frequency in enumerate(result["frequency"]):
        lines.append(f"{frequency:.6e}," + ",".join(f"{result['ssb_dbc'][name][index]:.3f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")
