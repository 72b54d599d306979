from etchloop import rules, template


def li1(canvas, x1, y1, x2, y2, pin=None):
    x1, y1, x2, y2 = (template.snap(v) for v in (x1, y1, x2, y2))
    canvas.box("li1", x1, y1, x2, y2)
    if pin:
        canvas.pin("li1", pin, x1, y1, x2, y2)


def poly_contact(canvas, x, y):
    """A licon on poly with its npc, and the li1 pad over it."""
    half = rules.drawn("licon.1") / 2
    canvas.box("licon1", template.snap(x - half), template.snap(y - half), template.snap(x + half), template.snap(y + half))
    around = half + rules.drawn("licon.15")
    npc = max(around, rules.drawn("npc.1") / 2)
    canvas.box("npc", template.snap(x - npc), template.snap(y - npc), template.snap(x + npc), template.snap(y + npc))
    side, over = rules.margin("li.5"), rules.drawn("li.5")
    return (x - half - side, y - half - over, x + half + side, y + half + over)


def pin_span(y):
    """li1 from the met1 track below y to the one above, so two free tracks reach it."""
    tracks = template.free_met1_tracks()
    below = max(t for t in tracks if t < y - 0.1)
    above = min(t for t in tracks if t > y + 0.1)
    reach = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    return below - reach, above + reach


def gate_contact(canvas, x, y, pin=None):
    pad = poly_contact(canvas, x, y)
    if pin:
        low, high = pin_span(y)
        li1(canvas, pad[0], min(pad[1], low), pad[2], max(pad[3], high), pin=pin)
    else:
        li1(canvas, *pad)
    return pad


def strap_to_rail(canvas, placed, region, rail):
    x1, y1, x2, y2 = placed.strap(region)
    if rail == "VGND":
        li1(canvas, x1, 0, x2, y2)
    else:
        li1(canvas, x1, y1, x2, template.ROW)


def reach(y):
    """The li1 span that a mcon on the met1 track at y needs."""
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    return y - half, y + half


def pin_strap(canvas, placed, region, pin, toward):
    """A node's strap as a pin, stretched toward the row's middle until two free tracks reach it."""
    x1, y1, x2, y2 = placed.strap(region)
    tracks = template.free_met1_tracks()
    inside = [t for t in tracks if y1 <= reach(t)[0] and reach(t)[1] <= y2]
    ordered = sorted((t for t in tracks if t not in inside), key=lambda t: t if toward == "up" else -t)
    while len(inside) < 2:
        track = next(t for t in ordered if (t > y1 if toward == "up" else t < y2))
        ordered.remove(track)
        inside.append(track)
        if toward == "up":
            y2 = max(y2, reach(track)[1])
        else:
            y1 = min(y1, reach(track)[0])
    li1(canvas, x1, y1, x2, y2, pin=pin)
    return (x1, y1, x2, y2)
