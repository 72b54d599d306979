import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from etchloop import blockcompare, libcompare
from etchloop.blockcompare import BlockCompareError
from etchloop.checks.verilog import read as read_verilog
from etchloop.libcompare import LibCompareError, Library, Pairing, Table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "libcompare"
KIT_TT = "tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__tt_025C_3v30.lib"
OWN_TT = "lib/etchloop_hv__tt_025C_3v30.lib"
SMALL = [Pairing("dand2_1", "X", "and2_1", "X"), Pairing("dand2_1", "X_N", "nand2_1", "Y")]
RUN = libcompare.Run("python -m etchloop.libcompare --corners tt", "0123abc")


def small(tmp_path, name, old=None, new=None):
    text = (CASES / name).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return Library(path)


# interpolation

SQUARE = Table((0.1, 0.3), (0.01, 0.03), ((1.0, 2.0), (3.0, 5.0)), "square")


def test_interpolation_at_the_middle_by_hand():
    # u = v = 0.5: a quarter of each corner, (1 + 2 + 3 + 5) / 4
    assert SQUARE.at(0.2, 0.02) == pytest.approx(2.75, abs=1e-12)


def test_interpolation_off_the_middle_by_hand():
    # u = 0.25, v = 0.75: 0.75 x 0.25 x 1 + 0.75 x 0.75 x 2 + 0.25 x 0.25 x 3 + 0.25 x 0.75 x 5
    assert SQUARE.at(0.15, 0.025) == pytest.approx(2.4375, abs=1e-12)


@pytest.mark.parametrize("slew, load, value", [(0.1, 0.01, 1.0), (0.1, 0.03, 2.0), (0.3, 0.01, 3.0), (0.3, 0.03, 5.0)])
def test_interpolation_at_each_grid_point(slew, load, value):
    assert SQUARE.at(slew, load) == value


@pytest.mark.parametrize("slew, load, what", [(0.3000001, 0.02, "slew"), (0.0999999, 0.02, "slew"),
                                              (0.2, 0.0300001, "load"), (0.2, 0.0099999, "load")])
def test_point_just_outside_the_table_is_refused(slew, load, what):
    with pytest.raises(LibCompareError, match=f"the {what} .* lies outside the table"):
        SQUARE.at(slew, load)


def test_inner_grid_point_of_a_larger_table():
    table = Table((0.1, 0.2, 0.4), (0.01, 0.02), ((1.0, 2.0), (4.0, 6.0), (9.0, 13.0)), "three")
    assert table.at(0.2, 0.02) == 6.0
    # between the second and third slew at the first load: 4 + (0.3 - 0.2) / 0.2 x (9 - 4)
    assert table.at(0.3, 0.01) == pytest.approx(6.5, abs=1e-12)


def test_kit_inv_1_at_the_datasheet_point_by_hand():
    kit = Library(KIT_TT, ROOT)
    arcs = libcompare.arcs_of(kit, "sky130_fd_sc_hvl__inv_1", "Y")
    rise = next(arc for arc in arcs if arc.edge == "rise")
    fall = next(arc for arc in arcs if arc.edge == "fall")
    # slews 0.072 and 0.216 ns, loads 9.99 and 11.99 fF around 0.2 ns and 10 fF
    u = (0.2 - 0.072) / (0.216 - 0.072)
    v = (0.010 - 0.00999) / (0.01199 - 0.00999)
    by_hand = {
        "rise": (1 - u) * (0.1128 + v * (0.12592 - 0.1128)) + u * (0.15827 + v * (0.17263 - 0.15827)),
        "fall": (1 - u) * (0.11835 + v * (0.13245 - 0.11835)) + u * (0.15822 + v * (0.17335 - 0.15822)),
    }
    assert by_hand["rise"] == pytest.approx(0.15329, abs=1e-5)
    assert libcompare.delay(kit, "sky130_fd_sc_hvl__inv_1", "Y", rise) == pytest.approx(by_hand["rise"], rel=1e-9)
    assert libcompare.delay(kit, "sky130_fd_sc_hvl__inv_1", "Y", fall) == pytest.approx(by_hand["fall"], rel=1e-9)


# arcs and the datasheet point on the small case

