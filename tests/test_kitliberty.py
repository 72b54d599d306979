import json
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from etchloop import kitliberty
from etchloop.kitliberty import KitLibertyError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hvl"
TT = "tt_025C_3v30"
SS = "ss_100C_3v00"
WRITTEN = {tag: FIXTURES / f"sky130_fd_sc_hvl__{tag}.lib" for tag in (TT, SS)}


@pytest.fixture(scope="module")
def libraries():
    return {tag: parse_liberty(path.read_text()) for tag, path in WRITTEN.items()}


def cell(library, name):
    return library.get_group("cell", f"sky130_fd_sc_hvl__{name}")


def timing(library, name, output, related, when=None):
    groups = [group for group in cell(library, name).get_group("pin", output).get_groups("timing")
              if str(group["related_pin"]).strip('"') == related and (when is None or str(group["when"]).strip('"') == when)]
    assert len(groups) == 1
    return groups[0]


def copy_fixtures(tmp_path):
    folder = tmp_path / "sky130_fd_sc_hvl"
    shutil.copytree(FIXTURES, folder, ignore=shutil.ignore_patterns("*.lib", "*.lef", "*.spice"))
    return folder


def edit(folder, name, tag, change):
    path = folder / name / f"sky130_fd_sc_hvl__{name}__{tag}.lib.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# values read back against the JSON by hand

def test_areas_read_back(libraries):
    # area of and2_1 and xnor2_1 in both corners' JSON files
    assert float(cell(libraries[TT], "and2_1")["area"]) == 13.6752
    assert float(cell(libraries[SS], "and2_1")["area"]) == 13.6752
    assert float(cell(libraries[TT], "xnor2_1")["area"]) == 21.4896


def test_table_values_read_back(libraries):
    # inv_1 at tt, A to Y cell_rise, slew row 0.072 ns, the first two loads
    rise = timing(libraries[TT], "inv_1", "Y", "A").get_group("cell_rise")
    assert rise.get_array("index_1")[0][3] == 0.072
    assert rise.get_array("index_2")[0][1] == 0.00999
    assert list(rise.get_array("values")[3][1:3]) == [0.1128, 0.12592]
    # and2_1 at ss, B to X cell_fall at the largest slew and load
    fall = timing(libraries[SS], "and2_1", "X", "B").get_group("cell_fall")
    assert fall.get_array("values")[10][-1] == 4.2393
    assert fall.get_array("index_2")[0][-1] == 0.26211
    # xnor2_1 at tt, A to Y when !B, rise_transition at the smallest slew and load
    group = timing(libraries[TT], "xnor2_1", "Y", "A", "(!B)")
    assert str(group["timing_sense"]) == "negative_unate"
    assert group.get_group("rise_transition").get_array("values")[0][0] == 0.11588


def test_pin_capacitance_and_corner_header(libraries):
    assert float(cell(libraries[SS], "and2_1").get_group("pin", "A")["capacitance"]) == 0.00221
    assert float(libraries[SS]["nom_voltage"]) == 3.0
    assert float(libraries[SS]["nom_temperature"]) == 100.0
    assert float(libraries[TT]["nom_voltage"]) == 3.3
    maps = {str(value[0]): float(value[1]) for value in libraries[TT].get_attributes("voltage_map")}
    assert maps == {"LOWHVPWR": 3.3, "LVPWR": 3.3, "VGND": 0.0, "VNB": 0.0, "VPB": 3.3, "VPWR": 3.3}
    # the corner header's unit, in which inv_1's 0.0001156021 is 115.6 pW
    assert str(libraries[TT]["leakage_power_unit"]).strip('"') == "1uW"
    assert float(libraries[TT]["slew_derate_from_library"]) == 0.75
    assert str(libraries[SS].get_group("operating_conditions", "ss_100C_3v00")["temperature"]) == "100.0"


def test_corner_header_that_disagrees_with_its_name_fails(tmp_path):
    folder = tmp_path / "kit"
    shutil.copytree(ROOT / kitliberty.FOLDER, folder)
    excerpt = folder / f"sky130_fd_sc_hvl__{TT}.corner.json"
    data = json.loads(excerpt.read_text())
    data["nom_voltage"] = 3.0
    excerpt.write_text(json.dumps(data))
    with pytest.raises(kitliberty.KitLibertyError, match="nom_voltage 3.0"):
        kitliberty.convert(folder, TT)


