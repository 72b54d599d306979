from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

import second_opinions as opinions
from second_opinions import AND2, INV, PARTNERS, XOR2, OpinionError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
CASE_LIBRARY = CASES / "etchloop_hv__tt_025C_3v30.lib"
CORNERS = ("tt", "ss", "fs")
CELLS = (INV, AND2, XOR2)
DCVSL = (AND2, XOR2)
OUTPUTS = [(cell, output) for cell in CELLS for output in PARTNERS[cell]]
PARTNER_CASES = [(corner, cell, output, edge) for corner in CORNERS for cell in DCVSL for output in PARTNERS[cell] for edge in ("rise", "fall")]

# Both figures take the energy from VPWR and VPB of the same netlist, less the
# loads' C x VDD^2. What can differ is the window and the step, worth a few
# percent, and in a DCVSL event the other output's load, which this bench sets
# to the table's load and the tables to max_capacitance or none. A halved or
# doubled figure is off by 50% or more, and the falling output's energy is far
# from the rising one's (the tests below show how far).
ENERGY_BOUND = 0.10
# The same DC state of the same netlist. What can differ is how the state is
# reached and the rounding of the figure, so 5% is wide. The two states of the
# inverter differ by about a factor of two.
LEAKAGE_BOUND = 0.05
# The hand figure takes the full oxide capacitance over the whole swing. The
# gate passes through depletion, which lowers the true figure, and the drain
# overlap sees the output move the other way, which raises it.
CAPACITANCE_BOUND = 0.25
# max_capacitance is the load at which the worst output slew reaches
# max_transition, taken between two table loads, so the simulated slew there
# may pass max_transition by the interpolation and step errors of both runs
SLEW_TOLERANCE = 0.01
# the slew grows with the load, so 25% more load must pass max_transition
BEYOND = 1.25
# finding 13 of the design review, second round
PARTNER_BOUND = 0.05

# the cases that the runs of the Characterisation document, section Second
# opinions, found slower than the table
SLOWER_RISE = (
    "the table holds the partner at its max_capacitance, yet this bench finds every rising output "
    "0.02 to 0.04 ps (0.01%) slower than the table, which is the characteriser's step of 10 ps on the "
    "ramp against this bench's 5 ps: with steps of 2 ps the characteriser's dand2_1 X rise at tt "
    "moved from 288.376 to 288.390 ps, against 288.40 ps here"
)


def slower_than_the_table(corner, cell, output, edge):
    if edge != "rise":
        return pytest.param(corner, cell, output, edge)
    return pytest.param(corner, cell, output, edge, marks=pytest.mark.xfail(strict=True, reason=SLOWER_RISE))


def energy_table(library, name, cell=INV, output="Y"):
    return library.table(library.arc(cell, output, "A", opinions.SIDES[cell], "internal_power"), name, library.energy)


def shares(library, cell, rising):
    """Each output's energy at the typical point for the event in which A makes X take the edge `rising`."""
    slew, load = opinions.typical_point(library, cell, "X")
    edges = {"X": "rise" if rising else "fall", "X_N": "fall" if rising else "rise"}
    return {output: energy_table(library, f"{edge}_power", cell, output).at(slew, load) for output, edge in edges.items()}