def test_small_case_at_the_datasheet_point():
    libraries = {"tt": (Library(CASES / "own_small.lib"), Library(CASES / "kit_small.lib"))}
    points = libcompare.datasheet(libraries, SMALL)
    found = {(point.pairing.output, point.arc.label()): (point.own, point.kit) for point in points}
    # the middle of each 2 x 2 table is the mean of its four values
    assert found["X", "A to X rise, B=1"] == pytest.approx((0.375, 0.275))
    assert found["X", "B to X fall, A=1"] == pytest.approx((0.445, 0.305))
    assert found["X_N", "A to Y rise, B=1"] == pytest.approx((0.325, 0.2))
    assert found["X_N", "B to Y fall, A=1"] == pytest.approx((0.485, 0.23))
    assert len(points) == 8
    summary = {item.pairing.output: item for item in libcompare.summaries(points)}
    assert summary["X"].own == pytest.approx((0.375 + 0.425 + 0.395 + 0.445) / 4)
    assert summary["X"].arcs == 4


def test_load_first_template_is_read_the_right_way_round():
    kit = Library(CASES / "kit_small.lib")
    arc = next(arc for arc in libcompare.arcs_of(kit, "sky130_fd_sc_hvl__nand2_1", "Y") if arc.pin == "A" and arc.edge == "rise")
    # the row of the 15 fF load holds 0.25 at 0.1 ns and 0.35 at 0.3 ns
    assert libcompare.delay(kit, "sky130_fd_sc_hvl__nand2_1", "Y", arc, slew=0.1, load=0.015) == 0.25
    assert libcompare.delay(kit, "sky130_fd_sc_hvl__nand2_1", "Y", arc, slew=0.3, load=0.005) == 0.15


def test_xor_arcs_take_each_state_of_the_other_input():
    kit = Library(KIT_TT, ROOT)
    arcs = libcompare.arcs_of(kit, "sky130_fd_sc_hvl__xor2_1", "X")
    assert len(arcs) == 8
    senses = {(arc.pin, arc.side): arc.sense for arc in arcs}
    assert senses[("A", (("B", 0),))] == 1
    assert senses[("A", (("B", 1),))] == -1


def test_functions_that_differ_fail(tmp_path):
    own = small(tmp_path, "own_small.lib", 'function : "(!(A&B))";', 'function : "(!(A|B))";')
    kit = Library(CASES / "kit_small.lib")
    with pytest.raises(LibCompareError, match="the functions differ"):
        libcompare.datasheet({"tt": (own, kit)}, SMALL)


def test_sense_against_the_function_fails(tmp_path):
    kit = small(tmp_path, "kit_small.lib", "timing_sense : positive_unate;", "timing_sense : negative_unate;")
    own = Library(CASES / "own_small.lib")
    with pytest.raises(LibCompareError, match="is negative_unate in kit_case, against the function"):
        libcompare.datasheet({"tt": (own, kit)}, SMALL)


TABLE_INDEX = 'index_1 ("0.1, 0.3");\n          index_2 ("0.005, 0.015");\n          values ( \\\n            "0.1, 0.3"'
TEMPLATE_INDEX = '    index_1 ("0.1, 0.3");\n    index_2 ("0.005, 0.015");\n  }\n  lu_table_template (load_first_2x2)'


def test_table_without_an_index_takes_the_templates(tmp_path):
    kit = small(tmp_path, "kit_small.lib", TABLE_INDEX, TABLE_INDEX.replace('index_1 ("0.1, 0.3");\n          ', ""))
    assert libcompare.datasheet({"tt": (Library(CASES / "own_small.lib"), kit)}, SMALL)


def test_table_without_an_index_in_table_and_template_fails(tmp_path):
    kit = small(tmp_path, "kit_small.lib", TABLE_INDEX, TABLE_INDEX.replace('index_1 ("0.1, 0.3");\n          ', ""))
    text = kit.path.read_text().replace(TEMPLATE_INDEX, TEMPLATE_INDEX.replace('    index_1 ("0.1, 0.3");\n', ""), 1)
    kit.path.write_text(text)
    with pytest.raises(LibCompareError, match="has no index_1"):
        libcompare.datasheet({"tt": (Library(CASES / "own_small.lib"), Library(kit.path))}, SMALL)


