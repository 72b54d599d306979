from pathlib import Path

import pytest

from etchloop.checks import verilog

ROOT = Path(__file__).resolve().parents[1]
FORM3 = ROOT / "tests" / "cases" / "pairs" / "form3_accepted.v"
PAIR = ROOT / "tests" / "cases" / "timing" / "pair.v"


def text(old=None, new=None):
    found = FORM3.read_text()
    if old is None:
        return found
    assert old in found
    return found.replace(old, new)


def test_ports_wires_and_instances_are_read():
    netlist = verilog.read(text(), "form3_accepted")
    assert [token.text for token in netlist.header] == ["Y", "Y_N", "C", "VGND", "VPWR"]
    assert netlist.ports == {"Y": ("output", None), "Y_N": ("output", None), "C": ("input", (0, 1)),
                             "VGND": ("inout", None), "VPWR": ("inout", None)}
    assert netlist.wires == {"c_n_0": None, "c_n_1": None}
    assert [(found.cell, found.name, found.line) for found in netlist.instances] == [
        ("etchloop_hv__tap_1", "TAP_0", 15),
        ("etchloop_hv__inv_1", "c_inverter_0", 16),
        ("etchloop_hv__inv_1", "c_inverter_1", 18),
        ("etchloop_hv__dxor2_1", "bit", 20),
        ("etchloop_hv__fill_2", "FILLER_0_4", 26),
    ]
    assert netlist.instances[0].pins == {}
    assert netlist.instances[3].pins == {"A": "c_n_0", "A_N": "C[0]", "B": "C[1]", "B_N": "c_n_1", "X": "Y", "X_N": "Y_N"}


def test_port_nets_give_each_bit_of_a_bus():
    netlist = verilog.read(text(), "form3_accepted")
    assert netlist.port_nets() == {"Y": "output", "Y_N": "output", "C[0]": "input", "C[1]": "input",
                                   "VGND": "inout", "VPWR": "inout"}


def test_parse_leaves_connections_as_references():
    found = verilog.parse(text(), "form3_accepted").instances[3].pins["A_N"]
    assert found == verilog.Reference("C", 0, 21)


def test_timing_case_is_read():
    netlist = verilog.read(PAIR.read_text(), "pair")
    assert [found.name for found in netlist.instances] == ["a_inverter", "b_inverter", "bit"]
    assert netlist.port_nets() == {"A": "input", "B": "input", "X": "output", "X_N": "output"}


def test_empty_connection_is_none():
    netlist = verilog.read(text(".B_N(c_n_1),", ".B_N(),"), "form3_accepted")
    assert netlist.instances[3].pins["B_N"] is None


def test_bit_index_may_stand_apart_from_its_name():
    netlist = verilog.read(text(".A_N(C[0]),", ".A_N(C [0]),"), "form3_accepted")
    assert netlist.instances[3].pins["A_N"] == "C[0]"


def test_escaped_name_is_a_scalar_net():
    netlist = verilog.read(text(" wire c_n_1;", " wire \\c/n[1] ;").replace(".Y(c_n_1)", ".Y(\\c/n[1] )")
                           .replace(".B_N(c_n_1)", ".B_N(\\c/n[1] )"), "form3_accepted")
    assert netlist.instances[2].pins["Y"] == "\\c/n[1]"
    assert netlist.instances[3].pins["B_N"] == "\\c/n[1]"


def test_wire_may_repeat_a_port_of_its_width():
    netlist = verilog.read(text(" wire c_n_0;", " wire [1:0] C;\n wire Y;\n wire c_n_0;"), "form3_accepted")
    assert netlist.port_nets()["C[1]"] == "input"


# refusals, one fault a netlist

@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("module form3_accepted (", "module other ();\nendmodule\nmodule form3_accepted (", "module other is not the top module form3_accepted"),
        ("endmodule\n", "endmodule;\n", r"line 27 is not understood at ';': only the module form3_accepted is read"),
        (".A_N(C[0]),", ".A_N(1'b0),", r"line 21 is not understood at '1': a net expected"),
        (".A_N(C[0]),", ".A_N({C[0]}),", r"line 21 is not understood at '\{': a net expected"),
        (" input [1:0] C;\n", " input [1:0] C;\n input C;\n", r"line 9 is not understood at 'C': C is declared twice"),
        (" wire c_n_1;\n", " wire c_n_1;\n wire Y_N;\n wire [2:0] C;\n", r"line 15 is not understood at 'C': C is declared twice"),
    ],
    ids=["other module first", "mark after endmodule", "constant", "concatenation", "port twice", "wire wider than its port"],
)
def test_syntax_outside_what_is_read_fails(old, new, expected):
    with pytest.raises(verilog.NetlistError, match=expected):
        verilog.parse(text(old, new), "form3_accepted")


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("    Y_N,\n", "", "Y_N is declared as a port but is not in the header of module form3_accepted"),
        (" output Y_N;\n", "", "port Y_N has no input, output or inout declaration"),
        ("    Y_N,\n", "    Y_N,\n    Y,\n", "port Y is listed twice"),
        (".A_N(C[0]),", ".A_N(c_0),", "line 21: net c_0 is not declared"),
        (".A_N(C[0]),", ".A_N(C),", "line 21: bus C is connected whole to a single pin"),
        (".A_N(C[0]),", ".A_N(C[2]),", r"line 21: bit 2 lies outside bus C\[1:0\]"),
        (".A(c_n_0),", ".A(c_n_0[0]),", "line 20: net c_n_0 is not a bus, yet bit 0 is taken"),
        ("etchloop_hv__inv_1 c_inverter_1", "etchloop_hv__inv_1 c_inverter_0", "line 18: instance c_inverter_0 is given twice"),
    ],
    ids=["port missing from the header", "port not declared", "port listed twice", "undeclared net", "whole bus",
         "bit outside the bus", "bit of a scalar", "instance twice"],
)
def test_connection_outside_the_declarations_fails(old, new, expected):
    changed = text(old, new)
    verilog.parse(changed, "form3_accepted")
    with pytest.raises(verilog.NetlistError, match=expected):
        verilog.read(changed, "form3_accepted")


def test_module_without_instances_fails():
    start = text().index(" etchloop_hv__tap_1")
    with pytest.raises(verilog.NetlistError, match="module form3_accepted holds no instance"):
        verilog.parse(text()[:start] + "endmodule\n", "form3_accepted")


def test_netlist_without_a_token_fails():
    with pytest.raises(verilog.NetlistError, match="holds no module"):
        verilog.parse("", "form3_accepted")
