from dataclasses import dataclass, field

import klayout.db as db

from etchloop import rules
from etchloop.layers import LAYERS, nm

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
LIBRARY = "etchloop_devices"


@dataclass
class Plan:
    """Where a device's shapes go, relative to its diffusion's lower left corner."""

    kind: str
    w: float
    l: float
    fingers: int
    gates: list = field(default_factory=list)
    regions: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    length: float = 0.0

    @property
    def model(self):
        return MODELS[self.kind]


def _count(w, enclosure):
    size, space = rules.drawn("licon.1"), rules.drawn("licon.2")
    return max(1, int((w - 2 * enclosure + space + 1e-9) // (size + space)))


def licon_column(w, enclosure):
    """Centres of the licons stacked across a diffusion node of width w."""
    size, space = rules.drawn("licon.1"), rules.drawn("licon.2")
    count = _count(w, enclosure)
    span = count * size + (count - 1) * space
    if span + 2 * enclosure > w + 1e-9:
        raise ValueError(f"no licon fits in a diffusion {w} um wide")
    # start on the 5 nm grid, so that a W of an odd number of steps leaves the
    # extra 5 nm above the column instead of splitting it into half steps
    first = _snap_down((w - span) / 2) + size / 2
    return [round(first + k * (size + space), 4) for k in range(count)]


def _snap_down(value):
    return round(int(round(value / 0.005, 6)) * 0.005, 3)


def plan(kind, w, l, fingers, bare=()):
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}")
    if fingers < 1:
        raise ValueError("a device needs at least one finger")
    if l < rules.drawn("hvpoly.13") - 1e-9:
        raise ValueError(f"thick-oxide gates are at least {rules.drawn('hvpoly.13')} um long, not {l}")
    size = rules.drawn("licon.1")
    to_gate = rules.drawn("licon.11")
    inner = rules.drawn("licon.5a")
    outer = rules.drawn("licon.5c")
    # a node at the end of the diffusion takes the wider enclosure on the side
    # where it costs no contact: across the width if the count holds, else along
    if _count(w, outer) == _count(w, inner):
        end_across, end_along = outer, inner
    else:
        end_across, end_along = inner, outer
    end = to_gate + size + end_along
    middle = 2 * to_gate + size
    device = Plan(kind, w, l, fingers)
    x = 0.0
    for region in range(fingers + 1):
        span = end if region in (0, fingers) else middle
        x1 = x
        x2 = x + span
        if region == 0:
            centre = x2 - to_gate - size / 2
            across = end_across
        elif region == fingers:
            centre = x1 + to_gate + size / 2
            across = end_across
        else:
            centre = (x1 + x2) / 2
            across = inner
        device.regions.append((x1, x2, centre))
        # a bare region takes its contacts from the diffusion it is merged with
        device.contacts.append([] if region in bare else [(centre, y) for y in licon_column(w, across)])
        x = x2
        if region < fingers:
            device.gates.append((x, x + l))
            x += l
    device.length = x
    return device


def draw(cell, layout, device, origin=(0.0, 0.0)):
    """Draw diffusion, gates with their end caps, licons and li1 straps."""
    ox, oy = origin

    def box(name, x1, y1, x2, y2):
        layer = layout.layer(*LAYERS[name])
        cell.shapes(layer).insert(db.Box(nm(_snap(ox + x1)), nm(_snap(oy + y1)), nm(_snap(ox + x2)), nm(_snap(oy + y2))))

    w = device.w
    box("diff", 0, 0, device.length, w)
    cap = rules.drawn("poly.8")
    for x1, x2 in device.gates:
        box("poly", x1, -cap, x2, w + cap)
    half = rules.drawn("licon.1") / 2
    for column in filter(None, device.contacts):
        for x, y in column:
            box("licon1", x - half, y - half, x + half, y + half)
        box("li1", *strap(column))


def strap(column):
    """The li1 over a column of licons: x1, y1, x2, y2."""
    half = rules.drawn("licon.1") / 2
    side, over = rules.margin("li.5"), rules.drawn("li.5")
    x = column[0][0]
    return (x - half - side, column[0][1] - half - over, x + half + side, column[-1][1] + half + over)


def _snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Fet(db.PCellDeclarationHelper):
    """A thick-oxide MOSFET of the kit with W, L and fingers."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n for nfet_g5v0d10v5, p for pfet_g5v0d10v5", default="n")
        self.param("w", self.TypeDouble, "width of one finger (um)", default=0.75)
        self.param("l", self.TypeDouble, "gate length (um)", default=0.5)
        self.param("fingers", self.TypeInt, "fingers", default=1)
        self.param("bare", self.TypeString, "regions drawn without contacts, as comma-separated indices", default="")

    def display_text_impl(self):
        return f"{MODELS.get(self.kind, self.kind)} w={self.w} l={self.l} nf={self.fingers}"

    def coerce_parameters_impl(self):
        if self.l < 0.5:
            raise ValueError("thick-oxide gates are at least 0.5 um long")

    def produce_impl(self):
        draw(self.cell, self.layout, plan(self.kind, self.w, self.l, self.fingers, regions(self.bare)))


class Devices(db.Library):
    def __init__(self):
        self.description = "etchloop thick-oxide devices"
        self.layout().register_pcell("fet", Fet())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = Devices()
    return _library


def regions(text):
    return tuple(int(word) for word in text.split(",") if word.strip())


def place(canvas, kind, w, l, fingers, x, y, bare=()):
    """Instantiate the PCell with its diffusion's lower left corner at (x, y)."""
    lib = library()
    parameters = {"kind": kind, "w": w, "l": l, "fingers": fingers, "bare": ",".join(str(region) for region in bare)}
    variant = canvas.layout.add_pcell_variant(lib, lib.layout().pcell_id("fet"), parameters)
    canvas.cell.insert(db.CellInstArray(variant, db.Trans(nm(_snap(x)), nm(_snap(y)))))
    device = plan(kind, w, l, fingers, bare)
    return Placed(device, x, y)


@dataclass
class Placed:
    device: Plan
    x: float
    y: float

    def gate(self, finger):
        x1, x2 = self.device.gates[finger]
        return (self.x + x1, self.x + x2)

    def region(self, index):
        x1, x2, centre = self.device.regions[index]
        return (self.x + x1, self.x + x2, self.x + centre)

    def contacts(self, index):
        return [(self.x + x, self.y + y) for x, y in self.device.contacts[index]]

    def strap(self, index):
        """The li1 strap over a node's licons: x1, y1, x2, y2."""
        return strap(self.contacts(index))

    @property
    def top(self):
        return self.y + self.device.w

    @property
    def right(self):
        return self.x + self.device.length

    def manifest(self, name):
        return [
            {"device": name, "finger": k, "model": self.device.model, "w": self.device.w, "l": self.device.l,
             "gate_x": round(self.x + (x1 + x2) / 2, 4), "gate_y": round(self.y + self.device.w / 2, 4)}
            for k, (x1, x2) in enumerate(self.device.gates)
        ]
