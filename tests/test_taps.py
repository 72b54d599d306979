import random
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from etchloop.checks import taps
from etchloop.layers import LAYERS

CASES = Path(__file__).resolve().parent / "cases" / "taps"
TAP = "etchloop_hv__tap_1"
INV = "etchloop_hv__inv_1"
TIE = "etchloop_hv__tie_1"
LIMIT = 12000 ** 2


def cells(listed):
    return listed / "build" / "gds"


def run(capsys, listed, case, *arguments):
    code = taps.main([str(case), "--cells", str(cells(listed)), *arguments])
    return code, capsys.readouterr().out.splitlines()


def checked(listed, name):
    return taps.check(CASES / name, cells(listed))


def figure(result, owner, well):
    return next(item for item in result.figures if item.owner == owner and item.well == well)


# the cells' own geometry, placed without the check's code

def drawing(listed, name):
    """The outline and the diffusion, tap and nwell boxes of a built cell, in nanometres."""
    layout = db.Layout()
    layout.read(str(cells(listed) / f"{name}.gds"))
    cell = layout.cell(name)
    found = {}
    for layer in ("prboundary", "diff", "tap", "nwell"):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        assert all(polygon.is_box() for polygon in region.each())
        found[layer] = [polygon.bbox() for polygon in region.each()]
    outline = found.pop("prboundary")[0]
    nwell = found.pop("nwell")[0]
    wells = {"diff": {}, "tap": {}}
    for layer, shapes in found.items():
        for box in shapes:
            wells[layer]["N well" if box.bottom >= nwell.bottom else "P well"] = box
    return outline, wells


def placed(box, item, outline):
    """`box` of a cell placed as `item`, by the DEF's own definition of the orientations."""
    width, height = outline.width(), outline.height()
    xs = (box.left, box.right) if item.orientation in ("N", "FS") else (width - box.right, width - box.left)
    ys = (box.bottom, box.top) if item.orientation in ("N", "FN") else (height - box.top, height - box.bottom)
    return (item.x + xs[0], item.y + ys[0], item.x + xs[1], item.y + ys[1])


def layout_of(listed, case):
    """Each component's diffusion and tap, by well, as placed boxes."""
    found = {}
    for item in taps.read_def(CASES / case):
        outline, wells = drawing(listed, item.cell)
        found[item.name] = {layer: {well: placed(box, item, outline) for well, box in boxes.items()}
                            for layer, boxes in wells.items()}
    return found


def distance(x, y, tap):
    dx = max(tap[0] - x, 0, x - tap[2])
    dy = max(tap[1] - y, 0, y - tap[3])
    return dx * dx + dy * dy


def farthest(diffusion, serving):
    """The greatest squared distance from a 5 nm grid point of `diffusion` to its nearest tap, by trying every point."""
    return max(min(distance(x, y, tap) for tap in serving)
               for x in range(diffusion[0], diffusion[2] + 1, 5)
               for y in range(diffusion[1], diffusion[3] + 1, 5))


# the limit, at 12 um and one grid step past it

# A hand calculation of the passing P well case. The tap cells stand flipped
# (FS) at y 0.69 um, so their P taps, at y 0.175 to 0.465 um in the cell, lie
# at y 4.07 - 0.465 + 0.69 = 4.295 um to 4.585 um. The inverter's NMOS
# diffusion spans x 0.165 to 1.275 um and y 0.935 to 1.685 um in the cell,
# which at x 11.75 um places it at x 11.915 to 13.025 um. The P tap of the left
# tap cell ends at x 0.95 um and that of the right one starts at
# 23.5 + 0.49 = 23.99 um, so the middle of the diffusion's lower edge, x 12.47,
# y 0.935 um, stands 12.47 - 0.95 = 11.52 um from the one and
# 23.99 - 12.47 = 11.52 um from the other, 4.295 - 0.935 = 3.36 um below both:
# sqrt(11.52^2 + 3.36^2) = sqrt(132.7104 + 11.2896) = sqrt(144) = 12 um.

def test_hand_calculation_of_the_p_well_case(listed):
    parts = layout_of(listed, "p_well_12000.def")
    assert parts["tap_left"]["tap"]["P well"] == (490, 4295, 950, 4585)
    assert parts["tap_right"]["tap"]["P well"] == (23990, 4295, 24450, 4585)
    assert parts["inverter"]["diff"]["P well"] == (11915, 935, 13025, 1685)
    assert 11520 ** 2 + 3360 ** 2 == 12000 ** 2
    result = checked(listed, "p_well_12000.def")
    worst = figure(result, "inverter", "P well")
    assert (worst.point, worst.squared, worst.problem) == ((12470, 935), 12000 ** 2, "")