def plans(corner, library):
    """The parts of one corner's run: the partner loads at every corner, the rest at tt."""
    parts = {}
    for cell in DCVSL:
        for output, partner in PARTNERS[cell].items():
            slew, load = opinions.typical_point(library, cell, output)
            for case, partner_load in (("loaded", library.max_capacitance(cell, partner)), ("free", 0.0)):
                parts["partner", cell, output, case] = (
                    lambda bench, cell=cell, output=output, slew=slew, load=load, partner_load=partner_load:
                    opinions.plan_switching(bench, "short", cell, output, slew, load, partner_load)
                )
    if corner != "tt":
        return parts
    slew = opinions.nearest(energy_table(library, "rise_power").slews, opinions.TYPICAL_SLEW)
    parts["energy"] = lambda bench: opinions.plan_energy(bench, slew, opinions.TYPICAL_LOAD)
    for cell in DCVSL:
        slew, load = opinions.typical_point(library, cell, "X")
        for rising in (True, False):
            parts["event", cell, rising] = (
                lambda bench, cell=cell, slew=slew, load=load, rising=rising: opinions.plan_event(bench, cell, slew, load, rising)
            )
    for cell, state in opinions.LEAKAGE_STATES:
        parts["leakage", cell, opinions.state_key(state)] = lambda bench, cell=cell, state=state: opinions.plan_leakage(bench, cell, state)
    for cell, output in OUTPUTS:
        largest = opinions.largest_slew(library, cell, output)
        for scale in (1.0, BEYOND):
            load = library.max_capacitance(cell, output) * scale
            parts["slew", cell, output, scale] = (
                lambda bench, cell=cell, output=output, largest=largest, load=load:
                opinions.plan_switching(bench, "long", cell, output, largest, load, 0.0)
            )
    return parts


@pytest.fixture(scope="module")
def libraries():
    return opinions.read_libraries(CORNERS)


@pytest.fixture(scope="module")
def netlists():
    return opinions.cell_netlists(CELLS)