def test_corner_header_without_its_unit_fails(tmp_path):
    folder = tmp_path / "kit"
    shutil.copytree(ROOT / kitliberty.FOLDER, folder)
    excerpt = folder / f"sky130_fd_sc_hvl__{SS}.corner.json"
    data = json.loads(excerpt.read_text())
    data.pop("leakage_power_unit")
    excerpt.write_text(json.dumps(data))
    with pytest.raises(kitliberty.KitLibertyError, match="leakage_power_unit"):
        kitliberty.convert(folder, SS)


def test_first_lines_name_the_generator_and_every_source():
    head = WRITTEN[SS].read_text().split("*/")[0]
    assert "written by etchloop.kitliberty (python -m etchloop.kitliberty)" in head
    assert "tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__common.lib.json" in head
    for name in kitliberty.CELLS:
        assert f"{name}/sky130_fd_sc_hvl__{name}__{SS}.lib.json" in head


def test_committed_files_are_the_converters_output():
    assert kitliberty.main(["--root", str(ROOT), "--check"]) == 0


# the round trip through liberty-parser

def json_tables(data, path=()):
    """Every table of a cell's JSON as (path, index_1, index_2, values), a path step being (key, ordinal)."""
    for key, value in data.items():
        items = value if isinstance(value, list) and value and isinstance(value[0], dict) else [value]
        for ordinal, item in enumerate(items, 1):
            if not isinstance(item, dict):
                continue
            step = path + ((key, ordinal),)
            if "values" in item:
                yield step, item.get("index_1"), item.get("index_2"), item["values"]
            else:
                yield from json_tables(item, step)


def floats(*values):
    """Nested lists as a string of floats, so that 0 and 0.0 compare alike."""
    def convert(value):
        return [convert(item) for item in value] if isinstance(value, list) else None if value is None else float(value)
    return json.dumps(convert(list(values)))


def group_tables(group, path=()):
    if "values" in group:
        index_2 = group.get_array("index_2")[0].tolist() if "index_2" in group else None
        yield path, group.get_array("index_1")[0].tolist(), index_2, group.get_array("values").tolist()
        return
    counts = {}
    for child in group.groups:
        kind = child.group_name + ("," + str(child.args[0]) if child.args else "")
        counts[kind] = counts.get(kind, 0) + 1
        yield from group_tables(child, path + ((kind, counts[kind]),))


@pytest.mark.parametrize("tag", [TT, SS])
def test_every_table_round_trips_through_liberty_parser(tag):
    written = kitliberty.convert(FIXTURES, tag)
    library = parse_liberty(written.text)
    compared = 0
    for name in kitliberty.CELLS:
        data = json.loads((FIXTURES / name / f"sky130_fd_sc_hvl__{name}__{tag}.lib.json").read_text())
        expected = sorted((path, floats(index_1, index_2, values if isinstance(values[0], list) else [values]))
                          for path, index_1, index_2, values in json_tables(data))
        found = sorted((path, floats(index_1, index_2, values)) for path, index_1, index_2, values in group_tables(cell(library, name)))
        assert found == expected, name
        compared += len(found)
    # the number of tables of the twelve cells in either corner's JSON
    assert compared == 188


# missing, garbled and incomplete data

def test_missing_cell_file_fails(tmp_path):
    folder = copy_fixtures(tmp_path)
    (folder / "xor2_1" / f"sky130_fd_sc_hvl__xor2_1__{TT}.lib.json").unlink()
    with pytest.raises(KitLibertyError, match="xor2_1__tt_025C_3v30.lib.json is missing"):
        kitliberty.convert(folder, TT)


def test_missing_header_fails(tmp_path):
    folder = copy_fixtures(tmp_path)
    (folder / kitliberty.HEADER).unlink()
    with pytest.raises(KitLibertyError, match="common.lib.json is missing"):
        kitliberty.convert(folder, SS)


def test_garbled_json_fails(tmp_path):
    folder = copy_fixtures(tmp_path)
    path = folder / "inv_1" / f"sky130_fd_sc_hvl__inv_1__{SS}.lib.json"
    path.write_text(path.read_text()[:5000])
    with pytest.raises(KitLibertyError, match="is not JSON"):
        kitliberty.convert(folder, SS)


def test_cell_without_its_area_fails(tmp_path):
    folder = copy_fixtures(tmp_path)
    edit(folder, "nand2_1", TT, lambda data: data.pop("area"))
    with pytest.raises(KitLibertyError, match="nand2_1__tt_025C_3v30.lib.json has no area"):
        kitliberty.convert(folder, TT)