# the N well case: the tap cells stand 0.3 um higher than the tie cell, so
# their N taps (y 2.66 to 3.465 um in the cell) span its PMOS diffusion
# (y 3.07 to 3.72 um) and every distance to them is horizontal
@pytest.mark.parametrize(
    "case, well, squared, code",
    [
        ("p_well_12000.def", "P well", 11520 ** 2 + 3360 ** 2, 0),
        ("p_well_12005.def", "P well", 11525 ** 2 + 3360 ** 2, 1),
        ("n_well_12000.def", "N well", 12000 ** 2, 0),
        ("n_well_12005.def", "N well", 12005 ** 2, 1),
    ],
)
def test_limit_on_either_side(listed, capsys, case, well, squared, code):
    parts = layout_of(listed, case)
    owner = "inverter" if well == "P well" else "tie"
    serving = [parts[name]["tap"][well] for name in ("tap_left", "tap_right")]
    assert farthest(parts[owner]["diff"][well], serving) == squared
    result = checked(listed, case)
    assert figure(result, owner, well).squared == squared
    assert [item.problem for item in result.failing] == ([] if squared <= LIMIT else ["over 12 um"])
    returned, lines = run(capsys, listed, CASES / case)
    assert returned == code
    assert lines[-1].startswith(f"{CASES / case}: {'FAIL' if code else 'ok'}, ")


def test_one_grid_step_past_the_limit_prints_the_miss(listed, capsys):
    code, lines = run(capsys, listed, CASES / "n_well_12005.def")
    assert code == 1
    diffusion = "N well diffusion x 11.555 to 14.345, y 3.07 to 3.72 um, farthest point x 12.955, y 3.07 um, 12.005 um from a tap of tap_left"
    assert lines == [
        "worst in the P well: tie (etchloop_hv__tie_1), P well diffusion x 11.555 to 13.525, y 0.935 to 1.585 um, "
        "farthest point x 11.555, y 1.585 um, 2.111 um from a tap of tap_below",
        f"worst in the N well: tie (etchloop_hv__tie_1), {diffusion}",
        f"tie (etchloop_hv__tie_1): FAIL, {diffusion}, over 12 um",
        f"{CASES / 'n_well_12005.def'}: FAIL, 10 components, 2 diffusions in 1 cell (1 P well, 1 N well), 3 P taps, 3 N taps, "
        "2 nwell regions, worst 12.005 um in the N well (tie), limit 12 um, 1 failing",
    ]


def test_lower_limit_fails_the_passing_case(listed, capsys):
    code, lines = run(capsys, listed, CASES / "p_well_12000.def", "--limit", "11.995")
    assert code == 1
    assert lines[-2].endswith("12.000 um from a tap of tap_left, over 11.995 um")


def test_farthest_point_between_grid_points_is_undecided(listed, tmp_path, capsys):
    # the right tap cell 5 nm farther puts the middle between the taps at
    # x 12.4725 um, off the grid: both grid points beside it lie 12 um from
    # their nearer tap, the middle itself sqrt(11.5225^2 + 3.36^2) = 12.0024 um
    case = tmp_path / "between.def"
    case.write_text((CASES / "p_well_12000.def").read_text().replace("( 23500 690 )", "( 23505 690 )"))
    result = taps.check(case, cells(listed))
    worst = figure(result, "inverter", "P well")
    assert worst.squared == 12000 ** 2
    assert worst.bound > LIMIT
    assert worst.problem.startswith("undecided, every 5 nm grid point lies within 12 um")
    code, lines = run(capsys, listed, case)
    assert code == 1
    assert lines[-1].endswith("1 failing")


def test_box_count_reached_fails(listed, capsys):
    code, lines = run(capsys, listed, CASES / "p_well_12000.def", "--boxes", "2")
    assert code == 1
    assert "inverter (etchloop_hv__inv_1): FAIL, P well diffusion x 11.915 to 13.025, y 0.935 to 1.685 um, undecided after 2 boxes" in lines


# wells across rows

def test_tap_of_the_row_mirrored_about_vpwr_serves_the_nwell(listed, capsys):
    parts = layout_of(listed, "shared_vpwr.def")
    serving = [parts[name]["tap"]["N well"] for name in ("tap_left", "tap_above")]
    pmos = parts["inverter"]["diff"]["N well"]
    assert farthest(pmos, serving) == 325 ** 2 + 2005 ** 2
    assert farthest(pmos, serving[:1]) > LIMIT
    result = checked(listed, "shared_vpwr.def")
    worst = figure(result, "inverter", "N well")
    assert (worst.squared, worst.tap, result.regions) == (325 ** 2 + 2005 ** 2, "tap_above", 1)
    assert figure(result, "inverter", "P well").tap == "tap_above"
    code, _ = run(capsys, listed, CASES / "shared_vpwr.def")
    assert code == 0