def test_values_short_of_a_column_fail(tmp_path):
    kit = small(tmp_path, "kit_small.lib", '"0.12, 0.32"', '"0.12"')
    with pytest.raises(LibCompareError, match="the values are not 2 rows of 2"):
        libcompare.datasheet({"tt": (Library(CASES / "own_small.lib"), kit)}, SMALL)


def test_time_unit_other_than_ns_fails(tmp_path):
    with pytest.raises(LibCompareError, match="time_unit 1ps, not 1ns"):
        small(tmp_path, "kit_small.lib", 'time_unit : "1ns";', 'time_unit : "1ps";')


def test_missing_and_garbled_library_fail(tmp_path):
    with pytest.raises(LibCompareError, match="is missing"):
        Library(tmp_path / "none.lib")
    (tmp_path / "garbled.lib").write_text((CASES / "kit_small.lib").read_text()[:900])
    with pytest.raises(LibCompareError, match="cannot be read"):
        Library(tmp_path / "garbled.lib")


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_mean_of_unequal_arcs_in_either_order(values):
    pairing = SMALL[0]
    points = [libcompare.Point("tt", pairing, arc, value, 2 * value)
              for arc, value in zip(libcompare.arcs_of(Library(CASES / "kit_small.lib"), "sky130_fd_sc_hvl__and2_1", "X"), values)]
    (summary,) = libcompare.summaries(points)
    assert (summary.own, summary.kit, summary.ratio) == (2.0, 4.0, 0.5)


def test_areas_against_both_rails():
    rows = {row.own: row for row in libcompare.areas(Library(OWN_TT, ROOT), Library(KIT_TT, ROOT))}
    # and2_1 13.6752 and nand2_1 9.768 um2 in the kit's JSON
    assert rows["dand2_1"].kit_area == pytest.approx(13.6752 + 9.768)
    assert rows["tie_1"].kit == ("conb_1",)


# report_dcalc and report_power

def test_dcalc_report_gives_each_arc():
    arcs = libcompare.read_dcalc((CASES / "dcalc_xor2.txt").read_text())
    assert [(arc.sense, arc.pin_edge, arc.edge) for arc in arcs] == [
        ("negative_unate", "rise", "fall"), ("negative_unate", "fall", "rise"),
        ("positive_unate", "rise", "rise"), ("positive_unate", "fall", "fall"),
    ]
    assert (arcs[0].slew, arcs[0].load, arcs[0].delay, arcs[0].output_slew) == (0.30101, 0.01048, 0.246838, 0.238564)


def test_dcalc_arc_by_the_sense_of_the_held_state():
    arcs = libcompare.read_dcalc((CASES / "dcalc_xor2.txt").read_text())
    stage = libcompare.KIT_STAGES["xor2_1"]
    chosen = libcompare.pick(arcs, stage, "X", "rise", "rise", "case")
    assert chosen.sense == "positive_unate"
    with pytest.raises(LibCompareError, match="2 arcs of A rise to X rise"):
        libcompare.pick(arcs + arcs, stage, "X", "rise", "rise", "case")


@pytest.mark.parametrize("old, new, expected", [
    ("Delay = 0.246838", "Delay = 0.2468a", "line 15 is not understood"),
    ("Slew = 0.238564\n", "", "an arc closes without its delay and slew"),
    ("total_output_net_capacitance = 0.010480", "total_output_net_capacity = 0.010480", "the delay table's variables"),
])
def test_garbled_dcalc_report_fails(old, new, expected):
    text = (CASES / "dcalc_xor2.txt").read_text()
    assert old in text
    with pytest.raises(LibCompareError, match=expected):
        libcompare.read_dcalc(text.replace(old, new, 1))


def test_dcalc_report_cut_inside_an_arc_fails():
    text = (CASES / "dcalc_xor2.txt").read_text()
    with pytest.raises(LibCompareError, match="ends inside an arc"):
        libcompare.read_dcalc(text[: text.index("Slew = 0.238564")])


INSTANCES = [line.split()[-1] for line in (CASES / "power_instances.txt").read_text().splitlines()[3:]]


def test_instance_power_report():
    found = libcompare.read_instance_power((CASES / "power_instances.txt").read_text(), INSTANCES)
    assert found["kit_inv_1_stage_4"].switching == 3.468465e-06
    assert len(found) == 8


