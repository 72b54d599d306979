import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from etchloop import build, delays, views
from etchloop.cells import cell_modules

CASE = Path(__file__).resolve().parent / "cases" / "liberty" / "nokit_hv__tt_025C_3v30.lib"
STEM = CASE.stem
TIMED = {name: module for name, module in sorted(cell_modules().items()) if module.INPUTS}
# the case's index entries nearest 0.2 ns and 10 fF: the third slew, the second load
ROW, COLUMN = 2, 1

HEADER = """library ({stem}) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_2x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.01, 0.05");
  }}
{cells}
}}
"""

GROUP = """      timing () {{
        related_pin : "A";
        when : "{when}";
        timing_sense : {sense};
        cell_rise (delay_template_2x2) {{ values ("0.1, 0.2", "{rise}, 0.5"); }}
        cell_fall (delay_template_2x2) {{ values ("0.1, 0.2", "{fall}, 0.5"); }}
      }}
"""

DEMO = SimpleNamespace(INPUTS=["A"], OUTPUTS=["Y"])


def demo(groups):
    body = "".join(GROUP.format(**group) for group in groups)
    return f"  cell (nokit_demo_1) {{\n    pin (Y) {{\n      direction : output;\n{body}    }}\n  }}"


def write(folder, text, stem=STEM):
    path = Path(folder) / f"{stem}.lib"
    path.write_text(text)
    return path


def specify_lines(text):
    return {
        (related, output): (float(rise), float(fall))
        for related, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", text)
    }


@pytest.mark.parametrize(
    "index, target, chosen",
    [
        ([0.1, 0.28], 0.2, 1),
        ([0.12, 0.3], 0.2, 0),
        ([0.1, 0.3], 0.2, 0),
        ([0.1, 0.299999], 0.2, 1),
        ([0.100001, 0.3], 0.2, 0),
        ([0.004, 0.0155], 0.010, 1),
        ([0.0045, 0.016], 0.010, 0),
        ([0.5], 0.2, 0),
    ],
    ids=["upper nearer", "lower nearer", "tie to lower", "just under the tie", "just over the tie", "load upper nearer", "load lower nearer", "one point"],
)
def test_nearest_index(index, target, chosen):
    assert delays.nearest(index, target) == chosen


@pytest.mark.parametrize("name", sorted(TIMED))
def test_each_verilog_delay_is_the_chosen_table_entry(name):
    library = parse_liberty(CASE.read_text())
    template = library.get_groups("lu_table_template", "delay_template_3x3")[0]
    assert template.get_array("index_1")[0][ROW] == 0.21
    assert template.get_array("index_2")[0][COLUMN] == 0.009
    cell = library.get_groups("cell", name)[0]
    wanted = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"].value)
            rise = timing.get_groups("cell_rise")[0].get_array("values")[ROW][COLUMN]
            fall = timing.get_groups("cell_fall")[0].get_array("values")[ROW][COLUMN]
            rises, falls = wanted.setdefault((related, pin.args[0]), ([], []))
            rises.append(rise)
            falls.append(fall)
    module = TIMED[name]
    text = views.verilog(name, module, delays.paths(CASE, {name: module})[name], CASE.name)
    written = specify_lines(text)
    assert set(written) == {(related, output) for related in module.INPUTS for output in module.OUTPUTS}
    for arc, (rise, fall) in written.items():
        assert (rise, fall) == (max(wanted[arc][0]), max(wanted[arc][1])), f"{name} {arc}"


def test_xor2_edges_come_from_different_when_groups():
    arcs = {(arc.related, arc.output): arc for arc in delays.paths(CASE, TIMED)["etchloop_hv__dxor2_1"]}
    arc = arcs["A", "X"]
    assert (arc.rise.table, arc.rise.when, arc.rise.value) == ("cell_rise", "!B", 0.332)
    assert (arc.fall.table, arc.fall.when, arc.fall.value) == ("cell_fall", "B", 0.412)
    assert (arc.rise.slew, arc.rise.load) == (0.21, 0.009)


@pytest.mark.parametrize("order", ["slower rise first", "slower rise second"])
def test_slowest_when_group_is_taken_for_each_edge(tmp_path, order):
    groups = [
        {"when": "S", "sense": "positive_unate", "rise": "0.30", "fall": "0.20"},
        {"when": "!S", "sense": "negative_unate", "rise": "0.25", "fall": "0.40"},
    ]
    if order == "slower rise second":
        groups.reverse()
    path = write(tmp_path, HEADER.format(stem=STEM, cells=demo(groups)))
    (arc,) = delays.paths(path, {"nokit_demo_1": DEMO})["nokit_demo_1"]
    assert (arc.rise.value, arc.rise.when) == (0.30, "S")
    assert (arc.fall.value, arc.fall.when) == (0.40, "!S")


@pytest.mark.parametrize("value, fails", [("0.0", False), ("-0.001", True)], ids=["zero", "just below zero"])
def test_negative_delay_fails(tmp_path, value, fails):
    group = {"when": "S", "sense": "positive_unate", "rise": value, "fall": "0.2"}
    path = write(tmp_path, HEADER.format(stem=STEM, cells=demo([group])))
    if fails:
        with pytest.raises(delays.LibertyError, match="below zero"):
            delays.paths(path, {"nokit_demo_1": DEMO})
    else:
        (arc,) = delays.paths(path, {"nokit_demo_1": DEMO})["nokit_demo_1"]
        assert arc.rise.value == 0.0


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="is missing"):
        delays.paths(tmp_path / f"{STEM}.lib", TIMED)