def test_tap_of_the_row_mirrored_about_vgnd_does_not_serve_the_nwell(listed, capsys):
    result = checked(listed, "across_vgnd.def")
    worst = figure(result, "inverter", "N well")
    assert (worst.squared, worst.tap, worst.problem) == (14325 ** 2 + 255 ** 2, "tap_left", "over 12 um")
    assert figure(result, "inverter", "P well").tap == "tap_below"
    code, _ = run(capsys, listed, CASES / "across_vgnd.def")
    assert code == 1


def test_n_tap_only_in_another_nwell_fails(listed, capsys):
    result = checked(listed, "separate_nwell.def")
    assert result.regions == 2
    assert [(item.well, item.problem) for item in result.failing] == [("N well", "no N tap in its nwell region")]
    code, lines = run(capsys, listed, CASES / "separate_nwell.def")
    assert code == 1
    assert "inverter (etchloop_hv__inv_1): FAIL, N well diffusion x 0.165 to 1.275, y 2.67 to 3.72 um, no N tap in its nwell region" in lines


def test_block_without_any_tap_fails_in_both_wells(listed, tmp_path, capsys):
    case = tmp_path / "alone.def"
    text = (CASES / "separate_nwell.def").read_text()
    case.write_text(text.replace("COMPONENTS 2 ;", "COMPONENTS 1 ;").replace(
        "    - tap_below etchloop_hv__tap_1 + FIXED ( 0 -4070 ) FS ;\n", ""))
    result = taps.check(case, cells(listed))
    assert [item.problem for item in result.failing] == ["no P tap in the block", "no N tap in its nwell region"]
    code, lines = run(capsys, listed, case)
    assert code == 1
    assert lines[-1].endswith("0 P taps, 0 N taps, 1 nwell region, limit 12 um, 2 failing")


# the worst pick

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_diffusion_is_picked_in_either_order(listed, tmp_path, capsys, order):
    text = (CASES / "worst_pick.def").read_text()
    lines = text.splitlines(keepends=True)
    components = [line for line in lines if line.startswith("    - ")]
    if order == "reversed":
        start = lines.index(components[0])
        lines[start:start + len(components)] = components[::-1]
    case = tmp_path / "worst_pick.def"
    case.write_text("".join(lines))
    parts = layout_of(listed, "worst_pick.def")
    result = taps.check(case, cells(listed))
    for well in taps.WELLS:
        serving = [parts["tap"]["tap"][well]]
        near, far = (farthest(parts[name]["diff"][well], serving) for name in ("near", "far"))
        assert near < far
        assert (figure(result, "near", well).squared, figure(result, "far", well).squared) == (near, far)
        assert result.worst(well).owner == "far"
    assert result.worst() is figure(result, "far", "P well")
    code, out = run(capsys, listed, case)
    assert code == 0
    assert out[0].startswith("worst in the P well: far (etchloop_hv__inv_1)")
    assert out[1].startswith("worst in the N well: far (etchloop_hv__inv_1)")
    assert "worst 3.429 um in the P well (far)" in out[-1]


# orientations

@pytest.mark.parametrize("case", ["orientation_fn.def", "orientation_fs.def", "orientation_s.def"])
def test_orientation_places_the_diffusion(listed, case):
    parts = layout_of(listed, case)
    item = next(item for item in taps.read_def(CASES / case) if item.name == "tie")
    outline, wells = drawing(listed, TIE)
    unturned = taps.Placement(item.name, item.cell, item.x, item.y, "N")
    result = checked(listed, case)
    differs = False
    for well in taps.WELLS:
        expected = farthest(parts["tie"]["diff"][well], [parts["tap"]["tap"][well]])
        assert figure(result, "tie", well).squared == expected
        differs |= farthest(placed(wells["diff"][well], unturned, outline), [parts["tap"]["tap"][well]]) != expected
    assert differs
    assert not result.failing


def test_each_orientation_maps_the_outline_onto_its_location(listed):
    outline, _ = drawing(listed, TIE)
    cell = taps.read_cell(cells(listed), TIE)
    for orientation in taps.ORIENTATIONS:
        item = taps.Placement("tie", TIE, 1440, 4070, orientation)
        box = cell.outline.transformed(taps.transform(cell, item))
        assert (box.left, box.bottom, box.right, box.top) == (1440, 4070, 1440 + outline.width(), 4070 + outline.height())
        diffusion = db.Box(285, 935, 2255, 1585)
        moved = diffusion.transformed(taps.transform(cell, item))
        assert (moved.left, moved.bottom, moved.right, moved.top) == placed(diffusion, item, outline)


# inputs that cannot be judged

def test_missing_def_fails(listed, tmp_path, capsys):
    code, lines = run(capsys, listed, tmp_path / "placed.def")
    assert code == 1
    assert lines == [f"{tmp_path / 'placed.def'}: FAIL, DEF {tmp_path / 'placed.def'} is missing"]


