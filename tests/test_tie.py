import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from etchloop import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tie.sp"
TWO_DEVICE = ROOT / "tests" / "cases" / "tie" / "two_device.spice"
EXTRACTED = ROOT / "build" / "extracted" / "etchloop_hv__tie_1.spice"
SCHEMATIC = ROOT / "cells" / "etchloop_hv__tie_1.spice"
# the extracted cell when `signoff extract` has written it, else the schematic
FOUR_DEVICE = EXTRACTED if EXTRACTED.is_file() else SCHEMATIC

CELL = "etchloop_hv__tie_1"
PORTS = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
HI_DROP = f"{CELL}_hi_drop_v"
LO_RISE = f"{CELL}_lo_rise_v"

LIMITS = tomllib.loads((ROOT / "signoff" / "etchloop.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
MAXIMUM = {row["figure"].split(".", 1)[1]: row["max"] for row in LIMITS["spec"] if row["name"] in ("tie_hi", "tie_lo")}

# ramps run after the bench's own: those of the design review's finding 10,
# and a ten times slower one for the four-device cell
TWO_DEVICE_RAMPS = ("1n", "10u")
FOUR_DEVICE_RAMPS = ("10u",)
NEXT_RUN = "tie test: next run"

# an output this close to the wrong rail has latched
WRONG_RAIL = 0.1
SETTLED = 1e-4
OPERATING_POINT_TOLERANCE = 5e-4
RAMP_TOLERANCE = 1e-4

# the same cell at VPWR = vdd from the start, with ideal 10 uA pulls
OPERATING_POINT = f"""
vdc vdc 0 {{vdd}}
xdc 0 0 vdc vdc hi_dc lo_dc {CELL}
ihi_dc hi_dc 0 10u
ilo_dc vdc lo_dc 10u
"""

CHECKS = """
let drop = v(vpwr) - v(hi)
meas tran hi_drop_at_10ms find drop at=10m
meas tran lo_rise_at_10ms find v(lo) at=10m
op
let dc_hi_drop = v(vdc) - v(hi_dc)
let dc_lo_rise = v(lo_dc)
print dc_hi_drop
print dc_lo_rise
"""


def cell_netlist(path):
    text = Path(path).read_text()
    for line in text.splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", CELL]:
            if words[2:] != PORTS:
                raise ValueError(f"{path}: {CELL} has ports {' '.join(words[2:])}, the bench wires {' '.join(PORTS)}")
            return text
    raise ValueError(f"{path} holds no subcircuit {CELL}")


def bench_body(text):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("the bench does not begin with a title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def tie_deck(netlist, corner, ramps=(), operating_point=False):
    """The bench with the cell at one corner, as sign-off lays it out.

    The bench runs as written, then once more for each ramp. With
    operating_point, the first run also measures the figures at 10 ms and
    at a DC operating point.
    """
    setting = CORNERS[corner]
    lines = [f".temp {setting['temp']}", f".param vdd={setting['vdd']}", cell_netlist(netlist), bench_body(BENCH.read_text())]
    blocks = ["run"]
    if operating_point:
        lines.append(OPERATING_POINT)
        blocks.append(CHECKS)
    for ramp in ramps:
        blocks.append(f"echo {NEXT_RUN}\nalterparam ramp={ramp}\nreset\nrun")
    return spice.deck("\n".join(lines), *blocks, section=setting["process"], title=f"tie bench, {Path(netlist).name} at {corner}")


def read_runs(text, ramps=()):
    """Figures of each run, the bench's own ramp first, keyed by ramp."""
    parts = text.split(NEXT_RUN)
    names = ["bench", *ramps]
    if len(parts) != len(names):
        raise ValueError(f"{len(parts)} runs in the ngspice output, {len(names)} expected")
    runs = {}
    for name, part in zip(names, parts):
        found = spice.figures(part)
        for figure in (HI_DROP, LO_RISE):
            found[figure]
        runs[name] = found
    return runs


def simulate(case, corner, folder):
    netlist, ramps, operating_point = {
        "two_device": (TWO_DEVICE, TWO_DEVICE_RAMPS, False),
        "four_device": (FOUR_DEVICE, FOUR_DEVICE_RAMPS, True),
    }[case]
    text = spice.run(tie_deck(netlist, corner, ramps, operating_point), folder / f"{case}_{corner}")
    return read_runs(text, ramps)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tie")
    jobs = [(case, corner) for case in ("two_device", "four_device") for corner in CORNERS]
    # one ngspice process a case and corner, each in its own run folder
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as executor:
        found = dict(zip(jobs, executor.map(lambda job: simulate(*job, folder), jobs)))
    print()
    print(f"four-device netlist: {FOUR_DEVICE.relative_to(ROOT)}")
    print("case         corner  ramp   HI (V)  LO (V)  hi drop (mV)  lo rise (mV)")
    for (case, corner), runs in found.items():
        vdd = CORNERS[corner]["vdd"]
        for ramp, figures in runs.items():
            drop, rise = figures[HI_DROP], figures[LO_RISE]
            print(f"{case:12} {corner:7} {ramp:6} {vdd - drop:6.3f}  {rise:6.3f}  {drop * 1e3:12.2f}  {rise * 1e3:12.2f}")
    print("four-device  corner  hi drop (mV) at 10 ms, 20 ms, DC  lo rise (mV) at 10 ms, 20 ms, DC")
    for corner in CORNERS:
        figures = found["four_device", corner]["bench"]
        hi = (figures["hi_drop_at_10ms"], figures[HI_DROP], figures["dc_hi_drop"])
        lo = (figures["lo_rise_at_10ms"], figures[LO_RISE], figures["dc_lo_rise"])
        print(f"             {corner:7} " + " ".join(f"{value * 1e3:8.4f}" for value in hi) + "         " + " ".join(f"{value * 1e3:8.4f}" for value in lo))
    return found


@pytest.mark.parametrize("ramp", ["bench", *TWO_DEVICE_RAMPS])
@pytest.mark.parametrize("corner", CORNERS)
def test_two_device_tie_latches_the_wrong_way(results, corner, ramp):
    figures = results["two_device", corner][ramp]
    vdd = CORNERS[corner]["vdd"]
    assert vdd - figures[HI_DROP] < WRONG_RAIL
    assert figures[LO_RISE] > vdd - WRONG_RAIL


@pytest.mark.parametrize("figure", [HI_DROP, LO_RISE])
@pytest.mark.parametrize("corner", CORNERS)
def test_four_device_tie_holds(results, corner, figure):
    value = results["four_device", corner]["bench"][figure]
    assert 0 < value <= MAXIMUM[figure], f"{figure} at {corner} on {FOUR_DEVICE.relative_to(ROOT)}"


@pytest.mark.parametrize("corner", CORNERS)
def test_four_device_figures_have_settled_by_the_end(results, corner):
    figures = results["four_device", corner]["bench"]
    assert figures[HI_DROP] == pytest.approx(figures["hi_drop_at_10ms"], abs=SETTLED)
    assert figures[LO_RISE] == pytest.approx(figures["lo_rise_at_10ms"], abs=SETTLED)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_agrees_with_an_operating_point(results, corner):
    figures = results["four_device", corner]["bench"]
    assert figures[HI_DROP] == pytest.approx(figures["dc_hi_drop"], abs=OPERATING_POINT_TOLERANCE)
    assert figures[LO_RISE] == pytest.approx(figures["dc_lo_rise"], abs=OPERATING_POINT_TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_four_device_figures_do_not_depend_on_a_slower_ramp(results, corner):
    runs = results["four_device", corner]
    for figure in (HI_DROP, LO_RISE):
        assert runs["10u"][figure] == pytest.approx(runs["bench"][figure], abs=RAMP_TOLERANCE)


def test_bench_is_the_deck_that_signoff_runs():
    configuration = tomllib.loads((ROOT / "signoff" / "etchloop.toml").read_text())
    decks = [bench["deck"] for bench in configuration["bench"] if bench["name"] == "tie"]
    assert [ROOT / deck for deck in decks] == [BENCH]


# missing and garbled inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tie_deck(tmp_path / "nowhere.spice", "tt")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(TWO_DEVICE.read_text().replace(f".subckt {CELL} ", ".subckt etchloop_hv__other_1 "))
    with pytest.raises(ValueError, match="no subcircuit"):
        tie_deck(path, "tt")


def test_netlist_with_its_outputs_swapped_fails(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(TWO_DEVICE.read_text().replace("VPWR HI LO", "VPWR LO HI"))
    with pytest.raises(ValueError, match="VPWR LO HI"):
        tie_deck(path, "tt")


def test_bench_without_a_title_line_fails():
    with pytest.raises(ValueError, match="title"):
        bench_body(BENCH.read_text().split("\n", 1)[1])


def test_garbled_device_line_fails_in_ngspice(tmp_path):
    path = tmp_path / "garbled.spice"
    text = SCHEMATIC.read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xdrive_lo "))
    path.write_text(text.replace(line, " ".join(line.split()[:4])))
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(tie_deck(path, "tt"), tmp_path / "run")


@pytest.mark.parametrize("missing", [HI_DROP, LO_RISE])
def test_output_without_a_figure_fails(missing):
    text = "\n".join(f"{name} = 5.0e-02" for name in (HI_DROP, LO_RISE) if name != missing)
    with pytest.raises(KeyError, match=missing):
        read_runs(text)


def test_output_with_a_run_missing_fails():
    text = f"{HI_DROP} = 5.0e-02\n{LO_RISE} = 3.0e-02\n"
    with pytest.raises(ValueError, match="1 runs"):
        read_runs(text, TWO_DEVICE_RAMPS)


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match=HI_DROP):
        read_runs(f"{HI_DROP} = failed\n{LO_RISE} = 3.0e-02\n")
