import itertools
import shutil
import subprocess

import pytest

from etchloop import views
from etchloop.cells import cell_modules

PAIRED = [name for name, module in sorted(cell_modules().items()) if getattr(module, "PAIRS", None)]
SETTLE = 10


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


def simulate(tmp_path, name, module, cases):
    program = shutil.which("iverilog")
    assert program, "Icarus Verilog (iverilog) is not on PATH"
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
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines))
    model = tmp_path / f"{name}.v"
    model.write_text(views.verilog(name, module))
    binary = tmp_path / "bench.vvp"
    subprocess.run([program, "-o", str(binary), str(bench), str(model)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    # vvp adds its own line when $finish is reached
    rows = [line.split() for line in done.stdout.splitlines() if "$finish" not in line]
    assert len(rows) == len(cases), f"{name}: {len(rows)} result lines for {len(cases)} vectors:\n{done.stdout}"
    return rows


@pytest.mark.parametrize("name", PAIRED)
def test_model_gives_the_function_and_x_on_a_broken_pair(tmp_path, name):
    module = cell_modules()[name]
    cases = list(vectors(module))
    rows = simulate(tmp_path, name, module, cases)
    for (values, legal), row in zip(cases, rows):
        for output, got in zip(module.OUTPUTS, row):
            want = str(expected(module.FUNCTIONS[output], values)) if legal else "x"
            assert got == want, f"{name}: {output} is {got} for {values}, expected {want}"


def test_paired_cells_are_modelled():
    assert {"etchloop_hv__dand2_1"} <= set(PAIRED)
