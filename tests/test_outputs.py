import subprocess

import pytest

from second_opinions import OpinionError, signoff_figures

VDD = 3.3
LOADS = ("10f", "50f")
CELLS = ["etchloop_hv__dand2_1", "etchloop_hv__dxor2_1"]


@pytest.fixture(scope="module")
def energies():
    done = subprocess.run(
        ["signoff", "sim", "signoff/etchloop.toml", "outputs", "--corner", "tt", "--at", f"energy_load={','.join(LOADS)}"],
        capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return {load: signoff_figures(done.stdout, "outputs", "tt", f"energy_load={load}") for load in LOADS}


@pytest.mark.parametrize("cell", CELLS)
def test_energy_grows_by_the_added_load_charged_once_on_each_output(energies, cell):
    # both outputs rise and fall once in the window, so each added farad
    # draws C * VDD^2 from the supply once per output
    added = (50e-15 - 10e-15) * VDD ** 2 * 2 * 1e15
    grown = energies["50f"][f"{cell}_energy_fj"] - energies["10f"][f"{cell}_energy_fj"]
    assert grown == pytest.approx(added, rel=0.03)


LINE = "outputs tt: and_x_rise_free=3.4e-10, etchloop_hv__dand2_1_energy_fj=545.67"
SWEPT = "ratio fs temp=125 vdd=3.0: etchloop_hv__dand2_1_margin=2.2768"


def test_the_reader_takes_the_figures_of_one_bench_and_corner():
    text = "\n".join(["outputs ss: and_x_rise_free=5e-10", LINE, "row dand2_partner_load, met"])
    assert signoff_figures(text, "outputs", "tt") == {"and_x_rise_free": 3.4e-10, "etchloop_hv__dand2_1_energy_fj": 545.67}


def test_the_reader_takes_a_sweep_point():
    assert signoff_figures(SWEPT, "ratio", "fs", "temp=125 vdd=3.0") == {"etchloop_hv__dand2_1_margin": 2.2768}


@pytest.mark.parametrize("text", [
    "",
    "outputs ss: and_x_rise_free=5e-10",
    "outputs tt: and_x_rise_free=fast",
    "outputs tt: and_x_rise_free=nan",
    "outputs tt: and_x_rise_free",
])
def test_the_reader_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(OpinionError):
        signoff_figures(text, "outputs", "tt")
