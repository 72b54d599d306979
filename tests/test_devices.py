import shutil
from pathlib import Path

import pytest

from etchloop.checks import devices

CASES = Path(__file__).resolve().parent / "cases" / "devices"
INV = "etchloop_hv__inv_1"
TIE = "etchloop_hv__tie_1"
DAND2 = "etchloop_hv__dand2_1"
DXOR2 = "etchloop_hv__dxor2_1"

SIZES = "cells/sizes.toml"
INV_NETLIST = f"build/extracted/{INV}.spice"
TIE_NETLIST = f"build/extracted/{TIE}.spice"
INV_MANIFEST = f"build/cells/{INV}.devices.json"
TIE_MANIFEST = f"build/cells/{TIE}.devices.json"
DCVSL = [f"build/{folder}/{cell}.{suffix}" for cell in (DAND2, DXOR2) for folder, suffix in (("extracted", "spice"), ("cells", "devices.json"))]

INV_N = "X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.22875 pd=2.11 as=0.22875 ps=2.11 w=0.75 l=0.5"
INV_P = "X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.32025 pd=2.71 as=0.32025 ps=2.71 w=1.05 l=0.5"
SECOND_DRIVE = '  {"device": "drive_hi", "finger": 2, "model": "sky130_fd_pr__pfet_g5v0d10v5", "w": 0.65, "l": 0.5, "gate_x": 2.5, "gate_y": 3.395}'
TIE_DRIVE = "X2 VPWR hi_gate HI VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21125 pd=1.95 as=0.104 ps=0.97 w=0.65 l=0.5"


def root(tmp_path, edits=()):
    """The clean case laid out as a project root, with each (file, old, new) edit made once."""
    for name in (SIZES, INV_NETLIST, TIE_NETLIST, INV_MANIFEST, TIE_MANIFEST, *DCVSL):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / Path(name).name, path)
    for name, old, new in edits:
        path = tmp_path / name
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} is not once in {name}"
        path.write_text(text.replace(old, new))
    return tmp_path


def run(capsys, path, *cells):
    code = devices.main([*cells, "--root", str(path)])
    return code, capsys.readouterr().out


# clean case

def test_clean_case_passes_every_cell_with_devices(tmp_path, capsys):
    code, out = run(capsys, root(tmp_path))
    assert code == 0
    assert out.splitlines() == [
        f"{DAND2}: ok, 10 devices in 10 fingers matched",
        f"{DXOR2}: ok, 12 devices in 12 fingers matched",
        f"{INV}: ok, 2 devices in 2 fingers matched",
        f"{TIE}: ok, 4 devices in 5 fingers matched",
    ]


# model range, on both sides of each limit

@pytest.mark.parametrize(
    "size, value, passes",
    [
        ("l", "0.495", False),
        ("l", "0.5", True),
        ("l", "20", True),
        ("l", "20.005", False),
        ("w", "0.415", False),
        ("w", "0.42", True),
        ("w", "1000", True),
        ("w", "1000.005", False),
    ],
)
def test_model_range_limits(tmp_path, capsys, size, value, passes):
    # the same size in sizes and netlist, so range is the only fault
    if size == "l":
        edits = [(SIZES, "\nn = {w = 0.75, l = 0.5}", f"\nn = {{w = 0.75, l = {value}}}"), (INV_NETLIST, "w=0.75 l=0.5", f"w=0.75 l={value}")]
    else:
        edits = [(SIZES, "\np = {w = 1.05, l = 0.5}", f"\np = {{w = {value}, l = 0.5}}"), (INV_NETLIST, "w=1.05 l=0.5", f"w={value} l=0.5")]
    code, out = run(capsys, root(tmp_path, edits), INV)
    if passes:
        assert code == 0, out
        return
    assert code == 1
    device, line = ("n", "X0") if size == "l" else ("p", "X1")
    assert f"out of range: {device} asks {size.upper()} {value} um" in out
    assert f"out of range: {line} has {size.upper()} {value} um" in out
    assert out.count(";") == 1


