import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from etchloop.checks import pairs, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pairs"
INV = "etchloop_hv__inv_1"


def case(name):
    return CASES / f"{name}.v"


def tally(findings):
    """Pairs judged, the count of each form, and the failing pairs as (instance, first pin)."""
    forms = tuple(sum(finding.verdict.form == form for finding in findings) for form in pairs.FORMS)
    failed = [(finding.instance.name, finding.pins[0]) for finding in findings if not finding.verdict.form]
    return len(findings), forms, failed


def judged(name, given=()):
    return tally(pairs.check(case(name), name, given))


def variant(tmp_path, name, old, new, top=None):
    """A case with one piece of its text replaced, checked under its own module name."""
    text = case(name).read_text()
    assert old in text
    path = tmp_path / f"{name}.v"
    path.write_text(text.replace(old, new))
    return pairs.check(path, top or name)


def comparator():
    spec = importlib.util.spec_from_file_location("block_netlist", ROOT / "block" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the role table from the cell generators

def test_roles_of_the_release_1_cells():
    table = pairs.roles()
    for name in ("etchloop_hv__dand2_1", "etchloop_hv__dxor2_1"):
        assert table[name].pairs == (("A", "A_N"), ("B", "B_N"))
        assert table[name].rails == (("X", "X_N", 1),)
        assert table[name].follower is None
    assert table["etchloop_hv__tie_1"].rails == (("HI", "LO", 2),)
    assert table[INV].follower == ("A", "Y", True)
    for name in ("etchloop_hv__tap_1", "etchloop_hv__fill_1"):
        assert not table[name].pairs and not table[name].rails and table[name].follower is None
        assert table[name].pins == {"VGND", "VNB", "VPB", "VPWR"}


def test_role_table_takes_buffers_without_a_new_form():
    # stand-ins written as the release 2 generators would declare their cells
    static = SimpleNamespace(NAMES=["stand_in_buffer"], INPUTS=["A"], OUTPUTS=["X"], FUNCTIONS={"X": "A"})
    differential = SimpleNamespace(NAMES=["stand_in_differential_buffer"], INPUTS=["A", "A_N"], OUTPUTS=["X", "X_N"],
                                   PAIRS=[("A", "A_N")], FUNCTIONS={"X": "A", "X_N": "!A"})
    table = pairs.roles({"stand_in_buffer": static, "stand_in_differential_buffer": differential})
    assert table["stand_in_buffer"].follower == ("A", "X", False)
    assert not table["stand_in_buffer"].inverter
    assert table["stand_in_differential_buffer"].rails == (("X", "X_N", 1),)
    assert table["stand_in_differential_buffer"].pairs == (("A", "A_N"),)


def test_cell_with_pairs_but_no_output_pair_is_refused():
    odd = SimpleNamespace(INPUTS=["A", "A_N"], OUTPUTS=["Y"], PAIRS=[("A", "A_N")], FUNCTIONS={"Y": "A"})
    with pytest.raises(pairs.CheckError, match="no outputs X and X_N"):
        pairs.roles({"odd": odd})


# one accepted and one rejected case of each form; each count is
# (form 1, form 2, form 3, form 4, form 5)

@pytest.mark.parametrize(
    "name, given, expected",
    [
        ("form1_accepted", (), (4, (1, 0, 3, 0, 0), [])),
        ("form1_rejected", (), (6, (0, 0, 5, 0, 0), [("join", "A")])),
        ("form2_accepted", (), (2, (0, 1, 1, 0, 0), [])),
        ("form2_rejected", (), (2, (0, 0, 1, 0, 0), [("gate", "B")])),
        ("form3_accepted", (), (2, (0, 0, 2, 0, 0), [])),
        ("form3_rejected", (), (2, (0, 0, 1, 0, 0), [("bit", "A")])),
        ("form4", ("D,D_N", "E_N,E"), (2, (0, 0, 0, 2, 0), [])),
        ("form4", ("D,D_N",), (2, (0, 0, 0, 1, 0), [("gate", "B")])),
        ("form4", ("D,E", "D_N,E_N"), (2, (0, 0, 0, 0, 0), [("gate", "A"), ("gate", "B")])),
        ("form5_accepted", (), (4, (0, 0, 3, 0, 1), [])),
        ("form5_rejected", (), (6, (0, 0, 5, 0, 0), [("sink", "A")])),
    ],
    ids=[
        "X and X_N of one cell", "X and X_N of two cells",
        "HI and LO of one tie cell", "HI and LO of two tie cells",
        "net and its inverter", "net and its inverter's inverter",
        "declared ports", "undeclared ports", "ports declared crosswise",
        "inverters of X and X_N of one cell", "inverters of X and X_N of two cells",
    ],
)
def test_forms(name, given, expected):
    assert judged(name, given) == expected


@pytest.mark.parametrize("name", ["form1_accepted", "form2_accepted", "form3_accepted", "form5_accepted", "form1_rejected",
                                  "form2_rejected", "form3_rejected", "form5_rejected"])
def test_either_order_of_a_pair_has_one_verdict(name):
    design = pairs.connect(verilog.parse(case(name).read_text(), name), pairs.roles())
    for found in design.netlist.instances:
        for pins in design.roles[found.cell].pairs:
            first, second = (found.pins[pin] for pin in pins)
            assert pairs.judge(design, first, second, set()).form == pairs.judge(design, second, first, set()).form


def test_form_5_recurses_on_its_driving_pair(tmp_path):
    # a second pair of inverters after the first makes y and y_n equal followers of equal followers
    findings = variant(tmp_path, "form5_accepted", " wire y_n;\n", " wire y_n;\n wire z;\n wire z_n;\n")
    assert tally(findings)[1][4] == 1
    text = (tmp_path / "form5_accepted.v").read_text()
    text = text.replace("(.A(x),\n    .Y(y));", "(.A(z),\n    .Y(y));").replace("(.A(x_n),\n    .Y(y_n));", "(.A(z_n),\n    .Y(y_n));")
    text = text.replace(" etchloop_hv__fill_2", f" {INV} z_inverter (.A(x),\n    .Y(z));\n {INV} z_n_inverter (.A(x_n),\n    .Y(z_n));\n etchloop_hv__fill_2")
    (tmp_path / "form5_accepted.v").write_text(text)
    assert tally(pairs.check(tmp_path / "form5_accepted.v", "form5_accepted")) == (4, (0, 0, 3, 0, 1), [])


def test_form_5_needs_equal_cells(tmp_path):
    static = SimpleNamespace(INPUTS=["A"], OUTPUTS=["X"], FUNCTIONS={"X": "A"})
    table = pairs.roles()
    table["stand_in_buffer"] = pairs.role("stand_in_buffer", static)
    text = case("form5_accepted").read_text().replace(f"{INV} x_inverter (.A(x),\n    .Y(y));", "stand_in_buffer x_buffer (.A(x),\n    .X(y));")
    path = tmp_path / "form5_accepted.v"
    path.write_text(text)
    findings = pairs.check(path, "form5_accepted", table=table)
    assert tally(findings) == (4, (0, 0, 3, 0, 0), [("sink", "A")])
    path.write_text(text.replace(f"{INV} x_n_inverter (.A(x_n),\n    .Y(y_n));", "stand_in_buffer x_n_buffer (.A(x_n),\n    .X(y_n));"))
    assert tally(pairs.check(path, "form5_accepted", table=table)) == (4, (0, 0, 3, 0, 1), [])


def test_loop_of_followers_fails(tmp_path):
    text = case("form5_accepted").read_text()
    text = text.replace("(.A(x),\n    .Y(y));", "(.A(w),\n    .Y(y));").replace("(.A(x_n),\n    .Y(y_n));", "(.A(w_n),\n    .Y(y_n));")
    text = text.replace(" wire y_n;\n", " wire y_n;\n wire w;\n wire w_n;\n")
    text = text.replace(" etchloop_hv__fill_2", f" {INV} w_inverter (.A(y),\n    .Y(w));\n {INV} w_n_inverter (.A(y_n),\n    .Y(w_n));\n etchloop_hv__fill_2")
    path = tmp_path / "form5_accepted.v"
    path.write_text(text)
    findings = pairs.check(path, "form5_accepted")
    assert tally(findings) == (4, (0, 0, 3, 0, 0), [("sink", "A")])
    assert "in a loop of followers" in findings[-2].verdict.why


def test_one_net_on_both_pins_fails():
    findings = pairs.check(case("same_net"), "same_net")
    assert tally(findings) == (2, (0, 0, 1, 0, 0), [("bit", "A")])
    assert findings[0].verdict.why == "one net, C[0], is on both pins"


def test_one_port_on_both_pins_fails_even_when_declared(tmp_path):
    path = tmp_path / "form4.v"
    path.write_text(case("form4").read_text().replace(".A_N(D_N)", ".A_N(D)"))
    assert tally(pairs.check(path, "form4", ("D,D_N", "E,E_N"))) == (2, (0, 0, 0, 1, 0), [("gate", "A")])


def test_comparator_of_the_block_is_accepted(tmp_path):
    path = tmp_path / "comparator.v"
    path.write_text(comparator().verilog())
    assert tally(pairs.check(path, "comparator")) == (46, (29, 1, 16, 0, 0), [])


def test_comparator_with_one_pair_crossed_fails(tmp_path):
    path = tmp_path / "comparator.v"
    text = comparator().verilog()
    assert ".B(enable), .B_N(enable_n)" in text
    path.write_text(text.replace(".B(enable), .B_N(enable_n)", ".B(enable), .B_N(equal_n)"))
    assert tally(pairs.check(path, "comparator")) == (46, (29, 0, 16, 0, 0), [("equal_enable", "B")])


# netlists that cannot be judged

@pytest.mark.parametrize(
    "name, expected",
    [
        ("missing", "netlist .*missing.v is missing"),
        ("empty", "netlist .*empty.v is empty"),
        ("garbled", r"line 24 is not understood at '\.': '\)' expected"),
        ("unknown_cell", "cell etchloop_hv__nand2_1 of instance stray is not a cell of etchloop.cells"),
        ("two_drivers", r"net c_n_0 has two drivers, Y of c_inverter_0 \(etchloop_hv__inv_1\) and Y of c_inverter_extra"),
    ],
)
def test_unreadable_netlist_fails(name, expected):
    with pytest.raises(pairs.CheckError, match=expected):
        pairs.check(case(name), name)


@pytest.mark.parametrize(
    "old, new, expected",
    [
        (" wire c_n_0;\n", " wire c_n_0;\n assign c_n_0 = C[1];\n", r"at 'assign': assign is not read"),
        (".A(c_n_0),\n    .A_N(C[0]),", "c_n_0,\n    C[0],", "positional connections are not read"),
        ("endmodule\n", "endmodule\nmodule second ();\nendmodule\n", "text follows its endmodule"),
        ("endmodule\n", "", "ends inside module form3_accepted"),
        (".A_N(C[0]),", ".A_N(C[0]),\n    .C(C[1]),", "cell etchloop_hv__dxor2_1 has no pin C"),
        (".A_N(C[0]),", ".A_N(),", "DCVSL input A_N of bit .* is unconnected"),
        (".A_N(C[0]),\n", "", "DCVSL input A_N of bit .* is unconnected"),
        (".A_N(C[0]),", ".A_N(c_0),", "net c_0 is not declared"),
        (".A_N(C[0]),", ".A_N(C),", "bus C is connected whole"),
        (".A_N(C[0]),", ".A_N(C[2]),", r"bit 2 lies outside bus C\[1:0\]"),
        (".A(c_n_0),", ".A(c_n_0[0]),", "net c_n_0 is not a bus"),
        (".A_N(C[0]),", ".A_N(C[0]),\n    .A_N(C[0]),", "pin A_N of bit is connected twice"),
        (" wire c_n_1;\n", " wire c_n_1;\n wire c_n_1;\n", "c_n_1 is declared twice"),
        ("    Y_N,\n", "", "Y_N is declared as a port but is not in the header"),
        (" output Y_N;\n", "", "port Y_N has no input, output or inout declaration"),
        ("module form3_accepted", "module other", "module other is not the top module form3_accepted"),
        ("etchloop_hv__inv_1 c_inverter_1", "etchloop_hv__inv_1 c_inverter_0", "instance c_inverter_0 is given twice"),
        (" etchloop_hv__tap_1 TAP_0 ();", " etchloop_hv__tap_1 #(1) TAP_0 ();", "an instance name expected"),
    ],
    ids=[
        "assign", "positional connection", "second module", "no endmodule", "pin the cell lacks",
        "empty connection", "pin left out", "undeclared net", "whole bus", "bit outside the bus", "bit of a scalar",
        "pin twice", "wire twice", "port missing from the header", "port not declared", "other top",
        "instance twice", "parameter",
    ],
)
def test_netlist_outside_what_is_read_fails(tmp_path, old, new, expected):
    with pytest.raises(pairs.CheckError, match=expected):
        variant(tmp_path, "form3_accepted", old, new)


def test_driver_of_an_input_port_is_a_second_driver(tmp_path):
    with pytest.raises(pairs.CheckError, match=r"net C\[1\] has two drivers, a top-level input and Y of c_inverter_1"):
        variant(tmp_path, "form3_accepted", ".Y(c_n_1));", ".Y(C[1]));")


def test_supply_pins_are_read(tmp_path):
    findings = variant(tmp_path, "form3_accepted", ".A_N(C[0]),", ".A_N(C[0]),\n    .VGND(VGND),\n    .VNB(VGND),\n    .VPB(VPWR),\n    .VPWR(VPWR),")
    assert tally(findings) == (2, (0, 0, 2, 0, 0), [])


def test_supply_pair_fails(tmp_path):
    findings = variant(tmp_path, "form3_accepted", ".A(c_n_0),\n    .A_N(C[0]),", ".A(VPWR),\n    .A_N(VGND),")
    assert tally(findings) == (2, (0, 0, 1, 0, 0), [("bit", "A")])
    assert findings[0].verdict.why == "VPWR has no driver, VGND has no driver"


def test_netlist_without_pairs_fails(tmp_path):
    text = case("form3_accepted").read_text()
    start = text.index(" etchloop_hv__dxor2_1")
    path = tmp_path / "form3_accepted.v"
    path.write_text(text[:start] + text[text.index(" etchloop_hv__fill_2"):])
    with pytest.raises(pairs.CheckError, match="no DCVSL input pair to judge"):
        pairs.check(path, "form3_accepted")


def test_netlist_without_instances_fails(tmp_path):
    text = case("form3_accepted").read_text()
    path = tmp_path / "form3_accepted.v"
    path.write_text(text[:text.index(" etchloop_hv__tap_1")] + "endmodule\n")
    with pytest.raises(pairs.CheckError, match="module form3_accepted holds no instance"):
        pairs.check(path, "form3_accepted")


def test_comment_only_netlist_fails(tmp_path):
    path = tmp_path / "comments.v"
    path.write_text("// nothing but a comment\n/* and another */\n")
    with pytest.raises(pairs.CheckError, match="holds no module"):
        pairs.check(path, "comments")


@pytest.mark.parametrize(
    "given, expected",
    [
        (("D",), "is not two port names"),
        (("D,D_N,E",), "is not two port names"),
        (("D,",), "is not two port names"),
        (("D,Y",), "names Y, which is not an input port of form4"),
        (("D,F",), "names F, which is not an input port"),
        (("D,D",), "names one port twice"),
    ],
)
def test_declared_pair_outside_the_input_ports_fails(given, expected):
    with pytest.raises(pairs.CheckError, match=expected):
        pairs.check(case("form4"), "form4", given)


def test_declared_pair_may_name_bits_of_a_bus():
    findings = pairs.check(case("same_net"), "same_net", ("C[0],C[1]",))
    assert tally(findings) == (2, (0, 0, 1, 0, 0), [("bit", "A")])


# the command

def test_main_accepts_the_comparator(tmp_path, capsys):
    path = tmp_path / "comparator.v"
    path.write_text(comparator().verilog())
    assert pairs.main([str(path), "--top", "comparator"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{path}: 46 pairs judged, accepted 29 by form 1 (X and X_N of one cell), 1 by form 2 (HI and LO of one tie cell), "
                     "16 by form 3 (a net and its inverter), 0 by form 4 (declared ports), "
                     "0 by form 5 (equal followers of a complementary pair), 0 failed"]


def test_main_prints_each_failing_pair(capsys):
    assert pairs.main([str(case("form1_rejected")), "--top", "form1_rejected"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0] == ("join (etchloop_hv__dand2_1) A, A_N on left_x, right_x_n: FAIL, "
                        "left_x is X of left (etchloop_hv__dxor2_1), right_x_n is X_N of right (etchloop_hv__dxor2_1)")
    assert lines[1].endswith(", 1 failed")


def test_undeclared_ports_are_named_in_the_finding():
    findings = pairs.check(case("form4"), "form4", ("D,D_N",))
    assert findings[1].verdict.why == "E and E_N are top-level inputs that no --pair declares"


def test_main_takes_declared_pairs(capsys):
    assert pairs.main([str(case("form4")), "--top", "form4", "--pair", "D,D_N", "--pair", "E,E_N"]) == 0
    assert "2 by form 4" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["missing", "empty", "garbled", "unknown_cell", "two_drivers"])
def test_main_fails_on_an_unreadable_netlist(name, capsys):
    assert pairs.main([str(case(name)), "--top", name]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{case(name)}: FAIL, ")


def test_escaped_names_are_nets_of_their_own(tmp_path):
    # write_verilog escapes a name that holds a bracket or a slash, and such a name is a scalar
    text = case("form1_accepted").read_text().replace(" wire x;", " wire \\first/x[0] ;")
    text = text.replace(".X(x),", ".X(\\first/x[0] ),").replace(".A_N(x),", ".A_N(\\first/x[0] ),")
    path = tmp_path / "form1_accepted.v"
    path.write_text(text)
    assert tally(pairs.check(path, "form1_accepted")) == (4, (1, 0, 3, 0, 0), [])