def test_instance_power_report_missing_an_instance_fails():
    with pytest.raises(LibCompareError, match="leaves out kit_buf_1_stage_4"):
        libcompare.read_instance_power((CASES / "power_instances.txt").read_text(), INSTANCES + ["kit_buf_1_stage_4"])


@pytest.mark.parametrize("old, new, expected", [
    ("1.556448e-06 3.468465e-06", "1.556448e-06 3.468465e-07", "do not add up"),
    ("1.556448e-06", "1.55a448e-06", "line not understood"),
    ("(Watts)", "(mW)", "column header"),
])
def test_garbled_instance_power_report_fails(old, new, expected):
    text = (CASES / "power_instances.txt").read_text().replace(old, new, 1)
    with pytest.raises(LibCompareError, match=expected):
        libcompare.read_instance_power(text, INSTANCES)


# chains

def test_chain_module_has_six_equal_stages():
    text = libcompare.chain_module([("own_dand2_1", libcompare.OWN_STAGES["dand2_1"])])
    lines = [line for line in text.splitlines() if "etchloop_hv__dand2_1 own_dand2_1_stage_" in line]
    assert len(lines) == 6
    assert ".A(own_dand2_1_x_3), .A_N(own_dand2_1_x_n_3), .B(1'b1), .B_N(1'b0), .X(own_dand2_1_x_4), .X_N(own_dand2_1_x_n_4)" in lines[3]
    assert "output own_dand2_1_x_6;" in text
    assert libcompare.chain_nets([("own_dand2_1", libcompare.OWN_STAGES["dand2_1"])])[-1] == "own_dand2_1_x_n_5"


def test_stage_whose_outputs_cannot_drive_its_inputs_fails():
    with pytest.raises(LibCompareError, match="2 outputs cannot drive 1 inputs"):
        libcompare.chain_module([("bad", libcompare.Stage("etchloop_hv__dand2_1", ("A",), ("X", "X_N")))])


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    chosen = [("kit_inv_1", libcompare.KIT_STAGES["inv_1"]), ("own_dand2_1", libcompare.OWN_STAGES["dand2_1"])]
    found = libcompare.run_chains("tt", OWN_TT, KIT_TT, tmp_path_factory.mktemp("chains"), ROOT, chosen)
    return {chain.name: chain for chain in found}


def test_chain_delay_against_the_table_by_hand(chains):
    found = chains
    kit = Library(KIT_TT, ROOT)
    inverter = found["kit_inv_1"]
    # the fourth stage drives the fifth's A, 4.37 fF in the kit's JSON, and 2 fF of wire
    for edge in libcompare.EDGES:
        assert inverter.links["Y", edge].load == pytest.approx(0.00437 + 0.002, abs=1e-6)
    group = kit.timing("sky130_fd_sc_hvl__inv_1", "Y", "A", {})
    for edge in libcompare.EDGES:
        link = inverter.links["Y", edge]
        table = kit.table(group, f"cell_{edge}", "inv_1")
        assert link.delay == pytest.approx(table.at(link.slew, link.load), rel=1e-4)
    own = Library(OWN_TT, ROOT)
    dand2 = found["own_dand2_1"]
    # X rises with A at B = 1, and X_N falls
    for output, edge in (("X", "rise"), ("X_N", "fall")):
        link = dand2.links[output, edge]
        table = own.table(own.timing("etchloop_hv__dand2_1", output, "A", {"B": 1}), f"cell_{edge}", "dand2_1")
        # sta prints the slew and load to 1e-6, which moves the lookup by a few 1e-6 ns
        assert link.delay == pytest.approx(table.at(link.slew, link.load), rel=1e-4)


def test_chain_energy_by_hand(chains):
    found = chains
    kit = Library(KIT_TT, ROOT)
    inverter = found["kit_inv_1"]
    density = libcompare.DENSITY * 1e9
    load = inverter.links["Y", "rise"].load * 1e-12
    # half C V^2 at every transition of Y
    assert inverter.power.switching == pytest.approx(0.5 * load * 3.3**2 * density, rel=1e-4)
    # Y rises on A's fall: rise_power at the falling input's slew, and the other way round, in pJ
    group = kit.cell("sky130_fd_sc_hvl__inv_1").get_group("pin", "Y").get_group("internal_power")
    energy = sum(kit.table(group, f"{edge}_power", "inv_1").at(inverter.links["Y", edge].slew, inverter.links["Y", edge].load)
                 for edge in libcompare.EDGES)
    assert inverter.power.internal == pytest.approx(energy * 1e-12 * density / 2, rel=1e-3)
    assert inverter.energy() == pytest.approx(2 * (inverter.power.internal + inverter.power.switching) / density)