@pytest.fixture(scope="module")
def measured(libraries, netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_opinions")
    # one ngspice process a corner, two at a time
    with ThreadPoolExecutor(max_workers=2) as executor:
        futures = {
            corner: executor.submit(opinions.measure, corner, libraries[corner], netlists, folder / corner, plans(corner, libraries[corner]))
            for corner in CORNERS
        }
        return {corner: future.result() for corner, future in futures.items()}


def case_id(value):
    return opinions.short(value) if value.startswith("etchloop") else value


def off(value, reference):
    return (value - reference) / abs(reference)


# internal energy

def test_inverter_rise_energy_matches_the_supply_charge(libraries, measured):
    library = libraries["tt"]
    table = energy_table(library, "rise_power")
    slew = opinions.nearest(table.slews, opinions.TYPICAL_SLEW)
    published = table.at(slew, opinions.TYPICAL_LOAD)
    simulated = measured["tt"]["energy"]["rise"]
    print(f"\ninv_1 rise energy at {slew * 1e9:g} ns, 10 fF: Liberty {published * 1e15:.2f} fJ, supplies {simulated * 1e15:.2f} fJ ({off(published, simulated):+.1%})")
    assert abs(published - simulated) <= ENERGY_BOUND * abs(simulated)


def test_energy_bound_tells_the_rising_output_from_the_falling_one(measured):
    energy = measured["tt"]["energy"]
    print(f"\ninv_1 internal energy from the supplies: rise {energy['rise'] * 1e15:.2f} fJ, fall {energy['fall'] * 1e15:.2f} fJ")
    assert abs(energy["rise"] - energy["fall"]) > 2 * ENERGY_BOUND * abs(energy["rise"])


EVENTS = [(cell, rising) for cell in DCVSL for rising in (True, False)]


def event_id(value):
    return case_id(value) if isinstance(value, str) else ("x_rises" if value else "x_falls")


@pytest.mark.parametrize("cell, rising", EVENTS, ids=event_id)
def test_output_shares_add_up_to_the_event(libraries, measured, cell, rising):
    library = libraries["tt"]
    found = shares(library, cell, rising)
    simulated = measured["tt"]["event", cell, rising]
    parts = ", ".join(f"{output} {energy * 1e15:.2f} fJ" for output, energy in found.items())
    print(f"\n{opinions.short(cell)} {'X rises' if rising else 'X falls'}: Liberty {parts}, sum {sum(found.values()) * 1e15:.2f} fJ, supplies {simulated * 1e15:.2f} fJ ({off(sum(found.values()), simulated):+.1%})")
    assert abs(sum(found.values()) - simulated) <= ENERGY_BOUND * abs(simulated)


@pytest.mark.parametrize("cell, rising", EVENTS, ids=event_id)
def test_energy_bound_tells_one_share_from_the_event(libraries, measured, cell, rising):
    simulated = measured["tt"]["event", cell, rising]
    for energy in shares(libraries["tt"], cell, rising).values():
        assert abs(energy - simulated) > 2 * ENERGY_BOUND * abs(simulated)


# leakage

@pytest.mark.parametrize("cell, state", opinions.LEAKAGE_STATES, ids=lambda value: opinions.short(value) if isinstance(value, str) else opinions.state_key(value))
def test_leakage_state_matches_an_operating_point(libraries, measured, cell, state):
    published = libraries["tt"].leakage(cell, state)
    simulated = measured["tt"]["leakage", cell, opinions.state_key(state)]
    print(f"\n{opinions.short(cell)} leakage at {opinions.state_key(state)}: Liberty {published * 1e12:.3f} pW, operating point {simulated * 1e12:.3f} pW ({off(published, simulated):+.1%})")
    assert abs(published - simulated) <= LEAKAGE_BOUND * simulated


def test_leakage_bound_tells_the_inverter_states_apart(measured):
    high = measured["tt"]["leakage", INV, opinions.state_key({"A": 1})]
    low = measured["tt"]["leakage", INV, opinions.state_key({"A": 0})]
    assert abs(high - low) > 2 * LEAKAGE_BOUND * max(high, low)


def test_inverter_cell_leakage_is_the_mean_of_its_states(libraries, measured):
    states = [measured["tt"]["leakage", INV, opinions.state_key({"A": level})] for level in (1, 0)]
    published = libraries["tt"].cell_leakage(INV)
    assert abs(published - numpy.mean(states)) <= LEAKAGE_BOUND * numpy.mean(states)


# pin capacitance

def test_inverter_input_capacitance_matches_its_gate_area(libraries, netlists):
    estimate = opinions.gate_estimate(netlists[INV][0], "A")
    total = sum(estimate.values())
    published = libraries["tt"].capacitance_of(INV, "A")
    parts = ", ".join(f"{name} {value * 1e15:.3f}" for name, value in estimate.items())
    print(f"\ninv_1 A: Liberty {published * 1e15:.3f} fF, estimate {total * 1e15:.3f} fF ({parts}) ({off(published, total):+.1%})")
    assert abs(published - total) <= CAPACITANCE_BOUND * total


# max_capacitance

@pytest.mark.parametrize("cell, output", OUTPUTS, ids=case_id)
def test_max_capacitance_holds_the_slew_to_max_transition(libraries, measured, cell, output):
    library = libraries["tt"]
    limit = library.max_transition(cell, output)
    at_limit = measured["tt"]["slew", cell, output, 1.0]
    beyond = measured["tt"]["slew", cell, output, BEYOND]
    edge, slew = opinions.worst({"rise": at_limit["slew_rise"], "fall": at_limit["slew_fall"]})
    edge_beyond, slew_beyond = opinions.worst({"rise": beyond["slew_rise"], "fall": beyond["slew_fall"]})
    print(
        f"\n{opinions.short(cell)} {output}: max_capacitance {library.max_capacitance(cell, output) * 1e15:.1f} fF gives a {edge} slew of "
        f"{slew * 1e9:.4f} ns, {BEYOND:g} times it {slew_beyond * 1e9:.4f} ns ({edge_beyond}), max_transition {limit * 1e9:g} ns"
    )
    assert slew <= limit * (1 + SLEW_TOLERANCE)
    assert slew_beyond > limit


# the other output's load

def partner_delays(libraries, measured, corner, cell, output, edge):
    library = libraries[corner]
    slew, load = opinions.typical_point(library, cell, output)
    published = opinions.arc_table(library, cell, output, f"cell_{edge}").at(slew, load)
    loaded = measured[corner]["partner", cell, output, "loaded"][f"delay_{edge}"]
    free = measured[corner]["partner", cell, output, "free"][f"delay_{edge}"]
    print(
        f"\n{corner} {opinions.short(cell)} {output} {edge} at {slew * 1e9:g} ns, {load * 1e15:g} fF: table {published * 1e12:.2f} ps, "
        f"partner loaded {loaded * 1e12:.2f} ps ({off(loaded, published):+.2%}), partner free {free * 1e12:.2f} ps ({off(free, published):+.2%})"
    )
    return published, loaded


@pytest.mark.parametrize("corner, cell, output, edge", PARTNER_CASES, ids=case_id)
def test_partner_at_max_capacitance_is_within_five_percent_of_the_table(libraries, measured, corner, cell, output, edge):
    published, loaded = partner_delays(libraries, measured, corner, cell, output, edge)
    assert abs(loaded - published) <= PARTNER_BOUND * published


@pytest.mark.parametrize("corner, cell, output, edge", [slower_than_the_table(*case) for case in PARTNER_CASES], ids=case_id)
def test_partner_at_max_capacitance_is_no_slower_than_the_table(libraries, measured, corner, cell, output, edge):
    published, loaded = partner_delays(libraries, measured, corner, cell, output, edge)
    assert loaded <= published


# the reader

@pytest.fixture(scope="module")
def case_library():
    return opinions.Library(CASE_LIBRARY)


def test_case_library_units_and_thresholds(case_library):
    assert case_library.time == 1e-9
    assert case_library.capacitance == 1e-12
    assert case_library.energy == 1e-12
    assert case_library.power == 1e-9
    assert case_library.thresholds["slew_upper_threshold_pct_rise"] == 0.8
    assert opinions.ramp(case_library, 0.3e-9, rising=True) == pytest.approx(0.5e-9)


def test_table_takes_its_index_from_the_table_and_interpolates_between_points(case_library):
    table = opinions.arc_table(case_library, AND2, "X")
    # the case library's X rise is 0.2 + 0.3 slew + 9 load, in ns and pF
    assert table.slews == pytest.approx([0.05e-9, 0.15e-9, 0.4e-9])
    assert table.at(0.1e-9, 0.03e-12) == pytest.approx((0.2 + 0.3 * 0.1 + 9 * 0.03) * 1e-9)
    assert table.at(0.4e-9, 0.05e-12) == pytest.approx((0.2 + 0.3 * 0.4 + 9 * 0.05) * 1e-9)


def test_table_refuses_a_point_outside_its_grid(case_library):
    table = opinions.arc_table(case_library, AND2, "X")
    with pytest.raises(OpinionError, match="outside the table"):
        table.at(0.5e-9, 0.01e-12)


def test_arc_follows_the_when_of_the_side_state(case_library):
    held_low = case_library.arc(XOR2, "X", "A", {"B": 0, "B_N": 1})
    held_high = case_library.arc(XOR2, "X", "A", {"B": 1, "B_N": 0})
    assert opinions.text_of(held_low["timing_sense"]) == "positive_unate"
    assert opinions.text_of(held_high["timing_sense"]) == "negative_unate"


def test_arc_takes_only_its_related_pin(case_library):
    assert opinions.text_of(case_library.arc(AND2, "X", "A_N", {"B": 1, "B_N": 0})["timing_sense"]) == "negative_unate"


def test_leakage_state_picks_its_own_group(case_library):
    assert case_library.leakage(INV, {"A": 1}) == pytest.approx(0.011e-9)
    assert case_library.leakage(INV, {"A": 0}) == pytest.approx(0.023e-9)
    assert case_library.leakage(AND2, {"A": 0, "A_N": 1, "B": 1, "B_N": 0}) == pytest.approx(0.09e-9)


def test_when_that_names_a_pin_the_state_leaves_open_fails(case_library):
    with pytest.raises(OpinionError, match="leaves open"):
        case_library.leakage(AND2, {"A": 1, "A_N": 0})


def test_arc_without_its_side_state_fails(case_library):
    with pytest.raises(OpinionError, match="leaves open"):
        case_library.arc(XOR2, "X", "A", {})


@pytest.mark.parametrize(
    "axis, target, expected",
    [
        ([0.01, 0.05, 0.15, 0.4], 0.2, 0.15),
        ([0.4, 0.15, 0.05, 0.01], 0.2, 0.15),
        ([0.01, 0.05, 0.25, 0.4], 0.2, 0.25),
        ([0.4, 0.25, 0.05, 0.01], 0.2, 0.25),
        ([0.125, 0.375], 0.25, 0.375),
        ([0.375, 0.125], 0.25, 0.375),
        ([0.0, 5e-15, 15e-15, 35e-15], 10e-15, 15e-15),
        ([35e-15, 15e-15, 5e-15, 0.0], 10e-15, 15e-15),
        ([0.01, 0.05], 0.03, 0.05),
        ([0.05, 0.01], 0.03, 0.05),
    ],
)
def test_nearest_index_in_either_order(axis, target, expected):
    assert opinions.nearest(axis, target) == pytest.approx(expected)


@pytest.mark.parametrize("figures", [{"rise": 2.0, "fall": 3.0}, {"fall": 3.0, "rise": 2.0}])
def test_worst_slew_is_the_greater_in_either_order(figures):
    assert opinions.worst(figures) == ("fall", 3.0)


@pytest.mark.parametrize("figures", [{"rise": 3.0, "fall": 2.0}, {"fall": 2.0, "rise": 3.0}])
def test_worst_slew_follows_the_rise_when_it_is_greater(figures):
    assert opinions.worst(figures) == ("rise", 3.0)


# inputs that must fail

def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(OpinionError, match="is missing"):
        opinions.Library(tmp_path / "etchloop_hv__tt_025C_3v30.lib")


def test_missing_corner_library_fails(tmp_path):
    with pytest.raises(OpinionError, match="is missing"):
        opinions.read_libraries(["tt"], tmp_path)


def test_empty_liberty_file_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("\n")
    with pytest.raises(OpinionError, match="is empty"):
        opinions.Library(path)


def edited(tmp_path, old, new):
    text = CASE_LIBRARY.read_text()
    assert old in text, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_liberty_file_cut_short_fails(tmp_path):
    text = CASE_LIBRARY.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(OpinionError, match="cannot be read"):
        opinions.Library(path)


@pytest.mark.parametrize(
    "old, new, says",
    [
        ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "unknown unit"),
        ('time_unit : "1ns";', "", "no time_unit"),
        ("slew_lower_threshold_pct_rise : 20;", "", "no slew_lower_threshold_pct_rise"),
        ("max_capacitance : 0.38;", "max_capacitance : lots;", "not a number"),
    ],
)
def test_garbled_library_attribute_fails(tmp_path, old, new, says):
    with pytest.raises(OpinionError, match=says):
        library = opinions.Library(edited(tmp_path, old, new))
        library.max_capacitance(INV, "Y")


