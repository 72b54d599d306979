import klayout.db as db

from etchloop import template
from etchloop.cells import SUPPLIES, ports
from etchloop.layers import DBU, LAYERS

GENERATOR = "etchloop.views"
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
USES = {"VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}


def _region(cell, name):
    layer = cell.layout().find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def _rects(region):
    """Decompose a merged region into rectangles, in um, sorted for a stable file."""
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        box = polygon.bbox()
        boxes.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return sorted(boxes)


def _pin_shapes(cell, layer):
    """Each labelled pin shape on a layer, as {net: region}."""
    pins = {}
    labels = cell.layout().find_layer(*LAYERS[f"{layer}.label"])
    shapes = _region(cell, f"{layer}.pin")
    if labels is None:
        return pins
    for text in cell.shapes(labels).each():
        if not text.is_text():
            continue
        point = db.Point(text.text_pos.x, text.text_pos.y)
        hit = db.Region([p for p in shapes.each() if p.inside(point) or p.bbox().contains(point)])
        if hit.is_empty():
            raise ValueError(f"label {text.text_string} on {layer} has no pin shape under it")
        pins.setdefault(text.text_string, db.Region()).insert(hit)
    return pins


def lef(name, module, cell):
    width = round(_region(cell, "prboundary").bbox().width() * DBU, 3)
    kind = name.split("__", 1)[1].rsplit("_", 1)[0]
    pins = {}
    for layer in ("li1", "met1"):
        for net, region in _pin_shapes(cell, layer).items():
            pins.setdefault(net, []).append((layer, region))
    lines = [
        f"# {name}, written by {GENERATOR} from build/gds/{name}.gds",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(kind, 'CORE')} ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width:.3f} BY {template.ROW:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    for net in ports(module, name):
        if net in SUPPLIES:
            direction, use = "INOUT", USES[net]
        else:
            direction, use = ("INPUT" if net in module.INPUTS else "OUTPUT"), "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in ("VPB", "VNB"):
            shape = _bulk(cell, net)
        else:
            shape = pins.get(net)
            if not shape:
                raise ValueError(f"{name} has no pin shape for {net}")
        lines.append("    PORT")
        for layer, region in shape:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;" for x1, y1, x2, y2 in _rects(region)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in ("li1", "met1"):
        covered = db.Region()
        for net, shape in pins.items():
            for pin_layer, region in shape:
                if pin_layer == layer:
                    covered.insert(region)
        rest = _region(cell, layer) - covered
        if not rest.is_empty():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;" for x1, y1, x2, y2 in _rects(rest)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _bulk(cell, net):
    outline = db.Region(_region(cell, "prboundary").bbox())
    if net == "VPB":
        return [("nwell", _region(cell, "nwell") & outline)]
    return [("pwell", outline - _region(cell, "nwell"))]


def site_lef():
    return "\n".join([
        f"# {template.SITE_NAME}, written by {GENERATOR} from etchloop/template.py",
        "VERSION 5.7 ;",
        f"SITE {template.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.SITE:.3f} BY {template.ROW:.3f} ;",
        f"END {template.SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


def verilog(name, module, arcs=(), source=None):
    """The cell's model, with a specify path for each arc that etchloop.delays read from source."""
    if module.INPUTS and not arcs:
        raise ValueError(f"{name} has inputs, and its model needs the delays of its arcs")
    if arcs and not source:
        raise ValueError(f"{name}: the model must name the Liberty file its delays came from")
    signals = list(module.INPUTS) + list(module.OUTPUTS)
    origin = f"the cell's function and the delays of {source}" if arcs else "the cell's function"
    header = [f"// {name}, written by {GENERATOR} from {origin}", "`timescale 1ns / 1ps", ""]
    ports_line = ", ".join(signals + SUPPLIES) if signals else ", ".join(SUPPLIES)
    body = [f"module {name} ({ports_line});"]
    body += [f"  input {pin};" for pin in module.INPUTS]
    body += [f"  output {pin};" for pin in module.OUTPUTS]
    body += [f"  inout {pin};" for pin in SUPPLIES]
    pairs = getattr(module, "PAIRS", [])
    if pairs:
        # a settled pair that is not complementary drives both outputs to x,
        # so a miswired rail cannot pass a logic simulation of a block
        body.append(f"  wire complementary = {' & '.join(f'({true} ^ {false})' for true, false in pairs)};")
    for output, expression in module.FUNCTIONS.items():
        value = _verilog_expression(expression)
        if pairs:
            value = f"complementary ? {value} : 1'bx"
        body.append(f"  assign {output} = {value};")
    if arcs:
        # a path takes its first delay when the output rises, whichever input
        # edge caused it, so one form serves every timing sense
        body.append("  specify")
        body += [f"    ({arc.related} => {arc.output}) = ({arc.rise.value!r}, {arc.fall.value!r});" for arc in arcs]
        body.append("  endspecify")
    body += ["endmodule", ""]
    return "\n".join(header + body)


def _verilog_expression(expression):
    if expression in ("1", "0"):
        return f"1'b{expression}"
    return expression.replace("!", "~")