def test_power_table_that_opensta_refuses_fails(tmp_path):
    # OpenSTA's report_power takes a power table's slew only as input_transition_time
    refused = tmp_path / "refused.lib"
    refused.write_text((ROOT / OWN_TT).read_text().replace("variable_1 : input_transition_time", "variable_1 : input_net_transition"))
    chosen = [("own_inv_1", libcompare.OWN_STAGES["inv_1"])]
    with pytest.raises(LibCompareError, match="Critical 226.*unsupported table axes"):
        libcompare.run_chains("tt", refused, KIT_TT, tmp_path / "run", ROOT, chosen)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LibCompareError, match="sta is not on PATH"):
        libcompare.run_sta("exit\n", tmp_path)


@pytest.mark.parametrize("first, second", [(1e-13, 3e-13), (3e-13, 1e-13)])
def test_energy_of_both_rails_is_the_sum_in_either_order(first, second):
    power = lambda joules: libcompare.Power(joules * libcompare.DENSITY * 1e9 / 2, 0.0, 0.0, joules * libcompare.DENSITY * 1e9 / 2)
    link = libcompare.Link(0.1, 0.1, 0.005)
    made = [libcompare.Chain("tt", "own_dand2_1", "etchloop_hv__dand2_1",
                             {(output, edge): link for output in ("X", "X_N") for edge in libcompare.EDGES}, power(5e-13)),
            libcompare.Chain("tt", "kit_and2_1", "sky130_fd_sc_hvl__and2_1", {("X", edge): link for edge in libcompare.EDGES}, power(first)),
            libcompare.Chain("tt", "kit_nand2_1", "sky130_fd_sc_hvl__nand2_1", {("Y", edge): link for edge in libcompare.EDGES}, power(second))]
    _, energies = libcompare.chain_comparison(made, SMALL)
    assert energies[0].kit_energy == pytest.approx(4e-13)
    assert energies[0].ratio == pytest.approx(1.25)


def test_chain_missing_from_the_run_fails():
    link = libcompare.Link(0.1, 0.1, 0.005)
    kit = libcompare.Chain("tt", "kit_and2_1", "sky130_fd_sc_hvl__and2_1", {("X", edge): link for edge in libcompare.EDGES},
                           libcompare.Power(1e-6, 1e-6, 0.0, 2e-6))
    with pytest.raises(LibCompareError, match="no chain own_dand2_1 at tt"):
        libcompare.chain_comparison([kit], SMALL)
    with pytest.raises(LibCompareError, match="no chain to compare"):
        libcompare.chain_comparison([], SMALL)


def test_kit_cells_with_input_pin_energy():
    # in the JSON, and2_1 and nand2_1 give their inputs an energy at tt, and xor2_1 and xnor2_1 too at ss
    tt = Library(KIT_TT, ROOT)
    ss = Library(KIT_TT.replace("tt_025C_3v30", "ss_100C_3v00"), ROOT)
    assert libcompare.input_energy(tt, libcompare.KIT_STAGES) == ["and2_1", "nand2_1"]
    assert libcompare.input_energy(ss, libcompare.KIT_STAGES) == ["and2_1", "nand2_1", "xor2_1", "xnor2_1"]


# the bias table

def figures_by_hand(kit):
    """One figure a compared kit cell, each the table at the datasheet point over a ratio chosen by hand."""
    chosen = {"inv_1": ("A to Y rise", 1.25), "and2_1": ("A to X fall, B=1", 0.5), "nand2_1": ("B to Y rise, A=1", 1.0),
              "xor2_1": ("A to X rise, B=0", 2.0), "xnor2_1": ("B to Y fall, A=1", 0.8)}
    tables = libcompare.kit_points({"tt": kit})
    return {(cell, arc, "tt"): tables[cell, arc, "tt"] / ratio for cell, (arc, ratio) in chosen.items()}, chosen


