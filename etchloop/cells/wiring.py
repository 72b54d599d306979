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


def gate_contact(canvas, x, y, name=None):
    pad = poly_contact(canvas, x, y)
    if name:
        # a gate pin reaches the track below the contact row and the one above
        below = max(t for t in template.free_met1_tracks() if reach(t)[1] <= pad[1] + 1e-9)
        pin(canvas, (pad[0], reach(below)[0], pad[2], pad[3]), name, "up")
    else:
        li1(canvas, *pad)
    return pad


def strap_to_rail(canvas, placed, region, rail):
    x1, y1, x2, y2 = placed.strap(region)
    if rail == "VGND":
        li1(canvas, x1, 0, x2, y2)
    else:
        li1(canvas, x1, y1, x2, template.ROW)


def reach(centre):
    """The li1 span that a mcon centred on a track needs."""
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    return centre - half, centre + half


def pin(canvas, box, name, toward, side=0):
    """li1 stretched over its nearest li1 track, or the nearest on `side` (-1 left, +1 right), and toward the row's middle until two free met1 tracks reach it."""
    x1, y1, x2, y2 = box
    centre = (x1 + x2) / 2
    tracks = [t for t in template.li1_tracks(canvas.width) if (t - centre) * side >= -1e-9]
    track = min(tracks, key=lambda x: abs(x - centre))
    x1, x2 = min(x1, reach(track)[0]), max(x2, reach(track)[1])
    tracks = template.free_met1_tracks()
    if toward == "up":
        ahead = sorted(t for t in tracks if reach(t)[0] >= y1 - 1e-9)
        y2 = max(y2, reach(ahead[1])[1])
    else:
        ahead = sorted((t for t in tracks if reach(t)[1] <= y2 + 1e-9), reverse=True)
        y1 = min(y1, reach(ahead[1])[0])
    li1(canvas, x1, y1, x2, y2, pin=name)
    return (x1, y1, x2, y2)


def pin_strap(canvas, placed, region, name, toward):
    return pin(canvas, placed.strap(region), name, toward)


def mcon(canvas, x, y):
    """A mcon centred on (x, y), with the li1 under it enclosed by ct.4."""
    half = rules.drawn("ct.1") / 2
    canvas.box("mcon", template.snap(x - half), template.snap(y - half), template.snap(x + half), template.snap(y + half))
    li1(canvas, *reach_box(x, y))


def reach_box(x, y):
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    return x - half, y - half, x + half, y + half


def met1_wire(canvas, x1, x2, track):
    """A met1 wire along a horizontal track between two mcons centred at x1 and x2."""
    half = rules.drawn("ct.1") / 2
    across, along = half + rules.drawn("m1.4"), half + rules.drawn("m1.5")
    left, right = sorted((x1, x2))
    for x in (x1, x2):
        mcon(canvas, x, track)
    canvas.box("met1", template.snap(left - along), template.snap(track - across), template.snap(right + along), template.snap(track + across))


def gap_pin(canvas, pad, track, name):
    """An input pin in the gate contact row, over the li1 track at x = track, reached from the two met1 tracks of the gap."""
    x1, y1, x2, y2 = pad
    low, high = sorted(t for t in template.free_met1_tracks() if template.N_BAND[1] < t < template.P_BAND[0])
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    box = (min(x1, track - half), min(y1, low - half), max(x2, track + half), max(y2, high + half))
    li1(canvas, *box, pin=name)
    return box
