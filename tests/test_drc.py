import klayout.db as db
import klayout.rdb as rdb
import pytest

from etchloop.checks import drc
from etchloop.layers import LAYERS

# one rule, so that a run is short
NWELL_WIDTH = """source($input)
report("nwell width", $report)
input(64, 20).width(0.84, euclidian).output("nwell.1", "nwell.1 : min. nwell width : 0.84um")
"""


def layout(path, name, boxes):
    result = db.Layout()
    result.dbu = 0.001
    top = result.create_cell(name)
    for layer, corners in boxes:
        top.shapes(result.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    result.write(str(path))
    return path


def nwell(path, width, name="nwell_strip"):
    return layout(path, name, [("nwell", (0, 0, width, 2))])


def deck(tmp_path, text, name="deck.drc"):
    path = tmp_path / name
    path.write_text(text)
    return path


# runs that cannot be judged

def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(drc.DeckError, match="klayout is not on PATH"):
        drc.run(deck(tmp_path, NWELL_WIDTH), nwell(tmp_path / "a.gds", 1), tmp_path / "r.lyrdb")


@pytest.mark.parametrize(
    "content, expected",
    [
        (None, "is missing"),
        (b"", "not a GDS file"),
        (b"\x00\x06\x00\x02garbage", "cannot be read"),
        ("two tops", "2 top cells, not one"),
        ("empty", "holds no shapes"),
    ],
    ids=["missing", "empty file", "garbled", "two top cells", "no shapes"],
)
def test_layout_that_cannot_be_read_fails(tmp_path, content, expected):
    gds = tmp_path / "layout.gds"
    if content == "two tops":
        source = db.Layout()
        for name in ("one", "two"):
            source.create_cell(name).shapes(source.layer(64, 20)).insert(db.Box(0, 0, 1000, 1000))
        source.write(str(gds))
    elif content == "empty":
        source = db.Layout()
        source.create_cell("bare")
        source.write(str(gds))
    elif content is not None:
        gds.write_bytes(content)
    with pytest.raises(drc.DeckError, match=expected):
        drc.run(deck(tmp_path, NWELL_WIDTH), gds, tmp_path / "r.lyrdb")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(drc.DeckError, match="deck .* is missing"):
        drc.run(tmp_path / "nodeck.drc", nwell(tmp_path / "a.gds", 1), tmp_path / "r.lyrdb")


@pytest.mark.parametrize(
    "text, expected",
    [
        (NWELL_WIDTH + "undefined_rule(0.3)\n", "exit code 1: ERROR"),
        (NWELL_WIDTH + 'begin\n  raise "lost"\nrescue => error\n  puts "ERROR: #{error}"\nend\n', "exit code 0: ERROR: lost"),
        ("source($input)\n", "report .* is missing"),
        ('source($input)\nreport("none", $report)\n', "no top cell or no rule categories"),
    ],
    ids=["ruby error", "error printed", "no report", "no rules"],
)
def test_deck_that_breaks_fails(tmp_path, text, expected):
    with pytest.raises(drc.DeckError, match=expected):
        drc.run(deck(tmp_path, text), nwell(tmp_path / "a.gds", 0.5), tmp_path / "r.lyrdb")


def test_stale_report_is_not_read_again(tmp_path):
    report = tmp_path / "r.lyrdb"
    drc.run(deck(tmp_path, NWELL_WIDTH), nwell(tmp_path / "a.gds", 0.5), report)
    with pytest.raises(drc.DeckError, match="report .* is missing"):
        drc.run(deck(tmp_path, "source($input)\n", "silent.drc"), nwell(tmp_path / "a.gds", 0.5), report)


def test_report_of_another_layout_fails(tmp_path):
    other = nwell(tmp_path / "other.gds", 0.5, name="other")
    text = NWELL_WIDTH.replace("source($input)", f'source("{other}")')
    with pytest.raises(drc.DeckError, match="is of cell other, not nwell_strip"):
        drc.run(deck(tmp_path, text), nwell(tmp_path / "a.gds", 0.5), tmp_path / "r.lyrdb")


def test_deck_past_the_time_limit_fails(tmp_path):
    with pytest.raises(drc.DeckError, match="did not finish within 2 s"):
        drc.run(deck(tmp_path, NWELL_WIDTH + "sleep(60)\n"), nwell(tmp_path / "a.gds", 1), tmp_path / "r.lyrdb", limit=2)


# the report reader

def report(path, items, top="known"):
    database = rdb.ReportDatabase("known markers")
    database.top_cell_name = top
    cell = database.create_cell(top)
    database.create_category("unused")
    for rule, values in items:
        category = database.category_by_path(rule) or database.create_category(rule)
        item = database.create_item(cell.rdb_id(), category.rdb_id())
        for value in values:
            item.add_value(value)
    database.save(str(path))
    return path


def test_reader_gives_rule_cell_and_marker_centre(tmp_path):
    pair = db.DEdgePair(db.DEdge(1.3, 0.0, 1.3, 1.0), db.DEdge(1.0, 0.2, 1.0, 0.8))
    items = [
        ("hvdifftap.17", [pair]),
        ("nwell.1", [db.DBox(0, 0, 0.4, 2)]),
        ("hvi.1", [db.DPolygon(db.DBox(2, 2, 3, 3)), db.DBox(4, 2, 5, 4)]),
    ]
    found = drc.read_report(report(tmp_path / "known.lyrdb", items))
    assert found == [
        drc.Violation("hvdifftap.17", "known", 1.15, 0.5),
        drc.Violation("hvi.1", "known", 3.5, 3.0),
        drc.Violation("nwell.1", "known", 0.2, 1.0),
    ]
    assert str(found[0]) == "hvdifftap.17 known at 1.15, 0.5"


def test_reader_of_a_clean_report_gives_nothing(tmp_path):
    assert drc.read_report(report(tmp_path / "clean.lyrdb", [])) == []


@pytest.mark.parametrize(
    "content, expected",
    [
        (None, "is missing"),
        ("", "cannot be read"),
        ("<report-database><categories>", "cannot be read"),
        ('<?xml version="1.0"?>\n<markers/>\n', "cannot be read"),
        ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n</report-database>\n', "no top cell or no rule categories"),
    ],
    ids=["missing", "empty", "cut short", "other XML", "no sections"],
)
def test_reader_fails_on_a_missing_or_garbled_report(tmp_path, content, expected):
    path = tmp_path / "report.lyrdb"
    if content is not None:
        path.write_text(content)
    with pytest.raises(drc.DeckError, match=expected):
        drc.read_report(path)


def test_reader_fails_on_a_truncated_kit_report(tmp_path):
    whole = report(tmp_path / "whole.lyrdb", [("nwell.1", [db.DBox(0, 0, 0.4, 2)])]).read_text()
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(whole[: len(whole) // 2])
    with pytest.raises(drc.DeckError, match="cannot be read"):
        drc.read_report(cut)


def test_reader_fails_on_an_item_without_a_marker(tmp_path):
    path = report(tmp_path / "bare.lyrdb", [("nwell.1", [])])
    with pytest.raises(drc.DeckError, match="nwell.1 item without a marker"):
        drc.read_report(path)


# the command line

def test_command_line_exits_1_on_a_violation(tmp_path, capsys):
    code = drc.main([str(deck(tmp_path, NWELL_WIDTH)), str(nwell(tmp_path / "narrow.gds", 0.5)), "--root", str(tmp_path)])
    out = capsys.readouterr().out.splitlines()
    assert code == 1
    assert out[:2] == ["nwell.1 nwell_strip at 0.25, 1", "narrow: 1 violations"]
    assert out[-1] == "deck.drc: 1 layouts, 1 with violations (1 in all), 0 not checked"
    assert (tmp_path / "build" / "drc" / "deck" / "narrow" / "report.lyrdb").is_file()


def test_command_line_exits_0_on_a_clean_layout(tmp_path, capsys):
    code = drc.main([str(deck(tmp_path, NWELL_WIDTH)), str(nwell(tmp_path / "wide.gds", 0.84)), "--root", str(tmp_path)])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["wide: 0 violations", "deck.drc: 1 layouts, 0 with violations (0 in all), 0 not checked"]


def test_command_line_fails_where_a_layout_is_missing(tmp_path, capsys):
    code = drc.main([str(deck(tmp_path, NWELL_WIDTH)), "--root", str(tmp_path), "--layouts", "tests,abutment", "--workers", "2"])
    out = capsys.readouterr().out.splitlines()
    assert code == 1
    assert len(out) == 6
    assert all(line.startswith("etchloop_hv__test_") and ": FAIL, layout " in line and line.endswith(".gds is missing") for line in out[:5])
    assert out[-1] == "deck.drc: 5 layouts, 0 with violations (0 in all), 5 not checked"


def test_command_line_refuses_an_unknown_layout_set(tmp_path):
    with pytest.raises(SystemExit) as stop:
        drc.main([str(deck(tmp_path, NWELL_WIDTH)), "--layouts", "cells,rows"])
    assert stop.value.code == 2


def test_command_line_refuses_two_layouts_of_one_name(tmp_path):
    (tmp_path / "other").mkdir()
    gds = [str(nwell(tmp_path / "a.gds", 1)), str(nwell(tmp_path / "other" / "a.gds", 1))]
    with pytest.raises(SystemExit) as stop:
        drc.main([str(deck(tmp_path, NWELL_WIDTH)), *gds])
    assert stop.value.code == 2


def test_standard_set_is_every_cell_the_test_layouts_the_abutment_array_and_the_block(tmp_path):
    chosen = drc.layouts(tmp_path, list(drc.SETS))
    assert len(chosen) == 9 + 4 + 1 + 1
    assert chosen["etchloop_hv__fill_1"] == tmp_path / "build" / "gds" / "etchloop_hv__fill_1.gds"
    assert chosen["etchloop_hv__test_abutment"] == tmp_path / "build" / "tests" / "etchloop_hv__test_abutment.gds"
    assert chosen["comparator"] == tmp_path / "build" / "block" / "comparator.gds"