def test_bias_table_from_a_hand_made_dict():
    kit = Library(KIT_TT, ROOT)
    ngspice, chosen = figures_by_hand(kit)
    rows = libcompare.bias(ngspice, {"tt": kit})
    assert {row.cell: round(row.ratio, 9) for row in rows} == {cell: ratio for cell, (_, ratio) in chosen.items()}
    inverter = next(row for row in rows if row.cell == "inv_1")
    assert inverter.table == pytest.approx(0.15329, abs=1e-5)
    assert inverter.ngspice == pytest.approx(0.15329 / 1.25, abs=1e-5)
    text = libcompare.bias_section(rows, RUN, libcompare.Run("python -m etchloop.compare", "4567def"))
    words = " ".join(text.split())
    assert "``python -m etchloop.compare`` at commit 4567def" in words and "at commit 0123abc" in words
    assert "     - A to X rise, B=0\n     - tt\n" in text


def test_bias_without_a_compared_cell_fails():
    kit = Library(KIT_TT, ROOT)
    ngspice, _ = figures_by_hand(kit)
    del ngspice["xnor2_1", "B to Y fall, A=1", "tt"]
    with pytest.raises(LibCompareError, match="no figure of xnor2_1 at tt"):
        libcompare.bias(ngspice, {"tt": kit})


@pytest.mark.parametrize("key", [("xor2_1", "A to X rise", "tt"), ("xor2_1", "A to X rise, B=0", "ss"), ("conb_1", "HI", "tt")])
def test_bias_figure_of_no_compared_arc_fails(key):
    kit = Library(KIT_TT, ROOT)
    ngspice, _ = figures_by_hand(kit)
    ngspice[key] = 0.2
    with pytest.raises(LibCompareError, match="figures of no compared arc"):
        libcompare.bias(ngspice, {"tt": kit})


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan"), "0.2", None])
def test_bias_figure_that_is_no_positive_number_fails(value):
    kit = Library(KIT_TT, ROOT)
    ngspice, _ = figures_by_hand(kit)
    ngspice["inv_1", "A to Y rise", "tt"] = value
    with pytest.raises(LibCompareError, match="not a positive number"):
        libcompare.bias(ngspice, {"tt": kit})


# report sections

def test_sections_name_their_run():
    libraries = {"tt": (Library(CASES / "own_small.lib"), Library(CASES / "kit_small.lib"))}
    points = libcompare.datasheet(libraries, SMALL)
    text = libcompare.datasheet_section(points, [], RUN, {"tt": ("own_small.lib", "kit_small.lib")})
    assert " ".join(text.split()).count("``python -m etchloop.libcompare --corners tt`` at commit 0123abc") == 3
    assert max(len(line) for line in text.splitlines() if not line.startswith(" ")) <= 79
    assert text.startswith("Liberty tables at the datasheet point\n-------------------------------------\n")
    assert "   * - tt\n     - dand2_1 X\n     - and2_1 X\n     - 4\n     - 410.0\n     - 290.0\n     - 1.41" in text


# the block

def test_vectors_are_fixed():
    assert blockcompare.vectors(5) == blockcompare.vectors(5)
    assert blockcompare.vectors(3, seed=2) != blockcompare.vectors(3)
    assert all(0 <= word < 1 << 16 for word in blockcompare.vectors())


def test_dump_toggles_by_hand():
    counts, span, floating = blockcompare.toggles((CASES / "small_dump.txt").read_text(), "bench/netlist")
    # A[1] 0 1 1 0, A[0] 1 1 0 0, n 0 1 0 1, Y 1 1 1 1; VPWR stays at z
    assert counts == {"A[1]": 2, "A[0]": 1, "n": 3, "Y": 0}
    assert span == 30.0
    assert floating == ["VPWR"]


@pytest.mark.parametrize("old, new, expected", [
    ("#30000\n1#", "#30000\nx#", "takes n from 0 to x"),
    ("$timescale 1ps $end", "", "gives no timescale"),
    ("#20000", "#2a000", "dump line not understood"),
])
def test_garbled_dump_fails(old, new, expected):
    text = (CASES / "small_dump.txt").read_text()
    assert old in text
    with pytest.raises(BlockCompareError, match=expected):
        blockcompare.toggles(text.replace(old, new, 1), "bench/netlist")


