import importlib.util
import os
from pathlib import Path

import pytest

from etchloop.checks import blocklogic

ROOT = Path(__file__).resolve().parents[1]
MISWIRED = ROOT / "tests" / "cases" / "block" / "miswired.v"
# the one edit that made the miswired case from the generator's output
MISWIRING = (".A_N(differ_0)", ".A_N(differ_2)")
ALL = blocklogic.VECTORS

CLEAN = "comparator_bench: vectors 65536, mismatching 0, outputs at x or z 0, late 0\n"
SHOWN_LINE = "mismatch at A 00 B 01: EQ x EQ_N x PAR 1 PAR_N 0, model EQ 0 EQ_N 1 PAR 1 PAR_N 0"

# a behavioural comparator whose outputs follow the inputs after a set delay
DELAYED = """module comparator (A, B, EQ, EQ_N, PAR, PAR_N);
  input [7:0] A;
  input [7:0] B;
  output EQ;
  output EQ_N;
  output PAR;
  output PAR_N;
  assign #{delay} EQ = A == B;
  assign #{delay} EQ_N = A != B;
  assign #{delay} PAR = ^(A ^ B);
  {par_n}
endmodule
"""


def generator():
    spec = importlib.util.spec_from_file_location("block_netlist", ROOT / "block" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def counts(vectors=ALL, mismatching=0, unknown=0, late=0):
    return f"comparator_bench: vectors {vectors}, mismatching {mismatching}, outputs at x or z {unknown}, late {late}\n"


def write(path, text):
    path.write_text(text)
    return path


def run(netlist, tmp_path):
    return blocklogic.run(netlist, ROOT, tmp_path / "logic")


@pytest.fixture(scope="module")
def generated():
    return generator().verilog()


# the bench's output

def test_clean_output_passes():
    result = blocklogic.read_output(CLEAN)
    assert result.problems() == []
    assert result.summary() == "65536 vectors, 0 mismatching, 0 outputs at x or z, 0 late"


@pytest.mark.parametrize("vectors", [ALL - 1, ALL + 1, 0])
def test_vector_count_other_than_every_vector_fails(vectors):
    result = blocklogic.read_output(counts(vectors=vectors))
    assert result.problems() == [f"{vectors} vectors, not {ALL}"]


@pytest.mark.parametrize("field", ["unknown", "late"])
def test_one_output_at_x_or_one_late_vector_fails(field):
    assert len(blocklogic.read_output(counts(**{field: 1})).problems()) == 1


def test_one_mismatching_vector_fails():
    result = blocklogic.read_output(SHOWN_LINE + "\n" + counts(mismatching=1, unknown=2))
    assert result.shown == (SHOWN_LINE,)
    assert result.problems() == ["1 mismatching vector", "2 outputs at x or z"]


def test_shown_vectors_stop_at_twenty_then_a_count():
    text = (SHOWN_LINE + "\n") * blocklogic.SHOWN + "5 more mismatching vectors\n" + counts(mismatching=25, unknown=50)
    result = blocklogic.read_output(text)
    assert (len(result.shown), result.more) == (blocklogic.SHOWN, 5)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "printed nothing"),
        (CLEAN[:-1], "cut off"),
        (CLEAN[:40], "cut off"),
        (CLEAN[:40] + "\n", "not its counts"),
        (CLEAN + "VCD info: dumpfile\n", "not its counts"),
        ("warning: something\n" + CLEAN, "unparsed line 1"),
        (counts(mismatching=1), "shows 0"),
        (SHOWN_LINE + "\n" + counts(), "counts 0 mismatching vectors but shows 1"),
        ((SHOWN_LINE + "\n") * 21 + counts(mismatching=21), "shows 21"),
        ((SHOWN_LINE + "\n") * 20 + "0 more mismatching vectors\n" + counts(mismatching=20), "unparsed line 21"),
        ((SHOWN_LINE + "\n") * 20 + counts(mismatching=25), "shows 20"),
        (counts(vectors=1, unknown=5), "do not fit"),
    ],
    ids=["empty", "no newline", "cut in the middle", "half a line", "line after the counts", "stray line",
         "count without lines", "line without count", "21 lines", "zero more", "more missing", "counts too large"],
)
def test_cut_off_or_garbled_output_fails(text, message):
    with pytest.raises(blocklogic.LogicError, match=message):
        blocklogic.read_output(text)


