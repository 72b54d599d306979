import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from etchloop import delays, views
from etchloop.cells import cell_modules

PAIRED = [name for name, module in sorted(cell_modules().items()) if getattr(module, "PAIRS", None)]
SETTLE = 10
CASE = Path(__file__).resolve().parent / "cases" / "liberty" / "nokit_hv__tt_025C_3v30.lib"
ARCS = delays.paths(CASE, cell_modules())


def model(name):
    return views.verilog(name, cell_modules()[name], ARCS.get(name, ()), "tests/cases/liberty/" + CASE.name)


def compile_and_run(tmp_path, name, bench, specify):
    program = shutil.which("iverilog")
    assert program, "Icarus Verilog (iverilog) is not on PATH"
    (tmp_path / "bench.v").write_text(bench)
    (tmp_path / f"{name}.v").write_text(model(name))
    binary = tmp_path / "bench.vvp"
    flags = ["-gspecify"] if specify else []
    subprocess.run([program, *flags, "-o", str(binary), str(tmp_path / "bench.v"), str(tmp_path / f"{name}.v")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    # vvp adds its own line when $finish is reached
    return [line.split() for line in done.stdout.splitlines() if "$finish" not in line]


def expected(expression, values):
    # the cells' functions use ! & | ^ on single bits
    text = expression.replace("!", "1^")
    return eval(text, {"__builtins__": {}}, dict(values))


def vectors(module):
    """Every legal input vector, then each pair held equal at both levels with the others legal."""
    trues = [true for true, _ in module.PAIRS]
    for bits in itertools.product((0, 1), repeat=len(trues)):
        values = {}
        for (true, false), bit in zip(module.PAIRS, bits):
            values[true], values[false] = bit, 1 - bit
        yield values, True
    for true, false in module.PAIRS:
        for level in (0, 1):
            values = {}
            for other_true, other_false in module.PAIRS:
                values[other_true], values[other_false] = 1, 0
            values[true] = values[false] = level
            yield values, False


def simulate(tmp_path, name, module, cases, specify=False):
    inputs = list(module.INPUTS)
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"  reg {pin};" for pin in inputs]
    lines += [f"  wire {pin};" for pin in module.OUTPUTS]
    ports = ", ".join(f".{pin}({pin})" for pin in inputs + list(module.OUTPUTS))
    lines += [f"  {name} dut ({ports});", "  initial begin"]
    for values, _ in cases:
        lines.append("    " + " ".join(f"{pin} = 1'b{values[pin]};" for pin in inputs))
        shown = " ".join(["%b"] * len(module.OUTPUTS))
        lines.append(f'    #{SETTLE} $display("{shown}", {", ".join(module.OUTPUTS)});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    rows = compile_and_run(tmp_path, name, "\n".join(lines), specify)
    assert len(rows) == len(cases), f"{name}: {len(rows)} result lines for {len(cases)} vectors"
    return rows


@pytest.mark.parametrize("specify", [False, True], ids=["no delays", "specify"])
@pytest.mark.parametrize("name", PAIRED)
def test_model_gives_the_function_and_x_on_a_broken_pair(tmp_path, name, specify):
    module = cell_modules()[name]
    cases = list(vectors(module))
    rows = simulate(tmp_path, name, module, cases, specify)
    for (values, legal), row in zip(cases, rows):
        for output, got in zip(module.OUTPUTS, row):
            want = str(expected(module.FUNCTIONS[output], values)) if legal else "x"
            assert got == want, f"{name}: {output} is {got} for {values}, expected {want}"


def test_paired_cells_are_modelled():
    assert {"etchloop_hv__dand2_1"} <= set(PAIRED)


def edges(tmp_path, name, steps):
    """The time and value of every output change, with specify delays on."""
    module = cell_modules()[name]
    outputs = list(module.OUTPUTS)
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"  reg {pin};" for pin in module.INPUTS]
    lines += [f"  wire {pin};" for pin in outputs]
    ports = ", ".join(f".{pin}({pin})" for pin in list(module.INPUTS) + outputs)
    lines.append(f"  {name} dut ({ports});")
    lines += [f'  always @({pin}) $display("{pin} %0.3f %b", $realtime, {pin});' for pin in outputs]
    lines.append("  initial begin")
    for at, values in steps:
        lines.append(f"    #({at} - $realtime) " + " ".join(f"{pin} = 1'b{bit};" for pin, bit in values.items()))
    lines += [f"    #{SETTLE} $finish;", "  end", "endmodule", ""]
    rows = compile_and_run(tmp_path, name, "\n".join(lines), specify=True)
    return [(pin, round(float(at), 3), bit) for pin, at, bit in rows]


def test_inverter_output_moves_at_the_table_delay(tmp_path):
    # the case's cell_fall and cell_rise of A to Y at 0.21 ns and 0.009 pF
    rows = edges(tmp_path, "etchloop_hv__inv_1", [(0, {"A": 0}), (10, {"A": 1}), (20, {"A": 0})])
    assert rows == [("Y", 0.168, "1"), ("Y", 10.152, "0"), ("Y", 20.168, "1")]


def test_pair_switching_together_takes_the_shorter_of_its_two_paths(tmp_path):
    # A to X rises in 0.305 and A_N to X in 0.307; A_N to X falls in 0.381 and
    # A to X in 0.383, so each edge of X shows the faster input of the pair
    steps = [(0, {"A": 0, "A_N": 1, "B": 1, "B_N": 0}), (10, {"A": 1, "A_N": 0}), (20, {"A": 0, "A_N": 1})]
    rows = edges(tmp_path, "etchloop_hv__dand2_1", steps)
    assert [row for row in rows if row[1] >= 10] == [
        ("X", 10.305, "1"),
        ("X_N", 10.372, "0"),
        ("X_N", 20.295, "1"),
        ("X", 20.381, "0"),
    ]


def test_broken_pair_drives_x_through_the_path_delay(tmp_path):
    steps = [(0, {"A": 1, "A_N": 0, "B": 1, "B_N": 0}), (10, {"A_N": 1})]
    rows = edges(tmp_path, "etchloop_hv__dand2_1", steps)
    late = [row for row in rows if row[1] >= 10]
    assert sorted(pin for pin, _, bit in late) == ["X", "X_N"]
    assert all(bit == "x" and 10.295 <= at <= 10.383 for _, at, bit in late), late


@pytest.mark.parametrize("name", sorted(cell_modules()))
def test_model_names_the_liberty_file_of_its_delays(name):
    first = model(name).splitlines()[0]
    assert first.startswith(f"// {name}, written by etchloop.views")
    assert first.endswith("the delays of tests/cases/liberty/nokit_hv__tt_025C_3v30.lib") == bool(cell_modules()[name].INPUTS)
    assert ("specify" in model(name)) == bool(cell_modules()[name].INPUTS)


def test_model_of_a_cell_with_inputs_needs_its_arcs():
    with pytest.raises(ValueError, match="needs the delays of its arcs"):
        views.verilog("etchloop_hv__inv_1", cell_modules()["etchloop_hv__inv_1"])
    with pytest.raises(ValueError, match="must name the Liberty file"):
        views.verilog("etchloop_hv__inv_1", cell_modules()["etchloop_hv__inv_1"], ARCS["etchloop_hv__inv_1"])