def test_dump_without_the_scope_fails():
    with pytest.raises(BlockCompareError, match="declares no net in bench/other"):
        blockcompare.toggles((CASES / "small_dump.txt").read_text(), "bench/other")


@pytest.mark.parametrize("text, expected", [
    ("comparator_activity: vectors 1000, mismatching 3, outputs at x 0, period 20.000 ns\n", "disagrees with comparator_model at 3"),
    ("comparator_activity: vectors 1000, mismatching 0, outputs at x 2, period 20.000 ns\n", "with 2 at x"),
    ("comparator_activity: vectors 1000, mismatching 0\n", "summary is not understood"),
    ("", "printed 0 lines"),
])
def test_bench_that_disagrees_or_is_cut_fails(text, expected):
    with pytest.raises(BlockCompareError, match=expected):
        blockcompare.read_bench(text)


KIT_BLOCK = (CASES / "kit_block_tt.txt").read_text()


def read_case(text):
    return blockcompare.read_block(text, blockcompare.kit_block(), "tt", KIT_TT, Library(KIT_TT, ROOT))


def test_block_report_case():
    figures = read_case(KIT_BLOCK)
    assert figures.logic_area == pytest.approx(7 * 13.6752 + 9.768 + 16 * 21.4896, abs=1e-3)
    # the worst of the four paths, to PAR, before those to PAR_N, EQ and EQ_N
    assert figures.path.arrival == 1.508813
    assert figures.paths == 4
    assert figures.power.switching == 2.457695e-05
    assert figures.energy == pytest.approx(5.242858e-05 * 20e-9)


@pytest.mark.parametrize("old, new, expected", [
    ("unannotated     0\nUnannotated pins:\n", "unannotated     1\nUnannotated pins:\n _20_/A\n", "1 pins have no activity"),
    ("Annotated 92 pin activities.", "Annotated 0 pin activities.", "annotated no pin"),
    ("Total                2.785163e-05", "Total                2.785163e-04", "do not add up"),
    ("Pad ", "Pads ", "line not understood|rows are not"),
    ("== end\n", "== end\nWarning: late\n", "goes on after its last section"),
    ("== power\n", "", "no power section"),
])
def test_garbled_block_report_fails(old, new, expected):
    assert old in KIT_BLOCK
    with pytest.raises((BlockCompareError, LibCompareError), match=expected):
        read_case(KIT_BLOCK.replace(old, new, 1))


@pytest.fixture(scope="module")
def kit_root(tmp_path_factory):
    """A root whose build/ is the test's own, with the project's block/ and tests/ linked in."""
    root = tmp_path_factory.mktemp("kitblock")
    for folder in ("block", "tests"):
        (root / folder).symlink_to(ROOT / folder)
    return root


@pytest.fixture(scope="module")
def kit_run(kit_root):
    """The kit's block synthesised, simulated and timed at tt, as python -m etchloop.blockcompare does."""
    counts = blockcompare.synthesise(kit_root)
    activity = blockcompare.simulate(blockcompare.KIT_NETLIST, blockcompare.KIT_TOP, [blockcompare.KIT_MODELS],
                                     blockcompare.FOLDER / "kit", kit_root)
    figures = blockcompare.time_block(blockcompare.kit_block(), "tt", activity.dump, blockcompare.FOLDER / "kit" / "tt", kit_root)
    return counts, activity, figures, kit_root


def test_kit_block_cells_and_area_by_hand(kit_run):
    counts, _, figures, _ = kit_run
    kit = Library(KIT_TT, ROOT)
    assert set(counts) <= set(kit.cells)
    assert figures.counts() == counts
    assert figures.logic_area == pytest.approx(sum(kit.area(cell) * count for cell, count in counts.items()), abs=1e-3)


