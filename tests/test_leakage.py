import json
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from etchloop import spice
from etchloop.cells import dand2, inv, tie
from etchloop.checks import leakage
from etchloop.checks.ratio import BenchError
from second_opinions import printed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "leakage"
KIT = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hvl"
EXTRACTED = ROOT / "build" / "extracted"
SIZES = tomllib.loads((ROOT / "cells" / "sizes.toml").read_text())

INV = "etchloop_hv__inv_1"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
TIE = "etchloop_hv__tie_1"
CELLS = [INV, AND2, XOR2, TIE]
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# tt at 25 C and 3.3 V, where the kit publishes its leakage
SECTION = "tt"
VDD = 3.3
TEMP = 25
CORNER = "tt_025C_3v30"

# a state and a device that stands alone in the second simulation agree to this share
BOUND = 0.05


def size(cell, device):
    entry = SIZES[cell][device]
    return f"w={entry['w']} l={entry['l']}"


# The second simulation: every device that is off in a state, alone, its
# gate on its source and its drain a whole VDD away, on a source of its own
# for the inverter and on one source for the AND2 with A and B high. There
# node_x is low and node_x_n high, so both trees of node_x_n, the X
# inverter's NMOS, the node_x load and the X_N inverter's PMOS are off.
HAND = f"""
.temp {TEMP}
.option gmin=1e-15
vwell well 0 {VDD}
vhigh high 0 {VDD}
vnfet nfet_drain 0 {VDD}
xnfet nfet_drain 0 0 0 {NFET} {size(INV, 'n')}
vpfet pfet_source 0 {VDD}
xpfet 0 high pfet_source well {PFET} {size(INV, 'p')}
vand2 and2_top 0 {VDD}
xtree_a and2_top 0 0 0 {NFET} {size(AND2, 'tree_a')}
xtree_b and2_top 0 0 0 {NFET} {size(AND2, 'tree_b')}
xdown and2_top 0 0 0 {NFET} {size(AND2, 'inverter_n')}
xload 0 high and2_top well {PFET} {size(AND2, 'load')}
xup 0 high and2_top well {PFET} {size(AND2, 'inverter_p')}
"""

HAND_RUN = """
op
let nfet_off = -i(vnfet)
let pfet_off = -i(vpfet)
let and2_off = -i(vand2)
print nfet_off
print pfet_off
print and2_off
"""


def header(folder, *more):
    path = folder / "header.spice"
    path.write_text("\n".join(spice.section_lines(SECTION) + [f".temp {TEMP}", f".param vdd={VDD}", *more, ""]))
    return path


def netlist(folder, source):
    path = folder / "cells.spice"
    path.write_text("".join((source / f"{cell}.spice").read_text() for cell in CELLS))
    return path


def arguments(folder, cells_file, *cells, kit=KIT, corner=CORNER):
    folder.mkdir(exist_ok=True)
    return [
        *cells,
        "--header", str(header(folder)),
        "--netlist", str(cells_file),
        "--folder", str(folder / "run"),
        "--vdd", str(VDD),
        "--kit", str(kit),
        "--kit-corner", corner,
    ]


def run_bench(folder, source, gmin=leakage.GMIN, *more):
    folder.mkdir()
    cells = leakage.subcircuits(netlist(folder, source).read_text())
    lines = leakage.measure(CELLS, cells, header(folder, *more), folder / "cells.spice", folder / "run", VDD, KIT, CORNER, gmin)
    return "\n".join(lines)