def test_liberty_missing_a_cell_fails(tmp_path):
    path = write(tmp_path, CASE.read_text().replace("cell (etchloop_hv__dxor2_1)", "cell (etchloop_hv__dxor9_1)"))
    with pytest.raises(delays.LibertyError, match="0 cells named etchloop_hv__dxor2_1"):
        delays.paths(path, TIMED)


def test_liberty_missing_an_arc_fails(tmp_path):
    # the dand2's B_N to X group now names B, so B_N to X has no arc
    path = write(tmp_path, CASE.read_text().replace('related_pin : "B_N";', 'related_pin : "B";', 1))
    with pytest.raises(delays.LibertyError, match=r"etchloop_hv__dand2_1 has no arc for \[\('B_N', 'X'\)\]"):
        delays.paths(path, TIMED)


def test_liberty_arc_the_model_lacks_fails(tmp_path):
    path = write(tmp_path, CASE.read_text().replace('related_pin : "B_N";', 'related_pin : "B_N C";', 1))
    with pytest.raises(delays.LibertyError, match="that its Verilog model has no path for"):
        delays.paths(path, TIMED)


def test_cells_without_arcs_need_no_liberty_entry(tmp_path):
    text = CASE.read_text()
    start = text.index("  cell (etchloop_hv__tie_1)")
    path = write(tmp_path, text[:start] + "}\n")
    found = delays.paths(path, cell_modules())
    assert sorted(found) == sorted(TIMED)


GARBLED = {
    "cut in half": (lambda text: text[: len(text) // 2], "not readable as Liberty"),
    "empty": (lambda text: "", "not readable as Liberty"),
    "letter in a value": (lambda text: text.replace("0.134, 0.168, 0.306", "0.134, 0.1x8, 0.306"), "is not a list of numbers"),
    "value not finite": (lambda text: text.replace("0.134, 0.168, 0.306", "0.134, nan, 0.306"), "not finite"),
    "short row": (lambda text: text.replace('"0.134, 0.168, 0.306"', '"0.134, 0.168"'), "rows of 3, 3, 2 values, against 3 slews and 3 loads"),
    "time unit in ps": (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit is 1ps"),
    "load unit in fF": (lambda text: text.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"), "capacitive_load_unit is"),
    "axes swapped": (
        lambda text: text.replace("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
        "has axes",
    ),
    "undefined template": (
        lambda text: text.replace("cell_rise (delay_template_3x3)", "cell_rise (delay_template_7x7)", 1),
        "names template 'delay_template_7x7'",
    ),
    "no cell_fall": (
        lambda text: re.sub(r"\n\s*cell_fall \(delay_template_3x3\) \{ values \(\"0.054[^\n]*", "", text, count=1),
        "has 0 cell_fall tables",
    ),
    "two time units": (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1ns";\n  time_unit : "1ns";'), "2 time_unit attributes"),
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_garbled_liberty_fails(tmp_path, garble):
    change, message = GARBLED[garble]
    text = change(CASE.read_text())
    assert text != CASE.read_text()
    path = write(tmp_path, text)
    with pytest.raises(delays.LibertyError, match=re.escape(message)):
        delays.paths(path, TIMED)


def test_library_named_unlike_its_file_fails(tmp_path):
    path = write(tmp_path, CASE.read_text(), stem="nokit_hv__ss_100C_3v00")
    with pytest.raises(delays.LibertyError, match=r"not library \(nokit_hv__ss_100C_3v00\)"):
        delays.paths(path, TIMED)


def committed(root):
    """A project root whose lib/ holds the case under the name of the tt file."""
    lib = root / delays.LIBERTY
    lib.parent.mkdir(parents=True)
    lib.write_text(CASE.read_text().replace(f"library ({STEM})", f"library ({lib.stem})"))
    return lib


def test_models_take_their_delays_from_the_committed_tt_file(tmp_path):
    committed(tmp_path)
    build.models(tmp_path)
    for name, module in cell_modules().items():
        first = (tmp_path / "build" / "views" / f"{name}.v").read_text().splitlines()[0]
        assert first.startswith(f"// {name}, written by etchloop.views from the cell's function")
        assert first.endswith("the delays of lib/etchloop_hv__tt_025C_3v30.lib") == bool(module.INPUTS), first


def test_models_are_the_same_from_the_same_liberty(tmp_path):
    committed(tmp_path)
    build.models(tmp_path)
    first = {path.name: path.read_text() for path in (tmp_path / "build" / "views").glob("*.v")}
    shutil.rmtree(tmp_path / "build")
    build.models(tmp_path)
    assert first == {path.name: path.read_text() for path in (tmp_path / "build" / "views").glob("*.v")}


def test_models_without_the_tt_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="lib/etchloop_hv__tt_025C_3v30.lib is missing"):
        build.models(tmp_path)


def test_models_of_cells_without_arcs_need_no_liberty(tmp_path):
    build.models(tmp_path, ["etchloop_hv__tie_1", "etchloop_hv__fill_1"])
    text = (tmp_path / "build" / "views" / "etchloop_hv__tie_1.v").read_text()
    assert "specify" not in text
    assert sorted(path.name for path in (tmp_path / "build" / "views").glob("*.v")) == ["etchloop_hv__fill_1.v", "etchloop_hv__tie_1.v"]