def test_table_with_a_row_short_fails(tmp_path):
    library = opinions.Library(edited(tmp_path, '"0.215, 0.305, 0.665"', '"0.215, 0.305"'))
    with pytest.raises(OpinionError, match="values cannot be read"):
        opinions.arc_table(library, AND2, "X")


def test_table_with_axes_of_another_kind_fails(tmp_path):
    library = opinions.Library(edited(tmp_path, "variable_2 : total_output_net_capacitance;", "variable_2 : related_pin_transition;"))
    with pytest.raises(OpinionError, match="axes"):
        opinions.arc_table(library, AND2, "X")


def test_arc_that_no_group_gives_fails(case_library):
    with pytest.raises(OpinionError, match="0 groups hold"):
        case_library.arc(AND2, "X", "B_N", {"A": 1, "A_N": 0})


def test_arc_that_two_groups_give_fails(tmp_path):
    library = opinions.Library(edited(tmp_path, 'when : "B";', 'when : "!B";'))
    with pytest.raises(OpinionError, match="2 groups hold"):
        library.arc(XOR2, "X", "A", {"B": 0, "B_N": 1})


def test_missing_cell_fails(tmp_path):
    library = opinions.Library(edited(tmp_path, "cell (etchloop_hv__dxor2_1)", "cell (etchloop_hv__dxnor2_1)"))
    with pytest.raises(OpinionError, match="0 cells named"):
        library.cell(XOR2)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(OpinionError, match="is missing"):
        opinions.cell_netlists([INV], tmp_path)


