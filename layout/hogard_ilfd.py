# HOGARD ILFD layout

import math
import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    # The schematic reader is also imported by the unit tests, which run without KLayout.
    db = None

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_view import kit_view, tag_png  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "hogard_ilfd.spice"
CELL = "hogard_ilfd"

# kit layers as (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# device models and how they are drawn
RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("mos", "n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("mos", "n", True),
    "sky130_fd_pr__pfet_01v8": ("mos", "p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("mos", "p", True),
    "sky130_fd_pr__cap_mim_m3_1": ("mim",),
}
for _code, _width in RESISTOR_WIDTHS.items():
    MODELS[f"sky130_fd_pr__res_high_po_{_code}"] = ("res", _width, "rpm")
    MODELS[f"sky130_fd_pr__res_xhigh_po_{_code}"] = ("res", _width, "urpm")
TERMINALS = {"mos": 4, "res": 3, "mim": 2}


class SchematicError(ValueError):
    pass


class LayoutError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    kind: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger(self):
        return self.w / self.nf


def number(device, key, text):
    try:
        value = float(text)
    except ValueError:
        raise SchematicError(f"{device}: {key}={text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SchematicError(f"{device}: {key}={text} must be positive")
    return value


def read_schematic(text, cell=CELL):
    # join continuation lines and drop inline comments
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # read the instances of the cell
    ports = None
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] != "x":
            raise SchematicError(f"no drawing for element {words[0]}")

        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise SchematicError(f"{name}: garbled parameter {word}")
                parameters[key.lower()] = value
        if not positional:
            raise SchematicError(f"{name}: no model")
        model = positional[-1]
        if model not in MODELS:
            raise SchematicError(f"{name}: no drawing for model {model}")
        kind = MODELS[model][0]
        nodes = tuple(positional[:-1])
        if len(nodes) != TERMINALS[kind]:
            raise SchematicError(f"{name}: {len(nodes)} nodes for a {kind}, {TERMINALS[kind]} expected")
        if number(name, "m", parameters.get("m", "1")) != 1:
            raise SchematicError(f"{name}: m= is not drawn, repeat the instance or use nf")

        if kind == "mos":
            for key in ("w", "l"):
                if key not in parameters:
                    raise SchematicError(f"{name}: no {key}")
            fingers = number(name, "nf", parameters.get("nf", "1"))
            if fingers != int(fingers):
                raise SchematicError(f"{name}: nf={fingers} is not a whole number")
            device = Device(name, nodes, model, kind, number(name, "w", parameters["w"]),
                            number(name, "l", parameters["l"]), int(fingers))
        elif kind == "res":
            if "l" not in parameters:
                raise SchematicError(f"{name}: no l")
            device = Device(name, nodes, model, kind, MODELS[model][1], number(name, "l", parameters["l"]))
        else:
            for key in ("w", "l"):
                if key not in parameters:
                    raise SchematicError(f"{name}: no {key}")
            device = Device(name, nodes, model, kind, number(name, "w", parameters["w"]),
                            number(name, "l", parameters["l"]))
        if name in devices:
            raise SchematicError(f"{name}: listed twice")
        devices[name] = device

    if ports is None:
        raise SchematicError(f"no subcircuit {cell}")
    if not devices:
        raise SchematicError(f"{cell}: no devices")
    return ports, devices


# ---------------------------------------------------------------------------
# Geometry in integer nanometres on the kit's 5 nm grid

GRID = 5


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID


def snap(value):
    return (value // GRID) * GRID


def cut_positions(low, high, size, space):
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + snap((high - low - span) // 2)
    return [start + index * (size + space) for index in range(count)]


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if any(value % GRID for value in (x0, y0, x1, y1)):
            raise LayoutError(f"{layer} box off the grid: {x0} {y0} {x1} {y1}")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{layer} box with no area: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def cuts(self, layer, box, size, space, size_y=None, space_y=None):
        size_y = size_y or size
        space_y = space_y or space
        xs = cut_positions(box[0], box[2], size, space)
        ys = cut_positions(box[1], box[3], size_y, space_y)
        if not xs or not ys:
            raise LayoutError(f"no room for {layer} in {box}")
        for x in xs:
            for y in ys:
                self.rect(layer, x, y, x + size, y + size_y)
        return xs, ys

    def port(self, metal, box, name):
        layer, _ = LAYERS[metal]
        pin = self.layout.layer(layer, PIN_PURPOSE)
        label = self.layout.layer(layer, LABEL_PURPOSE)
        self.cell.shapes(pin).insert(db.Box(*box))
        centre = db.Trans((box[0] + box[2]) // 2 // GRID * GRID, (box[1] + box[3]) // 2 // GRID * GRID)
        self.cell.shapes(pin).insert(db.Text(name, centre))
        self.cell.shapes(label).insert(db.Text(name, centre))


METALS = ["li", "met1", "met2", "met3", "met4"]
# cut between a metal and the next: layer, size, space, enclosure in the lower and upper metal
CUTS = {
    "li": ("mcon", 170, 190, 0, 60),
    "met1": ("via1", 150, 170, 85, 85),
    "met2": ("via2", 200, 200, 85, 85),
    "met3": ("via3", 200, 200, 90, 90),
}
MIN_PAD = {"li": 170, "met1": 300, "met2": 300, "met3": 500, "met4": 500}


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def via(sheet, box, lower, upper):
    """Metals from lower to upper over box, with as many cuts as fit between each pair."""
    low, high = METALS.index(lower), METALS.index(upper)
    least = max(MIN_PAD[metal] for metal in METALS[low:high + 1])
    x0, y0, x1, y1 = box
    if x1 - x0 < least:
        x0 = snap((x0 + x1 - least) // 2)
        x1 = x0 + least
    if y1 - y0 < least:
        y0 = snap((y0 + y1 - least) // 2)
        y1 = y0 + least
    box = (x0, y0, x1, y1)
    for metal in METALS[low:high + 1]:
        sheet.rect(metal, *box)
    for metal in METALS[low:high]:
        cut, size, space, below, above = CUTS[metal]
        inset = max(below, above)
        sheet.cuts(cut, grow(box, -inset), size, space)
    return box


def via1_at(sheet, x, y):
    sheet.rect("via1", x - 75, y - 75, x + 75, y + 75)


def via2_at(sheet, x, y):
    sheet.rect("via2", x - 100, y - 100, x + 100, y + 100)


# ---------------------------------------------------------------------------
# Devices

SD = 290          # source or drain strip between gates
ENDCAP = 130
BAR = (155, 485)  # gate bar poly, measured from the diffusion edge
BAR_CUT = (235, 405)
BAR_NPC = (135, 505)
BAR_PAD = (170, 470)
PAD = 520         # gate pad beyond the diffusion
STRIP_M1 = 130    # half width of a strip's met1
STRAP = 150       # half height of a met2 strap
TAP = 410         # tap strip width


class Mos:
    """Vertical fingers, gates joined by a poly bar above or below the diffusion and contacted at
    a met1 pad reach beyond one end. The strips alternate source and drain from the left, drain
    first when flipped, and exits names the end that a role's strips leave by, where only that
    half of them is strapped in met1."""

    def __init__(self, device, gate_side="top", pad_side="left", fingers=None, flip=False, exits=None,
                 reach=PAD):
        kind, polarity, low_vt = MODELS[device.model]
        if kind != "mos":
            raise LayoutError(f"{device.name} is not a MOS")
        self.device = device
        self.polarity = polarity
        self.low_vt = low_vt
        self.nf = fingers or device.nf
        self.l = nm(device.l)
        self.fw = nm(device.finger)
        if self.fw < 420:
            raise LayoutError(f"{device.name}: finger of {self.fw} nm under the kit's 0.42 um")
        self.width = (self.nf + 1) * SD + self.nf * self.l
        self.gate_side = gate_side
        self.pad_side = pad_side
        self.flip = flip
        self.exits = exits or {}
        self.reach = reach

    def net(self, role):
        drain, gate, source, _ = self.device.nodes
        return {"d": drain, "g": gate, "s": source}[role]

    @property
    def left(self):
        return self.reach if self.pad_side == "left" else 0

    @property
    def right(self):
        return self.width + (self.reach if self.pad_side == "right" else 0)

    def strip_x(self, k):
        return self.x0 + k * (SD + self.l) + SD // 2

    def draw(self, sheet, x0, y0):
        self.x0, self.y0 = x0, y0
        x1, y1 = x0 + self.width, y0 + self.fw
        self.diff = (x0, y0, x1, y1)
        sheet.rect("diff", *self.diff)
        sheet.rect("nsdm" if self.polarity == "n" else "psdm", *grow(self.diff, 125))
        if self.low_vt:
            sheet.rect("lvtn", *grow(self.diff, 180))

        # draw gates and their bar
        up = self.gate_side == "top"
        edge = y1 if up else y0
        sign = 1 if up else -1

        def band(offsets):
            a, b = edge + sign * offsets[0], edge + sign * offsets[1]
            return min(a, b), max(a, b)

        gates = [x0 + SD + k * (SD + self.l) for k in range(self.nf)]
        far = band(BAR)
        for gx in gates:
            if up:
                sheet.rect("poly", gx, y0 - ENDCAP, gx + self.l, far[1])
            else:
                sheet.rect("poly", gx, far[0], gx + self.l, y1 + ENDCAP)
        if self.pad_side == "left":
            bar_x = (x0 - self.reach, gates[-1] + self.l)
            pad_x = (x0 - self.reach - 5, x0 - self.reach + 335)
        else:
            bar_x = (gates[0], x1 + self.reach)
            pad_x = (x1 + self.reach - 335, x1 + self.reach + 5)
        sheet.rect("poly", bar_x[0], far[0], bar_x[1], far[1])
        cut_y = band(BAR_CUT)
        xs = cut_positions(bar_x[0] + 80, bar_x[1] - 80, 170, 170)
        for x in xs:
            sheet.rect("licon", x, cut_y[0], x + 170, cut_y[1])
        sheet.rect("li", bar_x[0], cut_y[0], max(bar_x[1], xs[-1] + 250), cut_y[1])
        npc_y = self.npc_y = band(BAR_NPC)
        sheet.rect("npc", bar_x[0] - 20, npc_y[0], max(bar_x[1], xs[-1] + 250) + 20, npc_y[1])
        pad_y = band(BAR_PAD)
        self.pad = (pad_x[0], pad_y[0], pad_x[1], pad_y[1])
        centre = (pad_x[0] + pad_x[1]) // 2
        sheet.rect("mcon", centre - 85, cut_y[0], centre + 85, cut_y[1])
        sheet.rect("met1", *self.pad)
        self.gate_x = centre

        # draw source and drain strips
        margin = 100 if self.fw >= 570 else 60
        cut_ys = cut_positions(y0 + margin, y1 - margin, 170, 170)
        li_y = (cut_ys[0] - 80, cut_ys[-1] + 250)
        mcon_ys = cut_positions(li_y[0], li_y[1], 170, 190)
        m1_y = (mcon_ys[0] - 60, mcon_ys[-1] + 230)
        if m1_y[1] - m1_y[0] < 340:
            middle = (y0 + y1) // 2
            m1_y = (snap(middle - 170), snap(middle - 170) + 340)
        self.strips = []
        middle = (y0 + y1) // 2
        for k in range(self.nf + 1):
            cx = self.strip_x(k)
            role = "s" if (k % 2 == 0) != self.flip else "d"
            for y in cut_ys:
                sheet.rect("licon", cx - 85, y, cx + 85, y + 170)
            sheet.rect("li", cx - 85, li_y[0], cx + 85, li_y[1])

            # Strap only the half towards the strip's exit, so that the source and drain met1
            # do not run side by side; li carries the far half.
            ys, span = mcon_ys, m1_y
            exit_side = self.exits.get(role)
            if exit_side:
                ys = [y for y in mcon_ys if (y + 85 < middle) == (exit_side == "bottom")]
                span = (ys[0] - 60, ys[-1] + 230)
            for y in ys:
                sheet.rect("mcon", cx - 85, y, cx + 85, y + 170)
            sheet.rect("met1", cx - STRIP_M1, span[0], cx + STRIP_M1, span[1])
            self.strips.append({"x": cx, "role": role, "y": span})
        return self

    def roles(self, role):
        return [strip for strip in self.strips if strip["role"] == role]

    def extend(self, sheet, strip, y):
        low, high = strip["y"]
        sheet.rect("met1", strip["x"] - STRIP_M1, min(low, y), strip["x"] + STRIP_M1, max(high, y))

    def strap(self, sheet, role, y):
        strips = self.roles(role)
        for strip in strips:
            if not strip["y"][0] + 160 <= y <= strip["y"][1] - 160:
                raise LayoutError(f"{self.device.name}: strap at {y} is off its strips")
            via1_at(sheet, strip["x"], y)
        sheet.rect("met2", strips[0]["x"] - 160, y - STRAP, strips[-1]["x"] + 160, y + STRAP)

    @property
    def top(self):
        return self.y0 + self.fw + (BAR_NPC[1] if self.gate_side == "top" else ENDCAP)


def tap_strip(sheet, box, polarity, metal=True):
    """An n+ tap in the n-well or a p+ tap in the substrate, on li and optionally on met1."""
    x0, y0, x1, y1 = box
    sheet.rect("tap", *box)
    sheet.rect("nsdm" if polarity == "n" else "psdm", *grow(box, 125))
    horizontal = x1 - x0 >= y1 - y0
    if horizontal:
        inner = (x0 + 120, y0 + 120, x1 - 120, y1 - 120)
        sheet.cuts("licon", inner, 170, 170)
        sheet.rect("li", x0, y0 + 40, x1, y1 - 40)
        li = (x0, y0 + 40, x1, y1 - 40)
    else:
        inner = (x0 + 120, y0 + 120, x1 - 120, y1 - 120)
        sheet.cuts("licon", inner, 170, 170)
        sheet.rect("li", x0 + 40, y0, x1 - 40, y1)
        li = (x0 + 40, y0, x1 - 40, y1)
    if metal:
        xs, ys = sheet.cuts("mcon", grow(li, -60 if horizontal else -40, -40 if horizontal else -60), 170, 190)
        sheet.rect("met1", xs[0] - 60, ys[0] - 60, xs[-1] + 230, ys[-1] + 230)


def tap_ring(sheet, outer, polarity, metal_sides=("top", "bottom", "left", "right")):
    """A closed tap ring just inside outer, with met1 only on the sides named."""
    x0, y0, x1, y1 = outer
    sides = {
        "bottom": (x0, y0, x1, y0 + TAP),
        "top": (x0, y1 - TAP, x1, y1),
        "left": (x0, y0 + TAP, x0 + TAP, y1 - TAP),
        "right": (x1 - TAP, y0 + TAP, x1, y1 - TAP),
    }
    for side in ("bottom", "top"):
        tap_strip(sheet, sides[side], polarity, side in metal_sides)
    for side in ("left", "right"):
        # Keep the side strips' cuts clear of the corners, where the long strips have theirs.
        x_a, y_a, x_b, y_b = sides[side]
        sheet.rect("tap", *sides[side])
        sheet.rect("nsdm" if polarity == "n" else "psdm", *grow(sides[side], 125))
        inner = (x_a + 120, y_a + 400, x_b - 120, y_b - 400)
        sheet.cuts("licon", inner, 170, 170)
        sheet.rect("li", x_a + 40, y_a - 200, x_b - 40, y_b + 200)
        if side in metal_sides:
            sheet.cuts("mcon", (x_a + 80, y_a + 400, x_b - 80, y_b - 400), 170, 190)
            sheet.rect("met1", x_a, y_a - 300, x_b, y_b + 300)


SHORTEST_BODY = 510


class Resistor:
    """Vertical poly bodies side by side, joined in series at alternate heads. The first terminal
    is at the bottom of the first body, or at its top when flipped; reversed, the first body is
    the rightmost."""

    HEAD = 2080

    def __init__(self, device, segments=1, flip=False, reverse=False):
        kind, width, implant = MODELS[device.model]
        if kind != "res":
            raise LayoutError(f"{device.name} is not a resistor")
        self.device = device
        self.w = nm(width)
        self.implant = implant
        self.segments = segments
        self.flip = flip
        self.reverse = reverse
        total = nm(device.l)
        self.body = snap(total // segments)
        if self.body < SHORTEST_BODY:
            # Magic's least precision resistor body (P+ poly.1a, 0.35 um between the contact
            # heads) is 0.51 um drawn; a shorter one is drawn as the schematic says, so that LVS
            # matches, and its DRC error stays until the schematic is lengthened.
            print(f"warning: {device.name} body of {self.body / 1000:g} um is under Magic's "
                  f"{SHORTEST_BODY / 1000:g} um")
        self.pitch = self.w + 500
        self.width = segments * self.pitch - 500
        self.height = self.body + 2 * self.HEAD

    def ends(self):
        first = "top" if self.flip else "bottom"
        second = {"top": "bottom", "bottom": "top"}[first] if self.segments % 2 else first
        return first, second

    @property
    def drawn_length(self):
        return self.segments * self.body

    def draw(self, sheet, x0, y0):
        self.x0, self.y0 = x0, y0
        body0, body1 = y0 + self.HEAD, y0 + self.HEAD + self.body
        heads = []
        for index in range(self.segments):
            x = x0 + (self.segments - 1 - index if self.reverse else index) * self.pitch
            sheet.rect("poly", x, y0, x + self.w, y0 + self.height)
            sheet.rect("polyres", x, body0, x + self.w, body1)
            pair = {}
            for end, (c0, c1) in (("bottom", (body0 - 2000, body0)), ("top", (body1, body1 + 2000))):
                for cx in cut_positions(x + 80, x + self.w - 80, 190, 520):
                    sheet.rect("licon", cx, c0, cx + 190, c1)
                li = (x, c0 - 80, x + self.w, c1 + 80)
                sheet.rect("li", *li)
                mx = cut_positions(x, x + self.w, 170, 190)
                my = cut_positions(c0, c1, 170, 190)
                for cx in mx:
                    for cy in my:
                        sheet.rect("mcon", cx, cy, cx + 170, cy + 170)
                m1 = (mx[0] - 60, my[0] - 65, mx[-1] + 230, my[-1] + 235)
                sheet.rect("met1", *m1)
                pair[end] = m1
            heads.append(pair)
        right = x0 + self.width
        sheet.rect("psdm", x0 - 110, y0 - 110, right + 110, y0 + self.height + 110)
        sheet.rect("npc", x0 - 95, y0 - 95, right + 95, y0 + self.height + 95)
        margin = max(200, snap((1270 - self.width + 9) // 2) + GRID)
        sheet.rect(self.implant, x0 - margin, y0 - 200, right + margin, y0 + self.height + 200)
        self.outline = (x0 - margin, y0 - 200, right + margin, y0 + self.height + 200)

        # join the bodies in series
        first = "top" if self.flip else "bottom"
        other = {"top": "bottom", "bottom": "top"}
        end = other[first]
        for index in range(self.segments - 1):
            a, b = sorted((heads[index][end], heads[index + 1][end]))
            sheet.rect("met1", a[0], a[1], b[2], b[3])
            y_li = (a[1] - 15, a[3] + 15)
            sheet.rect("li", a[0] - 40, y_li[0], b[2] + 40, y_li[1])
            end = other[end]
        self.terminals = [(heads[0][first], first), (heads[-1][end], end)]
        return self


def mim(sheet, device, x0, y0, patch=None):
    """Met3 bottom plate 0.2 um round the capm, whose lower left is x0, y0; met4 on a field of
    via3 reaches the top plate, over all of it or over a square patch at its left."""
    w, l = nm(device.w), nm(device.l)
    capm = (x0, y0, x0 + w, y0 + l)
    sheet.rect("capm", *capm)
    plate = grow(capm, 200)
    sheet.rect("met3", *plate)
    top = grow(capm, -100)
    if patch and patch < min(w, l) - 200:
        # Magic counts met4 over the bottom plate as wiring on top of the capacitor, although
        # the top plate screens it, so a small node keeps its met4 to a patch.
        middle = snap(y0 + l // 2 - patch // 2)
        top = (x0 + 100, middle, x0 + 100 + patch, middle + patch)
    sheet.rect("met4", *top)
    sheet.cuts("via3", grow(top, -100), 200, 200)
    return {"capm": capm, "bottom": plate, "top": top}


# ---------------------------------------------------------------------------
# Rows of bias devices, each with a channel of met2 tracks above it

RAIL = 1000        # met1 rail at the foot of a row
ROW_GAP = 600      # between device outlines along a row
RESISTOR_GAP = 1000
TRACK = 600        # channel track pitch
RISER = 800        # least pitch of met3 risers
ROW_WIDTH = nm(90)


class Row:
    """Devices side by side on a rail; every terminal off the rail leaves upwards on met1."""

    def __init__(self, kind, pieces):
        self.kind = kind
        self.rail = "vdd" if kind == "p" else "vss"
        self.pieces = pieces

    @staticmethod
    def footprint(piece):
        if isinstance(piece, Mos):
            return piece.left + piece.right
        margin = max(200, snap((1270 - piece.width + 9) // 2) + GRID)
        return piece.width + 2 * margin + 800 * len(Row.lanes(piece, "vss"))

    @staticmethod
    def lanes(piece, rail):
        # resistor ends at the bottom that are not on the rail
        return [index for index, (end, net) in enumerate(zip(piece.ends(), piece.device.nodes[:2]))
                if end == "bottom" and net != rail]

    def width(self):
        gap = RESISTOR_GAP if self.kind == "r" else ROW_GAP
        return sum(self.footprint(piece) for piece in self.pieces) + gap * (len(self.pieces) - 1)

    def draw(self, sheet, x0, y_rail, rail_span):
        rail_top = y_rail + RAIL
        self.pins = []
        cursor = x0
        tops = []
        for piece in self.pieces:
            if isinstance(piece, Mos):
                piece.draw(sheet, cursor + piece.left, rail_top + 600)
                self.mos_terminals(sheet, piece, rail_top)
                tops.append(piece.top)
                cursor += piece.left + piece.right + ROW_GAP
            else:
                lanes = self.lanes(piece, self.rail)
                margin = max(200, snap((1270 - piece.width + 9) // 2) + GRID)
                left = cursor + margin + (800 if 0 in lanes else 0)
                piece.draw(sheet, left, rail_top + 800)
                self.resistor_terminals(sheet, piece, rail_top)
                tops.append(piece.outline[3])
                cursor += self.footprint(piece) + RESISTOR_GAP
        x1 = cursor - (RESISTOR_GAP if self.kind == "r" else ROW_GAP)
        self.top = max(tops)

        # draw rail, taps, implants and well
        sheet.rect("met1", rail_span[0], y_rail, rail_span[1], rail_top)
        tap_strip(sheet, (x0, y_rail + 295, x1, y_rail + 705), "n" if self.kind == "p" else "p")
        mos = [piece for piece in self.pieces if isinstance(piece, Mos)]
        if mos:
            reach = max(piece.y0 + piece.fw for piece in mos)
            implant = "psdm" if self.kind == "p" else "nsdm"
            sheet.rect(implant, mos[0].x0 - 125, mos[0].y0 - 125, mos[-1].x0 + mos[-1].width + 125, reach + 125)
            if self.kind == "p":
                sheet.rect("nwell", x0 - 400, y_rail + 100, x1 + 400, reach + 400)
        return self

    def mos_terminals(self, sheet, piece, rail_top):
        self.pins.append((piece.net("g"), piece.gate_x, piece.pad[3]))
        strapped = [role for role in "sd" if piece.net(role) != self.rail and len(piece.roles(role)) > 1]
        if len(strapped) == 2:
            if piece.fw < 1400:
                raise LayoutError(f"{piece.device.name}: {piece.fw} nm fingers leave no room for two straps")
            heights = {"s": piece.y0 + snap(piece.fw // 3), "d": piece.y0 + snap(2 * piece.fw // 3)}
        else:
            heights = {role: piece.y0 + snap(piece.fw // 2) for role in strapped}
        for role in "sd":
            strips = piece.roles(role)
            net = piece.net(role)
            if net == self.rail:
                for strip in strips:
                    piece.extend(sheet, strip, rail_top - 200)
                continue
            if len(strips) > 1:
                piece.strap(sheet, role, heights[role])
            self.pins.append((net, strips[0]["x"], strips[0]["y"][1]))

    def resistor_terminals(self, sheet, piece, rail_top):
        for index, ((box, end), net) in enumerate(zip(piece.terminals, piece.device.nodes[:2])):
            centre = snap((box[0] + box[2]) // 2)
            if end == "top":
                self.pins.append((net, centre, box[3]))
            elif net == self.rail:
                sheet.rect("met1", box[0], rail_top - 200, box[2], box[1] + 200)
            else:
                lane = piece.x0 - 600 if index == 0 else piece.x0 + piece.width + 600
                sheet.rect("met1", min(lane - 130, box[0]), box[1], max(lane + 130, box[2]), box[1] + 400)
                self.pins.append((net, lane, box[1]))


class Channel:
    """A met2 track for each net leaving the row below, reached by met1 stubs and joined to the
    net's met3 riser if it has one."""

    def __init__(self, pins, y0):
        self.pins = pins
        self.nets = []
        for net, _, _ in sorted(pins, key=lambda pin: pin[1]):
            if net not in self.nets:
                self.nets.append(net)
        self.track = {net: y0 + 450 + index * TRACK for index, net in enumerate(self.nets)}
        self.y0 = y0
        self.top = y0 + 300 + len(self.nets) * TRACK + 300

    def draw(self, sheet, risers):
        for net in self.nets:
            y = self.track[net]
            xs = [x for pin_net, x, _ in self.pins if pin_net == net]
            for pin_net, x, y_from in self.pins:
                if pin_net == net:
                    sheet.rect("met1", x - STRIP_M1, y_from - 100, x + STRIP_M1, y + 160)
                    via1_at(sheet, x, y)
            if net in risers:
                xs.append(risers[net])
                via2_at(sheet, risers[net], y)
            sheet.rect("met2", min(xs) - 185, y - 150, max(xs) + 185, y + 150)


def split_fingers(device, width_limit):
    probe = Mos(device, fingers=1)
    pitch = SD + probe.l
    most = max(1, (width_limit - PAD - SD) // pitch)
    pieces = math.ceil(device.nf / most)
    base, extra = divmod(device.nf, pieces)
    return [base + (1 if index < extra else 0) for index in range(pieces)]


def resistor_segments(device, height_limit, rail):
    """One body where it fits, else the fewest equal bodies on the 5 nm grid that fit, an even
    count when neither end is on the rail so that both ends are at the top."""
    total = nm(device.l)
    if total <= height_limit:
        return 1, device.nodes[1] == rail
    both_signals = rail not in device.nodes[:2]
    count = math.ceil(total / height_limit)
    while True:
        if (count % 2 == 0) == both_signals and (total // GRID) % count == 0:
            break
        count += 1
        if count > 400:
            raise LayoutError(f"{device.name}: no segment count divides {total} nm")
    # put a rail end at the bottom
    flip = both_signals or device.nodes[0] != rail
    return count, flip


def bias_plan(devices):
    """Bias rows from the bottom: code and timer logic, sink mirror, timer capacitor, resistors,
    copy and reference, filter capacitor. A device too wide for a row is split into pieces of
    whole fingers, which LVS merges back."""
    bits = sorted(int(name[4:]) for name in devices if name.startswith("Xbit") and name[4:].isdigit())
    groups = [
        ("n", [name for bit in bits for name in (f"Xcoden{bit}", f"Xdump{bit}", f"Xswitch{bit}")]
         + ["Xfast", "Xstartn", "Xidlen", "Xstopn", "Xreset"]),
        ("p", [f"Xcodep{bit}" for bit in bits] + ["Xstartp", "Xidlep", "Xstopp", "Xtimer"]),
        ("n", ["Xdiode", "Xbase"] + [f"Xbit{bit}" for bit in reversed(bits)]),
        ("n", ["Xtimer_cap"]),
        ("r", ["Xdiode_r", "Xbase_r"] + [f"Xbit{bit}_r" for bit in reversed(bits)]
         + ["Xshift", "Xcopy_r", "Xref_r", "Xfilter"]),
        ("p", ["Xcopy", "Xref"]),
        ("p", ["Xcap"]),
    ]
    rows = []
    for kind, names in groups:
        missing = [name for name in names if name not in devices]
        if missing:
            raise LayoutError(f"schematic has no {', '.join(missing)}")
        pieces = []
        if kind == "r":
            ordinary = [nm(devices[name].l) for name in names if nm(devices[name].l) <= nm(60)]
            height = max(ordinary + [nm(20)])
            for name in names:
                segments, flip = resistor_segments(devices[name], height, "vss")
                pieces.append(Resistor(devices[name], segments, flip))
                if segments > 1:
                    print(f"{name}: {segments} bodies of {pieces[-1].body / 1000:g} um in series, "
                          f"{pieces[-1].drawn_length / 1000:g} um in all")
        else:
            for name in names:
                device = devices[name]
                if MODELS[device.model][0] != "mos" or MODELS[device.model][1] != kind:
                    raise LayoutError(f"{name} does not belong in a {kind} row")
                split = split_fingers(device, ROW_WIDTH)
                pieces += [Mos(device, fingers=fingers) for fingers in split]
                if len(split) > 1:
                    print(f"{name}: {device.nf} fingers in pieces of {', '.join(map(str, split))}")
        row = []
        for piece in pieces:
            if row and Row(kind, row + [piece]).width() > ROW_WIDTH:
                rows.append(Row(kind, row))
                row = []
            row.append(piece)
        rows.append(Row(kind, row))
    return rows


POWER = 3000       # width of the vdd and vss risers


def bias_region(sheet, devices, up_nets, ports):
    """Rows and channels from y = 0 up, between the vss riser at the left edge and the vdd riser
    at the right. A net on several channels joins them on a met3 riser over its own pins; a port's
    riser goes down to the bottom edge, and those of up_nets go on past the top row."""
    rows = bias_plan(devices)
    print(f"bias: {len(rows)} rows")
    x_rows = POWER + 1000
    width = max(row.width() for row in rows)
    vss_x = (0, POWER)
    vdd_x = (x_rows + width + 1000, x_rows + width + 1000 + POWER)

    # place rows and channels
    y_rail = 1500
    channels = []
    for row in rows:
        span = (0, x_rows + row.width()) if row.rail == "vss" else (x_rows, vdd_x[1])
        row.draw(sheet, x_rows, y_rail, span)
        box = vss_x if row.rail == "vss" else vdd_x
        via(sheet, (box[0] + 200, y_rail, box[1] - 200, y_rail + RAIL), "met1", "met3")
        channel = Channel(row.pins, row.top + 200)
        channels.append(channel)
        y_rail = channel.top
    top = y_rail

    # place risers
    found = {}
    for channel in channels:
        for net in channel.nets:
            found.setdefault(net, []).append(channel)
    missing = [net for net in list(ports) + list(up_nets) if net not in found]
    if missing:
        raise LayoutError(f"no bias device on {', '.join(missing)}")
    wanted = [net for net in found if net not in ("vdd", "vss")
              and (len(found[net]) > 1 or net in ports or net in up_nets)]
    extent = {}
    for net in wanted:
        ys = [channel.track[net] for channel in found[net]]
        extent[net] = (0 if net in ports else min(ys) - 250,
                       top + 1000 if net in up_nets else max(ys) + 250)
    risers = {"vss": (vss_x[0] + vss_x[1]) // 2, "vdd": (vdd_x[0] + vdd_x[1]) // 2}
    taken = []
    for net in sorted(wanted, key=lambda net: extent[net][0] - extent[net][1]):
        xs = sorted(x for channel in found[net] for pin_net, x, _ in channel.pins if pin_net == net)
        x = snap(xs[len(xs) // 2])
        low, high = extent[net]
        step = 0
        while True:
            # try places either side of the middle pin, nearest first
            candidate = x + (step + 1) // 2 * RISER * (1 if step % 2 else -1)
            inside = x_rows + 200 <= candidate <= x_rows + width - 200
            clear = all(abs(candidate - other) >= RISER or high + 300 < other_low or low - 300 > other_high
                        for other, other_low, other_high in taken)
            if inside and clear:
                break
            step += 1
            if step > 2000:
                raise LayoutError(f"no place for the {net} riser")
        risers[net] = candidate
        taken.append((candidate, low, high))
        sheet.rect("met3", candidate - 200, low, candidate + 200, high)
        if net in ports:
            sheet.port("met3", (candidate - 200, 0, candidate + 200, 800), net)
    for channel in channels:
        channel.draw(sheet, risers)

    drawn = {piece.device.name for row in rows for piece in row.pieces}
    return {"top": top, "risers": risers, "vss_x": vss_x, "vdd_x": vdd_x,
            "right": vdd_x[1], "drawn": drawn, "rows": rows}


# ---------------------------------------------------------------------------
# Ring, injector and buffer

JOIN = (700, 1000)   # drain join bar beyond the gate bar, from the diffusion edge


def inverter_slice(sheet, pmos, nmos, x0, yp0, yn1, split=False, mirror=False, drains_out=False):
    """A pMOS over an nMOS, gate bars facing, gates on one vertical met1 line and drains on
    another. Mirrored, the gate pads are at the right. With drains_out, the outer strips on the
    pad side are drains and the nMOS is aligned to the far side, so that the far strips of both
    are sources that a mirrored neighbour can share."""
    p_exits = {"d": "bottom", "s": "top"} if split else None
    n_exits = {"d": "top", "s": "bottom"} if split else None
    side = "right" if mirror else "left"
    flip = mirror != drains_out
    p = Mos(pmos, gate_side="bottom", pad_side=side, flip=flip, exits=p_exits).draw(sheet, x0, yp0)
    n = Mos(nmos, gate_side="top", pad_side=side, flip=flip, exits=n_exits)
    if n.width > p.width:
        raise LayoutError(f"{nmos.name} is wider than {pmos.name}")
    xn0 = x0 + (p.width - n.width if flip else 0)
    n.reach = xn0 + 165 - p.gate_x if side == "left" else p.gate_x - xn0 - n.width + 165
    n.draw(sheet, xn0, yn1 - nm(nmos.finger))
    drain_x = n.roles("d")[-1 if flip else 0]["x"]
    p_bar = (yp0 - JOIN[1], yp0 - JOIN[0])
    n_bar = (yn1 + JOIN[0], yn1 + JOIN[1])
    for strip in p.roles("d"):
        p.extend(sheet, strip, p_bar[0] + 150)
    for strip in n.roles("d"):
        n.extend(sheet, strip, n_bar[1] - 150)
    p_xs = [strip["x"] for strip in p.roles("d")] + [drain_x]
    n_xs = [strip["x"] for strip in n.roles("d")]
    sheet.rect("met1", min(p_xs) - STRIP_M1, p_bar[0], max(p_xs) + STRIP_M1, p_bar[1])
    sheet.rect("met1", min(n_xs) - STRIP_M1, n_bar[0], max(n_xs) + STRIP_M1, n_bar[1])
    sheet.rect("met1", drain_x - 150, n_bar[0], drain_x + 150, p_bar[1])
    sheet.rect("met1", p.pad[0], n.pad[1], p.pad[2], p.pad[3])
    return {"p": p, "n": n, "gate_x": p.gate_x, "drain_x": drain_x}


def ring_stages(devices):
    stages = []
    index = 1
    while f"Xringp{index}" in devices:
        p, n = devices[f"Xringp{index}"], devices.get(f"Xringn{index}")
        if n is None:
            raise LayoutError(f"Xringp{index} has no Xringn{index}")
        if (p.nodes[0], p.nodes[1]) != (n.nodes[0], n.nodes[1]):
            raise LayoutError(f"stage {index}: pMOS and nMOS differ in input or output")
        stages.append((p, n))
        index += 1
    if len(stages) < 3 or len(stages) % 2 == 0:
        raise LayoutError(f"{len(stages)} ring stages")
    first = stages[0]
    for p, n in stages:
        if (p.model, p.w, p.l, p.nf, n.model, n.w, n.l, n.nf) != (
                first[0].model, first[0].w, first[0].l, first[0].nf,
                first[1].model, first[1].w, first[1].l, first[1].nf):
            raise LayoutError(f"{p.name}, {n.name}: ring stages differ in size")
    for (p, _), (q, _) in zip(stages, stages[1:] + stages[:1]):
        if p.nodes[0] != q.nodes[1]:
            raise LayoutError(f"{p.name} does not drive {q.name}")
    return stages


SLICE_GAP = 700    # between slice outlines, gate pads included
RING_GAP = 600     # between the p+ ring and the n+ ring where they pass between the rows
NODE_END = 160     # met2 beyond a node's end vias
NODE_SPACE = 500   # between node wires that share a level


def fold(count, last=None):
    """Stage indices from left to right: the ring folded back on itself, so that no node spans
    more than two slices, with the node that stage last drives (the final stage unless given)
    at the right end."""
    last = count - 1 if last is None else last
    order = []
    low, high = 0, count - 1
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return [(index + last + 1) % count for index in reversed(order)]


def slice_shape(pmos, nmos, mirror):
    """Gate and drain line x and the outline of a slice drawn at x = 0, from a scratch sheet."""
    scratch = Sheet()
    piece = inverter_slice(scratch, pmos, nmos, 0, 20000, 10000, split=True, mirror=mirror,
                           drains_out=True)
    edges = []
    for layer in ("diff", "poly", "li", "met1"):
        box = scratch.cell.bbox_per_layer(scratch.index[layer])
        edges += [box.left, box.right]
    return {"gate": piece["gate_x"], "drain": piece["drain_x"], "left": min(edges),
            "right": max(edges), "width": piece["p"].width}


def ring_plan(stages, last):
    """Slice places and mirroring, and each node's span and level. The first place holds a
    slice of its own, and the others pairs that share their source strips; the lone slice faces
    whichever way needs the fewest levels and then the shortest longest node."""
    order = fold(len(stages), last)
    shapes = {mirror: slice_shape(*stages[0], mirror) for mirror in (False, True)}
    best = None
    for lone in (False, True):
        mirrors = [lone] + [pos % 2 == 0 for pos in range(1, len(stages))]
        x0s = [-shapes[lone]["left"]]
        right = x0s[0] + shapes[lone]["right"]
        for pos in range(1, len(stages), 2):
            x0 = right + SLICE_GAP - shapes[False]["left"]
            x0s += [x0, x0 + shapes[False]["width"] - SD]
            right = x0s[-1] + shapes[True]["right"]
        place = {stage: (x0s[pos], mirrors[pos]) for pos, stage in enumerate(order)}
        spans = {}
        for index, (p, _) in enumerate(stages):
            after = (index + 1) % len(stages)
            x_from = place[index][0] + shapes[place[index][1]]["drain"]
            x_to = place[after][0] + shapes[place[after][1]]["gate"]
            spans[p.nodes[0]] = (min(x_from, x_to) - NODE_END, max(x_from, x_to) + NODE_END)

        # give each node the lowest level where it clears the others
        levels = {}
        ends = []
        for net in sorted(spans, key=lambda net: spans[net][0]):
            for level, end in enumerate(ends):
                if end + NODE_SPACE <= spans[net][0]:
                    break
            else:
                level = len(ends)
                ends.append(None)
            levels[net] = level
            ends[level] = spans[net][1]
        lengths = [high - low for low, high in spans.values()]
        score = (len(ends), max(lengths), max(lengths) - min(lengths))
        if best is None or score < best[0]:
            best = (score, place, spans, levels, right)
    return best[1:]


def pad_nodes(spans, levels, first):
    """Lengthen every node's wire to the longest with a free end, towards the right for first
    (the buffer's node) and towards the left for the others where there is room."""
    target = max(high - low for low, high in spans.values())
    padded = dict(spans)

    def clear(net, low, high):
        return all(other == net or levels[other] != levels[net]
                   or high + NODE_SPACE <= padded[other][0] or padded[other][1] + NODE_SPACE <= low
                   for other in padded)

    for net in sorted(spans, key=lambda net: spans[net][1] - spans[net][0]):
        low, high = padded[net]
        extra = target - (high - low)
        if not extra:
            continue
        tries = [(low, high + extra), (low - extra, high)]
        if net != first:
            tries.reverse()
        for candidate in tries:
            if clear(net, *candidate):
                padded[net] = candidate
                break
        else:
            raise LayoutError(f"no room to lengthen {net}")
    return padded


def ring_block(sheet, devices, xr0, yb):
    """The stage slices folded into one row, every node on an equal met2 wire between its drain
    and gate lines, the nMOS sources on a short tail bar fed from below by the injector's drains,
    an n+ ring on vdd round the pMOS and a p+ ring on vss round the nMOS and the injector."""
    stages = ring_stages(devices)
    injector = devices["Xinjector"]
    probe_p, probe_n = Mos(stages[0][0]), Mos(stages[0][1])
    if probe_p.nf % 2 == 0 or probe_n.nf % 2 == 0:
        raise LayoutError("ring stages with an even finger count cannot share their sources")
    probe_i = Mos(injector)
    first = devices["Xcouplebuf"].nodes[0]
    drivers = [index for index, (p, _) in enumerate(stages) if p.nodes[0] == first]
    if not drivers:
        raise LayoutError(f"Xcouplebuf top plate on {first}, not a ring node")
    place, spans, levels, width = ring_plan(stages, drivers[0])
    padded = pad_nodes(spans, levels, first)

    # Keep the lone slice's outer tail strip 1.5 um from the guard ring, whose li would
    # otherwise add to the tail's load.
    x_left = xr0 + TAP + 1500
    xr1 = x_left + width + 700 + TAP
    print(f"ring: {len(stages)} slices folded into {width / 1000:g} um, node wires of "
          f"{(max(high - low for low, high in padded.values()) - 2 * NODE_END) / 1000:g} um on "
          f"{max(levels.values()) + 1} levels")

    # set heights from the bottom
    yi0 = yb + TAP + 1600
    yi1 = yi0 + probe_i.fw
    tail = (yi1 + 600, yi1 + 900)
    yn0 = tail[1] + 400
    yn1 = yn0 + probe_n.fw
    y_pr = yn1 + 1100 + TAP
    y_nr = y_pr + RING_GAP
    yp0 = y_nr + TAP + 1300
    yp1 = yp0 + probe_p.fw
    y_top = yp1 + 600 + TAP
    level_y = [y_pr - TAP // 2, y_nr + TAP // 2]
    if max(levels.values()) >= len(level_y):
        raise LayoutError("ring nodes need more than two levels")
    track = {net: level_y[level] for net, level in levels.items()}

    # draw guard rings
    tap_ring(sheet, (xr0, yb, xr1, y_pr), "p", ("bottom", "left", "right"))
    tap_ring(sheet, (xr0, y_nr, xr1, y_top), "n", ("top", "left", "right"))
    sheet.rect("nwell", xr0 - 180, y_nr - 180, xr1 + 180, y_top + 180)

    # draw stages
    slices = []
    for index, (p, n) in enumerate(stages):
        x0, mirror = place[index]
        piece = inverter_slice(sheet, p, n, x_left + x0, yp0, yn1, split=True, mirror=mirror,
                               drains_out=True)
        for strip in piece["p"].roles("s"):
            piece["p"].extend(sheet, strip, yp1 + 800)
        for strip in piece["n"].roles("s"):
            piece["n"].extend(sheet, strip, tail[0] + 150)
        slices.append(piece)
    for row, implant, y0, y1 in (("p", "psdm", yp0, yp1), ("n", "nsdm", yn0, yn1)):
        x0 = min(piece[row].x0 for piece in slices)
        x1 = max(piece[row].x0 + piece[row].width for piece in slices)
        sheet.rect(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)

    # Bridge the npc of gate bars that meet over a shared source, where the gap is under the
    # npc spacing.
    edges = {piece["p"].x0 + piece["p"].width - SD for piece in slices}
    for piece in slices:
        if piece["p"].x0 in edges:
            for mos in (piece["p"], piece["n"]):
                sheet.rect("npc", mos.x0 - 100, mos.npc_y[0], mos.x0 + SD + 100, mos.npc_y[1])

    # Draw the injector and tail bar. Only the injector's drains are strapped on half their
    # length, because li resistance in its sources would degenerate it.
    xs = [piece["n"].x0 for piece in slices] + [piece["n"].x0 + piece["n"].width for piece in slices]
    centre = (min(xs) + max(xs)) // 2
    inj = Mos(injector, gate_side="bottom", exits={"d": "top"})
    inj.draw(sheet, snap(centre - probe_i.width // 2), yi0)
    for strip in inj.roles("d"):
        inj.extend(sheet, strip, tail[0] + 150)
    source_bar = (yi0 - JOIN[1], yi0 - JOIN[0])
    for strip in inj.roles("s"):
        inj.extend(sheet, strip, source_bar[0] + 150)
    xs = [strip["x"] for strip in inj.roles("s")]
    source_box = (min(xs) - STRIP_M1, source_bar[0], max(xs) + STRIP_M1, source_bar[1])
    sheet.rect("met1", *source_box)
    xs = [strip["x"] for strip in inj.roles("d")]
    xs += [strip["x"] for piece in slices for strip in piece["n"].roles("s")]
    sheet.rect("met1", min(xs) - STRIP_M1, tail[0], max(xs) + STRIP_M1, tail[1])

    # draw node wires
    for piece, (p, _) in zip(slices, stages):
        via1_at(sheet, piece["gate_x"], track[p.nodes[1]])
        via1_at(sheet, piece["drain_x"], track[p.nodes[0]])
    for net, (low, high) in padded.items():
        y = track[net]
        sheet.rect("met2", x_left + low, y - 150, x_left + high, y + 150)

    # take the buffer's node past the ring's right side onto a met2-to-met4 stack
    y = track[first]
    end_x = max(xr1 + 650, x_left + padded[first][1] + 250)
    sheet.rect("met2", x_left + padded[first][1] - 300, y - 150, end_x, y + 150)
    via(sheet, (end_x - 250, y - 250, end_x + 250, y + 250), "met2", "met4")

    return {"end_x": end_x, "xr": (xr0, xr1), "yb": yb, "y_pr": y_pr, "y_nr": y_nr, "y_top": y_top,
            "yp0": yp0, "yp1": yp1, "yn1": yn1, "track": track,
            "injector": inj, "source_box": source_box, "stages": stages, "slices": slices,
            "vdd_rail": (yp1 + 600, yp1 + 2100)}


def top_region(sheet, devices, bias):
    """Bypass capacitor over the bias rows, the ring block over it, the coupling capacitor and
    gate resistor at its left, the buffer at its right."""
    base = bias["top"]
    risers = bias["risers"]
    right = bias["right"]

    # set places
    couple = devices["Xcouple"]
    couple_capm_x = 200
    gate_x = couple_capm_x + nm(couple.w) + 2000
    xr0 = gate_x + 2500
    bypass = devices["Xbypass"]
    bypass_x = xr0 - 500
    bypass_y = base + 2800
    bypass_plate_top = bypass_y + nm(bypass.l) + 200
    yb = bypass_plate_top + 2500

    ring = ring_block(sheet, devices, xr0, yb)
    inj = ring["injector"]
    route_y = (inj.pad[1] + inj.pad[3]) // 2

    # draw bypass capacitor and its ties
    byp = mim(sheet, bypass, bypass_x, bypass_y)
    sheet.rect("met3", 0, bypass_y - 200, bypass_x, bypass_y + 1800)
    vss_top = bypass_y + 1800
    sheet.rect("met3", bias["vss_x"][0], 0, bias["vss_x"][1], vss_top)
    sheet.rect("met1", xr0, yb, ring["xr"][1], yb + TAP)
    sheet.rect("met3", xr0, byp["bottom"][3] - 100, xr0 + 3000, yb + TAP)
    via(sheet, (xr0, yb, xr0 + 3000, yb + TAP), "met1", "met3")
    source = via(sheet, ring["source_box"], "met1", "met4")
    centre = (source[0] + source[2]) // 2
    sheet.rect("met4", centre - 500, byp["top"][3] - 500, centre + 500, source[3])

    # join the sink DAC's source riser
    x = risers[inj.net("s")]
    landing = via(sheet, (x - 250, base + 450, x + 250, base + 950), "met3", "met4")
    sheet.rect("met4", byp["top"][0] + 1000, landing[1], landing[2], landing[3])
    sheet.rect("met4", byp["top"][0] + 1000, landing[1], byp["top"][0] + 2000, byp["top"][1] + 500)

    # draw coupling capacitor, its bottom plate on the tank input at the left edge
    cap = mim(sheet, couple, couple_capm_x, yb - 900)
    sheet.port("met3", (0, cap["bottom"][1], 1000, cap["bottom"][3]), couple.nodes[1])

    # route gate between vss shields over a vss plane
    via1_at(sheet, inj.gate_x, route_y)
    sheet.rect("met2", gate_x - 250, route_y - 150, inj.pad[2] + 100, route_y + 150)
    via(sheet, (gate_x - 250, route_y - 250, gate_x + 250, route_y + 250), "met2", "met4")
    sheet.rect("met4", cap["top"][2] - 500, route_y - 250, gate_x + 250, route_y + 250)
    for offset in (-600, 600):
        sheet.rect("met2", gate_x - 250, route_y + offset - 150, inj.pad[0] - 500, route_y + offset + 150)
        via1_at(sheet, xr0 + TAP // 2, route_y + offset)
    sheet.rect("met1", gate_x + 600, route_y - 750, xr0 + TAP, route_y + 750)
    sheet.rect("met1", xr0, route_y - 750, inj.pad[0] - 200, route_y + 750)

    # draw gate resistor under the gate node and feed it from the bias riser
    gateres = devices["Xgateres"]
    if inj.net("g") not in gateres.nodes[:2]:
        raise LayoutError("Xgateres does not reach the injector gate")
    bias_net = [net for net in gateres.nodes[:2] if net != inj.net("g")][0]
    flip = gateres.nodes[0] == inj.net("g")
    resistor = Resistor(gateres, 1, flip)
    top_head = route_y - 1500
    resistor.draw(sheet, snap(gate_x - resistor.w // 2), top_head - resistor.height)
    heads = {net: box for (box, _), net in zip(resistor.terminals, gateres.nodes[:2])}
    gate_head = heads[inj.net("g")]
    bias_head = heads[bias_net]
    via1_at(sheet, gate_x, route_y)
    sheet.rect("met1", gate_x - STRIP_M1, gate_head[1], gate_x + STRIP_M1, route_y + 160)
    bias_y = (bias_head[1] + bias_head[3]) // 2
    via1_at(sheet, gate_x, bias_y)
    x = risers[bias_net]
    sheet.rect("met2", min(gate_x, x) - 185, base + 550, max(gate_x, x) + 185, base + 850)
    via2_at(sheet, x, base + 700)
    sheet.rect("met2", gate_x - 150, base + 550, gate_x + 150, bias_y + 160)

    # draw the buffer's coupling capacitor at the end of ring1's track
    couple_buf = devices["Xcouplebuf"]
    ring1 = couple_buf.nodes[0]
    if ring1 not in ring["track"]:
        raise LayoutError(f"Xcouplebuf top plate on {ring1}, not a ring node")
    y_mid = ring["track"][ring1]
    capm_x = ring["end_x"] + 250 + 1600
    small = mim(sheet, couple_buf, capm_x, y_mid - nm(couple_buf.l) // 2, patch=1400)
    sheet.rect("met4", ring["end_x"] - 250, y_mid - 250, small["top"][0] + 500, y_mid + 250)
    plate_right = small["bottom"][2]
    sheet.rect("met3", plate_right - 100, y_mid - 400, plate_right + 900, y_mid + 400)
    via2_at(sheet, plate_right + 550, y_mid)

    first_x = plate_right + 900 + 1500 + PAD
    inverters = []
    x = first_x
    for pname, nname in (("Xbuf1p", "Xbuf1n"), ("Xbuf2p", "Xbuf2n")):
        p, n = devices[pname], devices[nname]
        piece = inverter_slice(sheet, p, n, x, ring["yp0"], ring["yn1"])
        inverters.append(piece)
        x += max(Mos(p).width, Mos(n).width) + PAD + 700
    buffer_x1 = x - PAD - 700 + 400
    buffer_x0 = first_x - PAD - 400

    # tie buffer and ring to the supplies
    vdd_rail = ring["vdd_rail"]
    for piece in inverters:
        for strip in piece["p"].roles("s"):
            piece["p"].extend(sheet, strip, vdd_rail[0] + 200)
    tap_strip(sheet, (buffer_x0, vdd_rail[0], buffer_x1, vdd_rail[0] + TAP), "n")
    sheet.rect("nwell", buffer_x0 - 400, ring["yp0"] - 400, buffer_x1 + 400, vdd_rail[0] + TAP + 180)
    bottom = min(piece["n"].y0 for piece in inverters)
    y_tap = bottom - 1000 - TAP
    tap_strip(sheet, (buffer_x0, y_tap, buffer_x1, y_tap + TAP), "p")
    sheet.rect("met1", ring["xr"][1] - TAP, y_tap - 300, buffer_x1, y_tap + TAP + 300)
    for piece in inverters:
        for strip in piece["n"].roles("s"):
            piece["n"].extend(sheet, strip, y_tap + 200)
    via(sheet, (ring["xr"][0], vdd_rail[0], bias["vdd_x"][0] - 200, vdd_rail[1]), "met1", "met2")
    sheet.rect("met1", bias["vdd_x"][0] - 300, vdd_rail[0], right, vdd_rail[1])
    sheet.rect("met2", bias["vdd_x"][0] - 300, vdd_rail[0], right, vdd_rail[1])
    via(sheet, (bias["vdd_x"][0] + 200, vdd_rail[0], bias["vdd_x"][1] - 200, vdd_rail[1]), "met1", "met3")
    sheet.rect("met3", bias["vdd_x"][0], 0, bias["vdd_x"][1], vdd_rail[1])

    # route buffer nets
    one, two = inverters
    via1_at(sheet, one["gate_x"], y_mid)
    sheet.rect("met2", plate_right + 300, y_mid - 150, one["gate_x"] + 160, y_mid + 150)
    via1_at(sheet, one["drain_x"], y_mid)
    via1_at(sheet, two["gate_x"], y_mid)
    sheet.rect("met2", one["drain_x"] - 160, y_mid - 150, two["gate_x"] + 160, y_mid + 150)
    via1_at(sheet, two["drain_x"], y_mid)
    sheet.rect("met2", two["drain_x"] - 160, y_mid - 150, right, y_mid + 150)
    sheet.port("met2", (right - 1000, y_mid - 150, right, y_mid + 150), two["p"].net("d"))

    # draw self-bias resistor under the buffer, its bufin end leftmost
    selfbias = devices["Xselfbias"]
    bufin = one["p"].net("g")
    room = y_tap - 1500 - (ring["yb"] + 1500) - 2 * Resistor.HEAD
    segments, flip = resistor_segments(selfbias, room, "vss")
    resistor = Resistor(selfbias, segments, flip, reverse=selfbias.nodes[0] != bufin)
    bufin_x = plate_right + 1000
    resistor.draw(sheet, snap(bufin_x - resistor.w // 2), y_tap - 1500 - resistor.height)
    ends = {net: box for (box, _), net in zip(resistor.terminals, selfbias.nodes[:2])}
    buf = one["p"].net("d")
    for net, box in ends.items():
        cx = snap((box[0] + box[2]) // 2)
        cy = box[3] - 300
        via1_at(sheet, cx, cy)
        if net == bufin:
            sheet.rect("met2", cx - 150, cy - 160, cx + 150, y_mid + 150)
        elif net == buf:
            target = snap((one["drain_x"] + two["gate_x"]) // 2)
            jog = y_tap - 800
            sheet.rect("met2", cx - 150, cy - 160, cx + 150, jog + 150)
            sheet.rect("met2", min(cx, target) - 150, jog - 150, max(cx, target) + 150, jog + 150)
            sheet.rect("met2", target - 150, jog - 150, target + 150, y_mid + 150)
        else:
            raise LayoutError(f"Xselfbias end on {net}")

    drawn = {"Xcouple", "Xbypass", "Xgateres", "Xcouplebuf", "Xselfbias", "Xinjector",
             "Xbuf1p", "Xbuf1n", "Xbuf2p", "Xbuf2n"}
    drawn |= {device.name for stage in ring["stages"] for device in stage}
    return {"drawn": drawn, "top": ring["y_top"] + 2000, "ring": ring}


# ---------------------------------------------------------------------------
# The cell

def build(devices, ports):
    sheet = Sheet()
    injector, gateres = devices["Xinjector"], devices["Xgateres"]
    up_nets = (injector.nodes[2], [net for net in gateres.nodes[:2] if net != injector.nodes[1]][0])
    edge_ports = {"vdd", "vss", devices["Xcouple"].nodes[1], devices["Xbuf2p"].nodes[0]}
    bias = bias_region(sheet, devices, up_nets, [port for port in ports if port not in edge_ports])
    top = top_region(sheet, devices, bias)

    sheet.port("met3", (bias["vss_x"][0], 0, bias["vss_x"][1], 800), "vss")
    sheet.port("met3", (bias["vdd_x"][0], 0, bias["vdd_x"][1], 800), "vdd")

    drawn = bias["drawn"] | top["drawn"]
    undrawn = sorted(set(devices) - drawn)
    if undrawn:
        raise LayoutError(f"not drawn: {', '.join(undrawn)}")
    labelled = {shape.text.string for layer in sheet.layout.layer_indexes()
                for shape in sheet.cell.shapes(layer).each() if shape.is_text()}
    unlabelled = sorted(set(ports) - labelled)
    if unlabelled:
        raise LayoutError(f"ports with no label: {', '.join(unlabelled)}")
    return sheet, bias, top


def picture(gds, png):
    view = kit_view(gds)
    box = view.active_cellview().cell.dbbox()
    height = 1200
    view.save_image(str(png), max(300, round(height * 1.1 * box.width() / box.height())), height)
    tag_png(png, "Generated by layout/hogard_ilfd.py from spice/hogard_ilfd.spice")


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: hogard_ilfd.py OUT.gds OUT.png [SCHEMATIC]")
        return 2
    if db is None:
        print("hogard_ilfd.py needs the klayout module")
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    schematic = Path(argv[3]) if len(argv) == 4 else SCHEMATIC
    ports, devices = read_schematic(schematic.read_text())
    print(f"drawing {CELL}: {len(devices)} devices from {schematic}")
    sheet, bias, top = build(devices, ports)
    gds.parent.mkdir(parents=True, exist_ok=True)
    sheet.layout.write(str(gds))
    box = sheet.cell.bbox()
    print(f"wrote {gds}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    png.parent.mkdir(parents=True, exist_ok=True)
    picture(gds, png)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
