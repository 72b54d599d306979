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
    widths: tuple
    l: float
    fingers: int
    gates: list = field(default_factory=list)
    regions: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    # the diffusion's top, left to right, as (x1, x2, height)
    outline: list = field(default_factory=list)
    length: float = 0.0

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def w(self):
        """The widest finger's W, which is the height of the diffusion."""
        return max(self.widths)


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


def widths_of(w, fingers):
    """One W a finger, from a single W for every finger or a sequence of them."""
    if isinstance(w, (int, float)):
        return (float(w),) * fingers
    widths = tuple(float(value) for value in w)
    if len(widths) != fingers:
        raise ValueError(f"{len(widths)} widths given for {fingers} fingers")
    return widths


def _ends(w):
    # a node at the end of the diffusion takes the wider enclosure on the side
    # where it costs no contact: across the width if the count holds, else along
    inner, outer = rules.drawn("licon.5a"), rules.drawn("licon.5c")
    if _count(w, outer) == _count(w, inner):
        return outer, inner
    return inner, outer


def _step(narrow, wide):
    """A node between fingers of two widths: its length, the step's and the column's distance from the narrower gate, and the column.

    The step keeps poly.4 from the narrower gate's end cap and leaves poly.7
    of the full width before the wider gate. The column stands at licon.11
    from the wider gate. It holds as many licons as the wider part allows,
    and clears the step by licon.5c, where that is more than the narrower
    part holds; otherwise it is the narrower part's column, which lies below
    the step.
    """
    size, to_gate, inner = rules.drawn("licon.1"), rules.drawn("licon.11"), rules.drawn("licon.5a")
    step = rules.drawn("poly.4")
    length = max(2 * to_gate + size, step + rules.drawn("poly.7"))
    column = licon_column(narrow, inner)
    if _count(wide, inner) > len(column):
        column = licon_column(wide, inner)
        length = max(length, step + rules.drawn("licon.5c") + size + to_gate)
    length = round(length, 4)
    return length, step, round(length - to_gate - size / 2, 4), column


def plan(kind, w, l, fingers, bare=()):
    """A device of one L whose fingers take W from `w`, one W for all or one a finger."""
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}")
    if fingers < 1:
        raise ValueError("a device needs at least one finger")
    if l < rules.drawn("hvpoly.13") - 1e-9:
        raise ValueError(f"thick-oxide gates are at least {rules.drawn('hvpoly.13')} um long, not {l}")
    widths = widths_of(w, fingers)
    size = rules.drawn("licon.1")
    to_gate = rules.drawn("licon.11")
    inner = rules.drawn("licon.5a")
    middle = 2 * to_gate + size
    device = Plan(kind, widths, l, fingers)
    spans = []
    x = 0.0
    for region in range(fingers + 1):
        x1 = x
        if region == 0:
            across, along = _ends(widths[0])
            x2 = x1 + to_gate + size + along
            centre = x2 - to_gate - size / 2
            column = licon_column(widths[0], across)
            spans.append((x1, x2, widths[0]))
        elif region == fingers:
            across, along = _ends(widths[-1])
            x2 = x1 + to_gate + size + along
            centre = x1 + to_gate + size / 2
            column = licon_column(widths[-1], across)
            spans.append((x1, x2, widths[-1]))
        elif widths[region - 1] == widths[region]:
            x2 = x1 + middle
            centre = (x1 + x2) / 2
            column = licon_column(widths[region], inner)
            spans.append((x1, x2, widths[region]))
        else:
            left, right = widths[region - 1], widths[region]
            length, step, offset, column = _step(min(left, right), max(left, right))
            x2 = x1 + length
            if left < right:
                spans += [(x1, x1 + step, left), (x1 + step, x2, right)]
                centre = x1 + offset
            else:
                spans += [(x1, x2 - step, left), (x2 - step, x2, right)]
                centre = x2 - offset
        device.regions.append((x1, x2, centre))
        # a bare region takes its contacts from the diffusion it is merged with
        device.contacts.append([] if region in bare else [(centre, y) for y in column])
        x = x2
        if region < fingers:
            device.gates.append((x, x + l))
            spans.append((x, x + l, widths[region]))
            x += l
    device.length = x
    for x1, x2, height in spans:
        if device.outline and device.outline[-1][2] == height:
            device.outline[-1] = (device.outline[-1][0], x2, height)
        else:
            device.outline.append((x1, x2, height))
    return device