def first_delay_table(data, output):
    timing = data[f"pin,{output}"]["timing"]
    group = timing[0] if isinstance(timing, list) else timing
    key = next(key for key in group if key.startswith("cell_rise,"))
    return group[key]


@pytest.mark.parametrize("index", ["index_1", "index_2"])
def test_table_without_its_index_fails(tmp_path, index):
    folder = copy_fixtures(tmp_path)
    edit(folder, "and2_1", SS, lambda data: first_delay_table(data, "X").pop(index))
    with pytest.raises(KitLibertyError, match=f"cell_rise has no {index}"):
        kitliberty.convert(folder, SS)


def test_values_short_of_a_row_fail(tmp_path):
    folder = copy_fixtures(tmp_path)
    edit(folder, "inv_1", TT, lambda data: first_delay_table(data, "Y")["values"].pop())
    with pytest.raises(KitLibertyError, match="the values are not 11 rows of 22"):
        kitliberty.convert(folder, TT)


def test_index_that_does_not_rise_fails(tmp_path):
    folder = copy_fixtures(tmp_path)

    def swap(data):
        index = first_delay_table(data, "Y")["index_1"]
        index[2], index[3] = index[3], index[2]

    edit(folder, "inv_1", TT, swap)
    with pytest.raises(KitLibertyError, match="index_1 does not rise"):
        kitliberty.convert(folder, TT)


def test_value_that_is_no_number_fails(tmp_path):
    folder = copy_fixtures(tmp_path)
    edit(folder, "inv_1", SS, lambda data: first_delay_table(data, "Y")["values"][0].__setitem__(0, "0.1"))
    with pytest.raises(KitLibertyError, match="is not a finite number"):
        kitliberty.convert(folder, SS)


def test_template_named_for_another_size_fails(tmp_path):
    folder = copy_fixtures(tmp_path)

    def rename(data):
        group = data["pin,Y"]["timing"]
        key = next(key for key in group if key.startswith("cell_fall,"))
        group["cell_fall,delay_template11x23"] = group.pop(key)

    edit(folder, "inv_1", TT, rename)
    with pytest.raises(KitLibertyError, match="names another size than 11 x 22"):
        kitliberty.convert(folder, TT)


def test_timing_group_without_a_delay_table_fails(tmp_path):
    folder = copy_fixtures(tmp_path)

    def drop(data):
        group = data["pin,Y"]["timing"]
        group.pop(next(key for key in group if key.startswith("cell_fall,")))

    edit(folder, "inv_1", SS, drop)
    with pytest.raises(KitLibertyError, match="timing has no cell_fall"):
        kitliberty.convert(folder, SS)


def test_output_without_a_function_fails(tmp_path):
    folder = copy_fixtures(tmp_path)
    edit(folder, "conb_1", TT, lambda data: data["pin,HI"].pop("function"))
    with pytest.raises(KitLibertyError, match="pin HI is an output without a function"):
        kitliberty.convert(folder, TT)


def test_arc_from_a_pin_that_is_no_input_fails(tmp_path):
    folder = copy_fixtures(tmp_path)
    edit(folder, "and2_1", TT, lambda data: data["pin,X"]["timing"][1].__setitem__("related_pin", "C"))
    with pytest.raises(KitLibertyError, match="related to 'C', which is no input"):
        kitliberty.convert(folder, TT)


@pytest.mark.parametrize("tag, process, temp, vdd", [(TT, "tt", 25.0, 3.3), (SS, "ss", 100.0, 3.0), ("ff_n40C_1v95", "ff", -40.0, 1.95)])
def test_corner_names(tag, process, temp, vdd):
    corner = kitliberty.corner_of(tag)
    assert (corner.process, corner.temp, corner.vdd) == (process, temp, vdd)


@pytest.mark.parametrize("tag", ["tt_25C_3v30", "tt_025C_3v3", "tt_025C", "TT_025C_3v30"])
def test_garbled_corner_name_fails(tag):
    with pytest.raises(KitLibertyError, match="is not a corner name"):
        kitliberty.corner_of(tag)


# the tools that read the files

def test_opensta_reads_both_files_without_a_warning(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {{{path}}}\n" for path in WRITTEN.values()) + 'puts "read both"\n')
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0
    assert output.strip() == "read both", output


def test_yosys_reads_both_files(tmp_path):
    commands = "; ".join(f"read_liberty -lib {path}" for path in WRITTEN.values())
    done = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", commands], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    log = (tmp_path / "yosys.log").read_text()
    assert "Warning" not in log and "ERROR" not in log