def test_size_out_of_range_in_sizes_alone_fails(tmp_path, capsys):
    code, out = run(capsys, root(tmp_path, [(SIZES, "\nn = {w = 0.75, l = 0.5}", "\nn = {w = 0.415, l = 0.5}")]), INV)
    assert code == 1
    assert "out of range: n asks W 0.415 um" in out
    assert "W off: X0 has W 0.75 um, n asks 0.415 um" in out


# devices against topology and sizes

@pytest.mark.parametrize(
    "cell, edits, expected",
    [
        (INV, [(INV_NETLIST, INV_P + "\n", "")], "missing p (pfet_g5v0d10v5 W 1.05 L 0.5 um"),
        (TIE, [(TIE_NETLIST, TIE_DRIVE + "\n", "")], "missing drive_hi"),
        (INV, [(INV_NETLIST, INV_P, INV_P + "\n" + INV_P.replace("X1 ", "X2 "))], "extra X2"),
        (INV, [(INV_NETLIST, INV_P, INV_P.replace("pfet", "nfet"))], "wrong type: X1 is nfet_g5v0d10v5, p asks pfet_g5v0d10v5"),
        (INV, [(INV_NETLIST, INV_N, INV_N.replace("w=0.75", "w=0.755"))], "W off: X0 has W 0.755 um, n asks 0.75 um"),
        (INV, [(INV_NETLIST, INV_N, INV_N.replace("w=0.75", "w=0.745"))], "W off: X0 has W 0.745 um, n asks 0.75 um"),
        (INV, [(INV_NETLIST, INV_N, INV_N.replace("w=0.75", "w=0.751"))], "W off: X0 has W 0.751 um, n asks 0.75 um"),
        (TIE, [(TIE_NETLIST, TIE_DRIVE, TIE_DRIVE.replace("w=0.65", "w=0.655"))], "W off: X2 has W 0.655 um, drive_hi asks 0.65 um"),
        (INV, [(INV_NETLIST, INV_P, INV_P.replace("l=0.5", "l=0.505"))], "L off: X1 has L 0.505 um, p asks 0.5 um"),
        (INV, [(INV_NETLIST, INV_P, INV_P.replace("l=0.5", "l=0.495"))], "L off: X1 has L 0.495 um, p asks 0.5 um"),
        (INV, [(INV_NETLIST, INV_N, INV_N.replace("Y A VGND", "Y Y VGND"))], "missing n"),
        (INV, [(INV_NETLIST, INV_N, INV_N.replace("Y A VGND", "Y A VPWR"))], "extra X0"),
        (INV, [(SIZES, "\nn = {w = 0.75, l = 0.5}", "\nn = {w = 0.75, l = 0.5, fingers = 2}")], "missing n"),
    ],
    ids=["dropped", "dropped finger", "added", "type swapped", "W up one step", "W down one step", "W 1 nm off",
         "W off in one finger", "L up one step", "L down one step", "gate net", "source net", "fingers asked"],
)
def test_difference_fails(tmp_path, capsys, cell, edits, expected):
    code, out = run(capsys, root(tmp_path, edits), cell)
    assert code == 1
    assert f"{cell}: FAIL" in out
    assert expected in out


# the AND2's extracted devices of each level, by the start of their lines
LEVELS = {"tree_a": ("X4 VGND A_N node_x_n ", "X7 node_x A stack "), "tree_b": ("X5 stack B VGND ", "X6 node_x_n B_N VGND ")}
DAND2_SIZES = "[etchloop_hv__dand2_1]\ntree_a = {w = 0.85, l = 0.5}\ntree_b = {w = 0.85, l = 0.5}\n"
DAND2_NETLIST = f"build/extracted/{DAND2}.spice"


