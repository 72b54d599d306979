from pathlib import Path

import pytest

from etchloop import spice

CASES = Path(__file__).resolve().parent / "cases" / "spice"

DIVIDER = """
v1 in 0 3.3
r1 in out 2k
r2 out 0 1k
"""


def test_figures_reads_meas_print_and_echo_lines():
    text = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1
nfet = 3.474622e-04
tdelay              =  7.344776e-10 targ=  2.234478e-09 trig=  1.500000e-09
vmax                =  9.958263e-01 at=  1.700300e-08
ratio_-40c_3000mv = 1.92682
count = 2
"""
    found = spice.figures(text)
    assert found == {
        "nfet": 3.474622e-04,
        "tdelay": 7.344776e-10,
        "vmax": 9.958263e-01,
        "ratio_-40c_3000mv": 1.92682,
        "count": 2.0,
    }


@pytest.mark.parametrize(
    "line",
    [
        "nfet = 3.47e-04x",
        "tdelay = failed",
        "nfet =",
        "v(out) = 1.000000e+00,0.000000e+00",
        "vv = 0 1 2",
        "ratio = nan",
        "ratio = inf",
    ],
)
def test_figures_refuses_a_garbled_value(line):
    with pytest.raises(ValueError, match="line 2"):
        spice.figures("pfet = 1.5e-04\n" + line + "\n")


def test_figures_refuses_a_name_printed_twice():
    with pytest.raises(ValueError, match="printed twice"):
        spice.figures("nfet = 1e-4\nnfet = 2e-4\n")


def test_missing_figure_is_a_key_error():
    found = spice.figures("nfet = 3.474622e-04\n")
    with pytest.raises(KeyError, match="pfet"):
        found["pfet"]


def test_models_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.models()


def test_models_of_an_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.models()


def test_models_of_the_kit():
    path = spice.models()
    assert path.is_file()
    assert path.parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")


def test_deck_holds_section_and_runs_in_order():
    text = spice.deck(DIVIDER, "op", "dc v1 0 3.3 0.1", section="tt", title="divider")
    lines = text.splitlines()
    assert lines[0] == "* divider"
    assert lines[1] == f'.lib "{spice.models()}" tt'
    assert lines[-6:] == [".control", "op", "dc v1 0 3.3 0.1", "quit", ".endc", ".end"]


def test_divider_batched_runs(tmp_path):
    text = spice.run(
        spice.deck(
            DIVIDER,
            "op\nlet vout = v(out)\nprint vout",
            "alter r2 = 2k\nop\nlet vout_alter = v(out)\nprint vout_alter",
            "dc v1 0 6.6 0.1\nmeas dc vout_dc find v(out) at=6",
        ),
        tmp_path / "divider",
    )
    found = spice.figures(text)
    assert found["vout"] == pytest.approx(3.3 * 1 / 3, rel=1e-6)
    assert found["vout_alter"] == pytest.approx(3.3 / 2, rel=1e-6)
    assert found["vout_dc"] == pytest.approx(6 * 2 / 4, rel=1e-6)
    assert (tmp_path / "divider" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "divider" / spice.LOG).read_text() == text


@pytest.mark.parametrize(
    "netlist, control, shown",
    [
        ("v1 in 0 1\nr1 in out\n", "op\nprint v(in)", "not a valid resistor"),
        ("v1 in 0 1\nr1 in 0 {missing*2}\n", "op", "missing"),
        ("v1 in 0 1\nm1 in in 0 0 nosuchmodel w=1u l=1u\n", "op", "could not find a valid modelname"),
        ("v1 in 0 1\nx1 in 0 nosuchcell\n", "op", "unknown subckt"),
        ("v1 in 0 1\nr1 in 0 1k\n", "op\nprint v(nowhere)", "nowhere"),
        (DIVIDER, "dc v1 0 3.3 0.1\nmeas dc vhigh when v(out)=10", "vhigh"),
    ],
    ids=["syntax", "parameter", "model", "subcircuit", "vector", "measure"],
)
def test_run_raises_on_a_faulty_deck(tmp_path, netlist, control, shown):
    with pytest.raises(spice.SpiceError, match=shown):
        spice.run(spice.deck(netlist, control), tmp_path / "faulty")


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(spice.deck(DIVIDER, "op\nprint v(out)"), tmp_path / "run")


def fake_ngspice(folder, script):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return folder


def test_run_sets_one_thread_in_its_folder(tmp_path, monkeypatch):
    # PATH holds only the stand-in, so it uses shell builtins alone
    bin_folder = fake_ngspice(
        tmp_path,
        'echo "threads = $OMP_NUM_THREADS"\n'
        'read -r line < .spiceinit && [ "$line" = "set num_threads=1" ] && echo "spiceinit = 1"\n'
        'test -f "$2" && echo "deck = 1"\n',
    )
    monkeypatch.setenv("PATH", str(bin_folder))
    found = spice.figures(spice.run(spice.deck(DIVIDER, "op"), tmp_path / "run"))
    assert found == {"threads": 1.0, "spiceinit": 1.0, "deck": 1.0}


def test_run_raises_on_a_silent_non_zero_exit(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, "exit 3\n")))
    with pytest.raises(spice.SpiceError, match="exit code 3"):
        spice.run(spice.deck(DIVIDER, "op"), tmp_path / "run")


def test_kit_section_gives_its_own_files_with_absolute_paths():
    lines = spice.section_lines("tt")
    includes = [line.split(None, 1)[1].strip('"') for line in lines if line.startswith(".include")]
    assert any(path.endswith("continuous/parameters_fet_tt.spice") for path in includes)
    assert any(path.endswith("corners/tt.spice") for path in includes)
    assert not any("_fs" in path or "/fs" in path for path in includes)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert ".param mismatch_factor=1" in lines


def test_made_up_section_of_the_kit_fails():
    with pytest.raises(spice.SpiceError, match="has no section nokit"):
        spice.section_lines("nokit")


@pytest.mark.parametrize(
    "section, says",
    [("nokit_unknown_line", "is not understood"), ("nokit_empty", "is empty"), ("nokit_open", "has no .endl")],
)
def test_section_that_cannot_be_read_fails(section, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.section_lines(section, CASES / "models.spice")


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="is missing"):
        spice.section_lines("tt", tmp_path / "sky130.lib.spice")
