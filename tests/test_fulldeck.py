import difflib
import os
from pathlib import Path

import klayout.db as db
import pytest

from etchloop.checks import drc, fulldeck
from etchloop.layers import LAYERS

KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / fulldeck.KIT_DECK


def enclosure(path, right):
    """P+ diffusion in HVI and nwell, with the nwell `right` um past the diffusion on its right."""
    result = db.Layout()
    result.dbu = 0.001
    top = result.create_cell("hvnwell_enclosure")
    for layer, corners in [
        ("diff", (0, 0, 1, 1)),
        ("psdm", (-0.2, -0.2, 1.2, 1.2)),
        ("nwell", (-0.5, -0.5, 1 + right, 1.5)),
        ("hvi", (-1, -1, 2, 2)),
    ]:
        top.shapes(result.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    result.write(str(path))
    return path


# the build copy of the kit's full deck

def test_copy_differs_from_the_kit_deck_in_the_two_switches_alone(tmp_path):
    copy = fulldeck.write(KIT, tmp_path / "feol.lydrc")
    kit, ours = KIT.read_text().splitlines(), copy.read_text().splitlines()
    assert len(kit) == len(ours)
    changed = [(old, new) for old, new in zip(kit, ours) if old != new]
    assert changed == [
        ("FEOL    = false # front-end-of-line checks", "FEOL    = true # front-end-of-line checks"),
        ("threads(4)", "threads(1)"),
    ]
    assert len(list(difflib.unified_diff(kit, ours, n=0, lineterm=""))) == 2 + 2 * 3


@pytest.mark.parametrize(
    "old, new, count",
    [
        ("FEOL    = false", "FEOL = false", 0),
        ("FEOL    = false", "FEOL    = false\n# FEOL    = false", 2),
        ("threads(4)", "threads(2)", 0),
        ("threads(4)", "threads(4)\nthreads(4)", 2),
    ],
    ids=["switch respaced", "switch twice", "threads changed", "threads twice"],
)
def test_writer_refuses_a_deck_without_each_switch_once(tmp_path, old, new, count):
    source = tmp_path / "kit.lydrc"
    source.write_text(KIT.read_text().replace(old, new, 1))
    with pytest.raises(fulldeck.DeckWriteError, match=f"{count} times, not once"):
        fulldeck.write(source, tmp_path / "feol.lydrc")
    assert not (tmp_path / "feol.lydrc").exists()


def test_writer_fails_on_a_missing_kit_deck(tmp_path, capsys):
    assert fulldeck.main(["--source", str(tmp_path / "nokit.lydrc"), "--target", str(tmp_path / "feol.lydrc")]) == 1
    assert "kit deck" in capsys.readouterr().out


def test_writer_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(fulldeck.DeckWriteError, match="PDK_ROOT"):
        fulldeck.kit_deck()


# the FEOL switch is what turns hvdifftap.17 on

def test_nwell_enclosure_of_p_diffusion_fails_the_build_copy(tmp_path):
    copy = fulldeck.write(KIT, tmp_path / "feol.lydrc")
    found = drc.run(copy, enclosure(tmp_path / "short.gds", 0.30), tmp_path / "short" / "report.lyrdb")
    assert found == [drc.Violation("hvdifftap.17", "hvnwell_enclosure", 1.15, 0.5)]


def test_same_layout_passes_the_kit_deck_as_shipped(tmp_path):
    # threads(1) alone, so the two runs differ in the FEOL line only
    shipped = fulldeck.write(KIT, tmp_path / "shipped.lydrc", switches=fulldeck.THREADS)
    assert drc.run(shipped, enclosure(tmp_path / "short.gds", 0.30), tmp_path / "shipped" / "report.lyrdb") == []