def test_netlist_without_its_cell_fails(tmp_path):
    (tmp_path / f"{INV}.spice").write_text(".subckt nokit_inv A Y\n.ends\n")
    with pytest.raises(OpinionError, match=f"no .subckt {INV}"):
        opinions.cell_netlists([INV], tmp_path)


def test_pin_without_a_gate_fails(netlists):
    with pytest.raises(OpinionError, match="no gate on Y"):
        opinions.gate_estimate(netlists[INV][0], "Y")


def test_gate_of_an_unknown_model_fails(netlists):
    subcircuit, _ = netlists[INV]
    elements = [[*words[:5], "nokit_nfet", *words[6:]] if words[0][0].lower() == "x" else words for words in subcircuit.elements]
    with pytest.raises(OpinionError, match="no subcircuit nokit_nfet"):
        opinions.gate_estimate(opinions.Subcircuit(subcircuit.name, subcircuit.ports, elements), "A")


def test_model_section_that_is_not_there_fails():
    with pytest.raises(OpinionError, match="no section nokit"):
        opinions.corner_models("nokit")


def test_missing_ngspice_figure_fails():
    figures = opinions.read_figures("energy1_vpwr_charge = -4.4e-14 from= 5e-10 to= 5e-09\nenergy1_vpwr_rest = -7.5e-15\n")
    with pytest.raises(OpinionError, match="no figure energy1_vpb_charge"):
        opinions.supply_energy(figures, "energy1", 3.3, 4.5e-9)