# runs that cannot be judged

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blocklogic.LogicError, match="netlist .* is missing"):
        run(tmp_path / "final.v", tmp_path)


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(blocklogic.LogicError, match="netlist .* is empty"):
        run(write(tmp_path / "final.v", "\n"), tmp_path)


def test_garbled_netlist_fails_to_compile(tmp_path):
    with pytest.raises(blocklogic.LogicError, match="iverilog failed"):
        run(write(tmp_path / "final.v", "module comparator (A, B\n"), tmp_path)


def test_netlist_with_another_module_fails_to_compile(tmp_path, generated):
    with pytest.raises(blocklogic.LogicError, match="iverilog failed"):
        run(write(tmp_path / "final.v", generated.replace("module comparator ", "module comparator_top ")), tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch, generated):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(blocklogic.LogicError, match="iverilog is not on PATH"):
        run(write(tmp_path / "final.v", generated), tmp_path)


def test_missing_vvp_fails(tmp_path, monkeypatch, generated):
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(blocklogic.shutil.which("iverilog"), tools / "iverilog")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(blocklogic.LogicError, match="vvp is not on PATH"):
        run(write(tmp_path / "final.v", generated), tmp_path)


def test_main_reports_a_missing_netlist(tmp_path, capsys):
    assert blocklogic.main([str(tmp_path / "final.v"), "--root", str(ROOT), "--folder", str(tmp_path / "logic")]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("FAIL, netlist " + str(tmp_path / "final.v") + " is missing")


def test_miswired_case_is_the_generated_netlist_with_one_edit(generated):
    body = MISWIRED.read_text().split("\nmodule ", 1)[1]
    expected = generated.split("\nmodule ", 1)[1]
    assert generated.count(MISWIRING[0]) == 1
    assert body == expected.replace(*MISWIRING)


# full runs over every vector, about two seconds each

def test_generated_comparator_passes(tmp_path, capsys, generated):
    netlist = write(tmp_path / "comparator.v", generated)
    assert blocklogic.main([str(netlist), "--root", str(ROOT), "--folder", str(tmp_path / "logic")]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{netlist}: ok, 65536 vectors, 0 mismatching, 0 outputs at x or z, 0 late"]


def test_exchanged_equal_outputs_fail(tmp_path, capsys, generated):
    stage = ".X(EQ), .X_N(EQ_N)"
    assert generated.count(stage) == 1
    netlist = write(tmp_path / "comparator.v", generated.replace(stage, ".X(EQ_N), .X_N(EQ)"))
    assert blocklogic.main([str(netlist), "--root", str(ROOT), "--folder", str(tmp_path / "logic")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == blocklogic.SHOWN + 2
    assert lines[-2] == f"{ALL - blocklogic.SHOWN} more mismatching vectors"
    assert lines[-1] == f"{netlist}: FAIL, 65536 vectors, 65536 mismatching, 0 outputs at x or z, 0 late; 65536 mismatching vectors"


def test_miswired_pair_fails_with_x_on_equal(tmp_path):
    result = run(MISWIRED, tmp_path)
    # exactly one of bits 0 and 2 differs in half of all vectors, and then
    # both EQ and EQ_N are x while the parity tree is untouched
    assert (result.vectors, result.mismatching, result.unknown, result.late) == (ALL, ALL // 2, ALL, 0)
    assert all(" EQ x EQ_N x " in line for line in result.shown)
    assert result.problems()


# the wait's second half, 6 ns after each vector, begins the late outputs

def test_outputs_settling_at_half_the_wait_pass(tmp_path):
    netlist = write(tmp_path / "comparator.v", DELAYED.format(delay="6.0", par_n="assign #6.0 PAR_N = ~^(A ^ B);"))
    result = run(netlist, tmp_path)
    assert result.problems() == []


def test_outputs_settling_just_after_half_the_wait_and_a_floating_output_fail(tmp_path):
    netlist = write(tmp_path / "comparator.v", DELAYED.format(delay="6.001", par_n=""))
    result = run(netlist, tmp_path)
    assert result.vectors == ALL
    assert result.late > 0
    # PAR_N floats at z on every vector
    assert (result.mismatching, result.unknown) == (ALL, ALL)
