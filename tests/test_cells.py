import klayout.db as db
import pytest

from etchloop import rules, template
from etchloop.cells import cell_modules
from etchloop.layers import DBU, LAYERS

LOGIC = [name for name, module in sorted(cell_modules().items()) if module.INPUTS or module.OUTPUTS]


def region(root, name, layer):
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / f"{name}.gds"))
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(root, name, layer):
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / f"{name}.gds"))
    index = layout.find_layer(*LAYERS[f"{layer}.label"])
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        found[shape.text_string] = (shape.text_pos.x * DBU, shape.text_pos.y * DBU)
    return found


def pin_box(root, name, pin):
    x, y = labels(root, name, "li1")[pin]
    point = db.Point(round(x / DBU), round(y / DBU))
    for polygon in region(root, name, "li1.pin").each():
        if polygon.inside(point):
            box = polygon.bbox()
            return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU
    raise AssertionError(f"{name}: no li1 pin shape under the label {pin}")


@pytest.mark.parametrize("name", LOGIC)
def test_signal_pins_sit_on_li1_tracks(built, name):
    module = cell_modules()[name]
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    width = region(built, name, "prboundary").bbox().width() * DBU
    for pin in list(module.INPUTS) + list(module.OUTPUTS):
        x1, _, x2, _ = pin_box(built, name, pin)
        tracks = [x for x in template.li1_tracks(width) if x1 <= x - half + 1e-9 and x + half <= x2 + 1e-9]
        assert tracks, f"{name}: pin {pin} spans x {x1:.3f} to {x2:.3f} um and holds a mcon on no li1 track"


@pytest.mark.parametrize("name", LOGIC)
def test_signal_pins_reach_two_free_met1_tracks(built, name):
    module = cell_modules()[name]
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    for pin in list(module.INPUTS) + list(module.OUTPUTS):
        _, y1, _, y2 = pin_box(built, name, pin)
        reached = [y for y in template.free_met1_tracks() if y1 <= y - half + 1e-9 and y + half <= y2 + 1e-9]
        assert len(reached) >= 2, f"{name}: pin {pin} from y {y1:.3f} to {y2:.3f} um reaches met1 tracks {reached}"


def test_free_met1_tracks_are_nine():
    assert len(template.free_met1_tracks()) == 9


@pytest.mark.parametrize("name", sorted(cell_modules()))
def test_outline_is_whole_sites(built, name):
    box = region(built, name, "prboundary").bbox()
    width = box.width() * DBU
    assert abs(width / template.SITE - round(width / template.SITE)) < 1e-9
    assert abs(box.height() * DBU - template.ROW) < 1e-9


@pytest.mark.parametrize("name", LOGIC)
def test_diffusion_clear_of_cell_sides(built, name):
    box = region(built, name, "prboundary").bbox()
    half = rules.drawn("hvdifftap.15a") / 2
    for polygon in region(built, name, "diff").each():
        left = (polygon.bbox().left - box.left) * DBU
        right = (box.right - polygon.bbox().right) * DBU
        assert min(left, right) >= half - 1e-9, f"{name}: diffusion {min(left, right):.3f} um from a side, half of hvdifftap.15a is {half}"


def beside_tap(root, name, mirrored):
    """psdm and P diffusion of a cell placed right of the tap cell, as drawn or mirrored in x."""
    tap = "etchloop_hv__tap_1"
    width = region(root, tap, "prboundary").bbox().right
    cell = region(root, name, "prboundary").bbox().right
    place = db.Trans(db.Trans.M90, width + cell, 0) if mirrored else db.Trans(width, 0)
    psdm = region(root, tap, "psdm") + region(root, name, "psdm").transformed(place)
    p_diffusion = (region(root, name, "diff") & region(root, name, "psdm")).transformed(place)
    return psdm.merged(), p_diffusion


@pytest.mark.parametrize("name", LOGIC)
@pytest.mark.parametrize("mirrored", [False, True], ids=["as drawn", "mirrored"])
def test_psdm_encloses_p_diffusion_beside_a_tap(built, name, mirrored):
    psdm, p_diffusion = beside_tap(built, name, mirrored)
    assert not p_diffusion.is_empty(), f"{name} draws no P diffusion"
    short = p_diffusion.sized(round(rules.drawn("n/psd.5a") / DBU)) - psdm
    assert short.is_empty(), f"n/psd.5a: psdm beside the tap cell encloses the P diffusion of {name} by less than the drawn value at {short.bbox()}"


@pytest.mark.parametrize("name", sorted(cell_modules()))
def test_views_name_their_generator(built, name):
    folder = built / "build" / "views"
    for suffix in ("spice", "lef", "v"):
        first = (folder / f"{name}.{suffix}").read_text().splitlines()[0]
        assert "written by etchloop." in first, f"{name}.{suffix} does not name its generator"
