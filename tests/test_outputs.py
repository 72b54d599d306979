import subprocess

import pytest

from etchloop import study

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
    return {load: study.parse(done.stdout, "outputs", "tt", f"energy_load={load}") for load in LOADS}


@pytest.mark.parametrize("cell", CELLS)
def test_energy_grows_by_the_added_load_charged_once_on_each_output(energies, cell):
    # both outputs rise and fall once in the window, so each added farad
    # draws C * VDD^2 from the supply once per output
    added = (50e-15 - 10e-15) * VDD ** 2 * 2 * 1e15
    grown = energies["50f"][f"{cell}_energy_fj"] - energies["10f"][f"{cell}_energy_fj"]
    assert grown == pytest.approx(added, rel=0.03)