@pytest.mark.parametrize("text", ["leak_inv1 = 3.3e-12.5\n", "leak_inv1 = nan\n", "leak_inv1 =\n", "leak_inv1 = 1\nleak_inv1 = 2\n"])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises(OpinionError, match="ngspice output"):
        opinions.read_figures(text)


def test_ngspice_error_fails(case_library, netlists, tmp_path):
    broken = {INV: (netlists[INV][0], netlists[INV][1].replace("sky130_fd_pr__nfet_g5v0d10v5", "nokit_nfet"))}
    parts = {"leakage": lambda bench: opinions.plan_leakage(bench, INV, {"A": 1})}
    with pytest.raises(OpinionError, match="ngspice failed"):
        opinions.measure("tt", case_library, broken, tmp_path, parts)


def test_unsettled_energy_window_fails():
    figures = opinions.Figures({"energy1_end": 2.9, "energy2_end": 0.0})
    with pytest.raises(OpinionError, match="not settled"):
        opinions.read_energy(figures, {"rise": ("energy1", 4.5e-9), "fall": ("energy2", 4.5e-9)}, 3.3, 10e-15)


def event_figures(x_end, x_n_end):
    charges = {f"event1_{port}_{kind}": value for port in ("vpwr", "vpb") for kind, value in (("charge", -1e-13), ("rest", 0.0))}
    return opinions.Figures({**charges, "event1_x_end": x_end, "event1_x_n_end": x_n_end})


def test_event_energy_takes_out_the_rising_output_load_only():
    moves = {"X": (0, 1), "X_N": (1, 0)}
    energy = opinions.read_event(event_figures(3.3, 0.0), "event1", 4.5e-9, 3.3, 6e-15, moves)
    assert energy == pytest.approx(2 * 1e-13 * 3.3 - 6e-15 * 3.3**2)


def test_unsettled_event_window_fails():
    moves = {"X": (0, 1), "X_N": (1, 0)}
    with pytest.raises(OpinionError, match="X_N ends its window at 0.1 V, not settled"):
        opinions.read_event(event_figures(3.3, 0.1), "event1", 4.5e-9, 3.3, 6e-15, moves)