def draw(cell, layout, device, origin=(0.0, 0.0)):
    """Draw diffusion, gates with their end caps, licons and li1 straps."""
    ox, oy = origin

    def point(x, y):
        return db.Point(nm(_snap(ox + x)), nm(_snap(oy + y)))

    def box(name, x1, y1, x2, y2):
        layer = layout.layer(*LAYERS[name])
        cell.shapes(layer).insert(db.Box(point(x1, y1), point(x2, y2)))

    corners = [point(0, 0), point(device.length, 0)]
    for x1, x2, height in reversed(device.outline):
        corners += [point(x2, height), point(x1, height)]
    diffusion = db.Polygon(corners)
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(diffusion.bbox() if diffusion.is_box() else diffusion)
    cap = rules.drawn("poly.8")
    for (x1, x2), w in zip(device.gates, device.widths):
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
    """A thick-oxide MOSFET of the kit with W, L and fingers, or with a W for each finger."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n for nfet_g5v0d10v5, p for pfet_g5v0d10v5", default="n")
        self.param("w", self.TypeDouble, "width of one finger (um)", default=0.75)
        self.param("l", self.TypeDouble, "gate length (um)", default=0.5)
        self.param("fingers", self.TypeInt, "fingers", default=1)
        self.param("bare", self.TypeString, "regions drawn without contacts, as comma-separated indices", default="")
        self.param("widths", self.TypeString, "width of each finger (um), comma-separated, in place of w", default="")

    def display_text_impl(self):
        w = self.widths or self.w
        return f"{MODELS.get(self.kind, self.kind)} w={w} l={self.l} nf={self.fingers}"

    def coerce_parameters_impl(self):
        if self.l < 0.5:
            raise ValueError("thick-oxide gates are at least 0.5 um long")

    def produce_impl(self):
        w = numbers(self.widths) or self.w
        draw(self.cell, self.layout, plan(self.kind, w, self.l, self.fingers, regions(self.bare)))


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


def numbers(text):
    return tuple(float(word) for word in text.split(",") if word.strip())


def place(canvas, kind, w, l, fingers, x, y, bare=()):
    """Instantiate the PCell with its diffusion's lower left corner at (x, y); w is one W for every finger or a W a finger."""
    device = plan(kind, w, l, fingers, bare)
    lib = library()
    parameters = {"kind": kind, "w": device.w, "l": l, "fingers": fingers, "bare": ",".join(str(region) for region in bare)}
    if len(set(device.widths)) > 1:
        parameters["widths"] = ",".join(f"{value:g}" for value in device.widths)
    variant = canvas.layout.add_pcell_variant(lib, lib.layout().pcell_id("fet"), parameters)
    canvas.cell.insert(db.CellInstArray(variant, db.Trans(nm(_snap(x)), nm(_snap(y)))))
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
        """The top of the diffusion, over its widest finger."""
        return self.y + self.device.w

    def finger_top(self, finger):
        """The top of the diffusion under one finger's gate."""
        return self.y + self.device.widths[finger]

    @property
    def right(self):
        return self.x + self.device.length

    def manifest(self, name):
        return [
            {"device": name, "finger": k, "model": self.device.model, "w": w, "l": self.device.l,
             "gate_x": round(self.x + (x1 + x2) / 2, 4), "gate_y": round(self.y + w / 2, 4)}
            for k, ((x1, x2), w) in enumerate(zip(self.device.gates, self.device.widths))
        ]