@pytest.mark.parametrize("narrow", sorted(LEVELS))
@pytest.mark.parametrize("drawn", sorted(LEVELS))
def test_each_level_is_held_to_its_own_w(tmp_path, capsys, narrow, drawn):
    # the sizes ask one level at 0.6 um and the netlist draws one level so, the same or the other
    path = root(tmp_path, [(SIZES, DAND2_SIZES, DAND2_SIZES.replace(f"{narrow} = {{w = 0.85", f"{narrow} = {{w = 0.6"))])
    netlist = path / DAND2_NETLIST
    lines = [line.replace("w=0.85", "w=0.6") if line.startswith(LEVELS[drawn]) else line for line in netlist.read_text().splitlines()]
    netlist.write_text("\n".join(lines) + "\n")
    code, out = run(capsys, path, DAND2)
    if narrow == drawn:
        assert code == 0, out
        return
    assert code == 1
    assert out.count("W off:") == 4, out


def test_sizes_agreeing_under_a_nanometre_pass(tmp_path, capsys):
    code, out = run(capsys, root(tmp_path, [(INV_NETLIST, INV_N, INV_N.replace("w=0.75 l=0.5", "w=0.7499 l=0.5001"))]), INV)
    assert code == 0, out


def test_manifest_carrying_the_same_wrong_w_still_fails(tmp_path, capsys):
    edits = [
        (INV_NETLIST, INV_N, INV_N.replace("w=0.75", "w=0.755")),
        (INV_MANIFEST, '"w": 0.75,', '"w": 0.755,'),
    ]
    code, out = run(capsys, root(tmp_path, edits), INV)
    assert code == 1
    assert "W off: X0 has W 0.755 um, n asks 0.75 um" in out


# manifest pairing

def test_manifest_sizes_are_never_read(tmp_path, capsys):
    edits = [(INV_MANIFEST, '"w": 0.75,', '"w": 0.755,'), (INV_MANIFEST, '"l": 0.5, "gate_x": 0.72, "gate_y": 3.195', '"l": 20.5, "gate_x": 0.72, "gate_y": 3.195')]
    code, out = run(capsys, root(tmp_path, edits), INV)
    assert code == 0, out


@pytest.mark.parametrize(
    "edits, expected",
    [
        ([(TIE_MANIFEST, ",\n" + SECOND_DRIVE, "")], "manifest has 1 fingers of drive_hi, topology and sizes ask 2"),
        ([(TIE_MANIFEST, '"device": "hold_low"', '"device": "drive_lo"')], "manifest has 2 fingers of drive_lo"),
        ([(TIE_MANIFEST, '"device": "hold_low"', '"device": "hold"')], "manifest names hold, which the topology lacks"),
        ([(TIE_MANIFEST, '"device": "hold_high", "finger": 0, "model": "sky130_fd_pr__pfet', '"device": "hold_high", "finger": 0, "model": "sky130_fd_pr__nfet')],
         "manifest gives hold_high as nfet_g5v0d10v5"),
    ],
    ids=["finger dropped", "finger on another device", "unknown device", "wrong model"],
)
def test_manifest_that_does_not_pair_fails(tmp_path, capsys, edits, expected):
    code, out = run(capsys, root(tmp_path, edits), TIE)
    assert code == 1
    assert expected in out


# missing, empty or garbled inputs