def run_command(folder, source):
    # as signoff runs a command bench, from the project's root with its variables set
    folder.mkdir()
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=str(header(folder)),
        SIGNOFF_NETLIST=str(netlist(folder, source)),
        SIGNOFF_DIR=str(folder / "run"),
        SIGNOFF_VDD=str(VDD),
        SIGNOFF_TEMP=str(TEMP),
        SIGNOFF_PROCESS=SECTION,
        SIGNOFF_CORNER="tt",
    )
    done = subprocess.run([sys.executable, "-m", "etchloop.checks.leakage"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def run_hand(folder):
    text = spice.run(spice.deck(HAND, HAND_RUN, section=SECTION, title="off devices alone"), folder)
    figures = spice.figures(text)
    return {name: figures[name] * VDD * 1e12 for name in ("nfet_off", "pfet_off", "and2_off")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    # one ngspice process a run, each in its own folder, two at a time
    with ThreadPoolExecutor(max_workers=2) as executor:
        jobs = {
            "schematic": executor.submit(run_bench, folder / "schematic", ROOT / "cells"),
            "default_gmin": executor.submit(run_bench, folder / "default_gmin", ROOT / "cells", 1e-12),
            "header_gmin": executor.submit(run_bench, folder / "header_gmin", ROOT / "cells", leakage.GMIN, ".option gmin=1e-12"),
            "extracted": executor.submit(run_command, folder / "extracted", EXTRACTED),
            "hand": executor.submit(run_hand, folder / "hand"),
        }
        found = {key: job.result() for key, job in jobs.items()}
    print()
    print(found["extracted"])
    print(f"hand: {found['hand']}")
    return found


# against the second simulation

@pytest.mark.parametrize("form", ["schematic", "extracted"])
@pytest.mark.parametrize("state, device", [("a0", "nfet_off"), ("a1", "pfet_off")])
def test_inverter_state_is_its_off_device(runs, form, state, device):
    measured = printed(runs[form])[f"{INV}_{state}_pw"]
    assert measured == pytest.approx(runs["hand"][device], rel=BOUND)


@pytest.mark.parametrize("form", ["schematic", "extracted"])
def test_and2_state_is_the_sum_of_its_off_devices(runs, form):
    measured = printed(runs[form])[f"{AND2}_a1_b1_pw"]
    assert measured == pytest.approx(runs["hand"]["and2_off"], rel=BOUND)


def test_and2_states_lie_further_apart_than_the_bound(runs):
    # so a state's figure printed under another state's name misses the second simulation
    found = printed(runs["schematic"])
    values = sorted(found[f"{AND2}_{state}_pw"] for state in ("a1_b1", "a1_b0", "a0_b1", "a0_b0"))
    assert all(high > (1 + 2 * BOUND) * low for low, high in zip(values, values[1:]))


def test_default_gmin_adds_one_junction_across_vdd_to_the_inverter_with_a_low(runs):
    # the reverse-biased drain of the NMOS carries gmin from Y at VDD to VNB
    low, high = printed(runs["schematic"]), printed(runs["default_gmin"])
    added = high[f"{INV}_a0_pw"] - low[f"{INV}_a0_pw"]
    assert added == pytest.approx((1e-12 - 1e-15) * VDD**2 * 1e12, rel=BOUND)
    assert high[f"{INV}_a1_pw"] == pytest.approx(low[f"{INV}_a1_pw"], rel=0.01)


def test_bench_keeps_its_gmin_over_the_header(runs):
    own, other = printed(runs["schematic"]), printed(runs["header_gmin"])
    assert other[f"{INV}_a0_pw"] == pytest.approx(own[f"{INV}_a0_pw"], rel=1e-3)


# the printed figures

def test_every_figure_of_each_cell_is_printed(runs):
    states = {INV: ["a1", "a0"], AND2: ["a1_b1", "a1_b0", "a0_b1", "a0_b0"], XOR2: ["a1_b1", "a1_b0", "a0_b1", "a0_b0"], TIE: ["rest"]}
    expected = set()
    for cell, names in states.items():
        expected |= {f"{cell}_{state}_pw" for state in names}
        expected |= {f"{cell}_mean_pw", f"{cell}_kit_pw", f"{cell}_ratio"}
        if cell != TIE:
            expected |= {f"{cell}_kit_{state}_pw" for state in names}
    assert set(printed(runs["extracted"])) == expected


@pytest.mark.parametrize("cell", CELLS[:3])
def test_mean_and_ratio_follow_the_printed_states(runs, cell):
    found = printed(runs["extracted"])
    states = [value for name, value in found.items() if name.startswith(f"{cell}_a")]
    assert found[f"{cell}_mean_pw"] == pytest.approx(sum(states) / len(states), rel=1e-3)
    assert found[f"{cell}_ratio"] == pytest.approx(found[f"{cell}_mean_pw"] / found[f"{cell}_kit_pw"], rel=1e-3)


def test_tie_cell_draws_nothing_the_bench_resolves(runs):
    found = printed(runs["extracted"])
    assert found[f"{TIE}_rest_pw"] == 0
    assert f"{TIE} at rest draws less than 0.1 fA from VPWR, the resolution, taken as none" in runs["extracted"].splitlines()


# the mean over states

@pytest.mark.parametrize("order", [("a1", "a0"), ("a0", "a1")])
def test_mean_is_taken_over_both_states_in_either_order(order):
    values = {"a1": 1e-12, "a0": 4e-12}
    measured = {(INV, state): values[state] for state in order}
    lines = leakage.report([INV], measured, {INV: (2e-12, {})})
    assert f"{INV}_mean_pw = 2.5" in lines
    assert f"{INV}_ratio = 1.25" in lines


def test_no_state_fails():
    with pytest.raises(BenchError, match="no state"):
        leakage.mean([])


def test_zero_kit_figure_gives_no_ratio():
    with pytest.raises(BenchError, match="no ratio"):
        leakage.report([INV], {(INV, "a1"): 1e-12, (INV, "a0"): 1e-12}, {INV: (0.0, {})})


# the kit's figures and their units

def test_kit_unit_is_the_corner_headers_and_no_cell_names_its_own():
    header = json.loads((KIT / f"sky130_fd_sc_hvl__{CORNER}.corner.json").read_text())
    assert header["leakage_power_unit"] == "1uW"
    assert "leakage_power_unit" not in json.loads((KIT / "sky130_fd_sc_hvl__common.lib.json").read_text())
    for cell in ("inv_1", "and2_1", "nand2_1", "xor2_1", "xnor2_1", "conb_1"):
        data = json.loads((KIT / cell / f"sky130_fd_sc_hvl__{cell}__{CORNER}.lib.json").read_text())
        assert "leakage_power_unit" not in data, cell


def test_corner_header_without_a_leakage_unit_fails(tmp_path):
    kit = kit_copy(tmp_path)
    header = kit / f"sky130_fd_sc_hvl__{CORNER}.corner.json"
    data = json.loads(header.read_text())
    data.pop("leakage_power_unit")
    header.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="gives no leakage_power_unit"):
        leakage.kit_figures(kit, CORNER, INV, inv)


def test_kit_inverter_is_read_in_microwatts():
    # inv_1 at tt_025C_3v30: cell_leakage_power 0.0001156021, A 0.0001298, !A 0.0001014, in uW
    total, states = leakage.kit_figures(KIT, CORNER, INV, inv)
    assert total == pytest.approx(115.6021e-12)
    assert states == {"a1": pytest.approx(129.8e-12), "a0": pytest.approx(101.4e-12)}


def test_kit_and2_is_the_sum_of_and2_and_nand2():
    # and2_1 0.0002080272, A&B 0.0002249, !A&!B 0.0001245; nand2_1 0.0001037263, A&B 0.0001445, !A&!B 3.440826e-05
    total, states = leakage.kit_figures(KIT, CORNER, AND2, dand2)
    assert total == pytest.approx((0.0002080272 + 0.0001037263) * 1e-6)
    assert states["a1_b1"] == pytest.approx((0.0002249 + 0.0001445) * 1e-6)
    assert states["a0_b0"] == pytest.approx((0.0001245 + 3.440826e-05) * 1e-6)


def test_kit_tie_has_only_its_cell_figure():
    # conb_1 gives cell_leakage_power 1.19e-05 and no state
    assert leakage.kit_figures(KIT, CORNER, TIE, tie) == (pytest.approx(1.19e-05 * 1e-6), {})


@pytest.mark.parametrize("cell", ["inv_1", "and2_1", "nand2_1", "xor2_1", "xnor2_1"])
def test_kit_cell_figure_is_the_mean_of_its_states(cell):
    # so the kit's cell figure and the bench's mean are alike
    total, groups = leakage.kit_cell(KIT, cell, CORNER, 1.0)
    assert total == pytest.approx(sum(value for _, value in groups) / len(groups), rel=1e-4)


def test_unit_of_the_header_and_of_a_cell_are_each_read():
    # header 1pW: nand2_1 1.5 pW, A&B 3 pW; and2_1's own 1fW: 250 fW, A&B 400 fW
    total, states = leakage.kit_figures(CASES / "units", CORNER, AND2, dand2)
    assert total == pytest.approx(1.75e-12)
    assert states["a1_b1"] == pytest.approx(3.4e-12)
    assert states["a0_b0"] == pytest.approx(0.6e-12)


@pytest.mark.parametrize("text, watts", [("1nW", 1e-9), ("1pW", 1e-12), ("10 fW", 1e-14), ("1.5uW", 1.5e-6)])
def test_power_units_are_read(text, watts):
    assert leakage.power_unit(text, "case") == pytest.approx(watts)


@pytest.mark.parametrize("text", ["1nw", "nW", "1 nA", "1e-9"])
def test_garbled_power_unit_fails(text):
    with pytest.raises(BenchError, match="not a number and a power unit"):
        leakage.power_unit(text, "case")


# inputs that must fail

def failure(capsys, code):
    assert code == 1
    out, err = capsys.readouterr()
    assert out == ""
    return err


def kit_copy(tmp_path):
    folder = tmp_path / "kit"
    shutil.copytree(KIT, folder)
    return folder


def cell_file(folder, cell):
    return folder / cell / f"sky130_fd_sc_hvl__{cell}__{CORNER}.lib.json"


def edit_cell(folder, cell, change):
    path = cell_file(folder, cell)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def schematic(tmp_path):
    return netlist(tmp_path, ROOT / "cells")


def test_missing_kit_cell_fails(tmp_path, capsys):
    kit = kit_copy(tmp_path)
    cell_file(kit, "nand2_1").unlink()
    err = failure(capsys, leakage.main(arguments(tmp_path / "bench", schematic(tmp_path), AND2, kit=kit)))
    assert "nand2_1__tt_025C_3v30.lib.json is missing" in err


def test_missing_kit_header_fails(tmp_path, capsys):
    kit = kit_copy(tmp_path)
    (kit / "sky130_fd_sc_hvl__tt_025C_3v30.corner.json").unlink()
    assert "the kit's corner header" in failure(capsys, leakage.main(arguments(tmp_path / "bench", schematic(tmp_path), INV, kit=kit)))


def test_garbled_kit_cell_fails(tmp_path, capsys):
    kit = kit_copy(tmp_path)
    shutil.copy(CASES / "garbled.lib.json", cell_file(kit, "inv_1"))
    assert "is not JSON" in failure(capsys, leakage.main(arguments(tmp_path / "bench", schematic(tmp_path), INV, kit=kit)))


def test_kit_corner_that_is_missing_fails(tmp_path, capsys):
    err = failure(capsys, leakage.main(arguments(tmp_path / "bench", schematic(tmp_path), INV, corner="fs_125C_3v00")))
    assert "sky130_fd_sc_hvl__fs_125C_3v00.corner.json is missing" in err


def test_kit_corner_with_no_leakage_fails(tmp_path, capsys):
    # the kit's ss_100C_3v00 data gives every compared cell a leakage of 0
    err = failure(capsys, leakage.main(arguments(tmp_path / "bench", schematic(tmp_path), INV, corner="ss_100C_3v00")))
    assert "no ratio can be taken" in err


@pytest.mark.parametrize(
    "change, says",
    [
        (lambda data: data.pop("cell_leakage_power"), "has no cell_leakage_power"),
        (lambda data: data.update(cell_leakage_power=-0.0001), "not a leakage"),
        (lambda data: data.update(cell_leakage_power="0.0001"), "not a leakage"),
        (lambda data: data.update(leakage_power_unit="1 nA"), "not a number and a power unit"),
        (lambda data: data["leakage_power"][0].pop("when"), "lacks a when or a value"),
        (lambda data: data["leakage_power"][1].update(when="A"), "2 leakage_power groups that hold"),
        (lambda data: data["leakage_power"][1].update(when="!C"), "function '!C'"),
        (lambda data: data.update(leakage_power="A"), "neither a group nor a list"),
    ],
)
def test_broken_kit_cell_fails(tmp_path, capsys, change, says):
    kit = kit_copy(tmp_path)
    edit_cell(kit, "inv_1", change)
    assert says in failure(capsys, leakage.main(arguments(tmp_path / "bench", schematic(tmp_path), INV, kit=kit)))


def test_missing_netlist_fails(tmp_path, capsys):
    err = failure(capsys, leakage.main(arguments(tmp_path / "bench", tmp_path / "cells.spice", INV)))
    assert "netlist" in err and "is missing" in err


def test_empty_netlist_fails(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text("\n")
    assert "is empty" in failure(capsys, leakage.main(arguments(tmp_path / "bench", path, INV)))


def test_garbled_netlist_fails(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "cells" / f"{INV}.spice").read_text().replace(".ends", ""))
    assert "ends inside .subckt" in failure(capsys, leakage.main(arguments(tmp_path / "bench", path, INV)))


def test_missing_cell_fails(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    shutil.copy(ROOT / "cells" / f"{INV}.spice", path)
    assert f"no .subckt {AND2}" in failure(capsys, leakage.main(arguments(tmp_path / "bench", path, INV, AND2)))


def test_cell_without_a_supply_port_fails(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "cells" / f"{INV}.spice").read_text().replace(" VPB ", " VPB2 ", 1))
    assert "lacks the ports VPB" in failure(capsys, leakage.main(arguments(tmp_path / "bench", path, INV)))


def test_failed_ngspice_run_fails(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "cells" / f"{INV}.spice").read_text().replace(NFET, "nokit_nfet"))
    assert "ngspice failed" in failure(capsys, leakage.main(arguments(tmp_path / "bench", path, INV)))


def test_unknown_cell_fails(tmp_path, capsys):
    err = failure(capsys, leakage.main(arguments(tmp_path / "bench", schematic(tmp_path), "etchloop_hv__fill_1")))
    assert "not a compared cell" in err


def test_missing_header_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code = leakage.main([INV, "--netlist", str(schematic(tmp_path)), "--folder", str(tmp_path), "--vdd", "3.3", "--kit-corner", CORNER])
    assert "SIGNOFF_HEADER is not set" in failure(capsys, code)


@pytest.mark.parametrize("vdd", ["3.3V", "nan", "0"])
def test_supply_that_is_no_voltage_fails(tmp_path, capsys, vdd):
    folder = tmp_path / "bench"
    words = arguments(folder, schematic(tmp_path), INV)
    words[words.index("--vdd") + 1] = vdd
    assert "not a positive number" in failure(capsys, leakage.main(words))


def test_temperature_that_is_no_number_fails(tmp_path, capsys):
    folder = tmp_path / "bench"
    words = arguments(folder, schematic(tmp_path), INV)[:-2] + ["--process", "tt", "--temp", "hot"]
    assert "is not a number" in failure(capsys, leakage.main(words))


# the states

def test_states_are_the_complementary_pairs():
    assert leakage.states(inv) == [{"A": 1}, {"A": 0}]
    assert leakage.states(tie) == [{}]
    assert leakage.states(dand2) == [
        {"A": 1, "A_N": 0, "B": 1, "B_N": 0},
        {"A": 1, "A_N": 0, "B": 0, "B_N": 1},
        {"A": 0, "A_N": 1, "B": 1, "B_N": 0},
        {"A": 0, "A_N": 1, "B": 0, "B_N": 1},
    ]


@pytest.mark.parametrize(
    "state, says",
    [
        ({"A": 1, "A_N": 1, "B": 1, "B_N": 0}, "not complementary in A and A_N"),
        ({"A": 1, "A_N": 0, "B": 0, "B_N": 0}, "not complementary in B and B_N"),
        ({"A": 1, "A_N": 0, "B": 1}, "does not set exactly the inputs"),
        ({"A": 1, "A_N": 0, "B": 2, "B_N": -1}, "other than 0 or 1"),
    ],
)
def test_state_list_that_is_not_complementary_is_refused(tmp_path, state, says):
    cells = leakage.subcircuits((ROOT / "cells" / f"{AND2}.spice").read_text())
    plan = {AND2: [leakage.states(dand2)[0], state]}
    with pytest.raises(BenchError, match=says):
        leakage.deck(tmp_path / "header.spice", tmp_path / "cells.spice", cells, plan, VDD)


@pytest.mark.parametrize(
    "process, temp, vdd, name",
    [("tt", 25, 3.3, "tt_025C_3v30"), ("ss", 100, 3.0, "ss_100C_3v00"), ("fs", 125, 3.0, "fs_125C_3v00"), ("ss", -40, 1.6, "ss_n40C_1v60")],
)
def test_kit_corner_is_named_from_the_corner(process, temp, vdd, name):
    assert leakage.kit_corner(process, temp, vdd) == name


# reading the operating point

def copies():
    return [(INV, {"A": 1}, {"supply": "supply_0", "Y": "level_0_y"}), (INV, {"A": 0}, {"supply": "supply_1", "Y": "level_1_y"})]


def test_output_off_its_level_fails():
    found = {"supply_0": 1e-15, "level_0_y": 0.1, "supply_1": 3e-12, "level_1_y": 3.3}
    with pytest.raises(BenchError, match="inv_1 at a1: Y is at 0.1 V, not at 0 V"):
        leakage.leakages(copies(), found, VDD)


def test_unprinted_figure_fails():
    with pytest.raises(BenchError, match="level_1_y"):
        leakage.leakages(copies(), {"supply_0": 1e-15, "level_0_y": 0.0, "supply_1": 3e-12}, VDD)


@pytest.mark.parametrize(
    "current, kept",
    [(1.01e-16, 1.01e-16 * VDD), (0.99e-16, 0.0), (-0.99e-16, 0.0)],
)
def test_currents_within_the_resolution_are_none(current, kept):
    found = {"supply_0": current, "level_0_y": 0.0, "supply_1": 3e-12, "level_1_y": 3.3}
    measured, unresolved = leakage.leakages(copies(), found, VDD)
    assert measured[INV, "a1"] == pytest.approx(kept)
    assert ((INV, "a1") in unresolved) == (kept == 0.0)


def test_supply_that_takes_current_past_the_resolution_fails():
    found = {"supply_0": -1.01e-16, "level_0_y": 0.0, "supply_1": 3e-12, "level_1_y": 3.3}
    with pytest.raises(BenchError, match="VPWR takes"):
        leakage.leakages(copies(), found, VDD)
