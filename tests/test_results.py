import json
from pathlib import Path

import pytest

from etchloop import compare, libcompare, results
from etchloop.libcompare import Library, Run

ROOT = Path(__file__).resolve().parents[1]
RUN = Run("make compare", "abc1234")


def tree(tmp_path, figures="{}"):
    """A root holding the committed libraries and a stand-in for each section the comparisons write."""
    for path in (results.SAMEBENCH, *results.LIBERTY, results.BLOCK):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(f"{path.stem}\n{'-' * len(path.stem)}\n\nFigures of {path.stem}.\n")
    (tmp_path / results.SAMEBENCH_FIGURES).write_text(figures)
    for own, kit in libcompare.LIBRARIES.values():
        for path in (own, kit):
            (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / path).write_text((ROOT / path).read_text())
    return tmp_path


@pytest.fixture
def tables():
    kits = {corner: Library(kit, ROOT) for corner, (_, kit) in libcompare.LIBRARIES.items()}
    return libcompare.kit_points(kits)


def test_document_joins_the_sections_in_order_and_names_its_run(tmp_path, monkeypatch, tables):
    # ngspice equal to the kit's own tables gives a bias of 1.00 on every arc
    monkeypatch.setattr(compare, "kit_datasheet_delays", lambda report: tables)
    text = results.document(tree(tmp_path), RUN)
    assert text.startswith(f"{results.TITLE}\n{'=' * len(results.TITLE)}\n")
    assert "``make compare`` at commit abc1234" in text
    places = [text.index(f"Figures of {path.stem}.") for path in (results.SAMEBENCH, *results.LIBERTY, results.BLOCK)]
    assert places == sorted(places)
    start = text.index("Bias of the kit's tables")
    assert places[2] < start < places[3]
    bias = text[start:places[3]]
    assert "1.00" in bias and "0.99" not in bias and "1.01" not in bias


def test_bias_of_a_kit_table_twice_ngspice_reads_two(tmp_path, monkeypatch, tables):
    halved = {key: value / 2 for key, value in tables.items()}
    monkeypatch.setattr(compare, "kit_datasheet_delays", lambda report: halved)
    text = results.document(tree(tmp_path), RUN)
    summary = text[text.index("Bias of the kit's tables"):].split("Kit cell")[1]
    assert "2.00" in summary and "1.00" not in summary


@pytest.mark.parametrize("missing", [results.SAMEBENCH, results.LIBERTY[1], results.BLOCK])
def test_missing_section_fails(tmp_path, monkeypatch, tables, missing):
    monkeypatch.setattr(compare, "kit_datasheet_delays", lambda report: tables)
    root = tree(tmp_path)
    (root / missing).unlink()
    with pytest.raises(results.ResultsError, match="is missing"):
        results.document(root, RUN)


def test_empty_section_fails(tmp_path, monkeypatch, tables):
    monkeypatch.setattr(compare, "kit_datasheet_delays", lambda report: tables)
    root = tree(tmp_path)
    (root / results.BLOCK).write_text("\n")
    with pytest.raises(results.ResultsError, match="is empty"):
        results.document(root, RUN)


@pytest.mark.parametrize("figures", ["{not json", json.dumps({"figures": {"tt": {"sky130_fd_sc_hvl__inv_1": {}}}})])
def test_garbled_same_bench_figures_fail(tmp_path, capsys, figures):
    root = tree(tmp_path, figures)
    assert results.main([str(tmp_path / "results.rst"), "--root", str(root), "--commit", "abc1234"]) == 1
    assert "cannot be read" in capsys.readouterr().out
    assert not (tmp_path / "results.rst").exists()


def test_missing_same_bench_figures_fail(tmp_path, capsys):
    root = tree(tmp_path)
    (root / results.SAMEBENCH_FIGURES).unlink()
    assert results.main([str(tmp_path / "results.rst"), "--root", str(root), "--commit", "abc1234"]) == 1
    assert "same-bench figures" in capsys.readouterr().out


def test_figures_of_one_kit_cell_short_fail(tmp_path, monkeypatch, tables):
    short = {key: value for key, value in tables.items() if key[0] != "xnor2_1"}
    monkeypatch.setattr(compare, "kit_datasheet_delays", lambda report: short)
    with pytest.raises(libcompare.LibCompareError, match="no figure of xnor2_1"):
        results.document(tree(tmp_path), RUN)