@pytest.mark.parametrize(
    "name, content, expected",
    [
        (INV_NETLIST, None, f"netlist {INV_NETLIST} is missing"),
        (INV_NETLIST, "", f"netlist {INV_NETLIST} is empty"),
        (INV_NETLIST, CASES / "garbled.spice", "netlist line 3 is not understood"),
        (INV_NETLIST, f"* no devices\n.subckt {INV} A VGND VNB VPB VPWR Y\n.ends\n", "holds no devices"),
        (INV_NETLIST, f".subckt {INV} A VGND VNB VPB VPWR Y\n{INV_N}\n{INV_P}\n", f"no complete .subckt {INV}"),
        (INV_NETLIST, f".subckt {TIE} VGND VNB VPB VPWR HI LO\n{INV_N}\n{INV_P}\n.ends\n", f"not the subcircuit {INV}"),
        (INV_NETLIST, b"\xff\xfe\x00garbage", "is not text"),
        (SIZES, None, f"sizes file {SIZES} is missing"),
        (SIZES, CASES / "garbled.toml", f"sizes file {SIZES} is not TOML"),
        (SIZES, f"[{TIE}]\n", f"has no table [{INV}]"),
        (SIZES, f"[{INV}]\nn = {{w = 0.75, l = 0.5}}\n", "has no size p for device p"),
        (SIZES, f"[{INV}]\nn = {{w = 0.75, l = 0.5}}\np = {{w = '1.05', l = 0.5}}\n", "needs numbers w and l"),
        (SIZES, f"[{INV}]\nn = {{w = 0.75, l = 0.5, fingers = 0}}\np = {{w = 1.05, l = 0.5}}\n", "needs numbers w and l"),
        (INV_MANIFEST, None, f"manifest {INV_MANIFEST} is missing"),
        (INV_MANIFEST, "", f"manifest {INV_MANIFEST} is empty"),
        (INV_MANIFEST, CASES / "garbled.json", "is not JSON"),
        (INV_MANIFEST, '{"cell": "etchloop_hv__tie_1", "fingers": []}', f"is not the device record of {INV}"),
        (INV_MANIFEST, '{"cell": "etchloop_hv__inv_1", "fingers": [{"device": "n"}]}', "has a finger without device and model"),
    ],
)
def test_missing_empty_or_garbled_input_fails(tmp_path, capsys, name, content, expected):
    path = root(tmp_path) / name
    if content is None:
        path.unlink()
    elif isinstance(content, bytes):
        path.write_bytes(content)
    elif isinstance(content, Path):
        shutil.copy(content, path)
    else:
        path.write_text(content)
    code, out = run(capsys, tmp_path, INV)
    assert code == 1
    assert out.startswith(f"{INV}: FAIL, ")
    assert expected in out


@pytest.mark.parametrize(
    "line",
    [
        INV_N.replace(" l=0.5", ""),
        INV_N.replace("w=0.75", "w=0.75u"),
        INV_N.replace("w=0.75", "w=wide"),
        "X0 Y A VGND sky130_fd_pr__nfet_g5v0d10v5",
        INV_N.replace("ad=", "ad "),
        INV_N + " m=2",
        INV_N + " nf=2",
        "M0 Y A VGND VNB nfet w=0.75 l=0.5",
        "R0 Y Y1 12.5",
        "Cw9 A Y",
    ],
    ids=["no l", "unit suffix", "w not a number", "too few terminals", "bare word", "m", "nf", "primitive", "resistor", "capacitor without value"],
)
def test_unparsed_line_fails(tmp_path, capsys, line):
    code, out = run(capsys, root(tmp_path, [(INV_NETLIST, INV_N, line)]), INV)
    assert code == 1
    assert "netlist line 3 is not understood" in out


def test_continuation_lines_are_joined(tmp_path, capsys):
    split = INV_N.replace(" ad=", "\n+ ad=").replace(" w=", "\n+ w=")
    code, out = run(capsys, root(tmp_path, [(INV_NETLIST, INV_N, split)]), INV)
    assert code == 0, out


# cells that cannot be checked

@pytest.mark.parametrize("cell, expected", [("etchloop_hv__tap_1", "no devices to check"), ("etchloop_hv__nand9_1", "not a cell of etchloop.cells")])
def test_cell_without_devices_or_unknown_fails(tmp_path, capsys, cell, expected):
    code, out = run(capsys, root(tmp_path), cell)
    assert code == 1
    assert expected in out


def test_one_failing_cell_fails_the_run_and_the_other_still_reports(tmp_path, capsys):
    code, out = run(capsys, root(tmp_path, [(INV_NETLIST, INV_P + "\n", "")]))
    assert code == 1
    lines = out.splitlines()
    assert lines[2].startswith(f"{INV}: FAIL, ")
    assert lines[3] == f"{TIE}: ok, 4 devices in 5 fingers matched"
