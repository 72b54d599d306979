import argparse
import sys
from pathlib import Path

GENERATOR = "block/netlist.py"
TOP = "comparator"
BITS = 8

INV = "etchloop_hv__inv_1"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
TIE = "etchloop_hv__tie_1"

INPUTS = ("A", "B")
OUTPUTS = ("EQ", "EQ_N", "PAR", "PAR_N")


def tree(kind, prefix, pairs, last):
    """Two-input stages over a list of (true, complement) nets, the last stage driving the pair `last`."""
    instances = []
    level = 1
    while len(pairs) > 1:
        joined = []
        for index in range(0, len(pairs), 2):
            (a, a_n), (b, b_n) = pairs[index], pairs[index + 1]
            name = f"{prefix}_{level}_{index // 2}"
            x, x_n = last if len(pairs) == 2 else (f"{name}_x", f"{name}_x_n")
            instances.append((kind, name, {"A": a, "A_N": a_n, "B": b, "B_N": b_n, "X": x, "X_N": x_n}))
            joined.append((x, x_n))
        pairs = joined
        level += 1
    return instances


def instances(bits=BITS):
    """Every instance of the comparator as (cell, name, {pin: net}), in netlist order."""
    if bits < 2 or bits & (bits - 1):
        raise ValueError(f"the trees need a power of two bits, not {bits}")
    found = []
    for port in ("A", "B"):
        for bit in range(bits):
            found.append((INV, f"{port.lower()}_inverter_{bit}", {"A": f"{port}[{bit}]", "Y": f"{port.lower()}_n_{bit}"}))
    for bit in range(bits):
        found.append((XOR2, f"bit_{bit}", {
            "A": f"A[{bit}]", "A_N": f"a_n_{bit}", "B": f"B[{bit}]", "B_N": f"b_n_{bit}",
            "X": f"differ_{bit}", "X_N": f"same_{bit}",
        }))
    # a bit's X_N is its equality, and the enable stage closes the equality tree
    found += tree(AND2, "equal", [(f"same_{bit}", f"differ_{bit}") for bit in range(bits)], ("equal", "equal_n"))
    found.append((TIE, "enable_tie", {"HI": "enable", "LO": "enable_n"}))
    found.append((AND2, "equal_enable", {"A": "equal", "A_N": "equal_n", "B": "enable", "B_N": "enable_n", "X": "EQ", "X_N": "EQ_N"}))
    found += tree(XOR2, "parity", [(f"differ_{bit}", f"same_{bit}") for bit in range(bits)], ("PAR", "PAR_N"))
    return found


def verilog(bits=BITS):
    placed = instances(bits)
    nets = sorted({net for _, _, pins in placed for net in pins.values() if "[" not in net and net not in OUTPUTS})
    lines = [
        f"// {TOP}, written by {GENERATOR}",
        "// dual-rail equality and parity of two single-rail words, from the etchloop_hv row cells",
        "",
        f"module {TOP} (A, B, EQ, EQ_N, PAR, PAR_N);",
        f"  input [{bits - 1}:0] A;",
        f"  input [{bits - 1}:0] B;",
    ]
    lines += [f"  output {port};" for port in OUTPUTS]
    lines += [f"  wire {net};" for net in nets]
    lines.append("")
    for cell, name, pins in placed:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/netlist.py")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(verilog())
    print(f"wrote {args.output}: {len(instances())} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