@pytest.mark.parametrize(
    "case, expected",
    [
        ("garbled.def", "line 8: PLACED of inverter is not ( x y ) orientation"),
        ("unknown_cell.def", "placed cell etchloop_hv__nand9_1 has no GDS"),
        ("unsupported_orientation.def", "line 8: orientation E of inverter is not supported"),
    ],
    ids=["garbled", "unknown cell", "orientation"],
)
def test_unusable_case_fails(listed, capsys, case, expected):
    code, lines = run(capsys, listed, CASES / case)
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"{CASES / case}: FAIL, ")
    assert expected in lines[0]


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("COMPONENTS 2 ;", "COMPONENTS 3 ;", "declares 3 components and lists 2"),
        ("COMPONENTS 2 ;", "COMPONENTS two ;", "'two' is not an integer"),
        ("UNITS DISTANCE MICRONS 1000 ;", "", "has no UNITS DISTANCE MICRONS"),
        ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS ;", "UNITS is not UNITS DISTANCE MICRONS n ;"),
        ("END COMPONENTS\nEND DESIGN\n", "", "has no END COMPONENTS after line 8"),
        ("END COMPONENTS", "", "line 12: END in COMPONENTS is not END COMPONENTS"),
        ("( 0 -4070 ) FS ;", "( 0 -4070 ) FS", "statement ends without ;"),
        ("( 0 0 ) N", "( 0.5 0 ) N", "'0.5' is not an integer"),
        ("( 0 0 ) N", "( 3 0 ) N", "0.003 um is off the 5 nm grid"),
        ("( 0 0 ) N", "( 0 0 ) FE", "orientation FE of inverter is not supported"),
        ("( 0 0 ) N", "( 0 0 ) R0", "'R0' of inverter is not an orientation"),
        ("+ PLACED ( 0 0 ) N", "+ UNPLACED", "component inverter is UNPLACED, not PLACED or FIXED"),
        ("+ PLACED ( 0 0 ) N", "+ SOURCE DIST", "component inverter is neither PLACED nor FIXED"),
        ("+ PLACED ( 0 0 ) N", "+ PLACED ( 0 0 ) N + ORIGIN", "unknown keyword 'ORIGIN' in component inverter"),
        ("- tap_below", "- inverter", "lists component inverter more than once"),
    ],
    ids=["count", "count word", "no units", "units", "no end", "end design", "no semicolon", "fraction", "off grid",
         "FE", "R0", "unplaced", "not placed", "unknown keyword", "twice"],
)
def test_garbled_def_fails(listed, tmp_path, capsys, old, new, expected):
    text = (CASES / "separate_nwell.def").read_text()
    assert old in text
    case = tmp_path / "garbled.def"
    case.write_text(text.replace(old, new, 1))
    code, lines = run(capsys, listed, case)
    assert code == 1
    assert len(lines) == 1 and expected in lines[0], lines


@pytest.mark.parametrize("content", ["", "VERSION 5.8 ;\n"], ids=["empty", "no components"])
def test_def_without_components_fails(listed, tmp_path, capsys, content):
    case = tmp_path / "placed.def"
    case.write_text(content)
    code, lines = run(capsys, listed, case)
    assert code == 1
    assert lines[0].startswith(f"{case}: FAIL, DEF {case} ")


def test_cell_with_diffusion_but_no_outline_fails(listed, tmp_path, capsys):
    folder = tmp_path / "gds"
    shutil.copytree(cells(listed), folder)
    layout = db.Layout()
    layout.read(str(folder / f"{INV}.gds"))
    layout.clear_layer(layout.find_layer(*LAYERS["prboundary"]))
    layout.write(str(folder / f"{INV}.gds"))
    code = taps.main([str(CASES / "worst_pick.def"), "--cells", str(folder)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines == [f"{CASES / 'worst_pick.def'}: FAIL, layout {folder / INV}.gds has diff and nwell but no outline (prBoundary 235/4)"]


# the search against every grid point, on random boxes with a fixed seed

def test_search_finds_the_farthest_grid_point():
    generator = random.Random(20240611)
    for _ in range(40):
        left, bottom = 5 * generator.randrange(0, 200), 5 * generator.randrange(0, 200)
        diffusion = (left, bottom, left + 5 * generator.randrange(1, 60), bottom + 5 * generator.randrange(1, 60))
        serving = []
        for _ in range(generator.randrange(1, 4)):
            x, y = 5 * generator.randrange(-100, 300), 5 * generator.randrange(-100, 300)
            serving.append(taps.Tap((x, y, x + 5 * generator.randrange(1, 20), y + 5 * generator.randrange(1, 20)), "tap"))
        best, point, _, _ = taps.search([diffusion], serving, taps.BOXES)
        assert best == farthest(diffusion, [tap.box for tap in serving])
        assert taps.nearest(*point, serving) == best