def test_kit_block_switching_power_by_hand(kit_run):
    counts, activity, figures, root = kit_run
    kit = Library(KIT_TT, ROOT)
    netlist = read_verilog((root / blockcompare.KIT_NETLIST).read_text(), blockcompare.KIT_TOP)
    capacitance = {port: blockcompare.OUTPUT_LOAD for port in ("EQ", "EQ_N", "PAR", "PAR_N")}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if pin in kit.inputs(instance.cell):
                capacitance[net] = capacitance.get(net, 0.0) + kit.number(kit.pin(instance.cell, pin), "capacitance", pin)
    # a net that an input port drives has no driving cell, and no cell's switching power holds it
    driven = {net: count for net, count in activity.toggles.items() if not net.startswith(("A[", "B["))}
    by_hand = sum(0.5 * capacitance[net] * 1e-12 * 3.3**2 * count / (activity.span * 1e-9) for net, count in driven.items())
    assert figures.power.switching == pytest.approx(by_hand, rel=1e-4)
    assert activity.span == (blockcompare.VECTORS - 1) * blockcompare.PERIOD


def test_kit_block_path_stages_against_the_tables(kit_run):
    _, _, figures, _ = kit_run
    kit = Library(KIT_TT, ROOT)
    for stage in figures.path.stages:
        sense = 1 if stage.input_edge == stage.output_edge else -1
        groups = [group for group in kit.pin(stage.cell, stage.output_pin).get_groups("timing")
                  if libcompare.text_of(group["related_pin"]) == stage.input_pin
                  and libcompare.SENSES[libcompare.text_of(group["timing_sense"])] == sense]
        assert len(groups) == 1
        table = kit.table(groups[0], f"cell_{stage.output_edge}", stage.cell)
        # the input slew of the stage is the output slew of the one before, or the input's 0.2 ns
        before = [item for item in figures.path.stages if item.output_net == stage.input_net]
        slew = before[0].slew if before else blockcompare.INPUT_SLEW
        assert stage.delay == pytest.approx(table.at(slew, stage.load), rel=1e-4)


def test_generated_etchloop_netlist_with_the_etchloop_library(tmp_path):
    """The etchloop side of the block comparison on the unrouted netlist of block/netlist.py, at tt without parasitics."""
    root = tmp_path / "root"
    for folder in ("block", "cells", "lib"):
        shutil.copytree(ROOT / folder, root / folder)
    subprocess.run([sys.executable, "block/netlist.py", "build/block/final.v"], cwd=root, check=True, capture_output=True)
    models = sorted(path.relative_to(root) for path in (root / "cells").glob("etchloop_hv__*.v"))
    activity = blockcompare.simulate("build/block/final.v", "comparator", models, "build/kitblock/etchloop", root,
                                     words=blockcompare.vectors(200))
    block = blockcompare.Block("etchloop", Path("build/block/final.v"), "comparator", blockcompare.OWN_LIBRARIES, {})
    figures = blockcompare.time_block(block, "tt", activity.dump, "build/kitblock/etchloop/tt", root)
    assert figures.counts() == {"etchloop_hv__inv_1": 16, "etchloop_hv__dxor2_1": 15, "etchloop_hv__dand2_1": 8, "etchloop_hv__tie_1": 1}
    assert figures.tap_area == figures.fill_area == 0.0
    assert figures.power.internal > 0 and figures.path.end in ("EQ", "EQ_N", "PAR", "PAR_N")


def test_block_section_names_its_run_period_and_vectors():
    figures = read_case(KIT_BLOCK)
    activity = blockcompare.Activity(1000, 20.0, Path("activity.vcd"), {"EQ": 999}, 19980.0)
    text = blockcompare.block_section([figures], {"kit": activity}, RUN, inputs={"tt": ["and2_1", "nand2_1"]})
    words = " ".join(text.split())
    assert "same 1000 vectors drawn with seed 1, one every 20 ns" in words
    assert "total times the period of 20 ns" in words
    assert words.count("``python -m etchloop.libcompare --corners tt`` at commit 0123abc") == 2
    assert "input pins of and2_1 and nand2_1" in words
    # 52.42858 uW over 20 ns, and 999 changes over 999 operations
    assert "     - 1.0\n     - 1.049\n" in text


def test_block_section_of_two_vector_lists_fails():
    figures = read_case(KIT_BLOCK)
    activities = {"kit": blockcompare.Activity(1000, 20.0, Path("a.vcd"), {}, 19980.0),
                  "etchloop": blockcompare.Activity(200, 20.0, Path("b.vcd"), {}, 3980.0)}
    with pytest.raises(BlockCompareError, match="not one list"):
        blockcompare.block_section([figures], activities, RUN)
